# ============================================================================
# test_trim.py: the product's one-point trim on converter codes
# ============================================================================
# Synthetic parts are made here from their parameters: VTEMP(25 C) = nominal + offset + (TRIM - 32)
# step, read through the ideal 8-bit converter. No case file is committed.
import math
import random

import pytest

from siatherm import trim as tr

# a synthetic nominal part, like the architecture's estimate
SYNTHETIC = tr.target_from(vtemp25_v=0.675, step_v=3.35e-3, slope_v_c=6.9e-3)
TARGETS = {"committed": tr.nominal_target(), "synthetic": SYNTHETIC}


# ---- synthetic parts -------------------------------------------------------

def ideal_code(v):
    return min(max(math.floor(v / tr.LSB), 0), tr.CODES - 1)


def part(target, offset_v, glitch=0, conversions=3, step_scale=1.0):
    """A part offset_v from nominal at 25 C; the second conversion of each step off by glitch codes."""
    def read(trim):
        step = step_scale * target.step_v
        code = ideal_code(target.vtemp25_v + offset_v + (trim - tr.TRIM_MID) * step)
        codes = [code] * conversions
        codes[1] = min(max(code + glitch, 0), tr.CODES - 1)
        return codes
    return read


def mid_step_offset(target, m):
    """The offset whose 25 C code edge falls half-way between TRIM m and m + 1."""
    return target.step_v * (target.k_nominal - m - 0.5)


def error_after_c(target, offset_v, trim):
    slope = target.step_v / target.step_c
    return (offset_v + (trim - tr.TRIM_MID) * target.step_v) / slope


# ---- the target ------------------------------------------------------------

def test_committed_target_is_the_nominal_edge():
    t = tr.nominal_target()
    assert abs(t.edge_code * tr.LSB - t.vtemp25_v) <= 0.5 * tr.LSB
    assert 31 <= t.k_nominal <= 33
    assert 0.45 < t.step_c < 0.55


# ---- known answers ---------------------------------------------------------

@pytest.mark.parametrize("name", sorted(TARGETS))
@pytest.mark.parametrize("m", [3, 17, 29, 31, 32, 33, 40, 58])
def test_known_offset_gets_known_trim(name, m):
    # With the part's edge half-way between two TRIMs the search finds it exactly
    target = TARGETS[name]
    offset = mid_step_offset(target, m)
    known = round(tr.TRIM_MID - offset / target.step_v)
    result = tr.search(part(target, offset), target)
    assert result.trim == known
    assert result.first == m + 1
    assert result.expected_error_c == pytest.approx(error_after_c(target, offset, known), abs=1e-9)


@pytest.mark.parametrize("name", sorted(TARGETS))
def test_offsets_over_the_range_trim_within_a_step(name):
    target = TARGETS[name]
    rng = random.Random(7)
    reach = 30 * target.step_v
    for _ in range(300):
        offset = rng.uniform(-reach, reach)
        result = tr.search(part(target, offset), target)
        assert abs(result.trim - (tr.TRIM_MID - offset / target.step_v)) <= 1
        after = error_after_c(target, offset, result.trim)
        assert abs(after) <= 2 * target.step_c
        assert abs(result.expected_error_c - after) <= result.uncertainty_c + 1e-9
        before = error_after_c(target, offset, tr.TRIM_MID)
        assert abs(result.error_before_c - before) <= result.uncertainty_c + 1e-9
        assert len(result.order) <= 7


@pytest.mark.parametrize("sign", [+1, -1])
def test_search_from_both_sides_of_the_edge(sign):
    # A warm part reads the edge at TRIM 32 and searches down; a cold one searches up
    target = TARGETS["committed"]
    offset = mid_step_offset(target, 22 if sign > 0 else 44)
    result = tr.search(part(target, offset), target)
    assert result.order[0] == tr.TRIM_MID
    assert (result.medians[tr.TRIM_MID] >= target.edge_code) == (sign > 0)
    below = [k for k in result.order if result.medians[k] < target.edge_code]
    above = [k for k in result.order if result.medians[k] >= target.edge_code]
    assert below and above
    assert max(below) + 1 == min(above) == result.first
    assert result.trim == round(tr.TRIM_MID - offset / target.step_v)


# ---- the predicted search --------------------------------------------------

