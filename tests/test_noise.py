import json
import math
import types
from pathlib import Path

import numpy as np
import pytest

from sagtic import noise, spice

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 3e9


# rawfiles

def test_raw_spectrum_reads_every_vector():
    vectors = noise.read_raw(CASES / "noise_spectrum.txt")
    frequency, psd = noise.spectrum(vectors)
    assert frequency == pytest.approx([1e3, 1e6, 1e9])
    assert psd == pytest.approx([25e-24, 100e-24, 0.25e-24])


def test_device_noise_keeps_device_totals_and_squares_them():
    devices = noise.device_noise(noise.read_raw(CASES / "noise_spectrum.txt"))
    assert sorted(devices) == ["n.xa.n1", "r.xb.r1"]
    assert devices["n.xa.n1"] == pytest.approx([9e-24, 36e-24, 0.09e-24])
    assert sum(devices.values()) == pytest.approx(noise.spectrum(noise.read_raw(CASES / "noise_spectrum.txt"))[1])


def test_garbled_or_missing_rawfile_fails():
    with pytest.raises(noise.NoiseError, match="numbers"):
        noise.read_raw(CASES / "noise_garbled.txt")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(CASES / "noise_absent.raw")


def test_spectrum_without_output_fails():
    with pytest.raises(noise.NoiseError):
        noise.spectrum({"frequency": np.array([1.0])})
    with pytest.raises(noise.NoiseError):
        noise.device_noise({"frequency": np.array([1.0]), "onoise_spectrum": np.array([1.0])})


def test_offsets_outside_the_spectrum_fail():
    frequency = np.array([1e5, 1e9])
    with pytest.raises(noise.NoiseError):
        noise.at_offsets(frequency, np.array([1.0, 1.0]))


def test_offsets_interpolate_a_power_law_exactly():
    frequency = np.logspace(3, 10, 8)
    psd = 1e-20 * 1e6 / frequency
    assert noise.at_offsets(frequency, psd) == pytest.approx(1e-20 * 1e6 / noise.OFFSETS_HZ, rel=1e-9)
    assert noise.OFFSETS_HZ[0] == pytest.approx(1e4) and noise.OFFSETS_HZ[-1] == pytest.approx(125e6)
    assert np.all(np.diff(np.log10(noise.OFFSETS_HZ)) <= 0.1 + 1e-12)


# impulse sensitivity

def kicked_edges(kicks, steps, count=80, start=0.0):
    edges = start + np.arange(count) * PERIOD
    for kick, step in zip(kicks, steps):
        edges[edges > kick] += step
    return edges


def test_phase_steps_recover_known_steps_with_sign():
    kicks = np.array([10.3, 20.6, 31.1, 45.8]) * PERIOD
    steps = np.array([1.5e-12, -0.4e-12, 0.02e-12, -2e-12])
    found, period, scatter = noise.phase_steps(kicked_edges(kicks, steps), kicks, PERIOD)
    assert found == pytest.approx(steps, abs=1e-16)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert scatter < 1e-16


def test_phase_steps_leave_out_the_recovery():
    kicks = np.array([10.3, 20.6]) * PERIOD
    edges = kicked_edges(kicks, [1e-12, 1e-12])
    # the first edge after each kick is half a picosecond late while the amplitude recovers
    for kick in kicks:
        edges[np.searchsorted(edges, kick)] += 0.5e-12
    found, _, _ = noise.phase_steps(edges, kicks, PERIOD)
    assert found == pytest.approx([1e-12, 1e-12], abs=1e-16)


