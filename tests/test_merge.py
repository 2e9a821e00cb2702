from pathlib import Path

import pytest

from sagtic import characterise, merge, mismatch
from sagtic import fit as fitting

CASES = Path(__file__).parent / "cases"


def merged(tmp_path):
    path = tmp_path / "merged.spice"
    merge.write([CASES / "merge_parallel.spice"], path)
    definitions, _ = mismatch.split(mismatch.read(path))
    return {name: [line for _, _, line in definition.body] for name, definition in definitions.items()}


def test_parallel_fins_on_the_same_nodes_join(tmp_path):
    stage = merged(tmp_path)["stage"]
    assert "N1 oa ia vss vss nmos_slvt l=20n nfin=75" in stage
    assert "N3 oa ia vreg vreg pmos_slvt l=20n nfin=75" in stage
    # another length is another device
    assert "N4 oa ia vss vss nmos_slvt l=40n nfin=10" in stage
    assert not any(line.startswith("N2 ") for line in stage)


def test_repeated_instances_become_one_scaled_copy(tmp_path):
    found = merged(tmp_path)
    assert "x1a in mid vreg vss stage_par2" in found["top"]
    assert not any(line.startswith("x1b ") for line in found["top"])
    assert "x2a mid out vreg vss stage" in found["top"]
    copy = found["stage_par2"]
    assert "N1 oa ia vss vss nmos_slvt l=20n nfin=150" in copy and "N4 oa ia vss vss nmos_slvt l=40n nfin=20" in copy
    assert "Cout oa vss {(0.15f*wscale)*2}" in copy and "Rpull oa vreg {(10k)/2}" in copy


def test_an_instance_holding_instances_or_other_parameters_stays(tmp_path):
    top = merged(tmp_path)["top"]
    assert "x3a out in vreg vss switched" in top and "x3b out in vreg vss switched" in top
    assert "N9 out mid vss vss nmos_lvt l=20n nfin=4" in top
    assert "N10 out mid vss vss nmos_slvt l=20n nfin=4" in top


@pytest.mark.parametrize("device", ["N1 a b 0 0 nmos_lvt l=20n nfin={2*k}", "N1 a b 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.01"])
def test_a_device_without_integer_fins_or_with_an_offset_is_refused(tmp_path, device):
    case = tmp_path / "bad.spice"
    case.write_text(f".subckt bad a b\n{device}\n.ends\n")
    with pytest.raises(merge.MergeError):
        merge.write([case], tmp_path / "out.spice")


def test_the_design_merges_its_ring_stage_repeats(tmp_path):
    netlists = [characterise.ROOT / "cells" / f"{name}.spice" for name in characterise.CELLS]
    merge.write(netlists, tmp_path / "cells.spice")
    definitions, _ = mismatch.split(mismatch.read(tmp_path / "cells.spice"))
    ring = [line for _, _, line in definitions["ring"].body if line.startswith("xstage")]
    assert ring == [f"xstage{stage}a {nodes} vreg vss ring_stage_par2"
                    for stage, nodes in ((1, "n4 p4 p1 n1"), (2, "p1 n1 p2 n2"), (3, "p2 n2 p3 n3"), (4, "p3 n3 p4 n4"))]
    fins = {}
    for _, _, line in definitions["ring_stage"].body:
        tokens = line.split()
        fins[tokens[5], tokens[6]] = fins.get((tokens[5], tokens[6]), 0) + int(tokens[7].split("=")[1])
    for _, _, line in definitions["ring_stage_par2"].body:
        tokens = line.split()
        fins[tokens[5], tokens[6]] -= int(tokens[7].split("=")[1]) / 2
    assert all(value == 0 for value in fins.values())


# the check point and the bias sources

def test_the_ways_of_the_check_point_are_judged():
    steps = characterise.judge_ways({"split": 3.0e9, "bias": 3.0001e9, "sources": 3.0001e9}, lambda text: None)
    assert steps["merge"] == pytest.approx(3.333e-5, rel=1e-3) and steps["sources"] == 0
    with pytest.raises(fitting.FitError, match="merge"):
        characterise.judge_ways({"split": 3.0e9, "bias": 3.0004e9}, lambda text: None)
    with pytest.raises(fitting.FitError, match="sources"):
        characterise.judge_ways({"bias": 3.0e9, "sources": 3.004e9}, lambda text: None)


def test_the_ring_deck_takes_sources_for_the_bias():
    bias = {"ibp": 0.391323, "ibn": 0.289265, "ibpump": 0.30412, "low": 0.301257, "mid": 0.371379, "high": 0.441642}
    text = characterise.expand(characterise.DECKS / "ring.sp")
    changed = characterise.with_sources(text, bias, "high")
    assert not characterise.BIAS_INSTANCE.search(changed)
    assert "Vbiasibn ibn 0 0.289265" in changed and "Vbiasvpre vpre 0 0.441642" in changed
    with pytest.raises(fitting.FitError):
        characterise.with_sources(changed, bias, "high")
    with pytest.raises(fitting.FitError, match="ibn"):
        characterise.with_sources(text, {key: value for key, value in bias.items() if key != "ibn"}, "high")
