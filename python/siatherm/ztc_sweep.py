# ============================================================================
# ztc_sweep.py: sizes the double-ZTC core from the kit's models
# ============================================================================
# Writes doc/ztc-table.md: the ZTC points of one unit, then M1 and R solved in the loop with an
# ideal OP1 at every corner. SIATHERM_JOBS sets the parallel runs, one thread each.
import os
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import ngspice as ng
from .extract import box_drift_ppm, endpoint_inl_c, endpoint_slope

TEMPS = (-40, 25, 125)
# the three corners, then tt at each res corner: the loop current follows R alone
LOOP_CORNERS = (("tt", "typical"), ("ss", "high"), ("ff", "low"), ("tt", "high"), ("tt", "low"))

# ---- units and grids -------------------------------------------------------
THICK_UNIT  = {"dev": "nfet_g5v0d10v5", "L": 8.0}   # M1, four units
THIN_UNIT   = {"dev": "nfet_01v8", "L": 8.0}        # M2, four units
SENSE       = {"dev": "nfet_g5v0d10v5", "W": 40.0, "L": 4.0, "n": 4, "share": 0.25}  # Ms at I/4
N_UNITS     = 4
W1_GRID     = (0.6, 0.65, 0.7, 0.75, 0.8)           # um, each M1 unit
W2_GRID     = (0.7, 1.0, 1.4, 2.0)                  # um, each M2 unit
LR_GRID     = (85, 95, 105, 115, 125, 135)          # um of res_high_po_0p35, RSEL mid
I_WINDOW_UA = (3.5, 7.0)                            # core current at tt, 25 C
# The choice is the smallest worst-case VSENSE nonlinearity among sizes inside the current window
# and DRIFT_MAX at every corner (Siatherm review table, R3). The loop current's bow enters VSENSE:
# M2 at its own ZTC, best for VREF5 alone, leaves VSENSE bowed 1.5-1.7 C at the res corners.
DRIFT_MAX = 200.0   # ppm/C


# ---- simulations -----------------------------------------------------------

def diode_ztc(dev, w, l, process, vmax):
    """ZTC voltage and current of one diode-connected device at one process corner."""
    deck = "* ZTC characterisation of one diode\n" + ng.header(process, "typical") + f"""
Vg g 0 0
XM g g 0 0 sky130_fd_pr__{dev} W={w} L={l} nf=1
.control
set wr_singlescale
foreach t -40 25 125
  set temp = $t
  dc Vg 0.3 {vmax} 0.002
  wrdata d{{$t}}.txt -i(Vg)
end
.endc
.end
"""
    _, files = ng.run(deck, outputs=[f"d{t}.txt" for t in TEMPS])
    curves = {t: np.loadtxt(files[f"d{t}.txt"].splitlines()) for t in TEMPS}
    v = curves[-40][:, 0]
    d = curves[-40][:, 1] - curves[125][:, 1]
    k = np.where(np.diff(np.sign(d)) != 0)[0]
    if len(k) != 1:
        raise ng.SimError(f"{dev}: expected one ZTC crossing, found {len(k)}")
    k = k[0]
    vz = v[k] - d[k] * (v[k + 1] - v[k]) / (d[k + 1] - d[k])
    iz = float(np.interp(vz, v, curves[25][:, 1]))
    return vz, iz


