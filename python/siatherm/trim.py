# ============================================================================
# trim.py: the product's one-point trim on converter codes
# ============================================================================
# The tester reads codes at 25 C through the converter, a few conversions at each TRIM tried, and
# this module searches TRIM on those codes alone. The target is the nominal part's 25 C code edge:
# the lower edge of the code nearest the nominal VTEMP(25 C).
import math
import os
from collections.abc import Mapping
from dataclasses import dataclass, field

import numpy as np

from . import extract
from . import nominal

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NOMINAL_FILE = os.path.join(ROOT, "data", "nominal-transfer.csv")

VREF       = 1.6        # V
BITS       = 8
CODES      = 1 << BITS
LSB        = VREF / CODES
TRIM_MID   = 32
TRIM_MAX   = 63
PREDICTED  = 4        # predicted reads before bisection
T_TRIM     = 25.0       # C


class TrimError(ValueError):
    """A part or a code record that the trim can't serve."""


# ---- the target ------------------------------------------------------------

@dataclass(frozen=True)
class Target:
    edge_code: int       # code whose lower edge the search finds
    k_nominal: float     # fractional TRIM at which the nominal part crosses that edge
    step_v: float        # TRIM step at 25 C
    step_c: float        # TRIM step in C of the nominal slope at 25 C
    vtemp25_v: float     # nominal VTEMP at 25 C, TRIM 32


def target_from(vtemp25_v, step_v, slope_v_c):
    """The target of a nominal part with VTEMP(25 C), TRIM step and slope at 25 C."""
    if not (step_v > 0 and slope_v_c > 0 and 0 < vtemp25_v < VREF):
        raise TrimError(f"a nominal part with VTEMP(25 C) {vtemp25_v!r} V, TRIM step {step_v!r} V "
                        f"and slope {slope_v_c!r} V/C can't give a trim target")
    edge_code = int(round(vtemp25_v / LSB))
    k_nominal = TRIM_MID + (edge_code * LSB - vtemp25_v) / step_v
    return Target(edge_code, k_nominal, step_v, step_v / slope_v_c, vtemp25_v)


def nominal_target(path=NOMINAL_FILE):
    """The target from the committed nominal transfer."""
    t, v, step = nominal.read(path)
    v25 = float(np.interp(T_TRIM, t, v))
    slope = float(np.interp(T_TRIM + 5, t, v) - np.interp(T_TRIM - 5, t, v)) / 10
    return target_from(v25, step, slope)


# ---- codes and records -----------------------------------------------------

def checked_codes(trim, codes):
    """The conversions read at one TRIM as a list of codes, or TrimError if garbled."""
    if isinstance(codes, (str, bytes)) or not hasattr(codes, "__len__"):
        raise TrimError(f"TRIM {trim}: the codes read are {codes!r}, not a list of conversions: "
                        "the record is garbled")
    if len(codes) == 0:
        raise TrimError(f"TRIM {trim}: no conversions were read: the record is truncated")
    out = []
    for c in codes:
        if isinstance(c, bool) or not isinstance(c, (int, float, np.integer, np.floating)) \
                or not math.isfinite(c) or c != int(c) or not 0 <= c < CODES:
            raise TrimError(f"TRIM {trim}: {c!r} is not an {BITS}-bit code (0 to {CODES - 1}): "
                            "the record is garbled")
        out.append(int(c))
    return out


