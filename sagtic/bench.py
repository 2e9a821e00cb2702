"""Model bench: the blocks characterised at the corner, the fit, and the loop model's figures on it."""

import argparse
import importlib
import json
import resource
import sys
import traceback
from pathlib import Path

from . import characterise
from . import fit as fitting

ROOT = characterise.ROOT
DIVIDES = (10, 12, 14)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}", flush=True)


class Figures:
    """Each figure is made in its own try, so one that cannot be made is named on stderr and the rest still print."""

    def __init__(self):
        self.failed = []

    def attempt(self, name, action):
        try:
            return action()
        except Exception as error:
            self.failed.append(name)
            print(f"{name}: no figure, {type(error).__name__}: {error}", file=sys.stderr, flush=True)
            if not isinstance(error, (ImportError, AttributeError, ValueError, RuntimeError)):
                traceback.print_exc(file=sys.stderr)
            return None


# lock points

def lock_points(model, fit):
    """Band, vctrl and nominal icode at lock for each N, as calibration chooses them."""
    points = {}
    for divide in DIVIDES:
        band = model.band_choice(fit, divide)
        counts = [model.counts(fit, band, divide, level) for level in ("low", "mid", "high")]
        points[divide] = {"band": band, "vctrl": model.lock_vctrl(fit, band, divide),
                          "icode": model.pump_code(*counts), "kv": model.ring_gain(fit, band, model.lock_vctrl(fit, band, divide))}
    return points


def highest_lock(model, fit):
    """The highest lock vctrl that the band choice can leave: for each N the final code and its slower neighbour are
    both taken as reachable when their distances from 64 differ by two counts or less, one count of error on each."""
    found = None
    for divide in DIVIDES:
        band = model.band_choice(fit, divide)
        candidates = {band}
        for other in (band - 1, band + 1):
            if 0 <= other < fitting.BANDS:
                distance = [abs(model.counts(fit, code, divide, "mid") - model.MID_CYCLES) for code in (band, other)]
                if abs(distance[0] - distance[1]) <= 2:
                    candidates.add(other)
        for code in candidates:
            try:
                vctrl = model.lock_vctrl(fit, code, divide)
            except model.ModelError:
                continue
            if found is None or vctrl > found[2]:
                found = (divide, code, vctrl)
    if found is None:
        raise RuntimeError("no band reaches lock at any N")
    return found


# figures

def dynamics_figures(model, fit):
    result = model.dynamics(fit)
    report("bw_min_mhz", float(result["bw_min_mhz"]))
    report("bw_max_mhz", float(result["bw_max_mhz"]))
    report("peaking_db", float(result["peaking_db"]))
    return result


def cold_start(fit, folder):
    """Worst lock time over N from the SystemVerilog cold start in Icarus, one run per N."""
    logic = importlib.import_module("sagtic.logic")
    times = {}
    for divide in DIVIDES:
        times[divide] = logic.cold_start(fit, divide, (folder / f"coldstart_n{divide}").resolve()) * 1e6
        report(f"lock_time_us_n{divide}", times[divide], 3)
    report("lock_time_us", max(times.values()), 3)
    return times


def random_jitter(model, noise, setting, fit, points):
    """The estimate at the lock point of greatest ring gain, worst over the icodes that calibration can return there."""
    divide = max(points, key=lambda key: points[key]["kv"])
    point = points[divide]
    sources = noise.measure_noise(setting, fit, point["band"], point["vctrl"], point["icode"])
    (setting.folder / "noise.json").write_text(json.dumps(sources, indent=1, default=float) + "\n")
    worst = max((model.random_jitter(fit, sources, divide, point["band"], icode) for icode in model.calibration_codes(fit, divide)),
                key=lambda result: result["rj_ps"])
    print(f"# random jitter is an estimate from ring ISF and .noise, at N = {divide}, band {point['band']}, "
          f"vctrl {point['vctrl']:.4f} V, icode {worst['icode']}")
    report("rj_ps", float(worst["rj_ps"]))
    return worst


def supply_jitter(model, noise, setting, fit, points, highest):
    """The worst over the lock point of every N and the highest lock vctrl that the band choice can leave."""
    cases = [(divide, point["band"], point["vctrl"]) for divide, point in points.items()]
    if highest not in cases:
        cases.append(highest)
    results, tables, shared = [], {}, {}
    for divide, band, vctrl in cases:
        supply = noise.measure_supply(setting, fit, band, vctrl, shared=shared)
        tables[f"n{divide}_b{band}_{vctrl:.4f}"] = supply
        for icode in model.calibration_codes(fit, divide):
            results.append(model.supply_jitter(fit, supply, divide, band, icode))
    (setting.folder / "supply.json").write_text(json.dumps(tables, indent=1, default=float) + "\n")
    worst = max(results, key=lambda result: result["dj_pp_ps"])
    print(f"# supply jitter worst at N = {worst['divide']}, band {worst['band']}, vctrl {worst['vctrl_v']:.4f} V, "
          f"icode {worst['icode']}")
    report("dj_pp_ps", float(worst["dj_pp_ps"]))
    return worst


