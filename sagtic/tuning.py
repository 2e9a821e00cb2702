"""Tuning-range figures from the band sweep of the regulator-and-ring bench."""

import argparse
import os
import re
import sys
from pathlib import Path

BANDS = range(8)


class TuningError(ValueError):
    pass


def band_ends(log):
    """{band: (frequency at the low end of the window, at the high end)} in Hz."""
    found = {}
    for name, band, value in re.findall(r"(?m)^(flow|fhigh)(\d) = (\S+)\s*$", log):
        found[name, int(band)] = float(value)
    missing = [f"{name}{band}" for band in BANDS for name in ("flow", "fhigh") if (name, band) not in found]
    if missing:
        raise TuningError(f"no value for {', '.join(missing)}")
    ends = {band: (found["flow", band], found["fhigh", band]) for band in BANDS}
    for band, (low, high) in ends.items():
        if not 0 < low < high:
            raise TuningError(f"band {band} runs from {low:g} to {high:g} Hz, so it does not tune upwards")
    return ends


def overlap(fast, slow):
    """Overlap of band k (fast) and band k + 1 (slow) in percent of the wider band. The band search halves the code
    range on each count, so it needs band k + 1 to run slower than band k at both ends of the window; a pair out of
    that order has no overlap that calibration can use, and counts as minus the share of the wider band by which
    band k + 1 runs above band k."""
    (fast_low, fast_high), (slow_low, slow_high) = fast, slow
    width = max(fast_high - fast_low, slow_high - slow_low)
    if slow_low >= fast_low or slow_high >= fast_high:
        return -100 * max(slow_low - fast_low, slow_high - fast_high) / width
    return 100 * (slow_high - fast_low) / width


def figures(ends):
    """Lowest frequency of the slowest band, highest of the fastest, least overlap of neighbours in percent of the wider."""
    overlaps = [overlap(ends[band], ends[band + 1]) for band in BANDS[:-1]]
    return {"f_low_ghz": min(low for low, _ in ends.values()) / 1e9,
            "f_high_ghz": max(high for _, high in ends.values()) / 1e9,
            "overlap_pct": min(overlaps)}


def curves(log):
    """{band: (vctrl levels, frequencies)} from the 'curve BAND LEVEL FREQUENCY' lines of a sweep."""
    found = {}
    for band, level, value in re.findall(r"(?m)^curve (\d) (\S+) (\S+)\s*$", log):
        found.setdefault(int(band), []).append((float(level), float(value)))
    if sorted(found) != list(BANDS):
        raise TuningError(f"the sweep holds bands {sorted(found)}, not all eight")
    return {band: tuple(map(list, zip(*sorted(points)))) for band, points in found.items()}


def sweep(corner):
    """(log, steps of the check point) of the band sweep at the corner on the merged netlist with the bias's outputs
    as sources, after the check point has run on the split netlist, on the merged one and with the sources."""
    from . import characterise, spice
    setting = characterise.Setting(corner)
    setting.merge()
    setting.bias, _ = characterise.bias_levels(setting)
    hertz = {way: characterise.check_point(setting, way)[0] for way in ("split", "bias")}
    hertz["sources"] = characterise.ring_point(setting, *characterise.CHECK_POINT)[0]["ring_hz"]
    steps = characterise.judge_ways(hertz, lambda text: print("# " + text, file=sys.stderr))
    # the sweep holds both vsel low, so vpre sits at the mid level
    text = characterise.with_sources(characterise.expand(characterise.ROOT / "bench" / "tuning.sp"), setting.bias, "mid")
    return spice.run(setting.cells + "\n" + text, setting.folder / "tuning", "tuning", setting.header), steps


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning figures from a band sweep log")
    parser.add_argument("log", nargs="?", help="default: run.log in $SIGNOFF_DIR")
    parser.add_argument("--plot", help="draw the 'curve' lines of the log into this PNG")
    parser.add_argument("--run", metavar="CORNER", nargs="?", const="tt",
                        help="run the sweep on the merged netlist first (signoff's corner under signoff)")
    args = parser.parse_args(argv)
    if args.run:
        from . import characterise, fit, merge, spice
        try:
            log, steps = sweep(args.run)
            values = figures(band_ends(log))
        except (spice.SimulationError, merge.MergeError, fit.FitError, OSError, TuningError) as error:
            print(f"tuning: {error}", file=sys.stderr)
            return 1
        for name, step in steps.items():
            print(f"check_{name}_ppm = {step * 1e6:.2f}")
        for name, value in values.items():
            print(f"{name} = {value:.5f}")
        return 0
    path = Path(args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    if args.plot:
        from . import plots
        try:
            plots.tuning_curves(curves(path.read_text()), args.plot)
        except (OSError, TuningError) as error:
            print(f"tuning: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        values = figures(band_ends(path.read_text()))
    except (OSError, TuningError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
