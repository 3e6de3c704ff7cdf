# ============================================================================
# converter.py: the converter in situ, edges, codes and overstress
# ============================================================================
"""The converter level (sar_limiter, sar_dac, sar_comp, sar_ctrl under d_cosim) driven by op3.

A command bench: one run is one corner and one mismatch sample. Each ngspice process runs one
transient (an Icarus image runs once a process), converting at 14 CLK a conversion. op3 drives
VTEMP as in the chain, with VX from vref_div and VSB from the bench. The bench holds op3's
intercept c = VTEMP + 4 VSB on a capacitor during reset and then sets VSB = (c - target) / 4, so
every conversion's input lands on its target; the figures use VTEMP as sampled at SAMPLE's fall.

Modes:
  edges    bisection of six code edges, all in each transient, five transients in sequence
  codes    five inputs at code centres in one transient (the mismatch row's run)
  guard    TOP and thin devices over starts, a reset in the trials, idle and SAMPLE's rise
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from siatherm import ngspice  # noqa: E402
from siatherm.ngspice import cosim_text  # noqa: E402

VREF = 1.6
LSB = VREF / 256
TCLK = 1.0 / 32768
PERIOD = 14 * TCLK
# Largest time steps. Between the logic's edges only op3 and the held plates move, over
# microseconds, and the edges set their own steps. Against 0.2 us, 2 us left every code at the
# code centres unchanged. Within a few hundredths of an LSB of an edge the decision follows the
# step sequence: at ff_hot 1 us reads edge 224 up to 0.09 LSB lower than 0.2 us does, which the
# edges row's 0.5 LSB bound carries.
MAX_STEP_CODES = "2u"
MAX_STEP_EDGES = "1u"
# The guard reads peaks of a few mV on nodes of a few fF. The default charge tolerance (10 fC)
# lets a 1 fF node's edge pass with volts of local error, and the trapezoidal rule left nodes
# ringing 4-9 mV from step to step for tens of us. Gear and 1e-17 C read every peak within
# 0.5 mV of 10 ps steps, and halving the 0.2 us step moves them by 0.1 mV at most.
GUARD_OPTIONS = "method=gear chgtol=1e-17"
MAX_STEP_GUARD = "0.2u"
T_START = 5e-6 + 1.4 * TCLK
EDGE_CODES = (32, 64, 127, 128, 192, 224)
# Bisection over k +- 0.5 LSB, the row's own bound, in five steps to 1/32 LSB. An end of the
# window that no conversion has confirmed is moved out by a whole LSB when the bisection runs
# into it, so an edge beyond the window is still found, in more steps.
EDGE_SPAN = 0.5
EDGE_STEPS = 5
EDGE_STEPS_LIMIT = 15
CENTRE_CODES = (34, 104, 216, 128, 160)
GUARD_VTEMP = 1.41
GUARD_CODE = 0xE3
GUARD_SECOND = 33
GUARD_RESET = 12.3
GUARD_RESET_CLKS = 4
GUARD_THIRD = 19
GUARD_TAIL = 15
INTERCEPT = 3.444
HOLD_VTEMP = 0.8


# ---- deck --------------------------------------------------------------------

def vsb_target_pwl(targets):
    """PWL of the target VTEMP: conversion k's value from 13 CLK into period k-1 (after its EOC)."""
    points = [(0.0, targets[0])]
    for k in range(1, len(targets)):
        t = T_START + (k - 1) * PERIOD + 13 * TCLK
        points.append((t, targets[k - 1]))
        points.append((t + 1e-6, targets[k]))
    return " ".join(f"{t:.9g} {v:.6f}" for t, v in points)


def pulses_pwl(times, width=1e-6, edge=5e-9):
    """PWL of 0-to-VCCD pulses starting at the given times."""
    points = ["0 0"]
    for t in times:
        points += [f"{t:.9g} 0", f"{t + edge:.9g} {{vccd}}", f"{t + width:.9g} {{vccd}}", f"{t + width + edge:.9g} 0"]
    return " ".join(points)


