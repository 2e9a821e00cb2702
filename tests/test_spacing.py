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


def test_a_resumed_run_without_solution_starts_cold(tmp_path, monkeypatch):
    found = bench(tmp_path)
    settled = {"settled": True, "key": "earlier", "state": {"p1": 0.3}}
    tried = []

    def simulate(band, dvctrl, seed, full, origin, level=1, read=False):
        tried.append(origin is not None)
        if origin is not None or not full:
            raise spice.SimulationError("no solution")
        return {"resumed": False}

    monkeypatch.setattr(found, "simulate", simulate)
    assert found.run(6, 0.0, 5, start=settled)["resumed"] is False
    assert tried == [True, False]
    with pytest.raises(spice.SimulationError):
        found.run(6, 0.0, 5, full=False)


NESTED = """.subckt inner a b
R1 a mid 1k
C1 mid b 1f
.ends
.subckt outer x y
Xone x node inner
Xtwo node y inner
.ends
Vsupply vdd 0 1
Vstep top vdd 0.1
Xdrive top tap outer
Xload tap 0 outer
Cwire tap 0 1f
"""


def test_nodes_are_named_as_ngspice_names_them():
    lines = mismatch.logical_lines(NESTED)
    assert spacing.nodes(lines, ("xload",)) == ["xload.node", "xload.xone.mid", "xload.xtwo.mid"]
    assert spacing.nodes(lines, ("xdrive", "xload")) == [
        "tap", "xdrive.node", "xdrive.xone.mid", "xdrive.xtwo.mid", "xload.node", "xload.xone.mid", "xload.xtwo.mid"]
    with pytest.raises(mismatch.NetlistError):
        spacing.nodes(lines + [("deck", 20, "Lcoil tap 0 1n")])


def test_resumed_runs_force_only_the_ring_and_buffers(tmp_path):
    found = bench(tmp_path)
    assert {"p1", "n4", "i", "qb", "divclk"} <= found.running
    assert any(node.startswith("xring.") for node in found.running)
    assert any(node.startswith("xbuffer.") for node in found.running)
    assert set(spacing.GATES) <= found.running
    assert not [node for node in found.running if node.startswith(("xbias.", "xregulator."))]
    assert not {"vreg", "ibn", "ibp"} & found.running
    assert found.running < set(found.nodes) and {"vreg", "ibn", "xbias.vrb"} <= set(found.nodes)
    assert not {"vctrl", "vdd", "band0", "0"} & set(found.nodes)


def test_end_state_is_written_and_read_for_every_node(tmp_path):
    names = [f"xring.node{index}" for index in range(40)]
    prints = [line for line in spacing.ending(5e-9, names).split("\n") if line.startswith("print")]
    assert prints[0].endswith(f"> {spacing.STATE_FILE}") and all(line.endswith(f">> {spacing.STATE_FILE}") for line in prints[1:])
    assert sum(line.count("[last]") for line in prints) == len(names)
    path = tmp_path / spacing.STATE_FILE
    path.write_text("".join(f"v({name})[last] = {index / 100:.10e}\n" for index, name in enumerate(names)))
    assert spacing.read_state(path, names) == {name: index / 100 for index, name in enumerate(names)}
    with pytest.raises(measure.MeasureError):
        spacing.read_state(path, names + ["xbuffer.gp1"])
    path.write_text(path.read_text().replace("= 0.0000000000e+00", "= nan"))
    with pytest.raises(measure.MeasureError):
        spacing.read_state(path, names)
    with pytest.raises(measure.MeasureError):
        spacing.read_state(tmp_path / "missing.txt", names)


def test_a_resumed_deck_replaces_the_snapshot_of_the_taps():
    deck = spacing.DECK.read_text()
    state = {f"node{index}": 0.01 * index for index in range(20)}
    text = spacing.resumed(deck, state, {f"node{index}" for index in range(12)})
    conditions = [line for line in text.split("\n") if line.lower().startswith(".ic")]
    guesses = [line for line in text.split("\n") if line.lower().startswith(".nodeset")]
    assert "v(p1)=0.28" not in text
    assert len(conditions) == 2 and sum(line.count("=") for line in conditions) == 12 and "v(node11)=0.11" in conditions[-1]
    assert len(guesses) == 1 and guesses[0].count("=") == 8 and "v(node19)=0.19" in guesses[0]


