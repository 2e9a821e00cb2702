"""Each block's shortest bench at the crossings of the specification's supply, temperature and passive ranges."""

import argparse
import json
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from . import spice

TABLE = spice.ROOT / "bench" / "crossings.toml"
FAILED = "failed"
NOT_RUN = "not run"


class TableError(ValueError):
    pass


def load(path=TABLE):
    """(crossings, decks, targets) from the crossing table, checked against the corners of the limits."""
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from error
    processes = {entry["process"]: name for name, entry in spice.corners().items()}

    crossings = []
    for entry in table.get("crossing", []):
        missing = [key for key in ("name", "title", "process", "temp", "vdd", "spread") if key not in entry]
        if missing:
            raise TableError(f"{path}: crossing {entry.get('name', '?')} has no {', '.join(missing)}")
        if entry["process"] not in processes:
            raise TableError(f"{path}: crossing {entry['name']} names process {entry['process']}, which no corner has")
        crossings.append(entry | {"corner": processes[entry["process"]]})
    names = [entry["name"] for entry in crossings]
    if not crossings or len(set(names)) != len(names):
        raise TableError(f"{path}: the crossings are missing or repeat a name")

    decks = dict(table.get("deck", {}))
    if not decks:
        raise TableError(f"{path}: no deck is named for any block")

    targets = {}
    for entry in table.get("target", []):
        if entry.get("cell") not in decks or "figure" not in entry:
            raise TableError(f"{path}: target {entry} names no figure of a listed block")
        if "min" not in entry and "max" not in entry:
            raise TableError(f"{path}: target {entry['cell']}.{entry['figure']} has neither min nor max")
        targets[entry["cell"], entry["figure"]] = (entry.get("min"), entry.get("max"))
    return crossings, decks, targets


def left_out(path):
    """{CELL:CROSSING: reason} from a file of such lines, or nothing when there is no file."""
    if not path or not Path(path).exists():
        return {}
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            run, _, reason = line.strip().partition(" ")
            found[run] = reason.strip() or "left out"
    return found


def header(crossing):
    spread = crossing["spread"]
    return spice.header(crossing["corner"], temp=crossing["temp"], vdd=crossing["vdd"],
                        params={"rspread": spread, "cspread": spread})


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_job(cell, deck, crossing, folder):
    """{status, figures, cpu_s, note} of one bench at one crossing. Each call runs in its own worker process."""
    deck = Path(deck)
    if not deck.is_absolute():
        deck = spice.ROOT / deck
    folder = Path(folder) / f"{cell}_{crossing['name']}"
    log = folder / f"{deck.stem}.log"
    start = cpu_seconds()
    try:
        text = spice.run(f'.include "{deck}"', folder, deck.stem, header(crossing))
    except (spice.SimulationError, OSError, subprocess.SubprocessError):
        return {"status": FAILED, "figures": {}, "cpu_s": cpu_seconds() - start, "note": f"no solution, see {log}"}
    figures = spice.values(text)
    if not figures:
        return {"status": FAILED, "figures": {}, "cpu_s": cpu_seconds() - start, "note": f"no figure in {log}"}
    return {"status": "ran", "figures": figures, "cpu_s": cpu_seconds() - start, "note": ""}


def judge(value, bounds):
    """True when value lies within (min, max), either of which may be None."""
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


def bound_text(bounds):
    low, high = bounds
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at most {high:g}" if low is None else f"at least {low:g}"


def entry(result, name, bounds):
    """Table entry of one figure at one crossing: the value, marked where it misses its target."""
    if result is None or result["status"] == NOT_RUN:
        return NOT_RUN
    if name not in result["figures"]:
        return FAILED
    value = result["figures"][name]
    text = f"{value:.4g}"
    return text if bounds is None or judge(value, bounds) else f"{text} (miss)"


def rows(results, crossings, targets):
    """(target rows, other rows), each [cell, figure, target, one entry per crossing], in bench order."""
    with_target, others = [], []
    for cell, by_crossing in results.items():
        names = []
        for crossing in crossings:
            names += [name for name in (by_crossing.get(crossing["name"]) or {}).get("figures", {}) if name not in names]
        names += [figure for (owner, figure) in targets if owner == cell and figure not in names]
        if not any((by_crossing.get(crossing["name"]) or {}).get("figures") for crossing in crossings):
            others.append([cell, "no figure", ""] + [entry(by_crossing.get(crossing["name"]), "", None) for crossing in crossings])
        for name in names:
            bounds = targets.get((cell, name))
            line = [cell, name, bound_text(bounds) if bounds else ""]
            line += [entry(by_crossing.get(crossing["name"]), name, bounds) for crossing in crossings]
            (with_target if bounds else others).append(line)
    return with_target, others


