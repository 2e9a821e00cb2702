import json
import math
import types
from pathlib import Path

import pytest

from sagtic import bench, model, noise

CASES = Path(__file__).parent / "cases"


def banded(counts, slopes=None, ceiling=0.455):
    """The made-up fit with linear bands that count exactly counts at vpre mid for N = 12."""
    fit = json.loads((CASES / "model_fit.json").read_text())
    slopes = slopes or [8e9] * len(counts)
    fit["ring"] = {str(band): [(count + 0.5) / 64 * 3e9, slope, 0.0]
                   for band, (count, slope) in enumerate(zip(counts, slopes))}
    fit["regulator"]["vctrl_max_v"] = ceiling
    return fit


# band 3 is kept at N = 12, band 4 lies one count further from 64, band 2 six
SLOWER = [90, 80, 72, 66, 61, 55, 48, 40]
# band 3 is kept at N = 12, band 2 lies two counts further from 64, band 4 four
FASTER = [90, 80, 68, 66, 58, 55, 48, 40]


@pytest.fixture
def only_twelve(monkeypatch):
    monkeypatch.setattr(bench, "DIVIDES", (12,))


# lock points

def test_reachable_bands_take_the_neighbour_within_two_counts():
    assert bench.reachable_bands(model, banded(SLOWER), 12) == [3, 4]
    assert bench.reachable_bands(model, banded(FASTER), 12) == [3, 2]
    apart = [90, 80, 72, 66, 57, 55, 48, 40]
    assert bench.reachable_bands(model, banded(apart), 12) == [3]


def test_reachable_locks_leave_out_a_neighbour_with_no_lock_point(only_twelve):
    locks = bench.reachable_locks(model, banded(SLOWER))
    assert [(divide, band) for divide, band, _ in locks] == [(12, 3), (12, 4)]
    # band 3 reaches 3 GHz 14.6 mV under vpre mid, band 4 14.6 mV above
    assert locks[0][2] == pytest.approx(0.37 - 2.5 / 64 * 3e9 / 8e9, rel=1e-9)
    assert locks[1][2] == pytest.approx(0.37 + 2.5 / 64 * 3e9 / 8e9, rel=1e-9)
    ceiling = 0.37 + model.CEILING_MARGIN_V
    assert [band for _, band, _ in bench.reachable_locks(model, banded(SLOWER, ceiling=ceiling))] == [3]


def test_reachable_locks_need_the_kept_band(only_twelve):
    with pytest.raises(model.ModelError):
        bench.reachable_locks(model, banded(SLOWER, ceiling=0.35 + model.CEILING_MARGIN_V))


def test_band_codes_follow_the_band_counted():
    fit = banded(SLOWER, slopes=[8e9, 8e9, 8e9, 8e9, 16e9, 8e9, 8e9, 8e9])
    assert bench.band_codes(model, fit, 12, 3) == model.calibration_codes(fit, 12)
    # 8 GHz/V at 3 GHz asks for 1.65e-4 / 2.667 V^-1 = 61.9 uA, 49.5 units less 16, past the top code; twice the
    # slope halves it to 24.75 units, code 9
    assert bench.band_codes(model, fit, 12, 3) == [31]
    assert bench.band_codes(model, fit, 12, 4) == [8, 9, 10]
    assert bench.nominal_code(model, fit, 12, 4) == 9


def test_band_codes_refuse_a_flat_band():
    fit = banded(SLOWER, slopes=[8e9, 8e9, 8e9, 0.0, 8e9, 8e9, 8e9, 8e9])
    with pytest.raises(model.CalibrationError):
        bench.band_codes(model, fit, 12, 3)


# random jitter

def white(fit, regulator=0.0):
    size = noise.OFFSETS_HZ.size
    sources = bench.thermal_sources(noise, fit)
    sources["regulator_v2_hz"] = [regulator] * size
    sources["details"] = {"ring_hz": 3e9}
    return sources


class Sources:
    """measure_noise of a noise module, from a table of sources by band, counting its calls."""

    def __init__(self, table):
        self.table = table
        self.calls, self.shared = [], []
        self.OFFSETS_HZ = noise.OFFSETS_HZ
        self.r1_noise = noise.r1_noise

    def measure_noise(self, setting, fit, band, vctrl, icode, shared=None):
        self.calls.append(band)
        self.shared.append(shared)
        return self.table[band]


def run_random(fit, table, tmp_path, monkeypatch, sources=None):
    monkeypatch.setattr(bench, "DIVIDES", (12,))
    sources = sources or Sources(table)
    setting = types.SimpleNamespace(folder=tmp_path)
    result = bench.random_jitter(model, sources, setting, fit, bench.reachable_locks(model, fit))
    return result, sources.calls


def test_random_jitter_of_thermal_noise_alone(tmp_path, monkeypatch):
    fit = banded(SLOWER)
    result, calls = run_random(fit, {3: white(fit), 4: white(fit)}, tmp_path, monkeypatch)
    expected = max(max(model.random_jitter(fit, white(fit), 12, band, icode)["rj_ps"]
                       for icode in bench.band_codes(model, fit, 12, band)) for band in (3, 4))
    assert result["rj_ps"] == pytest.approx(expected, rel=1e-12)
    assert result["label"] == "estimate"
    assert json.loads((tmp_path / "noise.json").read_text()).keys() <= {"n12_b3", "n12_b4"}


