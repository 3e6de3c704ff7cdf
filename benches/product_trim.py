# ============================================================================
# product_trim.py: the product's one-point trim on the whole macro
# ============================================================================
# One ngspice process a temperature, driven through its pipe: the tester steps the TRIM pins'
# sources between conversions and reads the codes of the conversions that follow. The Icarus image
# under d_cosim runs once a process, so a process never starts a second transient. The three
# processes load one deck and take their temperature from the pipe: the same netlist with the same
# $SIGNOFF_HEADER, so one mismatch draw holds for the run.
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
from siatherm.ngspice import cosim_text  # noqa: E402

VREF          = 1.6                   # V
LSB           = VREF / 256
TCLK          = 1.0 / 32768           # s
PERIOD        = 14 * TCLK             # START to START
T_CLK0        = 5e-6                  # first CLK rising edge
T_START       = T_CLK0 + 1.4 * TCLK   # first START, between CLK edges
EOC_FALL      = 13.6 * TCLK           # START to EOC falling, CLK edge 11 of a conversion
PAUSE         = 13.8 * TCLK           # START to the pause after it, 0.2 CLK before the next START
TRIM_DELAY    = 1e-6                  # pause to the TRIM pins' step
EDGE          = 5e-9                  # the pins' source edges
MAX_STEP      = 2e-6                  # the transient's step limit
TEMPS         = (-40, 25, 125)        # C
SETTLE_TOL_UV = 10.0                  # VTEMP between the two conversions after a TRIM step
RTL_IMAGE     = os.path.join(ROOT, "build", "rtl", "sar_ctrl.vvp")
FAILED        = re.compile(r"^\s*(error|fatal)|failed|aborted|timestep too small", re.I | re.M)


class BenchError(RuntimeError):
    """A simulation that failed or printed too little."""


# ---- the deck --------------------------------------------------------------

def level(trim, bit):
    return "{vccd}" if (trim >> bit) & 1 else "0"


def pin_sources():
    """TRIM[5:0] from PWL sources the pipe rewrites, starting at TRIM 32; RSEL 4 held."""
    lines = []
    for i in range(6):
        lines.append(f"VT{i}  trim{i}s  0  PWL(0 {level(tr.TRIM_MID, i)})")
        lines.append(f"XT{i}  trim{i}s  trim{i}  logic_pin")
    for i, value in enumerate(("0", "0", "{vccd}")):
        lines.append(f"VRS{i} rsel{i}s  0  {value}")
        lines.append(f"XRS{i} rsel{i}s  rsel{i}  logic_pin")
    return "\n".join(lines)


def deck_text(header, netlist):
    return f"""* Siatherm product trim: the whole macro under the tester's pipe
.include {header}
.include {netlist}
.include {os.path.join(ROOT, 'benches', 'sources.spice')}
.include {os.path.join(ROOT, 'levels', 'afe.spice')}
.include {os.path.join(ROOT, 'levels', 'siatherm.spice')}
{cosim_text()}
.param tclk={TCLK}
.options klu

* ---- rails and reference ----
VDDA  vdda   0  {{vdd}}
VCCD  vccd   0  {{vccd}}
VREFS vrefs  0  {VREF}
XREF  vrefs  vrefadc  reference_pin

* ---- static pins ----
{pin_sources()}

* ---- CLK 32.768 kHz, RST_N released at 20 us, a START every 14 CLK ----
VCLKS   clks    0  PULSE(0 {{vccd}} {T_CLK0:.9g} 5n 5n {{0.5*tclk-5n}} {{tclk}})
XCLK    clks    clk  logic_pin
VRSTS   rsts    0  PWL(0 0 20u 0 20.005u {{vccd}})
XRST    rsts    rst_n  logic_pin
VSTARTS starts  0  PULSE(0 {{vccd}} {T_START:.9g} 5n 5n 1u {PERIOD:.9g})
XSTART  starts  start  logic_pin

* ---- the macro ----
XSIA vdda vccd 0 vrefadc clk rst_n start rsel0 rsel1 rsel2 trim0 trim1 trim2 trim3 trim4 trim5
+ d7 d6 d5 d4 d3 d2 d1 d0 eoc vtemp vref5 vref18 ibout siatherm
VIBO ibout 0 1.0
* the comparator's latch starts in a defined state
.ic v(xsia.xconv.xcmp.q)=0
.end
"""


# ---- one process -----------------------------------------------------------

