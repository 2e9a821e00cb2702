"""Model bench: the blocks characterised at the corner, the fit, and the loop model's figures on it."""

import argparse
import importlib
import json
import math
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
    """Band, vctrl and nominal icode at lock for each N, on the band that calibration keeps."""
    points = {}
    for divide in DIVIDES:
        band = model.calibration_band(fit, divide)
        vctrl = model.lock_vctrl(fit, band, divide)
        points[divide] = {"band": band, "vctrl": vctrl, "icode": nominal_code(model, fit, divide, band),
                          "kv": model.ring_gain(fit, band, vctrl)}
    return points


def nominal_code(model, fit, divide, band):
    return model.pump_code(*(model.counts(fit, band, divide, level) for level in ("low", "mid", "high")))


def band_codes(model, fit, divide, band):
    """Every icode that calibration can return once it has kept band, with each count off by -1, 0 or +1."""
    counts = [model.counts(fit, band, divide, level) for level in ("low", "mid", "high")]
    codes = set()
    for low in (-1, 0, 1):
        for mid in (-1, 0, 1):
            for high in (-1, 0, 1):
                try:
                    codes.add(model.pump_code(counts[0] + low, counts[1] + mid, counts[2] + high))
                except model.CalibrationError as error:
                    raise model.CalibrationError(f"N = {divide}, band {band}: calibration falls back to its table, "
                                                 f"which the model does not hold ({error})") from None
    return sorted(codes)


def reachable_bands(model, fit, divide):
    """The band that calibration keeps, then each neighbour, slower or faster, whose distance from 64 lies within two
    counts of the kept band's, one count of error on each."""
    band = model.calibration_band(fit, divide)
    found = [band]
    for other in (band - 1, band + 1):
        if 0 <= other < fitting.BANDS:
            distance = [abs(model.counts(fit, code, divide, "mid") - model.MID_CYCLES) for code in (band, other)]
            if abs(distance[0] - distance[1]) <= 2:
                found.append(other)
    return found


def reachable_locks(model, fit):
    """(N, band, vctrl) of every lock point that the band choice can leave. A neighbour with no lock point is left
    out, while the kept band must have one."""
    locks = []
    for divide in DIVIDES:
        kept, *neighbours = reachable_bands(model, fit, divide)
        locks.append((divide, kept, model.lock_vctrl(fit, kept, divide)))
        for band in neighbours:
            try:
                locks.append((divide, band, model.lock_vctrl(fit, band, divide)))
            except model.ModelError:
                continue
    return locks


# figures

def drift_fits(model, drift, setting, fit, log, workers):
    """Fits at both temperature ends of the corner and every case calibrated at one end and run at the other, with
    the bandwidth and peaking of each direction. A case with no lock point at its running end fails."""
    settings = {}
    fits = drift.end_fits(setting, fit, log, workers, settings)
    for temp, other in settings.items():
        for name, step in getattr(other, "checks", {}).items():
            report(f"check_{name}_ppm_{'cold' if temp < 0 else 'hot'}", step * 1e6, 2)
    cases = drift.drift_cases(fits)
    lost = [case for case in cases if "failure" in case]
    if lost:
        raise model.ModelError("no lock point after a drift: " + "; ".join(
            f"N = {case['divide']} calibrated at {case['calibrated_c']:g} C, run at {case['run_c']:g} C, "
            f"{case['failure']}" for case in lost))
    for name, hot in (("hot", True), ("cold", False)):
        chosen = [case for case in cases if (case["run_c"] > case["calibrated_c"]) == hot]
        summary = model.summary(chosen)
        report(f"bw_min_mhz_{name}", float(summary["bw_min_mhz"]))
        report(f"bw_max_mhz_{name}", float(summary["bw_max_mhz"]))
        report(f"peaking_db_{name}", float(summary["peaking_db"]))
    return fits, settings, cases


def dynamics_figures(model, fit, drifted):
    """The corner's own cases with those of both drifts."""
    result = model.dynamics(fit)
    report("bw_min_mhz_own", float(result["bw_min_mhz"]))
    report("bw_max_mhz_own", float(result["bw_max_mhz"]))
    report("peaking_db_own", float(result["peaking_db"]))
    result = model.summary(result["cases"] + drifted)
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


