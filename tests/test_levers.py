import json
from pathlib import Path

import numpy as np
import pytest

from sagtic import bench, levers, model

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def fit():
    return json.loads((CASES / "model_fit.json").read_text())


def sources(**levels):
    frequency = np.logspace(4, np.log10(125e6), 83)
    found = {"freq_hz": frequency.tolist()}
    for name in ("pump_a2_hz", "r1_v2_hz", "regulator_v2_hz", "bias_a2_hz", "divider_pfd_s2_hz", "qbuffer_s2_hz"):
        found[name] = [levels.get(name, 0.0)] * frequency.size
    found["ring_dbc_hz"] = (-90 - 20 * np.log10(frequency / 1e6)).tolist()
    return found


def lock(fit):
    divide = 12
    return divide, model.calibration_band(fit, divide)


def test_filter_lever_scales_r1_and_pump(fit):
    key = lock(fit)
    measured = {key: sources(r1_v2_hz=4 * 1.38e-23 * 300 * 2500, pump_a2_hz=1e-22)}
    base = levers.worst(fit, measured)
    halved = levers.worst(fit, measured, filter_scale=2.0)
    # the r1 term falls as the root of R1 at the same Icp x R1, and the pump's as well
    assert halved["sources"]["r1"] == pytest.approx(base["sources"]["r1"] / np.sqrt(2), rel=0.02)
    assert halved["sources"]["pump"] == pytest.approx(base["sources"]["pump"] / np.sqrt(2), rel=0.02)
    assert halved["sources"]["r1"] != pytest.approx(base["sources"]["r1"] / 2, rel=0.05)


def test_regulator_and_ring_levers(fit):
    key = lock(fit)
    measured = {key: sources(regulator_v2_hz=1e-16)}
    base = levers.worst(fit, measured)
    quiet = levers.worst(fit, measured, regulator_scale=0.5)
    assert quiet["sources"]["regulator"] == pytest.approx(base["sources"]["regulator"] / 2, rel=1e-6)
    doubled = levers.worst(fit, measured, ring_power=2.0)
    assert doubled["sources"]["ring"] == pytest.approx(base["sources"]["ring"] / np.sqrt(2), rel=1e-6)
    assert doubled["sources"]["regulator"] == pytest.approx(base["sources"]["regulator"], rel=1e-9)


def test_worst_takes_the_larger_lock_point_in_either_order(fit):
    divide, band = lock(fit)
    quiet, loud = sources(r1_v2_hz=1e-18), sources(r1_v2_hz=1e-16)
    other = (10, model.calibration_band(fit, 10))
    first = levers.worst(fit, {(divide, band): quiet, other: loud})
    second = levers.worst(fit, {other: loud, (divide, band): quiet})
    assert first["rj_ps"] == pytest.approx(second["rj_ps"])
    assert (first["divide"], first["band"]) == other


def test_codes_come_from_the_built_fit(fit):
    divide, band = lock(fit)
    result = levers.worst(fit, {(divide, band): sources(r1_v2_hz=1e-17)}, filter_scale=4.0)
    assert result["icode"] in bench.band_codes(model, fit, divide, band)


def test_bad_factors_and_inputs_fail(fit, tmp_path):
    key = lock(fit)
    with pytest.raises(levers.LeverError):
        levers.worst(fit, {key: sources()}, filter_scale=0.0)
    with pytest.raises(levers.LeverError):
        levers.worst(fit, {})
    with pytest.raises(levers.LeverError):
        levers.scaled(fit, {"freq_hz": [1.0]})
    with pytest.raises(levers.LeverError):
        levers.read_run(tmp_path)
    (tmp_path / "fit.json").write_text(json.dumps(fit))
    (tmp_path / "noise.json").write_text(json.dumps({"n12-b4": sources()}))
    with pytest.raises(levers.LeverError):
        levers.read_run(tmp_path)
    (tmp_path / "noise.json").write_text("{not json")
    with pytest.raises(levers.LeverError):
        levers.read_run(tmp_path)


def test_main_prints_every_lever(fit, tmp_path, capsys):
    divide, band = lock(fit)
    (tmp_path / "fit.json").write_text(json.dumps(fit))
    (tmp_path / "noise.json").write_text(json.dumps({f"n{divide}_b{band}": sources(r1_v2_hz=1e-17)}))
    assert levers.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for name, _ in levers.LEVERS:
        assert f"| {name} |" in printed
    assert levers.main([str(tmp_path / "missing")]) == 1