def solve_loop(w1, w2, lr, process, rescap):
    """VREF5, VREF18, VSENSE and I over -40..125 C for one M1 and M2 unit width and R length, ideal OP1."""
    m1 = "\n".join(f"XM1{i} vref5 vref5 0 0 sky130_fd_pr__{THICK_UNIT['dev']} W={w1} L={THICK_UNIT['L']} nf=1"
                   for i in range(N_UNITS))
    m2 = "\n".join(f"XM2{i} vref18 vref18 0 0 sky130_fd_pr__{THIN_UNIT['dev']} W={w2} L={THIN_UNIT['L']} nf=1"
                   for i in range(N_UNITS))
    ms = "\n".join(f"XMS{i} vsense vsense 0 0 sky130_fd_pr__{SENSE['dev']} W={SENSE['W']} L={SENSE['L']} nf=1"
                   for i in range(SENSE["n"]))
    # Ideal OP1 and mirrors, ctl = A (VREF5 - N2) and I = ctl uA through a smooth positive
    # function, so that no zero-current state can hold the solver.
    deck = "* ZTC core loop with an ideal OP1\n" + ng.header(process, rescap) + f"""
B1 0 vref5 I = 0.5e-6*(v(ctl)+sqrt(v(ctl)*v(ctl)+1e-4))
B2 0 n2 I = 0.5e-6*(v(ctl)+sqrt(v(ctl)*v(ctl)+1e-4))
B3 0 vsense I = {SENSE['share']}*0.5e-6*(v(ctl)+sqrt(v(ctl)*v(ctl)+1e-4))
E1 ctl 0 vref5 n2 1e3
{m1}
{m2}
{ms}
XR n2 vref18 0 sky130_fd_pr__res_high_po_0p35 L={lr}
.nodeset v(vref5)=1.35 v(n2)=1.35 v(vref18)=0.9 v(ctl)=5
.control
set wr_singlescale
dc temp 25 -40 -5
wrdata lo.txt v(vref5) v(vref18) v(ctl) v(vsense)
dc temp 25 125 5
wrdata hi.txt v(vref5) v(vref18) v(ctl) v(vsense)
.endc
.end
"""
    _, files = ng.run(deck, outputs=["lo.txt", "hi.txt"])
    lo = np.loadtxt(files["lo.txt"].splitlines())[::-1]
    hi = np.loadtxt(files["hi.txt"].splitlines())[1:]
    a = np.vstack([lo, hi])
    i_ua = a[:, 3]   # ctl in volts is I in uA
    if i_ua.min() < 0.3 * np.median(i_ua):
        raise ng.SimError(f"loop lost its current at w1={w1} w2={w2} lr={lr} {process}/{rescap}")
    return a[:, 0], a[:, 1], a[:, 2], i_ua, a[:, 4]


# ---- the table -------------------------------------------------------------

def _loop_job(args):
    w1, w2, lr = args
    rows = []
    for process, rescap in LOOP_CORNERS:
        t, v5, v18, i, vs = solve_loop(w1, w2, lr, process, rescap)
        rows.append((process, rescap, box_drift_ppm(t, v5), endpoint_inl_c(t, vs),
                     float(np.interp(25, t, v5)), float(np.interp(25, t, v18)),
                     float(np.interp(25, t, i)), float(i[0]), float(i[-1]), endpoint_slope(t, vs) * 1e3))
    return w1, w2, lr, rows


def _diode_job(args):
    return args, diode_ztc(*args)


