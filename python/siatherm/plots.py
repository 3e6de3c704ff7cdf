# ============================================================================
# plots.py: the datasheet's curves from a sign-off run
# ============================================================================
# The PNGs are generated files, committed with this script and never edited.
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import extract as ex  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m siatherm.plots RUN_DIR OUT_DIR", file=sys.stderr)
        return 2
    run, out = argv
    tables = {}
    for c in CORNERS:
        p = os.path.join(run, "spec", "tempco", c, "tempco.txt")
        tables[c] = ex.read_table(p, columns=["temp-sweep", "v(vtemp)", "v(vref5)", "v(vref18)",
                                              "v(xafe.vsense)"])
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for c, tb in tables.items():
        t, v = tb["temp-sweep"], tb["v(vtemp)"]
        ax.plot(t, v, label=f"{c}: {ex.endpoint_slope(t, v) * 1e3:.2f} mV/C, "
                            f"nonlinearity {ex.endpoint_inl_c(t, v):.2f} C")
    ax.axhspan(0.1, 1.5, color="0.92", zorder=0)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VTEMP (V)")
    ax.set_title("Siatherm VTEMP, RSEL 4, TRIM 32 (schematic)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "vtemp.png"))
    fig, axs = plt.subplots(1, 3, figsize=(9, 3.2), dpi=100)
    for c, tb in tables.items():
        t = tb["temp-sweep"]
        axs[0].plot(t, tb["v(vref5)"], label=f"{c}: {ex.box_drift_ppm(t, tb['v(vref5)']):.0f} ppm/C")
        axs[1].plot(t, tb["v(vref18)"], label=c)
        axs[2].plot(t, tb["v(xafe.vsense)"], label=c)
    for a, name in zip(axs, ("VREF5 (V)", "VREF18 (V)", "VSENSE (V)")):
        a.set_xlabel("temperature (C)")
        a.set_ylabel(name)
        a.grid(True, lw=0.3)
        a.legend(fontsize=7)
    fig.suptitle("Siatherm core voltages, RSEL 4 (schematic)", fontsize=10)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "vref.png"))
    print(f"wrote {out}/vtemp.png and {out}/vref.png from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
