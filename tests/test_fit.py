import copy
import json
import types
from pathlib import Path

import numpy as np
import pytest

from sagtic import characterise
from sagtic import fit as fitting

CASES = Path(__file__).parent / "cases"


def typical():
    """A fit in the shape that the model bench writes, with round numbers."""
    return {
        "corner": "tt", "vdd": 0.7, "temp": 25, "rspread": 1.0, "cspread": 1.0, "fref": 250e6,
        "vpre": {"low": 0.30, "mid": 0.37, "high": 0.44},
        "ring": {str(band): [2.85e9 * 0.85 ** (band - 4), 1.0e10 * 0.85 ** (band - 4), -3.0e10 * 0.85 ** (band - 4)]
                 for band in range(8)},
        "ring_current": [5.8e-3, 0.049],
        "pump": {"up": [1.25e-6 * (10 + code) for code in range(32)], "down": [1.25e-6 * (10 + code) for code in range(32)]},
        "filter": {"r1": 2.5e3, "c1": 50e-12, "c2": 1.5e-12},
        "regulator": {"pole_hz": 1.3e9, "gain": 1.2, "vctrl_max_v": 0.44},
        "pfd": {"delay_s": 30e-12, "reset_s": 47e-12, "wide_s": 150e-12},
        "divider": {"delay_s": 60e-12},
        "settle": {"bias_s": 50e-9, "preset_s": 0.39e-6},
    }


# curve fits

def test_quadratic_recovers_known_coefficients():
    levels = [0.30, 0.37, 0.44]
    values = [3e9 + 9e9 * (v - 0.37) - 3e10 * (v - 0.37) ** 2 for v in levels]
    c0, c1, c2 = fitting.quadratic(levels, values)
    assert c0 == pytest.approx(3e9, rel=1e-9)
    assert c1 == pytest.approx(9e9, rel=1e-7)
    assert c2 == pytest.approx(-3e10, rel=1e-6)


def test_quadratic_is_centred_on_the_mid_level():
    # a pure line through 0.37 V must give c0 equal to its value there, not at 0 V
    c0, c1, c2 = fitting.quadratic([0.30, 0.37, 0.44], [2.3e9, 3.0e9, 3.7e9])
    assert c0 == pytest.approx(3.0e9, rel=1e-9)
    assert c1 == pytest.approx(1.0e10, rel=1e-9)
    assert abs(c2) < 1e-3 * abs(c1)


def test_quadratic_needs_three_levels():
    with pytest.raises(fitting.FitError):
        fitting.quadratic([0.30, 0.37], [2e9, 3e9])
    with pytest.raises(fitting.FitError):
        fitting.quadratic([0.30, 0.30, 0.44], [2e9, 2e9, 3e9])


def test_line_and_power_law():
    a0, a1 = fitting.line([0.30, 0.37, 0.44], [2.8e-3, 5.8e-3, 8.8e-3])
    assert a0 == pytest.approx(5.8e-3, rel=1e-9)
    assert a1 == pytest.approx(3e-3 / 0.07, rel=1e-9)
    scale, exponent = fitting.power_law([0.29, 0.36, 0.43], [5e-3 * (v / 0.37) ** 2.4 for v in (0.29, 0.36, 0.43)])
    assert scale == pytest.approx(5e-3, rel=1e-9)
    assert exponent == pytest.approx(2.4, rel=1e-9)


def test_lock_band_takes_the_nearest_in_both_orders():
    fit = typical()
    assert fitting.lock_band(fit, 2.85e9) == 4
    fit["ring"]["4"][0], fit["ring"]["5"][0] = fit["ring"]["5"][0], fit["ring"]["4"][0]
    assert fitting.lock_band(fit, 2.85e9) == 5


# validation

def test_typical_fit_passes_and_round_trips(tmp_path):
    path = tmp_path / "fit.json"
    fitting.write(typical(), path)
    assert fitting.read(path) == json.loads(json.dumps(typical()))


@pytest.mark.parametrize("key", list(typical()))
def test_every_top_level_key_is_needed(key):
    fit = typical()
    del fit[key]
    with pytest.raises(fitting.FitError):
        fitting.validate(fit)


@pytest.mark.parametrize("path", ["vpre.mid", "ring.7", "pump.down", "filter.c2", "regulator.vctrl_max_v", "pfd.wide_s",
                                  "divider.delay_s", "settle.preset_s"])
def test_nested_keys_are_needed(path):
    fit = typical()
    table = fit
    *parents, last = path.split(".")
    for key in parents:
        table = table[key]
    del table[last]
    with pytest.raises(fitting.FitError, match=path):
        fitting.validate(fit)


