import pytest

from sagtic import loop

LEVELS = {"low": 0.30, "mid": 0.37, "high": 0.44}


def fake_ring(top, gain):
    """Band 0 fastest, each band 12% slower, frequency linear in vctrl around vpre."""
    def ring_frequency(setting, band, select, name):
        level = LEVELS[select]
        return top * 0.88 ** band + gain * (level - 0.37), level
    return ring_frequency


def test_presets_pick_nearest_band_and_interpolate(monkeypatch):
    monkeypatch.setattr(loop, "ring_frequency", fake_ring(4.2e9, 8e9))
    band, lock, gain = loop.presets(None, lambda text: None)
    # bands at vpre: 4.20, 3.70, 3.25, 2.86 GHz, so band 3 lies nearest 3.0 GHz
    assert band == 3
    assert gain == pytest.approx(8e9)
    assert lock == pytest.approx(0.37 + (3.0e9 - 4.2e9 * 0.88 ** 3) / 8e9)


def test_presets_reach_band_zero_and_seven(monkeypatch):
    monkeypatch.setattr(loop, "ring_frequency", fake_ring(3.1e9, 8e9))
    assert loop.presets(None, lambda text: None)[0] == 0
    monkeypatch.setattr(loop, "ring_frequency", fake_ring(7.2e9, 8e9))
    assert loop.presets(None, lambda text: None)[0] == 7


def test_presets_fail_when_no_band_reaches(monkeypatch):
    monkeypatch.setattr(loop, "ring_frequency", fake_ring(2.0e9, 8e9))
    with pytest.raises(RuntimeError):
        loop.presets(None, lambda text: None)


def test_pump_code_follows_gain():
    assert loop.pump_code(5e9) == 10
    assert loop.pump_code(10e9) == 1
    assert loop.pump_code(8e9) == 4
    assert loop.pump_code(50e9) == 0
    assert loop.pump_code(1e9) == 31
