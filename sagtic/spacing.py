"""Quadrature spacing at 3.0 GHz over seeded threshold offsets, on the bias, regulator, ring and buffers."""

import argparse
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import characterise, drift, loop, measure, mismatch, model, spice
from . import fit as fitting
from .bench import cpu_seconds, report

ROOT = spice.ROOT
DECK = ROOT / "bench" / "spacing" / "spacing.sp"
TARGET_HZ = 3.0e9
PHASES = ("i", "q", "ib", "qb")
SEEDS = tuple(range(1, 33))
MAX_STEP_S = 2.5e-12
# the buffers' ac-coupled inputs bias themselves through 500 kOhm. from a cold start the frequency is within 0.1%
# by 4 ns, but the spacings at ss are still 0.1 ps off at 7 ns and within 0.01 ps at 12 ns. every seed resumes from
# the settled run without offsets, and a resumed run reads the frequency within 0.05% from its first cycles and
# settles its spacings within about 0.05 ps in 2 ns after a vctrl step of up to 80 mV
SETTLE_S = 12e-9
RESUMED_SETTLE_S = 2e-9
CYCLES = 6
SHORT_S = 2.5e-9
SHORT_CYCLES = 4
RESUMED_SHORT_S = 1.5e-9
RESUMED_SHORT_CYCLES = 2
# calibration reads its counts from resumed runs of 2.5 ns timed after 1 ns, because the first period after a resume
# runs long while vreg settles (3% at tt and -40 C, band 3 at vpre low near 2.1 GHz)
READ_S = 2.5e-9
READ_SETTLE_S = 1e-9
READ_CYCLES = 2
# a short run reads up to 0.8% fast, and the full run's own period scales what is left: 1% of frequency moves a
# spacing by about 0.04 ps against 0.5 ps at 12%
TOLERANCE = 1e-2
LANDING = 2e-2
FIRST_GAIN_HZ_PER_V = 16e9
SLOPE_STEP_V = 0.02
# a secant step larger than this is cut to it, so one seed far off 3.0 GHz cannot leave the window
LARGEST_STEP_V = 0.08
MID = 1
JOBS = 3


class SpacingError(RuntimeError):
    pass


def jobs():
    """ngspice runs at a time, from $SAGTIC_JOBS (default JOBS), each run on one thread."""
    text = os.environ.get("SAGTIC_JOBS", "").strip()
    if not text:
        return JOBS
    if not text.isdigit() or not 1 <= int(text) <= 64:
        raise SpacingError(f"SAGTIC_JOBS '{text}' is not a count of runs from 1 to 64")
    return int(text)


# measurement

def spacings(time, waves, level, cycles=CYCLES):
    """Mean time from each phase's rising edge to the next phase's (i to q, q to ib, ib to qb, qb to i) over the
    last cycles periods of i, with the mean period of i."""
    missing = [name for name in PHASES if name not in waves]
    if missing:
        raise measure.MeasureError(f"no wave for {', '.join(missing)}")
    rising = {name: measure.edges(time, waves[name], level) for name in PHASES}
    if rising["i"].size < cycles + 2:
        raise measure.MeasureError(f"{rising['i'].size} rising edges on i, {cycles + 2} needed")
    start = rising["i"][-(cycles + 2):-2]
    chain = [start]
    for name in PHASES[1:] + PHASES[:1]:
        following = np.searchsorted(rising[name], chain[-1], side="right")
        if np.any(following >= rising[name].size):
            raise measure.MeasureError(f"{name} has no rising edge after the last edge of the phase before it")
        chain.append(rising[name][following])
    gaps = np.diff(np.array(chain), axis=0)
    period = float(np.diff(rising["i"][-(cycles + 2):-1]).mean())
    if np.any(np.abs(gaps.sum(axis=0) / period - 1) > 0.1):
        raise measure.MeasureError("the four phases do not take turns within one period")
    return gaps.mean(axis=1), period


