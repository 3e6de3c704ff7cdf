# ============================================================================
# test_extract.py: extraction of the specification's figures
# ============================================================================
import importlib.util
import math
import os
import re

import numpy as np
import pytest

from siatherm import extract as ex
from siatherm import nominal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
ANSWER = re.compile(r"^#\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# ---- case files ------------------------------------------------------------

def split_case(name):
    """(answers, body) of a case file: its `# name = value` lines, and the text below its header."""
    with open(os.path.join(CASES, name)) as f:
        text = f.read()
    answers = {}
    lines = text.splitlines(keepends=True)
    k = 0
    while k < len(lines) and lines[k].startswith("#"):
        m = ANSWER.match(lines[k])
        if m:
            answers[m.group(1)] = float(m.group(2))
        k += 1
    return answers, "".join(lines[k:])


def read_case(name):
    """(answers, {column: array}) of a CSV case."""
    answers, body = split_case(name)
    lines = body.splitlines()
    names = lines[0].split(",")
    data = np.array([[float(x) for x in ln.split(",")] for ln in lines[1:]])
    return answers, {n: data[:, i] for i, n in enumerate(names)}


def results_file(tmp_path, name):
    """(answers, path) of a results case, written without its header as ngspice writes it."""
    answers, body = split_case(name)
    path = tmp_path / name
    path.write_text(body)
    return answers, str(path)


def test_cases_match_their_generator():
    spec = importlib.util.spec_from_file_location("generate", os.path.join(CASES, "generate.py"))
    generate = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generate)
    written = generate.cases()
    committed = sorted(n for n in os.listdir(CASES) if n != "generate.py" and not n.startswith("__"))
    assert committed == sorted(written)
    for name, text in written.items():
        with open(os.path.join(CASES, name)) as f:
            assert f.read() == text, f"tests/cases/{name} differs from what generate.py writes"


# ---- synthetic curves with known answers -----------------------------------

def test_slope_of_a_line():
    answers, c = read_case("line.csv")
    t, v = c["temp_c"], c["vtemp_v"]
    assert ex.endpoint_slope(t, v) == pytest.approx(answers["expected_slope_v_c"], rel=1e-12)
    assert ex.endpoint_inl_c(t, v) == pytest.approx(answers["expected_inl_c"], abs=1e-9)


def test_nonlinearity_of_a_parabola():
    # No grid point at 42.5 C: the largest distance is at 40 or 45 C
    answers, c = read_case("parabola.csv")
    t, v = c["temp_c"], c["vtemp_v"]
    assert ex.endpoint_slope(t, v) == pytest.approx(answers["expected_slope_v_c"], rel=1e-9)
    assert ex.endpoint_inl_c(t, v) == pytest.approx(answers["expected_inl_c"], rel=1e-9)
    assert ex.bow(t, v) == pytest.approx(answers["expected_bow_v"], rel=1e-9)


def test_box_drift_of_a_known_curve():
    answers, c = read_case("box_drift.csv")
    expected = answers["expected_box_drift_ppm_c"]
    assert ex.box_drift_ppm(c["temp_c"], c["vref5_v"]) == pytest.approx(expected, rel=1e-12)
    assert 40 < expected < 50


def test_temp_read_back_inverts_the_transfer():
    _, c = read_case("read_back.csv")
    _, points = read_case("read_back_points.csv")
    for vt, t in zip(points["vtemp_v"], points["expected_temp_c"]):
        assert ex.temp_from_v(c["temp_c"], c["vtemp_v"], vt) == pytest.approx(t, abs=1e-9)


def test_ideal_code():
    _, c = read_case("ideal_codes.csv")
    for v, code in zip(c["vtemp_v"], c["expected_code"]):
        assert ex.ideal_code(v) == int(code)


