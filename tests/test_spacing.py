from types import SimpleNamespace

import numpy as np
import pytest

from sagtic import characterise, measure, mismatch, spacing, spice

IDEAL = 1 / (4 * spacing.TARGET_HZ)


def quadrature(gaps, cycles=14, points=40, rise=2e-12):
    """Four clean clocks whose rising edges follow i by the cumulative gaps."""
    period = sum(gaps)
    delays = np.concatenate([[0.0], np.cumsum(gaps[:-1])]) + 0.1e-9
    time = np.linspace(0, cycles * period, cycles * points * 8 + 1)
    waves = {}
    for name, delay in zip(spacing.PHASES, delays):
        phase = ((time - delay) / period) % 1
        waves[name] = np.clip(np.minimum(phase, 0.5 - phase + rise / period) * period / rise, 0, 1) * 0.7
    return time, waves


def test_known_spacing():
    gaps = [80e-12, 86e-12, 82e-12, 85.3e-12]
    time, waves = quadrature(gaps)
    values, period = spacing.spacings(time, waves, 0.35)
    assert values == pytest.approx(gaps, abs=0.05e-12)
    assert period == pytest.approx(sum(gaps), rel=1e-6)
    assert spacing.frequency_period(time, waves["i"], 0.35) == pytest.approx(sum(gaps), rel=1e-6)


def test_phases_out_of_turn_fail():
    time, waves = quadrature([80e-12, 86e-12, 82e-12, 85.3e-12])
    with pytest.raises(measure.MeasureError):
        spacing.spacings(time, dict(waves, q=waves["ib"], ib=waves["q"]), 0.35)


def test_missing_or_garbled_waves_fail():
    time, waves = quadrature([IDEAL] * 4, cycles=6)
    with pytest.raises(measure.MeasureError):
        spacing.spacings(time, waves, 0.35)
    time, waves = quadrature([IDEAL] * 4)
    with pytest.raises(measure.MeasureError):
        spacing.spacings(time, dict(waves, qb=np.zeros_like(time)), 0.35)
    with pytest.raises(measure.MeasureError):
        spacing.spacings(time, {name: waves[name] for name in ("i", "q", "ib")}, 0.35)
    with pytest.raises(measure.MeasureError):
        spacing.spacings(time[::-1], waves, 0.35)


def test_scaling_by_frequency():
    values = np.array([IDEAL * 1.1] * 4)
    assert spacing.scaled(values, spacing.TARGET_HZ / 1.1) == pytest.approx([IDEAL] * 4)
    for frequency in (0.0, -1e9, float("nan")):
        with pytest.raises(measure.MeasureError):
            spacing.scaled(values, frequency)


def test_extremes_in_both_orders():
    narrow = [IDEAL - 4e-12, IDEAL, IDEAL + 1e-12, IDEAL + 3e-12]
    wide = [IDEAL + 1e-12, IDEAL + 5e-12, IDEAL - 3e-12, IDEAL - 3e-12]
    for order in ((1, 2), (2, 1)):
        samples = {seed: (narrow if seed == 1 else wide) for seed in order}
        low, high, narrowest, widest = spacing.extremes(samples)
        assert low == pytest.approx(IDEAL - 4e-12) and narrowest == 1
        assert high == pytest.approx(IDEAL + 5e-12) and widest == 2


def test_extremes_refuse_missing_or_garbled_samples():
    with pytest.raises(measure.MeasureError):
        spacing.extremes({})
    with pytest.raises(measure.MeasureError):
        spacing.extremes({1: [IDEAL] * 3})
    with pytest.raises(measure.MeasureError):
        spacing.extremes({1: [IDEAL, IDEAL, float("nan"), IDEAL]})


def bench(tmp_path):
    setting = SimpleNamespace(netlists=[spacing.ROOT / "cells" / f"{cell}.spice" for cell in ("bias", "regulator", "ring", "qbuffer")],
                              folder=tmp_path, header="", vdd=0.7)
    return spacing.Bench(setting)


def test_every_device_of_the_bench_gets_an_offset(tmp_path):
    found = bench(tmp_path)
    deck = characterise.set_params(found.deck, {"band": 3, "dvctrl": 0.0, "wscale": 1})
    lines = found.cells + mismatch.logical_lines(deck, str(spacing.DECK), spacing.DECK.parent)
    text, offsets = mismatch.apply(lines, 5)
    devices = [line for line in text.split("\n") if line[:1].lower() == "n"]
    assert len(devices) == len(offsets) > 300
    assert all("delvtrand=" in line for line in devices)
    assert any(path.startswith("xbias.") for path in offsets) and any(path.startswith("xregulator.") for path in offsets)


def test_offsets_of_the_wrong_spread_stop_the_sample(tmp_path, monkeypatch):
    found = bench(tmp_path)
    real = mismatch.apply

    def narrow(lines, seed, select=None, sigma=mismatch.SIGMA_V):
        text, offsets = real(lines, seed, select, sigma)
        return text, {path: value / 2 for path, value in offsets.items()}

    monkeypatch.setattr(mismatch, "apply", narrow)
    with pytest.raises(mismatch.MismatchError):
        found.run(3, 0.0, seed=1)
    assert not list(tmp_path.glob("*/spacing.log"))


def test_a_charged_run_without_solution_starts_cold(tmp_path, monkeypatch):
    found = bench(tmp_path)
    gates = {gate: 0.3 for gate in spacing.GATES}
    found.steady, found.origin = gates, gates
    tried = []

    def simulate(band, dvctrl, seed, full, start):
        tried.append(start is not None)
        if start is not None or not full:
            raise spice.SimulationError("no solution")
        return {"charged": False}

    monkeypatch.setattr(found, "simulate", simulate)
    assert found.run(6, 0.0, 5, start=gates) == {"charged": False}
    assert tried == [True, False]
    with pytest.raises(spice.SimulationError):
        found.run(6, 0.0, 5, full=False)


def test_runs_at_a_time_from_the_environment(monkeypatch):
    monkeypatch.delenv("SAGTIC_JOBS", raising=False)
    assert spacing.jobs() == spacing.JOBS == 3
    monkeypatch.setenv("SAGTIC_JOBS", "2")
    assert spacing.jobs() == 2
    for text in ("0", "two", "-1", "1.5"):
        monkeypatch.setenv("SAGTIC_JOBS", text)
        with pytest.raises(spacing.SpacingError):
            spacing.jobs()
