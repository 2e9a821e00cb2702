import numpy as np
import pytest

from sagtic import measure


def square(frequency, delay, stop, points=200_001, high=0.7):
    time = np.linspace(0, stop, points)
    phase = (time - delay) * frequency
    return time, np.where((phase % 1) < 0.5, high, 0.0) * (time >= delay)


def test_edges_rising_and_falling():
    time = np.array([0, 1, 2, 3, 4.0])
    signal = np.array([0, 1, 0, 1, 0.0])
    assert measure.edges(time, signal, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.edges(time, signal, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_edges_reject_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.edges([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.edges([0, 1, 0.5], [0, 1, 0], 0.5)
    assert len(measure.edges([0, 1, 1, 2], [0, 0, 1, 1], 0.5)) == 1
    with pytest.raises(measure.MeasureError):
        measure.edges([], [], 0.5)


def test_frequency_of_known_clock():
    time, signal = square(3e9, 0.1e-9, 10e-9)
    rising = measure.edges(time, signal, 0.35)
    assert measure.frequency(rising) == pytest.approx(3e9, rel=1e-4)
    assert measure.frequency(rising, last=8) == pytest.approx(3e9, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.frequency(rising[:1])


def test_phase_error_sign_and_size():
    reference = np.arange(20) * 4e-9
    late = reference + 30e-12
    early = reference - 30e-12
    assert measure.phase_errors(reference, late) == pytest.approx(np.full(20, 30e-12))
    assert measure.phase_errors(reference, early) == pytest.approx(np.full(20, -30e-12))


def test_wander_takes_last_cycles_only():
    reference = np.arange(40) * 4e-9
    offsets = np.concatenate([np.linspace(200e-12, 10e-12, 24), 3e-12 * np.sin(np.arange(16))])
    divided = reference + offsets
    assert measure.wander(reference, divided, 16) == pytest.approx(np.ptp(offsets[-16:]))
    assert measure.wander(reference, divided, 16) < 6e-12
    assert measure.wander(reference, divided, 30) > 100e-12


def test_wander_needs_enough_cycles():
    reference = np.arange(10) * 4e-9
    with pytest.raises(measure.MeasureError):
        measure.wander(reference, reference + 1e-12, 16)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(reference, np.array([100e-9]))


def test_average_power_of_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert measure.average_power(time, current, 0.7, 2e-9, 7e-9) == pytest.approx(0.7e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, 0.7, 5e-9, 20e-9)


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    table = measure.read_table(path)
    assert table["v(b)"] == pytest.approx([0.2, 0.4])
    path.write_text(" time v(a)\n 0 0.1 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "missing.txt")
