import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from sagtic import model

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def fit():
    return json.loads((CASES / "model_fit.json").read_text())


def ideal(fit):
    """The made-up fit reduced to a textbook type-2 loop: C2 negligible, no regulator pole and no delay."""
    fit = copy.deepcopy(fit)
    fit["filter"]["c2"] = fit["filter"]["c1"] * 1e-7
    fit["regulator"]["pole_hz"] = 1e13
    fit["pfd"]["delay_s"] = 0.0
    fit["divider"]["delay_s"] = 0.0
    return fit


def natural(fit, divide=12, icode=11):
    """Natural frequency (rad/s) and damping of the ideal loop, from Icp Kv / (N C1) and R1 C1 wn / 2."""
    icp = (fit["pump"]["up"][icode] + fit["pump"]["down"][icode]) / 2
    kv = model.ring_gain(fit, 4, model.lock_vctrl(fit, 4, divide))
    wn = math.sqrt(icp * kv / (divide * fit["filter"]["c1"]))
    return wn, fit["filter"]["r1"] * fit["filter"]["c1"] * wn / 2


def synthetic(top_hz, step=1.17, slope=8e9):
    """Linear bands, band 0 fastest and each band slower by step, top_hz at vpre for band 0."""
    return {"fref": 250e6, "vpre": {"low": 0.30, "mid": 0.37, "high": 0.44},
            "ring": {str(band): [top_hz / step ** band, slope, 0.0] for band in range(8)}}


def scaled(fit, band, vctrl, divide=12):
    """The fit with every band scaled so that band runs at divide x fref at vctrl."""
    fit = copy.deepcopy(fit)
    factor = divide * fit["fref"] / float(model.ring_frequency(fit, band, vctrl))
    fit["ring"] = {name: [term * factor for term in terms] for name, terms in fit["ring"].items()}
    return fit


def white_noise(**levels):
    frequency = np.logspace(4, np.log10(125e6), 83)
    noise = {"freq_hz": frequency}
    for name in ("pump_a2_hz", "r1_v2_hz", "regulator_v2_hz", "bias_a2_hz", "divider_pfd_s2_hz", "qbuffer_s2_hz"):
        noise[name] = np.full(frequency.size, levels.get(name, 0.0))
    noise["ring_dbc_hz"] = np.full(frequency.size, levels.get("ring_dbc_hz", -400.0))
    return noise


# calibration arithmetic

def test_pump_code_hand_values():
    # s = 28 / 128 / 0.14 = 1.5625 /V, x = 0, Icp = 165 uA / 1.5625 = 105.6 uA, 84.48 units less 16 is past the
    # top code
    assert model.pump_current(118, 64, 146) == pytest.approx(105.6e-6, rel=1e-4)
    assert model.pump_code(118, 64, 146) == 31
    # s = 2.79018 /V, k = 15.9439 /V^2, x = 22.4 mV, sL = 3.14732 /V, Icp = 52.426 uA, 41.94 units, code 26
    # (31 without the curvature term or with its sign swapped)
    assert model.pump_current(100, 60, 150) == pytest.approx(52.4255e-6, rel=1e-4)
    assert model.pump_code(100, 60, 150) == 26


def test_pump_code_clamps_at_both_ends():
    assert model.pump_code(10, 64, 500) == 0
    assert model.pump_code(127, 64, 129) == 31


@pytest.mark.parametrize("counts", [(120, 64, 120), (146, 64, 118), (0, 64, 146), (118, 0, 146), (-5, 64, 146),
                                    (118, 64.5, 146), (118, None, 146)])
def test_pump_code_rejects_garbled_counts(counts):
    with pytest.raises(model.CalibrationError):
        model.pump_code(*counts)


def test_counts_use_64_and_128_cycles():
    fit = synthetic(3.0e9 * 1.17 ** 3)
    # band 3 runs at exactly 3.0 GHz at vpre, and 2.44 / 3.56 GHz at vpre -/+ 0.07 V
    assert model.counts(fit, 3, 12, "mid") == 64
    assert model.counts(fit, 3, 12, "low") == 104
    assert model.counts(fit, 3, 12, "high") == 151
    assert model.counts(fit, 3, 10, "mid") == 76


