# ============================================================================
# product_trim.py: the product's one-point trim on the whole macro
# ============================================================================
# Each transient is an ngspice process of its own, since the Icarus image under d_cosim runs once a
# process. Every process includes the same $SIGNOFF_HEADER, so one mismatch draw holds for the run;
# the bench checks that it did.
import datetime
import glob
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from siatherm import extract as ex  # noqa: E402
from siatherm import nominal  # noqa: E402
from siatherm import trim as tr  # noqa: E402

VREF          = 1.6                   # V
LSB           = VREF / 256
TCLK          = 1.0 / 32768           # s
PERIOD        = 14 * TCLK             # START to START
T_START       = 5e-6 + 1.4 * TCLK     # first START, between CLK edges
CONVERSIONS   = 3                     # a TRIM step's conversions
TEMPS         = (-40, 25, 125)        # C
DRAW_TOL_UV   = 1.0                   # same draw: equal VTEMP and VREF5 between processes
RTL_IMAGE     = os.path.join(ROOT, "build", "rtl", "sar_ctrl.vvp")


class BenchError(RuntimeError):
    """A simulation that failed or printed too little."""


# ---- the deck --------------------------------------------------------------

def cosim_text():
    """sar_ctrl_cosim with the image's path resolved (signoff resolves $ROOT only in plain decks)."""
    with open(os.path.join(ROOT, "levels", "sar_ctrl_cosim.spice")) as f:
        return f.read().replace("$ROOT", ROOT)


def trim_sources(trim):
    """TRIM[5:0] and RSEL 4 as a tester drives them: static levels through the pin's source."""
    lines = []
    for i in range(6):
        level = "{vccd}" if (trim >> i) & 1 else "0"
        lines.append(f"VT{i}  trim{i}s  0  {level}")
        lines.append(f"XT{i}  trim{i}s  trim{i}  logic_pin")
    for i, level in enumerate(("0", "0", "{vccd}")):
        lines.append(f"VRS{i} rsel{i}s  0  {level}")
        lines.append(f"XRS{i} rsel{i}s  rsel{i}  logic_pin")
    return "\n".join(lines)


def conversion_measures(n):
    lines = []
    for k in range(1, n + 1):
        lines += [f"meas tran dout{k} find code when v(eoc)=$&vh fall={k}",
                  f"meas tran ts{k} when v(xsia.xconv.sample)=$&vh fall={k}",
                  f"meas tran vs{k} find v(vtemp) at=ts{k}",
                  f"let result_code{k} = dout{k}",
                  f"let result_vtemp{k} = vs{k}",
                  f"print result_code{k}",
                  f"print result_vtemp{k}"]
    return "\n".join(lines)


def deck_text(header, netlist, trim, temp, n):
    t_stop = T_START + n * PERIOD
    return f"""* Siatherm product trim: {n} conversions at TRIM {trim}, {temp} C
.include {header}
.include {netlist}
.include {os.path.join(ROOT, 'benches', 'sources.spice')}
.include {os.path.join(ROOT, 'levels', 'afe.spice')}
.include {os.path.join(ROOT, 'levels', 'siatherm.spice')}
{cosim_text()}
.param tclk={TCLK}

* ---- rails and reference ----
VDDA  vdda   0  {{vdd}}
VCCD  vccd   0  {{vccd}}
VREFS vrefs  0  {VREF}
XREF  vrefs  vrefadc  reference_pin

* ---- static pins ----
{trim_sources(trim)}

* ---- CLK 32.768 kHz, RST_N released at 20 us, a START every 14 CLK ----
VCLKS   clks    0  PULSE(0 {{vccd}} 5u 5n 5n {{0.5*tclk-5n}} {{tclk}})
XCLK    clks    clk  logic_pin
VRSTS   rsts    0  PWL(0 0 20u 0 20.005u {{vccd}})
XRST    rsts    rst_n  logic_pin
VSTARTS starts  0  PULSE(0 {{vccd}} {T_START:.9g} 5n 5n 1u {PERIOD:.9g} {n})
XSTART  starts  start  logic_pin

* ---- the macro ----
XSIA vdda vccd 0 vrefadc clk rst_n start rsel0 rsel1 rsel2 trim0 trim1 trim2 trim3 trim4 trim5
+ d7 d6 d5 d4 d3 d2 d1 d0 eoc vtemp vref5 vref18 ibout siatherm
VIBO ibout 0 1.0
* the comparator's latch starts in a defined state
.ic v(xsia.xconv.xcmp.q)=0 v(xsia.xconv.xcmp.qb)={{vccd}}

.control
set numdgt=10
option temp={temp}
save v(vccd) v(vtemp) v(vref5) i(vibo) v(xsia.xconv.sample) v(eoc) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.2u {t_stop:.9g}
let vh = 0.5 * v(vccd)[0]
if vecmax(v(xsia.xconv.sample)) lt vh
  echo "product_trim: ERROR: sar_ctrl never raised SAMPLE"
  quit 1
end
let code = 128*(v(d7) gt vh) + 64*(v(d6) gt vh) + 32*(v(d5) gt vh) + 16*(v(d4) gt vh)
let code = code + 8*(v(d3) gt vh) + 4*(v(d2) gt vh) + 2*(v(d1) gt vh) + (v(d0) gt vh)
{conversion_measures(n)}
meas tran v5 find v(vref5) at=ts1
meas tran ibo find i(vibo) at=ts1
let result_vref5 = v5
let result_icore = 4e6*ibo
print result_vref5
print result_icore
.endc
.end
"""


