"""Wire-load study: the signoff benches rerun with the wire capacitors of the ring, regulator and qbuffer instances
scaled, and every specification row beside its figure at the nominal load."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

ROOT = spice.ROOT
FOLDER = ROOT / "build" / "wireload"
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 125)
SIGNOFF = ROOT / "build" / "signoff" / "sagtic"
NOMINAL = (SIGNOFF / "report.json", SIGNOFF / "spec" / "values.csv", ROOT / "spec" / "values.csv")
PYTHON = sys.executable

# how each bench makes its figures
MADE = {"tuning": "schematic", "spacing": "schematic", "spur": "schematic pump and filter, fitted ring stand-in",
        "model": "model fitted to block runs", "loop": "schematic with a fitted ring stand-in, and model",
        "whole": "schematic, whole loop"}
LOOP_MADE = {"wander_ps": "schematic with a fitted ring stand-in", "power_mw": "schematic, ten cycles",
             "model_error_pct": "model against ten schematic cycles"}

# the whole transistor loop of make loop, judged against the rows of the loop bench's own figures
WHOLE_ROWS = [{"name": "lock_whole", "figure": "whole.wander_ps", "like": "lock_typical"},
              {"name": "power_whole", "figure": "whole.power_mw", "like": "power"}]


class Run:
    def __init__(self, name, bench, corner, commands, temp=None):
        self.name, self.bench, self.corner, self.temp = name, bench, corner, temp
        self.commands = commands
        self.folder = FOLDER / name


def temp_name(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def plan(corners, scale):
    """Every run of the study, the longest first, so two at a time finish together."""
    module = [PYTHON, "-m"]
    runs = []
    if "tt" in corners:
        runs.append(Run("whole_tt", "whole", "tt", [module + ["sagtic.loop", "--whole", "--corner", "tt", "--plot",
                                                              str(FOLDER / "whole_tt" / "lock_transient.png")]]))
    for corner in corners:
        runs.append(Run(f"loop_{corner}", "loop", corner, [module + ["sagtic.bench", "loop", "--corner", corner]]))
    for corner in corners:
        runs.append(Run(f"spacing_{corner}", "spacing", corner,
                        [module + ["sagtic.spacing", "--corner", corner, "--wscale", f"{scale:g}", "--jobs", "1"]]))
        runs.append(Run(f"model_{corner}", "model", corner,
                        [module + ["sagtic.bench", "model", "--corner", corner, "--jobs", "1"]]))
        runs.append(Run(f"spur_{corner}", "spur", corner, [module + ["sagtic.spur", "--corner", corner]]))
    for corner in corners:
        for temp in TEMPS:
            name = f"tuning_{corner}_{temp_name(temp)}"
            log = FOLDER / name / "tuning.log"
            runs.append(Run(name, "tuning", corner, [module + ["sagtic.spice", "bench/tuning.sp", "--corner", corner,
                                                               "--temp", str(temp), "--out", str(FOLDER / name)],
                                                     module + ["sagtic.tuning", str(log)]], temp))
    return runs


def chosen(runs, only):
    if not only:
        return runs
    return [run for run in runs if any(key in (run.name, run.bench, run.corner) for key in only)]


def execute(run, scale):
    """One run in its own folder. Its figures are the 'name = number' lines of what its commands print."""
    run.folder.mkdir(parents=True, exist_ok=True)
    result_path = run.folder / "result.json"
    result_path.unlink(missing_ok=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SAGTIC_WSCALE": f"{scale:g}", "SAGTIC_RUN_DIR": str(run.folder)}
    result = {"name": run.name, "bench": run.bench, "corner": run.corner, "temp": run.temp, "wscale": scale,
              "status": "ok", "figures": {}, "commands": [" ".join(command[1:]) for command in run.commands]}
    start = time.time()
    with open(run.folder / "stdout.txt", "w") as output, open(run.folder / "stderr.txt", "w") as errors:
        for command in run.commands:
            done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
            output.write(done.stdout)
            errors.write(done.stderr)
            result["figures"] |= spice.values(done.stdout)
            if done.returncode != 0:
                result["status"] = "failed"
                result["failed"] = f"{' '.join(command[2:4])} exit {done.returncode}"
                break
    result["wall_s"] = round(time.time() - start, 1)
    result_path.write_text(json.dumps(result, indent=1) + "\n")
    return result


def collect(scale, folder=FOLDER):
    """{run name: result} of every run in the folder at this scale."""
    found = {}
    for path in sorted(Path(folder).glob("*/result.json")):
        result = json.loads(path.read_text())
        if result.get("wscale") == scale:
            found[result["name"]] = result
    return found


# nominal figures

def nominal_key(figure, corner, temp=None):
    return (figure, corner, None if temp is None else float(temp))


def read_nominal(path, rows=()):
    """{(figure, corner, temp): value} from a CSV, or from JSON records anywhere within it. A record names its figure
    (figure, or a row of the specification as row) and its place (corner and temp, or signoff's where, such as
    'tt temp=-40'). temp is None where a row has one temperature a corner."""
    path = Path(path)
    text = path.read_text()
    records = []
    if path.suffix == ".json":
        def walk(node):
            if isinstance(node, dict):
                if "value" in node and ("figure" in node or "row" in node):
                    records.append(node)
                for value in node.values():
                    walk(value)
            elif isinstance(node, list):
                for value in node:
                    walk(value)
        walk(json.loads(text))
    else:
        records = list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))
    figures = {row["name"]: row["figure"] for row in rows}
    found = {}
    for record in records:
        figure = record.get("figure") or figures.get(record.get("row"))
        where = str(record.get("where") or "")
        corner = record.get("corner") or next((word for word in re.split(r"[\s,]+", where) if word in CORNERS), None)
        temp = record.get("temp")
        if temp in (None, "") and (match := re.search(r"temp\s*=\s*(-?[\d.]+)", where)):
            temp = match.group(1)
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            continue
        if figure and corner:
            found[nominal_key(figure, corner, temp if temp not in (None, "") else None)] = value
    return found


def signoff_figures(spec_folder):
    """{(figure, corner, temp): value} from the logs that a signoff run leaves in its spec folder, one folder a bench
    and place (tt, or tt_temp_-40), each with the 'name = number' lines of command.log or post.log."""
    found = {}
    for folder in sorted(Path(spec_folder).glob("*/*/")):
        bench, place = folder.parent.name, folder.name
        match = re.fullmatch(r"(tt|ss|ff)(?:_temp_(-?[\d.]+))?", place)
        if bench not in MADE or not match:
            continue
        logs = [folder / name for name in ("command.log", "post.log") if (folder / name).is_file()]
        if not logs:
            raise ValueError(f"{folder} holds no command.log or post.log")
        for log in logs:
            for name, value in spice.values(log.read_text()).items():
                found[nominal_key(f"{bench}.{name}", match.group(1), match.group(2))] = value
    if not found:
        raise ValueError(f"no figures in {spec_folder}")
    return found


def write_nominal(found, path, source):
    lines = [f"# generated by python3 -m sagtic.wireload --save-nominal from {source}, do not edit",
             "figure,corner,temp,value"]
    for (figure, corner, temp), value in sorted(found.items(), key=lambda item: (item[0][0], item[0][1], item[0][2] or 0)):
        lines.append(f"{figure},{corner},{'' if temp is None else f'{temp:g}'},{value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def nominal_source(given):
    if given:
        return Path(given)
    return next((path for path in NOMINAL if path.exists()), None)


# table

def specs(limits):
    """The rows that a wire load bears on, with the whole loop's own rows after them."""
    rows = [row for row in limits["spec"] if row["figure"].split(".")[0] in MADE]
    by_name = {row["name"]: row for row in rows}
    for extra in WHOLE_ROWS:
        like = by_name[extra["like"]]
        rows.append({key: like[key] for key in ("max", "min", "unit", "corners") if key in like}
                    | {"name": extra["name"], "figure": extra["figure"]})
    return rows