def frequency_period(time, wave, level, cycles=SHORT_CYCLES, after=0.0):
    """Mean period of the last cycles periods of one phase, from edges at or after `after`."""
    rising = measure.edges(time, wave, level)
    rising = rising[rising >= after]
    if rising.size < cycles + 1:
        raise measure.MeasureError(f"{rising.size} rising edges, {cycles + 1} needed")
    return float(np.diff(rising[-(cycles + 1):]).mean())


def scaled(values, frequency, target=TARGET_HZ):
    """Spacings measured at frequency, scaled to the target frequency."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise measure.MeasureError(f"cannot scale by a frequency of {frequency!r}")
    return np.asarray(values, float) * frequency / target


def extremes(samples):
    """(narrowest, widest, sample of the narrowest, sample of the widest) over every spacing of every sample."""
    names = list(samples)
    if not names:
        raise measure.MeasureError("no sample to judge")
    values = np.array([np.asarray(samples[name], float) for name in names])
    if values.ndim != 2 or values.shape[1] != len(PHASES) or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"every sample must hold {len(PHASES)} finite spacings")
    low, high = np.unravel_index(np.argmin(values), values.shape), np.unravel_index(np.argmax(values), values.shape)
    return float(values[low]), float(values[high]), names[low[0]], names[high[0]]


# runs

CPU_SCRIPT = """pid=$$
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do pid=$(awk '{print $4}' /proc/$pid/stat); done
awk -v tick="$(getconf CLK_TCK)" -v name="$1" '{print name " = " ($14 + $15) / tick}' /proc/$pid/stat
"""


def run_cpu(log):
    """CPU seconds of the analysis, from the process times printed before and after it. ngspice reports wall time
    as its analysis time, so the process's own times are read from /proc."""
    found = spice.values(log)
    if "cpu_before" not in found or "cpu_after" not in found:
        raise spice.SimulationError("no CPU time in the log")
    return found["cpu_after"] - found["cpu_before"]


# each buffer's input gates against the ring taps that drive them through their coupling capacitors
GATES = {f"xbuffer.g{side}{stage}": f"{side}{stage}" for stage in range(1, 5) for side in "pn"}
GROUND = {"0"}
TERMINALS = {"r": 2, "c": 2, "v": 2, "n": 4}
# a resumed run takes the ring's and buffers' nodes from an earlier run and solves the bias and regulator at its own
# operating point. the bias has nodes that settle over tens of ns, so taken from a run with other offsets or
# another vctrl they would drift through every measured cycle
RUNNING = ("xring", "xbuffer")
STATE_FILE = "state.txt"


def nodes(lines, instances=None):
    """ngspice names of the nodes that only the given top-level instances (every one when None) and top-level
    passives touch, in netlist order. A node that a voltage source sets is never among them."""
    definitions, top = mismatch.split(lines)
    owners, driven = {}, set()

    def walk(body, prefix, ports, owner, depth):
        if depth > 20:
            raise mismatch.NetlistError("subcircuits nest too deep")

        def name(node):
            node = node.lower()
            return node if node in GROUND else ports.get(node, prefix + node)

        for source, number, line in body:
            where = f"{source}:{number}"
            first = line[0].lower()
            if first == ".":
                continue
            if first == "x":
                instance, connected, cell, _ = mismatch.instance(line, definitions, where)
                inner = {port.lower(): name(node) for port, node in zip(definitions[cell].ports, connected)}
                for node in inner.values():
                    owners.setdefault(node, set()).add(owner or instance.lower())
                walk(definitions[cell].body, f"{prefix}{instance.lower()}.", inner, owner or instance.lower(), depth + 1)
                continue
            tokens = line.split()
            if first not in TERMINALS or len(tokens) < TERMINALS[first] + 2:
                raise mismatch.NetlistError(f"{where}: cannot name the nodes of '{line}'")
            terminals = [name(node) for node in tokens[1:TERMINALS[first] + 1]]
            for node in terminals:
                owners.setdefault(node, set()).add(owner if first != "v" else None)
            if first == "v":
                driven.add(terminals[1] if terminals[0] in GROUND else terminals[0])

    walk(top, "", {}, "", 0)
    return [node for node, found in owners.items() if node not in GROUND and node not in driven and found - {""}
            and (instances is None or found - {""} <= set(instances))]