class Session:
    """One ngspice process at one temperature: conversions in runs of a TRIM each."""

    SAVES = ("save v(vccd) v(vtemp) v(vref5) i(vibo) v(xsia.xconv.sample) v(eoc) "
             "v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)")

    def __init__(self, deck, rundir, temp, vccd_pins):
        self.temp, self.name = temp, f"{'m' if temp < 0 else ''}{abs(temp)}c"
        self.log = open(os.path.join(rundir, f"product_trim_{self.name}.log"), "w")
        self.proc = subprocess.Popen(["ngspice", "-p", deck], cwd=rundir, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                     bufsize=1)
        self.marks, self.trim, self.done, self.vh = 0, tr.TRIM_MID, 0, None
        self.vccd_pins = vccd_pins
        self.command("set numdgt=10")
        self.command(f"option temp={temp}")
        self.command(self.SAVES)

    def command(self, text, may_fail=False):
        self.marks += 1
        mark = f"product_trim_mark_{self.marks}"
        try:
            self.proc.stdin.write(f"{text}\necho {mark}\n")
            self.proc.stdin.flush()
        except BrokenPipeError as e:
            raise BenchError(f"ngspice at {self.temp} C ended before `{text}`; see {self.log.name}") from e
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                raise BenchError(f"ngspice at {self.temp} C ended during `{text}`; see {self.log.name}")
            self.log.write(line)
            if line.strip() == mark:
                break
            out.append(line)
        self.log.flush()
        text_out = "".join(out)
        if not may_fail and FAILED.search(text_out):
            raise BenchError(f"ngspice at {self.temp} C failed at `{text}`; see {self.log.name}")
        return text_out

    def measure(self, name, how):
        out = self.command(f"meas tran {name} {how}", may_fail=True)
        m = re.search(rf"^{name}\s*=\s*(\S+)", out, re.M)
        if not m or FAILED.search(out):
            raise BenchError(f"ngspice at {self.temp} C: the measure {name} ({how}) failed; "
                             f"see {self.log.name}")
        return float(m.group(1))

    def set_trim(self, trim):
        """The TRIM pins' sources held at trim from time zero, before the first conversion."""
        for i in range(6):
            self.command(f"alter @vt{i}[pwl] = [ 0 {((trim >> i) & 1) * self.vccd_pins:.6g} ]")
        self.trim = trim

    def step_trim(self, trim):
        """The TRIM pins' sources step between conversions, TRIM_DELAY after the pause."""
        at = T_START + (self.done - 1) * PERIOD + PAUSE + TRIM_DELAY
        for i in range(6):
            old, new = ((self.trim >> i) & 1) * self.vccd_pins, ((trim >> i) & 1) * self.vccd_pins
            self.command(f"alter @vt{i}[pwl] = [ 0 {old:.6g} {at:.9g} {old:.6g} "
                         f"{at + EDGE:.9g} {new:.6g} ]")
        self.trim = trim

    def convert(self, trim, n):
        """n conversions at trim: (codes, sampled VTEMPs, VREF5s, core currents)."""
        if trim != self.trim:
            if self.done:
                self.step_trim(trim)
            else:
                self.set_trim(trim)
        first, self.done = self.done + 1, self.done + n
        pause = T_START + (self.done - 1) * PERIOD + PAUSE
        self.command("delete all")
        self.command(f"stop when time > {pause:.9g}")
        out = self.command("resume" if first > 1 else f"tran 0.5u 1 0 {MAX_STEP:.9g}")
        if "condition met" not in out:
            raise BenchError(f"ngspice at {self.temp} C did not reach {pause * 1e3:.4f} ms; "
                             f"see {self.log.name}")
        if first == 1:
            m = re.search(r"Doing analysis at TEMP = (\S+)", out)
            if not m or abs(float(m.group(1)) - self.temp) > 1e-6:
                raise BenchError(f"ngspice ran at {m.group(1) if m else 'no'} C, not {self.temp} C")
            self.vccd = self.measure("vccd_run", "find v(vccd) at=1u")
            self.vh = 0.5 * self.vccd
        if first == 1 and self.measure("sample_max", "max v(xsia.xconv.sample)") < self.vh:
            raise BenchError(f"sar_ctrl never raised SAMPLE at {self.temp} C")

        codes, vtemps, vref5s, icores = [], [], [], []
        for k in range(first, self.done + 1):
            te = self.measure(f"te{k}", f"when v(eoc)={self.vh:.6g} fall={k}")
            expected = T_START + (k - 1) * PERIOD + EOC_FALL
            if abs(te - expected) > 0.5 * TCLK:
                raise BenchError(f"conversion {k} at {self.temp} C ended at {te * 1e3:.4f} ms, "
                                 f"not {expected * 1e3:.4f} ms: a START was missed")
            ts = self.measure(f"ts{k}", f"when v(xsia.xconv.sample)={self.vh:.6g} fall={k}")
            bits = [self.measure(f"d{b}_{k}", f"find v(d{b}) at={te:.9g}") for b in range(8)]
            codes.append(sum(1 << b for b, v in enumerate(bits) if v > self.vh))
            vtemps.append(self.measure(f"vs{k}", f"find v(vtemp) at={ts:.9g}"))
            vref5s.append(self.measure(f"v5_{k}", f"find v(vref5) at={ts:.9g}"))
            icores.append(4e6 * self.measure(f"ibo{k}", f"find i(vibo) at={ts:.9g}"))
        return codes, vtemps, vref5s, icores

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except BrokenPipeError:
                pass
            self.proc.wait()
        self.log.close()


