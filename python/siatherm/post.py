# ============================================================================
# post.py: post scripts of the benches
# ============================================================================
# A damaged results file exits non-zero with a message and prints no figure.
import os
import sys

import numpy as np

from . import extract as ex

# alive windows (Siatherm review table, R6)
VREF5_WINDOW  = (1.20, 1.60)     # V
I_CORE_WINDOW = (3.0, 8.0)       # uA, IBOUT carries I/4


def alive(vref5, i_core_ua):
    return int(VREF5_WINDOW[0] <= vref5 <= VREF5_WINDOW[1] and I_CORE_WINDOW[0] <= i_core_ua <= I_CORE_WINDOW[1])


def _dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise ex.ResultsError("SIGNOFF_DIR is not set: run this as the bench's post script")
    return d


def tempco(path):
    tb = ex.read_table(path, columns=["temp-sweep", "v(vtemp)", "v(vref5)", "v(vref18)", "v(xafe.vsense)",
                                      "i(vibo)"])
    t = tb["temp-sweep"]
    vt, v5, v18, vs = tb["v(vtemp)"], tb["v(vref5)"], tb["v(vref18)"], tb["v(xafe.vsense)"]
    i_core = 4e6 * tb["i(vibo)"]   # IBOUT's I/4 into the probe, in uA
    slope = ex.endpoint_slope(t, vt)
    figs = {
        "slope_mv_c": slope * 1e3,
        "vout_min_v": float(vt.min()),
        "vout_max_v": float(vt.max()),
        "inl_c": ex.endpoint_inl_c(t, vt),
        "vref5_drift_ppm_c": ex.box_drift_ppm(t, v5),
        "vref18_drift_ppm_c": ex.box_drift_ppm(t, v18),
        "vtemp25_v": float(np.interp(25, t, vt)),
        "bow_vref5_mv": ex.bow(t, v5) * 1e3,
        "bow_vref18_mv": ex.bow(t, v18) * 1e3,
        "bow_vsense_mv": ex.bow(t, vs) * 1e3,
        "vsense_slope_mv_c": ex.endpoint_slope(t, vs) * 1e3,
        "i_core25_ua": float(np.interp(25, t, i_core)),
        "alive": min(alive(a, b) for a, b in zip(v5, i_core)),
    }
    return figs


BENCHES = {"tempco": ("tempco.txt", tempco)}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: bench_post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name, fn = BENCHES[argv[0]]
    try:
        figs = fn(os.path.join(_dir(), name))
    except ex.ResultsError as e:
        print(f"{argv[0]}: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