def read_state(path, names):
    """{node: volts} at the end of a run, from the print lines that ending() writes."""
    try:
        text = path.read_text()
        found = {node.lower(): float(value)
                 for node, value in re.findall(r"(?m)^v\(([^)\s]+)\)\[last\]\s*=\s*(\S+)\s*$", text)}
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    missing = [node for node in names if node not in found]
    if missing:
        raise measure.MeasureError(f"{path}: no end voltage for {len(missing)} nodes, {', '.join(missing[:3])} first")
    if not all(np.isfinite(found[node]) for node in names):
        raise measure.MeasureError(f"{path}: end voltages that are not finite")
    return {node: found[node] for node in names}


def resumed(text, state, running):
    """The netlist with the deck's snapshot of the taps replaced by the end state of an earlier run: the nodes in
    running as initial conditions, and the rest as a first guess for the operating point."""
    kept = [line for line in text.split("\n") if not line.strip().lower().startswith((".ic", ".nodeset"))]
    for card, chosen in ((".ic", True), (".nodeset", False)):
        pairs = [f"v({node})={value:.10g}" for node, value in state.items() if (node in running) == chosen]
        kept += [f"{card} " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "\n".join(kept) + "\n"


def ending(stop, names):
    probes = " ".join(f"v({node})" for node in ["i", "q", "ib", "qb", "vreg", "vctrl", *GATES, *GATES.values()])
    lines = [f".tran 1p {stop:.6e} 0 {MAX_STEP_S:g}", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", "shell sh cpu.sh cpu_before", "run", "shell sh cpu.sh cpu_after",
             f"wrdata waves.txt {probes}", "let last = length(time) - 1"]
    for index in range(0, len(names), 16):
        listed = " ".join(f"v({node})[last]" for node in names[index:index + 16])
        lines.append(f"print {listed} {'>' if index == 0 else '>>'} {STATE_FILE}")
    return "\n".join(lines + [".endc"])


class Bench:
    def __init__(self, setting, wscale=1):
        self.setting = setting
        lines = []
        for path in setting.netlists:
            lines += mismatch.read(path)
        self.cells = lines
        self.deck = DECK.read_text()
        self.wscale = wscale
        lines = self.cells + mismatch.logical_lines(self.deck, str(DECK), DECK.parent)
        self.nodes = nodes(lines)
        self.running = set(nodes(lines, RUNNING))
        if not self.running:
            raise SpacingError("the deck has no ring or buffer node to resume from")
        self.root = None
        self.lock = threading.Lock()
        self.anchoring = {}
        self.runs = {}
        self.netlists = {}
        self.cpu = 0.0

    def run(self, band, dvctrl, seed=None, full=True, start=None, level=MID, read=False):
        """One ring run. A short run gives only the frequency, a full one the spacings after the buffers settle.
        Given a settled earlier run in start, the run resumes from that run's end state, and otherwise it starts
        from the deck's snapshot of the taps. level selects the preset level that dvctrl is taken from, and read makes a
        short run one of calibration's reads."""
        origin = start if start is not None and start["settled"] else None
        if origin is not None and not full and (origin["band"], origin["level"]) != (band, level):
            # a short read resumed across a band or level change is taken before the ring and regulator settle, and
            # read up to 24% fast at ss
            raise SpacingError(f"a short read in band {band} at vpre {fitting.LEVELS[level]} would resume from a run in "
                               f"band {origin['band']} at vpre {fitting.LEVELS[origin['level']]}")
        key = (band, round(dvctrl, 7), seed, full, origin["key"] if origin else None, level) + (("read",) if read else ())
        if key not in self.runs:
            try:
                found = self.simulate(band, dvctrl, seed, full, origin, level, read)
            except spice.SimulationError:
                if origin is None:
                    raise
                found = self.simulate(band, dvctrl, seed, full, None, level, read)
            self.runs[key] = found | {"key": key}
        return self.runs[key]

    def anchor(self, band, level=MID):
        """The settled run without offsets that short reads in band at level resume from. It is the root in the root's
        own band and level, and elsewhere a full run from the snapshot of the taps, made once."""
        root = self.root
        if root is not None and (root["band"], root["level"]) == (band, level):
            return root
        with self.lock:
            guard = self.anchoring.setdefault((band, level), threading.Lock())
        with guard:
            return self.run(band, 0.0, full=True, level=level)

    def settle(self, nominal):
        """Take the settled run without offsets as the state that every later chain of runs resumes from."""
        if not nominal["settled"]:
            raise SpacingError("the run without offsets has not settled")
        self.root = nominal

    def netlist(self, seed):
        """The flat netlist of one seed with its offsets, made once and kept, since every run of the seed shares it."""
        with self.lock:
            if seed not in self.netlists:
                lines = self.cells + mismatch.logical_lines(self.deck, str(DECK), DECK.parent)
                if seed is None:
                    self.netlists[seed] = "\n".join(line for _, _, line in lines) + "\n", {}
                else:
                    text, offsets = mismatch.apply(lines, seed)
                    # the offsets that reach the devices, not the draw, are judged before the sample is trusted
                    mismatch.check(list(offsets.values()))
                    self.netlists[seed] = text, offsets
            return self.netlists[seed]

    def simulate(self, band, dvctrl, seed, full, origin, level=MID, read=False):
        if full:
            # a full run far from 3 GHz (an anchor or a sampled read at a ladder end) may hold too few cycles after its
            # settle, and is made again with two and then four times their time
            settle = SETTLE_S if origin is None else RESUMED_SETTLE_S
            for scale, suffix in ((1, ""), (2, "_long"), (4, "_longer")):
                try:
                    return self.attempt(band, dvctrl, seed, full, origin, settle + scale * (CYCLES + 3) / TARGET_HZ,
                                        suffix, level)
                except measure.MeasureError:
                    if scale == 4:
                        raise

        # a seed whose offsets slow the ring below 2 GHz gives too few edges in the short run, so that run is made
        # again at twice the length, and at four times for a slow seed at vpre low, which can run under 1 GHz
        stop = READ_S if read else SHORT_S if origin is None else RESUMED_SHORT_S
        try:
            return self.attempt(band, dvctrl, seed, full, origin, stop, level=level, read=read)
        except measure.MeasureError:
            pass
        try:
            return self.attempt(band, dvctrl, seed, full, origin, 2 * stop, "_long", level, read)
        except measure.MeasureError:
            if level == MID:
                raise
            return self.attempt(band, dvctrl, seed, full, origin, 4 * stop, "_longer", level, read)

    def attempt(self, band, dvctrl, seed, full, origin, stop, suffix="", level=MID, read=False):
        text, offsets = self.netlist(seed)
        text = characterise.set_params(text, {"band": band, "dvctrl": dvctrl, "wscale": self.wscale, "level": level})
        if origin is not None:
            text = resumed(text, origin["state"], self.running)
        kind = ("" if level == MID else f"_{fitting.LEVELS[level]}") + ("" if full else "_read" if read else "_short") + \
            ("_resumed" if origin is not None else "") + suffix
        folder = self.setting.folder / f"b{band}_s{seed or 0}_{dvctrl * 1e3:+.3f}mV{kind}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cpu.sh").write_text(CPU_SCRIPT)
        # KLU's operating point can fail on a seeded ring, where the default solver finds it
        for solver in ("method=trap klu", "method=trap"):
            try:
                log = spice.run(text.replace("method=trap klu", solver) + ending(stop, self.nodes), folder,
                                "spacing", self.setting.header)
                break
            except spice.SimulationError:
                if solver == "method=trap":
                    raise
                (folder / "spacing.log").replace(folder / "spacing_klu.log")
        table = measure.read_table(folder / "waves.txt")
        if full:
            values, period = spacings(table["time"], {name: table[f"v({name})"] for name in PHASES}, self.setting.vdd / 2)
        else:
            cycles = READ_CYCLES if read else SHORT_CYCLES if origin is None else RESUMED_SHORT_CYCLES
            values, period = None, frequency_period(table["time"], table["v(i)"], self.setting.vdd / 2, cycles,
                                                    READ_SETTLE_S if read else 0.0)
        late = table["time"] > stop - min(stop / 2, (CYCLES + 3) / TARGET_HZ)
        state = read_state(folder / STATE_FILE, self.nodes)
        cpu = run_cpu(log)
        with self.lock:
            self.cpu += cpu
        return {"band": band, "dvctrl": dvctrl, "seed": seed, "spacings": values, "frequency": 1 / period,
                "resumed": origin is not None, "settled": full or origin is not None, "state": state,
                "vreg": float(table["v(vreg)"][late].mean()), "vctrl": float(table["v(vctrl)"][late].mean()),
                "level": level, "devices": len(offsets), "cpu": cpu,
                "offsets": np.array(list(offsets.values())) if offsets else None}

    def slope(self, band, dvctrl):
        """Ring gain in Hz/V at dvctrl from two short runs SLOPE_STEP_V apart, without offsets."""
        start = self.anchor(band)
        low, high = (self.run(band, level, full=False, start=start) for level in (dvctrl, dvctrl + SLOPE_STEP_V))
        gain = (high["frequency"] - low["frequency"]) / SLOPE_STEP_V
        if not gain > 0:
            raise SpacingError(f"band {band} does not speed up with vctrl at {dvctrl * 1e3:+.1f} mV")
        return gain

    def retune(self, band, dvctrl, slope, seed=None, tries=6):
        """Secant steps on vctrl from one short run, each landing on a full run, until a full run is within LANDING
        of 3.0 GHz. A step cut to LARGEST_STEP_V lands on a short run instead. Each run resumes from the one before
        it, and the first from the settled run without offsets in the same band once there is a root. Returns that
        run with the slope found, the number of runs and the frequency of the first."""
        probe = self.run(band, dvctrl, seed, full=False, start=self.anchor(band) if self.root is not None else None)
        untuned = probe["frequency"]
        for count in range(2, tries + 2):
            level, full = probe["dvctrl"], True
            if abs(probe["frequency"] / TARGET_HZ - 1) > TOLERANCE:
                step = (TARGET_HZ - probe["frequency"]) / slope
                full = abs(step) <= LARGEST_STEP_V
                level += float(np.clip(step, -LARGEST_STEP_V, LARGEST_STEP_V))
            final = self.run(band, level, seed, full=full, start=probe)
            if full and abs(final["frequency"] / TARGET_HZ - 1) <= LANDING:
                return final | {"slope": slope, "tries": count, "untuned": untuned}
            if final["dvctrl"] != probe["dvctrl"]:
                measured = (final["frequency"] - probe["frequency"]) / (final["dvctrl"] - probe["dvctrl"])
                slope = measured if measured > 0 else slope
            probe = final
        raise SpacingError(f"seed {seed} ends at {probe['frequency'] / 1e9:.4f} GHz after {tries + 1} runs")


