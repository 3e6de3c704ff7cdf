# ============================================================================
# model.py: the real-number model's parameters and runs
# ============================================================================
# The model itself is model/siatherm_model.sv. This module writes and reads its parameter file,
# fits the parameters from the benches' results, and runs the model under Icarus.
import glob
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

VREFADC = 1.6            # V
LSB     = VREFADC / 256  # V
TEMP_REFERENCE   = 25.0  # C
VDDA_REFERENCE   = 3.3   # V
OFFSET_REFERENCE = 0.8   # V, held VTEMP

# name, unit, meaning: the parameter file's lines, in this order. The converter's parameters are
# given at three temperatures, each name with the temperature's suffix.
FRONT_END = (
    ("vtemp_25",           "V",    "VTEMP at 25 C, VDDA 3.3 V, TRIM 32, RSEL 4"),
    ("slope",              "V/C",  "VTEMP's slope at 25 C"),
    ("curvature",          "V/C2", "VTEMP's second-order term about 25 C"),
    ("cubic",              "V/C3", "VTEMP's third-order term about 25 C"),
    ("trim_step",          "V",    "VTEMP per TRIM code at 25 C"),
    ("trim_drift",         "1/C",  "relative change of the TRIM step per C"),
    ("rsel_step",          "V",    "VTEMP per RSEL code at 25 C, RSEL 3 to 5"),
    ("supply_coefficient", "V/V",  "VTEMP per volt of VDDA at 25 C, 3.0 to 3.6 V"),
)
CONVERTER = (
    ("array_gain",              "V/V", "TOP's move per volt of sampled VTEMP, near VCM"),
    ("top_pedestal",            "V",   "TOP - VCMS after sampling 0 V, code 0"),
    ("comparator_offset",       "V",   "INP - INN at which sar_comp flips in the converter, held VTEMP 0.8 V"),
    ("comparator_offset_slope", "V/V", "change of that offset per volt of held VTEMP"),
    ("kept_trial_shift",        "V",   "TOP - VCMS shift for each earlier trial that kept its bit"),
) + tuple((f"weight_{i}", "1", f"bit {i}'s share of VREFADC in the trial level") for i in range(8))
TEMPERATURES = (("cold", -40.0), ("room", 25.0), ("hot", 125.0))   # suffix, C
PARAMETERS = FRONT_END + tuple((f"{name}_{suffix}", unit, f"{meaning}, at {temp:g} C")
                               for suffix, temp in TEMPERATURES for name, unit, meaning in CONVERTER)

SOURCES = {
    "model": os.path.join(ROOT, "model", "siatherm_model.sv"),
    "run":   os.path.join(ROOT, "model", "siatherm_model_run.sv"),
    "tb":    os.path.join(ROOT, "model", "tb_siatherm_model.sv"),
    "ctrl":  os.path.join(ROOT, "rtl", "sar_ctrl.sv"),
}


class ModelError(RuntimeError):
    """A parameter file, a fit or a model run that can't give what is asked of it."""


# ---- bench runs -------------------------------------------------------------

class BenchError(RuntimeError):
    """A simulation that failed or a figure that is missing."""


def printed(out, name, count=1):
    """The numbers a deck echoed as "name = numbers"."""
    m = re.search(rf"^{re.escape(name)} = (.+)$", out, re.M)
    if not m:
        raise BenchError(f"the deck printed no {name}")
    try:
        values = [float(x) for x in m.group(1).split()]
    except ValueError as e:
        raise BenchError(f"{name} is not a number: {m.group(1)!r}") from e
    if len(values) != count:
        raise BenchError(f"{name} has {len(values)} values, {count} expected")
    return values if count > 1 else values[0]


# ---- parameter file --------------------------------------------------------

def write_params(path, values, comments):
    """The parameter file: comment lines, then "name value unit" a line, aligned."""
    missing = [n for n, _, _ in PARAMETERS if n not in values]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    bad = [n for n, _, _ in PARAMETERS if not math.isfinite(values[n])]
    if bad:
        raise ModelError(f"{', '.join(bad)} is not finite")
    with open(path, "w") as f:
        for c in comments:
            f.write(f"# {c}\n")
        f.write(f"# {'name':<28} {'value':>17}  {'unit':<5} meaning\n")
        for name, unit, meaning in PARAMETERS:
            f.write(f"{name:<30} {values[name]:>17.9e}  {unit:<5} # {meaning}\n")


