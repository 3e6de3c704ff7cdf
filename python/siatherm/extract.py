# ============================================================================
# extract.py: figures of the specification's rows from results
# ============================================================================
# A results file is ngspice's wrdata with wr_vecnames and wr_singlescale: a line of column names,
# then a row a sweep point. A damaged file or a short sweep raises ResultsError, never a figure.
import math

import numpy as np

T_LO, T_HI, T_MID = -40.0, 125.0, 25.0   # C


# ---- results files ---------------------------------------------------------

class ResultsError(ValueError):
    """A results file that can't give the figures asked of it."""


def read_table(path, columns=None, min_rows=2):
    """A wrdata table as {name: array}; columns must be present."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise ResultsError(f"{path}: can't read the results file ({e.strerror})") from e
    if not lines:
        raise ResultsError(f"{path}: the results file is empty")
    names = lines[0].split()
    if any(_is_number(n) for n in names):
        raise ResultsError(f"{path}: no header line of column names (set wr_vecnames in the deck)")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        cells = ln.split()
        if len(cells) != len(names):
            raise ResultsError(f"{path}: line {k} has {len(cells)} values, the header names {len(names)}; "
                               "the file is truncated or damaged")
        try:
            rows.append([float(c) for c in cells])
        except ValueError as e:
            raise ResultsError(f"{path}: line {k} is not all numbers: {ln.strip()!r}") from e
    if len(rows) < min_rows:
        raise ResultsError(f"{path}: {len(rows)} data rows, at least {min_rows} expected; the file is truncated")
    data = np.array(rows)
    table = {n: data[:, i] for i, n in enumerate(names)}
    for c in columns or ():
        if c not in table:
            raise ResultsError(f"{path}: no column {c!r} (columns: {', '.join(names)})")
    return table


def _is_number(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


# ---- figures ---------------------------------------------------------------

def _sorted_span(t, v, lo=T_LO, hi=T_HI, step_max=5.0):
    """t and v sorted by temperature, checked to cover lo..hi in steps of at most step_max."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise ResultsError("temperature and value columns differ in length or are too short")
    order = np.argsort(t, kind="stable")
    t, v = t[order], v[order]
    if t[0] > lo + 1e-6 or t[-1] < hi - 1e-6:
        raise ResultsError(f"the sweep covers {t[0]:g}..{t[-1]:g} C, not {lo:g}..{hi:g} C: truncated")
    if np.any(np.diff(t) <= 0):
        raise ResultsError("a temperature appears twice in the sweep")
    if np.max(np.diff(t)) > step_max + 1e-6:
        raise ResultsError(f"a sweep step of {np.max(np.diff(t)):g} C is wider than {step_max:g} C")
    if not np.all(np.isfinite(v)):
        raise ResultsError("the sweep holds a value that is not finite")
    return t, v


def endpoint_slope(t, v, lo=T_LO, hi=T_HI):
    """(v(hi) - v(lo)) / (hi - lo), in v's unit per C; endpoints in either order."""
    t, v = _sorted_span(t, v, lo, hi)
    return (np.interp(hi, t, v) - np.interp(lo, t, v)) / (hi - lo)


def endpoint_inl_c(t, v, lo=T_LO, hi=T_HI):
    """Largest distance from the endpoint line over its slope, in C."""
    t, v = _sorted_span(t, v, lo, hi)
    s = endpoint_slope(t, v, lo, hi)
    if s == 0:
        raise ResultsError("the endpoint line is flat: nonlinearity in C is undefined")
    line = np.interp(lo, t, v) + s * (t - lo)
    return float(np.max(np.abs(v - line)) / abs(s))


def box_drift_ppm(t, v, lo=T_LO, hi=T_HI, t_ref=T_MID):
    """Box drift, (max - min) / (v(t_ref) (hi - lo)), in ppm/C."""
    t, v = _sorted_span(t, v, lo, hi)
    sel = (t >= lo - 1e-9) & (t <= hi + 1e-9)
    vr = np.interp(t_ref, t, v)
    if vr == 0:
        raise ResultsError("the value at the reference temperature is zero: drift is undefined")
    return float((v[sel].max() - v[sel].min()) / (abs(vr) * (hi - lo)) * 1e6)


def bow(t, v, lo=T_LO, hi=T_HI):
    """Largest signed distance from the endpoint line, in v's unit."""
    t, v = _sorted_span(t, v, lo, hi)
    s = endpoint_slope(t, v, lo, hi)
    d = v - (np.interp(lo, t, v) + s * (t - lo))
    return float(d[np.argmax(np.abs(d))])


# ---- read-back and trim ----------------------------------------------------

def temp_from_v(t_nom, v_nom, v):
    """Temperature of v through a rising nominal transfer v_nom(t_nom)."""
    t_nom, v_nom = _sorted_span(t_nom, v_nom)
    if not np.all(np.diff(v_nom) > 0):
        raise ResultsError("the nominal transfer does not rise monotonically with temperature")
    # outside the table, the end segments extended
    if v < v_nom[0]:
        return float(t_nom[0] + (v - v_nom[0]) * (t_nom[1] - t_nom[0]) / (v_nom[1] - v_nom[0]))
    if v > v_nom[-1]:
        return float(t_nom[-1] + (v - v_nom[-1]) * (t_nom[-1] - t_nom[-2]) / (v_nom[-1] - v_nom[-2]))
    return float(np.interp(v, v_nom, t_nom))


def ideal_code(v, vref=1.6, bits=8):
    """floor(2^bits v / vref), clipped to the code range."""
    return int(min(max(math.floor(v / vref * (1 << bits)), 0), (1 << bits) - 1))


def trim_from_edge(codes_by_trim, edge_code, k_nom, trim_mid=32):
    """TRIM from a code-edge search (Siatherm review table, R4).

    codes_by_trim: {TRIM: code at 25 C}, rising with TRIM. k_nom: the fractional TRIM at which the
    nominal part crosses the lower edge of edge_code. The part's edge is taken half a step below
    the first TRIM that reaches it; the trim moves the part by its distance from k_nom.
    """
    if not codes_by_trim:
        raise ResultsError("no TRIM codes searched")
    ks = sorted(codes_by_trim)
    first = next((k for k in ks if codes_by_trim[k] >= edge_code), None)
    if first is None or first == ks[0]:
        raise ResultsError(f"the edge of code {edge_code} is not inside the searched TRIM range "
                           f"{ks[0]}..{ks[-1]}: the offset is beyond the trim's reach")
    k_edge = first - 0.5
    trim = int(round(trim_mid + (k_edge - k_nom)))
    return max(0, min(63, trim))
