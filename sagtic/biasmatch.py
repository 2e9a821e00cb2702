"""Spread of the pump unit against the gain step under per-device threshold offsets of the bias."""

import argparse
import concurrent.futures
import json
import sys
from pathlib import Path

import numpy as np

from . import characterise, mismatch, spice

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "biasmatch"
SEEDS = range(1, 33)
DIODES = [f"@n.xbias.xpump.nunit{k}[ids]" for k in range(1, 9)]
SOURCES = [f"@n.xbias.xstep.nsource{k}[ids]" for k in range(1, 17)]
SINKS = [f"@n.xbias.xstep.nsink{k}[ids]" for k in range(1, 17)]

# the probe is an offset-free pump mirror device, so its current also carries the offsets of the pump diodes
TOP = ["Vsupply vdd 0 {vdd}", "Ven en 0 {vdd}", "Vsel0 vsel0 0 0", "Vsel1 vsel1 0 0",
       "xbias vdd 0 en vsel0 vsel1 ibp ibn ibpump vpre bias",
       "Nprobe probe ibpump 0 0 nmos_lvt l=40n nfin=2", "Vprobe probe 0 0.37",
       "Nrest rest ibn 0 0 nmos_lvt l=40n nfin=24", "Vrest rest 0 0.35"]


def control():
    lines = [".control", "set num_threads=1", "op",
             f"let diodes = {' + '.join(DIODES)}", f"let source = -({' + '.join(SOURCES)})",
             f"let sink = {' + '.join(SINKS)}", "let probe = -i(vprobe)",
             "let up = v(xbias.tap44)-v(xbias.tap37)", "let down = v(xbias.tap37)-v(xbias.tap30)",
             "let mid = v(xbias.tap37)"]
    lines += [f'echo "match_{name} = $&{name}"' for name in ("diodes", "source", "sink", "probe", "up", "down", "mid")]
    return "\n".join(lines + [".endc"])


def deck_lines():
    lines = mismatch.read(ROOT / "cells" / "bias.spice")
    return lines + [("top", number, line) for number, line in enumerate(TOP, 1)]


def run(seed, corner="tt", temp=None, folder=FOLDER):
    """Figures of one seed (None: no offsets)."""
    lines = deck_lines()
    if seed is None:
        text = "\n".join(line for _, _, line in lines) + "\n"
    else:
        text, _ = mismatch.apply(lines, seed, r"^xbias\.")
    name = f"{corner}_{'nominal' if seed is None else f's{seed}'}"
    log = spice.run(text + control(), Path(folder) / name, name, spice.header(corner, temp))
    found = spice.values(log)
    figures = {key[len("match_"):]: value for key, value in found.items() if key.startswith("match_")}
    if len(figures) != 7 or not all(np.isfinite(list(figures.values()))):
        raise spice.SimulationError(f"{name}: figures missing or not finite: {figures}")
    return figures


def summary(nominal, seeds):
    """rms spread (%) of each ratio over the seeds, taken against the seeds' own mean."""
    def spread(values):
        values = np.asarray(values)
        return float(100 * np.std(values, ddof=1) / np.mean(values))

    ratios = {
        "unit_to_step_up": [s["diodes"] / s["source"] for s in seeds],
        "unit_to_step_down": [s["diodes"] / s["sink"] for s in seeds],
        "unit_to_step_mean": [2 * s["diodes"] / (s["source"] + s["sink"]) for s in seeds],
        "probe_to_step_mean": [8 * s["probe"] / (s["source"] + s["sink"]) for s in seeds],
    }
    table = {name: {"nominal": None, "mean": float(np.mean(values)), "spread_pct": spread(values)}
             for name, values in ratios.items()}
    table["unit_to_step_up"]["nominal"] = nominal["diodes"] / nominal["source"]
    table["unit_to_step_down"]["nominal"] = nominal["diodes"] / nominal["sink"]
    table["unit_to_step_mean"]["nominal"] = 2 * nominal["diodes"] / (nominal["source"] + nominal["sink"])
    table["probe_to_step_mean"]["nominal"] = 8 * nominal["probe"] / (nominal["source"] + nominal["sink"])
    table["unit"] = {"nominal": nominal["diodes"] / 4, "mean": float(np.mean([s["diodes"] / 4 for s in seeds])),
                     "spread_pct": spread([s["diodes"] for s in seeds])}
    mids = np.array([s["mid"] for s in seeds])
    table["mid_shift_mv"] = {"nominal": 0.0, "mean": float(1e3 * (mids.mean() - nominal["mid"])),
                             "spread_pct": None, "rms_mv": float(1e3 * np.std(mids - nominal["mid"], ddof=1))}
    return table