def test_falling_frequency_fails():
    fit = typical()
    fit["ring"]["3"][1] = -fit["ring"]["3"][1]
    with pytest.raises(fitting.FitError, match="band 3"):
        fitting.validate(fit)


def test_curve_that_turns_over_inside_the_window_fails():
    # peak at 0.37 + 1e10 / 2 / 1e11 = 0.42 V
    fit = typical()
    fit["ring"]["2"] = [3e9, 1e10, -1e11]
    with pytest.raises(fitting.FitError, match="band 2"):
        fitting.validate(fit)


@pytest.mark.parametrize("value", [0.0, -1e-6, float("nan")])
def test_pump_current_must_be_positive(value):
    fit = typical()
    fit["pump"]["up"][17] = value
    with pytest.raises(fitting.FitError):
        fitting.validate(fit)


def test_pump_needs_32_codes():
    fit = typical()
    fit["pump"]["down"].pop()
    with pytest.raises(fitting.FitError):
        fitting.validate(fit)


def test_preset_levels_must_rise():
    fit = typical()
    fit["vpre"]["low"], fit["vpre"]["high"] = fit["vpre"]["high"], fit["vpre"]["low"]
    with pytest.raises(fitting.FitError):
        fitting.validate(fit)


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(fitting.FitError):
        fitting.read(path)
    with pytest.raises(fitting.FitError):
        fitting.read(tmp_path / "missing.json")


# value parser

LOG = """Circuit: * pump
pump_up_a_0 = 1.26525E-05
pump_down_a_0 = 1.26614E-05
ring_hz_b4_mid = 2.8473E+09
ring_hz_b4_mid = 2.8474E+09
"""


def test_parser_reads_values_and_keeps_the_last():
    values = fitting.parse_values(LOG, ["pump_up_a_0", "pump_down_a_0", "ring_hz_b4_mid"])
    assert values == {"pump_up_a_0": 1.26525e-05, "pump_down_a_0": 1.26614e-05, "ring_hz_b4_mid": 2.8474e9}


def test_parser_does_not_take_a_longer_name():
    with pytest.raises(fitting.FitError, match="pump_up_a"):
        fitting.parse_values(LOG, ["pump_up_a"])


@pytest.mark.parametrize("line", ["ring_hz_b4_low = ", "ring_hz_b4_low = 2.8E+09failed", "ring_hz_b4_low = nan",
                                  "ring_hz_b4_low = abc", "ring_hz_b4_low = 1.2 3.4"])
def test_parser_fails_on_a_garbled_value(line):
    with pytest.raises(fitting.FitError, match="ring_hz_b4_low"):
        fitting.parse_values(LOG + line + "\n", ["ring_hz_b4_low"])


def test_parser_fails_on_a_missing_line():
    with pytest.raises(fitting.FitError, match="no line"):
        fitting.parse_values(LOG, ["pump_up_a_1"])


def test_parser_fails_on_a_failed_measurement():
    with pytest.raises(fitting.FitError, match="failed"):
        fitting.parse_values(LOG + " meas tran first when v(i)=0.35 rise=5 failed!\n", ["pump_up_a_0"])


# reading a whole deck

def test_ring_log_gives_the_typical_curves():
    points = characterise.read_ring((CASES / "fit_ring_tt.txt").read_text())
    vpre, ring = characterise.ring_fit(points)
    assert vpre["mid"] == pytest.approx(0.3702, abs=1e-4)
    assert fitting.ring_hz({"ring": ring}, 4, vpre["mid"]) == pytest.approx(2.8473e9, rel=1e-5)
    # band 0 is the fastest and the curves fall with the band code
    at_mid = [ring[str(band)][0] for band in range(8)]
    assert all(np.diff(at_mid) < 0)
    assert fitting.lock_band({"vpre": vpre, "ring": ring}, 3.0e9) == 4


def test_ring_log_with_a_band_left_out_fails():
    text = "\n".join(line for line in (CASES / "fit_ring_tt.txt").read_text().splitlines() if "_b6_high" not in line)
    with pytest.raises(fitting.FitError, match="b6_high"):
        characterise.read_ring(text)


# deck handling

def test_spice_values_and_expressions():
    assert characterise.spice_number("2.5k") == pytest.approx(2500)
    assert characterise.spice_number("1.5p") == pytest.approx(1.5e-12)
    assert characterise.spice_number("10meg") == pytest.approx(1e7)
    assert characterise.spice_number("3m") == pytest.approx(3e-3)
    assert characterise.evaluate("{2.5k*rspread}", {"rspread": 1.2}) == pytest.approx(3000)
    assert characterise.evaluate("{50p*cspread}", {"cspread": 0.8}) == pytest.approx(40e-12)
    with pytest.raises(characterise.fitting.FitError):
        characterise.spice_number("2.5x+")