def test_scaled_sources_raise_the_ring_noise_with_frequency_squared():
    fit = banded(SLOWER)
    sources = white(fit, regulator=1e-13) | {"ring_dbc_hz": [-100.0] * noise.OFFSETS_HZ.size}
    moved = bench.scaled_sources(sources, 6e9)
    assert moved["ring_dbc_hz"] == pytest.approx([-100.0 + 20 * math.log10(2)] * noise.OFFSETS_HZ.size)
    assert moved["regulator_v2_hz"] == sources["regulator_v2_hz"] and moved["r1_v2_hz"] == sources["r1_v2_hz"]
    assert sources["ring_dbc_hz"][0] == -100.0


def test_random_jitter_takes_the_other_lock_point_from_scaled_sources(tmp_path, monkeypatch):
    fit = banded(SLOWER)
    quiet = white(fit)
    table = {3: quiet, 4: white(fit, regulator=1e-13)}
    result, calls = run_random(fit, table, tmp_path, monkeypatch)
    assert len(calls) == 1
    first = calls[0]
    expected = max(max(model.random_jitter(fit, table[first], 12, band, icode)["rj_ps"]
                       for icode in bench.band_codes(model, fit, 12, band)) for band in (3, 4))
    assert result["rj_ps"] == pytest.approx(expected, rel=1e-12)


def slow_sources(fit):
    """Sources measured on a ring at half the lock frequency, which move up by 6 dB at another lock point of N = 12,
    and those sources so moved as if measured there."""
    slow = white(fit) | {"ring_dbc_hz": [-95.0] * noise.OFFSETS_HZ.size, "details": {"ring_hz": 1.5e9}}
    return slow, bench.scaled_sources(slow, 3e9) | {"details": {"ring_hz": 3e9}}


def test_random_jitter_measures_a_lock_point_whose_scaled_estimate_comes_out_worse(tmp_path, monkeypatch, capsys):
    # R1's noise makes band 4 the first, so band 3 comes second
    fit = banded(SLOWER)
    slow, moved = slow_sources(fit)
    result, calls = run_random(fit, {4: slow, 3: moved}, tmp_path, monkeypatch)
    assert calls == [4, 3]
    alone = max(model.random_jitter(fit, moved, 12, 3, icode)["rj_ps"] for icode in bench.band_codes(model, fit, 12, 3))
    assert result["rj_ps"] == pytest.approx(alone, rel=1e-12)
    assert "rj_scaled_error_pct_n12_b3 = 0.00" in capsys.readouterr().out


def test_random_jitter_fails_when_a_full_run_leaves_its_scaled_estimate(tmp_path, monkeypatch):
    fit = banded(SLOWER)
    slow, _ = slow_sources(fit)
    with pytest.raises(bench.ScaledError, match="scaled sources"):
        run_random(fit, {4: slow, 3: slow}, tmp_path, monkeypatch)


def test_random_jitter_measures_each_temperature_on_its_own_sources(tmp_path, monkeypatch):
    fit = banded(SLOWER)
    hot = dict(fit, temp=125.0)
    sources = Sources({3: white(fit), 4: white(fit)})
    monkeypatch.setattr(bench, "DIVIDES", (12,))
    setting = types.SimpleNamespace(folder=tmp_path)
    elsewhere = types.SimpleNamespace(folder=tmp_path / "hot")
    drifted = {("hot", 12, 3): {"setting": elsewhere, "fit": hot, "vctrl": model.lock_vctrl(hot, 3, 12), "temp": 125.0,
                                "codes": bench.band_codes(model, hot, 12, 3), "icode": bench.nominal_code(model, hot, 12, 3)}}
    bench.random_jitter(model, sources, setting, fit, bench.reachable_locks(model, fit), drifted)
    assert len(sources.calls) == 2 and 3 in sources.calls
    # the other temperature's measurement keeps its logic stage runs apart
    assert sorted(shared is None for shared in sources.shared) == [False, True]
    assert set(json.loads((tmp_path / "noise.json").read_text())) == {"n12_b3_hot", f"n12_b{sources.calls[0]}"}


def test_random_jitter_hands_every_lock_point_the_same_shared_runs(tmp_path, monkeypatch):
    fit = banded(SLOWER)
    slow, moved = slow_sources(fit)
    sources = Sources({4: slow, 3: moved})
    _, calls = run_random(fit, None, tmp_path, monkeypatch, sources)
    assert sorted(calls) == [3, 4]
    assert isinstance(sources.shared[0], dict) and sources.shared[1] is sources.shared[0]