def deck_text(header, netlist, targets, t_stop, rst_pwl, saves, measures, start_pwl=None, target_pwl=None,
              max_step=None, options=None, clock_pin=True):
    n = len(targets)
    tran = f"tran 0.2u {t_stop:.9g}" + (f" 0 {max_step}" if max_step else "")
    if options:
        tran = f"option {options}\n{tran}"
    start = f"PWL({start_pwl})" if start_pwl else f"PULSE(0 {{vccd}} {T_START:.9g} 5n 5n 1u {PERIOD:.9g} {n})"
    # CLK feeds only sar_ctrl's ideal input bridge: without the pin's 40 ps RC the bench saves
    # 6 % of its time points, and the crossings move by 28 ps
    clock = "XCLK clks clk logic_pin" if clock_pin else "RCLK clks clk 1m"
    return f"""* Siatherm converter bench
.include {header}
.include {netlist}
.include {os.path.join(ROOT, 'benches', 'sources.spice')}
.include {os.path.join(ROOT, 'levels', 'siatherm.spice')}
{cosim_text()}
.param tclk={TCLK}

* ---- rails and reference ----
VDDA vdda 0 {{vdd}}
VCCD vccd 0 {{vccd}}
VREFS vrefs 0 {VREF}
XREF vrefs vrefadc reference_pin
XDIV vrefadc 0 vx vcm vh vref_div

* ---- op3 as in the chain: trim_dac's mid-code current on INV ----
IIB vdda ib 1u
ITR inv 0 0.5u
CINV inv 0 1p
XOP3 vdda 0 vx vsb inv vtemp ib op3

* ---- VSB from op3's intercept, held during reset ----
VTARGET target 0 PWL({target_pwl or vsb_target_pwl(targets)})
BINTERCEPT icpt 0 V = v(vtemp) + 4*v(vsb)
* during the hold VSB is fixed, VTEMP near mid-range, so the sample does not feed back into VSB
* the switch opens before VSB leaves its hold value (else it samples VSB's step)
VHOLD hold 0 PWL(0 1 120u 1 120.1u 0)
VOPEN open 0 PWL(0 1 119u 1 119.1u 0)
SHOLD icpt chold open 0 sample_switch
.model sample_switch sw vt=0.5 vh=0.05 ron=1k roff=1e15
CHOLD chold 0 10p
.ic v(chold)={INTERCEPT}
BVSB vsb 0 V = v(hold)*{(INTERCEPT - HOLD_VTEMP) / 4:.6f} + (1 - v(hold))*(v(chold) - v(target))/4

* ---- logic pins, 5 ns edges ----
VCLKS clks 0 PULSE(0 {{vccd}} 5u 5n 5n {{0.5*tclk-5n}} {{tclk}})
{clock}
VRSTS rsts 0 PWL({rst_pwl})
XRST rsts rst_n logic_pin
VSTARTS starts 0 {start}
XSTART starts start logic_pin

XCONV vdda vccd 0 vrefadc vtemp vcm clk rst_n start d7 d6 d5 d4 d3 d2 d1 d0 eoc converter
* the SR latch in a defined state; qb follows, at sar_comp's own rail
.ic v(xconv.xcmp.q)=0

.control
save {' '.join(saves)}
{tran}
let vh = 0.5 * v(vccd)[0]
if vecmax(v(xconv.sample)) lt vh
  echo "converter: ERROR: sar_ctrl never raised SAMPLE: is build/rtl/sar_ctrl.vvp built?"
  quit 1
end
let code = 128*(v(d7) gt vh) + 64*(v(d6) gt vh) + 32*(v(d5) gt vh) + 16*(v(d4) gt vh)
let code = code + 8*(v(d3) gt vh) + 4*(v(d2) gt vh) + 2*(v(d1) gt vh) + (v(d0) gt vh)
{measures}
.endc
.end
"""


def conversion_measures(n):
    lines = []
    for k in range(1, n + 1):
        lines += [f"meas tran dout{k} find code when v(eoc)=$&vh fall={k}",
                  f"meas tran ts{k} when v(xconv.sample)=$&vh fall={k}",
                  f"meas tran vs{k} find v(vtemp) at=ts{k}",
                  f'echo "RESULT {k} $&dout{k} $&vs{k}"']
    return "\n".join(lines)


def run_deck(name, text, rundir):
    try:
        return ngspice.run_deck(name, text, rundir)
    except ngspice.SimError as e:
        print(f"converter: {e}", file=sys.stderr)
        sys.exit(1)


def conversions(out, n):
    found = {}
    for m in re.finditer(r"^RESULT (\d+) (\S+) (\S+)", out, re.M):
        found[int(m.group(1))] = (int(round(float(m.group(2)))), float(m.group(3)))
    if len(found) != n:
        print(f"converter: {n - len(found)} of {n} conversions missing", file=sys.stderr)
        sys.exit(1)
    return [found[k] for k in range(1, n + 1)]