def thermal_sources(noise, fit):
    """R1's thermal noise alone, which needs no simulation, on the noise grid."""
    size = noise.OFFSETS_HZ.size
    silent = [0.0] * size
    return {"freq_hz": noise.OFFSETS_HZ.tolist(), "ring_dbc_hz": [-400.0] * size, "pump_a2_hz": silent,
            "bias_a2_hz": silent, "r1_v2_hz": [noise.r1_noise(fit)] * size, "regulator_v2_hz": silent,
            "divider_pfd_s2_hz": silent, "qbuffer_s2_hz": silent}


def scaled_sources(sources, hertz):
    """Sources measured at one lock point, moved to a lock point whose ring runs at hertz. The ring's phase noise
    rises as its frequency squared, and the other sources are kept. At tt this put the other two lock points within
    0.4% of their own full runs (design notes, Random jitter from scaled sources)."""
    measured = sources["details"]["ring_hz"]
    rise = 20 * math.log10(hertz / measured)
    return sources | {"ring_dbc_hz": [level + rise for level in sources["ring_dbc_hz"]], "scaled_from_hz": measured}


def worst_estimate(model, fit, sources, divide, band, codes):
    return max((model.random_jitter(fit, sources, divide, band, icode) for icode in codes),
               key=lambda result: result["rj_ps"])


# a lock point measured in full after its scaled estimate fails the figure when the two lie further apart than this,
# since the lock points left scaled would then be in doubt
SCALED_TOLERANCE = 0.05


class ScaledError(RuntimeError):
    pass


def own_locks(model, setting, fit, locks):
    """{("", N, band): lock case} of every lock point that the band choice can leave at the corner's own temperature."""
    return {("", divide, band): {"setting": setting, "fit": fit, "vctrl": vctrl, "temp": float(fit["temp"]),
                                 "codes": band_codes(model, fit, divide, band),
                                 "icode": nominal_code(model, fit, divide, band)} for divide, band, vctrl in locks}


def drift_locks(model, setting, fits, settings, cases):
    """{(label, N, band): lock case} of every drift case, the band and codes of calibration at one end with the lock
    point and fit of the other. The label names the running end (hot or cold)."""
    found = {}
    for case in cases:
        start, end = case["calibrated_c"], case["run_c"]
        key = ("hot" if end > start else "cold", case["divide"], case["band"])
        if key not in found:
            found[key] = {"setting": settings.get(end, setting), "fit": fits[end], "vctrl": case["vctrl_v"],
                          "temp": float(end), "codes": [],
                          "icode": nominal_code(model, fits[start], case["divide"], case["band"])}
        found[key]["codes"].append(case["icode"])
    return found


def lock_name(key):
    label, divide, band = key
    return f"n{divide}_b{band}" + (f"_{label}" if label else "")