def margin(row, value):
    """Positive where the row is met: limit minus figure for a max, figure minus limit for a min."""
    if "max" in row and "min" in row:
        return min(row["max"] - value, value - row["min"])
    return row["max"] - value if "max" in row else value - row["min"]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def number(value):
    """Four significant digits in fixed notation, because a wire load moves most figures by well under 1%."""
    magnitude = math.floor(math.log10(abs(value))) if value else 0
    text = f"{value:.{min(max(3 - magnitude, 0), 6)}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def run_name(bench, corner, temp):
    return f"{bench}_{corner}" if temp is None else f"{bench}_{corner}_{temp_name(temp)}"


def places(row, corners):
    """(corner, temp) of every figure the row judges."""
    temps = row.get("at", {}).get("temp", [None])
    return [(corner, temp) for corner in corners if corner in row.get("corners", corners) for temp in temps]


def scaled_cells(row, corner, temp, results):
    bench, name = row["figure"].split(".")
    run = run_name(bench, corner, temp)
    result = results.get(run)
    if result is None:
        return ["not run", "", run]
    if name not in result["figures"]:
        reason = "failed" if result["status"] == "failed" else "no figure"
        return [reason, "", run]
    value = result["figures"][name]
    return [number(value), number(margin(row, value)), run + (" (failed)" if result["status"] == "failed" else "")]


