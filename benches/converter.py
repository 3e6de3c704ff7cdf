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
  edges    bisection of six code edges, all in each transient, seven transients in sequence
  codes    five inputs at code centres in one transient (the mismatch row's run)
  guard    the first trial at 1.41 V, then a reset while B holds 0xE3: TOP and thin devices
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VREF = 1.6
LSB = VREF / 256
TCLK = 1.0 / 32768
PERIOD = 14 * TCLK
# Largest time steps. Between the logic's edges only op3 and the held plates move, over
# microseconds, and the edges set their own steps. Against 0.2 us, 2 us left every code at the
# code centres unchanged; the edges' bisection ends within 0.03 LSB of an edge, where 2 us moved
# one edge by that step and 1 us gave the same worst edge.
MAX_STEP_CODES = "2u"
MAX_STEP_EDGES = "1u"
T_START = 5e-6 + 1.4 * TCLK
EDGE_CODES = (32, 64, 127, 128, 192, 224)
EDGE_STEPS = 7
EDGE_SPAN = 2.0
CENTRE_CODES = (34, 104, 216, 128, 160)
GUARD_VTEMP = 1.41
GUARD_CODE = 0xE3
INTERCEPT = 3.444
HOLD_VTEMP = 0.8


# ---- deck --------------------------------------------------------------------

def cosim_text():
    """sar_ctrl_cosim with the image's path resolved (signoff resolves $ROOT only in plain decks)."""
    with open(os.path.join(ROOT, "levels", "sar_ctrl_cosim.spice")) as f:
        return f.read().replace("$ROOT", ROOT)


def vsb_target_pwl(targets):
    """PWL of the target VTEMP: conversion k's value from 13 CLK into period k-1 (after its EOC)."""
    points = [(0.0, targets[0])]
    for k in range(1, len(targets)):
        t = T_START + (k - 1) * PERIOD + 13 * TCLK
        points.append((t, targets[k - 1]))
        points.append((t + 1e-6, targets[k]))
    return " ".join(f"{t:.9g} {v:.6f}" for t, v in points)


def deck_text(header, netlist, targets, t_stop, rst_pwl, saves, measures, max_step=None):
    n = len(targets)
    tran = f"tran 0.2u {t_stop:.9g}" + (f" 0 {max_step}" if max_step else "")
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
VTARGET target 0 PWL({vsb_target_pwl(targets)})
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
XCLK clks clk logic_pin
VRSTS rsts 0 PWL({rst_pwl})
XRST rsts rst_n logic_pin
VSTARTS starts 0 PULSE(0 {{vccd}} {T_START:.9g} 5n 5n 1u {PERIOD:.9g} {n})
XSTART starts start logic_pin

XCONV vdda vccd 0 vrefadc vtemp vcm clk rst_n start d7 d6 d5 d4 d3 d2 d1 d0 eoc converter
.ic v(xconv.xcmp.q)=0 v(xconv.xcmp.qb)={{vccd}}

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
    path = os.path.join(rundir, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    p = subprocess.run(["ngspice", "-b", path], cwd=rundir, capture_output=True, text=True)
    out = p.stdout + p.stderr
    with open(os.path.join(rundir, f"{name}.log"), "w") as f:
        f.write(out)
    if p.returncode != 0 or re.search(r"^Error|fatal|ERROR", out, re.M):
        print(f"converter: the simulation {name} failed (exit {p.returncode}); see {name}.log", file=sys.stderr)
        sys.exit(1)
    return out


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
                     conversion_measures(n), MAX_STEP_EDGES)
    return conversions(run_deck(name, text, rundir), n)


# ---- modes ---------------------------------------------------------------------

def edges(header, netlist, rundir):
    """Bisection in VTEMP of each edge k: code >= k above it. Prints the worst distance in LSB."""
    low = [(k - EDGE_SPAN) * LSB for k in EDGE_CODES]
    high = [(k + EDGE_SPAN) * LSB for k in EDGE_CODES]
    miss = [0.0] * len(EDGE_CODES)
    for step in range(EDGE_STEPS):
        wanted = [0.5 * (a + b) for a, b in zip(low, high)]
        targets = [w - m for w, m in zip(wanted, miss)]
        results = convert(f"edges{step}", targets, header, netlist, rundir)
        for i, (code, vs) in enumerate(results):
            # aim the next run past what this one missed (op3 is not exactly linear)
            miss[i] = vs - targets[i]
            if code >= EDGE_CODES[i]:
                high[i] = min(high[i], vs)
            else:
                low[i] = max(low[i], vs)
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
                     conversion_measures(n) + "\n" + "\n".join(extra), MAX_STEP_CODES)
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


