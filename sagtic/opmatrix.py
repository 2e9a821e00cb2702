"""Cold operating points of the decks that hold the bias, counted at every corner and temperature."""

import argparse
import re
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import characterise, crossings, spice
from . import fit as fitting

ROOT = spice.ROOT
DECKS = ROOT / "bench" / "op_matrix"
RUNS = ROOT / "build" / "op_matrix"
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40.0, 25.0, 125.0)
CROSSING = "fast_hot_low"
# select codes written vsel1 vsel0, as on the bias cell bench
SELECTS = {"00": (0, 0), "01": (0, 1), "10": (1, 0)}
MIDDLE_V = 0.37
VCTRL_STEP_V = 0.3e-3
VCTRL_POINTS = 9
RING_STOP_S = 1e-9

BIAS_VALUES = ("vpre_v", "ibn_v", "ibp_v", "ibpump_v", "supply_a")
REGULATOR_VALUES = ("vctrl_mid_v", "vreg_mid_v", "regulator_gain", "regulator_pole_hz", "vctrl_max_v",
                    "vreg_tangent_5mv_v")
RING_NODES = ("vctrl", "vpre", "vreg", "ibn", "ibp", "ibpump", "i", "q", "p1", "n1")
RING_VALUES = tuple(f"ring_{when}_{node}_v" for when in ("start", "end") for node in RING_NODES) + ("ring_a",)

BEGIN = "op_begin"
END = "op_end"
NOT_FOUND = re.compile(r"(?m)^\s*DC solution failed")
# a node printed by print all, or a row of the initial transient solution
NAN = re.compile(r"(?mi)^\s*(\S+?)(?:\s*=\s*|\s+)[-+]?(nan|inf)\b")
ABORTED = re.compile(r"simulation\(s\) aborted")
STEPPING = re.compile(r"(?m)^.*(Starting dynamic gmin stepping|Starting true gmin stepping|Starting source stepping|"
                      r"stepping failed|Transient op started).*$")
# what ngspice or the models print when a run stops short, beside the failures that spice.run already looks for
STOPPED = re.compile(r"(?mi)^.*(\bfatal\b|segmentation|core dumped|ngspice.*aborted|aborting|cannot recover).*$")

Case = namedtuple("Case", "name corner temp vdd spread")
Case.label = property(lambda case: case.corner if case.vdd is None else case.name)
Point = namedtuple("Point", "name ops expected")
Run = namedtuple("Run", "deck name params points")

# the transient is cut to 1 ns, so the levels are read at its first and last time points
RING_CONTROL = f"""
.control
set num_threads=1
echo "{BEGIN}"
tran 1p {RING_STOP_S:g} 0 2.5p
let last = length(time) - 1
""" + "".join(f"""let level = v({node})[0]
echo "ring_start_{node}_v = $&level"
let level = v({node})[last]
echo "ring_end_{node}_v = $&level"
""" for node in RING_NODES) + f"""meas tran drawn avg i(vring) from=0 to={RING_STOP_S:g}
echo "ring_a = $&drawn"
echo "{END}"
quit
.endc
"""


class DeckError(ValueError):
    pass


# points

def cases(table=crossings.TABLE):
    """Every corner at every temperature, then the fast-and-hot crossing of the crossing table."""
    found = [Case(f"{corner}_{temp:g}", corner, temp, None, None) for corner in CORNERS for temp in TEMPS]
    entries = {entry["name"]: entry for entry in crossings.load(table)[0]}
    if CROSSING not in entries:
        raise DeckError(f"{table}: no crossing {CROSSING}")
    entry = entries[CROSSING]
    return found + [Case(CROSSING, entry["corner"], float(entry["temp"]), float(entry["vdd"]), float(entry["spread"]))]


