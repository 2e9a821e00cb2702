"""A part calibrated at one temperature end and run at the other: fits made at both ends of a corner and the loop
figures of every such case."""

import argparse
import copy
import json
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import characterise, model
from . import fit as fitting

ROOT = characterise.ROOT
ENDS = (-40.0, 125.0)
DIVIDES = (10, 12, 14)


def at_temperature(setting, temp):
    """The corner's setting with its header's temperature replaced, running in a folder of its own."""
    other = copy.copy(setting)
    other.header, count = re.subn(r"(?mi)^\s*\.temp\b.*$", f".temp {temp:g}", setting.header)
    if count != 1:
        raise fitting.FitError(f"the corner's header holds {count} .temp lines, not one")
    other.temp = float(temp)
    other.folder = setting.folder / f"temp_{temp:g}"
    # sources that stand in for the bias hold at their own temperature only
    other.bias = None
    return other


class RingRuns:
    """Ring runs of one setting on the model's ring deck, each made once and at most `workers` at a time."""

    def __init__(self, setting, pool):
        self.setting = setting
        self.pool = pool
        self.lock = threading.Lock()
        self.runs = {}

    def submit(self, band, level):
        with self.lock:
            if (band, level) not in self.runs:
                self.runs[band, level] = self.pool.submit(characterise.ring_point, self.setting, band, level)
            return self.runs[band, level]

    def get(self, band, level):
        return self.submit(band, level).result()[0]

    def done(self):
        with self.lock:
            return {key: future.result()[0] for key, future in self.runs.items()}


class MidRuns(dict):
    """Band frequencies at vpre mid, each run when the band search first asks for it."""

    def __init__(self, runs):
        super().__init__()
        self.runs = runs

    def __contains__(self, key):
        name = str(key)
        if not super().__contains__(name) and name.isdigit() and int(name) < fitting.BANDS:
            self[name] = self.runs.get(int(name), "mid")["ring_hz"]
        return super().__contains__(key)


def searched_bands(runs, divides=DIVIDES):
    """The band that the search ends on at each N, from runs at vpre mid made as it asks for them."""
    fit = {"fref": characterise.REFERENCE_HZ, "ring": {}, "ring_mid_hz": MidRuns(runs)}
    with ThreadPoolExecutor(len(divides)) as searches:
        return dict(zip(divides, searches.map(lambda divide: model.band_choice(fit, divide), divides)))


def end_fit(setting, runs, points, extra):
    """The fit at one end from its ring runs: full curves for the bands run at all three levels, the others as their
    vpre mid run alone, with the pump, timing and regulator decks run at that temperature."""
    full = sorted({band for band, _ in points if all((band, level) in points for level in fitting.LEVELS)})
    vpre = {level: sum(run["vctrl_v"] for (band, done), run in points.items() if done == level)
            / sum(1 for _, done in points if done == level) for level in fitting.LEVELS}
    ring = {str(band): fitting.quadratic([points[band, level]["vctrl_v"] for level in fitting.LEVELS],
                                         [points[band, level]["ring_hz"] for level in fitting.LEVELS]) for band in full}
    mids = {str(band): run["ring_hz"] for (band, level), run in points.items() if level == "mid" and band not in full}
    fit = {"corner": setting.corner, "vdd": setting.vdd, "temp": setting.temp, "rspread": setting.params["rspread"],
           "cspread": setting.params["cspread"], "fref": characterise.REFERENCE_HZ, "vpre": vpre, "ring": ring,
           "ring_mid_hz": mids, "filter": characterise.filter_values(setting)}
    return fit | extra