def nominal_cells(row, corner, temp, nominal):
    value = nominal.get(nominal_key(row["figure"], corner, temp))
    if value is None:
        return ["no nominal figure", ""]
    return [number(value), number(margin(row, value))]


def table_rows(rows, corners, results, nominal):
    """[row, corner, limit, nominal, margin, scaled, margin, run, made by] for every row and place."""
    lines = []
    for row in rows:
        bench, name = row["figure"].split(".")
        made = LOOP_MADE.get(name, MADE[bench]) if bench == "loop" else MADE[bench]
        title = row["name"] + (" (stretch)" if row.get("stretch") else "")
        for corner, temp in places(row, corners):
            where = corner if temp is None else f"{corner}, {temp:g} C"
            scaled = scaled_cells(row, corner, temp, results)
            lines.append([title, where, limit_text(row)] + nominal_cells(row, corner, temp, nominal) + scaled[:2]
                         + [scaled[2], made])
    return lines


def rst(rows, corners, results, nominal, scale, source):
    head = ["Row", "Corner", "Limit", "wscale 1", "Margin", f"wscale {scale:g}", "Margin", "Run", "Made by"]
    lines = [".. generated by make wireload (python3 -m sagtic.wireload), do not edit", "",
             f"Figures at wscale = {scale:g} are from the runs named, each in its own folder under build/wireload, "
             "with the ring, regulator and qbuffer instances at that scale and every other block at 1. "
             + (f"Figures at wscale = 1 are from {source.relative_to(ROOT) if source.is_relative_to(ROOT) else source}."
                if source else "No file of figures at wscale = 1 was found.")
             + " A positive margin meets the limit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for cells in [head] + table_rows(rows, corners, results, nominal):
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="signoff benches at a scaled wire load, beside the nominal figures")
    parser.add_argument("--wscale", type=float, default=2.0)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--only", nargs="+", help="runs, benches or corners to run, for example tuning_tt_125 or spur")
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time, each one ngspice run at a time")
    parser.add_argument("--nominal", help="figures at wscale = 1, CSV (figure, corner, temp, value) or JSON")
    parser.add_argument("--table", action="store_true", help="write the table from the runs already made")
    parser.add_argument("--save-nominal", nargs=2, metavar=("SPEC_FOLDER", "CSV"),
                        help="write the figures of a signoff run's spec folder as the nominal CSV, and stop")
    parser.add_argument("--out", default=str(ROOT / "doc" / "wireload.rst"))
    args = parser.parse_args(argv)

    if args.save_nominal:
        spec_folder, path = args.save_nominal
        try:
            found = signoff_figures(spec_folder)
        except (OSError, ValueError) as error:
            print(f"nominal figures: {error}", file=sys.stderr)
            return 1
        write_nominal(found, path, spec_folder)
        print(f"nominal_figures = {len(found)}")
        return 0

    if not args.table:
        runs = chosen(plan(args.corners, args.wscale), args.only)
        if not runs:
            print("no run matches", file=sys.stderr)
            return 1
        with ThreadPoolExecutor(args.jobs) as pool:
            for result in pool.map(lambda run: execute(run, args.wscale), runs):
                state = result["status"] + (f", {result['failed']}" if result["status"] == "failed" else "")
                print(f"# {result['name']}: {state}, {result['wall_s']:.0f} s", file=sys.stderr, flush=True)

    with open(spice.LIMITS, "rb") as stream:
        rows = specs(tomllib.load(stream))
    source = nominal_source(args.nominal)
    try:
        nominal = read_nominal(source, rows) if source else {}
    except (OSError, ValueError, KeyError) as error:
        print(f"nominal figures: {source}: {error}", file=sys.stderr)
        return 1
    results = collect(args.wscale)
    Path(args.out).write_text(rst(rows, args.corners, results, nominal, args.wscale, source))
    failed = sorted(name for name, result in results.items() if result["status"] != "ok")
    print(f"runs = {len(results)}")
    print(f"failed_runs = {len(failed)}")
    if failed:
        print(f"failed: {' '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