def retune_in_window(bench, band, dvctrl, slope, seed):
    """The seed retuned in the band given, or in its neighbour when that retune leaves the window: a seed retuned under
    the window runs too fast for the band and moves to the slower one, and one retuned over it to the faster one,
    each started from vpre mid. A retune that still leaves the window stops the bench with its reason."""
    found = bench.retune(band, dvctrl, slope, seed)
    low, high = model.WINDOW_V
    if found["vctrl"] < low and band < fitting.BANDS - 1:
        found = bench.retune(band + 1, 0.0, slope, seed)
    elif found["vctrl"] > high and band > 0:
        found = bench.retune(band - 1, 0.0, slope, seed)
    return inside_window(found)


def inside_window(found):
    """The retuned run, or a SpacingError when its vctrl lies outside the window."""
    low, high = model.WINDOW_V
    if not low <= found["vctrl"] <= high:
        raise SpacingError(f"seed {found['seed']} is retuned to vctrl {found['vctrl']:.4f} V in band {found['band']}, "
                           f"outside the window of {low} to {high} V")
    return found


def band_search(bench, log, lift=0.0):
    """The band that calibration picks for N = 12, from ring runs with vctrl lift above the mid preset."""
    where = "at the mid preset" if lift == 0 else f"at {lift * 1e3:+.1f} mV from the mid preset"

    def counted(band, level):
        found = bench.run(band, lift, full=False)
        log(f"band {band} {where}: {found['frequency'] / 1e9:.4f} GHz, vreg {found['vreg']:.4f} V")
        return {"ring_hz": found["frequency"]}

    fit = {"fref": loop.REFERENCE_HZ, "vpre": {"mid": fitting.CENTRE_V}, "ring": loop.MeasuredRing(counted)}
    return model.band_choice(fit, loop.DIVIDE)