def regulator_fit(setting, points, band):
    """Regulator pole, ceiling and tracking gains with the running ring of band as its load."""
    runs = [points[band, level] for level in fitting.LEVELS]
    scale, exponent = fitting.power_law([run["vreg_v"] for run in runs], [run["ring_a"] for run in runs])
    log, _ = characterise.run_deck(setting, "regulator", {"ring0": scale, "ringexp": exponent})
    tracking = (runs[-1]["vreg_v"] - runs[0]["vreg_v"]) / (runs[-1]["vctrl_v"] - runs[0]["vctrl_v"])
    top = (runs[-1]["vreg_v"] - runs[1]["vreg_v"]) / (runs[-1]["vctrl_v"] - runs[1]["vctrl_v"])
    return characterise.read_regulator(log) | {"gain": tracking, "gain_top": top}


def kept_bands(fit, divides=DIVIDES):
    """{N: band} that calibration keeps, or the CalibrationError that ends it."""
    kept = {}
    for divide in divides:
        try:
            kept[divide] = model.calibration_band(fit, divide)
        except model.CalibrationError as error:
            kept[divide] = error
    return kept


def end_fits(setting, own, log, workers, settings=None):
    """{temperature: fit} at both ends of the corner. Where the corner's own temperature is an end its own fit
    serves there. At another end the band search runs on vpre mid runs made as it asks, and the band it ends on and
    its faster neighbour at every N, with every band that calibration at the other end keeps, run at all three
    levels, which is all that calibration and the loop read.

    Where the setting's ring points take the bias's outputs as sources, each other end solves its own bias deck and
    runs the check point with the bias and with the sources, and fails past characterise.SOURCE_TOLERANCE. A dict
    given as settings receives the setting of each end, with its checks."""
    fits = {temp: own for temp in ENDS if temp == float(own["temp"])}
    others = [temp for temp in ENDS if temp not in fits]
    settings = {} if settings is None else settings
    pool = ThreadPoolExecutor(workers)
    try:
        settings |= {temp: at_temperature(setting, temp) for temp in others}
        checks = {}
        for temp in others:
            if setting.bias is not None:
                settings[temp].bias = characterise.bias_levels(settings[temp])[0]
                checks[temp] = pool.submit(characterise.check_point, settings[temp], "bias")
        runs = {temp: RingRuns(settings[temp], pool) for temp in others}
        for temp in checks:
            runs[temp].submit(*characterise.CHECK_POINT)
        decks = {temp: {name: pool.submit(characterise.run_deck, settings[temp], name) for name in ("pump", "timing")}
                 for temp in others}
        with ThreadPoolExecutor(max(len(others), 1)) as searches:
            searched = dict(zip(others, searches.map(lambda temp: searched_bands(runs[temp]), others)))
        wanted = set()
        for bands in searched.values():
            wanted |= {band + step for band in bands.values() for step in (-1, 0) if band + step >= 0}
        if fits:
            wanted |= {band for band in kept_bands(own).values() if isinstance(band, int)}
        for temp in others:
            for band in sorted(wanted):
                for level in fitting.LEVELS:
                    runs[temp].submit(band, level)
        for temp, job in checks.items():
            hertz = {"bias": job.result()[0], "sources": runs[temp].get(*characterise.CHECK_POINT)["ring_hz"]}
            settings[temp].checks = characterise.judge_ways(hertz, lambda text: log(f"at {temp:g} C, {text}"))
        for temp in others:
            points = runs[temp].done()
            extra = {"pump": characterise.read_pump(decks[temp]["pump"].result()[0])}
            extra["pfd"], extra["divider"] = characterise.read_timing(decks[temp]["timing"].result()[0])
            partial = end_fit(settings[temp], runs[temp], points, {})
            lock = kept_bands(partial, (12,))[12]
            if not isinstance(lock, int):
                lock = searched[temp][12]
            extra["regulator"] = regulator_fit(settings[temp], points, lock)
            runs_at_lock = [points[lock, level] for level in fitting.LEVELS]
            extra["ring_current"] = fitting.line([run["vctrl_v"] for run in runs_at_lock],
                                                 [run["ring_a"] for run in runs_at_lock])
            fits[temp] = end_fit(settings[temp], runs[temp], points, extra)
            log(f"fit at {temp:g} C: bands {sorted(fits[temp]['ring'], key=int)} at three levels, "
                f"{sorted(fits[temp]['ring_mid_hz'], key=int)} at vpre mid alone, search bands {searched[temp]}")
            (settings[temp].folder / "fit.json").write_text(json.dumps(fits[temp], indent=1) + "\n")
    except BaseException:
        pool.shutdown(cancel_futures=True)
        raise
    pool.shutdown()
    return fits