def test_filter_values_follow_the_corner():
    setting = characterise.Setting("ss")
    assert characterise.filter_values(setting) == pytest.approx({"r1": 1500, "c1": 120e-12, "c2": 3.6e-12})


def test_set_params_replaces_and_refuses_an_unknown_name():
    text = ".param ring0=5.79e-3 ringexp=2.5\n.csparam cycles=12\n"
    changed = characterise.set_params(text, {"ringexp": 2.25, "cycles": 14})
    assert "ringexp=2.25" in changed and "ring0=5.79e-3" in changed and "cycles=14" in changed
    with pytest.raises(fitting.FitError):
        characterise.set_params(text, {"ring1": 1.0})


def test_expand_inlines_the_ring_path_and_drops_cell_includes():
    text = characterise.expand(characterise.DECKS / "ring.sp")
    assert "xring ringsupply 0" in text
    assert "cells/ring.spice" not in text and "ring_path.spi" not in text
    assert text.splitlines()[0].startswith("*")


def test_ring_deck_takes_one_band_and_level():
    text = characterise.set_params(characterise.expand(characterise.DECKS / "ring.sp"),
                                   characterise.scaled(characterise.Setting("tt"), {"band": 5, "level": 2, "stop": 0}))
    assert ".param wscale=1 band=5 vtune=0.28" in text and ".param level=2" in text
    assert ".param stop=0" in text and ".csparam stop=0" in text
    # one run that autostop ends, and no second run of the ring path's own .tran
    lines = [line.strip() for line in text.splitlines()]
    assert "option autostop" in lines and "quit" in lines
    assert ".meas tran last when v(i)={vdd/2} rise={edges}" in lines
    assert all(line.endswith(" 0 2.5p") for line in lines if line.startswith("tran "))


def fake_ring_deck(runs):
    """run_deck that answers every ring point from the typical ring log, noting its parameters."""
    values = (CASES / "fit_ring_tt.txt").read_text()

    def run_deck(setting, name, params=None, folder=None):
        band, level = params["band"], fitting.LEVELS[params["level"]]
        runs.append((name, folder, params["stop"]))
        found = fitting.parse_values(values, [f"{quantity}_b{band}_{level}" for quantity in characterise.RING_QUANTITIES])
        log = "".join(f"{quantity} = {found[f'{quantity}_b{band}_{level}']}\n" for quantity in characterise.RING_QUANTITIES)
        return log, 2.0

    return run_deck, values


# a setting whose ring points run the bias as transistors on its own cells
PLAIN = types.SimpleNamespace(bias=None)


def test_ring_points_make_the_table(monkeypatch):
    runs = []
    run_deck, values = fake_ring_deck(runs)
    monkeypatch.setattr(characterise, "run_deck", run_deck)
    parts = [characterise.slowest_band(PLAIN)]
    parts += [characterise.other_band(PLAIN, band, level) for band in range(7) for level in fitting.LEVELS]
    assert len({folder for _, folder, _ in runs}) == 24 and ("ring", "ring_b6_high", 0) in runs
    assert sum(cpu for _, cpu in parts) == 48.0
    points = characterise.read_ring("\n".join(text for text, _ in parts))
    assert points == characterise.read_ring(values)


def test_slowest_band_stops_follow_the_level_below(monkeypatch):
    runs = []
    run_deck, values = fake_ring_deck(runs)
    monkeypatch.setattr(characterise, "run_deck", run_deck)
    characterise.slowest_band(PLAIN)
    found = fitting.parse_values(values, ["ring_hz_b7_low", "ring_hz_b7_mid"])
    assert [folder for _, folder, _ in runs] == ["ring_b7_low", "ring_b7_mid", "ring_b7_high"]
    assert [stop for _, _, stop in runs] == pytest.approx([16.25e-9, 13 / (1.3 * found["ring_hz_b7_low"]),
                                                           13 / (1.15 * found["ring_hz_b7_mid"])])
    other = []
    monkeypatch.setattr(characterise, "run_deck", fake_ring_deck(other)[0])
    characterise.other_band(PLAIN, 6, "low")
    assert other == [("ring", "ring_b6_low", 0.0)]


def test_ring_point_fails_on_a_failed_measurement(monkeypatch):
    log = "ring_hz = \nvctrl_v = 0.3\nring_a = 0.004\nvreg_v = 0.38\ncycles = 8\n meas tran held avg v(vctrl) failed!\n"
    monkeypatch.setattr(characterise, "run_deck", lambda setting, name, params=None, folder=None: (log, 1.0))
    with pytest.raises(fitting.FitError):
        characterise.ring_point(PLAIN, 3, "mid")