# calibration on each seed's own counts

DIVIDES = (10, 12, 14)
# the seed's curves are written on a unit axis, vpre low at -1 and high at +1 from the centre, since calibration
# reads each band only at the three preset levels
UNIT_LEVELS = {"low": fitting.CENTRE_V - 1, "mid": fitting.CENTRE_V, "high": fitting.CENTRE_V + 1}


# every eighth seed has each short read compared with a full run resumed from it
READ_SAMPLE = SEEDS[::8]
READ_TOLERANCE = 0.01


class SeedCalibration:
    """Calibration of one seed at N = 10, 12 and 14 from short runs at the preset levels, each resumed from the
    settled run without offsets in that band and at that level. The band search reads vpre mid alone, and only the
    band it ends on, and its faster neighbour when that band is refused, are run at vpre low and high, as the logic
    counts them."""

    def __init__(self, bench, seed):
        self.bench = bench
        self.seed = seed

    def frequency(self, band, level):
        index = fitting.LEVELS.index(level)
        found = self.bench.run(band, 0.0, self.seed, full=False, start=self.bench.anchor(band, index), level=index,
                               read=True)
        if self.seed in READ_SAMPLE:
            full = self.bench.run(band, 0.0, self.seed, full=True, start=found, level=index)
            error = found["frequency"] / full["frequency"] - 1
            if abs(error) > READ_TOLERANCE:
                raise SpacingError(f"seed {self.seed}, band {band} at vpre {level}: the short read gives "
                                   f"{found['frequency'] / 1e9:.4f} GHz and a full run resumed from it "
                                   f"{full['frequency'] / 1e9:.4f} GHz ({error * 100:+.2f}%)")
        return found["frequency"]

    def curve(self, band, levels):
        x = [UNIT_LEVELS[level] - fitting.CENTRE_V for level in levels]
        y = [self.frequency(band, level) for level in levels]
        return list(np.polyfit(x, y, len(levels) - 1)[::-1]) + [0.0] * (3 - len(levels))

    def calibrate(self, divide):
        """{band, icode, counts, lock_v} that calibration keeps, or {failure} with its reason."""
        searched = {"fref": loop.REFERENCE_HZ, "vpre": UNIT_LEVELS,
                    "ring": loop.MeasuredRing(lambda band, level: {"ring_hz": self.frequency(band, level)})}
        band, _ = model.search(searched, divide)
        ring = {name: self.curve(int(name), ["mid"]) for name in searched["ring"]}
        ring[str(band)] = self.curve(band, fitting.LEVELS)
        ladder = {"fref": loop.REFERENCE_HZ, "vpre": UNIT_LEVELS, "ring": ring}

        # a band refused at vpre high hands over to its faster neighbour, which is then counted at every level. The
        # model refuses a kept band whose lock point lies above or under the ladder
        if band > 0 and model.counts(ladder, band, divide, "high") <= model.SIDE_CYCLES:
            ring[str(band - 1)] = self.curve(band - 1, fitting.LEVELS)
        try:
            kept = model.calibration_band(ladder, divide)
            low, mid, high = (model.counts(ladder, kept, divide, level) for level in fitting.LEVELS)
            icode = model.pump_code(low, mid, high)
        except model.CalibrationError as error:
            return {"failure": str(error)}
        slope = (high - low) / model.SIDE_CYCLES / (2 * model.LADDER_STEP_V)
        return {"band": kept, "icode": icode, "counts": (low, mid, high),
                "lock_v": (1 - mid / model.MID_CYCLES) / slope}