def test_band_choice_at_a_band_edge():
    # band 3 counts exactly 64, so the search stops at band 2 (74) and its slower neighbour wins
    assert model.band_choice(synthetic(3.0e9 * 1.17 ** 3), 12) == 3


def test_band_choice_keeps_the_nearer_count_in_both_orders():
    # band 3 counts 65 and band 4 counts 55: the final code is nearer
    assert model.band_choice(synthetic(3.06e9 * 1.17 ** 3), 12) == 3
    # band 3 counts 73 and band 4 counts 62: the slower neighbour is nearer
    assert model.band_choice(synthetic(3.45e9 * 1.17 ** 3), 12) == 4


def test_search_takes_its_first_two_steps_on_16_cycles(monkeypatch):
    # band 4 counts 16 of 16, which is too fast, and 67 of 64. Bands 4 and 6 are counted over 16 cycles, band 5 (57)
    # over 64 as the third step, and then the pair of bands 4 and 5 over 64
    fit = synthetic(3.15e9 * 1.17 ** 4)
    counted = []
    counts = model.counts

    def spy(fit, band, divide, vsel, cycles=None):
        counted.append((band, cycles or model.MID_CYCLES))
        return counts(fit, band, divide, vsel, cycles)

    monkeypatch.setattr(model, "counts", spy)
    assert model.search(fit, 12) == (4, None)
    assert counted == [(4, 16), (6, 16), (5, 64), (4, 64), (5, 64)]


def test_search_keeps_a_band_at_the_target_that_a_coarse_step_reads_fast():
    # band 4 runs 0.1% fast and counts 16 of 16 but 64 of 64. The pair of bands 4 and 5 (54) keeps it, as three full
    # steps would through the pair of bands 3 (74) and 4
    fit = synthetic(3.003e9 * 1.17 ** 4)
    assert [model.counts(fit, band, 12, "mid") for band in (3, 4, 5)] == [74, 64, 54]
    assert model.counts(fit, 4, 12, "mid", model.COARSE_CYCLES) == 16
    assert model.search(fit, 12) == (4, None)


def test_band_choice_beyond_the_bands():
    # every band too slow returns band 0, every band too fast returns band 7
    assert model.band_choice(synthetic(2.9e9), 12) == 0
    assert model.band_choice(synthetic(3.2e9 * 1.17 ** 7), 12) == 7


def test_lock_vctrl_and_gain(fit):
    assert model.lock_vctrl(fit, 4, 12) == pytest.approx(0.386, abs=1e-9)
    assert model.ring_gain(fit, 4, 0.386) == pytest.approx(9.0e9)
    with pytest.raises(model.ModelError):
        model.lock_vctrl(fit, 0, 10)


# lock points under the regulator's ceiling

def locking_at(vctrl, ceiling):
    """Linear bands of 8 GHz/V with band 3 at 3.0 GHz at vctrl, under a regulator whose ceiling is given."""
    fit = synthetic((3.0e9 - 8e9 * (vctrl - 0.37)) * 1.17 ** 3)
    fit["regulator"] = {"vctrl_max_v": ceiling}
    return fit


def test_lock_vctrl_keeps_the_margin_under_the_ceiling():
    # 20 mV under a 0.45 V ceiling leaves 0.43 V, so 0.425 V is kept and refused under a 0.44 V ceiling
    assert model.CEILING_MARGIN_V == 0.02
    assert model.lock_vctrl(locking_at(0.425, 0.45), 3, 12) == pytest.approx(0.425, abs=1e-9)
    with pytest.raises(model.ModelError, match="ceiling"):
        model.lock_vctrl(locking_at(0.425, 0.44), 3, 12)
    # 0.455 V lies under 0.46 V, the window's top, when the ceiling is high, and over 0.45 V under a 0.47 V ceiling
    assert model.lock_vctrl(locking_at(0.455, 0.50), 3, 12) == pytest.approx(0.455, abs=1e-9)
    with pytest.raises(model.ModelError, match="ceiling"):
        model.lock_vctrl(locking_at(0.455, 0.47), 3, 12)


def test_highest_lock_takes_the_lower_bound():
    assert model.highest_lock({"regulator": {"vctrl_max_v": 0.449}}) == pytest.approx(0.429)
    assert model.highest_lock({"regulator": {"vctrl_max_v": 0.55}}) == pytest.approx(0.46)


