# ============================================================================
# model_converter.py: the converter's figures for the real-number model
# ============================================================================
# A command bench: one run is one corner and temperature. The converter level runs with sar_ctrl
# replaced by a sequencer at sar_ctrl's own timing: a trial code set on a CLK rising edge, the
# comparator clocked half a CLK later. Each slot samples for SAMPLE_CLKS, then runs the trials
# that a real conversion of its input runs, and TOP - VCMS is read just before the comparator
# decides the slot's last trial. Each bit's weight comes from a slot whose earlier trials cleared
# their bits; the shift of TOP for each earlier trial that kept its bit, from codes 127 and 63. The
# comparator's offset comes from its own decisions while VREFADC ramps under a held trial code.
# The deck uses KLU; it runs no .noise, which KLU breaks.
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from siatherm import model  # noqa: E402
from siatherm.model import BenchError, printed  # noqa: E402
from siatherm.ngspice import SimError, run_deck  # noqa: E402

VREF        = model.VREFADC      # V
LSB         = model.LSB          # V
TCLK        = 1.0 / 32768        # s
SAMPLE_CLKS = 8                  # CLK of sampling a slot
READ_BEFORE = 50e-9              # s, TOP - VCMS read this long before CMP_CLK rises
EDGE        = 10e-9              # s, the sequencer's edges
GAIN_STEP   = 8 * LSB            # V, above 0.8 V for the gain's second point
KEPT_CODES  = (127, 63)          # reached through trials that keep their bits

# comparator offset in situ: a slot samples a code's own level, runs that code's earlier trials,
# then holds the code while VREFADC ramps and sar_comp decides; at 0.8 V and at 1.4 V
OFFSET_CODES    = (128, 224)
DECISIONS       = 64
DECISION_PERIOD = 2e-6           # s, CMP_CLK high half of it
VREF_SPAN       = 24e-3          # V, centred on VREFADC


# ---- trial sequences ---------------------------------------------------------

def trials_to(code):
    """The trial codes of a conversion whose input sits at code's own level, code's trial last:
    each earlier trial keeps its bit when code has it."""
    trials, decided = [], 0
    for j in range(7, -1, -1):
        trial = decided | (1 << j)
        trials.append(trial)
        if trial == code:
            return trials
        if code >> j & 1:
            decided = trial
    raise ValueError(f"code {code} is never a trial")


def kept(code):
    """Earlier trials that kept their bit before code's own trial."""
    return bin(code).count("1") - 1


def read_slots():
    """(name, sampled VTEMP, trial codes) of the slots read at their last trial: the pedestal at
    code 0 with no trial, code 128 at 0.8 V and 8 LSB above it, then each lower bit alone at its
    own level after the trials of the bits above it, each of which cleared its bit. Codes 127 and
    63 come last, after six and five trials that kept their bits."""
    slots = [("pedestal", 0.0, []),
             ("bit7", 128 * LSB, trials_to(128)),
             ("gain", 128 * LSB + GAIN_STEP, trials_to(128))]
    slots += [(f"bit{i}", (1 << i) * LSB, trials_to(1 << i)) for i in range(6, -1, -1)]
    slots += [(f"kept{c}", c * LSB, trials_to(c)) for c in KEPT_CODES]
    return slots


# ---- deck ----------------------------------------------------------------------

class Waves:
    """PWL points of the sequencer's sources, added in time order."""

    def __init__(self):
        self.vtemp = [(0.0, 0.0)]
        self.sample = [(0.0, 1.0)]
        self.code = [(0.0, 0.0)]
        self.clock = [(0.0, 0.0)]
        self.vref = [(0.0, VREF)]

    @staticmethod
    def step(points, t, value):
        points.extend([(t, points[-1][1]), (t + EDGE, float(value))])

    def pulse(self, t, width):
        self.step(self.clock, t, 1.0)
        self.step(self.clock, t + width, 0.0)


