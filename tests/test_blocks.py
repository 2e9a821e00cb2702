import pytest

from sagtic import blocks


def test_rows_follow_benches_and_corners():
    results = {"regulator": {"tt": {"rejection_db_v028": -62.7, "vreg_v046": 0.4599},
                             "ss": {"rejection_db_v028": -57.2, "vreg_v046": 0.4311},
                             "ff": {"rejection_db_v028": -65.4, "vreg_v046": 0.46}},
               "pfd": {"tt": {"reset_pulse_ps": 46.6}, "ss": {"reset_pulse_ps": 47.5}, "ff": {"reset_pulse_ps": 45.0}}}
    assert blocks.rows(results) == [
        ["regulator", "rejection_db_v028", "-62.7", "-57.2", "-65.4"],
        ["regulator", "vreg_v046", "0.4599", "0.4311", "0.46"],
        ["pfd", "reset_pulse_ps", "46.6", "47.5", "45"]]


def test_missing_figure_or_run_fails():
    results = {"ring": {"tt": {"kv_ghz_per_v": 9.47, "iring_ma": 6.36}, "ss": {"kv_ghz_per_v": 6.88}, "ff": None},
               "divider": {"tt": None, "ss": None, "ff": None}}
    assert blocks.rows(results) == [
        ["ring", "kv_ghz_per_v", "9.47", "6.88", "failed"],
        ["ring", "iring_ma", "6.36", "failed", "failed"],
        ["divider", "no figure", "failed", "failed", "failed"]]


def test_figure_found_only_at_a_later_corner_keeps_its_row():
    results = {"bias": {"tt": {"unit_ua": 2.49}, "ss": {"unit_ua": 2.5, "power_mw": 0.061}, "ff": {"power_mw": 0.06}}}
    assert blocks.rows(results) == [
        ["bias", "unit_ua", "2.49", "2.5", "failed"],
        ["bias", "power_mw", "failed", "0.061", "0.06"]]


def test_document_lists_every_row():
    text = blocks.document([["pfd", "reset_pulse_ps", "46.6", "failed", "45"]])
    lines = text.splitlines()
    assert lines[0].startswith("..") and "make blocks" in lines[0] and "schematic" in lines[0]
    assert "   * - pfd" in lines
    start = lines.index("   * - pfd")
    assert lines[start + 1:start + 5] == ["     - ``reset_pulse_ps``", "     - 46.6", "     - failed", "     - 45"]
    assert lines[lines.index("   * - Cell") + 2:lines.index("   * - Cell") + 5] == ["     - tt", "     - ss", "     - ff"]


@pytest.mark.parametrize("name", ["blocks_silent", "blocks_garbled"])
def test_bench_without_figures_fails(tmp_path, name):
    deck = blocks.spice.ROOT / "tests" / "cases" / f"{name}.sp"
    assert blocks.run_bench(deck, "tt", tmp_path) is None