@pytest.mark.parametrize("regulator, error", [({}, "regulator.vctrl_max_v"), ({"vctrl_max_v": "0.45 V"}, "not a number"),
                                              ({"vctrl_max_v": None}, "not a number"), ({"vctrl_max_v": -0.45}, "positive")])
def test_lock_vctrl_needs_the_ceiling(regulator, error):
    fit = locking_at(0.40, 0.45)
    assert model.lock_vctrl(fit, 3, 12) == pytest.approx(0.40)
    fit["regulator"] = regulator
    with pytest.raises(model.FitError, match=error):
        model.lock_vctrl(fit, 3, 12)


def test_ring_gain_stops_at_the_ceiling(fit):
    # 10 GHz/V - 2 x 31.25 GHz/V^2 x 80 mV at 0.45 V; the made-up ceiling is 0.455 V
    assert model.ring_gain(fit, 4, 0.45) == pytest.approx(5.0e9)
    for vctrl in (0.456, np.array([0.40, 0.46])):
        with pytest.raises(model.ModelError, match="ceiling"):
            model.ring_gain(fit, 4, vctrl)
    with pytest.raises(model.ModelError, match="ceiling"):
        model.Loop(fit, 12, 4, 11, 0.46)


def test_calibration_prefers_the_faster_neighbour():
    # band 4 runs at 2.4 GHz at vpre and counts 51 against band 3's 81, so the search keeps band 4. At 8 GHz/V it
    # counts 126 at vpre high and locks above the ladder, so band 3 is counted in its place. Band 3 counts 187 there
    # but 139 at vpre low, so it locks under the ladder and no band serves; at 10 GHz/V band 4 counts 132 and is kept
    narrow = synthetic(2.4e9 * 1.6 ** 4, step=1.6, slope=8e9)
    assert model.search(narrow, 12) == (4, 3)
    assert [model.counts(narrow, band, 12, "high") for band in (3, 4)] == [187, 126]
    with pytest.raises(model.CalibrationError, match="band 3 counts 139 of 128 at vpre low"):
        model.calibration_band(narrow, 12)
    steep = synthetic(2.4e9 * 1.6 ** 4, step=1.6, slope=10e9)
    assert model.calibration_band(steep, 12) == 4


def flat_band(fit, band, hz):
    fit["ring"][str(band)] = [hz, 0.0, 0.0]
    return fit


def test_calibration_counts_the_faster_neighbour_of_a_refused_final_code():
    # band 4 held flat at 3.01 GHz counts 16 of 16 on the coarse step and 64 against band 5's 49, so the search ends
    # on it with no faster neighbour counted. It counts 128 at vpre high and band 3, at 3.2 GHz at vpre, counts 160
    fit = flat_band(synthetic(3.2e9 * 1.17 ** 3), 4, 3.01e9)
    assert model.counts(fit, 4, 12, "mid", model.COARSE_CYCLES) == 16
    assert model.search(fit, 12) == (4, None)
    assert [model.counts(fit, band, 12, "high") for band in (3, 4)] == [160, 128]
    assert model.calibration_band(fit, 12) == 3
    assert [model.counts(fit, 3, 12, vsel) for vsel in ("low", "mid", "high")] == [112, 68, 160]
    assert model.pump_code(112, 68, 160) in model.calibration_codes(fit, 12)
    # with band 3 held flat at 3.02 GHz too, it counts 128 as well and no band serves
    with pytest.raises(model.CalibrationError, match="band 3 counts 128"):
        model.calibration_band(flat_band(fit, 3, 3.02e9), 12)


def test_calibration_refuses_band_0_with_no_faster_band():
    # band 0 held flat at 3.01 GHz ends the search and counts 128 at vpre high
    fit = flat_band(synthetic(2.3e9), 0, 3.01e9)
    assert model.search(fit, 12) == (0, None)
    with pytest.raises(model.CalibrationError, match="band 0 counts 128"):
        model.calibration_band(fit, 12)