def read_params(path):
    """{name: value} of a parameter file, every parameter present once in its unit."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise ModelError(f"{path}: can't read the parameter file ({e.strerror})") from e
    units = {n: u for n, u, _ in PARAMETERS}
    values = {}
    for k, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 3 or text[0] not in units or text[2] != units[text[0]] or text[0] in values:
            raise ModelError(f"{path}: line {k} is not a known parameter, once, in its unit: {line!r}")
        values[text[0]] = float(text[1])
    missing = [n for n in units if n not in values]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}: the file is truncated")
    return values


# ---- fits -----------------------------------------------------------------

def fit_transfer(t, v):
    """(vtemp_25, slope, curvature, cubic, largest residual in V) of VTEMP(T), third order about
    25 C."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or len(t) < 6 or not np.all(np.isfinite(v)):
        raise ModelError(f"the transfer has {len(t)} points or a value that is not finite")
    dt = t - TEMP_REFERENCE
    coefficients = np.polyfit(dt, v, 3)
    residual = float(np.max(np.abs(v - np.polyval(coefficients, dt))))
    cubic, curvature, slope, v25 = (float(c) for c in coefficients)
    return v25, slope, curvature, cubic, residual


def fit_trim_step(t, v_low, v_high, codes=63):
    """(trim_step, trim_drift): the TRIM step (v_high - v_low)/codes against T, a line about 25 C."""
    t = np.asarray(t, dtype=float)
    step = (np.asarray(v_high) - np.asarray(v_low)) / codes
    drift_per_c, step_25 = np.polyfit(t - TEMP_REFERENCE, step, 1)
    if step_25 <= 0:
        raise ModelError("the TRIM step is not positive")
    return float(step_25), float(drift_per_c / step_25)


def ideal_code(v, vref=VREFADC):
    """floor(256 v / vref), clipped to 0..255."""
    return int(min(max(math.floor(v / vref * 256), 0), 255))


# ---- Icarus ----------------------------------------------------------------

def build(outdir, top="siatherm_model_run"):
    """Compile the model with sar_ctrl and a top module into outdir; the image's path."""
    sources = {"siatherm_model_run": ["model", "run", "ctrl"],
               "tb_siatherm_model":  ["model", "tb", "ctrl"]}[top]
    outdir = os.path.abspath(outdir)
    os.makedirs(outdir, exist_ok=True)
    image = os.path.join(outdir, f"{top}.vvp")
    cmd = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", image] + [SOURCES[s] for s in sources]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0 or not os.path.exists(image):
        raise ModelError(f"iverilog failed (exit {p.returncode}):\n{p.stdout}{p.stderr}")
    return image


def convert(image, params_path, conversions, workdir, levels=False):
    """Run the model: conversions is a list of (temp_c, vdda_v, vrefadc_v, trim, rsel).

    Returns ([(temp, vtemp held, code)], {code: trial level}) in the order given."""
    workdir = os.path.abspath(workdir)
    stimulus = os.path.join(workdir, "model-stimulus.txt")
    with open(stimulus, "w") as f:
        for temp, vdda, vrefadc, trim, rsel in conversions:
            f.write(f"{temp:.6f} {vdda:.6f} {vrefadc:.6f} {int(trim)} {int(rsel)}\n")
    cmd = ["vvp", "-n", image, f"+params={os.path.abspath(params_path)}", f"+stimulus={stimulus}"]
    if levels:
        cmd.append("+levels")
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=workdir)
    out = p.stdout + p.stderr
    results = [(float(m.group(2)), float(m.group(3)), int(m.group(4)))
               for m in re.finditer(r"^conversion (\d+) (\S+) (\S+) (\d+)\s*$", out, re.M)]
    trial = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^level (\d+) (\S+)\s*$", out, re.M)}
    if p.returncode != 0 or re.search(r"FATAL|ERROR", out) or len(results) != len(conversions) \
            or (levels and len(trial) != 255):
        raise ModelError(f"the model run failed (exit {p.returncode}, {len(results)} of {len(conversions)} "
                         f"conversions):\n{out[-3000:]}")
    return results, trial


# ---- the committed parameter file -----------------------------------------

CORNERS   = ("tt", "ss_cold", "ff_hot")
PARAMS_TT = os.path.join(ROOT, "model", "params-tt.txt")
CONFIG    = os.path.join(ROOT, "signoff", "siatherm.toml")
BUILD     = os.path.join(ROOT, "build", "model")