def drifted(calibrated, running, divide):
    """Every case that calibration at one end leaves, run at the other: the band and codes of the first fit, the
    lock point, ring gain and pump current of the second."""
    band = model.calibration_band(calibrated, divide)
    codes = model.calibration_codes(calibrated, divide)
    try:
        vctrl = model.lock_vctrl(running, band, divide)
    except model.ModelError as error:
        return [{"divide": divide, "band": band, "icode": code, "failure": str(error)} for code in codes]
    cases = []
    for code in codes:
        loop = model.Loop(running, divide, band, code, vctrl)
        bandwidth, peaking = model.closed_loop_figures(loop.tracking)
        cases.append({"divide": divide, "band": band, "icode": code, "vctrl_v": vctrl, "kv_hz_per_v": loop.kv,
                      "bw_mhz": bandwidth / 1e6, "peaking_db": peaking})
    return cases


def drift_cases(fits, divides=DIVIDES):
    """Every case of both drifts at every N, each with the temperatures it was calibrated and run at. Calibration
    that fails at its end raises CalibrationError."""
    cases = []
    for start, end in (ENDS, ENDS[::-1]):
        for divide in divides:
            for case in drifted(fits[start], fits[end], divide):
                cases.append(case | {"calibrated_c": start, "run_c": end})
    return cases


def table(corner, fits, out):
    """One line a case, and False when a case has no lock point at its running end."""
    cases = drift_cases(fits)
    for case in cases:
        head = (f"{corner:6s}  {case['calibrated_c']:>10g}  {case['run_c']:>6g}  {case['divide']:<3d} {case['band']:>4d}  "
                f"{case['icode']:>5d}  ")
        if "failure" in case:
            print(head + f"no lock: {case['failure']}", file=out)
            continue
        print(head + f"{case['vctrl_v']:9.4f}  {case['kv_hz_per_v'] / 1e9:10.2f}  {case['bw_mhz']:15.2f}  "
              f"{case['peaking_db']:12.2f}", file=out)
    for divide in DIVIDES:
        kept = []
        for temp in ENDS:
            band = model.calibration_band(fits[temp], divide)
            codes = [model.counts(fits[temp], band, divide, level) for level in fitting.LEVELS]
            kept.append(f"band {band} icode {model.pump_code(*codes)} at {temp:g} C")
        print(f"# {corner} N = {divide}, part without offsets: " + ", ".join(kept), file=out)
    return not any("failure" in case for case in cases)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bandwidth and peaking after a drift between the temperature ends")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--runs", default=str(ROOT / "build" / "drift"))
    parser.add_argument("--jobs", type=int, default=characterise.WORKERS, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    print("corner  calibrated  run at  N   band  icode  vctrl (V)  Kv (GHz/V)  bandwidth (MHz)  peaking (dB)")
    failed = 0
    for corner in args.corners:
        setting = characterise.Setting(corner)
        setting.folder = Path(args.runs) / corner
        try:
            if setting.temp in ENDS:
                own, _ = characterise.characterise(setting, lambda text: None, args.jobs)
            else:
                own = {"temp": setting.temp}
            fits = end_fits(setting, own, lambda text: print(f"# {corner}: {text}", flush=True), args.jobs)
            failed += not table(corner, fits, sys.stdout)
        except (fitting.FitError, model.ModelError, characterise.spice.SimulationError) as error:
            print(f"{corner:6s}  drift cases not made: {type(error).__name__}: {error}", flush=True)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