def findings(results, crossings, targets):
    """(misses, failures) as sentences, one for each figure that misses its target and each run that gave no figure."""
    titles = {crossing["name"]: crossing["title"] for crossing in crossings}
    misses, failures = [], []
    for cell, by_crossing in results.items():
        for crossing in crossings:
            result = by_crossing.get(crossing["name"])
            where = f"{cell} at {titles[crossing['name']]}"
            if result is None or result["status"] == NOT_RUN:
                failures.append(f"{where}: not run{', ' + result['note'] if result and result.get('note') else ''}")
                continue
            if result["status"] == FAILED:
                failures.append(f"{where}: failed, {result['note']}")
                continue
            for (owner, figure), bounds in targets.items():
                if owner != cell:
                    continue
                if figure not in result["figures"]:
                    failures.append(f"{where}: ``{figure}`` missing from the log")
                elif not judge(result["figures"][figure], bounds):
                    misses.append(f"{where}: ``{figure}`` = {result['figures'][figure]:.4g} against {bound_text(bounds)}")
    return misses, failures


def list_table(title, header_cells, table):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    lines += [f"   * - {header_cells[0]}"] + [f"     - {cell}" for cell in header_cells[1:]]
    for first, *rest in table:
        lines += [f"   * - {first}"] + [f"     - {cell}" if cell != "" else "     -" for cell in rest]
    return lines + [""]


def document(results, crossings, decks, targets, summary=""):
    names = [crossing["name"] for crossing in crossings]
    lines = [".. Generated by ``make crossings`` from each block's shortest bench (schematic). Rerun it rather than editing.", "",
             "Each block's shortest bench is run once on the schematic at every crossing below, outside the three "
             "sign-off corners. The process sets the transistor models, and both rspread and cspread take the spread "
             "given. A figure outside its target carries \"(miss)\", a run that stops or prints no value leaves "
             f"\"{FAILED}\", and a run left out leaves \"{NOT_RUN}\". The targets are the block budgets of the "
             "SAGTIC architecture (Blocks and ports, Operating point, After the first loop), kept with the crossings "
             "and the bench of each block in ``bench/crossings.toml``.", ""]
    if summary:
        lines += [summary, ""]
    lines += list_table("Crossings", ["Crossing", "Process", "Temperature (C)", "vdd (V)", "rspread, cspread"],
                        [[crossing["title"], crossing["process"], f"{crossing['temp']:g}", f"{crossing['vdd']:g}",
                          f"{crossing['spread']:g}"] for crossing in crossings])

    cpu = []
    for cell, deck in decks.items():
        seconds = [results.get(cell, {}).get(name) for name in names]
        cpu.append([cell, f"``{deck}``"] + [f"{result['cpu_s']:.0f}" if result and result["status"] != NOT_RUN else NOT_RUN
                                             for result in seconds])
    lines += list_table("Bench of each block and its CPU seconds", ["Cell", "Bench"] + [crossing["title"] for crossing in crossings], cpu)

    with_target, others = rows(results, crossings, targets)
    heading = ["Cell", "Figure", "Target"] + [crossing["title"] for crossing in crossings]
    lines += list_table("Figures with a block target (schematic)", heading,
                        [[cell, f"``{figure}``", target] + entries for cell, figure, target, *entries in with_target])

    misses, failures = findings(results, crossings, targets)
    lines += ["Figures that miss their target:", ""] + ([f"- {line}" for line in misses] or ["- none"]) + [""]
    lines += ["Runs that failed or were not run:", ""] + ([f"- {line}" for line in failures] or ["- none"]) + [""]

    lines += list_table("Other figures of the benches (schematic)", ["Cell", "Figure"] + [crossing["title"] for crossing in crossings],
                        [[cell, f"``{figure}``"] + entries for cell, figure, _, *entries in others])
    return "\n".join(lines).rstrip() + "\n"