def test_calibration_refuses_a_band_with_no_neighbour():
    # every band too slow: band 0 counts 122 at vpre high from 2.3 GHz at vpre, and 147 from 2.9 GHz
    with pytest.raises(model.CalibrationError, match="band 0 counts 122"):
        model.calibration_band(synthetic(2.3e9), 12)
    assert model.calibration_band(synthetic(2.9e9), 12) == 0
    # every band too fast ends at band 7, which locks below vpre and is kept
    assert model.calibration_band(synthetic(3.2e9 * 1.17 ** 7), 12) == 7


@pytest.mark.parametrize("top_hz, low", [(3.58e9, 128), (3.59e9, 129)])
def test_calibration_refuses_a_band_under_the_ladder(top_hz, low):
    # every band too fast ends at band 7, which is kept while it counts 128 or less at vpre low
    fit = synthetic(top_hz * 1.17 ** 7)
    assert model.search(fit, 12) == (7, None)
    assert model.counts(fit, 7, 12, "low") == low
    if low <= model.SIDE_CYCLES:
        assert model.calibration_band(fit, 12) == 7
    else:
        with pytest.raises(model.CalibrationError, match="N = 12: band 7 counts 129 of 128 at vpre low, so its lock "
                                                         "point lies under the ladder"):
            model.calibration_band(fit, 12)


def test_band_search_needs_vpre_mid_alone():
    # the ring-path benches search with a mid preset only, and the check at vpre high needs its level
    fit = synthetic(3.06e9 * 1.17 ** 3)
    del fit["vpre"]["low"], fit["vpre"]["high"]
    assert model.band_choice(fit, 12) == 3
    with pytest.raises(model.FitError, match="vpre.high"):
        model.calibration_band(fit, 12)


def test_calibration_codes_of_the_made_up_fit(fit):
    assert model.band_choice(fit, 12) == 4
    counts = [model.counts(fit, 4, 12, vsel) for vsel in ("low", "mid", "high")]
    assert counts == [85, 60, 144]
    # 55.75 uA is 44.60 units of 1.25 uA, less 16
    assert model.pump_code(*counts) == 29
    assert model.calibration_codes(fit, 12) == [26, 27, 28, 29, 30, 31]


def test_calibration_codes_refuse_a_flat_band():
    # 127 and 128 counts at the two sides, so one count of error leaves no slope and the table would serve
    with pytest.raises(model.CalibrationError):
        model.calibration_codes(synthetic(3.0e9 * 1.17 ** 3, slope=1e6), 12)


# loop dynamics

@pytest.mark.parametrize("zeta", [0.3, 0.5])
def test_textbook_second_order(zeta):
    wn = 2 * np.pi * 10e6
    system = model.control.tf([wn ** 2], [1, 2 * zeta * wn, wn ** 2])
    bandwidth, peaking = model.closed_loop_figures(system)
    expected = wn * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt((1 - 2 * zeta ** 2) ** 2 + 1)) / (2 * np.pi)
    assert bandwidth == pytest.approx(expected, rel=0.01)
    assert peaking == pytest.approx(-20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2)), rel=0.01)


def test_loop_reduces_to_the_type_two_closed_form(fit):
    fit = ideal(fit)
    wn, zeta = natural(fit)
    loop = model.Loop(fit, 12, 4, 11, model.lock_vctrl(fit, 4, 12))
    bandwidth, peaking = model.closed_loop_figures(loop.tracking)
    spread = 1 + 2 * zeta ** 2
    assert bandwidth == pytest.approx(wn * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * np.pi), rel=0.01)
    peak = wn * math.sqrt((math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2))
    gain = abs((2j * zeta * wn * peak + wn ** 2) / (wn ** 2 - peak ** 2 + 2j * zeta * wn * peak))
    assert peaking == pytest.approx(20 * math.log10(gain), rel=0.01)


def test_dynamics_of_the_made_up_fit(fit):
    result = model.dynamics(fit)
    cases = result["cases"]
    assert {case["divide"] for case in cases} == {10, 12, 14}
    assert [case["icode"] for case in cases if case["divide"] == 12] == [26, 27, 28, 29, 30, 31]
    assert result["bw_min_mhz"] == min(case["bw_mhz"] for case in cases)
    assert result["peaking_db"] == max(case["peaking_db"] for case in cases)
    assert 8 < result["bw_min_mhz"] < result["bw_max_mhz"] < 15
    assert 0.5 < result["peaking_db"] < 2
    assert result["extrapolated"] == []
    assert all(case["headroom_v"] == pytest.approx(0.455 - case["vctrl_v"]) for case in cases)
    assert {round(case["vctrl_v"], 4) for case in cases if case["divide"] == 12} == {0.386}


