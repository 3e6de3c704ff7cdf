# ============================================================================
# test_model.py: the model's parameter file and fits
# ============================================================================
import math

import numpy as np
import pytest

from siatherm import model

# ---- a complete set of parameters ----
VALUES = {
    "vtemp_25":           0.65,
    "slope":              6.93e-3,
    "curvature":          1.1e-6,
    "trim_step":          3.5e-3,
    "trim_drift":         1.5e-5,
    "rsel_step":          0.012,
    "supply_coefficient": -1.2e-4,
    "array_gain":         0.93,
    "top_pedestal":       -3.7e-5,
    "comparator_offset":  2.4e-5,
    "comparator_offset_slope": -1e-3,
}
VALUES.update({f"weight_{i}": (1 << i) / 256 for i in range(8)})


def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model.write_params(path, VALUES, ["test"])
    back = model.read_params(path)
    assert back.keys() == VALUES.keys()
    for name, value in VALUES.items():
        assert back[name] == pytest.approx(value, rel=1e-9)


def test_params_truncated_fails(tmp_path):
    path = tmp_path / "params.txt"
    model.write_params(path, VALUES, ["test"])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(model.ModelError, match="truncated"):
        model.read_params(path)


def test_params_wrong_unit_fails(tmp_path):
    path = tmp_path / "params.txt"
    model.write_params(path, VALUES, ["test"])
    path.write_text(path.read_text().replace(" V/C  ", " mV/C "))
    with pytest.raises(model.ModelError, match="unit"):
        model.read_params(path)


def test_params_not_finite_refused(tmp_path):
    with pytest.raises(model.ModelError, match="not finite"):
        model.write_params(tmp_path / "params.txt", dict(VALUES, slope=math.nan), ["test"])


def test_fit_transfer_parabola():
    t = np.arange(-40, 126, 27.5)
    v = 0.65 + 6.9e-3 * (t - 25) + 1.1e-6 * (t - 25) ** 2
    v25, slope, curvature, residual = model.fit_transfer(t, v)
    assert v25 == pytest.approx(0.65, abs=1e-12)
    assert slope == pytest.approx(6.9e-3, rel=1e-9)
    assert curvature == pytest.approx(1.1e-6, rel=1e-6)
    assert residual < 1e-12


def test_fit_trim_step_two_temperatures():
    step, drift = 3.4e-3, 2e-5
    high = [63 * step * (1 + drift * (t - 25)) for t in (-40, 125)]
    fitted_step, fitted_drift = model.fit_trim_step([-40, 125], [0.0, 0.0], high)
    assert fitted_step == pytest.approx(step, rel=1e-9)
    assert fitted_drift == pytest.approx(drift, rel=1e-6)


def test_ideal_code_clips():
    assert model.ideal_code(-0.1) == 0
    assert model.ideal_code(0.65) == 104
    assert model.ideal_code(1.7) == 255


def test_draw_parts_keeps_spread():
    rng = np.random.default_rng(1)
    samples = [dict(VALUES, vtemp_25=0.65 + d) for d in rng.normal(0, 0.01, 10)]
    parts = model.draw_parts(VALUES, samples, 4000, 7)
    spread = np.std([p["vtemp_25"] for p in parts])
    expected = np.std([s["vtemp_25"] for s in samples], ddof=1)
    assert spread == pytest.approx(expected, rel=0.05)
    assert np.mean([p["vtemp_25"] for p in parts]) == pytest.approx(0.65, abs=1e-3)