def test_trim_from_edge_known_answer():
    a, c = read_case("trim_edge.csv")
    codes = {int(k): int(code) for k, code in zip(c["trim"], c["code"])}
    trim = ex.trim_from_edge(codes, int(a["edge_code"]), a["k_nominal"])
    after = a["nominal_vtemp_v"] + a["offset_v"] + (trim - 32) * a["step_v"]
    assert abs(after - a["nominal_vtemp_v"]) <= a["step_v"]   # within a step, 0.5 C
    assert abs(trim - a["ideal_trim"]) <= 1


def test_trim_edge_outside_range_fails():
    a, c = read_case("trim_out_of_reach.csv")
    codes = {int(k): int(code) for k, code in zip(c["trim"], c["code"])}
    with pytest.raises(ex.ResultsError, match="beyond the trim's reach"):
        ex.trim_from_edge(codes, int(a["edge_code"]), a["k_nominal"])


# ---- endpoints given in both orders ----------------------------------------

def test_endpoints_in_both_orders(tmp_path):
    answers, fwd_path = results_file(tmp_path, "sweep_forward.txt")
    _, rev_path = results_file(tmp_path, "sweep_reversed.txt")
    figures = []
    for path in (fwd_path, rev_path):
        tb = ex.read_table(path, columns=["v(vtemp)"])
        t, v = tb["temp-sweep"], tb["v(vtemp)"]
        figures.append((ex.endpoint_slope(t, v), ex.endpoint_inl_c(t, v), ex.box_drift_ppm(t, v)))
    fwd, rev = figures
    assert rev == pytest.approx(fwd, rel=1e-12)
    expected = (answers["expected_slope_v_c"], answers["expected_inl_c"], answers["expected_box_drift_ppm_c"])
    assert fwd == pytest.approx(expected, rel=1e-6)


# ---- truncated results files must fail with a clear error ------------------

def test_good_file_reads(tmp_path):
    answers, path = results_file(tmp_path, "good.txt")
    tb = ex.read_table(path, columns=["v(vtemp)"])
    assert len(tb["temp-sweep"]) == answers["expected_rows"]


def test_truncated_mid_line_fails(tmp_path):
    _, path = results_file(tmp_path, "truncated_mid_line.txt")
    with pytest.raises(ex.ResultsError, match="truncated|not all numbers"):
        ex.read_table(path)


def test_truncated_sweep_fails(tmp_path):
    _, path = results_file(tmp_path, "truncated_sweep.txt")
    tb = ex.read_table(path)
    with pytest.raises(ex.ResultsError, match="truncated"):
        ex.endpoint_slope(tb["temp-sweep"], tb["v(vtemp)"])


def test_header_only_fails(tmp_path):
    _, path = results_file(tmp_path, "header_only.txt")
    with pytest.raises(ex.ResultsError, match="truncated"):
        ex.read_table(path)


def test_empty_and_missing_files_fail(tmp_path):
    _, path = results_file(tmp_path, "empty.txt")
    with pytest.raises(ex.ResultsError, match="empty"):
        ex.read_table(path)
    with pytest.raises(ex.ResultsError, match="can't read"):
        ex.read_table(str(tmp_path / "nothere.txt"))


def test_missing_column_fails(tmp_path):
    _, path = results_file(tmp_path, "good.txt")
    with pytest.raises(ex.ResultsError, match="no column"):
        ex.read_table(path, columns=["v(vsense)"])


def test_coarse_sweep_fails():
    _, c = read_case("coarse_sweep.csv")
    with pytest.raises(ex.ResultsError, match="wider than"):
        ex.endpoint_inl_c(c["temp_c"], c["vtemp_v"])


def test_truncated_nominal_transfer_fails():
    with pytest.raises(ex.ResultsError, match="truncated"):
        nominal.read(os.path.join(CASES, "nominal_truncated.csv"))


# ---- the committed nominal transfer ----------------------------------------

def test_committed_nominal_transfer_reads():
    t, v, step = nominal.read(os.path.join(ROOT, "data", "nominal-transfer.csv"))
    assert len(t) == 34 and t[0] == -40 and t[-1] == 125
    assert np.all(np.diff(v) > 0)
    assert 2e-3 < step < 5e-3
    assert math.isfinite(ex.endpoint_slope(t, v))
