"""Lock on transistors at one corner, in the specification's two runs: a settling run around a behavioural ring and
divider fitted at the corner, and ten reference cycles of the whole transistor loop started in lock. The fitted model
runs the same step, and the whole transistor loop can still be run to settling (--whole)."""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import characterise, measure, model, spice
from . import fit as fitting

ROOT = spice.ROOT
DECKS = ROOT / "bench" / "loop"
DIVIDE = 12
REFERENCE_HZ = 250e6
NSEL = {10: (0, 0), 12: (1, 0), 14: (0, 1)}
STEP_S = 200e-12
PERIOD_S = 4e-9
SETTLE_S = 300e-9
CYCLES = 10
PROBE_S = 8e-9
# the settling run's div edges rise at 3 ns + k/fref (bench/loop/settle.sp)
SETTLE_START_S = 3e-9
# 5 ps runs through at ss, and at tt and ff both 5 ps and 4 ps stop at a PFD edge
SETTLE_STEPS_S = (5e-12, 2.5e-12)
WHOLE_STEPS_S = (2e-12, 2.5e-12)
# a ring-path run with nothing measured to bound it keeps the deck's own first length
RING_LENGTH_S = 6e-9
RING_PERIODS = 9
RING_MARGIN_S = 0.3e-9


class LoopError(RuntimeError):
    pass


class Setting(characterise.Setting):
    def __init__(self, corner, bench="loop"):
        super().__init__(corner)
        if not (spice.os.environ.get("SIGNOFF_DIR") or spice.os.environ.get("SAGTIC_RUN_DIR")):
            self.folder = ROOT / "build" / "runs" / f"{bench}_{self.corner}"
        self.folder.mkdir(parents=True, exist_ok=True)


def notebook(setting, name):
    """A log that writes to NAME_notes.txt in the run folder and, as comment lines, to stderr."""
    notes = open(setting.folder / f"{name}_notes.txt", "w")

    def log(text):
        print(text, file=notes, flush=True)
        print("# " + text, file=sys.stderr, flush=True)
    return log


def bits(value, count):
    return [value >> bit & 1 for bit in range(count)]


def stalled(log_path):
    """True when the run got into its transient and stopped there with a time step too small. A failed operating
    point also ends in a time step too small, at the initial time point, and is not a stall."""
    try:
        return re.search(r"Timestep too small; time = ", Path(log_path).read_text()) is not None
    except OSError:
        return False


def simulate(setting, name, params, folder_name=None, steps=(), log=None):
    """One loop deck with its parameters set, on the setting's cells. KLU is tried first and the default solver
    after it, because KLU's operating point has failed on the ring path at ff. A run that stalls in its transient
    goes straight to the next step, because the default solver has never got past a point where KLU stopped and
    costs a whole run to find that out. Where steps are given, each largest time step is tried in turn, because a
    step that suits one corner can stop at another."""
    folder = setting.folder / (folder_name or name)
    failure = None
    for step in steps or (None,):
        values = params if step is None else params | {"maxstep": step}
        text = characterise.set_params(characterise.expand(DECKS / f"{name}.sp"), characterise.scaled(setting, values))
        text = "\n".join([setting.cells, f'.include "{ROOT / "cells" / "sagtic_pll.spice"}"', text])
        for solver in ("method=trap klu", "method=trap"):
            try:
                return spice.run(text.replace("method=trap klu", solver), folder, name, setting.header)
            except spice.SimulationError as error:
                failure = error
            if stalled(folder / f"{name}.log"):
                break
        if log and step is not None:
            # the solver's own words would read as a failed run to whoever scans this output
            log(f"{folder_name or name}: no solution with a {step * 1e12:g} ps step")
    raise failure


class MeasuredRing(dict):
    """Band curves measured on demand. A band that the search asks about gets one ring-path run at vpre mid and a
    flat curve through it, so the model's own band search runs on measured counts."""

    def __init__(self, measure):
        super().__init__()
        self.measure = measure

    def __contains__(self, key):
        name = str(key)
        if not super().__contains__(name) and name.isdigit() and int(name) < fitting.BANDS:
            self[name] = [self.measure(int(name), "mid")["ring_hz"], 0.0, 0.0]
        return super().__contains__(key)


def ring_length(points, band, level):
    """First length of a ring-path run. A run already made at a band no faster and a level no higher runs no faster
    than this one, so its frequency bounds the time to the eighth rising edge. The deck doubles a run that falls
    short."""
    order = fitting.LEVELS.index(level)
    bounds = [run["ring_hz"] for (other, done), run in points.items()
              if other >= band and fitting.LEVELS.index(done) <= order]
    if not bounds:
        return RING_LENGTH_S
    return min(RING_PERIODS / max(bounds) + RING_MARGIN_S, RING_LENGTH_S)


