"""Random jitter by source at the worst lock point of a model bench run, for the built design and for each noise
lever applied to its measured sources. A lever scales the fit and the source densities as the circuit change would,
so every row but the first is an estimate from the first one's sources, not a new simulation."""

import argparse
import copy
import json
import sys
from pathlib import Path

import numpy as np

from . import bench, model

SOURCES = ("ring", "regulator", "r1", "pump", "bias", "divider_pfd", "qbuffer")


class LeverError(ValueError):
    pass


def scaled(fit, sources, filter_scale=1.0, regulator_scale=1.0, ring_power=1.0):
    """The fit and source densities after a lever.

    filter_scale k: R1 / k with C1, C2 and every pump current times k, which keeps Icp x R1 and the loop's poles.
    The R1 density falls as 1 / k and the pump's and bias block's current densities rise as k.
    regulator_scale: the vreg noise amplitude times this factor.
    ring_power p: the ring's current and tap load times p at the same frequency, so its phase noise falls as 1 / p."""
    if not (filter_scale > 0 and regulator_scale >= 0 and ring_power > 0):
        raise LeverError(f"lever factors must be positive, not {filter_scale}, {regulator_scale}, {ring_power}")
    fit, sources = copy.deepcopy(fit), copy.deepcopy(sources)
    try:
        fit["filter"]["r1"] /= filter_scale
        fit["filter"]["c1"] *= filter_scale
        fit["filter"]["c2"] *= filter_scale
        for side in ("up", "down"):
            fit["pump"][side] = [value * filter_scale for value in fit["pump"][side]]
        sources["r1_v2_hz"] = [value / filter_scale for value in sources["r1_v2_hz"]]
        sources["pump_a2_hz"] = [value * filter_scale for value in sources["pump_a2_hz"]]
        sources["bias_a2_hz"] = [value * filter_scale for value in sources["bias_a2_hz"]]
        sources["regulator_v2_hz"] = [value * regulator_scale ** 2 for value in sources["regulator_v2_hz"]]
        sources["ring_dbc_hz"] = [value - 10 * np.log10(ring_power) for value in sources["ring_dbc_hz"]]
    except (KeyError, TypeError) as error:
        raise LeverError(f"the fit or the sources lack {error}") from None
    return fit, sources


def worst(fit, measured, **lever):
    """The worst estimate over every measured lock point and the icodes that calibration can return there. The codes
    are those of the built design's fit, since calibration aims each lever's loop at the same Icp x slope."""
    if not measured:
        raise LeverError("no measured lock point")
    found = None
    for key, sources in measured.items():
        divide, band = key
        changed_fit, changed = scaled(fit, sources, **lever)
        for icode in bench.band_codes(model, fit, divide, band):
            result = model.random_jitter(changed_fit, changed, divide, band, icode)
            if found is None or result["rj_ps"] > found["rj_ps"]:
                found = result
    return found


def read_run(folder):
    """(fit, {(N, band): sources}) of a model bench run folder."""
    folder = Path(folder)
    try:
        fit = json.loads((folder / "fit.json").read_text())
        noise = json.loads((folder / "noise.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LeverError(f"{folder}: {error}") from None
    measured = {}
    for key, sources in noise.items():
        parts = key.split("_")
        if len(parts) != 2 or not parts[0].startswith("n") or not parts[1].startswith("b"):
            raise LeverError(f"{folder / 'noise.json'}: lock point '{key}' is not of the form nN_bB")
        measured[int(parts[0][1:]), int(parts[1][1:])] = sources
    if not measured:
        raise LeverError(f"{folder / 'noise.json'} holds no lock point")
    return fit, measured


LEVERS = (
    ("as built", {}),
    ("R1 halved, C1, C2 and pump doubled", {"filter_scale": 2.0}),
    ("R1 quartered, C1, C2 and pump times 4", {"filter_scale": 4.0}),
    ("regulator noise halved", {"regulator_scale": 0.5}),
    ("ring current and tap load doubled", {"ring_power": 2.0}),
)


def table(fit, measured):
    return [(name, worst(fit, measured, **lever)) for name, lever in LEVERS]


def main(argv=None):
    parser = argparse.ArgumentParser(description="random jitter by source for each noise lever")
    parser.add_argument("folder", help="a model bench run folder with fit.json and noise.json")
    args = parser.parse_args(argv)
    try:
        fit, measured = read_run(args.folder)
        rows = table(fit, measured)
    except (LeverError, model.ModelError, model.FitError, KeyError) as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    print(f"# estimate from the sources measured at {', '.join(f'N = {n} band {b}' for n, b in measured)} "
          f"of {fit.get('corner', '?')}; every lever but the first is scaled from them")
    print("| lever | rj | " + " | ".join(SOURCES) + " | worst lock point |")
    for name, result in rows:
        figures = " | ".join(f"{result['sources'][source]:.2f}" for source in SOURCES)
        print(f"| {name} | {result['rj_ps']:.2f} | {figures} | N = {result['divide']}, band {result['band']}, "
              f"icode {result['icode']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
