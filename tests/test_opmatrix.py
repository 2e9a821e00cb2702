import pytest

from sagtic import opmatrix
from sagtic import fit as fitting

CASES = opmatrix.ROOT / "tests" / "cases"
BIAS = [opmatrix.Point("bias_vsel00", 1, opmatrix.BIAS_VALUES)]
PUMP = [opmatrix.Point("pump_vpre", 1, ("vpre_mid_v",)), opmatrix.Point("pump_up_code0", 1, ("pump_up_a_0",)),
        opmatrix.Point("pump_down_code0", 1, ("pump_down_a_0",))]
RING = [opmatrix.Point("ring_band3", 1, ("ring_start_vctrl_v", "ring_end_vctrl_v", "ring_a"))]


def read(name):
    return (CASES / name).read_text()


# log reader

def test_a_good_log_passes():
    assert opmatrix.judge(read("opmatrix_good.txt"), BIAS) == {"bias_vsel00": None}


def test_a_good_log_counts_its_stepped_solve():
    assert opmatrix.stepped(read("opmatrix_good.txt")) == 1


def test_a_failed_operating_point_fails_its_own_point_alone():
    found = opmatrix.judge(read("opmatrix_failed_op.txt"), PUMP)
    assert found["pump_up_code0"] == "no operating point"
    assert found["pump_vpre"] is None
    assert found["pump_down_code0"] is None


def test_a_failed_operating_point_counts_one_stepped_solve_a_point():
    assert opmatrix.stepped(read("opmatrix_failed_op.txt")) == 3


def test_a_nan_node_fails_although_every_value_is_printed():
    found = opmatrix.judge(read("opmatrix_nan.txt"), BIAS)
    assert "NaN" in found["bias_vsel00"]
    assert "xbias.xbuffer.tail" in found["bias_vsel00"]


def test_a_nan_row_of_the_initial_transient_solution_fails():
    log = read("opmatrix_abort.txt")
    log = log[:log.index("doAnalyses")]
    assert opmatrix.judge(log, RING) == {"ring_band3": None}
    log = log.replace("vreg                                  0.296655", "vreg                                  nan")
    assert opmatrix.judge(log, RING) == {"ring_band3": "vreg is NaN"}


def test_an_aborted_transient_fails_although_every_value_is_printed():
    found = opmatrix.judge(read("opmatrix_abort.txt"), RING)
    assert found["ring_band3"].startswith("the run aborted")
    assert "Timestep too small" in found["ring_band3"]


def test_an_abort_that_no_failed_point_explains_fails_every_point():
    log = read("opmatrix_failed_op.txt").replace("Note: Simulation executed", "dc simulation(s) aborted\nNote: Simulation executed")
    found = opmatrix.judge(log, PUMP)
    assert found["pump_up_code0"] == "no operating point"
    assert found["pump_vpre"].startswith("the run aborted")
    assert found["pump_down_code0"].startswith("the run aborted")


def test_a_missing_value_fails():
    log = read("opmatrix_good.txt").replace("supply_a = 3.152e-05\n", "")
    assert opmatrix.judge(log, BIAS) == {"bias_vsel00": "no supply_a"}


def test_a_run_that_stops_fails_its_last_point_and_every_later_one():
    log = read("opmatrix_failed_op.txt")
    log = log[:log.index("pump_down_a_0")]
    found = opmatrix.judge(log, PUMP)
    assert found["pump_vpre"] is None
    assert found["pump_up_code0"] == "no operating point"
    assert found["pump_down_code0"] == "the run stopped in this operating point"
    found = opmatrix.judge(log[:log.index("op_begin", log.index("pump_up_a_0"))], PUMP)
    assert found["pump_down_code0"] == "the run stopped before this operating point"


def test_an_empty_log_fails_every_point():
    assert all(opmatrix.judge("", PUMP).values())


# points

def test_every_corner_at_every_temperature_and_the_crossing():
    cases = opmatrix.cases()
    assert [(case.corner, case.temp) for case in cases[:-1]] == [(corner, temp) for corner in ("tt", "ss", "ff")
                                                                for temp in (-40, 25, 125)]
    crossing = cases[-1]
    assert (crossing.name, crossing.corner, crossing.temp, crossing.vdd, crossing.spread) == ("fast_hot_low", "ff", 125, 0.665, 0.8)


def test_points_per_corner_and_temperature():
    counts = opmatrix.points()
    assert len(counts) == 10
    assert set(counts.values()) == {3 + 9 + fitting.BANDS + 1 + 2 * fitting.CODES}


def test_points_by_deck():
    by_deck = {}
    for run in opmatrix.runs():
        by_deck[run.deck] = by_deck.get(run.deck, 0) + len(run.points)
    assert by_deck == {"bias": 3, "regulator": 9, "ring": 8, "pump": 65}
    names = [point.name for run in opmatrix.runs() for point in run.points]
    assert len(set(names)) == len(names)


def test_regulator_points_lie_around_mid_window():
    values = opmatrix.vctrl_values()
    assert len(values) == 9
    assert values[4] == pytest.approx(0.37)
    assert [b - a for a, b in zip(values, values[1:])] == pytest.approx([0.3e-3] * 8)


# decks

def test_every_deck_builds_with_marks_at_the_crossing():
    setting = opmatrix.setting_of(opmatrix.cases()[-1])
    assert ".temp 125" in setting.header and ".param vdd=0.665" in setting.header
    assert ".param rspread=0.8" in setting.header
    for run in opmatrix.runs():
        text = opmatrix.deck_text(setting, run)
        assert text.count(opmatrix.BEGIN) >= 1 and text.count(f'echo "{opmatrix.END}"') == 1


def test_the_regulator_runs_at_its_own_vctrl():
    setting = opmatrix.setting_of(opmatrix.cases()[0])
    run = next(run for run in opmatrix.runs() if run.deck == "regulator")
    assert "Vctrl vctrl 0 dc 0.3688 ac 1" in opmatrix.deck_text(setting, run)


def test_the_ring_runs_one_nanosecond_and_keeps_no_meas():
    setting = opmatrix.setting_of(opmatrix.cases()[0])
    run = next(run for run in opmatrix.runs() if run.deck == "ring")
    text = opmatrix.deck_text(setting, run)
    control = text[text.index(".control"):]
    assert "tran 1p 1e-09 0 2.5p" in control and "autostop" not in control
    assert ".meas" not in text


def test_a_missing_source_raises():
    with pytest.raises(opmatrix.DeckError):
        opmatrix.set_source("Vdd vdd 0 {vdd}\n", "vctrl", 0.37)