def calibrate_seeds(bench, seeds, nominal, pool, log):
    """Each seed's calibration at every N, with the count of seeds that keep another band than the part without
    offsets and of those that find no lock point."""
    found = dict(zip(seeds, pool.map(lambda seed: {divide: SeedCalibration(bench, seed).calibrate(divide)
                                                    for divide in DIVIDES}, seeds)))
    moved, failed = {}, {}
    for divide in DIVIDES:
        moved[divide] = sum("band" in found[seed][divide] and found[seed][divide]["band"] != nominal[divide]["band"]
                            for seed in seeds)
        failed[divide] = [seed for seed in seeds if "failure" in found[seed][divide]]
    for seed in seeds:
        log(f"seed {seed} calibration: " + ", ".join(
            f"N = {divide} " + (f"band {result['band']} code {result['icode']} counts "
                                f"{'/'.join(map(str, result['counts']))} lock {result['lock_v'] * 1e3:+.1f} mV"
                                if "band" in result else f"fails ({result['failure']})")
            for divide, result in found[seed].items()))
    return found, moved, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="quadrature spacing over seeded offsets at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="how many of the fixed seeds to run")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time, in place of $SAGTIC_JOBS")
    parser.add_argument("--wscale", type=float, default=1.0, help="wire load scale on ring, regulator and buffers")
    parser.add_argument("--calibrate", action="store_true",
                        help="run calibration on each seed's own counts and retune it in the band it keeps")
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's own")
    args = parser.parse_args(argv)
    setting = loop.Setting(args.corner, "spacing")
    if args.temp is not None:
        setting = drift.at_temperature(setting, args.temp)
        setting.folder.mkdir(parents=True, exist_ok=True)
    log = loop.notebook(setting, "spacing")

    start = cpu_seconds()
    try:
        workers = args.jobs or jobs()
        bench = Bench(setting, args.wscale)
        band = band_search(bench, log)
        nominal = bench.retune(band, 0.0, FIRST_GAIN_HZ_PER_V)
        bench.settle(nominal)

        # seeds start up to 40% off 3.0 GHz, so they step with the ring's own gain rather than a guess
        slope = bench.slope(band, nominal["dvctrl"])
        ideal = 1 / (4 * TARGET_HZ)
        centred = scaled(nominal["spacings"], nominal["frequency"])
        error = np.max(np.abs(centred - ideal))
        log(f"without offsets: band {band}, vctrl {nominal['dvctrl'] * 1e3:+.2f} mV from the mid preset, "
            f"{nominal['frequency'] / 1e9:.4f} GHz, {slope / 1e9:.2f} GHz/V, scaled spacings {' '.join(f'{value * 1e12:.3f}' for value in centred)} ps")

        seeds = SEEDS[:args.seeds]
        with ThreadPoolExecutor(workers) as pool:
            if args.calibrate:
                # every seed calibrated on its own counts and retuned at N = 12 in the band it keeps, from vpre mid
                typical = {divide: SeedCalibration(bench, None).calibrate(divide) for divide in DIVIDES}
                for divide, result in typical.items():
                    if "failure" in result:
                        raise SpacingError(f"the part without offsets does not calibrate: {result['failure']}")
                    log(f"without offsets, N = {divide}: band {result['band']}, code {result['icode']}, counts "
                        f"{'/'.join(map(str, result['counts']))}, lock {result['lock_v'] * 1e3:+.1f} mV from vpre mid")
                calibrated, moved, failed = calibrate_seeds(bench, seeds, typical, pool, log)
                kept = [seed for seed in seeds if "band" in calibrated[seed][12]]
                runs = list(pool.map(lambda seed: inside_window(bench.retune(calibrated[seed][12]["band"], 0.0, slope,
                                                                             seed)), kept))
            else:
                # every seed retuned from the nominal vctrl, as the loop would, in the neighbouring band when its lock
                # point leaves the window, its spacings scaled by its own period
                runs = list(pool.map(lambda seed: retune_in_window(bench, band, nominal["dvctrl"], slope, seed), seeds))
        samples = {}
        for found in runs:
            samples[found["seed"]] = scaled(found["spacings"], found["frequency"])
            start_at = f"at vpre mid in band {found['band']}" if args.calibrate else "at the nominal vctrl"
            log(f"seed {found['seed']}: {found['untuned'] / 1e9:.4f} GHz {start_at}, "
                f"{found['frequency'] / 1e9:.4f} GHz after {found['tries']} runs in band {found['band']}"
                f"{'' if found['resumed'] else ' and a cold start'}, scaled spacings "
                f"{' '.join(f'{value * 1e12:.3f}' for value in samples[found['seed']])} ps, "
                f"offsets {np.std(found['offsets'], ddof=1) * 1e3:.2f} mV rms over {found['devices']} devices")

        low, high, narrowest, widest = extremes(samples)
        values = np.array(list(samples.values()))
        frequencies = np.array([found["frequency"] for found in runs])
        untuned = np.array([found["untuned"] for found in runs])
        offsets = np.concatenate([found["offsets"] for found in runs])
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError, mismatch.NetlistError,
            model.ModelError, SpacingError, OSError) as error:
        # a simulation error carries a line of the ngspice log, which is left in that log
        text = str(error).split(": ")[0] if isinstance(error, spice.SimulationError) else str(error)
        log(f"failed: {type(error).__name__}: {text}")
        return 1

    figures = [("min_ps", low * 1e12, 3), ("max_ps", high * 1e12, 3), ("narrowest_seed", narrowest, 0),
               ("widest_seed", widest, 0), ("rms_ps", np.sqrt(np.mean(np.var(values, axis=0, ddof=1))) * 1e12, 3),
               ("mean_error_ps", np.max(np.abs(values.mean(axis=0) - ideal)) * 1e12, 3),
               ("nominal_error_ps", error * 1e12, 3), ("nominal_ghz", nominal["frequency"] / 1e9, 5),
               ("slope_ghz_per_v", slope / 1e9, 3),
               ("mid_ghz_low" if args.calibrate else "untuned_ghz_low", untuned.min() / 1e9, 4),
               ("mid_ghz_high" if args.calibrate else "untuned_ghz_high", untuned.max() / 1e9, 4),
               ("retuned_ghz_low", frequencies.min() / 1e9, 4), ("retuned_ghz_high", frequencies.max() / 1e9, 4),
               ("offset_sigma_mv", np.std(offsets, ddof=1) * 1e3, 3),
               ("cold_started_seeds", sum(not found["resumed"] for found in runs), 0), ("band", band, 0),
               ("seeds_in_other_band", sum(found["band"] != band for found in runs), 0),
               ("seeds", len(samples), 0), ("cpu_s_runs", bench.cpu, 1), ("cpu_s", cpu_seconds() - start, 1)]
    if args.calibrate:
        figures += [(f"seeds_moved_band_n{divide}", moved[divide], 0) for divide in DIVIDES]
        figures += [(f"seeds_no_lock_n{divide}", len(failed[divide]), 0) for divide in DIVIDES]
        codes = [calibrated[seed][divide]["icode"] for seed in calibrated for divide in DIVIDES
                 if "icode" in calibrated[seed][divide]]
        figures += [("seeds_cannot_calibrate", len({seed for divide in DIVIDES for seed in failed[divide]}), 0),
                    ("seed_icode_min", min(codes), 0), ("seed_icode_max", max(codes), 0)]
    for name, value, digits in figures:
        report(name, float(value) if digits else value, digits)
    return 0


if __name__ == "__main__":
    sys.exit(main())
