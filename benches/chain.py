# ============================================================================
# chain.py: the whole chain's codes against the real-number model
# ============================================================================
# A command bench: one run is one corner and temperature. It measures the model's parameters on
# the blocks, writes the parameter file, runs the model with sar_ctrl under Icarus, and runs the
# transistor chain's three conversions at 1 kS/s. Each ngspice run is a process of its own, and
# no result passes between runs of the bench. The decks use KLU, which is a fifth faster here; none
# of them runs .noise, which KLU breaks.
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from siatherm import model  # noqa: E402
from siatherm.fixture import afe_fixture  # noqa: E402
from siatherm.post import alive  # noqa: E402

VREF        = 1.6                # V
LSB         = VREF / 256         # V
TCLK        = 1.0 / 32768        # s
CONVERSIONS = 3
PARAMS_FILE = "model-params.txt"

# front end: the TRIM 32 sweep (from, to, step in C) and the TRIM step's temperatures
SWEEP       = (-40, 125, 27.5)
TRIM_TEMPS  = (-40, 125)

# converter characterisation: a slot samples for two CLK, as sar_ctrl does, then holds one code
SLOT        = 100e-6             # s
SAMPLE_LOW  = 66e-6              # s into the slot, SAMPLE falls
CODE_SET    = 35e-6              # s into the slot, B takes the slot's code
READ_AT     = 96e-6              # s into the slot, TOP and VCMS read
GAIN_STEP   = 8 * LSB            # V, VTEMP above 0.8 V for the gain's second point

# comparator offset in situ: a slot samples a code's own level, runs that code's earlier trials,
# then holds the code while VREFADC ramps and sar_comp decides; at 0.8 V and at 1.4 V
OFFSET_CODES     = (128, 224)
DECISIONS        = 64
DECISION_PERIOD  = 2e-6          # s, CMP_CLK high half of it
VREF_SPAN        = 24e-3         # V, centred on VREF

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{ROOT}' )
"""


# ---- decks -----------------------------------------------------------------

def afe_deck(header, netlist, vccd):
    """The front end's DC transfer at VDDA 3.3 V: TRIM 32 over temperature, TRIM 0 and 63 at
    TRIM_TEMPS, then RSEL 3 and 5 and VDDA 3.0 and 3.6 V at 25 C. Every operating point costs
    about 2 s of gmin stepping, so the sweep is coarse and the TRIM step a line through two."""
    def trim(code):
        return "".join(f"alter VT{i} = {vccd if code >> i & 1 else 0}\n" for i in range(6))
    trims = "".join(f"""option temp={t}
{trim(0)}op
echo "afe_trim0_{k} = $&v(vtemp)"
{trim(63)}op
echo "afe_trim63_{k} = $&v(vtemp)"
""" for k, t in enumerate(TRIM_TEMPS))
    return f"""* Siatherm chain: the front end's DC transfer for the model
.include {header}
.include {netlist}
{afe_fixture()}
.options klu
.control
set wr_singlescale
set wr_vecnames
save v(vtemp)
alter VDDA dc = {model.VDDA_REFERENCE}
dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
wrdata afe_transfer.txt v(vtemp)
{trims}{trim(32)}option temp=25
alter VRS0 = {vccd}
alter VRS1 = {vccd}
alter VRS2 = 0
op
echo "afe_rsel3 = $&v(vtemp)"
alter VRS1 = 0
alter VRS2 = {vccd}
op
echo "afe_rsel5 = $&v(vtemp)"
alter VRS0 = 0
alter VDDA dc = 3.0
op
echo "afe_vdda30 = $&v(vtemp)"
alter VDDA dc = 3.6
op
echo "afe_vdda36 = $&v(vtemp)"
.endc
.end
"""


def converter_slots():
    """(VTEMP, code) a sampling slot: 0 V at code 0 for the pedestal, each bit's own level with
    that bit alone, and 0.8 V plus GAIN_STEP at code 128 for the gain."""
    slots = [(0.0, 0)]
    slots += [((1 << i) * LSB, 1 << i) for i in range(8)]
    slots += [(128 * LSB + GAIN_STEP, 128)]
    return slots


def earlier_trials(code):
    """The trial codes a conversion tries before it reaches code's lowest set bit."""
    lowest = (code & -code).bit_length() - 1
    return [(code >> (j + 1) << (j + 1)) | (1 << j) for j in range(7, lowest, -1)]