def params_path(corner):
    """The committed parameter file of a corner."""
    return os.path.join(ROOT, "model", f"params-{corner}.txt")


def printed_figures(text):
    """{name: value} of every "name = number" line."""
    figures = {}
    for m in re.finditer(r"^([A-Za-z_]\w*) = (\S+)\s*$", text, re.M):
        try:
            figures[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return figures


def bench_runs(bench, corner, out, temps=(), samples=0, schematic=False):
    """[{figure: value}] of each run of one bench through signoff sim, in the run folders' order,
    read from the logs that signoff keeps of the runs."""
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out, "-j", "2"]
    if temps:
        cmd += ["--at", "temp=" + ",".join(f"{t:g}" for t in temps)]
    if samples:
        cmd += ["--samples", str(samples)]
    if schematic:
        cmd.append("--schematic")
    shutil.rmtree(out, ignore_errors=True)
    print(" ".join(["signoff"] + cmd[1:]), flush=True)
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0:
        raise ModelError(f"{bench} at {corner} failed (exit {p.returncode}):\n{(p.stdout + p.stderr)[-3000:]}")
    runs = sorted(glob.glob(os.path.join(out, "spec", bench, "*_sample_*" if samples else "*")))
    expected = max(len(temps), 1) * max(samples, 1)
    if len(runs) != expected:
        raise ModelError(f"{bench} at {corner} left {len(runs)} run folders in {out}, {expected} expected")
    figures = []
    for run in runs:
        log = next((os.path.join(run, n) for n in ("command.log", "run.log")
                    if os.path.exists(os.path.join(run, n))), None)
        if log is None:
            raise ModelError(f"{run} holds no log of the bench's output")
        with open(log) as f:
            figures.append(printed_figures(f.read()))
    return figures


def need(figures, names, where):
    missing = [n for n in names if n not in figures]
    if missing:
        raise ModelError(f"{where} printed no {', '.join(missing)}")
    return [figures[n] for n in names]


def front_end_values(figures):
    """The front end's parameters and the cubic fit's largest residual in V, from model_afe's
    figures."""
    first, step, points = need(figures, ["sweep_from_c", "sweep_step_c", "sweep_points"], "model_afe")
    temps = first + step * np.arange(int(points))
    sweep = need(figures, [f"sweep_v{k}" for k in range(int(points))], "model_afe")
    v25, slope, curvature, cubic, residual = fit_transfer(temps, sweep)
    low = need(figures, ["trim0_m40_v", "trim0_125_v"], "model_afe")
    high = need(figures, ["trim63_m40_v", "trim63_125_v"], "model_afe")
    step_25, drift = fit_trim_step((-40.0, 125.0), low, high)
    rsel3, rsel5, vdda30, vdda36, alive = need(figures, ["rsel3_v", "rsel5_v", "vdda30_v", "vdda36_v", "alive"],
                                               "model_afe")
    if alive != 1:
        raise ModelError("the core was not alive in model_afe")
    return {"vtemp_25": v25, "slope": slope, "curvature": curvature, "cubic": cubic,
            "trim_step": step_25, "trim_drift": drift, "rsel_step": (rsel5 - rsel3) / 2,
            "supply_coefficient": (vdda36 - vdda30) / 0.6}, residual


def converter_values(figures, suffix):
    """The converter's parameters at one temperature, from model_converter's figures."""
    gain, pedestal, offset, slope, shift = need(
        figures, ["array_gain", "top_pedestal_mv", "comparator_offset_mv", "comparator_offset_slope_mv_v",
                  "kept_trial_shift_mv"], "model_converter")
    weights = need(figures, [f"weight{i}_lsb" for i in range(8)], "model_converter")
    values = {f"array_gain_{suffix}": gain, f"top_pedestal_{suffix}": pedestal * 1e-3,
              f"comparator_offset_{suffix}": offset * 1e-3, f"comparator_offset_slope_{suffix}": slope * 1e-3,
              f"kept_trial_shift_{suffix}": shift * 1e-3}
    values.update({f"weight_{i}_{suffix}": w / 256 for i, w in enumerate(weights)})
    return values