def run_jobs(jobs, decks, folder, workers, leave_out=None, saved=None, results=None):
    """Run (cell, crossing) jobs, at most workers at a time, into results; returns the wall time."""
    started = time.monotonic()
    Path(folder).mkdir(parents=True, exist_ok=True)

    # runs are started one at a time as slots free, so that a run can still be left out late
    with ProcessPoolExecutor(max_workers=workers) as pool:
        pending = {}
        queue = list(jobs)
        while queue or pending:
            while queue and len(pending) < workers:
                cell, crossing = queue.pop(0)
                reason = left_out(leave_out).get(f"{cell}:{crossing['name']}")
                if reason is not None:
                    results[cell][crossing["name"]] = {"status": NOT_RUN, "figures": {}, "cpu_s": 0, "note": reason}
                    print(f"crossings: {cell} at {crossing['name']}: not run, {reason}", flush=True)
                    continue
                pending[pool.submit(run_job, cell, decks[cell], crossing, folder)] = (cell, crossing["name"])
            if not pending:
                continue
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                cell, name = pending.pop(future)
                try:
                    results[cell][name] = future.result()
                except Exception as error:
                    results[cell][name] = {"status": FAILED, "figures": {}, "cpu_s": 0, "note": f"the run broke off ({error})"}
                if saved:
                    saved.write_text(json.dumps({"results": results, "summary": "The run is still going."}, indent=1))
                print(f"crossings: {cell} at {name}: {results[cell][name]['status']}, "
                      f"{results[cell][name]['cpu_s']:.0f} CPU-s {results[cell][name]['note']}".rstrip(), flush=True)
    return time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(description="run each block's shortest bench at the crossings and write the table")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--out", default=str(spice.ROOT / "doc" / "crossings.rst"))
    parser.add_argument("--runs", default=str(spice.ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--last", nargs="*", default=[], metavar="CELL:CROSSING", help="runs to start after every other run")
    parser.add_argument("--leave-out", metavar="FILE",
                        help="lines of CELL:CROSSING and a reason, read as each run is about to start; a run listed there is not run")
    parser.add_argument("--only", nargs="+", metavar="CELL:CROSSING",
                        help="make these runs alone and put them into the results of the last run")
    parser.add_argument("--write-only", action="store_true", help="write the document from the results of the last run")
    args = parser.parse_args(argv)

    try:
        crossings, decks, targets = load(args.table)
    except TableError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    saved = Path(args.runs) / "results.json"
    known = {f"{cell}:{crossing['name']}" for cell in decks for crossing in crossings}
    unknown = (set(args.last) | set(args.only or [])) - known
    if unknown:
        print(f"crossings: no such run {', '.join(sorted(unknown))}", file=sys.stderr)
        return 1
    jobs = [(cell, crossing) for cell in decks for crossing in crossings]

    if args.write_only or args.only:
        try:
            stored = json.loads(saved.read_text())
        except (OSError, json.JSONDecodeError) as error:
            print(f"crossings: no results of a last run ({error})", file=sys.stderr)
            return 1
        results, summary = stored["results"], stored["summary"]
        if args.only:
            chosen = [(cell, crossing) for cell, crossing in jobs if f"{cell}:{crossing['name']}" in args.only]
            wall = run_jobs(chosen, decks, args.runs, args.jobs, results=results)
            cpu = sum(results[cell][crossing["name"]]["cpu_s"] for cell, crossing in chosen)
            made = "1 run was" if len(chosen) == 1 else f"{len(chosen)} runs were"
            summary += (f" {made} made afterwards with ``--only`` ({', '.join(args.only)}), "
                        f"in {wall:,.0f} s of wall time and {cpu:,.0f} CPU-s.")
            saved.write_text(json.dumps({"results": results, "summary": summary}, indent=1))
    else:
        results = {cell: {} for cell in decks}
        jobs.sort(key=lambda job: f"{job[0]}:{job[1]['name']}" in args.last)
        wall = run_jobs(jobs, decks, args.runs, args.jobs, args.leave_out, saved, results)
        cpu = sum(result["cpu_s"] for by_crossing in results.values() for result in by_crossing.values())
        ran = sum(1 for by_crossing in results.values() for result in by_crossing.values() if result["status"] != NOT_RUN)
        summary = (f"The last run made {ran} of {len(jobs)} runs, {args.jobs} at a time, "
                   f"in {wall:,.0f} s of wall time and {cpu:,.0f} CPU-s.")
        saved.write_text(json.dumps({"results": results, "summary": summary}, indent=1))

    Path(args.out).write_text(document(results, crossings, decks, targets, summary))
    misses, failures = findings(results, crossings, targets)
    print(f"crossings: {summary} {len(misses)} figures miss their target, {len(failures)} runs or figures failed or were not run; "
          f"table in {args.out}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
