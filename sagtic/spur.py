"""Reference spur at one corner, from the ripple that the locked pump, filter and regulator leave on the ring's supply."""

import argparse
import sys

import numpy as np

from . import characterise, loop, measure, model, spice
from .bench import cpu_seconds
from . import fit as fitting

ROOT = spice.ROOT
DECK = ROOT / "bench" / "spur" / "spur.sp"
RING_DECK = ROOT / "bench" / "spur" / "ring_point.sp"
SELECTS = {"low": (0, 1), "mid": (0, 0), "high": (1, 0)}
# the deck's reference edges rise at 3 ns + k/fref
FIRST_EDGE_S = 3e-9
# the start transient is over by cycle 14 at every corner, and the 100 ns tail after it moves the offset by less
# than 0.1 ps, so the last 8 of 22 cycles are measured. at ff the tail's charge still outweighs the leakage and the
# figure reads high.
LENGTH_CYCLES = 22
CYCLES = 8
HARMONICS = 16
POINTS_PER_CYCLE = 4000
STEPS_S = (5e-12, 4e-12, 2.5e-12)
COLUMNS = ("time", "v(ref)", "v(div)", "v(vctrl)", "v(vreg)")


class SpurError(RuntimeError):
    pass


# measurement

def trace(time, signal):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise measure.MeasureError("time and signal must be equal, one-dimensional and hold two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise measure.MeasureError("values that are not finite")
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError("time must not decrease")
    return time, signal


def fourier(time, signal, frequency, cycles=CYCLES, harmonics=HARMONICS):
    """(peak amplitude at frequency, drift in units per second) over the last whole cycles of a trace. The straight
    line and the harmonics are fitted together with the fundamental on a uniform grid, because over whole cycles a
    line fitted alone would take part of every sine term with it."""
    time, signal = trace(time, signal)
    if not frequency > 0 or cycles < 1:
        raise measure.MeasureError("the frequency must be positive and the window one cycle or more")
    span = cycles / frequency
    start = time[-1] - span
    if time[0] > start + 1e-6 / frequency:
        raise measure.MeasureError(f"the trace holds {(time[-1] - time[0]) * frequency:.2f} cycles, {cycles} needed")

    points = cycles * POINTS_PER_CYCLE
    grid = start + (np.arange(points) + 0.5) * span / points
    values = np.interp(grid, time, signal)
    angle = 2 * np.pi * frequency * (grid - start)
    columns = [np.ones(points), (grid - start) / span - 0.5]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    # the columns are close to orthogonal on this grid, so the normal equations are well conditioned
    matrix = np.column_stack(columns)
    solution = np.linalg.solve(matrix.T @ matrix, matrix.T @ values)
    return float(np.hypot(solution[2], solution[3])), float(solution[1] / span)


def sideband_dbc(gain, amplitude, frequency):
    """Sideband of narrowband FM at frequency offset, for a supply ripple of peak amplitude on a ring of gain Hz/V."""
    beta = gain * amplitude / frequency
    if not (np.isfinite(beta) and beta > 0):
        raise SpurError(f"no sideband from a gain of {gain:g} Hz/V and a ripple of {amplitude:g} V")
    return float(20 * np.log10(beta / 2))


def static_offset(time, reference, divided, level, cycles=CYCLES):
    """Mean of div minus ref edge times over the last reference cycles, each matched to its nearest div edge."""
    time, reference = trace(time, reference)
    _, divided = trace(time, divided)
    edges = measure.edges(time, reference, level)
    late = measure.edges(time, divided, level)
    if edges.size < cycles + 1 or late.size < cycles:
        raise measure.MeasureError(f"{edges.size} reference and {late.size} div edges, {cycles} cycles needed")
    period = float(np.median(np.diff(edges)))
    errors = np.array([late[np.argmin(np.abs(late - edge))] - edge for edge in edges[-cycles:]])
    if np.any(np.abs(errors) >= period / 4):
        raise measure.MeasureError("a div edge lies a quarter period or more from its reference edge, out of lock")
    return float(np.mean(errors)), errors


# runs

def ring_fit(setting, log):
    """The part of the loop bench's fit that the stand-in and the presets use: the band search on the ring path,
    the chosen band at the three preset levels, and the regulator's ceiling under the ring's load. Returns the fit
    and the ring runs of the chosen band."""
    points = {}

    def measure(band, level):
        if (band, level) not in points:
            select0, select1 = SELECTS[level]
            name = f"ring_b{band}_{level}"
            values = {"band": band, "preset": 1, "select0": select0, "select1": select1}
            text = characterise.set_params(characterise.expand(RING_DECK), characterise.scaled(setting, values))
            found = fitting.parse_values(spice.run(setting.cells + "\n" + text, setting.folder / name, name, setting.header),
                                         ["ring_hz", "vctrl_v", "ring_a", "vreg_v"])
            points[band, level] = found
            log(f"band {band} at vpre {level}: {found['ring_hz'] / 1e9:.4f} GHz, vctrl {found['vctrl_v']:.4f} V")
        return points[band, level]

    fit = {"fref": loop.REFERENCE_HZ, "vpre": {"mid": fitting.CENTRE_V}, "ring": loop.MeasuredRing(measure)}
    band = model.band_choice(fit, loop.DIVIDE)
    runs = [measure(band, level) for level in fitting.LEVELS]
    fit["vpre"] = {level: run["vctrl_v"] for level, run in zip(fitting.LEVELS, runs)}
    fit["ring"] = {str(band): fitting.quadratic([run["vctrl_v"] for run in runs], [run["ring_hz"] for run in runs])}

    load = dict(zip(("ring0", "ringexp"), fitting.power_law([run["vreg_v"] for run in runs], [run["ring_a"] for run in runs])))
    fit["regulator"] = characterise.read_regulator(characterise.run_deck(setting, "regulator", load)[0])
    return fit, band, {(band, level): run for level, run in zip(fitting.LEVELS, runs)}


def simulate(setting, params, name, steps=(None,), log=None):
    """The spur deck with its parameters set. Each largest time step is tried in turn, and KLU before the default
    solver at each, as the loop bench does."""
    folder = setting.folder / name
    for step in steps:
        values = params if step is None else params | {"maxstep": step}
        text = setting.cells + "\n" + characterise.set_params(characterise.expand(DECK), characterise.scaled(setting, values))
        start = cpu_seconds()
        for solver in ("klu", "sparse"):
            try:
                spice.run(text.replace("method=trap klu", "method=trap " + solver), folder, "spur", setting.header)
                return measure.read_table(folder / "spur.txt")
            except spice.SimulationError:
                if step is not None:
                    (folder / "spur.log").replace(folder / f"spur_{step * 1e12:g}ps_{solver}.log")
        if log and step is not None:
            # the solver's own words would read as a failed run to whoever scans this output
            log(f"{name}: no solution with a {step * 1e12:g} ps step, {cpu_seconds() - start:.1f} CPU-s spent")
    raise SpurError(f"{name}: no solution at any step, the ngspice logs in {setting.folder / name} hold the cause")


def locked_run(setting, fit, points, band, vctrl, icode, length, log):
    params = loop.ring_stand_in(points, band) | {"divide": loop.DIVIDE, "vctrl0": vctrl}
    params |= {f"code{bit}": value for bit, value in enumerate(loop.bits(icode, 5))}

    # the regulator holds vreg a few mV off the ring-path runs with the stand-in's steady load, so the stand-in's
    # curve is shifted to run at exactly N x fref at vctrl0 and the loop starts with no frequency error
    vreg = simulate(setting, params | {"stop": 20e-12}, "start")["v(vreg)"][0]
    running = params["fc0"] + params["fc1"] * (vreg - fitting.CENTRE_V) + params["fc2"] * (vreg - fitting.CENTRE_V) ** 2
    shift = float(model.ring_frequency(fit, band, vctrl)) - running
    params["fc0"] += shift
    log(f"start: vreg {vreg:.5f} V at vctrl {vctrl:.5f} V, stand-in shifted by {shift / 1e6:+.2f} MHz")

    stop = FIRST_EDGE_S + length / loop.REFERENCE_HZ + 1e-9
    table = simulate(setting, params | {"stop": stop}, "locked", STEPS_S, log)
    return table, params


def figures(table, params, vdd, log):
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise measure.MeasureError(f"the locked run wrote no {', '.join(missing)}")
    time = table["time"]
    offset, errors = static_offset(time, table["v(ref)"], table["v(div)"], vdd / 2)
    reference = measure.edges(time, table["v(ref)"], vdd / 2)
    divided = measure.edges(time, table["v(div)"], vdd / 2)
    track = measure.phase_errors(reference, divided)
    log("phase error per reference cycle, ps: " + " ".join(f"{value * 1e12:.2f}" for value in track))

    ripple_vreg, drift_vreg = fourier(time, table["v(vreg)"], loop.REFERENCE_HZ)
    ripple_vctrl, drift_vctrl = fourier(time, table["v(vctrl)"], loop.REFERENCE_HZ)
    window = time >= time[-1] - CYCLES / loop.REFERENCE_HZ
    vreg = float(np.mean(table["v(vreg)"][window]))
    gain = params["fc1"] + 2 * params["fc2"] * (vreg - fitting.CENTRE_V)
    log(f"last {CYCLES} cycles: vreg {vreg:.5f} V drifting {drift_vreg:+.3f} uV/us, "
        f"vctrl drifting {drift_vctrl:+.3f} uV/us, div minus ref {np.ptp(errors) * 1e12:.3f} ps peak to peak")

    # the window before shows whether the loop had settled
    earlier = time <= time[-1] - CYCLES / loop.REFERENCE_HZ
    before, _ = fourier(time[earlier], table["v(vreg)"][earlier], loop.REFERENCE_HZ)
    before_offset, _ = static_offset(time[earlier], table["v(ref)"][earlier], table["v(div)"][earlier], vdd / 2)
    log(f"{CYCLES} cycles earlier: vreg ripple {before * 1e6:.3f} uV ({20 * np.log10(ripple_vreg / before):+.3f} dB since), "
        f"div minus ref {before_offset * 1e12:.3f} ps")

    return {"ref_spur_dbc": sideband_dbc(gain, ripple_vreg, loop.REFERENCE_HZ), "ripple_vreg_uv": ripple_vreg * 1e6,
            "ripple_vctrl_uv": ripple_vctrl * 1e6, "ring_gain_vreg_ghz_per_v": gain / 1e9,
            "static_phase_offset_ps": offset * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser(description="reference spur on transistors at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cycles", type=int, default=LENGTH_CYCLES, help="reference cycles of the locked run")
    args = parser.parse_args(argv)
    setting = loop.Setting(args.corner, "spur")
    log = loop.notebook(setting, "spur")

    start = cpu_seconds()
    try:
        setting.merge()
        steps, _ = characterise.merge_check(setting, log)
        fit, band, points = ring_fit(setting, log)
        band, vctrl, icode, counts = loop.presets(fit, loop.DIVIDE, band)
        fitted = cpu_seconds()
        log(f"band {band}, counts {counts}, lock vctrl {vctrl:.4f} V, icode {icode}, fit {fitted - start:.1f} CPU-s")
        table, params = locked_run(setting, fit, points, band, vctrl, icode, args.cycles, log)
        ran = cpu_seconds()
        log(f"locked run of {args.cycles} cycles, {ran - fitted:.1f} CPU-s with the start run")
        found = figures(table, params, setting.vdd, log)
    except (spice.SimulationError, measure.MeasureError, fitting.FitError, model.ModelError, loop.LoopError,
            SpurError, OSError, characterise.merge.MergeError) as error:
        # a simulation error carries a line of the ngspice log, which is left in that log
        text = str(error).split(": ")[0] if isinstance(error, spice.SimulationError) else str(error)
        log(f"failed: {type(error).__name__}: {text}")
        return 1

    print(f"check_merge_ppm = {steps['merge'] * 1e6:.2f}")
    print(f"ref_spur_dbc = {found['ref_spur_dbc']:.3f}")
    print(f"ripple_vreg_uv = {found['ripple_vreg_uv']:.4f}")
    print(f"ripple_vctrl_uv = {found['ripple_vctrl_uv']:.4f}")
    print(f"ring_gain_vreg_ghz_per_v = {found['ring_gain_vreg_ghz_per_v']:.4f}")
    print(f"band = {band}")
    print(f"icode = {icode}")
    print(f"vctrl_lock_v = {vctrl:.5f}")
    print(f"static_phase_offset_ps = {found['static_phase_offset_ps']:.4f}")
    print(f"cpu_s_fit = {fitted - start:.1f}")
    print(f"cpu_s_locked = {ran - fitted:.1f}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
