"""The logic through the stock OpenROAD ASAP7 flow, timed afterwards at the slow and fast corners."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
DESIGN = "sagtic_logic"
PLATFORM = "asap7"
CORES = 2
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
FINAL_STAGE = "6_report.log"
PS_PER_NS = 1000.0


class FlowError(RuntimeError):
    pass


# report parsing

def sections(text, names):
    """{name: [lines]} of a report written as '== name' headers. Every name must appear once, in order,
    and the report must close with '== end'."""
    found, current = {}, None
    for line in text.split("\n"):
        header = re.fullmatch(r"== (\w+)\s*", line)
        if header:
            current = header.group(1)
            if current in found:
                raise FlowError(f"section {current} appears twice")
            found[current] = []
        elif current is not None and line.strip():
            found[current].append(line.strip())
    missing = [name for name in list(names) + ["end"] if name not in found]
    if missing:
        raise FlowError(f"no section {', '.join(missing)} in the timing report")
    return found


def worst_slack(lines, kind):
    """Slack in ps from the one 'worst slack max|min X' line of a section."""
    if len(lines) != 1:
        raise FlowError(f"the {kind} section holds {len(lines)} lines, one expected")
    match = re.fullmatch(rf"worst slack {kind} ([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", lines[0])
    if not match:
        raise FlowError(f"unreadable {kind} slack line {lines[0]!r}")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise FlowError(f"{kind} slack is not finite: {lines[0]!r}")
    return value


def read_timing(text):
    """(setup slack, hold slack) in ps from one corner's report. Any complaint of check_setup fails it."""
    found = sections(text, ["check_setup", "setup", "hold"])
    if found["check_setup"]:
        raise FlowError("check_setup: " + "; ".join(found["check_setup"][:5]))
    return worst_slack(found["setup"], "max"), worst_slack(found["hold"], "min")


def count_drc(text):
    """Violations listed in a detailed-route DRC report: 'violation type:' entries, each with srcs and bbox lines."""
    count = 0
    for number, line in enumerate(text.split("\n"), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not (count and (stripped.startswith("srcs:") or stripped.startswith("bbox ")
                             or stripped.startswith("congestion information:"))):
            raise FlowError(f"DRC report line {number} is unreadable: {line!r}")
    return count


def read_route_metrics(text):
    """(DRC errors, antenna violating nets) from the detailed route's metrics json."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"route metrics: {error}") from None
    figures = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"route metrics have no count {key}")
        figures.append(value)
    return tuple(figures)


def violations(drc_report, route_metrics):
    """Routing violations after detailed route: the DRC report's entries, which must agree with the metrics,
    and the nets that still break the antenna rule."""
    listed = count_drc(drc_report)
    drc_errors, antenna_nets = read_route_metrics(route_metrics)
    if listed != drc_errors:
        raise FlowError(f"the DRC report lists {listed} violations and the metrics {drc_errors}")
    return drc_errors + antenna_nets


# running the flow

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on the path")
    return path


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at an OpenROAD flow")
    return Path(home)


def run_folder():
    for name in ("SIGNOFF_DIR", "SAGTIC_RUN_DIR"):
        if os.environ.get(name):
            return Path(os.environ[name]).resolve()
    return ROOT / "build" / "flow" / "run"


def stage_folders(folder):
    """The flow's results, logs and reports folders of the design under a run folder."""
    return tuple(folder / name / PLATFORM / DESIGN / "base" for name in ("results", "logs", "reports"))


def make(folder, targets, log, quiet=False):
    command = [tool("make"), "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
               f"NUM_CORES={CORES}"] + (["-s"] if quiet else []) + targets
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().split("\n")[-8:])
        raise FlowError(f"make {' '.join(targets)} failed ({folder / log}):\n{tail}")
    return done.stdout


def liberty_lists(folder):
    """{corner: [Liberty files]}, as the flow itself resolves them."""
    output = make(folder, [f"print-{variable}" for variable in CORNERS.values()], "liberty.log", quiet=True)
    printed = dict(re.findall(r"(?m)^(\w+): (.*)$", output))
    lists = {}
    for corner, variable in CORNERS.items():
        files = printed.get(variable, "").split()
        if not files:
            raise FlowError(f"the flow gives no {variable}")
        missing = [name for name in files if not Path(name).is_file()]
        if missing:
            raise FlowError(f"{variable} names missing files: {' '.join(missing)}")
        lists[corner] = files
    return lists


def existing(path, empty=False):
    if not path.is_file() or (path.stat().st_size == 0 and not empty):
        raise FlowError(f"the flow left no {path}")
    return path


def time_corner(folder, corner, libraries, results):
    report = folder / f"timing_{corner}.txt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, FLOW_LIBERTY=" ".join(libraries), FLOW_ODB=str(existing(results / "6_final.odb")),
                       FLOW_SDC=str(SDC), FLOW_SPEF=str(existing(results / "6_final.spef")), FLOW_REPORT=str(report),
                       FLOW_PATHS=str(folder / f"paths_{corner}.txt"))
    done = subprocess.run([tool("openroad"), "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)],
                          cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"sta_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not report.is_file():
        raise FlowError(f"timing at {corner} failed, see {folder / f'sta_{corner}.log'}")
    return read_timing(report.read_text())


def design_size(logs):
    metrics = json.loads(existing(logs / "6_report.json").read_text())
    cells = metrics.get("finish__design__instance__count__stdcell")
    area = metrics.get("finish__design__instance__area__stdcell")
    if not isinstance(cells, int) or not isinstance(area, (int, float)):
        raise FlowError("6_report.json has no cell count or area")
    return cells, area


def main():
    start = time.monotonic()
    try:
        folder = run_folder()
        folder.mkdir(parents=True, exist_ok=True)
        for name in FLOW_FOLDERS:
            shutil.rmtree(folder / name, ignore_errors=True)
        tool("openroad")
        tool("yosys")

        results, logs, reports = stage_folders(folder)
        # the final report writes 6_final.odb and 6_final.spef, and the GDS after it is not needed
        make(folder, [str(logs / FINAL_STAGE)], "flow.log")

        slacks = {}
        for corner, libraries in liberty_lists(folder).items():
            slacks[corner] = time_corner(folder, corner, libraries, results)
            print(f"# {corner}: setup slack {slacks[corner][0]:.1f} ps, hold slack {slacks[corner][1]:.1f} ps",
                  file=sys.stderr)
        # a clean route leaves an empty DRC report
        count = violations(existing(reports / "5_route_drc.rpt", empty=True).read_text(),
                           existing(logs / "5_2_route.json").read_text())
        cells, area = design_size(logs)
    except (FlowError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {cells} cells, {area:.1f} um2, {time.monotonic() - start:.0f} s wall, "
          f"{cpu.ru_utime + cpu.ru_stime:.0f} CPU-s", file=sys.stderr)
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()) / PS_PER_NS:.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()) / PS_PER_NS:.4f}")
    print(f"violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