def test_random_jitter_measures_once_when_the_others_lie_well_under(tmp_path, monkeypatch, capsys):
    # band 4 has half band 3's gain, so with the same sources its estimate lies far under
    fit = banded(SLOWER, slopes=[8e9, 8e9, 8e9, 16e9, 8e9, 8e9, 8e9, 8e9])
    result, calls = run_random(fit, {3: white(fit, 1e-14), 4: white(fit, 1e-14)}, tmp_path, monkeypatch)
    assert calls == [3]
    assert result["band"] == 3
    printed = capsys.readouterr().out
    assert "rj_ps_n12_b3 = " in printed and "rj_ps_n12_b4 = " in printed and "estimate" in printed


def test_random_jitter_fails_on_a_failed_or_garbled_noise_run(tmp_path, monkeypatch):
    fit = banded(SLOWER)

    class Failing(Sources):
        def measure_noise(self, setting, fit, band, vctrl, icode, shared=None):
            raise noise.NoiseError("the isf run gave no edges")

    monkeypatch.setattr(bench, "DIVIDES", (12,))
    setting = types.SimpleNamespace(folder=tmp_path)
    with pytest.raises(noise.NoiseError):
        bench.random_jitter(model, Failing({}), setting, fit, bench.reachable_locks(model, fit))
    garbled = white(fit)
    garbled["regulator_v2_hz"] = [math.nan] * noise.OFFSETS_HZ.size
    with pytest.raises(model.FitError):
        run_random(fit, {3: garbled, 4: garbled}, tmp_path, monkeypatch)


# supply jitter

def supply(ring):
    return {"ripple_vpp": 0.01, "freq_hz": 10e6, "ring_hz_per_v": ring, "qbuffer_s_per_v": 0.0, "divider_s_per_v": 0.0,
            "pfd_s_per_v": 0.0, "pump_a_per_v": 0.0, "bias_a_per_v": 0.0, "details": {"ring_method": "ac"}}


class Supplies:
    def __init__(self, rings, transient):
        self.rings, self.transient, self.ripples = rings, transient, []
        self.with_transient = noise.with_transient

    def measure_supply(self, setting, fit, band, vctrl, shared=None):
        return supply(self.rings[band])

    def ripple_check(self, setting, band, vctrl, workers=1):
        self.ripples.append((band, vctrl, workers))
        if isinstance(self.transient, Exception):
            raise self.transient
        return self.transient, 3e9, 4e-12


def run_supply(fit, supplies, tmp_path):
    points = {12: {"band": 3, "vctrl": model.lock_vctrl(fit, 3, 12)}}
    highest = max(bench.reachable_locks(model, fit), key=lambda lock: lock[2])
    setting = types.SimpleNamespace(folder=tmp_path)
    return bench.supply_jitter(model, supplies, setting, fit, points, highest, 2)


@pytest.mark.parametrize("worse", [3, 4])
def test_supply_jitter_ripples_the_worst_case_in_either_order(tmp_path, only_twelve, worse):
    fit = banded(SLOWER)
    rings = {3: 1e7, 4: 1e7}
    rings[worse] = 3e7
    supplies = Supplies(rings, 4e7)
    result = run_supply(fit, supplies, tmp_path)
    assert [(band, workers) for band, _, workers in supplies.ripples] == [(worse, 2)]
    assert supplies.ripples[0][1] == pytest.approx(model.lock_vctrl(fit, worse, 12))
    assert result["band"] == worse


@pytest.mark.parametrize("transient", [4e7, 2e7])
def test_supply_jitter_takes_the_larger_of_ac_and_ripple(tmp_path, only_twelve, capsys, transient):
    fit = banded(SLOWER)
    result = run_supply(fit, Supplies({3: 3e7, 4: 1e7}, transient), tmp_path)
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("#"))
    ac, ripple = float(printed["dj_pp_ps_ac"]), float(printed["dj_pp_ps_ripple"])
    # the ring path alone is in the figure, so it scales with Hz/V
    assert ripple / ac == pytest.approx(transient / 3e7, rel=1e-3)
    assert float(printed["dj_pp_ps"]) == pytest.approx(max(ac, ripple), abs=1e-4)
    assert result["dj_pp_ps"] == pytest.approx(max(ac, ripple), abs=1e-4)


def test_supply_jitter_names_its_source(tmp_path, only_twelve, capsys):
    run_supply(banded(SLOWER), Supplies({3: 3e7, 4: 1e7}, 4e7), tmp_path)
    printed = capsys.readouterr().out
    assert "# dj_pp_ps taken from the ripple transient" in printed
    assert "4 ps step" in printed
    assert json.loads((tmp_path / "supply.json").read_text())["ripple"]["details"]["ring_step_s"] == 4e-12
    run_supply(banded(SLOWER), Supplies({3: 3e7, 4: 1e7}, 2e7), tmp_path)
    assert "# dj_pp_ps taken from the .ac" in capsys.readouterr().out


@pytest.mark.parametrize("transient", [noise.NoiseError("the ripple runs do not give matching edges"), math.nan, 0.0])
def test_supply_jitter_fails_when_the_ripple_run_does(tmp_path, only_twelve, transient):
    with pytest.raises(noise.NoiseError):
        run_supply(banded(SLOWER), Supplies({3: 3e7, 4: 1e7}, transient), tmp_path)
