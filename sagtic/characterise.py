"""Block characterisation at one corner for the loop model: the model decks run through ngspice and read into a fit."""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import fit as fitting
from . import merge
from . import spice

ROOT = spice.ROOT
DECKS = ROOT / "bench" / "model"
CELLS = ["bias", "pfd", "chargepump", "loopfilter", "regulator", "ring", "qbuffer", "divider"]
REFERENCE_HZ = 250e6
LOCK_HZ = 12 * REFERENCE_HZ
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# ngspice runs at a time, one thread each: $SAGTIC_JOBS or two
WORKERS = int(os.environ.get("SAGTIC_JOBS", "").strip() or 2)
RING_QUANTITIES = ("ring_hz", "vctrl_v", "ring_a", "vreg_v", "cycles")
# band 7 keeps the stop times that it had when one deck ran every point from band 7 down: 13 periods of 0.8 GHz at
# vsel low, then 13 periods of 1.3 and 1.15 times the frequency of the level below. It reads 7 to 18 periods where
# the other bands read 8, and since it is a lock band at ff, the shorter reading would move that corner's figures
SLOWEST_STOP_S = 13 / 0.8e9
SLOWEST_RISE = {"mid": 1.3, "high": 1.15}
# one ring point a corner is run on the split netlist with the bias, on the merged one with the bias, and on the
# merged one with the bias's outputs as sources, and the bench fails when a step moves its frequency further than this
CHECK_POINT = (2, "mid")
MERGE_TOLERANCE = 1e-4
SOURCE_TOLERANCE = 1e-3
BIAS_INSTANCE = re.compile(r"(?m)^xbias vdd 0 en vsel0 vsel1 ((?:\w+ )+)bias$")


class Setting:
    """signoff's header and netlist under signoff, the project's own cells and build/characterise/CORNER by hand.
    By hand, $SAGTIC_RUN_DIR moves the runs elsewhere and $SAGTIC_WSCALE scales the wire load (spice.wire_scale)."""

    def __init__(self, corner):
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlists = [Path(os.environ["SIGNOFF_NETLIST"])]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ.get("SIGNOFF_CORNER", corner)
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.params = {name: header_param(self.header, name) for name in ("rspread", "cspread")}
        else:
            table = spice.corners()[corner]
            self.header = spice.header(corner)
            self.netlists = [ROOT / "cells" / f"{name}.spice" for name in CELLS]
            self.folder = Path(os.environ.get("SAGTIC_RUN_DIR") or ROOT / "build" / "characterise" / corner)
            self.corner = corner
            self.vdd = float(table["vdd"])
            self.temp = float(table["temp"])
            self.params = {name: float(table["params"][name]) for name in ("rspread", "cspread")}
        self.cells = self.split_cells = "\n".join(f'.include "{path}"' for path in self.netlists)
        self.wscale = spice.wire_scale()
        self.bias = None

    def merge(self):
        """Run the later decks on the merged netlist (sagtic.merge), written into the run folder. A deck with threshold
        offsets must keep split_cells."""
        path = (self.folder / "cells_merged.spice").resolve()
        merge.write(self.netlists, path)
        self.cells = f'.include "{path}"'


def header_param(header, name):
    """A corner parameter from signoff's environment, or from a .param line of its header."""
    for key in (f"SIGNOFF_{name.upper()}", f"SIGNOFF_{name}"):
        if key in os.environ:
            return float(os.environ[key])
    found = re.findall(rf"(?mi)^\s*\.param\b.*?\b{name}\s*=\s*([-+.\w]+)", header)
    if not found:
        raise fitting.FitError(f"the corner sets no {name}")
    return spice_number(found[-1])


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise fitting.FitError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def evaluate(expression, params):
    """A SPICE value such as {2.5k*rspread}: numbers with suffixes and corner parameters, * and / only."""
    body = expression.strip().strip("{}").strip("'")
    terms = re.split(r"([*/])", body.replace(" ", ""))
    value, operator = None, "*"
    for term in terms:
        if term in "*/":
            operator = term
            continue
        number = params[term] if term in params else spice_number(term)
        value = number if value is None else value * number if operator == "*" else value / number
    if value is None:
        raise fitting.FitError(f"'{expression}' holds no value")
    return value