def median_code(codes):
    """The lower median of a few conversions: a lone outlier among three can't move it."""
    return sorted(codes)[(len(codes) - 1) // 2]


def checked_trim(trim):
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim <= TRIM_MAX:
        raise TrimError(f"{trim!r} is not a TRIM code (0 to {TRIM_MAX}): the record is garbled")
    return int(trim)


class CodeRecord:
    """A record of codes per TRIM tried, {TRIM: [code, ...]}, read as a tester would."""

    def __init__(self, record):
        if not isinstance(record, Mapping) or not record:
            raise TrimError("the code record is empty or not a table of codes per TRIM: "
                            "the record is garbled or truncated")
        self.codes = {checked_trim(k): checked_codes(k, v) for k, v in record.items()}
        counts = {len(v) for v in self.codes.values()}
        if len(counts) > 1:
            raise TrimError(f"the TRIM codes hold {min(counts)} to {max(counts)} conversions each, "
                            "one count expected: the record is truncated or garbled")

    def __call__(self, trim):
        if trim not in self.codes:
            tried = ", ".join(str(k) for k in sorted(self.codes))
            raise TrimError(f"the search needs TRIM {trim}, which the record does not hold (it holds "
                            f"{tried}): the record is truncated")
        return self.codes[trim]


def read_record(path):
    """A tester's record file: a `trim,code` header, then a line per conversion, each line ended."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise TrimError(f"{path}: can't read the code record ({e.strerror})") from e
    lines = [ln for ln in text.splitlines() if ln.strip() and not ln.startswith("#")]
    if not lines or lines[0].replace(" ", "") != "trim,code":
        raise TrimError(f"{path}: no `trim,code` header line: the record is garbled or empty")
    if not text.endswith("\n"):
        raise TrimError(f"{path}: the last line has no line end: the record is truncated")
    record = {}
    for ln in lines[1:]:
        cells = [c.strip() for c in ln.split(",")]
        if len(cells) != 2 or not all(c.isdigit() for c in cells):
            raise TrimError(f"{path}: {ln!r} is not `trim,code` in whole numbers: the record is garbled")
        record.setdefault(int(cells[0]), []).append(int(cells[1]))
    if not record:
        raise TrimError(f"{path}: a header and no codes: the record is truncated")
    return CodeRecord(record)


# ---- the search ------------------------------------------------------------

@dataclass
class TrimResult:
    trim: int                   # TRIM to program
    first: int                  # first TRIM whose code reaches the edge
    expected_error_c: float     # error at 25 C after the trim, from the search, signed
    uncertainty_c: float        # the search's own resolution, half a TRIM step
    error_before_c: float       # error at 25 C at TRIM 32, from the search, signed
    order: list = field(default_factory=list)     # TRIM codes in the order tried
    codes: dict = field(default_factory=dict)     # {TRIM: [codes]} as read
    medians: dict = field(default_factory=dict)   # {TRIM: median code}


def predicted_first(trim, code, target):
    """The first TRIM that should reach the edge, from one code read and the nominal TRIM step."""
    return math.ceil(trim + (target.edge_code - code - 0.5) * LSB / target.step_v)


def search(read_codes, target=None, predict=True):
    """One-point trim at 25 C on the codes read at each TRIM.

    read_codes: a callable TRIM -> codes of a few conversions, or a record {TRIM: [codes]}.
    With predict, each TRIM read after TRIM 32 is the one its last code predicts through the
    nominal TRIM step, inside the bracket the codes leave; without, it bisects from TRIM 32.
    Returns a TrimResult; raises TrimError for a part beyond the trim's reach or a bad record.
    """
    if target is None:
        target = nominal_target()
    if isinstance(read_codes, Mapping) or not callable(read_codes):
        read_codes = CodeRecord(read_codes)
    edge = target.edge_code
    order, codes_read, medians = [], {}, {}

    def reaches(k):
        codes = checked_codes(k, read_codes(k))
        order.append(k)
        codes_read[k] = codes
        medians[k] = median_code(codes)
        return medians[k] >= edge

    # Below lo the code stays under the edge, from hi up it reaches it; -1 and 64 are never read.
    # TRIM 32 comes first, the untrimmed part.
    lo, hi = -1, TRIM_MAX + 1
    if reaches(TRIM_MID):
        hi = TRIM_MID
    else:
        lo = TRIM_MID

    # Each probe is predicted from the code just read and the nominal step: the highest TRIM that
    # should stay under the edge after a read that reached it, the lowest that should reach it after
    # one that did not. A prediction outside the bracket, or past PREDICTED reads, gives way to
    # bisection, so codes that do not follow TRIM still end the search.
    def next_probe(k, reached):
        if not predict or len(order) > PREDICTED:
            return (lo + hi + 1) // 2
        first = predicted_first(k, medians[k], target)
        probe = min(first - 1, hi - 1) if reached else max(first, lo + 1)
        return probe if lo < probe < hi else (lo + hi + 1) // 2

    probe = next_probe(TRIM_MID, hi == TRIM_MID)
    while hi - lo > 1:
        reached = reaches(probe)
        if reached:
            hi = probe
        else:
            lo = probe
        probe = next_probe(probe, reached)
    if hi > TRIM_MAX:
        raise TrimError(f"the part reads code {medians[TRIM_MAX]} at TRIM {TRIM_MAX}, still under "
                        f"the nominal 25 C edge of code {edge}: it reads too cold, beyond the trim's reach")
    if hi == 0:
        raise TrimError(f"the part reads code {medians[0]} at TRIM 0, already at or over the "
                        f"nominal 25 C edge of code {edge}: it reads too warm, beyond the trim's reach")

    # the part's edge lies half a step below hi, as the edge rule takes it
    exact = TRIM_MID + (hi - 0.5) - target.k_nominal
    if not -0.5 <= exact < TRIM_MAX + 0.5:
        raise TrimError(f"the part needs TRIM {exact:.1f}, outside 0 to {TRIM_MAX}: beyond the trim's reach")
    trim = extract.trim_from_edge(medians, edge, target.k_nominal, TRIM_MID)
    return TrimResult(trim=trim, first=hi,
                      expected_error_c=(trim - exact) * target.step_c,
                      uncertainty_c=0.5 * target.step_c,
                      error_before_c=(TRIM_MID - exact) * target.step_c,
                      order=order, codes=codes_read, medians=medians)
