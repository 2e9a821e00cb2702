import json
from pathlib import Path

import numpy as np
import pytest

from sagtic import fit as fitting
from sagtic import loop, model

FIT = json.loads((Path(__file__).parent / "cases" / "model_fit.json").read_text())


def points(frequency, current):
    table = {}
    for band in range(8):
        for level, vreg in zip(fitting.LEVELS, (0.29, 0.36, 0.43)):
            table[band, level] = {"vreg_v": vreg, "ring_hz": frequency(vreg) * 0.85 ** band, "ring_a": current(vreg),
                                  "vctrl_v": vreg + 0.01}
    return table


def test_ring_stand_in_recovers_curve_and_current():
    found = loop.ring_stand_in(points(lambda v: 3e9 + 9e9 * (v - 0.37) - 2e10 * (v - 0.37) ** 2,
                                      lambda v: 5e-3 * (v / 0.37) ** 2.5), 2)
    assert found["fc0"] == pytest.approx(3e9 * 0.85 ** 2, rel=1e-9)
    assert found["fc1"] == pytest.approx(9e9 * 0.85 ** 2, rel=1e-9)
    assert found["fc2"] == pytest.approx(-2e10 * 0.85 ** 2, rel=1e-9)
    assert found["ring0"] == pytest.approx(5e-3, rel=1e-9)
    assert found["ringexp"] == pytest.approx(2.5, rel=1e-9)


def test_presets_follow_calibration():
    band, vctrl, icode, counts = loop.presets(FIT, 12)
    assert band == model.band_choice(FIT, 12) == 4
    assert model.ring_frequency(FIT, band, vctrl) == pytest.approx(3.0e9, rel=1e-9)
    assert counts == [model.counts(FIT, band, 12, level) for level in fitting.LEVELS]
    assert icode == model.pump_code(*counts)


def test_model_error_is_zero_on_the_model_itself():
    band, vctrl, icode, _ = loop.presets(FIT, 12)
    errors = -model.step_response(FIT, 12, band, icode, vctrl, 150e-12, 10)
    difference, predicted = loop.model_error(FIT, 12, band, icode, vctrl, errors)
    assert difference < 0.01
    assert predicted[0] == pytest.approx(150e-12, rel=1e-3)


def test_model_error_catches_a_doubled_or_flipped_response():
    band, vctrl, icode, _ = loop.presets(FIT, 12)
    errors = -model.step_response(FIT, 12, band, icode, vctrl, 150e-12, 10)
    slower = errors.copy()
    slower[1:] = errors[0] - 0.5 * (errors[0] - errors[1:])
    assert loop.model_error(FIT, 12, band, icode, vctrl, slower)[0] > 10
    flipped = errors.copy()
    flipped[1:] = errors[0] + (errors[0] - errors[1:])
    assert loop.model_error(FIT, 12, band, icode, vctrl, flipped)[0] > 2 * loop.model_error(FIT, 12, band, icode, vctrl, slower)[0]


def test_bits():
    assert loop.bits(11, 5) == [1, 1, 0, 1, 0]
    assert loop.bits(4, 3) == [0, 0, 1]


def test_ring_length_is_bounded_by_slower_runs_only():
    assert loop.ring_length({}, 2, "mid") == loop.RING_LENGTH_S
    slower = {(4, "mid"): {"ring_hz": 2.2e9}}
    assert loop.ring_length(slower, 2, "mid") == pytest.approx(loop.RING_PERIODS / 2.2e9 + loop.RING_MARGIN_S)
    assert loop.ring_length(slower, 4, "high") == pytest.approx(loop.RING_PERIODS / 2.2e9 + loop.RING_MARGIN_S)
    assert loop.ring_length(slower, 4, "low") == loop.RING_LENGTH_S
    assert loop.ring_length(slower, 5, "mid") == loop.RING_LENGTH_S
    both = slower | {(3, "mid"): {"ring_hz": 2.6e9}}
    assert loop.ring_length(both, 2, "mid") == pytest.approx(loop.RING_PERIODS / 2.6e9 + loop.RING_MARGIN_S)
    assert loop.ring_length({(7, "low"): {"ring_hz": 0.9e9}}, 0, "mid") == loop.RING_LENGTH_S


def test_pump_table_holds_the_loop_code_alone():
    table = loop.read_pump("vpre_mid_v = 0.370163\npump_up_a = 1.51829E-05\npump_down_a = 1.51928E-05\n", 2)
    assert table["up"][2] == 1.51829e-05 and table["down"][2] == 1.51928e-05
    assert all(np.isnan(value) for side in table.values() for code, value in enumerate(side) if code != 2)
    assert model.pump_currents({"pump": table}, 2) == [1.51829e-05, 1.51928e-05]
    with pytest.raises(model.FitError):
        model.pump_currents({"pump": table}, 3)
    with pytest.raises(fitting.FitError):
        loop.read_pump("pump_up_a = 1.5E-05\n", 2)


class Runs:
    def __init__(self, words):
        self.words = list(words)
        self.decks = []

    def __call__(self, text, folder, name, header):
        self.decks.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        words = self.words.pop(0)
        (folder / f"{name}.log").write_text(words)
        if words != "done":
            raise loop.spice.SimulationError(words)
        return words


def run_settle(tmp_path, monkeypatch, words, log=None):
    runs = Runs(words)
    monkeypatch.setattr(loop.spice, "run", runs)
    setting = type("Setting", (), {"folder": tmp_path, "cells": "", "header": "", "wscale": 1.0})()
    loop.simulate(setting, "settle", {}, steps=(4e-12, 2.5e-12), log=log)
    return ["klu" in deck.split("method=trap")[1].split("\n")[0] for deck in runs.decks]


def test_a_stall_goes_to_the_next_step_on_klu(tmp_path, monkeypatch):
    stall = "doAnalyses: TRAN:  Timestep too small; time = 5.68e-08\nrun simulation(s) aborted"
    notes = []
    assert run_settle(tmp_path, monkeypatch, [stall, "done"], notes.append) == [True, True]
    assert notes == ["settle: no solution with a 4 ps step"]


def test_a_failed_operating_point_tries_the_default_solver(tmp_path, monkeypatch):
    failed = ("Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
              "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"xpll.xbias.enb\"\n"
              "run simulation(s) aborted")
    assert run_settle(tmp_path, monkeypatch, [failed, "done"]) == [True, False]
    stall = "doAnalyses: TRAN:  Timestep too small; time = 1e-08"
    with pytest.raises(loop.spice.SimulationError):
        run_settle(tmp_path, monkeypatch, [failed, stall, stall])