def vctrl_values():
    return [MIDDLE_V + (index - VCTRL_POINTS // 2) * VCTRL_STEP_V for index in range(VCTRL_POINTS)]


def runs():
    """The ngspice runs of one corner and temperature, each with the points it holds in the order it solves them."""
    found = []
    for code, (select1, select0) in SELECTS.items():
        name = f"bias_vsel{code}"
        found.append(Run("bias", name, {"select0": select0, "select1": select1}, [Point(name, 1, BIAS_VALUES)]))

    # the deck solves at the given vctrl first and at vpre second
    for vctrl in vctrl_values():
        name = f"regulator_vctrl_{vctrl * 1e3:.1f}mv"
        found.append(Run("regulator", name, {"vctrl": vctrl}, [Point(name, 2, REGULATOR_VALUES)]))

    for band in range(fitting.BANDS):
        name = f"ring_band{band}"
        found.append(Run("ring", name, {"band": band, "level": fitting.LEVELS.index("mid")}, [Point(name, 1, RING_VALUES)]))

    pump = [Point("pump_vpre", 1, ("vpre_mid_v",))]
    for code in range(fitting.CODES):
        pump += [Point(f"pump_{side}_code{code}", 1, (f"pump_{side}_a_{code}",)) for side in ("up", "down")]
    found.append(Run("pump", "pump", {}, pump))
    return found


def points(selected=None):
    """{case name: number of points} over the cases selected, every case by default."""
    return {case.name: sum(len(run.points) for run in runs()) for case in (selected or cases())}


# decks

def setting_of(case, folder=RUNS):
    """The characterisation setting of a corner moved to the case's temperature, and for the crossing its supply
    and passive spread as well."""
    setting = characterise.Setting(case.corner)
    if case.vdd is None:
        setting.header = spice.header(case.corner, case.temp)
    else:
        setting.header = crossings.header({"corner": case.corner, "temp": case.temp, "vdd": case.vdd,
                                           "spread": case.spread})
        setting.vdd = case.vdd
        setting.params = {"rspread": case.spread, "cspread": case.spread}
    setting.temp = case.temp
    setting.folder = Path(folder) / case.name
    return setting


def set_source(text, name, value):
    """Replace the dc value of one voltage source."""
    pattern = re.compile(rf"(?mi)^(\s*{re.escape(name)}\s+\S+\s+\S+\s+dc\s+)\S+")
    text, count = pattern.subn(lambda match: f"{match.group(1)}{value:.8g}", text)
    if count != 1:
        raise DeckError(f"the deck holds {count} dc values of {name}, not one")
    return text


def probed(text):
    """Control lines that mark each operating point and print every node after it. The marks and the node lists go
    to standard output, in the order of the run, while ngspice's errors reach the log after them."""
    lines, inside = [], False
    for line in text.splitlines():
        word = line.strip().lower()
        if word == ".control":
            inside = True
        if inside and word in (".endc", "quit"):
            lines.append(f'echo "{END}"')
            inside = False
        if inside and word == "op":
            lines += [f'echo "{BEGIN}"', line, "print all"]
            continue
        lines.append(line)
    return "\n".join(lines)


def short_ring(text):
    """The ring deck with its control block replaced by a 1 ns transient. Its own .meas lines wait for edges that
    1 ns does not reach, and a failed .meas prints an error, so they are dropped."""
    text = re.sub(r"(?mi)^\s*\.meas\b.*$", "", text)
    text, count = re.subn(r"(?msi)^\s*\.control\b.*?^\s*\.endc\b", lambda _: RING_CONTROL.strip(), text)
    if count != 1:
        raise DeckError(f"the ring deck holds {count} control blocks, not one")
    return text


def deck_text(setting, run):
    if run.deck == "bias":
        text = probed(characterise.set_params(characterise.expand(DECKS / "bias.sp"), run.params))
    elif run.deck == "regulator":
        text = characterise.set_params(characterise.expand(characterise.DECKS / "regulator.sp"), characterise.scaled(setting))
        text = probed(set_source(text, "vctrl", run.params["vctrl"]))
    elif run.deck == "ring":
        text = characterise.set_params(characterise.expand(characterise.DECKS / "ring.sp"),
                                       characterise.scaled(setting, run.params))
        text = short_ring(text)
    elif run.deck == "pump":
        text = probed(characterise.set_params(characterise.expand(characterise.DECKS / "pump.sp"),
                                              characterise.scaled(setting)))
    else:
        raise DeckError(f"no deck {run.deck}")
    return setting.cells + "\n" + text


# log reader

def judge(log, points):
    """{point name: reason it failed, or None} from the log of one run, the points in the order the run solves them."""
    body, ended, _ = log.partition(f"\n{END}\n")
    segments = re.split(rf"(?m)^{BEGIN}\s*$", body)[1:]
    found = {}

    index = 0
    for point in points:
        own = segments[index:index + point.ops]
        index += point.ops
        if len(own) < point.ops:
            found[point.name] = "the run stopped before this operating point"
            continue
        text = "\n".join(own)
        nan = NAN.search(text)
        values = spice.values(text)
        missing = [name for name in point.expected if name.lower() not in values]
        if NOT_FOUND.search(text):
            found[point.name] = "no operating point"
        elif nan:
            found[point.name] = f"{nan.group(1)} is NaN"
        elif not ended and index >= len(segments):
            found[point.name] = "the run stopped in this operating point"
        elif missing:
            found[point.name] = f"no {', '.join(missing)}"
        else:
            found[point.name] = None

    # an error that no failed operating point explains fails every point of the run
    explained = sum(1 for segment in segments if NOT_FOUND.search(segment))
    lines = [line.strip() for line in log.splitlines() if spice.FAILURES.search(line) or STOPPED.search(line)]
    if lines and (explained == 0 or len(ABORTED.findall(log)) > explained):
        reason = f"the run aborted ({lines[0]})"
        found = {name: reason if failure is None else failure for name, failure in found.items()}
    return found


def stepped(log):
    """Solves that left Newton's method from ngspice's own start for gmin or source stepping: each stepping note
    that does not follow a failed stepping of the same solve."""
    count, previous = 0, ""
    for match in STEPPING.finditer(log):
        line = match.group(0)
        if "Starting" in line and "failed" not in previous:
            count += 1
        previous = line
    return count


# runs

def execute(setting, run):
    """({point name: failure or None}, solves that needed stepping, CPU seconds) of one run. Each call runs in its
    own worker process."""
    folder = setting.folder / run.name
    log_path = folder / f"{run.deck}.log"
    start = characterise.cpu_seconds()
    try:
        text = deck_text(setting, run)
        log_path.unlink(missing_ok=True)
        try:
            log = spice.run(text, folder, run.deck, setting.header)
        except spice.SimulationError:
            log = log_path.read_text()
    except (DeckError, fitting.FitError, spice.SimulationError, OSError, subprocess.SubprocessError) as error:
        return {point.name: f"could not run ({error})" for point in run.points}, 0, characterise.cpu_seconds() - start
    return judge(log, run.points), stepped(log), characterise.cpu_seconds() - start


def run_matrix(selected, jobs, folder=RUNS, log=print):
    """{case name: {point name: failure or None}}, and the stepped solves and CPU seconds of every case, every run
    made."""
    settings = {case.name: setting_of(case, folder) for case in selected}
    results = {case.name: {} for case in selected}
    cpu = {case.name: 0.0 for case in selected}
    steps = {case.name: 0 for case in selected}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [(case.name, run, pool.submit(execute, settings[case.name], run)) for case in selected for run in runs()]
        for name, run, future in futures:
            try:
                verdicts, count, seconds = future.result()
            except Exception as error:
                verdicts, count, seconds = {point.name: f"the worker broke off ({error})" for point in run.points}, 0, 0.0
            results[name].update(verdicts)
            cpu[name] += seconds
            steps[name] += count
            failed = [point for point, failure in verdicts.items() if failure]
            log(f"op-matrix: {name} {run.name}: {len(verdicts) - len(failed)} of {len(verdicts)} solved, {count} stepped, {seconds:.1f} CPU-s"
                + "".join(f"\n  {point}: {verdicts[point]}" for point in failed))
    return results, steps, cpu


def table(selected, results, steps, cpu):
    lines = [f"{'corner':14s} {'temp_c':>6s} {'vdd_v':>6s} {'points':>6s} {'failed':>6s} {'stepped':>7s} {'cpu_s':>7s}  "
             "failed points"]
    for case in selected:
        verdicts = results[case.name]
        failed = [name for name, failure in verdicts.items() if failure]
        vdd = case.vdd if case.vdd is not None else float(spice.corners()[case.corner]["vdd"])
        lines.append(f"{case.label:14s} {case.temp:6g} {vdd:6.3f} "
                     f"{len(verdicts):6d} {len(failed):6d} {steps[case.name]:7d} {cpu[case.name]:7.1f}  {' '.join(failed) or '-'}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="count failed operating points of the decks that hold the bias")
    parser.add_argument("--corner", nargs="+", choices=CORNERS + (CROSSING,), help="every corner and the crossing by default")
    parser.add_argument("--temp", nargs="+", type=float, help="every temperature by default")
    parser.add_argument("--jobs", type=int, default=characterise.WORKERS, help="ngspice runs at a time")
    parser.add_argument("--out", default=str(RUNS / "table.txt"))
    args = parser.parse_args(argv)

    try:
        selected = [case for case in cases() if (not args.corner or case.label in args.corner)
                    and (not args.temp or case.temp in args.temp)]
    except (crossings.TableError, DeckError) as error:
        print(f"op-matrix: {error}", file=sys.stderr)
        return 1
    if not selected:
        print("op-matrix: no corner and temperature selected", file=sys.stderr)
        return 1

    started = time.monotonic()
    results, steps, cpu = run_matrix(selected, args.jobs, log=lambda text: print(text, file=sys.stderr, flush=True))
    wall = time.monotonic() - started
    text = table(selected, results, steps, cpu)
    total = sum(len(verdicts) for verdicts in results.values())
    failed = sum(1 for verdicts in results.values() for failure in verdicts.values() if failure)
    text += (f"{failed} of {total} operating points failed, {sum(cpu.values()):,.0f} CPU-s in {wall:,.0f} s "
             f"with {args.jobs} runs at a time\n")
    for case in selected:
        for name, failure in results[case.name].items():
            if failure:
                text += f"{case.name} {name}: {failure}\n"
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