def random_jitter(model, noise, setting, fit, locks, drifted=None):
    """The estimate at every lock point that the band choice can leave, and at every drift case given, worst over
    the icodes that calibration can return there, and the worst of those.

    The ring's ISF transient is most of the cost, so at each temperature the noise sources are measured in full only
    at its worst lock point. The first is the one that R1's noise alone makes worst. Every other lock point at that
    temperature takes each set measured there scaled to its own frequency (scaled_sources), and one whose estimate
    then lies above every measured figure is measured in turn, so that each figure's worst comes from a full run.
    Such a lock point's full figure must lie within SCALED_TOLERANCE of its scaled estimate. Sources measured at one
    temperature do not stand in at another: at tt a drift case at 125 C read 23% above the 25 C sources scaled."""
    cases = own_locks(model, setting, fit, locks) | (drifted or {})
    thermal = thermal_sources(noise, fit)

    def estimate(key, sources):
        case = cases[key]
        return worst_estimate(model, case["fit"], sources, key[1], key[2], case["codes"])

    measured, figures, shared, checks = {}, {}, {}, {}
    for temp in sorted({case["temp"] for case in cases.values()}):
        group = [key for key in cases if cases[key]["temp"] == temp]
        chosen = max(group, key=lambda key: estimate(key, thermal)["rj_ps"])
        while chosen is not None:
            case = cases[chosen]
            measured[chosen] = noise.measure_noise(case["setting"], case["fit"], chosen[2], case["vctrl"],
                                                   case["icode"], shared=shared if case["setting"] is setting else None)
            if chosen in figures:
                checks[chosen] = figures[chosen]["rj_ps"]
            done = [key for key in group if key in measured]
            for key in group:
                if key in measured:
                    sets = [measured[key]]
                else:
                    sets = [scaled_sources(measured[other], key[1] * fit["fref"]) for other in done]
                figures[key] = max((estimate(key, sources) for sources in sets), key=lambda result: result["rj_ps"])
            ceiling = max(figures[key]["rj_ps"] for key in done)
            above = [key for key in group if key not in measured and figures[key]["rj_ps"] > ceiling]
            chosen = max(above, key=lambda key: figures[key]["rj_ps"]) if above else None
    (setting.folder / "noise.json").write_text(
        json.dumps({lock_name(key): sources for key, sources in measured.items()}, indent=1, default=float) + "\n")

    print("# random jitter is an estimate from the ring's ISF and .noise of the schematic, sources measured at "
          + ", ".join(f"{lock_name(key)} ({cases[key]['temp']:g} C)" for key in measured)
          + ("" if len(measured) == len(cases) else ", the other lock points taking the sources of their own "
             "temperature scaled to their own ring frequency"))
    for key, figure in figures.items():
        report(f"rj_ps_{lock_name(key)}", float(figure["rj_ps"]))
    for key, scaled in checks.items():
        step = figures[key]["rj_ps"] / scaled - 1
        report(f"rj_scaled_error_pct_{lock_name(key)}", 100 * step, 2)
        if not abs(step) <= SCALED_TOLERANCE:
            raise ScaledError(f"{lock_name(key)} measured in full gives {figures[key]['rj_ps']:.4f} ps against "
                              f"{scaled:.4f} ps from scaled sources, past {SCALED_TOLERANCE:.0%}")
    worst = max(figures.values(), key=lambda result: result["rj_ps"])
    print(f"# random jitter worst at N = {worst['divide']}, band {worst['band']}, vctrl {worst['vctrl_v']:.4f} V, "
          f"icode {worst['icode']}")
    report("rj_ps", float(worst["rj_ps"]))
    return worst


def supply_jitter(model, noise, setting, fit, points, highest, workers=1):
    """The worst over the lock point of every N and the highest lock vctrl that the band choice can leave, with the
    regulator's rejection from its .ac, then the ripple transient of the regulator and the running ring at the worst
    of those cases. The larger of the two is the figure."""
    cases = [(divide, point["band"], point["vctrl"]) for divide, point in points.items()]
    if highest not in cases:
        cases.append(highest)
    results, tables, shared = [], {}, {}
    for case in cases:
        divide, band, vctrl = case
        tables[case] = noise.measure_supply(setting, fit, band, vctrl, shared=shared)
        for icode in band_codes(model, fit, divide, band):
            results.append((case, model.supply_jitter(fit, tables[case], divide, band, icode)))
    case, worst_ac = max(results, key=lambda pair: pair[1]["dj_pp_ps"])
    divide, band, vctrl = case
    print(f"# supply jitter by the .ac worst at N = {divide}, band {band}, vctrl {vctrl:.4f} V, "
          f"icode {worst_ac['icode']}")
    report("dj_pp_ps_ac", float(worst_ac["dj_pp_ps"]))

    rippled = noise.with_transient(tables[case], *noise.ripple_check(setting, band, vctrl, workers))
    worst_ripple = max((model.supply_jitter(fit, rippled, divide, band, icode)
                        for icode in band_codes(model, fit, divide, band)), key=lambda result: result["dj_pp_ps"])
    print(f"# ripple transient of the regulator and running ring there, {rippled['details']['ring_step_s'] * 1e12:g} ps "
          f"step: {rippled['ring_hz_per_v']:.4g} Hz/V, against {rippled['details']['ring_hz_per_v_ac']:.4g} Hz/V "
          f"from the .ac, icode {worst_ripple['icode']}")
    report("dj_pp_ps_ripple", float(worst_ripple["dj_pp_ps"]))

    tables = {f"n{divide}_b{band}_{vctrl:.4f}": supply for (divide, band, vctrl), supply in tables.items()}
    tables["ripple"] = rippled
    (setting.folder / "supply.json").write_text(json.dumps(tables, indent=1, default=float) + "\n")
    if worst_ripple["dj_pp_ps"] > worst_ac["dj_pp_ps"]:
        taken, source = worst_ripple, "ripple transient"
    else:
        taken, source = worst_ac, ".ac"
    print(f"# dj_pp_ps taken from the {source}")
    report("dj_pp_ps", float(taken["dj_pp_ps"]))
    return taken


