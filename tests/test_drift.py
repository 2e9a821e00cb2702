import copy
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from sagtic import drift, model
from sagtic import fit as fitting

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


@pytest.fixture
def fit():
    return json.loads((CASES / "model_fit.json").read_text())


def test_no_drift_gives_the_model_cases(fit):
    found = drift.drifted(fit, fit, 12)
    expected = [case for case in model.dynamics(fit, (12,))["cases"]]
    assert [case["icode"] for case in found] == [case["icode"] for case in expected]
    for case, reference in zip(found, expected):
        assert case["bw_mhz"] == pytest.approx(reference["bw_mhz"])
        assert case["peaking_db"] == pytest.approx(reference["peaking_db"])


def test_a_steeper_ring_widens_the_loop(fit):
    steeper = copy.deepcopy(fit)
    vctrl = model.lock_vctrl(fit, model.calibration_band(fit, 12), 12)
    x = vctrl - model.CENTRE_V
    for name, (c0, c1, c2) in fit["ring"].items():
        level = c0 + c1 * x + c2 * x * x
        steeper["ring"][name] = [level - 1.6 * (c1 * x + c2 * x * x), 1.6 * c1, 1.6 * c2]
    calm, drifted = drift.drifted(fit, fit, 12), drift.drifted(fit, steeper, 12)
    assert min(case["bw_mhz"] for case in drifted) > 1.2 * max(case["bw_mhz"] for case in calm)


def test_a_band_that_cannot_reach_the_target_is_a_lost_lock(fit):
    slower = copy.deepcopy(fit)
    slower["ring"] = {name: [term * 0.5 for term in terms] for name, terms in fit["ring"].items()}
    found = drift.drifted(fit, slower, 12)
    assert found and all("failure" in case for case in found)


def ring_runs(fit, bands_full):
    """Runs as the ring deck gives them, from the fit's own curves: every band at vpre mid and bands_full at all
    three levels."""
    points = {}
    for band in range(model.BANDS):
        for level in ("low", "mid", "high"):
            if level == "mid" or band in bands_full:
                vctrl = fit["vpre"][level]
                points[band, level] = {"vctrl_v": vctrl, "ring_hz": float(model.ring_frequency(fit, band, vctrl))}
    return points


def setting_of(fit):
    return SimpleNamespace(corner=fit["corner"], vdd=fit["vdd"], temp=fit["temp"],
                           params={"rspread": fit["rspread"], "cspread": fit["cspread"]},
                           netlists=[ROOT / "cells" / "loopfilter.spice"])


def test_a_band_run_at_vpre_mid_alone_counts_there_and_nowhere_else(fit):
    partial = {"fref": fit["fref"], "ring": {}, "ring_mid_hz": {"3": 3.0e9}}
    assert model.counts(partial, 3, 12, "mid") == 64
    assert model.counts(partial, 3, 10, "mid") == 76
    for level in ("low", "high"):
        with pytest.raises(model.ModelError, match="vpre mid alone"):
            model.counts(partial, 3, 12, level)


def test_an_end_fit_searches_and_calibrates_as_the_whole_fit(fit):
    kept = {divide: model.calibration_band(fit, divide) for divide in drift.DIVIDES}
    full = {band + step for band in kept.values() for step in (-1, 0, 1) if 0 <= band + step < model.BANDS}
    extra = {key: fit[key] for key in ("pump", "regulator", "pfd", "divider")}
    partial = drift.end_fit(setting_of(fit), None, ring_runs(fit, full), extra)
    assert sorted(int(band) for band in partial["ring"]) == sorted(full)
    assert set(partial["ring_mid_hz"]) == {str(band) for band in range(model.BANDS) if band not in full}
    for divide in drift.DIVIDES:
        assert model.calibration_band(partial, divide) == kept[divide]
        assert model.calibration_codes(partial, divide) == model.calibration_codes(fit, divide)


def test_drift_cases_take_each_end_at_the_other(fit):
    steeper = copy.deepcopy(fit)
    steeper["temp"] = -40
    for name, (c0, c1, c2) in fit["ring"].items():
        steeper["ring"][name] = [c0, 1.3 * c1, 1.3 * c2]
    hot = copy.deepcopy(fit) | {"temp": 125}
    cases = drift.drift_cases({-40.0: steeper, 125.0: hot}, (12,))
    cold_run = [case for case in cases if case["run_c"] == -40.0]
    hot_run = [case for case in cases if case["run_c"] == 125.0]
    assert cold_run and hot_run
    assert all(case["calibrated_c"] == 125.0 for case in cold_run)
    assert min(case["bw_mhz"] for case in cold_run) > max(case["bw_mhz"] for case in hot_run)
    swapped = drift.drift_cases({-40.0: hot, 125.0: steeper}, (12,))
    assert max(case["bw_mhz"] for case in swapped if case["run_c"] == 125.0) == pytest.approx(
        max(case["bw_mhz"] for case in cold_run))


def test_a_setting_moves_to_another_temperature():
    setting = SimpleNamespace(header=".include models\n.temp 25\n.param vdd=0.7\n", temp=25.0, folder=Path("/tmp/run"))
    cold = drift.at_temperature(setting, -40.0)
    assert ".temp -40\n" in cold.header and ".temp 25" not in cold.header
    assert cold.temp == -40.0 and cold.folder == Path("/tmp/run/temp_-40")
    assert setting.temp == 25.0
    for header in (".param vdd=0.7\n", ".temp 25\n.temp 125\n"):
        with pytest.raises(fitting.FitError, match=".temp lines"):
            drift.at_temperature(SimpleNamespace(header=header, temp=25.0, folder=Path("/tmp/run")), -40.0)