def loop_fit(setting, log):
    """What the loop needs of the fit at this corner: the band search on the ring path, the chosen band at the three
    preset levels, regulator pole and PFD and divider timing. Returns the fit and the ring runs of the chosen band.
    The pump is measured once the code is known (pump_fit)."""
    points = {}

    def measure(band, level):
        if (band, level) not in points:
            select0, select1 = {"low": (0, 1), "mid": (0, 0), "high": (1, 0)}[level]
            name = f"ring_b{band}_{level}"
            values = {"band": band, "preset": 1, "select0": select0, "select1": select1,
                      "stop": ring_length(points, band, level)}
            text = characterise.set_params(characterise.expand(DECKS / "ring_point.sp"), characterise.scaled(setting, values))
            found = fitting.parse_values(spice.run(setting.cells + "\n" + text, setting.folder / name, name, setting.header),
                                         ["ring_hz", "vctrl_v", "ring_a", "vreg_v"])
            points[band, level] = found
            log(f"band {band} at vpre {level}: {found['ring_hz'] / 1e9:.4f} GHz, vctrl {found['vctrl_v']:.4f} V")
        return points[band, level]

    fit = {"fref": REFERENCE_HZ, "vpre": {"mid": fitting.CENTRE_V}, "ring": MeasuredRing(measure)}
    band = model.band_choice(fit, DIVIDE)
    runs = [measure(band, level) for level in fitting.LEVELS]
    fit["vpre"] = {level: run["vctrl_v"] for level, run in zip(fitting.LEVELS, runs)}
    fit["ring"] = {str(band): fitting.quadratic([run["vctrl_v"] for run in runs], [run["ring_hz"] for run in runs])}

    load = dict(zip(("ring0", "ringexp"), fitting.power_law([run["vreg_v"] for run in runs], [run["ring_a"] for run in runs])))
    fit["regulator"] = characterise.read_regulator(characterise.run_deck(setting, "regulator", load)[0])
    fit["pfd"], fit["divider"] = characterise.read_timing(characterise.run_deck(setting, "timing")[0])
    fit["filter"] = characterise.filter_values(setting)
    return fit, band, {(band, level): run for level, run in zip(fitting.LEVELS, runs)}


def pump_fit(setting, icode):
    """Up and down current at icode alone, the only code that the loop runs. The other codes hold nan."""
    text = characterise.set_params(characterise.expand(DECKS / "pump.sp"), characterise.scaled(setting, {"code": icode}))
    log = spice.run(setting.cells + "\n" + text, setting.folder / "pump", "pump", setting.header)
    return read_pump(log, icode)


def read_pump(log, icode):
    found = fitting.parse_values(log, ["pump_up_a", "pump_down_a"])
    table = {}
    for side in ("up", "down"):
        table[side] = [float("nan")] * fitting.CODES
        table[side][icode] = found[f"pump_{side}_a"]
    return table


def ring_stand_in(points, band):
    """Frequency against vreg and the ring's supply current from the characterisation runs of one band."""
    runs = [points[band, level] for level in fitting.LEVELS]
    frequency = fitting.quadratic([run["vreg_v"] for run in runs], [run["ring_hz"] for run in runs])
    scale, exponent = fitting.power_law([run["vreg_v"] for run in runs], [run["ring_a"] for run in runs])
    return {"fc0": frequency[0], "fc1": frequency[1], "fc2": frequency[2], "ring0": scale, "ringexp": exponent}


def presets(fit, divide, band=None):
    """Band, lock vctrl and pump code as calibration finds them: the logic's band search and its counts of the
    chosen band at the three preset levels."""
    band = model.band_choice(fit, divide) if band is None else band
    vctrl = model.lock_vctrl(fit, band, divide)
    counts = [model.counts(fit, band, divide, level) for level in fitting.LEVELS]
    return band, vctrl, model.pump_code(*counts), counts


def phase_steps(table, vdd):
    time = table["time"]
    reference = measure.edges(time, table["v(ref)"], vdd / 2)
    divided = measure.edges(time, table["v(div)"], vdd / 2)
    return reference, divided, measure.phase_errors(reference, divided)


def model_error(fit, divide, band, icode, vctrl, errors):
    """Largest difference of the model's phase error from the transistors' after the same step at the PFD
    input, in percent of that step. The model's error is ref minus div, the bench's div minus ref."""
    step = errors[0]
    predicted = -model.step_response(fit, divide, band, icode, vctrl, step, errors.size)
    return float(np.max(np.abs(predicted - errors)) / abs(step) * 100), predicted