def test_dynamics_flags_a_lock_point_under_the_ladder(fit):
    # band 7 alone reaches the target and locks at 0.299 V, 1 mV under vpre low (0.30 V), where it still counts 128
    result = model.dynamics(scaled(fit, 7, 0.299), divides=(12,))
    assert result["extrapolated"] == [12]
    assert {case["band"] for case in result["cases"]} == {7}
    assert all(case["extrapolated"] and case["vctrl_v"] == pytest.approx(0.299) for case in result["cases"])


def test_dynamics_refuses_a_lock_point_under_the_ladder(fit):
    # at 0.29 V band 7 counts 138 at vpre low
    with pytest.raises(model.CalibrationError, match="band 7 counts 138 of 128 at vpre low"):
        model.dynamics(scaled(fit, 7, 0.29), divides=(12,))


def test_dynamics_refuses_a_lock_point_on_the_ceiling(fit):
    # band 0 alone reaches 3.0 GHz, at the 0.455 V ceiling, and counts under 128 at vpre high
    with pytest.raises(model.CalibrationError, match="no band serves"):
        model.dynamics(scaled(fit, 0, 0.455), divides=(12,))


@pytest.mark.parametrize("ceiling, kept", [(0.44, False), (0.46, True)])
def test_dynamics_keeps_the_margin(fit, ceiling, kept):
    # band 0 locks at 0.425 V inside the ladder: too near a 0.44 V ceiling, 35 mV under a 0.46 V one
    fit = scaled(fit, 0, 0.425)
    fit["regulator"]["vctrl_max_v"] = ceiling
    if kept:
        result = model.dynamics(fit, divides=(12,))
        assert {case["band"] for case in result["cases"]} == {0}
        assert result["cases"][0]["headroom_v"] == pytest.approx(0.035)
    else:
        with pytest.raises(model.ModelError, match="0.4200 V"):
            model.dynamics(fit, divides=(12,))


def test_summary_picks_the_worst_in_both_orders():
    wide = {"bw_mhz": 14.0, "peaking_db": 0.8}
    narrow = {"bw_mhz": 9.0, "peaking_db": 1.6}
    for cases in ([wide, narrow], [narrow, wide]):
        assert model.summary(cases) == {"bw_min_mhz": 9.0, "bw_max_mhz": 14.0, "peaking_db": 1.6}
    with pytest.raises(model.ModelError):
        model.summary([])


# time-domain loop

def test_filter_follows_its_differential_equations(fit):
    state = model.Filter(fit, 0.37)
    state.vctrl, state.zero, state.vreg = 0.38, 0.37, 0.36
    current, span = 20e-6, 5e-9
    r1, c1, c2 = 2500, 50e-12, 1.5e-12
    pole = 2 * np.pi * 300e6

    def slope(t, y):
        vctrl, zero, vreg = y
        return [(current - (vctrl - zero) / r1) / c2, (vctrl - zero) / (r1 * c1), pole * (vctrl - vreg)]

    solved = integrate.solve_ivp(slope, (0, span), [0.38, 0.37, 0.36], method="LSODA", rtol=1e-11, atol=1e-14,
                                 dense_output=True)
    assert state.vreg_at(current, 2e-9) == pytest.approx(solved.sol(2e-9)[2], abs=1e-9)
    state.advance(current, span)
    assert [state.vctrl, state.zero, state.vreg] == pytest.approx(solved.y[:, -1], abs=1e-9)


def test_step_response_matches_the_linear_loop(fit):
    fit = copy.deepcopy(fit)
    fit["pump"]["down"] = list(fit["pump"]["up"])
    for band in fit["ring"]:
        fit["ring"][band][2] = 0.0
    vctrl = model.lock_vctrl(fit, 4, 12)
    events = model.step_response(fit, 12, 4, 11, vctrl, 1e-12, 100)
    linear = model.linear_step_response(fit, 12, 4, 11, vctrl, 1e-12, 100)
    assert events[0] == pytest.approx(-1e-12, rel=1e-6)
    assert linear[0] == pytest.approx(-1e-12)
    assert np.max(np.abs(events - linear)) < 0.02e-12
    # the response must have moved well away from the step, so the comparison means something
    assert np.max(events) > 0.05e-12 and events[5] > -0.5e-12