def main(out=sys.stdout):
    jobs = int(os.environ.get("SIATHERM_JOBS", "2"))
    p = lambda *a, **k: print(*a, file=out, **k)
    p("# ZTC sweep of the Siatherm core")
    p()
    p("Generated by `python3 -m siatherm.ztc_sweep` (python/siatherm/ztc_sweep.py, `make ztc`); do not edit.")
    p("Kit: sky130A combined models under PDK_ROOT; ngspice batch, one thread a run.")
    p()
    p("## 1. ZTC points of one diode-connected unit, L = 8 um")
    p()
    p("| device | W um | corner | V_ZTC V | I_ZTC uA | I_ZTC per square uA |")
    p("|---|---|---|---|---|---|")
    djobs = [("nfet_g5v0d10v5", 1.0, 8.0, c, 2.4) for c in ("tt", "ss", "ff")] + \
            [("nfet_01v8", 1.0, 8.0, c, 1.6) for c in ("tt", "ss", "ff")]
    with ProcessPoolExecutor(jobs) as ex:
        for (dev, w, l, c, _), (vz, iz) in ex.map(_diode_job, djobs):
            p(f"| {dev} | {w} | {c} | {vz:.4f} | {iz * 1e6:.3f} | {iz * 1e6 * l / w:.3f} |")
        p()
        p("## 2. Closed loop, ideal OP1, over -40..125 C in 5 C steps")
        p()
        p(f"M1: {N_UNITS} units of {THICK_UNIT['dev']}, L = {THICK_UNIT['L']} um; M2: {N_UNITS} units of "
          f"{THIN_UNIT['dev']}, L = {THIN_UNIT['L']} um; R: res_high_po, w = 0.35 um; Ms: {SENSE['n']} units "
          f"of {SENSE['dev']} W = {SENSE['W']} L = {SENSE['L']} um at I/4, the sense diode. Corners are MOS "
          "process / res corner. VREF5 drift is the box drift; VSENSE nonlinearity is the endpoint-line "
          "nonlinearity in C of its own slope. The current I follows R's temperature coefficient unless "
          "VREF5 - VREF18 rises with it; a current falling with temperature bows VSENSE, so M2 is sized too.")
        p()
        p(f"Rows with the core current at tt, 25 C inside {I_WINDOW_UA[0]}-{I_WINDOW_UA[1]} uA and VREF5 box "
          f"drift at most {DRIFT_MAX:.0f} ppm/C at every corner, best ten by worst VSENSE nonlinearity:")
        p()
        p("| M1 W um | M2 W um | R length um | worst drift ppm/C | worst VSENSE nonlinearity C | I(25 C) tt uA | I(125)/I(-40) tt |")
        p("|---|---|---|---|---|---|---|")
        grid = [(w1, w2, lr) for w1 in W1_GRID for w2 in W2_GRID for lr in LR_GRID]
        results = []
        failed = refused = 0
        for res in ex.map(_loop_job_safe, grid):
            if res == "refused":
                refused += 1
            elif res is None:
                failed += 1
            else:
                results.append(res)
    ok = []
    for w1, w2, lr, rows in results:
        tt = rows[0]
        worst_d = max(r[2] for r in rows)
        worst_inl = max(r[3] for r in rows)
        if I_WINDOW_UA[0] <= tt[6] <= I_WINDOW_UA[1] and worst_d <= DRIFT_MAX:
            ok.append((worst_inl, worst_d, w1, w2, lr, rows))
    ok.sort(key=lambda r: (round(r[0], 3), r[1]))
    for worst_inl, worst_d, w1, w2, lr, rows in ok[:10]:
        tt = rows[0]
        p(f"| {w1:.2f} | {w2:.2f} | {lr} | {worst_d:.0f} | {worst_inl:.3f} | {tt[6]:.2f} | {tt[8] / tt[7]:.3f} |")
    p()
    p(f"{len(grid)} sizes solved at {len(LOOP_CORNERS)} corners each; {refused} were refused by the kit's "
      f"own parameter checks at some corner and temperature, {failed} lost the loop's current, and both "
      f"were dropped; {len(ok)} met the current window and the drift bound.")
    if not ok:
        raise SystemExit("ztc_sweep: no size met the current window and the drift bound")
    worst_inl, worst_d, w1, w2, lr, rows = ok[0]
    p()
    p("## 3. Chosen size")
    p()
    p(f"M1: four units W = {w1:.2f} um L = 8 um; M2: four units W = {w2:.2f} um L = 8 um; R = {lr} um of "
      f"res_high_po_0p35 at RSEL mid. Worst VREF5 box drift {worst_d:.0f} ppm/C, worst VSENSE "
      f"nonlinearity {worst_inl:.3f} C over the corners below.")
    p()
    p("| corner | VREF5 drift ppm/C | VSENSE nonlinearity C | VSENSE slope mV/C | VREF5(25 C) V | VREF18(25 C) V | I(25 C) uA | I(-40), I(125) uA |")
    p("|---|---|---|---|---|---|---|---|")
    for pr, rc, d, inl, v5, v18, i25, ilo, ihi, sl in rows:
        p(f"| {pr}/{rc} | {d:.0f} | {inl:.3f} | {sl:.4f} | {v5:.4f} | {v18:.4f} | {i25:.3f} | {ilo:.3f}, {ihi:.3f} |")


def _loop_job_safe(args):
    try:
        return _loop_job(args)
    except ng.ModelRefused:
        return "refused"
    except ng.SimError:
        return None


if __name__ == "__main__":
    main()