def settling_run(setting, fit, points, band, vctrl, icode, log):
    params = ring_stand_in(points, band) | {"divide": DIVIDE, "step": STEP_S, "stop": SETTLE_START_S + SETTLE_S,
                                            "vctrl0": vctrl}
    params |= {f"code{bit}": value for bit, value in enumerate(bits(icode, 5))}

    # the regulator holds vreg a few mV off the ring-path runs with the stand-in's steady load, so the stand-in's
    # curve is shifted to run at the ring path's frequency for vctrl0
    simulate(setting, "settle", params | {"stop": 20e-12}, "settle_start")
    vreg = measure.read_table(setting.folder / "settle_start" / "settle.txt")["v(vreg)"][0]
    running = params["fc0"] + params["fc1"] * (vreg - fitting.CENTRE_V) + params["fc2"] * (vreg - fitting.CENTRE_V) ** 2
    shift = float(model.ring_frequency(fit, band, vctrl)) - running
    params["fc0"] += shift
    log(f"settling run: vreg {vreg:.5f} V at vctrl {vctrl:.5f} V, stand-in shifted by {shift / 1e6:+.2f} MHz")
    simulate(setting, "settle", params, steps=SETTLE_STEPS_S, log=log)
    table = measure.read_table(setting.folder / "settle" / "settle.txt")
    reference, divided, errors = phase_steps(table, setting.vdd)
    log("settling run, phase error per reference cycle, ps: " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    return table, reference, divided, errors


def whole_run(setting, band, icode, vctrl, length, name, log, delay=None):
    """The transistor loop from vctrl. With no delay the PFD stays off, which makes it a probe of the free ring."""
    params = {"vctrl0": vctrl, "divide0": NSEL[DIVIDE][0], "divide1": NSEL[DIVIDE][1]}
    params |= {f"band{bit}": value for bit, value in enumerate(bits(band, 3))}
    params |= {f"code{bit}": value for bit, value in enumerate(bits(icode, 5))}
    if delay is None:
        params |= {"enable": 2 * length, "delay": 2 * length, "stop": length}
    else:
        params |= {"enable": max(delay - 1e-9, 0.6e-9), "delay": delay, "stop": delay + length}
    simulate(setting, "whole", params, name, WHOLE_STEPS_S, log)
    table = measure.read_table(setting.folder / name / "whole.txt")
    return table


def probe(setting, fit, band, icode, vctrl, log):
    """Frequency of the free-running transistor loop at vctrl, a Newton step on the fitted slope, and the time of the
    divider edge that the phase step is placed against."""
    table = whole_run(setting, band, icode, vctrl, PROBE_S, "probe", log)
    time = table["time"]
    ring = measure.edges(time, table["v(xpll.divclk)"], setting.vdd / 2)
    divided = measure.edges(time, table["v(div)"], setting.vdd / 2)
    ring, divided = ring[ring > PROBE_S / 2], divided[divided > PROBE_S / 2]
    if divided.size == 0:
        raise LoopError("the divider gave no edge in the second half of the probe")
    frequency = measure.frequency(ring)
    error = frequency - DIVIDE * fit["fref"]
    corrected = vctrl - error / model.ring_gain(fit, band, vctrl)
    log(f"probe at vctrl {vctrl:.5f} V: {frequency / 1e9:.5f} GHz, {error / 1e6:+.2f} MHz, next vctrl {corrected:.5f} V")
    return frequency, corrected, divided[0]


def ten_cycles(setting, fit, band, icode, vctrl, log):
    """Ten reference cycles of the whole transistor loop, started in lock with the reference leading."""
    frequency, start, edge = probe(setting, fit, band, icode, vctrl, log)
    delay = edge - STEP_S
    table = whole_run(setting, band, icode, start, CYCLES * PERIOD_S + 0.2e-9, "ten", log, delay)
    time = table["time"]
    reference, divided, errors = phase_steps(table, setting.vdd)
    log("ten cycles, phase error per reference cycle, ps: " + " ".join(f"{value * 1e12:.1f}" for value in errors))

    ring = measure.edges(time, table["v(xpll.divclk)"], setting.vdd / 2)
    late = divided[divided > delay]
    counts = [int(np.count_nonzero((ring > low) & (ring <= high))) for low, high in zip(late[:-1], late[1:])]
    if not counts or any(count != DIVIDE for count in counts):
        raise LoopError(f"ring edges between divider edges: {counts}, not {DIVIDE} each")
    vctrl_start = float(np.interp(reference[0], time, table["v(xpll.vctrl)"]))
    vctrl_end = float(np.interp(reference[-1], time, table["v(xpll.vctrl)"]))
    if not (errors[0] > 0 and vctrl_end > vctrl_start and abs(errors[-1]) < abs(errors[0])):
        raise LoopError(f"no correction of the right sign: error {errors[0] * 1e12:.1f} to {errors[-1] * 1e12:.1f} ps, "
                        f"vctrl {vctrl_start:.5f} to {vctrl_end:.5f} V")
    power = measure.average_power(time, -table["i(vdd)"], setting.vdd, reference[0], reference[-1])

    # the model's ring runs at the probe's frequency at the start, as the transistors do
    shifted = dict(fit, ring=dict(fit["ring"]))
    coefficients = list(fit["ring"][str(band)])
    offset = frequency + model.ring_gain(fit, band, vctrl) * (start - vctrl) - model.ring_frequency(fit, band, start)
    shifted["ring"][str(band)] = [coefficients[0] + float(offset)] + coefficients[1:]
    difference, _ = model_error(shifted, DIVIDE, band, icode, start, errors)
    return {"errors": errors, "counts": counts, "vctrl_rise_mv": (vctrl_end - vctrl_start) * 1e3, "power": power,
            "model_error": difference, "start": start}


def main(argv=None):
    parser = argparse.ArgumentParser(description="lock on transistors at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--whole", action="store_true", help="run the whole transistor loop to settling instead")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    args = parser.parse_args(argv)
    setting = Setting(args.corner)
    log = notebook(setting, "loop")

    try:
        setting.merge()
        steps, _ = characterise.merge_check(setting, log)
        fit, band, points = loop_fit(setting, log)
        band, vctrl, icode, counts = presets(fit, DIVIDE, band)
        log(f"band {band}, counts {counts}, lock vctrl {vctrl:.4f} V, ring gain {model.ring_gain(fit, band, vctrl) / 1e9:.3f} "
            f"GHz/V, icode {icode}")
        fit["pump"] = pump_fit(setting, icode)
        if args.whole:
            return whole_loop(setting, fit, band, vctrl, icode, log, args.plot)

        table, reference, divided, errors = settling_run(setting, fit, points, band, vctrl, icode, log)
        settle_error, _ = model_error(fit, DIVIDE, band, icode, vctrl, errors[:CYCLES * 4])
        transistors = ten_cycles(setting, fit, band, icode, vctrl, log)
    except (spice.SimulationError, measure.MeasureError, fitting.FitError, model.ModelError, LoopError, OSError,
            characterise.merge.MergeError) as error:
        log(f"failed: {type(error).__name__}: {error}")
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"check_merge_ppm = {steps['merge'] * 1e6:.2f}")
    print(f"band = {band}")
    print(f"icode = {icode}")
    print(f"vctrl_lock_v = {vctrl:.5f}")
    print(f"ring_gain_ghz_per_v = {model.ring_gain(fit, band, vctrl) / 1e9:.4f}")
    # settling run: behavioural ring and divider fitted at this corner, transistor pfd, pump, filter and regulator
    print(f"settle_start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"wander_ps = {measure.wander(reference, divided, 16) * 1e12:.4f}")
    print(f"settle_final_error_ps = {np.mean(errors[-16:]) * 1e12:.3f}")
    print(f"settle_model_error_pct = {settle_error:.3f}")
    # ten reference cycles of the whole transistor loop, started in lock
    print(f"transistor_start_error_ps = {transistors['errors'][0] * 1e12:.3f}")
    print(f"transistor_end_error_ps = {transistors['errors'][-1] * 1e12:.3f}")
    print(f"transistor_vctrl_rise_mv = {transistors['vctrl_rise_mv']:.4f}")
    print(f"model_error_pct = {transistors['model_error']:.3f}")
    print(f"power_mw = {transistors['power'] * 1e3:.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


def whole_loop(setting, fit, band, vctrl, icode, log, plot):
    """The whole transistor loop from a phase step until settled, outside CI (make loop)."""
    frequency, start, edge = probe(setting, fit, band, icode, vctrl, log)
    delay = edge - STEP_S
    table = whole_run(setting, band, icode, start, SETTLE_S, "whole", log, delay)
    reference, divided, errors = phase_steps(table, setting.vdd)
    log("whole loop, phase error per reference cycle, ps: " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    time = table["time"]
    power = measure.average_power(time, -table["i(vdd)"], setting.vdd, reference[-17], reference[-1])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"band = {band}")
    print(f"icode = {icode}")
    print(f"start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"wander_ps = {measure.wander(reference, divided, 16) * 1e12:.4f}")
    print(f"final_error_ps = {np.mean(errors[-16:]) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    from . import plots
    title = f"sagtic_pll at {setting.corner}, N = {DIVIDE}, schematic"
    plots.lock_transient(time, table["v(xpll.vctrl)"], reference, errors, plot or setting.folder / "lock_transient.png", title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
