import copy
import json
from pathlib import Path

import pytest

from sagtic import drift, model

CASES = Path(__file__).parent / "cases"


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
