# ============================================================================
# plots.py: the datasheet's curves from a sign-off run
# ============================================================================
# The PNGs are generated files, committed with this script and never edited.
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import extract as ex  # noqa: E402
from . import nominal  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
ROOT    = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
VREF    = 1.6                # V
LSB     = VREF / 256         # V


# ---- errors before and after a one-point trim ---------------------------------

def trimmed(t, v, t_nom, v_nom, step):
    """VTEMP after the trim code that brings VTEMP(25 C) nearest the nominal one."""
    v25 = float(np.interp(25.0, t, v))
    vn25 = float(np.interp(25.0, t_nom, v_nom))
    k = int(np.clip(round((vn25 - v25) / step), -32, 31))
    return v + k * step, k


def errors(t, v, t_nom, v_nom):
    """Temperature read back through the nominal transfer, less the true one: VTEMP and code."""
    read = np.array([ex.temp_from_v(t_nom, v_nom, x) for x in v])
    codes = np.array([ex.ideal_code(x, VREF) for x in v])
    read_code = np.array([ex.temp_from_v(t_nom, v_nom, (c + 0.5) * LSB) for c in codes])
    return read - t, read_code - t


def error_plot(tables, out):
    t_nom, v_nom, step = nominal.read(os.path.join(ROOT, "data", "nominal-transfer.csv"))
    fig, axs = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100, sharey=True)
    for c, tb in tables.items():
        t, v = tb["temp-sweep"], tb["v(vtemp)"]
        before, _ = errors(t, v, t_nom, v_nom)
        v_after, k = trimmed(t, v, t_nom, v_nom, step)
        after, after_code = errors(t, v_after, t_nom, v_nom)
        line, = axs[0].plot(t, before, label=f"{c}")
        axs[1].plot(t, after, color=line.get_color(), label=f"{c}, VTEMP, TRIM {32 + k}")
        axs[1].plot(t, after_code, color=line.get_color(), ls=":", lw=0.8, label=f"{c}, code")
    for a, title in zip(axs, ("before trim (TRIM 32)", "after a one-point trim at 25 C")):
        a.axhspan(-3, 3, color="0.92", zorder=0)
        a.set_xlabel("temperature (C)")
        a.set_title(title, fontsize=9)
        a.grid(True, lw=0.3)
        a.legend(fontsize=7)
    axs[0].set_ylabel("error, read through the nominal transfer (C)")
    fig.suptitle("Siatherm error, nominal devices at each corner (tempco sweep)", fontsize=10)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "error.png"))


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
    ax.set_title("Siatherm VTEMP, RSEL 4, TRIM 32 (extracted core)")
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
    fig.suptitle("Siatherm core voltages, RSEL 4 (extracted core)", fontsize=10)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "vref.png"))
    error_plot(tables, out)
    print(f"wrote {out}/vtemp.png, {out}/vref.png and {out}/error.png from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