def converter_by_temperature(runs):
    """{suffix: values} from model_converter's runs at the three temperatures."""
    by_temp = {}
    for figures in runs:
        (temp,) = need(figures, ["temp_c"], "model_converter")
        by_temp[temp] = figures
    values = {}
    for suffix, temp in TEMPERATURES:
        if temp not in by_temp:
            raise ModelError(f"model_converter gave no run at {temp:g} C")
        values.update(converter_values(by_temp[temp], suffix))
    return values


def generate_params(corners, schematic=False):
    """model/params-CORNER.txt from the model's benches at each corner."""
    netlist = "the schematics of every block" if schematic else "the sign-off netlist (drawn blocks extracted)"
    option = " MODEL_NETLIST=--schematic" if schematic else ""
    for corner in corners:
        work = os.path.join(BUILD, "params", corner)
        afe = bench_runs("model_afe", corner, os.path.join(work, "model_afe"), schematic=schematic)
        values, residual = front_end_values(afe[0])
        temps = [t for _, t in TEMPERATURES]
        runs = bench_runs("model_converter", corner, os.path.join(work, "model_converter"), temps=temps,
                          schematic=schematic)
        values.update(converter_by_temperature(runs))
        path = params_path(corner)
        write_params(path, values, [
            f"Siatherm model parameters at corner {corner}. Generated by `make model-params{option}`",
            f"(python3 -m siatherm.model params{' --schematic' if schematic else ''} {corner}); do not edit.",
            f"From `signoff sim signoff/siatherm.toml model_afe --corner {corner}` and",
            f"`signoff sim signoff/siatherm.toml model_converter --corner {corner} --at temp=-40,25,125`",
            f"on {netlist}. The front end's cubic fit leaves at most {residual * 1e3:.3f} mV."])
        print(f"model: wrote {os.path.relpath(path, ROOT)}", flush=True)


# ---- records ---------------------------------------------------------------

TEMPS_TRIMMED = (-40.0, 25.0, 125.0)   # C
ERROR_BOUND   = 3.0                    # C, error after trim
STRETCH_BOUND = 2.0                    # C
PARTS         = 1000
PARTS_SEED    = 20261223
SIGMA_SAMPLES = 10


def _typical(conversions, trim=32):
    return [(t, VDDA_REFERENCE, VREFADC, trim, 4) for t in conversions]


def _nominal():
    from . import nominal
    return nominal.read(os.path.join(ROOT, "data", "nominal-transfer.csv"))


def _header(title, command, source):
    return [f"# {title}", "",
            f"Generated by `{command}` from {source}; do not edit.", ""]


def _checks_table(checks):
    lines = ["| check | result | verdict |", "|---|---|---|"]
    lines += [f"| {name} | {result} | {'met' if ok else 'FAILED'} |" for name, result, ok in checks]
    return lines


def record_transfer(params, out):
    """The model's code against temperature at 1 C steps, -40..125 C."""
    from . import extract as ex
    t_nom, v_nom, _ = _nominal()
    work = os.path.join(BUILD, "transfer")
    os.makedirs(work, exist_ok=True)
    image = build(work)
    temps = [float(t) for t in range(-40, 126)]
    results, _ = convert(image, params, _typical(temps), work)
    rows, errors, jumps = [], [], 0
    for k, (t, v, code) in enumerate(results):
        ideal = ideal_code(v)
        read = ex.temp_from_v(t_nom, v_nom, (code + 0.5) * LSB)
        errors.append(read - t)
        rows.append(f"| {t:.0f} | {v:.5f} | {code} | {ideal} | {code - ideal:+d} | {read - t:+.2f} |")
        if k and code < results[k - 1][2]:
            jumps += 1
    worst_ideal = max(abs(code - ideal_code(v)) for _, v, code in results)
    worst_read = max(abs(e) for e in errors)
    checks = [
        ("code never falls as temperature rises", f"{jumps} falls", jumps == 0),
        ("code against the ideal code of the model's VTEMP", f"{worst_ideal} LSB at most (bound 1)", worst_ideal <= 1),
        ("code read back through the nominal transfer, untrimmed", f"{worst_read:.2f} C at most (bound 3)",
         worst_read <= ERROR_BOUND),
    ]
    lines = _header("Siatherm model: code against temperature", "make model-transfer",
                    f"the model with sar_ctrl under Icarus, parameters {os.path.relpath(params, ROOT)}")
    lines += ["## 1. Conditions", "",
              "One conversion at 1 kS/s at each whole degree from -40 to 125 C, VDDA 3.3 V, VREFADC 1.6 V,",
              "TRIM 32, RSEL 4. The read-back takes each code at its centre through the nominal transfer.", "",
              "## 2. Checks", ""] + _checks_table(checks)
    lines += ["", "## 3. Transfer", "",
              "| temperature (C) | VTEMP (V) | code | ideal code | difference (LSB) | read-back error (C) |",
              "|---|---|---|---|---|---|"] + rows
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    return all(ok for _, _, ok in checks)