def first_reaching(read, target):
    """The first TRIM whose median code reaches the edge, read at every TRIM."""
    return next((k for k in range(tr.TRIM_MAX + 1)
                 if tr.median_code(read(k)) >= target.edge_code), tr.TRIM_MAX + 1)


@pytest.mark.parametrize("sign", [+1, -1])
def test_prediction_from_both_sides_of_the_edge(sign):
    # The second TRIM read is the one the code at TRIM 32 predicts, on the far side of the edge
    target = TARGETS["committed"]
    offset = mid_step_offset(target, 22 if sign > 0 else 44)
    read = part(target, offset)
    result = tr.search(read, target)
    first = tr.predicted_first(tr.TRIM_MID, result.medians[tr.TRIM_MID], target)
    assert result.order[1] == (first - 1 if sign > 0 else first)
    assert result.first == first_reaching(read, target)
    assert len(result.order) <= 4


@pytest.mark.parametrize("name", sorted(TARGETS))
def test_prediction_reads_fewer_trims_than_bisection(name):
    target = TARGETS[name]
    rng = random.Random(11)
    reads, bisected = [], []
    for _ in range(300):
        offset = rng.uniform(-28 * target.step_v, 28 * target.step_v)
        result = tr.search(part(target, offset), target)
        plain = tr.search(part(target, offset), target, predict=False)
        assert (result.trim, result.first) == (plain.trim, plain.first)
        reads.append(len(result.order))
        bisected.append(len(plain.order))
    assert max(reads) <= 4
    assert sum(reads) / len(reads) < 3.5 < sum(bisected) / len(bisected)


@pytest.mark.parametrize("step_scale", [0.6, 0.8, 1.25, 1.6])
def test_prediction_that_misses_still_converges(step_scale):
    # A part whose TRIM step is far from nominal sends the prediction wide; the bracket still closes
    target = TARGETS["committed"]
    rng = random.Random(int(step_scale * 100))
    for _ in range(200):
        offset = rng.uniform(-18 * target.step_v, 18 * target.step_v)
        read = part(target, offset, step_scale=step_scale)
        result = tr.search(read, target)
        assert result.first == first_reaching(read, target)
        assert result.first == tr.search(read, target, predict=False).first
        below = [k for k in result.order if result.medians[k] < target.edge_code]
        above = [k for k in result.order if result.medians[k] >= target.edge_code]
        assert max(below) + 1 == min(above) == result.first
        assert len(result.order) <= 1 + tr.PREDICTED + 6


def test_codes_that_do_not_follow_trim_end_the_search():
    # A part stuck at the edge code: predictions step one TRIM at a time, then bisection ends it
    target = TARGETS["committed"]
    stuck = lambda trim: [target.edge_code] * 3
    with pytest.raises(tr.TrimError, match="too warm, beyond the trim's reach"):
        tr.search(stuck, target)
    for seed in range(50):
        rng = random.Random(seed)
        noise = lambda trim: [rng.randrange(tr.CODES)] * 3
        try:
            result = tr.search(noise, target)
            assert len(result.order) <= 1 + tr.PREDICTED + 6
        except tr.TrimError as e:
            assert "beyond the trim's reach" in str(e)


@pytest.mark.parametrize("glitch", [-9, -1, 1, 40])
def test_one_glitched_conversion_a_step_changes_nothing(glitch):
    target = TARGETS["committed"]
    offset = mid_step_offset(target, 26)
    clean = tr.search(part(target, offset), target)
    noisy = tr.search(part(target, offset, glitch=glitch), target)
    assert noisy.trim == clean.trim and noisy.order == clean.order


# ---- beyond the trim's reach -----------------------------------------------

@pytest.mark.parametrize("offset, side", [(0.130, "too warm"), (-0.130, "too cold"),
                                          (0.200, "too warm"), (-0.400, "too cold")])
def test_part_beyond_reach_fails(offset, side):
    target = TARGETS["committed"]
    with pytest.raises(tr.TrimError, match=f"{side}, beyond the trim's reach"):
        tr.search(part(target, offset), target)


def test_part_at_the_ends_of_reach_trims():
    target = TARGETS["committed"]
    for m, known in ((0, 1), (62, 63)):
        result = tr.search(part(target, mid_step_offset(target, m)), target)
        assert result.trim == known


