import json
import math
import re
import subprocess

import pytest

from sagtic import logic, model

import importlib.util

spec = importlib.util.spec_from_file_location("make_table", logic.RTL / "make_table.py")
make_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_table)


@pytest.fixture
def fit():
    return json.loads(logic.FIT.read_text())


def stepped_fit(fit, rates, slope=1e9):
    """A ring whose band b runs at rates[b] x N x fref at vpre mid, nearly flat in vctrl."""
    changed = json.loads(json.dumps(fit))
    changed["vpre"]["mid"] = logic.CENTRE_V
    changed["ring"] = {str(band): [rate * 12 * fit["fref"], slope, 0.0] for band, rate in enumerate(rates)}
    return changed


def linear_band(fit, vctrl, icode, factor=1.0):
    """Band 4 at 7.5 GHz/V locking at vctrl for N = 12, with icode set to factor x the current that the target asks for."""
    changed = json.loads(json.dumps(fit))
    changed["ring"]["4"] = [12 * fit["fref"] - 7.5e9 * (vctrl - logic.CENTRE_V), 7.5e9, 0.0]
    current = factor * logic.GAIN_PRODUCT * 12 * fit["fref"] / 7.5e9
    changed["pump"]["up"][icode] = changed["pump"]["down"][icode] = current
    return changed


# parameter file

def test_params_hold_every_block(fit, tmp_path):
    path = tmp_path / "params.txt"
    logic.write_params(fit, path)
    lines = dict(line.split() for line in path.read_text().strip().split("\n"))
    assert float(lines["ring_b3_c1"]) == pytest.approx(fit["ring"]["3"][1])
    assert float(lines["pump_down_31"]) == pytest.approx(fit["pump"]["down"][31])
    assert float(lines["regulator_pole_hz"]) == pytest.approx(fit["regulator"]["pole_hz"])
    assert len(lines) == 5 + 3 + 24 + 2 + 64 + 3 + 3 + 3 + 1 + 2


@pytest.mark.parametrize("damage", [
    lambda fit: fit["filter"].pop("c1"),
    lambda fit: fit.pop("settle"),
    lambda fit: fit["ring"].pop("7"),
    lambda fit: fit["ring"]["2"].pop(),
    lambda fit: fit["pump"]["up"].pop(),
    lambda fit: fit["pfd"].update(wide_s="150p"),
    lambda fit: fit["regulator"].update(gain=float("nan")),
    lambda fit: fit["regulator"].pop("vctrl_max_v"),
    lambda fit: fit["filter"].update(r1=-2500.0),
    lambda fit: fit["vpre"].update(low=0.45),
])
def test_params_refuse_a_damaged_fit(fit, tmp_path, damage):
    damage(fit)
    with pytest.raises(logic.LogicError):
        logic.write_params(fit, tmp_path / "params.txt")
    assert not (tmp_path / "params.txt").exists()