# ---- one transient ---------------------------------------------------------

class Part:
    """The simulated part in one run folder: every conversion it made, by process."""

    def __init__(self, header, netlist, rundir):
        self.header, self.netlist, self.rundir = header, netlist, rundir
        self.runs = []          # (trim, temp, codes, sampled VTEMPs, VREF5, core current)

    def convert(self, trim, temp, n=CONVERSIONS):
        name = f"trim{trim}_{'m' if temp < 0 else ''}{abs(temp)}c_{len(self.runs)}"
        path = os.path.join(self.rundir, f"{name}.sp")
        with open(path, "w") as f:
            f.write(deck_text(self.header, self.netlist, trim, temp, n))
        p = subprocess.run(["ngspice", "-b", path], cwd=self.rundir, capture_output=True, text=True)
        out = p.stdout + p.stderr
        with open(os.path.join(self.rundir, f"{name}.log"), "w") as f:
            f.write(out)
        if p.returncode != 0 or re.search(r"^Error|fatal|ERROR|failed", out, re.M):
            raise BenchError(f"the simulation {name} failed (exit {p.returncode}); see {name}.log")
        found = {m.group(1): float(m.group(2))
                 for m in re.finditer(r"^result_(\w+) = (\S+)\s*$", out, re.M)}
        need = [f"{q}{k}" for k in range(1, n + 1) for q in ("code", "vtemp")] + ["vref5", "icore"]
        missing = [q for q in need if q not in found]
        if missing:
            raise BenchError(f"the simulation {name} printed no {', '.join(missing)}; see {name}.log")
        codes = [int(round(found[f"code{k}"])) for k in range(1, n + 1)]
        vtemps = [found[f"vtemp{k}"] for k in range(1, n + 1)]
        run = (trim, temp, codes, vtemps, found["vref5"], found["icore"])
        self.runs.append(run)
        return run

    def codes_at_25(self, trim):
        """The tester's read: codes of a few conversions at 25 C."""
        return self.convert(trim, 25)[2]


