import pytest

from sagtic import tuning


def sweep(lows, highs):
    return "\n".join([f"flow{band} = {low:e}" for band, low in enumerate(lows)]
                     + [f"fhigh{band} = {high:e}" for band, high in enumerate(highs)]) + "\n"


LOWS = [3.0e9, 2.8e9, 2.6e9, 2.4e9, 2.2e9, 2.1e9, 2.0e9, 1.9e9]
HIGHS = [4.2e9, 3.9e9, 3.6e9, 3.4e9, 3.2e9, 3.0e9, 2.9e9, 2.8e9]


def test_figures_of_known_sweep():
    values = tuning.figures(tuning.band_ends(sweep(LOWS, HIGHS)))
    assert values["f_low_ghz"] == pytest.approx(1.9)
    assert values["f_high_ghz"] == pytest.approx(4.2)
    # bands 0 and 1: (3.9 - 3.0) / 1.2 = 75 %; bands 1 and 2: (3.6 - 2.8) / 1.1 = 72.7 %, the least
    # bands 6 and 7: (2.8 - 2.0) / 0.9 = 88.9 %
    assert values["overlap_pct"] == pytest.approx(100 * 0.8 / 1.1)


def test_overlap_worst_pair_found_anywhere():
    highs = list(HIGHS)
    highs[6] = 2.25e9
    values = tuning.figures(tuning.band_ends(sweep(LOWS, highs)))
    # bands 5 and 6: (2.25 - 2.1) / 0.9 = 16.7 %
    assert values["overlap_pct"] == pytest.approx(100 * 0.15 / 0.9)


def test_gap_between_bands_is_negative():
    lows = list(LOWS)
    lows[3] = 3.0e9
    highs = list(HIGHS)
    highs[3] = 3.5e9
    highs[4] = 2.9e9
    values = tuning.figures(tuning.band_ends(sweep(lows, highs)))
    assert values["overlap_pct"] < 0


def test_missing_or_wrong_values_fail():
    text = sweep(LOWS, HIGHS)
    with pytest.raises(tuning.TuningError):
        tuning.band_ends(text.replace("flow5", "fxxx5"))
    with pytest.raises(tuning.TuningError):
        tuning.band_ends(sweep(HIGHS, LOWS))
    with pytest.raises(tuning.TuningError):
        tuning.band_ends("")


def test_command_fails_on_missing_log(tmp_path):
    assert tuning.main([str(tmp_path / "none.log")]) == 1
    path = tmp_path / "run.log"
    path.write_text(sweep(LOWS, HIGHS))
    assert tuning.main([str(path)]) == 0


def test_curves_sorted_by_level_and_complete():
    lines = [f"curve {band} {level} {3e9 - band * 1e8 + level * 1e9:e}" for band in range(8) for level in (0.46, 0.28, 0.37)]
    found = tuning.curves("\n".join(lines) + "\n")
    assert found[2][0] == [0.28, 0.37, 0.46]
    assert found[2][1][0] == pytest.approx(3e9 - 2e8 + 0.28e9)
    with pytest.raises(tuning.TuningError):
        tuning.curves("\n".join(line for line in lines if not line.startswith("curve 5")))