# ---- garbled and truncated records -----------------------------------------

def record_of(target, offset):
    """The codes a tester logged for a part: every TRIM the search tried."""
    result = tr.search(part(target, offset), target)
    return result, {k: list(v) for k, v in result.codes.items()}


def test_record_gives_the_same_trim():
    target = TARGETS["committed"]
    result, record = record_of(target, mid_step_offset(target, 37))
    again = tr.search(record, target)
    assert again.trim == result.trim and again.order == result.order


def test_truncated_record_fails():
    target = TARGETS["committed"]
    result, record = record_of(target, mid_step_offset(target, 37))
    del record[result.order[-1]]
    with pytest.raises(tr.TrimError, match="truncated"):
        tr.search(record, target)


@pytest.mark.parametrize("damage", [
    lambda r, k: r.__setitem__(k, [104, 300, 104]),
    lambda r, k: r.__setitem__(k, [104, -1, 104]),
    lambda r, k: r.__setitem__(k, [104, 103.5, 104]),
    lambda r, k: r.__setitem__(k, [104, float("nan"), 104]),
    lambda r, k: r.__setitem__(k, [104, "1o4", 104]),
    lambda r, k: r.__setitem__(k, "104"),
    lambda r, k: r.__setitem__(k, None),
    lambda r, k: r.__setitem__(70, [104, 104, 104]),
    lambda r, k: r.__setitem__("32", [104, 104, 104]),
])
def test_garbled_record_fails(damage):
    target = TARGETS["committed"]
    _, record = record_of(target, mid_step_offset(target, 37))
    damage(record, tr.TRIM_MID)
    with pytest.raises(tr.TrimError, match="garbled"):
        tr.search(record, target)


def test_record_missing_conversions_fails():
    target = TARGETS["committed"]
    _, record = record_of(target, mid_step_offset(target, 37))
    record[tr.TRIM_MID] = record[tr.TRIM_MID][:2]
    with pytest.raises(tr.TrimError, match="truncated or garbled"):
        tr.search(record, target)
    record[tr.TRIM_MID] = []
    with pytest.raises(tr.TrimError, match="truncated"):
        tr.search(record, target)


@pytest.mark.parametrize("record", [{}, None, [104, 104], "trim,code"])
def test_empty_or_shapeless_record_fails(record):
    with pytest.raises(tr.TrimError, match="garbled|truncated"):
        tr.search(record, TARGETS["committed"])


def test_reader_returning_garbage_fails():
    with pytest.raises(tr.TrimError, match="garbled"):
        tr.search(lambda k: None, TARGETS["committed"])


# ---- a tester's record file ------------------------------------------------

def record_text(record):
    rows = "".join(f"{k},{c}\n" for k in sorted(record) for c in record[k])
    return "# a tester's record: codes at 25 C per TRIM\ntrim,code\n" + rows


def test_record_file_reads(tmp_path):
    target = TARGETS["committed"]
    result, record = record_of(target, mid_step_offset(target, 11))
    path = tmp_path / "record.csv"
    path.write_text(record_text(record))
    assert tr.search(tr.read_record(str(path)), target).trim == result.trim


@pytest.mark.parametrize("cut, message", [
    (lambda t: t[:-1], "truncated"),
    (lambda t: t[: t.rfind("\n", 0, len(t) - 1) + 4], "truncated"),
    (lambda t: t.replace("trim,code\n", ""), "garbled"),
    (lambda t: t.replace("\n32,", "\n32,1o", 1), "garbled"),
    (lambda t: t.replace("\n32,", "\n32,,", 1), "garbled"),
    (lambda t: t[: t.index("trim,code\n") + len("trim,code\n")], "truncated"),
    (lambda t: "", "garbled or empty"),
])
def test_damaged_record_file_fails(tmp_path, cut, message):
    target = TARGETS["committed"]
    _, record = record_of(target, mid_step_offset(target, 11))
    path = tmp_path / "record.csv"
    path.write_text(cut(record_text(record)))
    with pytest.raises(tr.TrimError, match=message):
        tr.search(tr.read_record(str(path)), target)


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(tr.TrimError, match="can't read"):
        tr.read_record(str(tmp_path / "nothere.csv"))