def median(values):
    s = sorted(values)
    return s[(len(s) - 1) // 2]


# ---- the figures -----------------------------------------------------------

def figures(part, target, t_nom, v_nom):
    result = tr.search(part.codes_at_25, target)
    searched = list(part.runs)

    read = lambda v: ex.temp_from_v(t_nom, v_nom, v)
    # the code's error decodes its centre through the nominal transfer
    code_err = lambda codes, t: read((median(codes) + 0.5) * LSB) - t
    vtemp_err = lambda vtemps, t: read(median(vtemps)) - t

    # before trim: TRIM 32 at each temperature; 25 C once more in a process of its own
    before = {t: part.convert(tr.TRIM_MID, t) for t in TEMPS}
    first32 = next(r for r in searched if r[0] == tr.TRIM_MID)

    # after trim: -40 and 125 C, and 25 C unless the search read that TRIM
    after = {t: part.convert(result.trim, t) for t in (-40, 125)}
    after[25] = next((r for r in searched if r[0] == result.trim), None) or part.convert(result.trim, 25)

    at25 = [r for r in part.runs if r[1] == 25]
    vref5 = [r[4] for r in at25]
    draw_vtemp_uv = max(abs(a - b) for a, b in zip(first32[3], before[25][3])) * 1e6
    draw_vref5_uv = (max(vref5) - min(vref5)) * 1e6
    alive = all(1.2 <= r[4] <= 1.6 and 3.0 <= r[5] <= 8.0 for r in part.runs)

    err_after = {t: code_err(after[t][2], t) for t in TEMPS}
    err_after_v = {t: vtemp_err(after[t][3], t) for t in TEMPS}
    err_before = {t: code_err(before[t][2], t) for t in TEMPS}
    err_before_v = {t: vtemp_err(before[t][3], t) for t in TEMPS}
    return {
        "err_c":                max(abs(e) for e in err_after.values()),
        "err_m40_c":            err_after[-40],
        "err_25_c":             err_after[25],
        "err_125_c":            err_after[125],
        "err_vtemp_c":          max(abs(e) for e in err_after_v.values()),
        "err_vtemp_m40_c":      err_after_v[-40],
        "err_vtemp_25_c":       err_after_v[25],
        "err_vtemp_125_c":      err_after_v[125],
        "err_before_c":         max(abs(e) for e in err_before.values()),
        "err_before_m40_c":     err_before[-40],
        "err_before_25_c":      err_before[25],
        "err_before_125_c":     err_before[125],
        "err_before_vtemp_c":   max(abs(e) for e in err_before_v.values()),
        "err_before_vtemp_m40_c": err_before_v[-40],
        "err_before_vtemp_25_c":  err_before_v[25],
        "err_before_vtemp_125_c": err_before_v[125],
        "code_before_25":       median(before[25][2]),
        "code_after_25":        median(after[25][2]),
        "trim_code":            result.trim,
        "edge_trim":            result.first,
        "expected_err_25_c":    result.expected_error_c,
        "search_steps":         len(result.order),
        "vtemp32_first_v":      median(first32[3]),
        "vtemp32_repeat_v":     median(before[25][3]),
        "draw_vtemp_uv":        draw_vtemp_uv,
        "draw_vref5_uv":        draw_vref5_uv,
        "processes":            len(part.runs),
        "alive":                int(alive),
    }, result


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    rundir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and rundir):
        print("product_trim: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set (run it as a "
              "sign-off command bench)", file=sys.stderr)
        return 2
    if not os.path.exists(RTL_IMAGE):
        print(f"product_trim: {RTL_IMAGE} is missing: run make rtl in the project root", file=sys.stderr)
        return 1
    began = time.monotonic()
    try:
        t_nom, v_nom, _ = nominal.read(tr.NOMINAL_FILE)
        target = tr.nominal_target()
        part = Part(header, netlist, rundir)
        figs, result = figures(part, target, t_nom, v_nom)
    except (BenchError, tr.TrimError, ex.ResultsError) as e:
        print(f"product_trim: {e}", file=sys.stderr)
        return 1

    for trim in result.order:
        print(f"product_trim: TRIM {trim:2d} read codes {result.codes[trim]}")
    for r in part.runs:
        print(f"product_trim: TRIM {r[0]:2d} at {r[1]:4d} C codes {r[2]} VTEMP "
              + " ".join(f"{v:.6f}" for v in r[3]))
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"product_trim: {len(part.runs)} processes in {(time.monotonic() - began) / 60:.1f} minutes")
    # Stop after printing: a draw that moved between processes voids the run.
    if figs["draw_vtemp_uv"] > DRAW_TOL_UV or figs["draw_vref5_uv"] > DRAW_TOL_UV:
        print(f"product_trim: the mismatch draw moved between processes (VTEMP by "
              f"{figs['draw_vtemp_uv']:.3g} uV, VREF5 by {figs['draw_vref5_uv']:.3g} uV)", file=sys.stderr)
        return 1
    return 0


# ---- the record of a full run ------------------------------------------------

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE  = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$", re.M)
TIMING  = re.compile(r"^product_trim: (\d+) processes in (\S+) minutes", re.M)


def run_folders(folder):
    """(corner, sample, figures, minutes, last message) of each run under a signoff sim folder."""
    runs = []
    for path in sorted(glob.glob(os.path.join(folder, "spec", "product_trim", "*", "command.log"))):
        where = os.path.basename(os.path.dirname(path))
        m = re.match(r"^(\w+?)(?:_sample_(\d+))?$", where)
        with open(path) as f:
            text = f.read()
        figs = {k: float(v) for k, v in FIGURE.findall(text)}
        timing = TIMING.search(text)
        lines = [ln for ln in text.splitlines() if ln.startswith("product_trim:") and "processes in" not in ln
                 and "read codes" not in ln and " C codes " not in ln]
        runs.append((m.group(1), int(m.group(2)) if m.group(2) else 0, figs,
                     float(timing.group(2)) if timing else None, lines[-1] if lines else ""))
    return runs