def model_bench(args):
    start = cpu_seconds()
    setting = characterise.Setting(args.corner)
    figures = Figures()

    def log(text):
        print("# " + text, file=sys.stderr, flush=True)

    try:
        setting.merge()
        fit, cpu = characterise.characterise(setting, log, args.jobs, sources=True)
    except (characterise.spice.SimulationError, characterise.merge.MergeError, fitting.FitError, OSError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    for name, step in setting.checks.items():
        report(f"check_{name}_ppm", step * 1e6, 2)
    fit_path = setting.folder / "fit.json"
    fitting.write(fit, fit_path)
    for name, seconds in cpu.items():
        report(f"cpu_s_{name}", seconds, 1)
    report("vctrl_max_v", fit["regulator"]["vctrl_max_v"])
    report("vreg_gain_top", fit["regulator"]["gain_top"], 3)
    report("vreg_tangent_5mv_v", fit["regulator"]["tangent_5mv_v"])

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
    locks = figures.attempt("reachable_locks", lambda: reachable_locks(model, fit)) if model is not None else None
    highest = max(locks, key=lambda lock: lock[2]) if locks else None
    if highest:
        report("vctrl_lock_highest_v", highest[2])

    drift = figures.attempt("drift", lambda: importlib.import_module("sagtic.drift"))
    ends = None
    if model is not None and drift is not None:
        begun = cpu_seconds()
        ends = figures.attempt("drift_fits", lambda: drift_fits(model, drift, setting, fit, log, args.jobs))
        report("cpu_s_drift_fits", cpu_seconds() - begun, 1)
    if model is None or ends is None:
        figures.failed += ["bw_min_mhz", "bw_max_mhz", "peaking_db"]
        print("bw_min_mhz, bw_max_mhz, peaking_db: no figure, the loop model or the drift cases are missing",
              file=sys.stderr)
    else:
        figures.attempt("bw_min_mhz bw_max_mhz peaking_db", lambda: dynamics_figures(model, fit, ends[2]))
    figures.attempt("lock_time_us", lambda: cold_start(fit, setting.folder))
    if model is None or noise is None or not points or not locks or ends is None:
        figures.failed += ["rj_ps", "dj_pp_ps"]
        print("rj_ps, dj_pp_ps: no figure, the loop model, the noise module, the lock points or the drift cases are "
              "missing", file=sys.stderr)
    else:
        begun = cpu_seconds()
        drifted = drift_locks(model, setting, *ends)
        figures.attempt("rj_ps", lambda: random_jitter(model, noise, setting, fit, locks, drifted))
        report("cpu_s_random_jitter", cpu_seconds() - begun, 1)
        begun = cpu_seconds()
        figures.attempt("dj_pp_ps", lambda: supply_jitter(model, noise, setting, fit, points, highest, args.jobs))
        report("cpu_s_supply_jitter", cpu_seconds() - begun, 1)

    report("cpu_s", cpu_seconds() - start, 1)
    if figures.failed:
        print(f"model bench: no figure for {', '.join(figures.failed)}", file=sys.stderr)
        return 1
    return 0


def fit_only(args):
    setting = characterise.Setting(args.corner)
    try:
        setting.merge()
        fit, cpu = characterise.characterise(setting, lambda text: print("# " + text, file=sys.stderr), args.jobs,
                                             sources=True)
    except (characterise.spice.SimulationError, characterise.merge.MergeError, fitting.FitError, OSError) as error:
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