def test_unreadable_fit_file(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text("{\"vdd\": 0.7,")
    with pytest.raises(logic.LogicError):
        logic.read_fit(path)
    with pytest.raises(logic.LogicError):
        logic.read_fit(tmp_path / "missing.json")


# pump code

def test_pump_code_of_a_straight_ring():
    # slope 3.5 /V asks for 47.14 uA, 37.71 units less 16, code 22; 5 /V asks for 33.0 uA, 26.4 units, code 10;
    # 2.5 /V asks for 66.0 uA, past the top code
    assert logic.pump_code(128 * (1 - 3.5 * 0.07), 64, 128 * (1 + 3.5 * 0.07)) == 22
    assert logic.pump_code(128 * (1 - 5.0 * 0.07), 64, 128 * (1 + 5.0 * 0.07)) == 10
    assert logic.pump_code(128 * (1 - 2.5 * 0.07), 64, 128 * (1 + 2.5 * 0.07)) == 31


def test_pump_code_follows_the_slope_at_the_lock_point():
    # r(x) = a + b x + c x^2 locks at x = (1 - a) / b to first order, where the slope is b + 2 c x
    a, b, c = 0.95, 4.0, -8.0
    rate = lambda x: a + b * x + c * x * x
    slope = b + 2 * c * (1 - a) / b
    expected = round(logic.GAIN_PRODUCT / slope / logic.UNIT_A - logic.CODE_OFFSET)
    assert logic.pump_code(128 * rate(-0.07), 64 * rate(0), 128 * rate(0.07)) == expected
    assert expected != round(logic.GAIN_PRODUCT / b / logic.UNIT_A - logic.CODE_OFFSET)


def test_pump_code_refuses_bad_counts():
    assert logic.pump_code(150, 64, 105) is None
    assert logic.pump_code(0, 64, 150) is None
    assert logic.pump_code(105, 0, 150) is None
    assert logic.pump_code(100, 64, 100) is None


def test_pump_code_clamps():
    assert logic.pump_code(127, 64, 129) == 31
    assert logic.pump_code(20, 64, 236) == 0



# pump code against the combinational form it replaced

@pytest.fixture(scope="module")
def code_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pump_code")
    subprocess.run([logic.tool("iverilog"), "-g2012", "-o", "pump_code.vvp", "-s", "sagtic_pump_code_bench",
                    str(logic.PACKAGE), str(logic.RTL / "sagtic_pump_code.sv"), str(logic.CODE_BENCH)],
                   cwd=folder, check=True, capture_output=True)
    return folder


def run_code_bench(folder, *arguments):
    done = subprocess.run([logic.tool("vvp"), "-n", "pump_code.vvp", *arguments], cwd=folder, capture_output=True,
                          text=True, check=True)
    return {name: int(value) for name, value in re.findall(r"(?m)^(vectors|failures) = (\d+)$", done.stdout)}


def test_sequential_pump_code_matches_the_reference(code_bench):
    # 53 directed cases and 64 grid corners come ahead of the random ones
    assert run_code_bench(code_bench, "+random=2000") == {"vectors": 2117, "failures": 0}


def test_code_bench_reports_a_wrong_expectation(code_bench, tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text("100 60 150 1 26\n100 60 150 1 25\n150 64 105 0 0\n150 64 105 1 0\n")
    assert run_code_bench(code_bench, f"+vectors={path}") == {"vectors": 4, "failures": 2}


# band search

def test_band_search_of_the_typical_fit(fit):
    assert {band for band, _ in logic.band_search(fit, 12)} == {2}
    assert {band for band, _ in logic.band_search(fit, 10)} == {3}
    assert {band for band, _ in logic.band_search(fit, 14)} == {1}


@pytest.mark.parametrize("rates, band", [
    ([1.4, 1.3, 1.2, 66.5 / 64, 61.5 / 64, 0.9, 0.8, 0.7], 3),
    ([1.4, 1.3, 1.2, 67.5 / 64, 62.5 / 64, 0.9, 0.8, 0.7], 4),
])
def test_band_search_keeps_the_count_nearer_64(fit, rates, band):
    assert {found for found, _ in logic.band_search(stepped_fit(fit, rates), 12)} == {band}


def test_band_search_keeps_a_band_that_a_coarse_step_reads_either_way(fit):
    # band 4 counts 15 or 16 of 16 and 63 of 64. Read fast, it is paired with band 5 (56), and read slow, the search
    # ends on band 3 (71) and band 4 wins that pair, so both routes keep band 4
    stepped = stepped_fit(fit, [1.4, 1.3, 1.2, 1.12, 0.9975, 0.88, 0.8, 0.7])
    assert logic.count_range(stepped, 4, "mid", 16, 12, logic.settle_errors(stepped)["coarse"]) == (15, 16)
    outcomes = logic.search_outcomes(stepped, 12)
    assert {band for band, _, _ in outcomes} == {4}
    assert {faster[0] if faster else None for _, _, faster in outcomes} == {None, 3}


def test_band_search_at_both_ends(fit):
    assert {band for band, _ in logic.band_search(stepped_fit(fit, [0.6 - 0.05 * band for band in range(8)]), 12)} == {0}
    assert {band for band, _ in logic.band_search(stepped_fit(fit, [1.5] * 8), 12)} == {7}


# the top of the ladder

NEAR_BAND_4 = [1.4, 1.3, 1.2, 67.5 / 64, 62.5 / 64, 0.9, 0.8, 0.7]


def test_expected_of_the_typical_fit(fit):
    assert {divide: sorted(logic.expected(fit, divide), key=str) for divide in (10, 12, 14)} == {10: [3], 12: [2], 14: [1]}


@pytest.mark.parametrize("slope, band", [(0.5e9, 3), (3e9, 4)])
def test_a_band_above_the_ladder_gives_way_to_its_faster_neighbour(fit, slope, band):
    # the search keeps band 4 (62 against 67). Over the 70 mV to vpre high it gains 1.2% at 0.5 GHz/V and counts
    # 126, so band 3 serves, or 7% at 3 GHz/V and counts 134, so band 4 is kept. Band 3 runs at 4 GHz/V, so that it
    # counts 123 at vpre low
    stepped = stepped_fit(fit, NEAR_BAND_4, slope)
    stepped["ring"]["3"][1] = 4e9
    assert {(found, faster[0]) for found, _, faster in logic.search_outcomes(stepped, 12)} == {(4, 3)}
    outcomes = logic.expected(stepped, 12)
    assert list(outcomes) == [band]
    mid, _, high, _ = outcomes[band]
    assert mid == logic.count_range(stepped, band, "mid", 64, 12, logic.settle_errors(stepped)["mid"])
    assert high[0] > 128


def test_a_faster_neighbour_under_the_ladder_is_refused(fit):
    # band 3 at 0.5 GHz/V counts over 128 at vpre high and at vpre low, so the hand-over ends in the failure flag
    stepped = stepped_fit(fit, NEAR_BAND_4, 0.5e9)
    assert logic.expected(stepped, 12) == {None: {3}}
    assert list(logic.expected(stepped, 12, gain=False)) == [3]


def test_a_refused_final_code_gives_way_to_a_neighbour_counted_afresh(fit):
    # band 4 counts 16 of 16 on the coarse step and 64 of 64, so the search ends on it without counting band 3 over
    # 64 cycles. Flat, it counts 128 at vpre high, and band 3 is counted at high and then at mid from above. At
    # 5 GHz/V band 3 counts 126 at vpre low
    stepped = stepped_fit(fit, [1.4, 1.3, 1.2, 1.1, 1.003, 0.9, 0.8, 0.7], 5e9)
    stepped["ring"]["4"][1] = 0.0
    assert {(band, faster) for band, _, faster in logic.search_outcomes(stepped, 12)} == {(4, None)}
    outcomes = logic.expected(stepped, 12)
    assert list(outcomes) == [3]
    mid, _, high, _ = outcomes[3]
    assert mid == logic.count_range(stepped, 3, "mid", 64, 12, logic.settle_errors(stepped)["recount"])
    assert high[0] > 128
    assert model.calibration_band(stepped, 12) == 3


def test_a_band_above_the_ladder_with_no_neighbour_is_refused(fit):
    assert logic.expected(stepped_fit(fit, [0.6 - 0.05 * band for band in range(8)]), 12) == {None: {0}}


def test_a_band_under_the_ladder_is_refused_on_the_gain_path_alone(fit):
    fast = stepped_fit(fit, [1.5] * 8)
    assert logic.expected(fast, 12) == {None: {7}}
    assert list(logic.expected(fast, 12, gain=False)) == [7]


@pytest.mark.parametrize("rate, low, kept, refused", [(1.028, (128, 128), True, False), (1.0305, (128, 129), True, True),
                                                     (1.033, (129, 129), False, True)])
def test_the_low_count_range_decides_the_refusal(fit, rate, low, kept, refused):
    # band 7 alone reaches the target at 1 GHz/V. A low count range that spans 128 and 129, from the settle error and
    # the 1/N of ring phase, lets calibration keep the band or refuse it
    stepped = stepped_fit(fit, [1.6] * 7 + [rate])
    assert logic.count_range(stepped, 7, "low", 128, 12, logic.settle_errors(stepped)["low"]) == low
    outcomes = logic.expected(stepped, 12)
    assert (7 in outcomes) == kept and (None in outcomes) == refused
    if kept:
        assert outcomes[7][1] == (128, 128)


def test_settle_errors_follow_the_order_of_the_counts(fit):
    # tau 100 ns: the high count follows the 70.22 mV step from mid after 64 cycles, the low count the 140.22 mV
    # step from high after 80 cycles, each averaged over 128 cycles
    fit["settle"]["preset_s"] = 100e-9 * math.log(100)
    errors = logic.settle_errors(fit)
    assert errors["high"] == pytest.approx(-1.0602e-3, rel=1e-3)
    assert errors["low"] == pytest.approx(1.1163e-3, rel=1e-3)
    # a mid count after the high level follows the same step from above over half the gate
    assert errors["recount"] == pytest.approx(2.1203e-3, rel=1e-3)


def test_loop_gain_error_inside_the_ladder(fit):
    assert logic.loop_gain_error(linear_band(fit, 0.40, 12), 4, 12, 12) == pytest.approx(0.0, abs=1e-9)
    assert logic.loop_gain_error(linear_band(fit, 0.40, 12, 2.0), 4, 12, 12) == pytest.approx(1.0)
    assert logic.loop_gain_error(linear_band(fit, 0.32, 12, 0.5), 4, 12, 12) == pytest.approx(-0.5)


@pytest.mark.parametrize("vctrl", [0.45, 0.29])
def test_loop_gain_error_refuses_an_extrapolation(fit, vctrl):
    # vpre low and high are 0.3013 and 0.4416 V
    with pytest.raises(logic.LogicError, match="extrapolation"):
        logic.loop_gain_error(linear_band(fit, vctrl, 12), 4, 12, 12)


def test_lock_point_matches_the_model(fit):
    assert logic.lock_point(fit, 2, 12) == pytest.approx(model.lock_vctrl(fit, 2, 12), abs=1e-9)
    assert logic.lock_point(fit, 2, 12) == pytest.approx(0.3704, abs=1e-4)
    with pytest.raises(logic.LogicError, match="never reaches"):
        logic.lock_point(logic.scaled_ring(fit, 0.1), 0, 12)


def test_highest_kept_lock_point(fit):
    # vpre high (0.4416 V) under the fitted 0.5815 V ceiling, and 0.4458 V less 20 mV under vpre high
    assert logic.highest_kept(fit) == pytest.approx(0.44155)
    fit["regulator"]["vctrl_max_v"] = 0.445836
    assert logic.highest_kept(fit) == pytest.approx(0.425836)


def test_ceiling_cases_follow_the_fit(fit):
    found = {case.name: case for case in logic.cases(fit)}
    assert logic.lock_point(found["ceiling"].fit, 0, 12) == pytest.approx(0.581483, abs=1e-9)
    assert logic.lock_point(found["margin"].fit, 0, 12) == pytest.approx(0.43655, abs=1e-9)
    assert logic.expected(found["ceiling"].fit, 12) == {None: {0}}
    kept = logic.expected(found["margin"].fit, 12)
    assert list(kept) == [0] and kept[0][2][0] > 128
    assert list(logic.expected(found["neighbour"].fit, 12)) == [3]
    assert {band for band, _, _ in logic.search_outcomes(found["neighbour"].fit, 12)} == {4}
    assert logic.search_outcomes(found["flat"].fit, 12) == {(4, (64, 64), None)}
    assert list(logic.expected(found["flat"].fit, 12)) == [3]

    fit["regulator"]["vctrl_max_v"] = 0.43
    found = {case.name: case for case in logic.cases(fit)}
    assert logic.lock_point(found["ceiling"].fit, 0, 12) == pytest.approx(0.43, abs=1e-9)
    assert logic.lock_point(found["margin"].fit, 0, 12) == pytest.approx(0.405, abs=1e-9)


def test_steep_case_asks_for_a_code_near_the_bottom_of_the_range(fit):
    steep = {case.name: case for case in logic.cases(fit)}["steep"].fit
    band = model.band_choice(fit, 12)
    assert model.band_choice(steep, 12) == band
    assert logic.lock_point(steep, band, 12) == pytest.approx(logic.lock_point(fit, band, 12), abs=1e-9)
    kept = logic.expected(steep, 12)
    assert list(kept) == [band] and kept[band][3] == {logic.LOW_CASE_CODE}
    current = (steep["pump"]["up"][2] + steep["pump"]["down"][2]) / 2
    assert abs(logic.loop_gain_error(steep, band, 2, 12)) < 0.10 and current < steep["pump"]["up"][8]


def test_count_range_of_a_known_rate(fit):
    flat = stepped_fit(fit, [1.25] * 8)
    low, high = logic.count_range(flat, 2, "mid", 128, 12)
    assert low <= 160 <= high + 1 and high - low <= 1


def test_sequencer_timing_is_read_from_the_source():
    timing = logic.sequencer_timing()
    assert timing["SEARCH_GATE"] == 64 and timing["GAIN_GATE"] == 128
    assert timing["COARSE_GATE"] == model.COARSE_CYCLES == 16


def test_committed_table_matches_its_generator(fit):
    assert make_table.package(fit, "tests/cases/fit_tt.json") == logic.PACKAGE.read_text()


# lock time

def decaying(start_ps, count=1000, offset_ps=-1.0):
    times = [index * 4e-9 for index in range(count)]
    errors = [(offset_ps + start_ps * math.exp(-time / 200e-9)) * 1e-12 for time in times]
    return times, errors


@pytest.mark.parametrize("start_ps", [200.0, -200.0])
def test_lock_time_of_a_decay(start_ps):
    # 200 ps decaying with 200 ns leaves 5 ps at 737.8 ns, so the first sample inside is at 740 ns
    assert logic.lock_time(*decaying(start_ps)) == pytest.approx(740e-9)
    assert logic.lock_time(*decaying(start_ps), tolerance=2.5e-12) == pytest.approx(880e-9)


def test_lock_time_needs_a_settled_end():
    times, errors = decaying(200.0)
    ringing = errors[:-100] + [error + 20e-12 * (-1) ** index for index, error in enumerate(errors[-100:])]
    with pytest.raises(logic.LogicError):
        logic.lock_time(times, ringing)
    with pytest.raises(logic.LogicError):
        logic.lock_time(times[:100], errors[:100])
    with pytest.raises(logic.LogicError):
        logic.lock_time(times, errors[:-1])


def test_trace_reader(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("1.0e-9 2.0e-12\n2.0e-9 -1.5e-12\n")
    assert logic.read_trace(path) == ([1e-9, 2e-9], [2e-12, -1.5e-12])
    path.write_text("1.0e-9 2.0e-12\n2.0e-9\n")
    with pytest.raises(logic.LogicError):
        logic.read_trace(path)
    with pytest.raises(logic.LogicError):
        logic.read_trace(tmp_path / "missing.txt")


def test_floor_case_follows_the_fit(fit):
    floor = {case.name: case for case in logic.cases(fit)}["floor"].fit
    assert logic.lock_point(floor, 7, 12) == pytest.approx(fit["vpre"]["low"] - 0.01, abs=1e-9)
    assert logic.expected(floor, 12) == {None: {7}}
    with pytest.raises(model.CalibrationError, match="band 7 counts 140 of 128 at vpre low"):
        model.calibration_band(floor, 12)


def test_fast_case_follows_the_fit(fit):
    fast = logic.fast_ring(fit)
    target = 12 * fit["fref"]
    assert logic.ring_hz(fast, 7, fit["vpre"]["low"]) == pytest.approx(1.5 * target)
    assert all(logic.ring_hz(fast, band, fit["vpre"]["low"]) > target for band in range(8))
    doubled = logic.scaled_ring(fit, 2.0)
    assert logic.ring_hz(logic.fast_ring(doubled), 7, fit["vpre"]["low"]) == pytest.approx(1.5 * target)
