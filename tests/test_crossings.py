import pytest

from sagtic import crossings

CASES = crossings.spice.ROOT / "tests" / "cases"

CROSSING_TABLE = """
[[crossing]]
name = "slow_cold"
title = "slow and cold"
process = "ss"
temp = -40
vdd = 0.665
spread = 1.2

[[crossing]]
name = "fast_hot_low"
title = "fast and hot at low supply"
process = "ff"
temp = 125
vdd = 0.665
spread = 0.8

[deck]
pfd = "bench/cells/pfd.sp"
regulator = "bench/cells/regulator.sp"

[[target]]
cell = "pfd"
figure = "reset_pulse_ps"
min = 40
max = 60

[[target]]
cell = "regulator"
figure = "rejection_db_v046"
max = -38
"""

CROSSINGS = [{"name": "slow_cold", "title": "slow and cold"}, {"name": "fast_hot_low", "title": "fast and hot at low supply"}]
TARGETS = {("pfd", "reset_pulse_ps"): (40, 60), ("regulator", "rejection_db_v046"): (None, -38)}


def ran(**figures):
    return {"status": "ran", "figures": figures, "cpu_s": 10.0, "note": ""}


def test_table_parses_crossings_decks_and_targets(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text(CROSSING_TABLE)
    found, decks, targets = crossings.load(path)
    assert [crossing["name"] for crossing in found] == ["slow_cold", "fast_hot_low"]
    assert [crossing["corner"] for crossing in found] == ["ss", "ff"]
    assert decks == {"pfd": "bench/cells/pfd.sp", "regulator": "bench/cells/regulator.sp"}
    assert targets == TARGETS
    text = crossings.header(found[1])
    assert "7nm_FF.pm" in text and ".temp 125" in text and ".param vdd=0.665" in text
    assert ".param rspread=0.8" in text and ".param cspread=0.8" in text


@pytest.mark.parametrize("broken, message", [
    (CROSSING_TABLE.replace('process = "ff"', 'process = "sf"'), "no corner"),
    (CROSSING_TABLE.replace("vdd = 0.665\nspread = 0.8\n", "spread = 0.8\n"), "has no vdd"),
    (CROSSING_TABLE.replace('cell = "regulator"', 'cell = "ring"'), "names no figure"),
    (CROSSING_TABLE.replace("max = -38", ""), "neither min nor max"),
    (CROSSING_TABLE.replace('name = "fast_hot_low"', 'name = "slow_cold"'), "repeat a name"),
    ("[[crossing", "crossings.toml"),
])
def test_broken_table_fails(tmp_path, broken, message):
    path = tmp_path / "crossings.toml"
    path.write_text(broken)
    with pytest.raises(crossings.TableError, match=message):
        crossings.load(path)


def test_project_table_loads_every_library_cell():
    found, decks, targets = crossings.load()
    assert len(found) == 4
    assert set(decks) == {"bias", "pfd", "chargepump", "loopfilter", "regulator", "ring", "qbuffer", "divider"}
    assert targets["pfd", "reset_pulse_ps"] == (40, 60)


@pytest.mark.parametrize("value, bounds, inside", [
    (46.6, (40, 60), True), (108.7, (40, 60), False), (33.5, (40, 60), False), (60.0, (40, 60), True),
    (-46.0, (None, -38), True), (-36.8, (None, -38), False), (2.0, (2, None), True), (1.99, (2, None), False),
])
def test_judge_both_bounds(value, bounds, inside):
    assert crossings.judge(value, bounds) is inside


def test_rows_mark_misses_and_failures():
    results = {"pfd": {"slow_cold": ran(reset_pulse_ps=108.7, power_uw=5.2), "fast_hot_low": ran(reset_pulse_ps=47.5)},
               "regulator": {"slow_cold": {"status": "failed", "figures": {}, "cpu_s": 3.0, "note": "no solution"},
                             "fast_hot_low": {"status": "not run", "figures": {}, "cpu_s": 0, "note": "past the time"}}}
    with_target, others = crossings.rows(results, CROSSINGS, TARGETS)
    assert with_target == [["pfd", "reset_pulse_ps", "40 to 60", "108.7 (miss)", "47.5"],
                           ["regulator", "rejection_db_v046", "at most -38", "failed", "not run"]]
    assert others == [["pfd", "power_uw", "", "5.2", "failed"],
                      ["regulator", "no figure", "", "failed", "not run"]]


def test_findings_list_misses_and_failed_runs():
    results = {"pfd": {"slow_cold": ran(reset_pulse_ps=108.7), "fast_hot_low": ran(reset_pulse_ps=33.5)},
               "regulator": {"slow_cold": ran(vreg_v028=0.28), "fast_hot_low": None}}
    misses, failures = crossings.findings(results, CROSSINGS, TARGETS)
    assert misses == ["pfd at slow and cold: ``reset_pulse_ps`` = 108.7 against 40 to 60",
                      "pfd at fast and hot at low supply: ``reset_pulse_ps`` = 33.5 against 40 to 60"]
    assert failures == ["regulator at slow and cold: ``rejection_db_v046`` missing from the log",
                        "regulator at fast and hot at low supply: not run"]


def test_document_lists_targets_misses_and_failures():
    results = {"pfd": {"slow_cold": ran(reset_pulse_ps=108.7), "fast_hot_low": ran(reset_pulse_ps=47.5)},
               "regulator": {"slow_cold": {"status": "failed", "figures": {}, "cpu_s": 3.0, "note": "no solution, see x.log"},
                             "fast_hot_low": ran(rejection_db_v046=-40.1)}}
    decks = {"pfd": "bench/cells/pfd.sp", "regulator": "bench/cells/regulator.sp"}
    text = crossings.document(results, [c | {"process": "ss", "temp": -40, "vdd": 0.665, "spread": 1.2} for c in CROSSINGS],
                              decks, TARGETS, "The last run made 4 of 4 runs.")
    lines = text.splitlines()
    assert lines[0].startswith("..") and "make crossings" in lines[0] and "schematic" in lines[0]
    assert "- pfd at slow and cold: ``reset_pulse_ps`` = 108.7 against 40 to 60" in lines
    assert "- regulator at slow and cold: failed, no solution, see x.log" in lines
    start = lines.index("   * - pfd")
    assert lines[start:start + 5] == ["   * - pfd", "     - ``bench/cells/pfd.sp``", "     - 10", "     - 10", "   * - regulator"]


@pytest.mark.parametrize("name", ["blocks_silent", "blocks_garbled"])
def test_bench_without_figures_fails(tmp_path, name):
    crossing = {"name": "slow_cold", "corner": "ss", "temp": -40, "vdd": 0.665, "spread": 1.2}
    result = crossings.run_job("case", CASES / f"{name}.sp", crossing, tmp_path)
    assert result["status"] == "failed" and result["figures"] == {}
    assert "Error" not in result["note"] and str(tmp_path) in result["note"]


def test_left_out_runs_carry_their_reason(tmp_path):
    path = tmp_path / "leave_out"
    path.write_text("# runs left out\nregulator:fast_slow_passives would end past the time given\n\npfd:slow_cold\n")
    assert crossings.left_out(path) == {"regulator:fast_slow_passives": "would end past the time given", "pfd:slow_cold": "left out"}
    assert crossings.left_out(tmp_path / "absent") == {}
    assert crossings.left_out(None) == {}


def test_only_reruns_into_the_last_results(tmp_path):
    table = tmp_path / "crossings.toml"
    table.write_text(CROSSING_TABLE.split("[deck]")[0] + f'[deck]\ncase = "{CASES / "blocks_silent.sp"}"\n')
    left = {"status": "not run", "figures": {}, "cpu_s": 0, "note": "left out for time"}
    stored = {"results": {"case": {"slow_cold": dict(left), "fast_hot_low": dict(left)}}, "summary": "The last run made 0 of 2 runs."}
    (tmp_path / "results.json").write_text(crossings.json.dumps(stored))
    out = tmp_path / "crossings.rst"
    code = crossings.main(["--table", str(table), "--runs", str(tmp_path), "--out", str(out), "--jobs", "1", "--only", "case:slow_cold"])
    assert code == 1
    saved = crossings.json.loads((tmp_path / "results.json").read_text())
    assert saved["results"]["case"]["slow_cold"]["status"] == "failed"
    assert saved["results"]["case"]["fast_hot_low"] == left
    assert saved["summary"].startswith("The last run made 0 of 2 runs. 1 run was made afterwards with ``--only`` (case:slow_cold)")
    assert "- case at fast and hot at low supply: not run, left out for time" in out.read_text().splitlines()


def test_only_refuses_an_unknown_run(tmp_path):
    assert crossings.main(["--runs", str(tmp_path), "--out", str(tmp_path / "out.rst"), "--only", "ring:hot_and_fast"]) == 1
    assert not (tmp_path / "out.rst").exists()
