"""Tests of the extraction of the specification's figures (Siatherm specification, "Its check"):
synthetic curves with known answers, endpoints in both orders, and truncated results files."""
import math
import os

import numpy as np
import pytest

from siatherm import extract as ex
from siatherm import nominal

T = np.arange(-40.0, 125.0 + 1e-9, 5.0)


def write_table(tmp_path, text, name="results.txt"):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


# ---- synthetic curves with known answers
def test_slope_of_a_line():
    v = 0.2 + 0.007 * (T + 40)
    assert ex.endpoint_slope(T, v) == pytest.approx(0.007, rel=1e-12)
    assert ex.endpoint_inl_c(T, v) == pytest.approx(0.0, abs=1e-9)


def test_nonlinearity_of_a_parabola():
    # v = s t + a (t - 42.5)^2 - a 82.5^2: endpoints on the line of slope s, largest distance
    # a 82.5^2 at 42.5 C, so the nonlinearity is a 82.5^2 / s in C.
    s, a = 0.007, 2e-7
    v = s * T + a * (T - 42.5) ** 2
    assert ex.endpoint_slope(T, v) == pytest.approx(s, rel=1e-9)
    # the grid has no point at 42.5 C: the largest distance is at 40 or 45 C
    expected = a * (82.5 ** 2 - 2.5 ** 2) / s
    assert ex.endpoint_inl_c(T, v) == pytest.approx(expected, rel=1e-9)
    assert ex.bow(T, v) == pytest.approx(-a * (82.5 ** 2 - 2.5 ** 2), rel=1e-9)


def test_box_drift_of_a_known_curve():
    # VREF5 = 1.35 V with a 10 mV parabola: (max - min) / (V(25) x 165) in ppm/C
    v = 1.35 + 10e-3 * (1 - ((T - 42.5) / 82.5) ** 2)
    v25 = 1.35 + 10e-3 * (1 - ((25 - 42.5) / 82.5) ** 2)
    expected = (v.max() - v.min()) / (v25 * 165) * 1e6
    assert ex.box_drift_ppm(T, v) == pytest.approx(expected, rel=1e-12)
    assert 40 < expected < 50


def test_temp_read_back_inverts_the_transfer():
    v = 0.25 + 0.0067 * (T + 40) + 1e-6 * (T - 42.5) ** 2
    for t in (-40.0, -12.5, 25.0, 77.7, 125.0):
        vt = float(np.interp(t, T, v))
        assert ex.temp_from_v(T, v, vt) == pytest.approx(t, abs=1e-9)


def test_ideal_code():
    assert ex.ideal_code(0.0) == 0
    assert ex.ideal_code(1.6 / 256 * 100 + 1e-9) == 100
    assert ex.ideal_code(1.6 / 256 * 100 - 1e-9) == 99
    assert ex.ideal_code(5.0) == 255


def test_trim_from_edge_known_answer():
    # a part 10 mV above nominal, steps of 3.35 mV: nominal VTEMP(25 C) 0.675 V
    step, vn, off = 3.35e-3, 0.675, 10e-3
    lsb = 1.6 / 256
    edge = round(vn / lsb)
    k_nom = 32 + (edge * lsb - vn) / step
    codes = {k: ex.ideal_code(vn + off + (k - 32) * step) for k in range(64)}
    trim = ex.trim_from_edge(codes, edge, k_nom)
    after = vn + off + (trim - 32) * step
    assert abs(after - vn) <= step  # within a step of nominal, i.e. 0.5 C
    assert trim == 32 - round(off / step) or abs(trim - (32 - off / step)) <= 1


def test_trim_edge_outside_range_fails():
    codes = {k: 200 for k in range(64)}
    with pytest.raises(ex.ResultsError, match="beyond the trim's reach"):
        ex.trim_from_edge(codes, 108, 32.0)


# ---- endpoints given in both orders
def test_endpoints_in_both_orders(tmp_path):
    v = 0.2 + 0.007 * (T + 40) + 3e-7 * (T - 42.5) ** 2
    fwd = (ex.endpoint_slope(T, v), ex.endpoint_inl_c(T, v), ex.box_drift_ppm(T, v))
    rev = (ex.endpoint_slope(T[::-1], v[::-1]), ex.endpoint_inl_c(T[::-1], v[::-1]),
           ex.box_drift_ppm(T[::-1], v[::-1]))
    assert fwd == pytest.approx(rev, rel=1e-12)
    # and a sweep that runs 125 -> -40 in a results file
    text = "temp-sweep v(vtemp)\n" + "".join(f"{t:g} {x:.9e}\n" for t, x in zip(T[::-1], v[::-1]))
    tb = ex.read_table(write_table(tmp_path, text))
    assert ex.endpoint_slope(tb["temp-sweep"], tb["v(vtemp)"]) == pytest.approx(fwd[0], rel=1e-9)


# ---- truncated results files must fail with a clear error
def _good_text():
    return "temp-sweep v(vtemp) v(vref5)\n" + "".join(
        f"{t:g} {0.2 + 0.007 * (t + 40):.9e} {1.33:.9e}\n" for t in T)


def test_good_file_reads(tmp_path):
    tb = ex.read_table(write_table(tmp_path, _good_text()), columns=["v(vtemp)"])
    assert len(tb["temp-sweep"]) == len(T)


def test_truncated_mid_line_fails(tmp_path):
    text = _good_text()
    cut = text[: text.rfind("\n", 0, len(text) - 1) + 12]   # the last line cut short
    with pytest.raises(ex.ResultsError, match="truncated|not all numbers"):
        ex.read_table(write_table(tmp_path, cut))


def test_truncated_sweep_fails(tmp_path):
    lines = _good_text().splitlines()
    text = "\n".join(lines[:20]) + "\n"          # stops at 55 C
    tb = ex.read_table(write_table(tmp_path, text))
    with pytest.raises(ex.ResultsError, match="truncated"):
        ex.endpoint_slope(tb["temp-sweep"], tb["v(vtemp)"])


def test_header_only_fails(tmp_path):
    with pytest.raises(ex.ResultsError, match="truncated"):
        ex.read_table(write_table(tmp_path, "temp-sweep v(vtemp)\n"))


def test_empty_and_missing_files_fail(tmp_path):
    with pytest.raises(ex.ResultsError, match="empty"):
        ex.read_table(write_table(tmp_path, ""))
    with pytest.raises(ex.ResultsError, match="can't read"):
        ex.read_table(str(tmp_path / "nothere.txt"))


def test_missing_column_fails(tmp_path):
    with pytest.raises(ex.ResultsError, match="no column"):
        ex.read_table(write_table(tmp_path, _good_text()), columns=["v(vsense)"])


def test_coarse_sweep_fails():
    t = np.arange(-40.0, 125.1, 15.0)
    with pytest.raises(ex.ResultsError, match="wider than"):
        ex.endpoint_inl_c(t, 0.007 * t)


def test_truncated_nominal_transfer_fails(tmp_path):
    p = tmp_path / "nominal.csv"
    p.write_text("# trim_step_v = 3.35e-3\ntemp_c,vtemp_v\n-40,0.25\n-35,0.28\n")
    with pytest.raises(ex.ResultsError, match="truncated"):
        nominal.read(str(p))


def test_committed_nominal_transfer_reads():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    t, v, step = nominal.read(os.path.join(root, "data", "nominal-transfer.csv"))
    assert len(t) == 34 and t[0] == -40 and t[-1] == 125
    assert np.all(np.diff(v) > 0)
    assert 2e-3 < step < 5e-3
    assert math.isfinite(ex.endpoint_slope(t, v))