def test_phase_steps_need_an_edge_between_kicks():
    kicks = np.array([10.3, 10.6, 20.0]) * PERIOD
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(kicked_edges(kicks, [1e-12] * 3), kicks, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(np.arange(3) * PERIOD, kicks, PERIOD)


def test_kick_phases_from_the_edge_before():
    edges = np.arange(10) * PERIOD
    kicks = np.array([2.25, 5.75]) * PERIOD
    assert noise.kick_phases(edges, kicks, PERIOD) == pytest.approx([np.pi / 2, 3 * np.pi / 2])
    with pytest.raises(noise.NoiseError):
        noise.kick_phases(edges + PERIOD, np.array([0.5 * PERIOD]), PERIOD)


def test_a_delaying_kick_retards_the_phase():
    gamma = noise.isf([0.0], [1e-12], 4e-15, PERIOD)
    assert gamma[0] == pytest.approx(-2 * np.pi * 1e-12 / PERIOD / 4e-15)
    assert noise.isf([0.0], [-1e-12], 4e-15, PERIOD)[0] > 0


def test_kick_schedule_walks_one_cycle_with_doubled_pairs():
    times, charges, pairs = noise.isf_schedule(PERIOD)
    single = charges == noise.KICK_C
    assert single.sum() == noise.KICKS and len(pairs) == noise.DOUBLED
    phases = np.mod((times - times[0]) / PERIOD + 1e-9, 1)
    assert np.sort(phases[single]) == pytest.approx(np.arange(noise.KICKS) / noise.KICKS, abs=1e-6)
    for first, second in pairs:
        assert charges[second] == pytest.approx(2 * charges[first])
        assert times[second] - times[first] == pytest.approx(noise.KICK_SPACING * PERIOD)
    assert np.all(np.diff(times) >= noise.KICK_SPACING * PERIOD * 0.999)


def test_periodic_interpolation_wraps_round_the_cycle():
    phases = np.array([0.5, 2.0, 5.5])
    values = np.array([1.0, 3.0, -1.0])
    grid = np.array([0.0, 1.25, 2 * np.pi - 0.1])
    span = 2 * np.pi - 5.5 + 0.5
    expected_zero = -1.0 + (2 * np.pi - 5.5) / span * 2.0
    assert noise.periodic(phases, values, grid)[:2] == pytest.approx([expected_zero, 2.0])
    with pytest.raises(noise.NoiseError):
        noise.periodic([1.0, 1.0], [1.0, 2.0], grid)


def test_linearity_takes_the_strongest_pair_in_either_order():
    gamma = np.array([1.0, 1.1, -8.0, -8.8, 0.5, 2.0])
    assert noise.linearity(gamma, [(0, 1), (2, 3), (4, 5)]) == pytest.approx(1.1)
    assert noise.linearity(gamma, [(4, 5), (2, 3), (0, 1)]) == pytest.approx(1.1)
    gamma[2] = -0.1
    assert noise.linearity(gamma, [(0, 1), (2, 3), (4, 5)]) == pytest.approx(1.1)
    with pytest.raises(noise.NoiseError):
        noise.linearity(gamma, [])


# steps against a twin run

def drifting_trains(step_scale=None, jitter_s=0.0, outlier_s=0.5e-12, seed=7):
    """A twin edge train whose period drifts quadratically by 0.3% over the run, as the ss ring path's does tenfold,
    and the same train with a known step at each kick of the real schedule, one outlier edge inside a recovery window
    and optional seeded edge jitter. step_scale maps a kick's index to a factor on its step."""
    kicks, charges, pairs = noise.isf_schedule(PERIOD)
    count = int(np.ceil((kicks[-1] + noise.KICK_SPACING * PERIOD) / PERIOD))
    share = np.arange(count) / count
    periods = PERIOD * (1 + 0.002 * share + 0.001 * share ** 2)
    twin = np.concatenate([[0.0], np.cumsum(periods[:-1])])
    # the sensitivity follows each kick's phase on the drifting train, as a real ring's does
    before = np.searchsorted(twin, kicks) - 1
    phases = 2 * np.pi * (kicks - twin[before]) / (twin[before + 1] - twin[before])
    known = charges / noise.KICK_C * (0.4e-12 * np.sin(phases + 0.3) + 0.1e-12)
    for index, factor in (step_scale or {}).items():
        known[index] *= factor
    kicked = twin.copy()
    for kick, step in zip(kicks, known):
        kicked[twin > kick] += step
    kicked[np.searchsorted(twin, kicks[5])] += outlier_s
    kicked += np.random.default_rng(seed).normal(0, jitter_s, count) if jitter_s else 0
    return kicked, twin, kicks, charges, pairs, known


def test_twin_steps_recover_known_steps_under_a_quadratic_drift():
    kicked, twin, kicks, charges, pairs, known = drifting_trains()
    first = np.searchsorted(twin, noise.SETTLE_S / 2)
    steps, period, scatter = noise.twin_steps(kicked[first:], twin[first:], kicks, PERIOD)
    # far tighter than any factor of 2 or swapped sign, on every kick
    assert np.all(np.abs(steps - known) < 1e-3 * np.abs(known))
    assert np.abs(known).min() > 10e-15
    assert period == pytest.approx((twin[-1] - twin[first]) / (twin.size - first - 1))
    assert scatter < 1e-20


def test_the_common_period_fit_reads_the_drift_as_steps():
    kicked, twin, kicks, charges, pairs, known = drifting_trains()
    found = noise.isf_figures(kicked, twin, kicks, charges, pairs, noise.SETTLE_S / 2)
    assert np.max(np.abs(found["period_fit"]["steps"] - known)) > 0.1e-12
    assert found["period_fit"]["linearity"]["failures"]
    assert np.max(np.abs(found["twin"]["steps"] - known)) < 1e-18


def test_a_linear_ring_passes_the_check_with_its_figures():
    kicked, twin, kicks, charges, pairs, known = drifting_trains(jitter_s=1e-15)
    found = noise.isf_figures(kicked, twin, kicks, charges, pairs, noise.SETTLE_S / 2)["twin"]
    figures = noise.check_linearity(found["linearity"])
    # singles of about 106 and -126 fs at the fifth and sixth doubled kicks against an rms of 319 fs: not judged
    assert figures["pairs"] == [[0, 1], [6, 7], [12, 13], [18, 19], [36, 37], [42, 43]]
    assert figures["ratios"] == pytest.approx([1] * 6, abs=0.02)
    assert figures["threshold_s"] == pytest.approx(0.1 * abs(known[0]), rel=0.02)
    assert 0 < figures["scatter_s"] < 2e-15 and figures["failures"] == []
    expected = noise.isf(found["phases"], known, charges, found["period"])
    assert found["gamma"] == pytest.approx(expected, abs=0.02 * np.abs(expected).max())


@pytest.mark.parametrize("factor", [2.0, -1.0, 1.2])
def test_a_doubled_kick_off_its_single_fails(factor):
    kicked, twin, kicks, charges, pairs, _ = drifting_trains(step_scale={13: factor})
    found = noise.isf_figures(kicked, twin, kicks, charges, pairs, noise.SETTLE_S / 2)["twin"]
    assert found["linearity"]["ratios"][2] == pytest.approx(factor, rel=0.02)
    with pytest.raises(noise.NoiseError, match="the doubled kick 13 gives"):
        noise.check_linearity(found["linearity"])


def test_a_doubled_kick_within_the_tolerance_passes():
    kicked, twin, kicks, charges, pairs, _ = drifting_trains(step_scale={13: 1.1, 37: 0.9})
    found = noise.isf_figures(kicked, twin, kicks, charges, pairs, noise.SETTLE_S / 2)["twin"]
    ratios = noise.check_linearity(found["linearity"])["ratios"]
    assert ratios == pytest.approx([1.0, 1.0, 1.1, 1.0, 0.9, 1.0], abs=0.02)


def test_a_scatter_above_a_tenth_of_the_smallest_judged_step_fails():
    kicked, twin, kicks, charges, pairs, _ = drifting_trains(jitter_s=60e-15)
    figures = noise.isf_figures(kicked, twin, kicks, charges, pairs, noise.SETTLE_S / 2)["twin"]["linearity"]
    assert figures["scatter_s"] > figures["threshold_s"]
    assert any("edge scatter" in failure for failure in figures["failures"])
    with pytest.raises(noise.NoiseError, match="edge scatter"):
        noise.check_linearity(figures)


def test_fewer_than_two_judged_pairs_fail():
    kicked, twin, kicks, charges, pairs, _ = drifting_trains()
    steps, period, scatter = noise.twin_steps(kicked, twin, kicks, PERIOD)
    phases = noise.kick_phases(kicked, kicks, period)
    figures = noise.linearity_figures(steps, charges, [pairs[2], pairs[4]], scatter, phases)
    assert figures["pairs"] == [[12, 13]]
    with pytest.raises(noise.NoiseError, match="2 are needed"):
        noise.check_linearity(figures)
    with pytest.raises(noise.NoiseError):
        noise.linearity_figures(steps, charges, [], scatter, phases)
    with pytest.raises(noise.NoiseError):
        noise.linearity_figures(steps, charges[:-1], pairs, scatter, phases)
    with pytest.raises(noise.NoiseError):
        noise.linearity_figures(steps, charges, pairs, scatter, phases[:-1])


def test_a_last_edge_lost_at_the_stop_time_still_matches():
    kicked, twin, kicks, charges, pairs, known = drifting_trains()
    first = np.searchsorted(twin, noise.SETTLE_S / 2)
    steps, _, _ = noise.twin_steps(kicked[first:-1], twin[first:], kicks, PERIOD)
    assert np.all(np.abs(steps - known) < 1e-3 * np.abs(known))


def test_garbled_or_missing_twin_fails():
    kicked, twin, kicks, charges, pairs, _ = drifting_trains()
    start = noise.SETTLE_S / 2
    with pytest.raises(noise.NoiseError, match="cannot be matched"):
        noise.twin_steps(kicked, twin[:-5], kicks, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.twin_steps(kicked, None, kicks, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.isf_figures(kicked, np.array([]), kicks, charges, pairs, start)
    # one spurious edge in the middle and the last one gone: equal counts, but every later pair is a period apart
    extra = np.sort(np.concatenate([kicked[:-1], [kicked[60] + PERIOD / 2]]))
    with pytest.raises(noise.NoiseError, match="quarter"):
        noise.isf_figures(extra, twin, kicks, charges, pairs, start)
    with pytest.raises(noise.NoiseError):
        noise.twin_steps(kicked[::-1], twin, kicks, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.isf_figures(kicked, twin, kicks, charges[:-1], pairs, start)


def test_twin_deck_is_the_kicked_deck_without_the_kick_source():
    setting = types.SimpleNamespace(cells="", wscale=1.0, vdd=0.7)
    fit = {"ring": {"2": [3e9, 10e9, 0.0]}}
    kicked, twin, kicks, charges, pairs = noise.isf_decks(setting, fit, 2, 0.37)
    kicked_lines, twin_lines = kicked.splitlines(), twin.splitlines()
    assert [line for line in kicked_lines if not line.startswith("Ikick ")] == twin_lines
    assert len(kicked_lines) == len(twin_lines) + 1
    assert not any(line.startswith("Ikick") for line in twin_lines)
    assert "set num_threads=1" in twin_lines and any(line.startswith(".tran 1p ") for line in twin_lines)
    assert kicks.size == charges.size == noise.KICKS + noise.DOUBLED and len(pairs) == noise.DOUBLED


def test_the_isf_pair_takes_the_bias_levels_as_sources_where_the_bench_holds_them():
    bias = {"ibp": 0.39, "ibn": 0.29, "ibpump": 0.30, "low": 0.30, "mid": 0.37, "high": 0.44}
    setting = types.SimpleNamespace(cells="", wscale=1.0, vdd=0.7, bias=bias)
    fit = {"ring": {"2": [3e9, 10e9, 0.0]}}
    kicked, twin, *_ = noise.isf_decks(setting, fit, 2, 0.37)
    for text in (kicked, twin):
        assert "Vbiasibn ibn 0 0.29" in text and "Vbiasvpre vpre 0 0.37" in text
        assert not any(line.startswith("xbias ") for line in text.splitlines())
    plain = noise.isf_decks(types.SimpleNamespace(cells="", wscale=1.0, vdd=0.7), fit, 2, 0.37)[0]
    assert any(line.startswith("xbias ") for line in plain.splitlines())


def test_isf_run_runs_both_decks_and_times_each(monkeypatch, tmp_path):
    setting = types.SimpleNamespace(cells="", wscale=1.0, vdd=0.7, header="", folder=tmp_path)

    def simulate(setting, text, name):
        folder = tmp_path / "noise" / name
        folder.mkdir(parents=True)
        (folder / "waves.txt").write_text(f"time v(p1)\n0 {int('Ikick' in text)}\n1e-9 1\n")

    monkeypatch.setattr(noise, "simulate", simulate)
    table, twin, kicks, charges, pairs, cpu = noise.isf_run(setting, {"ring": {"2": [3e9, 10e9, 0.0]}}, 2, 0.37)
    assert table["v(p1)"][0] == 1 and twin["v(p1)"][0] == 0
    assert sorted(cpu) == ["kicked", "twin"] and all(seconds >= 0 for seconds in cpu.values())


def fake_noise_run(monkeypatch, tmp_path, step_scale=None):
    """measure_noise on the drifting trains, with every simulation replaced. Returns the setting and the list of the
    source runs that were reached after the impulse sensitivity."""
    kicked, twin, kicks, charges, pairs, _ = drifting_trains(step_scale)
    time = np.linspace(0, kicks[-1] + noise.KICK_SPACING * PERIOD, 11)
    tables = [{"time": time, "v(p1)": np.full(time.size, marker), "v(vreg)": np.full(time.size, 0.4),
               "i(vring)": np.full(time.size, 4e-3)} for marker in (1.0, 0.0)]
    monkeypatch.setattr(noise, "isf_run", lambda *args: (*tables, kicks, charges, pairs, {"kicked": 5.0, "twin": 4.0}))
    monkeypatch.setattr(noise.measure, "edges", lambda time, signal, level: kicked if signal[0] else twin)
    monkeypatch.setattr(noise, "cycle_samples", lambda table, first: ([{}] * noise.PHASE_POINTS, PERIOD))
    white = {"a": np.full(noise.PHASE_POINTS, 1e-24)}
    monkeypatch.setattr(noise, "ring_noise", lambda setting, band, samples, gamma: (
        noise.phase_noise(gamma, white, {}, noise.OFFSETS_HZ) + 10 * math.log10(8), white, {}))
    reached = []
    silent = np.zeros(noise.OFFSETS_HZ.size)
    monkeypatch.setattr(noise, "pump_noise",
                        lambda *args: reached.append("pump") or (silent, silent, {"pump_up_a": 1e-5}))
    monkeypatch.setattr(noise, "regulator_noise", lambda *args: (silent, {}))
    monkeypatch.setattr(noise, "timing_noise", lambda *args: (0.0, 0.0))
    setting = types.SimpleNamespace(folder=tmp_path)
    (tmp_path / "noise").mkdir()
    return setting, reached


def test_noise_run_reports_both_methods_and_the_cpu_of_both_runs(monkeypatch, tmp_path):
    setting, reached = fake_noise_run(monkeypatch, tmp_path)
    fit = {"fref": 250e6, "temp": 25, "filter": {"r1": 2500}, "pfd": {"reset_s": 48e-12}}
    details = noise.measure_noise(setting, fit, 2, 0.37, 5)["details"]
    assert reached == ["pump"]
    assert details["linearity_ratios"] == pytest.approx([1] * 6, abs=0.02)
    assert details["linearity_pairs"] == [[0, 1], [6, 7], [12, 13], [18, 19], [36, 37], [42, 43]]
    assert details["edge_scatter_s"] < 1e-20 and details["scatter_threshold_s"] > 20e-15
    assert details["period_fit_linearity_failures"]
    assert details["cpu_isf_kicked_s"] == 5.0 and details["cpu_isf_twin_s"] == 4.0
    assert details["ring_free_jitter_s"] > 0 and details["isf_rms_rad_per_c"] > 0
    saved = json.loads((tmp_path / "noise" / "isf_b2_v0.3700.json").read_text())
    assert saved["linearity_ratios"] == pytest.approx(details["linearity_ratios"])


def test_noise_run_stops_with_its_reason_when_the_check_fails(monkeypatch, tmp_path):
    setting, reached = fake_noise_run(monkeypatch, tmp_path, step_scale={13: -1.0})
    with pytest.raises(noise.NoiseError, match="doubled kick 13 gives -(1.0|0.99)"):
        noise.measure_noise(setting, {"fref": 250e6}, 2, 0.37, 5)
    assert reached == []
    saved = json.loads((tmp_path / "noise" / "isf_b2_v0.3700.json").read_text())
    assert saved["linearity_ratios"][2] == pytest.approx(-1.0, rel=0.02) and saved["linearity_failures"]


# phase noise

def test_white_noise_gives_the_hajimiri_lee_level():
    gamma = np.full(8, 2e12)
    white = {"a": np.full(8, 1e-22)}
    offsets = np.array([1e6, 2e6])
    level = noise.phase_noise(gamma, white, {}, offsets)
    expected = 10 * np.log10(4e24 * 1e-22 / (2 * (2 * np.pi * 1e6) ** 2))
    assert level[0] == pytest.approx(expected, abs=1e-9)
    assert level[1] - level[0] == pytest.approx(-20 * np.log10(2), abs=1e-9)


def test_white_noise_follows_the_rms_of_the_sensitivity():
    phases = 2 * np.pi * np.arange(24) / 24
    gamma = 3e12 * np.sin(phases)
    white = {"a": np.full(24, 1e-22)}
    level = noise.phase_noise(gamma, white, {}, np.array([1e6]))[0]
    assert level == pytest.approx(10 * np.log10(4.5e24 * 1e-22 / (2 * (2 * np.pi * 1e6) ** 2)), abs=1e-9)


def test_flicker_goes_with_the_mean_of_the_sensitivity():
    phases = 2 * np.pi * np.arange(24) / 24
    offsets = np.array([1e4, 1e6])
    flicker = {"a": np.tile(1e-20 * 1e4 / offsets, (24, 1))}
    white = {"a": np.zeros(24)}
    balanced = noise.phase_noise(3e12 * np.sin(phases), white, flicker, offsets)
    assert np.all(balanced < -300)
    offset = noise.phase_noise(1e12 + 3e12 * np.sin(phases), white, flicker, offsets)
    assert offset == pytest.approx(10 * np.log10(1e24 * 1e-20 * 1e4 / offsets / (2 * (2 * np.pi * offsets) ** 2)))
    with pytest.raises(noise.NoiseError):
        noise.phase_noise(np.ones(24), white, {"a": np.ones((23, 2))}, offsets)


def test_split_phase_separates_white_and_flicker():
    frequency = np.logspace(3, 10, 71)
    table = [(frequency, {"a": 1e-22 * (1 + 1e7 / frequency) * scale}) for scale in (1.0, 2.0)]
    white, flicker = noise.split_phase(table, noise.OFFSETS_HZ, 2)
    assert white["a"] == pytest.approx([1e-22, 2e-22], rel=1e-2)
    assert flicker["a"][1, 0] == pytest.approx(2e-22 * 1e7 / 1e4, rel=1e-2)


def test_integrated_jitter_of_a_flat_curve():
    offsets = np.array([1e4, 1e8])
    jitter = noise.integrated_ring_jitter(offsets, [-100.0, -100.0], 3e9)
    assert jitter == pytest.approx(math.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * np.pi * 3e9))


def test_db_sum():
    assert noise.add_dbc(-100.0, -100.0) == pytest.approx(-100 + 10 * np.log10(2))


# gated pump noise

def test_gated_white_noise_scales_with_the_duty():
    frequency = np.logspace(3, 10, 71)
    level = noise.gated(frequency, np.full(71, 1e-23), 0.01, 250e6)
    assert level == pytest.approx(np.full(noise.OFFSETS_HZ.size, 1e-25))


def test_gated_flicker_scales_with_the_duty_squared():
    frequency = np.logspace(3, 10, 71)
    level = noise.gated(frequency, 1e-23 * 1e9 / frequency, 0.01, 250e6)
    assert level[0] == pytest.approx(1e-4 * 1e-23 * 1e5 + 0.0099 * 1e-23 * 4, rel=1e-6)


# supply

def ripple_edges(carrier, deviation, ripple, sign):
    time = np.linspace(0, 110e-9, 2_000_001)
    # a slow settling common to both runs, which the difference must remove
    drift = 2e-4 * np.exp(-time / 40e-9)
    phase = carrier * (time + drift * time) + sign * deviation / (2 * np.pi * ripple) * np.sin(2 * np.pi * ripple * time + 0.3)
    return np.interp(np.arange(1, math.floor(phase[-1])), phase, time)


def test_modulation_recovers_a_known_deviation():
    carrier, deviation, ripple = 3e9, 0.4e6, 10e6
    plus, minus = (ripple_edges(carrier, deviation, ripple, sign) for sign in (1, -1))
    found, frequency = noise.modulation(plus, minus, ripple, 3e-9)
    assert found == pytest.approx(deviation, rel=0.01)
    assert frequency == pytest.approx(carrier, rel=1e-3)
    found, _ = noise.modulation(minus, plus, ripple, 3e-9)
    assert found == pytest.approx(deviation, rel=0.01)


def test_modulation_needs_matching_runs():
    plus, minus = (ripple_edges(3e9, 0.4e6, 10e6, sign) for sign in (1, -1))
    with pytest.raises(noise.NoiseError):
        noise.modulation(plus[1:], minus, 10e6, 3e-9)
    with pytest.raises(noise.NoiseError):
        noise.modulation(plus[:10], minus[:10], 10e6, 0)


def test_edge_delays_and_sensitivity_sign():
    time = np.linspace(0, 10e-9, 100_001)
    start = np.sin(2 * np.pi * 1e9 * time)
    end = np.sin(2 * np.pi * 1e9 * (time - 30e-12))
    delay = noise.edge_delays(time, start, 0.0, end, 0.0, 1e-9)
    assert delay == pytest.approx(30e-12, abs=0.2e-12)
    assert noise.sensitivity(30e-12, 31e-12) == pytest.approx(1e-12 / 0.01)
    assert noise.sensitivity(31e-12, 30e-12) < 0
    with pytest.raises(noise.NoiseError):
        noise.edge_delays(time, start, 2.0, end, 0.0, 1e-9)


def test_crossing_needs_exactly_one():
    assert noise.crossing([0, 1, 2, 3], [3, 2, 1, 0]) == (1, pytest.approx(0.5))
    with pytest.raises(noise.NoiseError):
        noise.crossing([0, 1, 2], [5, 6, 7])


def test_fit_curves():
    fit = {"ring": {"4": [2.8e9, 10e9, -30e9]}, "ring_current": [6e-3, 37e-3], "pfd": {"reset_s": 48e-12}, "fref": 250e6}
    assert noise.ring_frequency(fit, 4, 0.47) == pytest.approx(2.8e9 + 1e9 - 0.3e9)
    assert noise.ring_gain(fit, 4, 0.47) == pytest.approx(10e9 - 6e9)
    assert noise.ring_current(fit, 0.27) == pytest.approx(6e-3 - 3.7e-3)
    assert noise.reset_duty(fit) == pytest.approx(0.012)
    with pytest.raises(KeyError):
        noise.ring_gain(fit, 3, 0.4)


def test_lock_code_follows_the_slope():
    # 9 GHz/V at 3 GHz asks for 1.65e-4 / 3 V^-1 = 55.0 uA, 44.0 units less 16, code 28; twice the slope halves
    # the current to code 6
    fit = {"ring": {"4": [3e9, 9e9, 0.0]}, "fref": 250e6}
    assert noise.lock_code(fit, 4, 0.37) == 28
    fit["ring"]["4"] = [3e9, 18e9, 0.0]
    assert noise.lock_code(fit, 4, 0.37) == 6
    fit["ring"]["4"] = [3e9, 40e9, 0.0]
    assert noise.lock_code(fit, 4, 0.37) == 0
    fit["ring"]["4"] = [3e9, 4e9, 0.0]
    assert noise.lock_code(fit, 4, 0.37) == 31


def test_tap_waveform_repeats_the_cycle_with_its_shift():
    time = np.linspace(0, 3 * PERIOD, 3001)
    signal = np.sin(2 * np.pi * time / PERIOD)
    text = noise.tap_waveform(time, signal, PERIOD, PERIOD, 2, points=4)(0.25)
    pairs = np.array(text[4:-1].split(), float).reshape(-1, 2)
    assert pairs[:, 0] == pytest.approx((np.arange(8) / 4 + 0.25) * PERIOD)
    assert pairs[:, 1] == pytest.approx([0, 1, 0, -1] * 2, abs=1e-3)


def test_r1_noise_is_four_k_t_r():
    fit = {"temp": 25, "filter": {"r1": 2500}}
    assert noise.r1_noise(fit) == pytest.approx(4.1159e-17, rel=1e-4)
    fit["temp"] = 125
    assert noise.r1_noise(fit) == pytest.approx(4.1159e-17 * 398.15 / 298.15, rel=1e-4)


def ripple_table(sign, carrier=1e9, deviation=0.4e6):
    time = np.arange(0, noise.SETTLE_S + 1 / noise.RIPPLE_HZ, 2e-12)
    drift = 2e-4 * np.exp(-time / 40e-9)
    phase = 1.0 + 2 * np.pi * carrier * (time + drift * time)
    phase += sign * deviation / noise.RIPPLE_HZ * np.sin(2 * np.pi * noise.RIPPLE_HZ * time + 0.3)
    return {"time": time, "v(p1)": 0.2 + 0.2 * np.sin(phase), "v(vreg)": np.full(time.size, 0.4)}


@pytest.mark.parametrize("workers", [1, 2])
def test_ripple_check_gives_hz_per_volt_of_ripple(monkeypatch, workers):
    runs = []

    def run(setting, band, vctrl, sign, step, cycles=1):
        runs.append((sign, step))
        return ripple_table(sign)

    monkeypatch.setattr(noise, "ripple_run", run)
    per_volt, frequency, step = noise.ripple_check(None, 4, 0.38, workers)
    # 0.4 MHz of deviation for 5 mV of peak ripple
    assert per_volt == pytest.approx(0.4e6 / 0.005, rel=0.01)
    assert frequency == pytest.approx(1e9, rel=1e-3)
    assert step == 4e-12
    assert sorted(runs) == [(-1, 4e-12), (1, 4e-12)]


def test_ripple_steps_are_four_then_two_and_a_half_ps():
    assert noise.RIPPLE_STEPS_S == (4e-12, 2.5e-12)


@pytest.mark.parametrize("failing", [1, -1])
def test_ripple_check_reruns_both_signs_at_the_shorter_step(monkeypatch, failing):
    runs = []

    def run(setting, band, vctrl, sign, step, cycles=1):
        runs.append((sign, step))
        if sign == failing and step > 3e-12:
            raise spice.SimulationError("ripple.sp: Timestep too small")
        return ripple_table(sign)

    monkeypatch.setattr(noise, "ripple_run", run)
    per_volt, _, step = noise.ripple_check(None, 4, 0.38, 1)
    assert step == 2.5e-12
    assert per_volt == pytest.approx(0.4e6 / 0.005, rel=0.01)
    assert sorted(entry for entry in runs if entry[1] == 2.5e-12) == [(-1, 2.5e-12), (1, 2.5e-12)]


def test_ripple_check_fails_when_every_step_fails(monkeypatch):
    steps = []

    def run(setting, band, vctrl, sign, step, cycles=1):
        if sign < 0:
            steps.append(step)
            raise spice.SimulationError("ripple_minus.sp: Timestep too small")
        return ripple_table(sign)

    monkeypatch.setattr(noise, "ripple_run", run)
    with pytest.raises(spice.SimulationError):
        noise.ripple_check(None, 4, 0.38, 2)
    assert steps == [4e-12, 2.5e-12]


def ring_path_deck(monkeypatch, tmp_path, action):
    """The deck text that one ring path run hands to ngspice, with the run itself left out."""
    decks = []
    setting = types.SimpleNamespace(cells="", wscale=1.0, vdd=0.7, header="", folder=tmp_path)
    monkeypatch.setattr(noise, "simulate", lambda setting, text, name: decks.append(text))
    monkeypatch.setattr(noise.measure, "read_table", lambda path: None)
    action(setting)
    return decks[0]


@pytest.mark.parametrize("step", [4e-12, 2.5e-12])
def test_ripple_run_takes_its_step(monkeypatch, tmp_path, step):
    deck = ring_path_deck(monkeypatch, tmp_path, lambda setting: noise.ripple_run(setting, 4, 0.38, 1, step))
    assert f".tran 1p {noise.SETTLE_S + 1 / noise.RIPPLE_HZ:.6e} 0 {step:g}" in deck.splitlines()


def test_ring_snapshot_keeps_two_and_a_half_ps(monkeypatch, tmp_path):
    deck = ring_path_deck(monkeypatch, tmp_path, lambda setting: noise.ring_snapshot(setting, 4, 0.38, 1 / 3e9))
    assert any(line.startswith(".tran 1p ") and line.endswith(" 0 2.5e-12") for line in deck.splitlines())


def test_timing_noise_runs_each_stage_once_across_lock_points(monkeypatch):
    runs = []

    def stage_jitter(setting, name, fins, load_fins, load_f):
        runs.append(name)
        return 1e-13 * fins

    monkeypatch.setattr(noise, "stage_jitter", stage_jitter)
    found = {}
    first = noise.timing_noise(None, "qbuffer", 3e9, found)
    second = noise.timing_noise(None, "qbuffer", 2.5e9, found)
    assert runs == ["qbuffer_stage0", "qbuffer_stage1", "qbuffer_stage2"]
    assert first[1] == second[1]
    assert second[0] == pytest.approx(first[0] * 3e9 / 2.5e9)
    alone = noise.timing_noise(None, "qbuffer", 2.5e9)
    assert alone == pytest.approx(second) and len(runs) == 6


def test_with_transient_keeps_the_ac_figure_beside():
    supply = {"ring_hz_per_v": 1.2e7, "qbuffer_s_per_v": 1e-12, "details": {"ring_method": "ac", "icode": 10}}
    result = noise.with_transient(supply, 1.3e7, 3e9, 4e-12)
    assert result["ring_hz_per_v"] == 1.3e7 and result["qbuffer_s_per_v"] == 1e-12
    assert result["details"] == {"ring_method": "transient", "icode": 10, "ring_hz_per_v_ac": 1.2e7,
                                      "ring_hz_transient": 3e9, "ring_step_s": 4e-12}
    assert supply["ring_hz_per_v"] == 1.2e7 and supply["details"]["ring_method"] == "ac"
    for transient, frequency in ((math.nan, 3e9), (0.0, 3e9), (-1e7, 3e9), (1e7, math.inf)):
        with pytest.raises(noise.NoiseError):
            noise.with_transient(supply, transient, frequency, 4e-12)