def model_bench(args):
    start = cpu_seconds()
    setting = characterise.Setting(args.corner)
    figures = Figures()

    def log(text):
        print("# " + text, file=sys.stderr, flush=True)

    try:
        fit, cpu = characterise.characterise(setting, log, args.jobs)
    except (characterise.spice.SimulationError, fitting.FitError, OSError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    fit_path = setting.folder / "fit.json"
    fitting.write(fit, fit_path)
    for name, seconds in cpu.items():
        report(f"cpu_s_{name}", seconds, 1)
    report("vctrl_max_v", fit["regulator"]["vctrl_max_v"])

    model = figures.attempt("model", lambda: importlib.import_module("sagtic.model"))
    noise = figures.attempt("noise", lambda: importlib.import_module("sagtic.noise"))
    points = None
    if model is not None:
        points = figures.attempt("lock_points", lambda: lock_points(model, fit))
    if points:
        for divide, point in points.items():
            report(f"band_n{divide}", point["band"])
            report(f"vctrl_lock_v_n{divide}", point["vctrl"])
            report(f"kv_ghz_per_v_n{divide}", point["kv"] / 1e9)
            codes = figures.attempt(f"icodes_n{divide}", lambda: model.calibration_codes(fit, divide))
            if codes is not None:
                print(f"icodes_n{divide}: {' '.join(str(code) for code in codes)}")
    highest = figures.attempt("highest_lock", lambda: highest_lock(model, fit)) if model is not None else None
    if highest:
        report("vctrl_lock_highest_v", highest[2])

    if model is None:
        figures.failed += ["bw_min_mhz", "bw_max_mhz", "peaking_db"]
    else:
        figures.attempt("bw_min_mhz bw_max_mhz peaking_db", lambda: dynamics_figures(model, fit))
    figures.attempt("lock_time_us", lambda: cold_start(fit, setting.folder))
    if model is None or noise is None or not points:
        figures.failed += ["rj_ps", "dj_pp_ps"]
        print("rj_ps, dj_pp_ps: no figure, the loop model, the noise module or the lock points are missing", file=sys.stderr)
    else:
        figures.attempt("rj_ps", lambda: random_jitter(model, noise, setting, fit, points))
        if highest:
            figures.attempt("dj_pp_ps", lambda: supply_jitter(model, noise, setting, fit, points, highest))
        else:
            figures.failed.append("dj_pp_ps")

    report("cpu_s", cpu_seconds() - start, 1)
    if figures.failed:
        print(f"model bench: no figure for {', '.join(figures.failed)}", file=sys.stderr)
        return 1
    return 0


def fit_only(args):
    setting = characterise.Setting(args.corner)
    try:
        fit, cpu = characterise.characterise(setting, lambda text: print("# " + text, file=sys.stderr), args.jobs)
    except (characterise.spice.SimulationError, fitting.FitError, OSError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out) if args.out else setting.folder / "fit.json"
    fit = {"note": f"generated by python3 -m sagtic.bench fit --corner {setting.corner}, from the model decks"} | fit
    fitting.write(fit, out)
    for name, seconds in cpu.items():
        report(f"cpu_s_{name}", seconds, 1)
    report("cpu_s", sum(cpu.values()), 1)
    return 0


def loop_bench(args):
    from . import loop
    return loop.main(["--corner", args.corner])


COMMANDS = {
    "model": (model_bench, "characterise, fit and run the loop model at one corner"),
    "loop": (loop_bench, "settling run and ten transistor cycles at one corner, against the model"),
    "fit": (fit_only, "characterise and write the fit only"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="SAGTIC benches on the fitted model")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, summary) in COMMANDS.items():
        command = commands.add_parser(name, help=summary)
        command.add_argument("--corner", default="tt")
        command.add_argument("--jobs", type=int, default=characterise.WORKERS, help="ngspice runs at a time")
        if name == "fit":
            command.add_argument("--out", help="fit JSON, by default fit.json in the run folder")
    args = parser.parse_args(argv)
    return COMMANDS[args.command][0](args)


if __name__ == "__main__":
    sys.exit(main())