def test_step_response_settles_to_the_mismatch_offset(fit):
    # with up stronger, dn must run longer than up by reset x (up / down - 1), so div leads ref
    up, down = fit["pump"]["up"][11], fit["pump"]["down"][11]
    offset = fit["pfd"]["reset_s"] * (up / down - 1)
    vctrl = model.lock_vctrl(fit, 4, 12)
    assert model.step_response(fit, 12, 4, 11, vctrl, 0.0, 400)[-1] == pytest.approx(offset, rel=2e-3)
    swapped = copy.deepcopy(fit)
    swapped["pump"]["up"], swapped["pump"]["down"] = fit["pump"]["down"], fit["pump"]["up"]
    assert model.step_response(swapped, 12, 4, 11, vctrl, 0.0, 400)[-1] == pytest.approx(-offset * down / up, rel=2e-3)


def test_step_response_refuses_a_cycle_slip(fit):
    with pytest.raises(model.ModelError):
        model.step_response(fit, 12, 4, 11, 0.386, 1.5e-9, 10)


# noise and supply

def test_integrate_is_exact_for_power_laws():
    frequency = np.logspace(4, 8, 41)
    assert model.integrate(frequency, 3e-6 / frequency ** 2) == pytest.approx(3e-6 * (1e-4 - 1e-8), rel=1e-9)
    assert model.integrate(frequency, 2.0 / frequency) == pytest.approx(2.0 * math.log(1e4), rel=1e-9)
    assert model.integrate(frequency, np.full(41, 5.0)) == pytest.approx(5.0 * (1e8 - 1e4), rel=1e-12)


def test_random_jitter_of_white_qbuffer_noise(fit):
    result = model.random_jitter(fit, white_noise(qbuffer_s2_hz=1e-32), 12, 4, 11)
    expected = math.sqrt(1e-32 * (125e6 - 10e3)) * 1e12
    assert result["rj_ps"] == pytest.approx(expected, rel=1e-9)
    assert result["sources"]["qbuffer"] == pytest.approx(expected, rel=1e-9)
    assert result["sources"]["ring"] < 1e-6
    assert result["label"] == "estimate"


def test_random_jitter_of_white_ring_noise_with_the_loop_open(fit):
    # a negligible pump leaves 1 - H/N at one, so L(f) of -130 dBc/Hz integrates directly
    fit = copy.deepcopy(fit)
    fit["pump"]["up"] = fit["pump"]["down"] = [1e-15] * 32
    result = model.random_jitter(fit, white_noise(ring_dbc_hz=-130.0), 12, 4, 11)
    expected = math.sqrt(2 * 1e-13 * (125e6 - 10e3)) / (2 * np.pi * 3e9) * 1e12
    assert result["rj_ps"] == pytest.approx(expected, rel=1e-6)


def test_random_jitter_adds_sources_in_power(fit):
    result = model.random_jitter(fit, white_noise(qbuffer_s2_hz=1e-32, divider_pfd_s2_hz=1e-31, pump_a2_hz=1e-24), 12, 4, 11)
    parts = result["sources"]
    assert result["rj_ps"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts.values())), rel=1e-6)
    assert parts["divider_pfd"] > 0 and parts["pump"] > 0


def test_r1_and_regulator_noise_meet_at_vctrl(fit):
    # with C2 negligible all of the R1 noise reaches vctrl, and vctrl reaches vreg with the regulator gain
    fit = ideal(fit)
    result = model.random_jitter(fit, white_noise(r1_v2_hz=1e-17, regulator_v2_hz=1e-17), 12, 4, 11)
    assert result["sources"]["r1"] == pytest.approx(0.97 * result["sources"]["regulator"], rel=1e-4)