def converter_deck(header, netlist, slots):
    """The converter level with its controller replaced by a sequencer. Each slot samples a VTEMP,
    sets a code and reads TOP - VCMS before any comparator clock. Each offset slot samples the
    level of one of OFFSET_CODES, runs its earlier trials at sar_ctrl's timing, then holds it and
    clocks sar_comp while VREFADC ramps: the decision flips where the trial level crosses the held
    input, kick and pedestal included."""
    vtemp, sample, code, clock = [(0.0, 0.0)], [(0.0, 1.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    vref = [(0.0, VREF)]
    windows = []
    t0 = 0.0

    def pulse(t, width):
        clock.extend([(t, 0.0), (t + 10e-9, 1.0), (t + width, 1.0), (t + width + 10e-9, 0.0)])

    def sampling(t0, v, first_code):
        if t0 > 0:
            sample.extend([(t0, 0.0), (t0 + 10e-9, 1.0)])
        vtemp.extend([(t0 + 1e-6, vtemp[-1][1]), (t0 + 1.01e-6, v)])
        code.extend([(t0 + CODE_SET, code[-1][1]), (t0 + CODE_SET + 10e-9, float(first_code))])
        sample.extend([(t0 + SAMPLE_LOW, 1.0), (t0 + SAMPLE_LOW + 10e-9, 0.0)])

    for v, c in slots:
        sampling(t0, v, c)
        t0 += SLOT
    for c in OFFSET_CODES:
        trials = earlier_trials(c)
        sampling(t0, c * LSB, (trials + [c])[0])
        fall = t0 + SAMPLE_LOW
        for k, trial in enumerate(trials):
            pulse(fall + (k + 0.5) * TCLK, 0.5 * TCLK)
            step = trials[k + 1] if k + 1 < len(trials) else c
            code.extend([(fall + (k + 1) * TCLK, float(trial)), (fall + (k + 1) * TCLK + 10e-9, float(step))])
        first = fall + (len(trials) + 0.5) * TCLK
        last = first + DECISIONS * DECISION_PERIOD
        for k in range(DECISIONS):
            pulse(first + k * DECISION_PERIOD, DECISION_PERIOD / 2)
        vref.extend([(first - 1e-6, VREF), (first - 0.5e-6, VREF - VREF_SPAN / 2), (last, VREF + VREF_SPAN / 2),
                     (last + 0.5e-6, VREF)])
        windows.append((first, last))
        t0 = last + 2e-6

    pwl = lambda pts: " ".join(f"{t:.9g} {v:.9g}" for t, v in pts)
    bits = "\n".join(f"BB{i} B{i} VSSD V = v(VCCD)*(floor(v(code)/{1 << i}+1e-3) - 2*floor(v(code)/{2 << i}+1e-3))"
                     for i in range(8))
    reads = "\n".join(f"meas tran top{k} find v(xconv.top) at={k * SLOT + READ_AT:.9g}\n"
                      f"meas tran vcms{k} find v(xconv.vcms) at={k * SLOT + READ_AT:.9g}\n"
                      f'echo "slot_{k} = $&top{k} $&vcms{k}"' for k in range(len(slots)))
    shares = "\n".join(f"meas tran time_low{k} integ low_share from={a + 0.5e-6:.9g} to={b + 0.5e-6:.9g}\n"
                       f"let share{k} = time_low{k}/{DECISIONS * DECISION_PERIOD:.9g}\n"
                       f'echo "offset_low_share_{k} = $&share{k}"' for k, (a, b) in enumerate(windows))
    return f"""* Siatherm chain: the converter's array weights and comparator offset for the model
.include {header}
.include {netlist}
.include {os.path.join(ROOT, 'benches', 'sources.spice')}
.include {os.path.join(ROOT, 'levels', 'afe.spice')}
.include {os.path.join(ROOT, 'levels', 'siatherm.spice')}

* ---- the controller replaced by a sequencer: SAMPLE, B and CMP_CLK from PWL ----
.subckt sar_ctrl_cosim VCCD VSSD CLK RST_N START CMP SAMPLE CMP_CLK B7 B6 B5 B4 B3 B2 B1 B0
+ D7 D6 D5 D4 D3 D2 D1 D0 EOC
VSAMPLE sflag VSSD PWL({pwl(sample)})
VCODE   code  VSSD PWL({pwl(code)})
VCLOCK  cflag VSSD PWL({pwl(clock)})
BSAMPLE SAMPLE VSSD V = v(VCCD)*v(sflag)
BCMPCLK CMP_CLK VSSD V = v(VCCD)*v(cflag)
{bits}
RD7 D7 VSSD 1k
RD6 D6 VSSD 1k
RD5 D5 VSSD 1k
RD4 D4 VSSD 1k
RD3 D3 VSSD 1k
RD2 D2 VSSD 1k
RD1 D1 VSSD 1k
RD0 D0 VSSD 1k
REOC EOC VSSD 1k
.ends sar_ctrl_cosim

* ---- rails, reference, divider and VTEMP ----
VDDA vdda 0 {{vdd}}
VCCD vccd 0 {{vccd}}
VREFS vrefs 0 PWL({pwl(vref)})
XREF vrefs vrefadc reference_pin
XDIV vrefadc 0 vx vcm vh vref_div
VTEMP vtemp 0 PWL({pwl(vtemp)})
XCONV vdda vccd 0 vrefadc vtemp vcm 0 vccd 0 d7 d6 d5 d4 d3 d2 d1 d0 eoc converter
.ic v(xconv.xcmp.q)=0 v(xconv.xcmp.qb)={{vccd}}

.options klu
.control
save v(xconv.top) v(xconv.vcms) v(xconv.cmp) v(vccd)
tran 0.5u {t0:.9g}
{reads}
let low_share = 1 - v(xconv.cmp)/v(vccd)[0]
{shares}
.endc
.end
"""


def chain_deck(header, netlist, image):
    """The transistor chain's three conversions at 1 kS/s, RSEL 4 and TRIM 32."""
    with open(os.path.join(ROOT, "levels", "sar_ctrl_cosim.spice")) as f:
        cosim = f.read().replace("$ROOT/build/rtl/sar_ctrl.vvp", image)
    return f"""* Siatherm chain: three conversions at 1 kS/s of the whole macro
.include {header}
.include {netlist}
.include {os.path.join(ROOT, 'levels', 'afe.spice')}
.include {os.path.join(ROOT, 'levels', 'siatherm.spice')}
.include {os.path.join(ROOT, 'benches', 'sources.spice')}
{cosim}
.param tclk={TCLK}
.csparam vccd_c={{vccd}}

VDDA vdda 0 {{vdd}}
VCCD vccd 0 {{vccd}}

* ---- reference and pins through real source impedances, 5 ns edges ----
VREFS vrefs 0 {VREF}
XREF vrefs vrefadc reference_pin
VRS0 rsel0s 0 0
VRS1 rsel1s 0 0
VRS2 rsel2s 0 {{vccd}}
VT0 trim0s 0 0
VT1 trim1s 0 0
VT2 trim2s 0 0
VT3 trim3s 0 0
VT4 trim4s 0 0
VT5 trim5s 0 {{vccd}}
XRS0 rsel0s rsel0 logic_pin
XRS1 rsel1s rsel1 logic_pin
XRS2 rsel2s rsel2 logic_pin
XT0 trim0s trim0 logic_pin
XT1 trim1s trim1 logic_pin
XT2 trim2s trim2 logic_pin
XT3 trim3s trim3 logic_pin
XT4 trim4s trim4 logic_pin
XT5 trim5s trim5 logic_pin

* ---- CLK 32.768 kHz, RST_N released at 20 us, START 1 us wide every 1 ms from 150 us ----
Vclk clks 0 PULSE(0 {{vccd}} 5u 5n 5n {{0.5*tclk-5n}} {{tclk}})
Vrst rsts 0 PWL(0 0 20u 0 20.005u {{vccd}})
Vstart starts 0 PULSE(0 {{vccd}} 150u 5n 5n 0.99u 1m)
XCLK clks clk logic_pin
XRST rsts rst_n logic_pin
XSTART starts start logic_pin
XSIA vdda vccd 0 vrefadc clk rst_n start rsel0 rsel1 rsel2 trim0 trim1 trim2 trim3 trim4 trim5
+ d7 d6 d5 d4 d3 d2 d1 d0 eoc vtemp vref5 vref18 ibout siatherm
VIBO ibout 0 1.0

.options klu
.control
save v(vtemp) v(vref5) i(vibo) v(xsia.xconv.sample) v(eoc) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5u 2.62m
let vh = 0.5 * vccd_c
if vecmax(v(xsia.xconv.sample)) lt vh
  echo "chain: ERROR: sar_ctrl never raised SAMPLE"
  quit 1
end
let code = 128*(v(d7) gt vh) + 64*(v(d6) gt vh) + 32*(v(d5) gt vh) + 16*(v(d4) gt vh)
let code = code + 8*(v(d3) gt vh) + 4*(v(d2) gt vh) + 2*(v(d1) gt vh) + (v(d0) gt vh)
{chr(10).join(f'''meas tran dout{k} find code when v(eoc)=$&vh fall={k}
meas tran ts{k} when v(xsia.xconv.sample)=$&vh fall={k}
meas tran vs{k} find v(vtemp) at=ts{k}
echo "conversion_{k} = $&dout{k} $&vs{k}"''' for k in range(1, CONVERSIONS + 1))}
meas tran vref5_end find v(vref5) at=2.6m
meas tran ibout_end find i(vibo) at=2.6m
echo "vref5_end = $&vref5_end"
echo "ibout_end = $&ibout_end"
.endc
.end
"""


# ---- runs ------------------------------------------------------------------

class BenchError(RuntimeError):
    """A simulation that failed or a figure that is missing."""


def run_ngspice(name, text, rundir):
    path = os.path.join(rundir, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    p = subprocess.run(["ngspice", "-b", path], cwd=rundir, capture_output=True, text=True)
    out = p.stdout + p.stderr
    with open(os.path.join(rundir, f"{name}.log"), "w") as f:
        f.write(out)
    if p.returncode != 0 or re.search(r"^Error|fatal|ERROR|singular matrix|Timestep too small", out, re.M | re.I):
        raise BenchError(f"the simulation {name} failed (exit {p.returncode}); see {name}.log")
    return out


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


def measure_afe(header, netlist, vccd, rundir):
    from siatherm import extract as ex
    out = run_ngspice("afe", afe_deck(header, netlist, vccd), rundir)
    try:
        table = ex.read_table(os.path.join(rundir, "afe_transfer.txt"), columns=["temp-sweep", "v(vtemp)"],
                              min_rows=7)
    except ex.ResultsError as e:
        raise BenchError(str(e)) from e
    v25, slope, curvature, residual = model.fit_transfer(table["temp-sweep"], table["v(vtemp)"])
    low = [printed(out, f"afe_trim0_{k}") for k in range(len(TRIM_TEMPS))]
    high = [printed(out, f"afe_trim63_{k}") for k in range(len(TRIM_TEMPS))]
    step, drift = model.fit_trim_step(TRIM_TEMPS, low, high)
    return {
        "vtemp_25": v25,
        "slope": slope,
        "curvature": curvature,
        "trim_step": step,
        "trim_drift": drift,
        "rsel_step": (printed(out, "afe_rsel5") - printed(out, "afe_rsel3")) / 2,
        "supply_coefficient": (printed(out, "afe_vdda36") - printed(out, "afe_vdda30")) / 0.6,
    }, residual


def measure_converter(header, netlist, rundir):
    slots = converter_slots()
    out = run_ngspice("converter", converter_deck(header, netlist, slots), rundir)
    diff = []
    for k in range(len(slots)):
        top, vcms = printed(out, f"slot_{k}", 2)
        diff.append(top - vcms)
    # slot 0: 0 V at code 0; slots 1-8: bit i alone at its ideal level; slot 9: code 128 above it
    gain = (diff[8] - diff[9]) / GAIN_STEP
    if gain <= 0:
        raise BenchError(f"the array's gain came out {gain:.4g}")
    pedestal = diff[0]
    weights = {}
    for i in range(8):
        vin, _ = slots[1 + i]
        level = vin + diff[1 + i] / gain
        weights[f"weight_{i}"] = (level - pedestal / gain) / VREF
    # each offset slot: the decision flips at VREFADC = vref_flip, where the held input meets the
    # code's trial level, VREFADC W + (pedestal + offset) / gain, W the code's weights
    offsets = []
    for k, c in enumerate(OFFSET_CODES):
        share = printed(out, f"offset_low_share_{k}")
        if not 0.05 < share < 0.95:
            raise BenchError(f"the comparator's flip at code {c} lies outside the VREFADC ramp "
                             f"(low {share:.3f} of the time)")
        step = VREF_SPAN / DECISIONS
        vref_flip = VREF - VREF_SPAN / 2 + (DECISIONS * (1 - share) - 0.5) * step
        w = sum(weights[f"weight_{i}"] for i in range(8) if c >> i & 1)
        offsets.append(gain * (c * LSB - vref_flip * w) - pedestal)
    (low_code, high_code), (low, high) = OFFSET_CODES, offsets
    slope = (high - low) / ((high_code - low_code) * LSB)
    return dict(weights, array_gain=gain, top_pedestal=pedestal,
                comparator_offset=low + slope * (model.OFFSET_REFERENCE - low_code * LSB),
                comparator_offset_slope=slope)


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    rundir = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    vdd = os.environ.get("SIGNOFF_VDD")
    vccd = os.environ.get("SIGNOFF_VCCD")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not (header and netlist and rundir and temp and vdd and vccd):
        print("chain: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP, SIGNOFF_VDD and SIGNOFF_VCCD must be set "
              "(run it as a sign-off command bench)", file=sys.stderr)
        return 2
    temp, vdd, vccd = float(temp), float(vdd), float(vccd)
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT.format(ROOT=ROOT))
    try:
        # 1. the model's parameters from the blocks
        values, residual = measure_afe(header, netlist, vccd, rundir)
        values.update(measure_converter(header, netlist, rundir))
        params = os.path.join(rundir, PARAMS_FILE)
        model.write_params(params, values, [
            "Siatherm model parameters, generated by benches/chain.py (the chain bench)",
            f"at corner {corner}, VDDA {vdd:g} V, from the blocks' simulations of this run"])

        # 2. the model with sar_ctrl under Icarus
        image = model.build(rundir)
        results, _ = model.convert(image, params, [(temp, vdd, VREF, 32, 4)] * CONVERSIONS, rundir)
        model_codes = [code for _, _, code in results]

        # 3. the transistor chain, sar_ctrl's own image built here
        ctrl = os.path.join(rundir, "sar_ctrl.vvp")
        p = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "sar_ctrl", "-o", ctrl,
                            model.SOURCES["ctrl"]], capture_output=True, text=True)
        if p.returncode != 0:
            raise BenchError(f"iverilog failed on sar_ctrl:\n{p.stdout}{p.stderr}")
        out = run_ngspice("chain", chain_deck(header, netlist, ctrl), rundir)
        chain = [printed(out, f"conversion_{k}", 2) for k in range(1, CONVERSIONS + 1)]
        vref5 = printed(out, "vref5_end")
        i_core = 4e6 * printed(out, "ibout_end")
        if not all(0 <= c <= 255 and 0 < v < 2 for c, v in chain) or not 0 < vref5 < 4:
            raise BenchError(f"the chain's codes or sampled VTEMP are out of range: {chain}")
    except (BenchError, model.ModelError) as e:
        print(f"chain: {e}", file=sys.stderr)
        return 1
    except Exception as e:  # a results file the extraction refused
        print(f"chain: {type(e).__name__}: {e}", file=sys.stderr)
        return 1

    # 4. figures
    codes = [int(round(c)) for c, _ in chain]
    sampled = [v for _, v in chain]
    ideal = [model.ideal_code(v, VREF) for v in sampled]
    figs = {}
    for k in range(CONVERSIONS):
        figs[f"code{k + 1}"] = codes[k]
        figs[f"model_code{k + 1}"] = model_codes[k]
        figs[f"ideal_code{k + 1}"] = ideal[k]
        figs[f"vtemp_sampled{k + 1}_v"] = sampled[k]
    figs["model_vtemp_v"] = results[0][1]
    figs["code_err_lsb"] = max(abs(a - b) for a, b in zip(codes, model_codes))
    figs["ideal_err_lsb"] = max(abs(a - b) for a, b in zip(codes, ideal))
    figs["alive"] = alive(vref5, i_core)
    figs["vtemp_25_v"] = values["vtemp_25"]
    figs["slope_mv_c"] = values["slope"] * 1e3
    figs["curvature_uv_c2"] = values["curvature"] * 1e6
    figs["fit_residual_mv"] = residual * 1e3
    figs["trim_step_mv"] = values["trim_step"] * 1e3
    figs["trim_drift_ppm_c"] = values["trim_drift"] * 1e6
    figs["rsel_step_mv"] = values["rsel_step"] * 1e3
    figs["supply_coefficient_mv_v"] = values["supply_coefficient"] * 1e3
    figs["array_gain"] = values["array_gain"]
    figs["top_pedestal_mv"] = values["top_pedestal"] * 1e3
    figs["comparator_offset_mv"] = values["comparator_offset"] * 1e3
    figs["comparator_offset_slope_mv_v"] = values["comparator_offset_slope"] * 1e3
    for i in range(8):
        figs[f"weight{i}_lsb"] = values[f"weight_{i}"] * 256
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