def record_linearity(params, out):
    """DNL and INL of the converter from the array's weights: the trial levels are the edges."""
    work = os.path.join(BUILD, "linearity")
    os.makedirs(work, exist_ok=True)
    image = build(work)
    _, levels = convert(image, params, _typical([25.0]), work, levels=True)
    edge = np.array([levels[k] for k in range(1, 256)])
    codes = np.arange(1, 256)
    dnl = np.diff(edge) / LSB - 1
    inl = (edge - codes * LSB) / LSB
    line = edge[0] + (edge[-1] - edge[0]) * (codes - 1) / 254
    inl_endpoint = (edge - line) / (edge[-1] - edge[0]) * 254
    missing = int(np.sum(dnl <= -1))
    worst_dnl = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    checks = [
        ("no missing code (DNL above -1 LSB)", f"{missing} missing", missing == 0),
        ("largest INL against k VREFADC/256, either sign", f"{abs(inl[worst_inl]):.3f} LSB, edge {worst_inl + 1} (bound 0.5, the converter_edges row's)",
         abs(inl[worst_inl]) <= 0.5),
    ]
    values = read_params(params)
    lines = _header("Siatherm model: converter linearity", "make model-linearity",
                    f"the model's trial levels, parameters {os.path.relpath(params, ROOT)}")
    lines += ["## 1. Definitions", "",
              "Edge k is the held VTEMP at which the trial of code k flips, at 25 C: VREFADC times the sum",
              "of its bits' weights, plus the pedestal, the comparator's offset (a line in the held VTEMP)",
              "and the shift of the earlier trials that kept their bits, over the array's gain. DNL(k) is",
              "the width of code k less one LSB (1.6 V / 256), INL(k) the distance of edge k from k LSB,",
              "and the endpoint INL its distance from the line through edges 1 and 255, both in LSB.", "",
              "## 2. Checks", ""] + _checks_table(checks)
    lines += ["", f"The largest DNL, either sign, is {abs(dnl[worst_dnl]):.3f} LSB, at code {worst_dnl + 1}.",
              "", "## 3. Weights", "",
              "The array's weights in LSB at each of the converter's temperatures, as the model's converter",
              "bench measured them after their earlier trials; the edges above use the 25 C column:", "",
              "| bit | -40 C (LSB) | 25 C (LSB) | 125 C (LSB) | error at 25 C (LSB) |", "|---|---|---|---|---|"]
    for i in range(7, -1, -1):
        w = [values[f"weight_{i}_{suffix}"] * 256 for suffix, _ in TEMPERATURES]
        lines.append(f"| {i} | {w[0]:.4f} | {w[1]:.4f} | {w[2]:.4f} | {w[1] - (1 << i):+.4f} |")
    lines += ["", "Pedestal and offset over the gain at 0.8 V held, their change per volt held, and the shift",
              "over the gain for each earlier trial that kept its bit:", "",
              "| temperature (C) | at 0.8 V (mV) | per volt (mV/V) | per kept trial (mV) |", "|---|---|---|---|"]
    for suffix, temp in TEMPERATURES:
        gain = values[f"array_gain_{suffix}"]
        at = (values[f"top_pedestal_{suffix}"] + values[f"comparator_offset_{suffix}"]) / gain
        lines.append(f"| {temp:g} | {at * 1e3:+.4f} | {values[f'comparator_offset_slope_{suffix}'] / gain * 1e3:+.3f} "
                     f"| {values[f'kept_trial_shift_{suffix}'] / gain * 1e3:+.4f} |")
    lines += ["",
              "## 4. Edges", "", "Every code's DNL and INL:", "",
              "| code | edge (V) | DNL (LSB) | INL (LSB) | endpoint INL (LSB) |", "|---|---|---|---|---|"]
    for k in range(1, 256):
        d = f"{dnl[k - 1]:+.4f}" if k < 255 else ""
        lines.append(f"| {k} | {edge[k - 1]:.6f} | {d} | {inl[k - 1]:+.4f} | {inl_endpoint[k - 1]:+.4f} |")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    return all(ok for _, _, ok in checks)


