"""Ring frequency change for a +10 mV threshold offset on one device at a time, on the spacing deck at a fixed vctrl."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import loop, measure, mismatch, model, sensitivity, spacing, spice
from .bench import cpu_seconds, report

# blocks whose every device is probed on its own, in table order
SINGLE = (("bias", r"^xbias\."), ("regulator", r"^xregulator\."), ("shifter", r"^xring\.xshift\d+\."))
BLOCKS = tuple(block for block, _ in SINGLE) + ("ring", "buffer")
SEED = re.compile(r"^seed (\d+): (\S+) GHz at the nominal vctrl\b")
TABLE_FILE = "frequency_table.txt"


class FrequencyError(RuntimeError):
    pass


def rows(found, band):
    """[(block, device or role, probed path, count)]: every bias, regulator and shifter device alone, then the ring
    and buffer roles of sensitivity.roles."""
    table = []
    for block, pattern in SINGLE:
        members = [path for path in found if re.match(pattern, path)]
        if not members:
            raise FrequencyError(f"the deck has no {block} device")
        table += [(block, path, path, 1) for path in members]
    for name, path, count in sensitivity.roles(found, band):
        table.append(("ring" if path.startswith("xring.") else "buffer", name, path, count))
    if not any(block == "ring" for block, _, _, _ in table):
        raise FrequencyError("the deck has no ring device in any role")
    return table


def change(frequency, reference):
    """Frequency change in percent of the run without offsets."""
    if not (np.isfinite(frequency) and np.isfinite(reference) and frequency > 0 and reference > 0):
        raise FrequencyError(f"cannot compare {frequency!r} Hz with {reference!r} Hz")
    return 100 * (frequency / reference - 1)


def share(percent, count):
    """Spread of the frequency from count devices that each move it by percent."""
    if not np.isfinite(percent):
        raise FrequencyError(f"a device needs a finite frequency change, not {percent!r}")
    if count < 1:
        raise FrequencyError(f"a role needs at least one device, not {count}")
    return float(np.sqrt(count) * abs(percent))


def total(pairs):
    """Root-sum-square over (percent, count) pairs."""
    if not pairs:
        raise FrequencyError("no device to sum")
    return float(np.sqrt(sum(share(percent, count) ** 2 for percent, count in pairs)))


def untuned(text):
    """{seed: GHz} at the nominal vctrl from a finished spacing bench log."""
    if re.search(r"(?m)^failed: ", text):
        raise FrequencyError("the spacing bench log ends in a failure")
    found = {}
    for line in text.split("\n"):
        match = SEED.match(line)
        if not match:
            continue
        seed = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise FrequencyError(f"seed {seed}: '{match.group(2)}' is no frequency") from None
        if seed in found:
            raise FrequencyError(f"seed {seed} is logged twice")
        if not (np.isfinite(value) and value > 0):
            raise FrequencyError(f"seed {seed}: {value} GHz")
        found[seed] = value
    if len(found) < 2:
        raise FrequencyError(f"{len(found)} seeds in the spacing bench log, at least 2 needed")
    return found


def spread(frequencies, reference=spacing.TARGET_HZ / 1e9):
    """Standard deviation, lowest and highest of the frequencies in GHz, in percent of the reference."""
    values = 100 * (np.asarray(list(frequencies), float) / reference - 1)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise FrequencyError("a spread needs at least two finite frequencies")
    return float(np.std(values, ddof=1)), float(values.min()), float(values.max())


def block_totals(table, changes):
    """{block: root-sum-square} for every block with rows, in BLOCKS order."""
    sums = {}
    for block in BLOCKS:
        pairs = [(percent, row[3]) for row, percent in zip(table, changes) if row[0] == block]
        if pairs:
            sums[block] = total(pairs)
    return sums


def text_table(table, changes, sigma, seeds):
    width = max(len(name) for _, name, _, _ in table) + 2
    lines = [f"{'device or role':<{width}}{'block':<11}{'count':>6}{'% per +10 mV':>15}{'share %':>10}"]
    for (block, name, _, count), percent in zip(table, changes):
        lines.append(f"{name:<{width}}{block:<11}{count:>6}{percent:>+15.3f}{share(percent, count):>10.3f}")
    for block, value in block_totals(table, changes).items():
        lines.append(f"{'root-sum-square, ' + block:<{width + 32}}{value:>10.3f}")
    lines.append(f"{'root-sum-square':<{width + 32}}{total(list(zip(changes, [row[3] for row in table]))):>10.3f}")
    lines.append(f"{f'untuned spread, spacing bench, {seeds} seeds':<{width + 32}}{sigma:>10.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="one-device ring frequency sensitivity at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, help="band to run in, in place of the search")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time, in place of $SAGTIC_JOBS")
    parser.add_argument("--notes", help="spacing bench log to take the untuned spread from, "
                                        "in place of build/runs/spacing_CORNER/spacing_notes.txt")
    args = parser.parse_args(argv)
    setting = loop.Setting(args.corner, "frequency")
    log = loop.notebook(setting, "frequency")

    start = cpu_seconds()
    try:
        # the spread is read first, so a missing spacing run stops the bench before any simulation
        notes = Path(args.notes) if args.notes else spice.ROOT / "build" / "runs" / f"spacing_{setting.corner}" / "spacing_notes.txt"
        seeds = untuned(notes.read_text())
        sigma, low, high = spread(seeds.values())
        log(f"spacing bench: {len(seeds)} seeds from {notes}, untuned {sigma:.3f}% rms, {low:+.2f}% to {high:+.2f}% "
            f"of {spacing.TARGET_HZ / 1e9:.1f} GHz")

        workers = args.jobs or spacing.jobs()
        bench = sensitivity.Probe(setting)
        lines = bench.cells + mismatch.logical_lines(bench.deck, str(spacing.DECK), spacing.DECK.parent)
        found = sensitivity.devices(lines)
        band = spacing.band_search(bench, log) if args.band is None else args.band
        nominal = bench.retune(band, 0.0, spacing.FIRST_GAIN_HZ_PER_V)
        bench.settle(nominal)

        # the reference is a short run resumed from the settled root like every probe, so the short run's own
        # reading error cancels
        level = nominal["dvctrl"]
        slope = bench.slope(band, level)
        reference = bench.run(band, level, full=False, start=bench.root)
        log(f"without offsets: band {band}, vctrl {level * 1e3:+.2f} mV from the mid preset, "
            f"{reference['frequency'] / 1e9:.4f} GHz in the short run, vreg {reference['vreg']:.4f} V, "
            f"slope {slope / 1e9:.2f} GHz/V")

        table = rows(found, band)
        with ThreadPoolExecutor(workers) as pool:
            runs = list(pool.map(lambda row: bench.run(band, level, row[2], full=False, start=bench.root), table))
        changes = []
        for (block, name, path, count), run in zip(table, runs):
            changes.append(change(run["frequency"], reference["frequency"]))
            log(f"{name}: {path}, {count} devices, {run['frequency'] / 1e9:.4f} GHz, {changes[-1]:+.3f}%, "
                f"vreg {run['vreg']:.4f} V{'' if run['resumed'] else ', cold start'}")
        counted = sum(count for _, _, _, count in table)
        log(f"{counted} devices in {len(table)} rows, {len(found) - counted} others left out")
        text = text_table(table, changes, sigma, len(seeds))
        (setting.folder / TABLE_FILE).write_text(text)
        log("\n" + text)
    except (spice.SimulationError, measure.MeasureError, mismatch.NetlistError, model.ModelError,
            spacing.SpacingError, sensitivity.SensitivityError, FrequencyError, OSError) as error:
        text = str(error).split(": ")[0] if isinstance(error, spice.SimulationError) else str(error)
        log(f"failed: {type(error).__name__}: {text}")
        return 1

    largest = max(range(len(table)), key=lambda index: share(changes[index], table[index][3]))
    for block, value in block_totals(table, changes).items():
        report(f"share_pct_{block}", value, 3)
    report("rss_pct", total(list(zip(changes, [row[3] for row in table]))), 3)
    report("untuned_sigma_pct", sigma, 3)
    report("untuned_low_pct", low, 2)
    report("untuned_high_pct", high, 2)
    report("largest", table[largest][1])
    report("largest_share_pct", share(changes[largest], table[largest][3]), 3)
    report("reference_ghz", reference["frequency"] / 1e9, 4)
    report("band", band, 0)
    report("vreg_v", reference["vreg"], 4)
    report("slope_ghz_per_v", slope / 1e9, 3)
    report("rows", len(table), 0)
    report("cold_started_probes", sum(not run["resumed"] for run in runs), 0)
    report("cpu_s_runs", bench.cpu, 1)
    report("cpu_s", cpu_seconds() - start, 1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
