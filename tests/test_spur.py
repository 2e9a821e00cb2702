import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sagtic import characterise, loop, measure, model, spice, spur

CASES = Path(__file__).parent / "cases"
FREF = 250e6


def uneven_time(cycles, seed=3):
    """Sample times as an adaptive step leaves them: dense near the edges, sparse between."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(1e-12, 20e-12, int(cycles / FREF / 10e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= cycles / FREF]


def ripple(time, amplitude, drift=0.0, pulse=0.0):
    """vreg about 0.36 V with a fundamental of the given peak amplitude, a straight-line drift in V/s and a narrow
    pulse once a cycle, which puts most of its energy into the harmonics."""
    phase = (time * FREF) % 1
    return (0.36 + drift * time + amplitude * np.cos(2 * np.pi * FREF * time + 0.7)
            + pulse * np.exp(-((phase - 0.3) / 0.01) ** 2))


def clock(time, delay, high=0.7, ramp=20e-12):
    """A reference-rate clock rising through high/2 at delay + k/fref, with linear ramps."""
    period = 1 / FREF
    since = (time - delay + period / 4) % period - period / 4
    rising = np.clip(0.5 + since / ramp, 0, 1)
    falling = np.clip(0.5 - (since - period / 2) / ramp, 0, 1)
    return high * np.where(since < period / 4, rising, falling)


def test_fourier_recovers_amplitude_and_drift():
    time = uneven_time(20)
    clean, drift = spur.fourier(time, ripple(time, 150e-6, drift=2e3), FREF)
    assert clean == pytest.approx(150e-6, rel=2e-3)
    assert drift == pytest.approx(2e3, rel=1e-2)

    # the pulse adds its own fundamental, 2 sqrt(pi) w exp(-(pi w)^2) of its height at its phase
    pulse = 1e-3 * 2 * np.sqrt(np.pi) * 0.01 * np.exp(-(np.pi * 0.01) ** 2) * np.exp(-2j * np.pi * 0.3)
    expected = abs(150e-6 * np.exp(0.7j) + pulse)
    assert spur.fourier(time, ripple(time, 150e-6, drift=2e3, pulse=1e-3), FREF)[0] == pytest.approx(expected, rel=1e-2)


def test_fourier_separates_drift_from_fundamental():
    time = uneven_time(20)
    # 2 mV of drift over the window dwarfs 50 uV of ripple, and a line fitted alone would leave a false fundamental
    amplitude, _ = spur.fourier(time, ripple(time, 50e-6, drift=2.5e4), FREF)
    assert amplitude == pytest.approx(50e-6, rel=2e-3)
    still, _ = spur.fourier(time, ripple(time, 0.0, drift=2.5e4), FREF)
    assert still < 0.5e-6


def test_fourier_takes_the_last_cycles_only():
    time = uneven_time(20)
    signal = np.where(time < 10 / FREF, ripple(time, 400e-6), ripple(time, 100e-6))
    assert spur.fourier(time, signal, FREF)[0] == pytest.approx(100e-6, rel=2e-3)
    assert spur.fourier(time, signal, FREF, cycles=16)[0] > 150e-6


def test_fourier_of_a_pulse_train():
    time = uneven_time(12)
    # a Gaussian pulse of 1 mV and 0.01 cycle width holds 2 sqrt(pi) 0.01 exp(-(pi 0.01)^2) mV at the fundamental
    expected = 1e-3 * 2 * np.sqrt(np.pi) * 0.01 * np.exp(-(np.pi * 0.01) ** 2)
    amplitude, _ = spur.fourier(time, ripple(time, 0.0, pulse=1e-3), FREF)
    assert amplitude == pytest.approx(expected, rel=1e-2)


def test_fourier_needs_eight_cycles():
    time = uneven_time(7.5)
    with pytest.raises(measure.MeasureError):
        spur.fourier(time, ripple(time, 100e-6), FREF)
    table = measure.read_table(CASES / "spur_short.txt")
    with pytest.raises(measure.MeasureError):
        spur.fourier(table["time"], table["v(vreg)"], FREF)


def test_fourier_rejects_bad_traces():
    with pytest.raises(measure.MeasureError):
        spur.fourier([0, 1e-9, 2e-9], [0.36, 0.36], FREF)
    with pytest.raises(measure.MeasureError):
        spur.fourier([0, 2e-9, 1e-9], [0.36, 0.36, 0.36], FREF)
    with pytest.raises(measure.MeasureError):
        spur.fourier([0, 1e-9, 2e-9], [0.36, np.nan, 0.36], FREF)


def test_sideband_of_known_modulation():
    # 10 GHz/V and 100 uV make 1 MHz of deviation, beta 0.004 at 250 MHz, each sideband beta/2
    assert spur.sideband_dbc(10e9, 100e-6, FREF) == pytest.approx(20 * np.log10(0.002), abs=1e-9)
    assert spur.sideband_dbc(10e9, 100e-6, FREF) == pytest.approx(-53.979, abs=1e-3)
    assert spur.sideband_dbc(10e9, 200e-6, FREF) - spur.sideband_dbc(10e9, 100e-6, FREF) == pytest.approx(6.0206, abs=1e-3)
    assert spur.sideband_dbc(20e9, 100e-6, FREF) > spur.sideband_dbc(10e9, 100e-6, FREF) + 6


def test_sideband_needs_a_ripple_and_a_gain():
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(10e9, 0.0, FREF)
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(-10e9, 100e-6, FREF)
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(np.nan, 100e-6, FREF)


def test_static_offset_sign_and_size():
    time = np.arange(0, 12 / FREF, 2e-12)
    offset, errors = spur.static_offset(time, clock(time, 3e-9), clock(time, 3e-9 + 12e-12), 0.35)
    assert offset == pytest.approx(12e-12, abs=0.1e-12)
    assert errors.size == 8
    early, _ = spur.static_offset(time, clock(time, 3e-9), clock(time, 3e-9 - 7e-12), 0.35)
    assert early == pytest.approx(-7e-12, abs=0.1e-12)


def test_static_offset_takes_the_last_cycles():
    time = np.arange(0, 20 / FREF, 2e-12)
    # div 40 ps late through cycle 10, then 5 ps late
    delay = np.where(time < 10.5 / FREF, 40e-12, 5e-12)
    offset, _ = spur.static_offset(time, clock(time, 0.5e-9), clock(time - delay, 0.5e-9), 0.35)
    assert offset == pytest.approx(5e-12, abs=0.1e-12)


def test_static_offset_fails_out_of_lock_or_short():
    time = np.arange(0, 12 / FREF, 2e-12)
    with pytest.raises(measure.MeasureError):
        spur.static_offset(time, clock(time, 1e-9), clock(time, 2e-9), 0.35)
    table = measure.read_table(CASES / "spur_short.txt")
    with pytest.raises(measure.MeasureError):
        spur.static_offset(table["time"], table["v(ref)"], table["v(div)"], 0.35)


def test_figures_on_a_locked_trace():
    time = np.arange(0, 20 / FREF, 2e-12)
    table = {"time": time, "v(ref)": clock(time, 0.5e-9), "v(div)": clock(time, 0.5e-9 + 3e-12),
             "v(vctrl)": 0.38 + 400e-6 * np.sin(2 * np.pi * FREF * time), "v(vreg)": 0.36 + 100e-6 * np.sin(2 * np.pi * FREF * time)}
    # slope at 0.36 V is 12 GHz/V - 2 x 100 GHz/V^2 x 0.01 V = 10 GHz/V
    found = spur.figures(table, {"fc1": 12e9, "fc2": 100e9}, 0.7, lambda text: None)
    assert found["ring_gain_vreg_ghz_per_v"] == pytest.approx(10.0, rel=1e-3)
    assert found["ripple_vreg_uv"] == pytest.approx(100, rel=1e-3)
    assert found["ripple_vctrl_uv"] == pytest.approx(400, rel=1e-3)
    assert found["ref_spur_dbc"] == pytest.approx(-53.979, abs=0.01)
    assert found["static_phase_offset_ps"] == pytest.approx(3, abs=0.1)


def test_figures_fail_on_garbled_or_missing_columns():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "spur_garbled.txt")
    table = measure.read_table(CASES / "spur_unnamed.txt")
    with pytest.raises(measure.MeasureError):
        spur.figures(table, {"fc1": 12e9, "fc2": 0.0}, 0.7, lambda text: None)


# ring stand-in fit

LEVELS = {"low": 0.30, "mid": 0.37, "high": 0.44}


def ring_hz(band, vctrl):
    """Bands 12% apart from 5.1 GHz at 0.37 V, 12 GHz/V each. Band 4 runs 2% above 3 GHz at the mid preset."""
    return 5.1e9 * 0.88 ** band + 12e9 * (vctrl - 0.37)


def fake_runs(monkeypatch):
    runs = {"ring": [], "model": []}

    def run(text, folder, name, header=""):
        band, level = re.fullmatch(r"ring_b(\d)_(low|mid|high)", name).groups()
        assert re.search(rf"(?m)^\.param .*\bband={band}\b", text)
        assert re.search(r"(?m)^\.param .*\bpreset=1\b", text)
        assert "rise=8" in text and "xring " in text and "xregulator " in text
        runs["ring"].append(name)
        vctrl = LEVELS[level]
        return (f"ring_hz = {ring_hz(int(band), vctrl):.6e}\nvctrl_v = {vctrl}\n"
                f"ring_a = {4.4e-3 * ((vctrl + 0.01) / 0.37) ** 2.5:.6e}\nvreg_v = {vctrl + 0.01}\n")

    def run_deck(setting, name, params=None):
        runs["model"].append((name, params))
        return "regulator_pole_hz = 2.1e8\nvctrl_max_v = 0.552\nvreg_tangent_5mv_v = 0.452\n", 0.5

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(characterise, "run_deck", run_deck)
    return runs


def test_ring_fit_runs_the_ring_path_and_the_regulator_alone(tmp_path, monkeypatch):
    runs = fake_runs(monkeypatch)
    setting = SimpleNamespace(cells="", folder=tmp_path, header="", wscale=1.0)
    fit, band, points = spur.ring_fit(setting, lambda text: None)

    # the search counts bands 4, 6 and 5 at the mid preset, then band 4 at the other two levels
    assert band == 4
    assert runs["ring"] == ["ring_b4_mid", "ring_b6_mid", "ring_b5_mid", "ring_b4_low", "ring_b4_high"]
    assert [name for name, _ in runs["model"]] == ["regulator"]
    load = runs["model"][0][1]
    assert load["ring0"] == pytest.approx(4.4e-3, rel=1e-5)
    assert load["ringexp"] == pytest.approx(2.5, rel=1e-5)

    assert set(points) == {(4, level) for level in LEVELS}
    assert fit["vpre"] == LEVELS
    assert fit["regulator"]["vctrl_max_v"] == pytest.approx(0.552)
    assert model.ring_frequency(fit, 4, 0.40) == pytest.approx(ring_hz(4, 0.40), rel=1e-6)

    band, vctrl, icode, counts = loop.presets(fit, loop.DIVIDE, band)
    assert ring_hz(4, vctrl) == pytest.approx(12 * 250e6, rel=1e-6)
    assert counts == [94, 65, 166]
    stand_in = loop.ring_stand_in(points, band)
    assert stand_in["fc1"] == pytest.approx(12e9, rel=1e-6)


def test_ring_fit_fails_on_a_ring_that_ran_short(tmp_path, monkeypatch):
    fake_runs(monkeypatch)
    measured = spice.run

    def ran_short(text, folder, name, header=""):
        log = measured(text, folder, name, header)
        if name != "ring_b4_low":
            return log
        # the run reached its cap before the eighth rising edge
        return re.sub(r"(?m)^ring_hz = .*$", "ring_hz = ", log) + "meas tran last when v(i)=0.35 rise=8 failed!\n"

    monkeypatch.setattr(spice, "run", ran_short)
    setting = SimpleNamespace(cells="", folder=tmp_path, header="", wscale=1.0)
    with pytest.raises(spur.fitting.FitError):
        spur.ring_fit(setting, lambda text: None)
