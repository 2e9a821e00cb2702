import json
import re
from pathlib import Path

import pytest

from sagtic import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# timing reports

def test_slack_of_one_corner():
    assert flow.read_timing(case("flow_timing_fast.txt")) == (pytest.approx(942.058), pytest.approx(22.070))


def test_negative_slack_is_kept():
    text = case("flow_timing_fast.txt").replace("worst slack max 942.058", "worst slack max -3296.4")
    assert flow.read_timing(text)[0] == pytest.approx(-3296.4)


def test_check_setup_complaint_fails():
    with pytest.raises(flow.FlowError, match="output ports missing"):
        flow.read_timing(case("flow_timing_unconstrained.txt"))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("== hold\nworst slack min 22.070\n", ""),
    lambda text: text.replace("== end\n", ""),
    lambda text: text.replace("worst slack min 22.070", "worst slack min INF"),
    lambda text: text.replace("worst slack max 942.058", "worst slack max 942.058 ps"),
    lambda text: text.replace("worst slack max 942.058", "worst slack max 942.058\nworst slack max 12.0"),
    lambda text: text.replace("== setup\nworst slack max 942.058\n", "== setup\n"),
    lambda text: text + "== setup\nworst slack max 1.0\n",
    lambda text: "",
])
def test_damaged_timing_report_fails(damage):
    with pytest.raises(flow.FlowError):
        flow.read_timing(damage(case("flow_timing_fast.txt")))


# routing

def test_violations_of_the_route():
    assert flow.count_drc(case("flow_route_drc.rpt")) == 3
    assert flow.violations(case("flow_route_drc.rpt"), case("flow_route.json")) == 3


def test_clean_route():
    metrics = json.loads(case("flow_route.json")) | {"detailedroute__route__drc_errors": 0}
    assert flow.violations("", json.dumps(metrics)) == 0


def test_antenna_nets_count_too():
    metrics = json.loads(case("flow_route.json")) | {"detailedroute__antenna__violating__nets": 2}
    assert flow.violations(case("flow_route_drc.rpt"), json.dumps(metrics)) == 5


def test_report_and_metrics_must_agree():
    metrics = json.loads(case("flow_route.json")) | {"detailedroute__route__drc_errors": 0}
    with pytest.raises(flow.FlowError, match="lists 3"):
        flow.violations(case("flow_route_drc.rpt"), json.dumps(metrics))


def test_garbled_drc_report_fails():
    text = case("flow_route_drc.rpt").replace("\tsrcs: net:_01144_ net:VSS", "\tsrc net _01144_")
    with pytest.raises(flow.FlowError, match="line 5"):
        flow.count_drc(text)


@pytest.mark.parametrize("damage", [
    lambda metrics: metrics.pop("detailedroute__route__drc_errors"),
    lambda metrics: metrics.pop("detailedroute__antenna__violating__nets"),
    lambda metrics: metrics.update({"detailedroute__route__drc_errors": "3"}),
    lambda metrics: metrics.update({"detailedroute__route__drc_errors": -1}),
])
def test_damaged_route_metrics_fail(damage):
    metrics = json.loads(case("flow_route.json"))
    damage(metrics)
    with pytest.raises(flow.FlowError):
        flow.read_route_metrics(json.dumps(metrics))


def test_truncated_route_metrics_fail():
    with pytest.raises(flow.FlowError):
        flow.read_route_metrics(case("flow_route.json")[:40])


# flow settings

def test_the_flow_stops_at_the_final_report(tmp_path):
    results, logs, reports = flow.stage_folders(tmp_path)
    assert logs / flow.FINAL_STAGE == tmp_path / "logs" / "asap7" / "sagtic_logic" / "base" / "6_report.log"
    assert results == tmp_path / "results" / "asap7" / "sagtic_logic" / "base"
    assert reports == tmp_path / "reports" / "asap7" / "sagtic_logic" / "base"


def test_route_arguments_keep_the_stock_list():
    # DETAILED_ROUTE_ARGS replaces the flow's own arguments, so the iteration limit must be repeated
    settings = dict(re.findall(r"(?m)^export (\w+)\s*=\s*(.*)$", flow.CONFIG.read_text()))
    arguments = settings["DETAILED_ROUTE_ARGS"].split()
    assert "-no_pin_access" in arguments
    assert arguments[arguments.index("-droute_end_iter") + 1] == "64"