def test_each_run_of_a_seed_resumes_from_the_one_before(tmp_path, monkeypatch):
    found = bench(tmp_path)
    calls = []

    def simulate(band, dvctrl, seed, full, origin, level=1, read=False):
        calls.append((dvctrl, full, origin["key"] if origin else None))
        # a ring 1.4 times too fast whose gain is 10 GHz/V
        return {"band": band, "level": level, "dvctrl": dvctrl, "seed": seed, "frequency": 4.2e9 + 10e9 * dvctrl,
                "resumed": origin is not None, "settled": full or origin is not None, "state": {}}

    monkeypatch.setattr(found, "simulate", simulate)
    root = found.retune(3, 0.0, 10e9)
    assert [(round(level, 4), full, origin) for level, full, origin in calls] == [
        (0.0, False, None), (-0.08, False, None), (-0.12, True, None)]
    found.settle(root)
    calls.clear()
    tuned = found.retune(3, 0.0, 10e9, seed=7)
    assert tuned["untuned"] == pytest.approx(4.2e9) and tuned["frequency"] == pytest.approx(3e9)
    assert [(round(level, 4), full) for level, full, _ in calls] == [(0.0, False), (-0.08, False), (-0.12, True)]
    assert calls[0][2] == root["key"]
    assert calls[1][2] == (3, 0.0, 7, False, root["key"], 1)
    assert calls[2][2] == (3, -0.08, 7, False, calls[1][2], 1)
    assert tuned["tries"] == 3 and tuned["resumed"]


def test_a_run_that_did_not_settle_is_not_resumed_from(tmp_path, monkeypatch):
    found = bench(tmp_path)
    monkeypatch.setattr(found, "simulate", lambda band, dvctrl, seed, full, origin, level=1, read=False: {"settled": full, "origin": origin})
    cold = found.run(3, 0.0, full=False)
    assert found.run(3, 0.01, start=cold)["origin"] is None
    with pytest.raises(spacing.SpacingError):
        found.settle(cold)


def test_a_short_read_across_a_band_change_is_refused(tmp_path, monkeypatch):
    found = bench(tmp_path)
    runs = []

    def simulate(band, dvctrl, seed, full, origin, level=1, read=False):
        runs.append((band, level, full, origin["key"] if origin else None))
        return {"band": band, "level": level, "dvctrl": dvctrl, "seed": seed, "frequency": 3e9,
                "resumed": origin is not None, "settled": full or origin is not None, "state": {}}

    monkeypatch.setattr(found, "simulate", simulate)
    root = found.run(2, 0.01)
    found.settle(root)
    with pytest.raises(spacing.SpacingError, match="band 3 at vpre mid would resume from a run in band 2"):
        found.run(3, 0.0, 5, full=False, start=root)
    with pytest.raises(spacing.SpacingError, match="band 2 at vpre low"):
        found.run(2, 0.0, 5, full=False, start=root, level=0)
    assert not runs[1:]

    # a read in another band or level resumes from a settled run without offsets made there, once
    assert found.anchor(2) is root
    first = found.run(3, 0.0, 5, full=False, start=found.anchor(3))
    found.run(3, 0.0, 6, full=False, start=found.anchor(3))
    found.run(2, 0.0, 5, full=False, start=found.anchor(2, 0), level=0)
    assert first["resumed"]
    assert runs[1:] == [(3, 1, True, None), (3, 1, False, (3, 0.0, None, True, None, 1)),
                        (3, 1, False, (3, 0.0, None, True, None, 1)), (2, 0, True, None),
                        (2, 0, False, (2, 0.0, None, True, None, 0))]