def subcircuit(paths, name):
    """Element lines of one .subckt, searched through the netlists and what they include."""
    seen = set()

    def search(path):
        path = Path(path).resolve()
        if path in seen:
            return None
        seen.add(path)
        lines = path.read_text().splitlines()
        for index, line in enumerate(lines):
            if re.match(rf"\s*\.subckt\s+{name}\b", line, re.I):
                body = []
                for inner in lines[index + 1:]:
                    if re.match(r"\s*\.ends\b", inner, re.I):
                        return body
                    body.append(inner)
                raise fitting.FitError(f"{path}: .subckt {name} has no .ends")
        for line in lines:
            match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
            if match:
                found = search(path.parent / match.group(1))
                if found is not None:
                    return found
        return None

    for path in paths:
        found = search(path)
        if found is not None:
            return found
    raise fitting.FitError(f"no .subckt {name} in {', '.join(str(path) for path in paths)}")


def filter_values(setting):
    lines = subcircuit(setting.netlists, "loopfilter")
    values = {}
    for element in ("r1", "c1", "c2"):
        found = [line.split() for line in lines if line.split() and line.split()[0].lower() == element]
        if len(found) != 1 or len(found[0]) < 4:
            raise fitting.FitError(f"loopfilter: no single {element.upper()} line")
        values[element] = evaluate(found[0][3], setting.params)
    return values


# decks

def expand(path):
    """Deck text with the shared ring path inlined, the project's cell includes dropped (the setting supplies the
    cells) and every other include made absolute."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if not match:
            lines.append(line)
            continue
        target = (Path(path).parent / match.group(1)).resolve()
        if target.parent == ROOT / "cells":
            continue
        if target.suffix == ".spi":
            lines += expand(target).splitlines()
        else:
            lines.append(f'.include "{target}"')
    return "\n".join(lines)


def set_params(text, values):
    """Replace the values of .param and .csparam definitions; a name that the deck does not define raises."""
    for name, value in values.items():
        pattern = re.compile(rf"(?mi)^(\s*\.(?:cs)?param\b.*?\b{re.escape(name)}\s*=\s*)\S+")
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value:.8g}", text)
        if count == 0:
            raise fitting.FitError(f"the deck defines no parameter {name}")
    return text


def scaled(setting, values=None):
    """Deck parameters with the setting's wire scale added, for every deck that set_params fills."""
    return {"wscale": setting.wscale} | (values or {})


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(setting, name, params=None, folder=None, cells=None, bias=None):
    """(log, CPU seconds) of one model deck, run in setting.folder / (folder or name), on cells or the setting's own.
    bias, where given, holds the sources that take the bias instance's place. Each call runs in its own worker
    process, so the CPU is its own."""
    text = set_params(expand(DECKS / f"{name}.sp"), scaled(setting, params))
    if bias is not None:
        text = with_sources(text, bias, fitting.LEVELS[params["level"]])
    start = cpu_seconds()
    log = spice.run((cells or setting.cells) + "\n" + text, setting.folder / (folder or name), name, setting.header)
    return log, cpu_seconds() - start


def bias_outputs(text):
    """The output nets of the one bias instance of a deck."""
    found = BIAS_INSTANCE.findall(text)
    if len(found) != 1:
        raise fitting.FitError(f"the deck holds {len(found)} bias instances, not one")
    return found[0].split()


def bias_levels(setting):
    """({net: level} of the bias outputs, with vpre at each preset level, CPU seconds) from the bias deck's
    operating points."""
    log, cpu = run_deck(setting, "bias")
    outputs = [net for net in bias_outputs(expand(DECKS / "bias.sp")) if net != "vpre"]
    values = fitting.parse_values(log, [f"{net}_v" for net in outputs] + [f"vpre_v_{level}" for level in fitting.LEVELS])
    return {net: values[f"{net}_v"] for net in outputs} | {
        level: values[f"vpre_v_{level}"] for level in fitting.LEVELS}, cpu


def with_sources(text, bias, level):
    """Deck text with the bias instance replaced by sources at its outputs' operating point."""
    outputs = bias_outputs(text)
    missing = [net for net in outputs if net != "vpre" and net not in bias]
    if missing:
        raise fitting.FitError(f"the bias deck gave no level for {', '.join(missing)}")
    sources = "\n".join(f"Vbias{net} {net} 0 {bias[level if net == 'vpre' else net]:.10g}" for net in outputs)
    return BIAS_INSTANCE.sub(lambda match: sources, text)


def ring_point(setting, band, level, stop=0.0, way=None):
    """(values, value lines, CPU seconds) of the ring deck at one band and preset level, the lines named as in the
    ring table. A stop of 0 ends the run at its last counted edge. The deck takes the bias's outputs as sources once
    setting.bias holds them; way "split" runs it on the split netlist with the bias, "bias" on the setting's cells
    with the bias."""
    params = {"band": band, "level": fitting.LEVELS.index(level), "stop": stop}
    folder = f"ring_b{band}_{level}" + (f"_{way}" if way else "")
    if way is None and setting.bias is None:
        log, cpu = run_deck(setting, "ring", params, folder=folder)
    else:
        cells = setting.split_cells if way == "split" else setting.cells
        log, cpu = run_deck(setting, "ring", params, folder=folder, cells=cells, bias=None if way else setting.bias)
    values = fitting.parse_values(log, RING_QUANTITIES)
    lines = [f"{quantity}_b{band}_{level} = {values[quantity]:.10g}" for quantity in RING_QUANTITIES]
    return values, "\n".join(lines), cpu