def draw_parts(nominal_values, samples, count, seed):
    """Parts about the nominal parameters, with the samples' covariance: each part adds the
    samples' deviations from their mean, weighted by independent normal draws."""
    names = [n for n, _, _ in PARAMETERS]
    x = np.array([[s[n] for n in names] for s in samples])
    deviation = (x - x.mean(axis=0)) / math.sqrt(len(samples) - 1)
    rng = np.random.default_rng(seed)
    z = rng.standard_normal((count, len(samples)))
    base = np.array([nominal_values[n] for n in names])
    return [dict(zip(names, base + row)) for row in z @ deviation]


def trimmed_error(image, params_path, work, t_nom, v_nom, step_nom):
    """(TRIM, {temp: error in C}) of one part: the trim bench's one-point trim on model codes."""
    from . import extract as ex
    vn25 = float(np.interp(25.0, t_nom, v_nom))
    edge_code = int(round(vn25 / LSB))
    k_nom = 32 + (edge_code * LSB - vn25) / step_nom
    search, _ = convert(image, params_path, [(25.0, VDDA_REFERENCE, VREFADC, k, 4) for k in range(64)], work)
    trim = ex.trim_from_edge({k: code for k, (_, _, code) in enumerate(search)}, edge_code, k_nom)
    after, _ = convert(image, params_path, _typical(TEMPS_TRIMMED, trim), work)
    return trim, {t: ex.temp_from_v(t_nom, v_nom, (code + 0.5) * LSB) - t for t, _, code in after}


def sample_runs(out, samples, schematic):
    """The model's benches at tt over mismatch samples: [{name: value}] a sample. The converter runs
    at 25 C alone, and each sample's converter at -40 and 125 C moves from the typical one as at 25 C."""
    afe = bench_runs("model_afe", "tt", os.path.join(out, "model_afe"), samples=samples, schematic=schematic)
    converter = bench_runs("model_converter", "tt", os.path.join(out, "model_converter"), temps=(25.0,),
                           samples=samples, schematic=schematic)
    found = []
    for front, back in zip(afe, converter):
        values, _ = front_end_values(front)
        room = converter_values(back, "room")
        values.update(room)
        values.update({name.replace("_room", f"_{suffix}"): value
                       for name, value in room.items() for suffix, _ in TEMPERATURES if suffix != "room"})
        found.append(values)
    return found