def cell(figs, name, form="{:+.2f}"):
    return form.format(figs[name]) if name in figs else "none"


def write_record(folder, out, command):
    runs = run_folders(folder)
    if not runs:
        print(f"product_trim: no runs under {folder}", file=sys.stderr)
        return 1
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(folder), datetime.timezone.utc)
    ok = lambda figs: "err_c" in figs and "alive" in figs
    samples = max(r[1] for r in runs)
    corners = ", ".join(c for c in CORNERS if any(r[0] == c for r in runs))
    text = [
        "# Siatherm product trim: the full run",
        "",
        f"Generated by `{command}` on {stamp:%Y-%m-%d %H:%M} UTC, from the runs of `signoff sim` of",
        f"the product_trim bench in {folder}: {samples} mismatch samples at {corners}. Do not edit.",
        "",
        "## 1. Method",
        "",
        "Each run is one corner and one mismatch sample of the whole macro at transistor level, sar_ctrl",
        "under co-simulation. The tester's trim reads three conversions at 25 C for each TRIM it tries, at",
        "32.768 kHz with a START every 14 CLK, and bisects TRIM on their median code towards the nominal",
        "part's 25 C code edge. The part then converts at -40, 25 and 125 C at the TRIM chosen, and at",
        "TRIM 32 for the error before trim. A code's error is the temperature of its centre through the",
        "nominal transfer less the die's; a VTEMP error reads the sampled VTEMP the same way. The limit is",
        "3 C after trim, with 2 C as the stretch.",
        "",
        "## 2. Results by corner",
        "",
        "Worst absolute errors over the runs of each corner, in C. A failed run counts against its corner.",
        "",
        "| corner | runs | failed | within 3 C | within 2 C | after, code | after, VTEMP | before, code "
        "| before, VTEMP | TRIM chosen | minutes a run |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        mine = [r for r in runs if r[0] == corner and r[1] > 0]
        good = [r[2] for r in mine if ok(r[2])]
        worst = lambda name: f"{max(abs(f[name]) for f in good):.2f}" if good else "none"
        trims = sorted(int(f["trim_code"]) for f in good)
        minutes = [r[3] for r in mine if r[3] is not None]
        within = lambda limit: sum(1 for f in good if f["err_c"] <= limit and f["alive"] == 1)
        text.append(f"| {corner} | {len(mine)} | {len(mine) - len(good)} | {within(3)} | {within(2)} | "
                    f"{worst('err_c')} | "
                    f"{worst('err_vtemp_c')} | {worst('err_before_c')} | {worst('err_before_vtemp_c')} | "
                    f"{f'{trims[0]} to {trims[-1]}' if trims else 'none'} | "
                    f"{f'{min(minutes):.0f} to {max(minutes):.0f}' if minutes else 'none'} |")
    text += [
        "",
        "## 3. Every run",
        "",
        "Signed code errors in C, positive reading warm, and the largest VTEMP error after trim.",
        "",
        "| corner | sample | TRIM | before -40 | before 25 | before 125 | after -40 | after 25 | after 125 "
        "| after, VTEMP | alive | minutes |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, sample, figs, minutes, _ in sorted(runs, key=lambda r: (CORNERS.index(r[0])
                                                                         if r[0] in CORNERS else 9, r[1])):
        text.append(f"| {corner} | {sample} | {cell(figs, 'trim_code', '{:.0f}')} | "
                    f"{cell(figs, 'err_before_m40_c')} | {cell(figs, 'err_before_25_c')} | "
                    f"{cell(figs, 'err_before_125_c')} | {cell(figs, 'err_m40_c')} | {cell(figs, 'err_25_c')} | "
                    f"{cell(figs, 'err_125_c')} | {cell(figs, 'err_vtemp_c', '{:.2f}')} | "
                    f"{cell(figs, 'alive', '{:.0f}')} | {f'{minutes:.1f}' if minutes is not None else 'none'} |")
    failed = [r for r in runs if not ok(r[2])]
    text += ["", "## 4. Failed runs", ""]
    if failed:
        text.append("These runs printed no error after trim; the last message of each is given.")
        text.append("")
        text += [f"- {r[0]} sample {r[1]}: {r[4] or 'no message'}" for r in failed]
    else:
        text.append("Every run printed its figures.")
    with open(out, "w") as f:
        f.write("\n".join(text) + "\n")
    print(f"product_trim: wrote {out} from {len(runs)} runs, {len(failed)} failed")
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "record":
        sys.exit(write_record(*sys.argv[2:]))
    sys.exit(main())