def convert(name, targets, header, netlist, rundir):
    n = len(targets)
    t_stop = T_START + n * PERIOD
    text = deck_text(header, netlist, targets, t_stop, "0 0 20u 0 20.005u {vccd}",
                     ["v(vccd)", "v(vtemp)", "v(xconv.sample)", "v(eoc)"] + [f"v(d{i})" for i in range(8)],
                     conversion_measures(n), max_step=MAX_STEP_EDGES)
    return conversions(run_deck(name, text, rundir), n)


# ---- modes ---------------------------------------------------------------------

def edges(header, netlist, rundir):
    """Bisection in VTEMP of each edge k: code >= k above it. Prints the worst distance in LSB."""
    n = len(EDGE_CODES)
    low = [(k - EDGE_SPAN) * LSB for k in EDGE_CODES]
    high = [(k + EDGE_SPAN) * LSB for k in EDGE_CODES]
    low_seen = [False] * n
    high_seen = [False] * n
    miss = [0.0] * n
    step = 0
    steps_left = EDGE_STEPS
    while steps_left > 0:
        wanted = [0.5 * (a + b) for a, b in zip(low, high)]
        targets = [w - m for w, m in zip(wanted, miss)]
        results = convert(f"edges{step}", targets, header, netlist, rundir)
        for i, (code, vs) in enumerate(results):
            # aim the next run past what this one missed (op3 is not exactly linear)
            miss[i] = vs - targets[i]
            if code >= EDGE_CODES[i]:
                high[i] = min(high[i], vs)
                high_seen[i] = True
            else:
                low[i] = max(low[i], vs)
                low_seen[i] = True
        step += 1
        steps_left -= 1
        if steps_left > 0 or all(low_seen) and all(high_seen):
            continue

        # an end of the window that no conversion confirmed moves out by 1 LSB
        if step + EDGE_STEPS > EDGE_STEPS_LIMIT:
            print(f"converter: an edge lies outside k +- {EDGE_SPAN + 2} LSB", file=sys.stderr)
            sys.exit(1)
        for i in range(n):
            if not low_seen[i]:
                low[i] -= 1.0 * LSB
            if not high_seen[i]:
                high[i] += 1.0 * LSB
        steps_left = EDGE_STEPS
    worst = 0.0
    for i, k in enumerate(EDGE_CODES):
        edge = 0.5 * (low[i] + high[i])
        err = (edge - k * LSB) / LSB
        print(f"edge{k}_v = {edge:.6f}")
        print(f"edge{k}_err_lsb = {err:.4f}")
        worst = max(worst, abs(err))
    print(f"edge_err_lsb = {worst:.4f}")


def codes(header, netlist, rundir):
    """Inputs at code centres. Also prints residue_mv, the largest |TOP - VCMS| as the last trial
    is decided: an analog figure that shows the sample's mismatch where every code is right."""
    targets = [(c + 0.5) * LSB for c in CENTRE_CODES]
    n = len(targets)
    extra = ["let residue = v(xconv.top) - v(xconv.vcms)"]
    extra += [f"meas tran res{k} find residue when v(xconv.cmp_clk)=$&vh rise={8 * k}"
              for k in range(1, n + 1)]
    extra += [f'echo "RESIDUE {k} $&res{k}"' for k in range(1, n + 1)]
    text = deck_text(header, netlist, targets, T_START + n * PERIOD, "0 0 20u 0 20.005u {vccd}",
                     ["v(vccd)", "v(vtemp)", "v(xconv.sample)", "v(eoc)", "v(xconv.top)", "v(xconv.vcms)",
                      "v(xconv.cmp_clk)"] + [f"v(d{i})" for i in range(8)],
                     conversion_measures(n) + "\n" + "\n".join(extra), max_step=MAX_STEP_CODES,
                     clock_pin=False)
    out = run_deck("codes", text, rundir)
    results = conversions(out, n)
    residues = [abs(float(m.group(1))) for m in re.finditer(r"^RESIDUE \d+ (\S+)", out, re.M)]
    if len(residues) != n:
        print("converter: a residue is missing", file=sys.stderr)
        sys.exit(1)
    print(f"residue_mv = {1000 * max(residues):.4f}")
    worst = 0
    for c, (code, vs) in zip(CENTRE_CODES, results):
        ideal = int(vs // LSB)
        print(f"code{c} = {code}")
        print(f"code{c}_ideal = {ideal}")
        worst = max(worst, abs(code - ideal))
    print(f"code_error_lsb = {worst}")


THIN = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.I)


def subckt_body(text, cell):
    m = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        print(f"converter: no subcircuit {cell}", file=sys.stderr)
        sys.exit(1)
    return m.group(1).lower().split(), m.group(2)