def record_parts(params, out, samples=SIGMA_SAMPLES, schematic=False, reuse_runs=False):
    """Error after a one-point trim over PARTS model parts drawn from the model benches' mismatch."""
    t_nom, v_nom, step_nom = _nominal()
    sigma_dir = os.path.join(BUILD, "parts-sigma")
    sigma_file = os.path.join(sigma_dir, "samples.txt")
    names = [n for n, _, _ in PARAMETERS]
    if reuse_runs:
        try:
            sample_values = [dict(zip(names, map(float, line.split()))) for line in open(sigma_file)]
        except OSError as e:
            raise ModelError(f"{sigma_file}: no samples to reuse ({e.strerror})") from e
        if len(sample_values) != samples or any(len(v) != len(names) for v in sample_values):
            raise ModelError(f"{sigma_file} holds {len(sample_values)} samples, {samples} of {len(names)} expected")
    else:
        sample_values = sample_runs(sigma_dir, samples, schematic)
        with open(sigma_file, "w") as f:
            for values in sample_values:
                f.write(" ".join(f"{values[n]:.9e}" for n in names) + "\n")
    nominal_values = read_params(params)
    parts = draw_parts(nominal_values, sample_values, PARTS, PARTS_SEED)
    work = os.path.join(BUILD, "parts")
    os.makedirs(work, exist_ok=True)
    image = build(work)
    part_file = os.path.join(work, "part-params.txt")
    worst, trims, failures = [], [], []
    for n, values in enumerate(parts):
        write_params(part_file, values, [f"model part {n}"])
        trim, err = trimmed_error(image, part_file, work, t_nom, v_nom, step_nom)
        e = max(abs(v) for v in err.values())
        worst.append(e)
        trims.append(trim)
        if e > ERROR_BOUND:
            failures.append((n, trim, err))
    worst = np.array(worst)
    x = np.array([[s[n] for n in names] for s in sample_values])
    sigma = dict(zip(names, x.std(axis=0, ddof=1)))
    checks = [
        (f"every part within {ERROR_BOUND:g} C after trim", f"{len(failures)} of {PARTS} outside", not failures),
        (f"every part within {STRETCH_BOUND:g} C (stretch)", f"{int(np.sum(worst > STRETCH_BOUND))} of {PARTS} outside",
         bool(np.all(worst <= STRETCH_BOUND))),
    ]
    lines = _header("Siatherm model: error after a one-point trim over model parts",
                    f"make model-parts{' MODEL_NETLIST=--schematic' if schematic else ''}",
                    f"{PARTS} parts of the model drawn about {os.path.relpath(params, ROOT)}")
    lines += ["## 1. Parts", "",
              f"The model's benches ran at the typical corner over {samples} mismatch samples (seeds as signoff",
              f"draws them): `signoff sim signoff/siatherm.toml model_afe --corner tt --samples {samples}` and",
              f"`signoff sim signoff/siatherm.toml model_converter --corner tt --at temp=25 --samples {samples}`"
              f"{' with --schematic' if schematic else ''}.",
              "Each sample's converter at -40 and 125 C moves from the typical one as it does at 25 C. Each part",
              "adds to the typical parameters the samples' deviations from their mean, weighted by independent",
              f"normal draws (seed {PARTS_SEED}), so the parts keep the samples' spread and correlation. The",
              "samples' standard deviations, the converter's at 25 C:", "",
              "| parameter | typical | sigma | unit |", "|---|---|---|---|"]
    units = {n: u for n, u, _ in PARAMETERS}
    for n in names:
        if not n.endswith(("_cold", "_hot")):
            lines.append(f"| {n} | {nominal_values[n]:.6g} | {sigma[n]:.3g} | {units[n]} |")
    lines += ["", "## 2. Trim and read-back", "",
              "Each part is trimmed as the trim bench does: its codes at 25 C for TRIM 0 to 63 give the first",
              "TRIM that reaches the nominal part's 25 C code edge, and the trim moves the part by its distance",
              "from the nominal crossing. Its codes at -40, 25 and 125 C are then read at their centres through",
              "the nominal transfer.", "",
              "## 3. Checks", ""] + _checks_table(checks)
    lines += ["", "## 4. Distribution", "", "Largest error of a part over the three temperatures:", "",
              "| statistic | value |", "|---|---|",
              f"| mean | {worst.mean():.3f} C |",
              f"| 99th percentile | {np.percentile(worst, 99):.3f} C |",
              f"| largest | {worst.max():.3f} C (part {int(np.argmax(worst))}) |",
              f"| TRIM codes used | {min(trims)} to {max(trims)} |"]
    if failures:
        lines += ["", "## 5. Failing parts", "", "| part | TRIM | -40 C | 25 C | 125 C |", "|---|---|---|---|---|"]
        for n, trim, err in failures:
            lines.append(f"| {n} | {trim} | {err[-40.0]:+.2f} | {err[25.0]:+.2f} | {err[125.0]:+.2f} |")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    return all(ok for name, _, ok in checks if "stretch" not in name)


def main(argv):
    usage = ("usage: python3 -m siatherm.model params [--schematic] [CORNER ...] | transfer PARAMS OUT | "
             "linearity PARAMS OUT | parts [--schematic] [--reuse-runs] PARAMS OUT")
    schematic = "--schematic" in argv
    reuse_runs = "--reuse-runs" in argv
    args = [a for a in argv if a not in ("--schematic", "--reuse-runs")]
    try:
        if args and args[0] == "params" and all(c in CORNERS for c in args[1:]):
            generate_params(args[1:] or CORNERS, schematic)
            ok = True
        elif len(args) == 3 and args[0] == "transfer":
            ok = record_transfer(args[1], args[2])
        elif len(args) == 3 and args[0] == "linearity":
            ok = record_linearity(args[1], args[2])
        elif len(args) == 3 and args[0] == "parts":
            ok = record_parts(args[1], args[2], schematic=schematic, reuse_runs=reuse_runs)
        else:
            print(usage, file=sys.stderr)
            return 2
    except ModelError as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    if not ok:
        print(f"model: a check of {args[0]} failed; see {args[-1]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