def test_a_read_is_timed_after_its_settle():
    # rising edges at 0.1 and 0.6 ns, then every 474 ps: the first period runs long, as after a resume
    rises = [0.1e-9, 0.6e-9] + [0.6e-9 + 474e-12 * count for count in range(1, 5)]
    time = np.arange(0, 2.6e-9, 1e-12)
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + 200e-12)] = 0.7
    assert spacing.frequency_period(time, wave, 0.35, 4) == pytest.approx(474e-12, rel=1e-3)
    assert spacing.frequency_period(time, wave, 0.35, 5) == pytest.approx((500e-12 + 4 * 474e-12) / 5, rel=1e-3)
    assert spacing.frequency_period(time, wave, 0.35, 2, after=1e-9) == pytest.approx(474e-12, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        spacing.frequency_period(time, wave, 0.35, 3, after=1.1e-9)


def test_a_full_run_too_short_for_its_cycles_runs_longer(tmp_path, monkeypatch):
    found = bench(tmp_path)
    stops = []

    def attempt(band, dvctrl, seed, full, origin, stop, suffix="", level=1, read=False):
        stops.append((round(stop * 1e9, 3), suffix))
        if len(stops) < 3:
            raise measure.MeasureError("7 rising edges on i, 8 needed")
        return {"settled": True}

    monkeypatch.setattr(found, "attempt", attempt)
    found.run(2, 0.0, 1, level=0)
    assert stops == [(15.0, ""), (18.0, "_long"), (24.0, "_longer")]


def test_runs_at_a_time_from_the_environment(monkeypatch):
    monkeypatch.delenv("SAGTIC_JOBS", raising=False)
    assert spacing.jobs() == spacing.JOBS == 3
    monkeypatch.setenv("SAGTIC_JOBS", "2")
    assert spacing.jobs() == 2
    for text in ("0", "two", "-1", "1.5"):
        monkeypatch.setenv("SAGTIC_JOBS", text)
        with pytest.raises(spacing.SpacingError):
            spacing.jobs()


class CountedBench:
    """Short runs whose frequency follows a table of band curves on the unit ladder, with every run kept."""

    def __init__(self, curves):
        self.curves = curves
        self.root = None
        self.calls = []

    def anchor(self, band, level=spacing.MID):
        return None

    def run(self, band, dvctrl, seed=None, full=True, start=None, level=spacing.MID, read=False):
        self.calls.append((band, level))
        c0, c1, c2 = self.curves[band]
        x = level - 1
        return {"frequency": c0 + c1 * x + c2 * x * x}


class SlowFullBench(CountedBench):
    """Full runs read `error` slower than the short read that they resume from."""

    def __init__(self, curves, error):
        super().__init__(curves)
        self.error = error
        self.full = []

    def run(self, band, dvctrl, seed=None, full=True, start=None, level=spacing.MID, read=False):
        found = super().run(band, dvctrl, seed, full, start, level, read)
        if full:
            self.full.append((band, level))
            return {"frequency": start["frequency"] * (1 - self.error)}
        return found


def test_sampled_short_reads_are_checked_against_full_runs():
    assert spacing.READ_SAMPLE == (1, 9, 17, 25)
    agreeing = SlowFullBench(typical_curves(), 0.005)
    assert "band" in spacing.SeedCalibration(agreeing, 9).calibrate(12)
    assert len(agreeing.full) == len(agreeing.calls) - len(agreeing.full) > 0
    with pytest.raises(spacing.SpacingError, match=r"seed 9, band \d at vpre mid: the short read gives .*\(\+2.04%\)"):
        spacing.SeedCalibration(SlowFullBench(typical_curves(), 0.02), 9).calibrate(12)
    unsampled = SlowFullBench(typical_curves(), 0.02)
    assert "band" in spacing.SeedCalibration(unsampled, 5).calibrate(12)
    assert not unsampled.full


def typical_curves(scale=1.0):
    # band 0 fastest, each band 9% slower, 20% of the mid frequency from mid to each ladder end
    return {band: [scale * 3.3e9 / 1.09 ** band * factor for factor in (1, 0.2, -0.01)] for band in range(8)}


def full_fit(curves):
    ring = {str(band): [c0, c1, c2] for band, (c0, c1, c2) in curves.items()}
    return {"fref": spacing.loop.REFERENCE_HZ, "vpre": spacing.UNIT_LEVELS, "ring": ring}


@pytest.mark.parametrize("scale", [0.8, 1.0, 1.2])
def test_seed_calibration_keeps_the_band_of_the_reference(scale):
    curves = typical_curves(scale)
    for divide in spacing.DIVIDES:
        found = spacing.SeedCalibration(CountedBench(curves), 5).calibrate(divide)
        fit = full_fit(curves)
        try:
            band = spacing.model.calibration_band(fit, divide)
        except spacing.model.CalibrationError:
            assert "failure" in found
            continue
        counts = tuple(spacing.model.counts(fit, band, divide, level) for level in ("low", "mid", "high"))
        assert found["band"] == band and found["counts"] == counts
        assert found["icode"] == spacing.model.pump_code(*counts)
        assert found["counts"][0] <= spacing.model.SIDE_CYCLES < found["counts"][2]


def test_seed_calibration_reads_the_ladder_ends_of_the_kept_bands_only():
    bench = CountedBench(typical_curves())
    found = spacing.SeedCalibration(bench, 5).calibrate(12)
    ends = {band for band, level in bench.calls if level != spacing.MID}
    assert found["band"] in ends and len(ends) <= 2


def test_a_seed_too_slow_for_every_band_cannot_calibrate():
    found = spacing.SeedCalibration(CountedBench(typical_curves(0.5)), 5).calibrate(14 - 4)
    assert "failure" in found and "band" not in found


def test_a_lock_point_under_the_ladder_is_a_failure():
    # shallow bands with band 2 1.7% over 3.0 GHz, so it is kept and counts over 128 at vpre low as well
    curves = {band: [3.05e9 * 1.09 ** (2 - band), 2e7, 0.0] for band in range(8)}
    found = spacing.SeedCalibration(CountedBench(curves), 5).calibrate(12)
    assert found == {"failure": "N = 12: band 2 counts 129 of 128 at vpre low, so its lock point lies under the ladder "
                                "and no band serves"}
    with pytest.raises(spacing.model.CalibrationError) as refused:
        spacing.model.calibration_band(full_fit(curves), 12)
    assert str(refused.value) == found["failure"]


@pytest.mark.parametrize("level, low", [(3.31e9, 128), (3.33e9, 129)])
def test_seed_calibration_refuses_band_7_under_the_ladder(level, low):
    # every band too fast, band 7 0.3 GHz over level at vpre high and under it at vpre low
    curves = typical_curves(2.0)
    curves[7] = [level, 0.3e9, 0.0]
    found = spacing.SeedCalibration(CountedBench(curves), 5).calibrate(12)
    if low <= spacing.model.SIDE_CYCLES:
        assert found["band"] == 7 and found["counts"][0] == low
    else:
        assert found["failure"] == ("N = 12: band 7 counts 129 of 128 at vpre low, so its lock point lies under the "
                                    "ladder and no band serves")


@pytest.mark.parametrize("level", [2.97e9, 2.99e9, 3.01e9, 3.03e9])
def test_seed_calibration_follows_the_refusal_to_the_faster_neighbour(level):
    # band 1 held flat near 3.0 GHz, so the search can end on it and the refusal at vpre high hand over to band 0
    curves = typical_curves()
    curves[1] = [level, 0.0, 0.0]
    fit = full_fit(curves)
    found = spacing.SeedCalibration(CountedBench(curves), 5).calibrate(12)
    try:
        band = spacing.model.calibration_band(fit, 12)
        counts = [spacing.model.counts(fit, band, 12, name) for name in ("low", "mid", "high")]
        spacing.model.pump_code(*counts)
    except spacing.model.CalibrationError:
        assert "failure" in found
        return
    assert found["band"] == band and found["counts"] == tuple(counts)


def test_a_refused_final_code_hands_over_to_its_faster_neighbour():
    curves = typical_curves()
    curves[1] = [3.01e9, 0.0, 0.0]
    found = spacing.SeedCalibration(CountedBench(curves), 5).calibrate(12)
    assert spacing.model.search(full_fit(curves), 12)[0] == 1 and found["band"] == 0


class WindowBench:
    """Retunes that land at a vctrl given for each band."""

    def __init__(self, landing):
        self.landing = landing
        self.bands = []

    def retune(self, band, dvctrl, slope, seed=None):
        self.bands.append(band)
        return {"band": band, "vctrl": self.landing[band], "seed": seed}


def test_a_retune_under_the_window_moves_to_the_slower_band():
    bench = WindowBench({0: 0.276, 1: 0.33})
    assert spacing.retune_in_window(bench, 0, 0.0, 12e9, 14)["band"] == 1 and bench.bands == [0, 1]


def test_a_retune_over_the_window_moves_to_the_faster_band():
    bench = WindowBench({2: 0.47, 1: 0.40})
    assert spacing.retune_in_window(bench, 2, 0.0, 12e9, 5)["band"] == 1


def test_a_retune_inside_the_window_stays_in_its_band():
    bench = WindowBench({2: 0.37})
    assert spacing.retune_in_window(bench, 2, 0.0, 12e9, 5)["band"] == 2 and bench.bands == [2]


def test_a_retune_that_still_leaves_the_window_stops_the_bench():
    with pytest.raises(spacing.SpacingError, match="outside the window"):
        spacing.retune_in_window(WindowBench({6: 0.27, 7: 0.275}), 6, 0.0, 12e9, 5)
    with pytest.raises(spacing.SpacingError, match="outside the window"):
        spacing.retune_in_window(WindowBench({7: 0.27}), 7, 0.0, 12e9, 5)