def slowest_band(setting):
    """(value lines, CPU seconds) of band 7 at the three levels in turn, each stop time set from the level below."""
    lines, cpu, stop = [], 0.0, SLOWEST_STOP_S
    for level in fitting.LEVELS:
        if level in SLOWEST_RISE:
            stop = 13 / (SLOWEST_RISE[level] * values["ring_hz"])
        values, text, seconds = ring_point(setting, fitting.BANDS - 1, level, stop)
        lines.append(text)
        cpu += seconds
    return "\n".join(lines), cpu


def other_band(setting, band, level):
    return ring_point(setting, band, level)[1:]


def check_point(setting, way):
    values, _, cpu = ring_point(setting, *CHECK_POINT, way=way)
    return values["ring_hz"], cpu


def judge_ways(hertz, log):
    """Relative steps of the check point from the split netlist to the merged one and on to the bias sources; raises
    past their tolerances. hertz holds the frequency of each way that ran."""
    steps = {}
    if "split" in hertz:
        steps["merge"] = hertz["bias"] / hertz["split"] - 1
    if "sources" in hertz:
        steps["sources"] = hertz["sources"] / hertz["bias"] - 1
    band, level = CHECK_POINT
    log(f"check point band {band} at vpre {level}: " + ", ".join(f"{way} {value / 1e9:.6f} GHz" for way, value in hertz.items()))
    for name, tolerance in (("merge", MERGE_TOLERANCE), ("sources", SOURCE_TOLERANCE)):
        if name in steps and not abs(steps[name]) <= tolerance:
            raise fitting.FitError(f"the check point moves by {steps[name]:+.3%} with the {name} step, past {tolerance:.2%}")
    return steps


def merge_check(setting, log=print, workers=WORKERS):
    """The check point on the split and the merged netlist, both with the bias, for a bench that only merges."""
    with ProcessPoolExecutor(max_workers=min(2, workers)) as pool:
        jobs = {way: pool.submit(check_point, setting, way) for way in ("split", "bias")}
        results = {way: job.result() for way, job in jobs.items()}
    steps = judge_ways({way: result[0] for way, result in results.items()}, log)
    return steps, sum(result[1] for result in results.values())


# readers, one for each deck

def read_ring(table):
    names = [f"{quantity}_b{band}_{level}" for band in range(fitting.BANDS) for level in fitting.LEVELS
             for quantity in RING_QUANTITIES]
    values = fitting.parse_values(table, names)
    return {(band, level): {quantity: values[f"{quantity}_b{band}_{level}"] for quantity in RING_QUANTITIES}
            for band in range(fitting.BANDS) for level in fitting.LEVELS}


def read_pump(log):
    names = [f"pump_{side}_a_{code}" for side in ("up", "down") for code in range(fitting.CODES)]
    values = fitting.parse_values(log, names)
    return {side: [values[f"pump_{side}_a_{code}"] for code in range(fitting.CODES)] for side in ("up", "down")}


def read_regulator(log):
    values = fitting.parse_values(log, ["regulator_pole_hz", "vctrl_max_v", "vreg_tangent_5mv_v"])
    return {"pole_hz": values["regulator_pole_hz"], "vctrl_max_v": values["vctrl_max_v"],
            "tangent_5mv_v": values["vreg_tangent_5mv_v"]}


def read_timing(log):
    values = fitting.parse_values(log, ["pfd_delay_s", "pfd_reset_s", "pfd_wide_s", "divider_delay_s"])
    return ({"delay_s": values["pfd_delay_s"], "reset_s": values["pfd_reset_s"], "wide_s": values["pfd_wide_s"]},
            {"delay_s": values["divider_delay_s"]})


def read_settle(log):
    values = fitting.parse_values(log, ["bias_settle_s", "preset_settle_s"])
    return {"bias_s": values["bias_settle_s"], "preset_s": values["preset_settle_s"]}


def ring_fit(points):
    """vpre levels, band curves and the lock band's current line from the ring runs."""
    vpre = {level: sum(points[band, level]["vctrl_v"] for band in range(fitting.BANDS)) / fitting.BANDS
            for level in fitting.LEVELS}
    ring = {}
    for band in range(fitting.BANDS):
        runs = [points[band, level] for level in fitting.LEVELS]
        ring[str(band)] = fitting.quadratic([run["vctrl_v"] for run in runs], [run["ring_hz"] for run in runs])
    return vpre, ring


