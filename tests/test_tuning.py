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
    highs[6], highs[7] = 2.25e9, 2.2e9
    values = tuning.figures(tuning.band_ends(sweep(LOWS, highs)))
    # bands 5 and 6: (2.25 - 2.1) / 0.9 = 16.7 %; bands 6 and 7: (2.2 - 2.0) / 0.3 = 66.7 %
    assert values["overlap_pct"] == pytest.approx(100 * 0.15 / 0.9)


def test_slower_code_reaching_higher_is_out_of_order():
    # band 7 reaches 2.8 GHz, above band 6's 2.25 GHz: -(2.8 - 2.25) / 0.9
    highs = list(HIGHS)
    highs[6] = 2.25e9
    values = tuning.figures(tuning.band_ends(sweep(LOWS, highs)))
    assert values["overlap_pct"] == pytest.approx(-100 * 0.55 / 0.9)


def test_gap_between_bands_is_negative():
    lows = list(LOWS)
    lows[3] = 3.0e9
    highs = list(HIGHS)
    highs[3] = 3.5e9
    highs[4] = 2.9e9
    values = tuning.figures(tuning.band_ends(sweep(lows, highs)))
    assert values["overlap_pct"] < 0


def test_band_out_of_order_is_negative_though_overlapping():
    # band 4 runs above band 3 at both ends (2.45 > 2.4 and 3.5 > 3.4), as with two band weights swapped: the
    # pair overlaps, but the band search cannot use it. The wider band is 4, 1.05 GHz, and the larger excess
    # is 0.1 GHz at the high end
    lows = list(LOWS)
    highs = list(HIGHS)
    lows[4], highs[4] = 2.45e9, 3.5e9
    values = tuning.figures(tuning.band_ends(sweep(lows, highs)))
    assert values["overlap_pct"] == pytest.approx(-100 * 0.1 / 1.05)


def test_band_out_of_order_at_one_end_is_negative():
    # band 2 ends below band 1 at the high end but starts above it at the low end
    lows = list(LOWS)
    lows[2] = 2.85e9
    values = tuning.figures(tuning.band_ends(sweep(lows, HIGHS)))
    assert values["overlap_pct"] == pytest.approx(-100 * 0.05 / 1.1)


def test_missing_or_wrong_values_fail():
    text = sweep(LOWS, HIGHS)
    with pytest.raises(tuning.TuningError):
        tuning.band_ends(text.replace("flow5", "fxxx5"))
    with pytest.raises(tuning.TuningError):
        tuning.band_ends(sweep(HIGHS, LOWS))
    with pytest.raises(tuning.TuningError):
        tuning.band_ends("")


def test_band_that_ran_short_fails():
    # a run that reaches its cap before the sixth rising edge prints its edge count in place of a frequency
    text = sweep(LOWS, HIGHS).replace("flow7 = 1.900000e+09", "band 7 at the low end gave 4 rising edges")
    with pytest.raises(tuning.TuningError, match="flow7"):
        tuning.band_ends(text)
    text = sweep(LOWS, HIGHS).replace("fhigh0 = 4.200000e+09", "fhigh0 = ")
    with pytest.raises(tuning.TuningError, match="fhigh0"):
        tuning.band_ends(text)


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