def test_random_jitter_rejects_a_short_or_missing_spectrum(fit):
    noise = white_noise()
    del noise["pump_a2_hz"]
    with pytest.raises(model.FitError, match="pump_a2_hz"):
        model.random_jitter(fit, noise, 12, 4, 11)
    noise = white_noise()
    noise = {name: values[:-5] for name, values in noise.items()}
    with pytest.raises(model.FitError, match="125 MHz"):
        model.random_jitter(fit, noise, 12, 4, 11)


def test_supply_jitter_against_hand_answers(fit):
    fit = ideal(fit)
    wn, zeta = natural(fit)
    s = 2j * np.pi * 10e6
    denominator = s ** 2 + 2 * zeta * wn * s + wn ** 2
    tracking = abs((2 * zeta * wn * s + wn ** 2) / denominator)
    error = abs(s ** 2 / denominator)
    kv = model.ring_gain(fit, 4, 0.386)
    # rad per amp: (1 + s R1 C1) / (s C1) x 2 pi Kv / s x (1 - H/N)
    current = abs((1 + s * 2500 * 50e-12) / (50e-12) * 2 * np.pi * kv / denominator)
    supply = {"ripple_vpp": 0.010, "freq_hz": 10e6, "ring_hz_per_v": 19.2e6, "qbuffer_s_per_v": -1e-10,
              "divider_s_per_v": 2e-10, "pfd_s_per_v": -3e-10, "pump_a_per_v": 1e-7, "bias_a_per_v": -2e-7}
    result = model.supply_jitter(fit, supply, 12, 4, 11)
    # 19.2 MHz/V x 5 mV = 96 kHz, 96 kHz / (2 pi 10 MHz) / 3 GHz = 0.509 ps amplitude
    # pump and bias act only through the reset overlap, the bias only through the up and down mismatch
    duty = fit["pfd"]["reset_s"] * fit["fref"]
    up, down = fit["pump"]["up"][11], fit["pump"]["down"][11]
    mismatch = abs(up - down) / ((up + down) / 2)
    expected = {"ring": 2 * 96e3 / (2 * np.pi * 10e6) / 3e9 * error, "qbuffer": 1e-12, "divider": 2e-12 * tracking,
                "pfd": 3e-12 * tracking, "pump": 2 * 0.5e-9 * duty * current / (2 * np.pi * 3e9),
                "bias": 2 * 1e-9 * mismatch * duty * current / (2 * np.pi * 3e9)}
    for name, value in expected.items():
        assert result["paths"][name] == pytest.approx(value * 1e12, rel=0.01), name
    assert result["dj_pp_ps"] == pytest.approx(sum(result["paths"].values()))
    assert result["paths"]["ring"] == pytest.approx(1.0186 * error, rel=1e-3)


def test_supply_jitter_needs_every_path(fit):
    supply = {"ripple_vpp": 0.010, "freq_hz": 10e6, "ring_hz_per_v": 19.2e6, "qbuffer_s_per_v": 1e-10,
              "divider_s_per_v": 2e-10, "pfd_s_per_v": 3e-10, "pump_a_per_v": 1e-7}
    with pytest.raises(model.FitError, match="bias_a_per_v"):
        model.supply_jitter(fit, supply, 12, 4, 11)


# fit checks and plot

@pytest.mark.parametrize("path, name", [(("filter", "c2"), "filter.c2"), (("ring", "4"), "ring.4"),
                                        (("regulator", "pole_hz"), "regulator.pole_hz"), (("fref",), "fref"),
                                        (("regulator", "vctrl_max_v"), "regulator.vctrl_max_v"),
                                        (("vpre", "high"), "vpre.high")])
def test_missing_key_is_named(fit, path, name):
    table = fit
    for key in path[:-1]:
        table = table[key]
    del table[path[-1]]
    with pytest.raises(model.FitError, match=name.replace(".", r"\.")):
        model.dynamics(fit)


def test_short_pump_table_is_refused(fit):
    fit["pump"]["up"] = fit["pump"]["up"][:31]
    with pytest.raises(model.FitError, match="pump.up"):
        model.dynamics(fit)


def test_plot_says_estimate(fit, tmp_path):
    result = model.random_jitter(fit, white_noise(qbuffer_s2_hz=1e-32, ring_dbc_hz=-120.0), 12, 4, 11)
    target = tmp_path / "phase_noise.png"
    model.plot_phase_noise(result["curves"], target, "sagtic at tt, N = 12")
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