def thin_devices(netlist):
    """(instance, [d, g, s, b] as vectors) of every thin MOS, standard or low and high threshold,
    in sar_dac and sar_comp, with their nets as the converter level wires them."""
    with open(netlist) as f:
        cells = re.sub(r"\n\+", " ", f.read())
    with open(os.path.join(ROOT, "levels", "siatherm.spice")) as f:
        levels = re.sub(r"\n\+", " ", f.read())
    conv_pins, conv_body = subckt_body(levels, "converter")
    # the converter's pins as the bench's XCONV line names them; its own nets under xconv
    deck = "vdda vccd 0 vrefadc vtemp vcm clk rst_n start d7 d6 d5 d4 d3 d2 d1 d0 eoc".split()
    outer = dict(zip(conv_pins, deck))
    devices = []
    for cell, inst in (("sar_dac", "xdac"), ("sar_comp", "xcmp")):
        line = re.search(rf"^{inst}\s+(.*)\s+{cell}\s*$", conv_body, re.M | re.I)
        if not line:
            print(f"converter: no instance {inst} of {cell} in the converter level", file=sys.stderr)
            sys.exit(1)
        pins, body = subckt_body(cells, cell)
        parent = dict(zip(pins, line.group(1).lower().split()))
        for row in body.splitlines():
            tok = row.split()
            if len(tok) < 6 or tok[0][0] not in "xXmM" or not THIN.match(tok[5]):
                continue
            vec = []
            for node in (n.lower() for n in tok[1:5]):
                if node in parent:
                    net = parent[node]
                    vec.append(outer.get(net, f"xconv.{net}"))
                else:
                    vec.append(f"xconv.{inst}.{node}")
            devices.append((f"{inst}.{tok[0].lower()}", vec))
    if not devices:
        print("converter: no thin device found in sar_dac or sar_comp", file=sys.stderr)
        sys.exit(1)
    return devices