def characterise(setting, log=print, workers=WORKERS, sources=False):
    """The fit dict of the setting's corner and the CPU seconds of each deck. With sources the ring points take the
    bias's outputs as sources. Where the cells are merged or sources taken, the check point runs each way and its
    steps land in setting.checks."""
    setting.folder.mkdir(parents=True, exist_ok=True)
    cpu = {}
    merged = setting.cells != setting.split_cells
    if sources:
        setting.bias, cpu["bias"] = bias_levels(setting)
    pool = ProcessPoolExecutor(max_workers=workers)
    try:
        ways = (["split"] if merged else []) + (["bias"] if merged or sources else [])
        check_jobs = {way: pool.submit(check_point, setting, way) for way in ways}
        ring_jobs = [pool.submit(slowest_band, setting)]
        ring_jobs += [pool.submit(other_band, setting, band, level)
                      for band in reversed(range(fitting.BANDS - 1)) for level in fitting.LEVELS]
        pump_job = pool.submit(run_deck, setting, "pump")
        timing_job = pool.submit(run_deck, setting, "timing")
        ring_lines, ring_cpu = zip(*(job.result() for job in ring_jobs))
        cpu["ring"] = sum(ring_cpu)
        table = "\n".join(ring_lines) + "\n"
        (setting.folder / "ring.txt").write_text(table)
        points = read_ring(table)
        if check_jobs:
            checked = {way: job.result() for way, job in check_jobs.items()}
            cpu["check"] = sum(result[1] for result in checked.values())
            hertz = {way: result[0] for way, result in checked.items()}
            if sources:
                hertz["sources"] = points[CHECK_POINT]["ring_hz"]
            setting.checks = judge_ways(hertz, log)
        pump_log, cpu["pump"] = pump_job.result()
        pump = read_pump(pump_log)
        timing_log, cpu["timing"] = timing_job.result()
        pfd, divider = read_timing(timing_log)

        vpre, ring = ring_fit(points)
        partial = {"vpre": vpre, "ring": ring}
        band = fitting.lock_band(partial, LOCK_HZ)
        runs = [points[band, level] for level in fitting.LEVELS]
        current = fitting.line([run["vctrl_v"] for run in runs], [run["ring_a"] for run in runs])
        # the DC gain is taken with the running ring as the load, which the regulator deck's static load only approximates
        tracking = (runs[-1]["vreg_v"] - runs[0]["vreg_v"]) / (runs[-1]["vctrl_v"] - runs[0]["vctrl_v"])
        # the same with the running ring between the mid and top preset levels, where the regulator must still track
        top = (runs[-1]["vreg_v"] - runs[1]["vreg_v"]) / (runs[-1]["vctrl_v"] - runs[1]["vctrl_v"])
        scale, exponent = fitting.power_law([run["vreg_v"] for run in runs], [run["ring_a"] for run in runs])
        load = {"ring0": scale, "ringexp": exponent}
        log(f"lock band {band} at {LOCK_HZ / 1e9:g} GHz, ring load {scale * 1e3:.3f} mA at vreg 0.37 V, exponent {exponent:.3f}")

        regulator_job = pool.submit(run_deck, setting, "regulator", load)
        settle_log, cpu["settle"] = pool.submit(run_deck, setting, "settle", load).result()
        regulator_log, cpu["regulator"] = regulator_job.result()
    except BaseException:
        # a failed run makes the fit impossible, so the runs still queued are dropped
        pool.shutdown(cancel_futures=True)
        raise
    pool.shutdown()

    fit = {"corner": setting.corner, "vdd": setting.vdd, "temp": setting.temp,
           "rspread": setting.params["rspread"], "cspread": setting.params["cspread"], "fref": REFERENCE_HZ,
           "vpre": vpre, "ring": ring, "ring_current": current, "pump": pump, "filter": filter_values(setting),
           "regulator": read_regulator(regulator_log) | {"gain": tracking, "gain_top": top}, "pfd": pfd, "divider": divider,
           "settle": read_settle(settle_log)}
    return fitting.validate(fit), cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the blocks at one corner and write the fit")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="fit JSON, by default fit.json in the run folder")
    args = parser.parse_args(argv)
    setting = Setting(args.corner)
    try:
        fit, cpu = characterise(setting, lambda text: print("# " + text, file=sys.stderr))
    except (spice.SimulationError, fitting.FitError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    fitting.write(fit, args.out or setting.folder / "fit.json")
    for name, seconds in cpu.items():
        print(f"cpu_s_{name} = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