TEMPERATURES = (-40, 25, 125)


def corner_table(jobs):
    points = [(corner, temp) for corner in spice.corners() for temp in TEMPERATURES]
    try:
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            rows = list(pool.map(lambda point: run(None, point[0], point[1], FOLDER / f"t{point[1]}"), points))
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    print("corner temp unit_ua step_up_mv step_down_mv mid_v unit_to_step_up unit_to_step_down")
    for (corner, temp), row in zip(points, rows):
        print(f"{corner} {temp} {row['diodes'] / 4 * 1e6:.4f} {row['up'] * 1e3:.2f} {row['down'] * 1e3:.2f} "
              f"{row['mid']:.4f} {row['diodes'] / row['source']:.4f} {row['diodes'] / row['sink']:.4f}")
    return 0


MODEL_DECKS = ("ring2", "ring6", "pump", "regulator")


def model_deck(corner, temp, deck):
    """One model deck that holds the bias, from ngspice's own start at a corner and temperature, or its failure."""
    setting = characterise.Setting(corner)
    setting.header = spice.header(corner, temp)
    setting.folder = FOLDER / f"decks{temp:g}" / corner
    setting.temp = temp
    try:
        if deck.startswith("ring"):
            values, _, cpu = characterise.ring_point(setting, int(deck[4:]), "mid")
            return f"{corner} {temp:g} {deck}: solved, {values['ring_hz'] / 1e9:.5f} GHz, {cpu:.1f} CPU-s"
        log, cpu = characterise.run_deck(setting, deck)
    except (spice.SimulationError, characterise.fitting.FitError) as error:
        return f"{corner} {temp:g} {deck}: FAILED {error}"
    found = spice.values(log)
    if not found or not all(np.isfinite(list(found.values()))) or "nan" in log.lower().split():
        return f"{corner} {temp:g} {deck}: FAILED, figures missing or not finite"
    return f"{corner} {temp:g} {deck}: solved, {len(found)} figures, {cpu:.1f} CPU-s"


def main(argv=None):
    parser = argparse.ArgumentParser(description="unit-to-step spread of the bias under device offsets")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=str(FOLDER / "result.json"))
    parser.add_argument("--table", action="store_true", help="the figures without offsets at every corner and temperature")
    parser.add_argument("--decks", type=float, metavar="TEMP", help="the model decks that hold the bias at tt and ss")
    args = parser.parse_args(argv)
    if args.table:
        return corner_table(args.jobs)
    if args.decks is not None:
        tasks = [(corner, args.decks, deck) for corner in ("tt", "ss") for deck in MODEL_DECKS]
        with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
            lines = list(pool.map(model_deck, *zip(*tasks)))
        print("\n".join(lines))
        return int(any("FAILED" in line for line in lines))
    try:
        nominal = run(None, args.corner, args.temp)
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            seeds = list(pool.map(lambda seed: run(seed, args.corner, args.temp), SEEDS))
    except (spice.SimulationError, mismatch.NetlistError, mismatch.MismatchError) as error:
        print(error, file=sys.stderr)
        return 1
    table = summary(nominal, seeds)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps({"nominal": nominal, "seeds": seeds, "summary": table}, indent=1) + "\n")
    for name, row in table.items():
        print(f"{name}: " + ", ".join(f"{key} {value:.5g}" for key, value in row.items() if value is not None))
    return 0


if __name__ == "__main__":
    sys.exit(main())