def converter_deck(header, netlist):
    """The converter level under the sequencer; the deck's text and the number of read slots."""
    w = Waves()
    reads, windows = [], []
    t0 = 0.0

    def sampling(t0, vin, first_code, previous_code):
        """SAMPLE high from t0 (the first slot's from time 0), VTEMP to vin, the previous code held
        for two CLK as sar_ctrl does, the first trial code a CLK before SAMPLE falls."""
        if t0 > 0:
            w.step(w.sample, t0, 1.0)
        w.step(w.vtemp, t0 + 1e-6, vin)
        if previous_code:
            w.step(w.code, t0 + 2 * TCLK, 0)
        fall = t0 + SAMPLE_CLKS * TCLK
        if first_code:
            w.step(w.code, fall - TCLK, first_code)
        w.step(w.sample, fall, 0.0)
        return fall

    def run_trials(fall, trials):
        """The trials at sar_ctrl's timing, each but the last decided; the last one's start."""
        for k, trial in enumerate(trials):
            if k:
                w.step(w.code, fall + k * TCLK, trial)
            if k < len(trials) - 1:
                w.pulse(fall + (k + 0.5) * TCLK, 0.5 * TCLK)
        return fall + max(len(trials) - 1, 0) * TCLK

    previous = 0
    for name, vin, trials in read_slots():
        fall = sampling(t0, vin, trials[0] if trials else 0, previous)
        start = run_trials(fall, trials)
        decide = start + 0.5 * TCLK
        reads.append(decide - READ_BEFORE)
        w.pulse(decide, 0.5 * TCLK)
        t0 = start + TCLK
        previous = trials[-1] if trials else 0

    for c in OFFSET_CODES:
        trials = trials_to(c)
        fall = sampling(t0, c * LSB, trials[0], previous)
        start = run_trials(fall, trials)
        first = start + 0.5 * TCLK
        last = first + DECISIONS * DECISION_PERIOD
        for k in range(DECISIONS):
            w.pulse(first + k * DECISION_PERIOD, DECISION_PERIOD / 2)
        # decision k sees VREFADC - VREF_SPAN/2 + k VREF_SPAN/DECISIONS
        w.vref.extend([(first - 1e-6, VREF), (first - 0.5e-6, VREF - VREF_SPAN / 2), (first, VREF - VREF_SPAN / 2),
                       (last, VREF + VREF_SPAN / 2), (last + 0.5e-6, VREF)])
        windows.append((first, last))
        t0 = last + 2e-6
        previous = c

    pwl = lambda pts: " ".join(f"{t:.9g} {v:.9g}" for t, v in pts)
    bits = "\n".join(f"BB{i} B{i} VSSD V = v(VCCD)*(floor(v(code)/{1 << i}+1e-3) - 2*floor(v(code)/{2 << i}+1e-3))"
                     for i in range(8))
    read_lines = "\n".join(f"meas tran top{k} find v(xconv.top) at={t:.9g}\n"
                           f"meas tran vcms{k} find v(xconv.vcms) at={t:.9g}\n"
                           f'echo "slot_{k} = $&top{k} $&vcms{k}"' for k, t in enumerate(reads))
    shares = "\n".join(f"meas tran time_low{k} integ low_share from={a + 0.5e-6:.9g} to={b + 0.5e-6:.9g}\n"
                       f"let share{k} = time_low{k}/{DECISIONS * DECISION_PERIOD:.9g}\n"
                       f'echo "offset_low_share_{k} = $&share{k}"' for k, (a, b) in enumerate(windows))
    text = f"""* Siatherm model: the converter's gain, pedestal, weights and comparator offset
.include {header}
.include {netlist}
.include {os.path.join(ROOT, 'benches', 'sources.spice')}
.include {os.path.join(ROOT, 'levels', 'siatherm.spice')}

* ---- the controller replaced by a sequencer: SAMPLE, B and CMP_CLK from PWL ----
.subckt sar_ctrl_cosim VCCD VSSD CLK RST_N START CMP SAMPLE CMP_CLK B7 B6 B5 B4 B3 B2 B1 B0
+ D7 D6 D5 D4 D3 D2 D1 D0 EOC
VSAMPLE sflag VSSD PWL({pwl(w.sample)})
VCODE   code  VSSD PWL({pwl(w.code)})
VCLOCK  cflag VSSD PWL({pwl(w.clock)})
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
VREFS vrefs 0 PWL({pwl(w.vref)})
XREF vrefs vrefadc reference_pin
XDIV vrefadc 0 vx vcm vh vref_div
VTEMP vtemp 0 PWL({pwl(w.vtemp)})
XCONV vdda vccd 0 vrefadc vtemp vcm 0 vccd 0 d7 d6 d5 d4 d3 d2 d1 d0 eoc converter
.ic v(xconv.xcmp.q)=0 v(xconv.xcmp.qb)={{vccd}}

* Gear: under the trapezoidal rule the floating TOP rang 0.8 mV peak to peak from one time point to
* the next, which moved the readings and the comparator's decisions
.options klu method=gear
.control
save v(xconv.top) v(xconv.vcms) v(xconv.cmp) v(vccd)
tran 0.5u {t0:.9g}
{read_lines}
let low_share = 1 - v(xconv.cmp)/v(vccd)[0]
{shares}
.endc
.end
"""
    return text