class Part:
    """The simulated part in one run folder: every run of conversions it made."""

    def __init__(self, header, netlist, rundir):
        self.rundir = rundir
        self.deck = os.path.join(rundir, "product_trim.sp")
        with open(self.deck, "w") as f:
            f.write(deck_text(header, netlist))
        self.sessions = {}
        self.vccd_pins = float(os.environ["SIGNOFF_VCCD"])
        self.runs = []          # (trim, temp, codes, sampled VTEMPs, VREF5s, core currents, stepped)

    def session(self, temp):
        if temp not in self.sessions:
            self.sessions[temp] = Session(self.deck, self.rundir, temp, self.vccd_pins)
        return self.sessions[temp]

    def convert(self, trim, temp, n):
        s = self.session(temp)
        stepped = bool(s.done) and trim != s.trim
        run = (trim, temp, *s.convert(trim, n), stepped)
        self.runs.append(run)
        return run

    def codes_at_25(self, trim):
        """The tester's read: the code of one conversion at 25 C."""
        return self.convert(trim, 25, 1)[2]

    def close(self):
        for s in self.sessions.values():
            s.close()


def median(values):
    s = sorted(values)
    return s[(len(s) - 1) // 2]


# ---- the figures -----------------------------------------------------------

def figures(part, target, t_nom, v_nom):
    result = tr.search(part.codes_at_25, target)
    searched = {r[0]: r for r in part.runs}

    # The chosen TRIM at 25 C, two conversions in a row after its step: the second shows that
    # VTEMP had settled. A last read at that TRIM is the first of the two.
    last = part.runs[-1]
    if last[0] == result.trim:
        more = part.convert(result.trim, 25, 1)
        after = {25: (result.trim, 25, *[last[i] + more[i] for i in range(2, 6)], True)}
    else:
        after = {25: part.convert(result.trim, 25, 2)}
    part.sessions[25].close()

    # -40 and 125 C: a process a temperature, its pins at the TRIM chosen from the start
    for t in (-40, 125):
        after[t] = part.convert(result.trim, t, 1)
        part.sessions[t].close()
    before = searched[tr.TRIM_MID]

    read = lambda v: ex.temp_from_v(t_nom, v_nom, v)
    # the code's error decodes its centre through the nominal transfer
    code_err = lambda codes, t: read((median(codes) + 0.5) * LSB) - t
    vtemp_err = lambda vtemps, t: read(median(vtemps)) - t

    settle_uv = abs(after[25][3][0] - after[25][3][1]) * 1e6
    alive = all(1.2 <= v <= 1.6 for r in part.runs for v in r[4]) and \
        all(3.0 <= i <= 8.0 for r in part.runs for i in r[5])

    err_after = {t: code_err(after[t][2], t) for t in TEMPS}
    err_after_v = {t: vtemp_err(after[t][3], t) for t in TEMPS}
    return {
        "err_c":                max(abs(e) for e in err_after.values()),
        "err_m40_c":            err_after[-40],
        "err_25_c":             err_after[25],
        "err_125_c":            err_after[125],
        "err_vtemp_c":          max(abs(e) for e in err_after_v.values()),
        "err_vtemp_m40_c":      err_after_v[-40],
        "err_vtemp_25_c":       err_after_v[25],
        "err_vtemp_125_c":      err_after_v[125],
        "err_before_25_c":      code_err(before[2], 25),
        "err_before_vtemp_25_c": vtemp_err(before[3], 25),
        "code_before_25":       median(before[2]),
        "code_after_25":        median(after[25][2]),
        "trim_code":            result.trim,
        "edge_trim":            result.first,
        "expected_err_25_c":    result.expected_error_c,
        "search_steps":         len(result.order),
        "vtemp32_25_v":         median(before[3]),
        "settle_uv":            settle_uv,
        "conversions":          sum(len(r[2]) for r in part.runs),
        "processes":            len(part.sessions),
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
    part = Part(header, netlist, rundir)
    try:
        t_nom, v_nom, _ = nominal.read(tr.NOMINAL_FILE)
        target = tr.nominal_target()
        figs, result = figures(part, target, t_nom, v_nom)
    except (BenchError, tr.TrimError, ex.ResultsError) as e:
        print(f"product_trim: {e}", file=sys.stderr)
        return 1
    finally:
        part.close()

    for trim in result.order:
        print(f"product_trim: TRIM {trim:2d} read codes {result.codes[trim]}")
    for r in part.runs:
        print(f"product_trim: TRIM {r[0]:2d} at {r[1]:4d} C codes {r[2]} VTEMP "
              + " ".join(f"{v:.7f}" for v in r[3]) + (" after a TRIM step" if r[6] else ""))
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"product_trim: {len(part.sessions)} processes in {(time.monotonic() - began) / 60:.1f} minutes")
    # Stop after printing: a conversion read before VTEMP settled voids the run.
    if figs["settle_uv"] > SETTLE_TOL_UV:
        print(f"product_trim: VTEMP moved {figs['settle_uv']:.3g} uV between the two conversions at the "
              f"TRIM chosen: the step had not settled", file=sys.stderr)
        return 1
    return 0


# ---- the record of a full run ------------------------------------------------

CORNERS      = ("tt", "ss_cold", "ff_hot")
FULL_SAMPLES = 20                     # mismatch samples a corner in the full run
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
        f"The full run asks for {FULL_SAMPLES} samples at each of {', '.join(CORNERS)}, "
        f"{FULL_SAMPLES * len(CORNERS)} runs; {len(runs)} ran. A run that did not run is counted as not run below.",
        "",
        "## 1. Method",
        "",
        "Each run is one corner and one mismatch sample of the whole macro at transistor level, sar_ctrl",
        "under co-simulation, in one ngspice process a temperature. The tester's trim reads one conversion",
        "at 25 C for each TRIM it tries, at 32.768 kHz with a START every 14 CLK, stepping the TRIM pins",
        "between conversions. It reads TRIM 32 first, then the TRIM that the last code predicts through",
        "the nominal TRIM step, inside the bracket the codes leave, until two adjacent TRIM codes enclose",
        "the nominal part's 25 C code edge. The part then converts twice in a row at the TRIM chosen, and",
        "once at -40 and once at 125 C with its pins at that TRIM from power-up. The error before trim is",
        "the 25 C read at TRIM 32. A code's error is the temperature of its centre through the nominal",
        "transfer less the die's; a VTEMP error reads the sampled VTEMP the same way. The limit is 3 C",
        "after trim, with 2 C as the stretch.",
        "",
        "## 2. Results by corner",
        "",
        "Worst absolute errors over the runs of each corner, in C. A failed run counts against its corner.",
        "",
        "| corner | runs | not run | failed | within 3 C | within 2 C | after, code | after, VTEMP "
        "| before, code at 25 C | before, VTEMP at 25 C | TRIM chosen | minutes a run |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        mine = [r for r in runs if r[0] == corner and r[1] > 0]
        good = [r[2] for r in mine if ok(r[2])]
        worst = lambda name: f"{max(abs(f[name]) for f in good):.2f}" if good else "none"
        trims = sorted(int(f["trim_code"]) for f in good)
        minutes = [r[3] for r in mine if r[3] is not None]
        within = lambda limit: sum(1 for f in good if f["err_c"] <= limit and f["alive"] == 1)
        text.append(f"| {corner} | {len(mine)} | {FULL_SAMPLES - len(mine)} | {len(mine) - len(good)} | "
                    f"{within(3)} | {within(2)} | "
                    f"{worst('err_c')} | "
                    f"{worst('err_vtemp_c')} | {worst('err_before_25_c')} | {worst('err_before_vtemp_25_c')} | "
                    f"{f'{trims[0]} to {trims[-1]}' if trims else 'none'} | "
                    f"{f'{min(minutes):.0f} to {max(minutes):.0f}' if minutes else 'none'} |")
    text += [
        "",
        "## 3. Every run",
        "",
        "Signed code errors in C, positive reading warm, and the largest VTEMP error after trim.",
        "",
        "| corner | sample | TRIM | before 25 | after -40 | after 25 | after 125 | after, VTEMP | alive "
        "| minutes |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, sample, figs, minutes, _ in sorted(runs, key=lambda r: (CORNERS.index(r[0])
                                                                         if r[0] in CORNERS else 9, r[1])):
        text.append(f"| {corner} | {sample} | {cell(figs, 'trim_code', '{:.0f}')} | "
                    f"{cell(figs, 'err_before_25_c')} | {cell(figs, 'err_m40_c')} | {cell(figs, 'err_25_c')} | "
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