def thin_devices(netlist):
    """(instance, [d, g, s, b] as vectors) of every thin MOS in sar_dac and sar_comp."""
    with open(netlist) as f:
        text = re.sub(r"\n\+", " ", f.read())
    ports = {"sar_dac": ("VDDA VCCD VSSA VREFADC VTL VCM SAMPLE B7 B6 B5 B4 B3 B2 B1 B0 TOP VCMS", "xdac"),
             "sar_comp": ("VCCD VSSA VCMS TOP CMP_CLK CMP", "xcmp")}
    outer = {"vccd": "vccd", "vssa": "0", "vrefadc": "vrefadc", "vtemp": "vtemp", "vcm": "vcm"}
    devices = []
    for cell, (nets, inst) in ports.items():
        m = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
        if not m:
            print(f"converter: no subcircuit {cell} in the netlist", file=sys.stderr)
            sys.exit(1)
        pins = [p.lower() for p in m.group(1).split()]
        parent = dict(zip(pins, [n.lower() for n in nets.split()]))
        for line in m.group(2).splitlines():
            tok = line.split()
            if not tok or tok[0][0] not in "xXmM" or not re.search(r"_01v8\b", line):
                continue
            vec = []
            for node in (n.lower() for n in tok[1:5]):
                if node in parent:
                    net = parent[node]
                    vec.append(outer.get(net, f"xconv.{net}"))
                else:
                    vec.append(f"xconv.{inst}.{node}")
            devices.append((f"{inst}.{tok[0].lower()}", vec))
    return devices


def guard(header, netlist, rundir):
    """R10 and R11: min(TOP) and the largest voltage across a thin device, per case."""
    code_vtemp = (GUARD_CODE + 0.5) * LSB
    # the third START comes during the reset and is ignored; the fourth converts
    targets = [GUARD_VTEMP, code_vtemp, GUARD_VTEMP, GUARD_VTEMP]
    n = 3
    # reset just after the second EOC falls, B holding the code, for 4 CLK
    t_rst = T_START + PERIOD + 13.8 * TCLK
    t_rel = t_rst + 4 * TCLK
    rst = f"0 0 20u 0 20.005u {{vccd}} {t_rst:.9g} {{vccd}} {t_rst + 5e-9:.9g} 0 {t_rel:.9g} 0 {t_rel + 5e-9:.9g} {{vccd}}"
    t_stop = T_START + len(targets) * PERIOD
    devices = thin_devices(netlist)
    nodes = sorted({v for _, vec in devices for v in vec if v != "0"})
    saves = ["v(vccd)", "v(vtemp)", "v(xconv.sample)", "v(eoc)", "v(xconv.top)"] + [f"v(d{i})" for i in range(8)]
    saves += [f"v({v})" for v in nodes if f"v({v})" not in saves]
    # the trials' start: both SAMPLE falls with 5 us after; the reset: its whole length and 5 us
    lines = [conversion_measures(n),
             "meas tran tf1 when v(xconv.sample)=$&vh fall=1",
             "meas tran tf2 when v(xconv.sample)=$&vh fall=2",
             f"let wstart = ((time ge tf1-1u) & (time le tf1+5u)) | ((time ge tf2-1u) & (time le tf2+5u))",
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
                  f"let m1 = vecmax(dv*wstart)",
                  f"let m2 = vecmax(dv*wreset)",
                  f"let m3 = vecmax(dv)",
                  f'echo "PAIR {i} {name} $&m1 $&m2 $&m3"']
    text = deck_text(header, netlist, targets, t_stop, rst, saves, "\n".join(lines))
    out = run_deck("guard", text, rundir)
    results = conversions(out, n)
    m = re.search(r"^TOP (\S+) (\S+) (\S+)", out, re.M)
    top = [float(x) for x in m.groups()]
    worst = [(0.0, ""), (0.0, ""), (0.0, "")]
    for p in re.finditer(r"^PAIR \d+ (\S+) (\S+) (\S+) (\S+)", out, re.M):
        for j in range(3):
            v = float(p.group(2 + j))
            if v > worst[j][0]:
                worst[j] = (v, p.group(1))
    for k, (code, vs) in enumerate(results, 1):
        print(f"guard_code{k} = {code}")
        print(f"guard_vtemp{k}_v = {vs:.5f}")
    print(f"top_min_start_v = {top[0]:.4f}")
    print(f"top_min_reset_v = {top[1]:.4f}")
    print(f"top_min_v = {top[2]:.4f}")
    print(f"thin_max_start_v = {worst[0][0]:.4f}")
    print(f"thin_max_reset_v = {worst[1][0]:.4f}")
    print(f"thin_max_v = {worst[2][0]:.4f}")
    print(f"converter: largest thin-device voltages at {worst[0][1]} (start), {worst[1][1]} (reset), "
          f"{worst[2][1]} (whole run)")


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