# ---- figures -------------------------------------------------------------------

def measure(header, netlist, rundir):
    """{figure: value} in the printed units."""
    slots = read_slots()
    out = run_deck("model_converter", converter_deck(header, netlist), rundir)
    diff = {}
    for k, (name, _, _) in enumerate(slots):
        top, vcms = printed(out, f"slot_{k}", 2)
        diff[name] = top - vcms
    gain = (diff["bit7"] - diff["gain"]) / GAIN_STEP
    if gain <= 0:
        raise BenchError(f"the array's gain came out {gain:.4g}")
    pedestal = diff["pedestal"]
    weights = {}
    for name, vin, _ in slots[1:]:
        if name.startswith("bit"):
            level = vin + diff[name] / gain
            weights[int(name[3:])] = (level - pedestal / gain) / VREF

    # TOP - VCMS moves by kept_shift for each earlier trial that kept its bit: a least-squares line
    # through zero over the kept codes' distances from their weights' level
    distance, count = [], []
    for c in KEPT_CODES:
        w = sum(weights[i] for i in range(8) if c >> i & 1)
        distance.append(diff[f"kept{c}"] - (gain * (VREF * w - c * LSB) + pedestal))
        count.append(kept(c))
    kept_shift = sum(d * n for d, n in zip(distance, count)) / sum(n * n for n in count)

    # each offset slot: the decision flips at VREFADC = vref_flip, where the held input meets the
    # code's trial level, VREFADC W + (pedestal + offset + kept shift) / gain, W the code's weights
    offsets = []
    step = VREF_SPAN / DECISIONS
    for k, c in enumerate(OFFSET_CODES):
        share = printed(out, f"offset_low_share_{k}")
        if not 0.05 < share < 0.95:
            raise BenchError(f"the comparator's flip at code {c} lies outside the VREFADC ramp "
                             f"(low {share:.3f} of the time)")
        vref_flip = VREF - VREF_SPAN / 2 + (DECISIONS * (1 - share) - 0.5) * step
        w = sum(weights[i] for i in range(8) if c >> i & 1)
        offsets.append(gain * (c * LSB - vref_flip * w) - pedestal - kept(c) * kept_shift)
    (low_code, high_code), (low, high) = OFFSET_CODES, offsets
    slope = (high - low) / ((high_code - low_code) * LSB)
    offset = low + slope * (model.OFFSET_REFERENCE - low_code * LSB)

    figs = {"array_gain": gain,
            "top_pedestal_mv": pedestal * 1e3,
            "comparator_offset_mv": offset * 1e3,
            "comparator_offset_slope_mv_v": slope * 1e3,
            "kept_trial_shift_mv": kept_shift * 1e3}
    figs.update({f"kept{c}_distance_mv": d * 1e3 for c, d in zip(KEPT_CODES, distance)})
    figs.update({f"weight{i}_lsb": weights[i] * 256 for i in range(8)})
    return figs


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    rundir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and rundir):
        print("model_converter: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set (run it as a "
              "sign-off command bench)", file=sys.stderr)
        return 2
    try:
        figs = measure(header, netlist, rundir)
    except (BenchError, SimError) as e:
        print(f"model_converter: {e}", file=sys.stderr)
        return 1
    print(f"temp_c = {float(os.environ.get('SIGNOFF_TEMP', 'nan')):g}")
    for k, v in figs.items():
        print(f"{k} = {v:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