def guard(header, netlist, rundir):
    """TOP's lowest voltage and the largest voltage across a thin device, over one run of three
    conversions: the first trial at 1.41 V, a 1 kS/s idle, a reset in the last trial of a
    conversion near 0xE3, and a restart at 1.41 V, each conversion ending with SAMPLE's rise."""
    # sar_ctrl's edge k of a conversion falls (2.6 + k) CLK after its START (START 1.4 CLK after
    # a CLK edge, two synchroniser flops): the reset comes in the trial of bit 0, CMP_CLK high
    start1 = T_START
    start2 = start1 + GUARD_SECOND * TCLK
    t_rst = start2 + GUARD_RESET * TCLK
    t_rel = t_rst + GUARD_RESET_CLKS * TCLK
    start3 = start2 + GUARD_THIRD * TCLK
    t_stop = start3 + GUARD_TAIL * TCLK
    code_vtemp = (GUARD_CODE + 0.5) * LSB
    # each target set while the array tracks, well before the next sample ends
    target = (f"0 {GUARD_VTEMP:.6f} {start1 + 13 * TCLK:.9g} {GUARD_VTEMP:.6f} {start1 + 13 * TCLK + 1e-6:.9g} "
              f"{code_vtemp:.6f} {t_rel:.9g} {code_vtemp:.6f} {t_rel + 1e-6:.9g} {GUARD_VTEMP:.6f}")
    rst = f"0 0 20u 0 20.005u {{vccd}} {t_rst:.9g} {{vccd}} {t_rst + 5e-9:.9g} 0 {t_rel:.9g} 0 {t_rel + 5e-9:.9g} {{vccd}}"
    devices = thin_devices(netlist)
    nodes = sorted({v for _, vec in devices for v in vec if v != "0"})
    saves = ["v(vccd)", "v(vtemp)", "v(xconv.sample)", "v(eoc)", "v(xconv.top)"] + [f"v(d{i})" for i in range(8)]
    saves += [f"v(xconv.b{i})" for i in range(8)]
    saves += [f"v({v})" for v in nodes if f"v({v})" not in saves]
    bits = " + ".join(f"{1 << i}*(v(xconv.b{i}) gt vh)" for i in range(8))
    lines = ["meas tran dout1 find code when v(eoc)=$&vh fall=1",
             "meas tran dout3 find code when v(eoc)=$&vh fall=2",
             "meas tran tf1 when v(xconv.sample)=$&vh fall=1",
             "meas tran tf3 when v(xconv.sample)=$&vh fall=3",
             "meas tran vs1 find v(vtemp) at=tf1",
             "meas tran vs3 find v(vtemp) at=tf3",
             'echo "RESULT 1 $&dout1 $&vs1"',
             'echo "RESULT 2 $&dout3 $&vs3"',
             f"let bcode = {bits}",
             f"meas tran breset find bcode at={t_rst - 0.1e-6:.9g}",
             f"meas tran sreset find v(xconv.sample) at={t_rst - 0.1e-6:.9g}",
             'echo "RESETCASE $&breset $&sreset"',
             # the trials' starts: both SAMPLE falls with 5 us after; the reset: its whole length and 5 us
             "let wstart = ((time ge tf1-1u) & (time le tf1+5u)) | ((time ge tf3-1u) & (time le tf3+5u))",
             f"let wreset = (time ge {t_rst - 1e-6:.9g}) & (time le {t_rel + 5e-6:.9g})",
             "let top_start = vecmin(v(xconv.top) + 10*(1 - wstart))",
             "let top_reset = vecmin(v(xconv.top) + 10*(1 - wreset))",
             "let top_all = vecmin(v(xconv.top))",
             'echo "TOP $&top_start $&top_reset $&top_all"']

    def volt(v):
        return "0" if v == "0" else f"v({v})"

    pairs = {}
    for name, (d, g, s, b) in devices:
        for a, c in ((g, s), (g, d), (d, s), (g, b)):
            if a != c:
                pairs.setdefault(tuple(sorted((a, c))), name)
    for i, ((a, c), name) in enumerate(pairs.items()):
        lines += [f"let dv = abs({volt(a)} - {volt(c)})",
                  "let m1 = vecmax(dv*wstart)",
                  "let m2 = vecmax(dv*wreset)",
                  "let m3 = vecmax(dv)",
                  "let at3 = vecmax(time*(dv ge m3))",
                  f'echo "PAIR {i} {name} $&m1 $&m2 $&m3 $&at3"']
    text = deck_text(header, netlist, [GUARD_VTEMP, code_vtemp, GUARD_VTEMP], t_stop, rst, saves, "\n".join(lines),
                     start_pwl=pulses_pwl([start1, start2, start3]), target_pwl=target,
                     max_step=MAX_STEP_GUARD, options=GUARD_OPTIONS)
    out = run_deck("guard", text, rundir)
    results = conversions(out, 2)
    m = re.search(r"^RESETCASE (\S+) (\S+)", out, re.M)
    b_reset, s_reset = int(round(float(m.group(1)))), float(m.group(2))
    # the case exists only if the reset finds a trial under way: SAMPLE low, B in its last trial
    if s_reset > 0.5 * float(os.environ.get("SIGNOFF_VCCD", "1.8")) or (b_reset & 0xE1) != 0xE1:
        print(f"converter: the reset found B = 0x{b_reset:02X}, SAMPLE {s_reset:.2f} V, not a trial near 0x{GUARD_CODE:02X}",
              file=sys.stderr)
        sys.exit(1)
    m = re.search(r"^TOP (\S+) (\S+) (\S+)", out, re.M)
    top = [float(x) for x in m.groups()]
    worst = [(0.0, "", 0.0), (0.0, "", 0.0), (0.0, "", 0.0)]
    for p in re.finditer(r"^PAIR \d+ (\S+) (\S+) (\S+) (\S+) (\S+)", out, re.M):
        for j in range(3):
            v = float(p.group(2 + j))
            if v > worst[j][0]:
                worst[j] = (v, p.group(1), float(p.group(5)))
    for k, (code, vs) in zip((1, 3), results):
        print(f"guard_code{k} = {code}")
        print(f"guard_vtemp{k}_v = {vs:.5f}")
    print(f"guard_reset_b = {b_reset}")
    print(f"top_min_start_v = {top[0]:.4f}")
    print(f"top_min_reset_v = {top[1]:.4f}")
    print(f"top_min_v = {top[2]:.4f}")
    print(f"thin_max_start_v = {worst[0][0]:.4f}")
    print(f"thin_max_reset_v = {worst[1][0]:.4f}")
    print(f"thin_max_v = {worst[2][0]:.4f}")
    print(f"converter: largest thin-device voltages at {worst[0][1]} (start), {worst[1][1]} (reset), "
          f"{worst[2][1]} (whole run, at {1e6 * worst[2][2]:.2f} us)")


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    rundir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and rundir) or len(sys.argv) != 2:
        print("usage, as a sign-off command bench: converter.py edges|codes|guard", file=sys.stderr)
        sys.exit(2)
    modes = {"edges": edges, "codes": codes, "guard": guard}
    if sys.argv[1] not in modes:
        print(f"converter: unknown mode {sys.argv[1]}", file=sys.stderr)
        sys.exit(2)
    modes[sys.argv[1]](header, netlist, rundir)


if __name__ == "__main__":
    main()
