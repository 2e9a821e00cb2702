"""Noise sources and supply sensitivities of the loop's blocks at one corner, for the jitter estimates.

Every figure here is an estimate built from simulated sensitivities and .noise of the schematic. ngspice devices are
silent in transient, so no transient run here gives random jitter by itself.
"""

import argparse
import json
import math
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

from . import characterise, measure, model, spice

ROOT = spice.ROOT
CELLS = ["bias", "pfd", "chargepump", "loopfilter", "regulator", "ring", "qbuffer", "divider"]
BOLTZMANN = 1.380649e-23
LOAD_F = 10e-15
CENTRE_V = 0.37
OFFSETS_HZ = np.logspace(4, math.log10(125e6), 43)
TAPS = ("p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4")

# ring path transient
# 2.5 ps keeps the edge-time scatter between kicks near 10 fs, against steps of 15 fs to 1 ps from 2 fC kicks
STEP_S = 2.5e-12
SETTLE_S = 3e-9
KICKS = 40
# three periods between kicks leave about two clean edges after the one left out for recovery. at two, a ring
# a little slower than its fit left no clean edge in some stretches (ss at doubled wire load)
KICK_SPACING = 3
KICK_C = 2e-15
KICK_RISE_S = 1e-12
KICK_FLAT_S = 2e-12
DOUBLED = 8
PHASE_POINTS = 24
# a doubled kick must give the single kicks' sensitivity per coulomb at its phase within this fraction, judged where
# that single step is at least half the rms single step, and at least MIN_JUDGED pairs must be judged
LINEARITY_TOLERANCE = 0.15
MIN_JUDGED = 2

# supply ripple
RIPPLE_VPP = 0.010
RIPPLE_HZ = 10e6
# the ripple pair runs at 4 ps and again at 2.5 ps if the solver stops. Both signs always share one step, so that
# the step's own frequency error cancels in their difference
RIPPLE_STEPS_S = (4e-12, 2.5e-12)
SUPPLY_STEP_V = 0.005


class NoiseError(ValueError):
    pass


class Setting:
    """signoff's header and netlist when run under signoff, the project's own otherwise, with runs under build/noise."""

    def __init__(self, corner):
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = f'.include "{os.environ["SIGNOFF_NETLIST"]}"'
            self.folder = Path(os.environ["SIGNOFF_DIR"]) / "noise"
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", corner)
        else:
            self.header = spice.header(corner)
            self.cells = "\n".join(f'.include "{ROOT / "cells" / name}.spice"' for name in CELLS)
            self.folder = ROOT / "build" / "noise" / corner
            self.vdd = spice.corners()[corner]["vdd"]
            self.corner = corner
        self.wscale = spice.wire_scale()
        self.folder.mkdir(parents=True, exist_ok=True)


def runs(setting):
    """Run folder: the setting's own for a Setting of this module, a noise folder inside it for another bench's."""
    return setting.folder if isinstance(setting, Setting) else setting.folder / "noise"


def wire_param(setting):
    """The deck's wire scale, which the ring, regulator and qbuffer instances take."""
    return f".param wscale={setting.wscale:.8g}"


def simulate(setting, text, name):
    return spice.run(text, runs(setting) / name, name, setting.header)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# fitted curves

def ring_frequency(fit, band, vctrl):
    c0, c1, c2 = fit["ring"][str(band)]
    return c0 + c1 * (vctrl - CENTRE_V) + c2 * (vctrl - CENTRE_V) ** 2


def ring_gain(fit, band, vctrl):
    """d f / d vctrl of the fitted band curve, Hz/V."""
    _, c1, c2 = fit["ring"][str(band)]
    return c1 + 2 * c2 * (vctrl - CENTRE_V)


def ring_current(fit, vctrl):
    a0, a1 = fit["ring_current"]
    return a0 + a1 * (vctrl - CENTRE_V)


def lock_code(fit, band, vctrl):
    """Pump code that calibration gives for the fitted ring slope at vctrl, for 12 x 250 MHz."""
    slope = ring_gain(fit, band, vctrl) / (12 * fit["fref"])
    current = model.GAIN_TARGET / slope
    return int(np.clip(round(current / model.UNIT_A - model.CODE_OFFSET), 0, model.CODES - 1))


def reset_duty(fit):
    return fit["pfd"]["reset_s"] * fit["fref"]


def r1_noise(fit):
    """Thermal noise of the filter's R1, V^2/Hz, one-sided."""
    return 4 * BOLTZMANN * (fit["temp"] + 273.15) * fit["filter"]["r1"]


# ngspice ascii rawfiles

def read_raw(path):
    """{name: values} of every vector in an ascii rawfile of one plot; complex vectors come back complex."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from None
    fields, row = {}, 0
    while row < len(lines) and not lines[row].startswith("Variables:"):
        if ":" in lines[row]:
            key, value = lines[row].split(":", 1)
            fields[key.strip().lower()] = value.strip()
        row += 1
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count in the header") from None
    complex_values = "complex" in fields.get("flags", "").lower()
    names = []
    for line in lines[row + 1:row + 1 + count]:
        parts = line.split()
        if len(parts) < 2 or parts[0] != str(len(names)):
            raise NoiseError(f"{path}: variable line '{line.strip()}' out of order")
        names.append(parts[1].lower())
    row += 1 + count
    if row >= len(lines) or not lines[row].startswith("Values:"):
        raise NoiseError(f"{path}: no values section after {count} variables")
    numbers = " ".join(lines[row + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise NoiseError(f"{path}: {len(numbers)} numbers where {points} points of {count} variables need {points * (count + 1)}")
    table = np.array(numbers, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(index) for index in range(points)]:
        raise NoiseError(f"{path}: point indices out of order")

    def number(text):
        if complex_values:
            real, _, imaginary = text.partition(",")
            return complex(float(real), float(imaginary or 0))
        return float(text)

    try:
        data = np.array([[number(text) for text in line] for line in table[:, 1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: values that are not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def device_noise(vectors):
    """{device: output noise PSD} from the per-device densities of a noise spectrum plot, squared to units^2/Hz."""
    found = {}
    for name, values in vectors.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if "_" in device.rsplit(".", 1)[-1]:
            continue
        found[device] = np.abs(values) ** 2
    if not found:
        raise NoiseError("no per-device noise in the spectrum")
    return found


def spectrum(vectors):
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError("a noise spectrum needs frequency and onoise_spectrum")
    return np.real(vectors["frequency"]), np.abs(vectors["onoise_spectrum"]) ** 2


def at_offsets(frequency, psd, offsets=OFFSETS_HZ):
    """A PSD on the offset grid by log-log interpolation; the grid must lie inside the simulated span."""
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    if frequency[0] > offsets[0] * 1.0001 or frequency[-1] < offsets[-1] * 0.9999:
        raise NoiseError(f"spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, short of the offsets")
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(psd, 1e-300))))


# impulse sensitivity

def phase_steps(edges, kicks, settle):
    """Time step of the edges at each kick, from one least-squares line with a common period and an own intercept
    between kicks. Edges within settle after a kick are left out while the ring's amplitude recovers. A later edge
    is positive. A drift of the period is read as steps, so the noise run takes its steps from twin_steps and keeps
    this fit's figures beside them for comparison."""
    edges, kicks = np.asarray(edges, float), np.sort(np.asarray(kicks, float))
    if edges.size < 4 or kicks.size < 1:
        raise NoiseError("phase steps need edges and kicks")
    segment = np.searchsorted(kicks, edges)
    keep = np.ones(edges.size, bool)
    for kick in kicks:
        keep &= ~((edges > kick - 0.02 * settle) & (edges < kick + settle))
    counts = np.bincount(segment[keep], minlength=kicks.size + 1)
    if np.any(counts < 1):
        raise NoiseError(f"every stretch between kicks needs a clean edge, counts {counts.tolist()}")
    period = np.median(np.diff(edges[:counts[0]]))
    index = np.round((edges - edges[0]) / period)
    columns = np.zeros((keep.sum(), kicks.size + 2))
    columns[:, 0] = index[keep]
    columns[np.arange(keep.sum()), 1 + segment[keep]] = 1
    solution, *_ = np.linalg.lstsq(columns, edges[keep], rcond=None)
    scatter = float(np.std(edges[keep] - columns @ solution))
    return np.diff(solution[1:]), float(solution[0]), scatter


def settled(edges, kicks, settle):
    """Which edges lie outside the recovery window after every kick (from 2% of settle before the kick to settle
    after it), and the stretch between kicks that each edge falls in."""
    keep = np.ones(edges.size, bool)
    for kick in kicks:
        keep &= ~((edges > kick - 0.02 * settle) & (edges < kick + settle))
    return keep, np.searchsorted(kicks, edges)


def matched(edges, twin):
    """The kicked and twin edge trains cut to a common count, edge k of one against edge k of the other. The kicks
    move the last edge by a few ps at most, so the counts may differ by one at the stop time and by no more, and
    every matched pair must lie within a quarter period."""
    edges, twin = np.asarray(edges, float), np.asarray(twin, float)
    if edges.ndim != 1 or twin.ndim != 1 or twin.size < 4:
        raise NoiseError("the twin run gave no edge train to match")
    if abs(edges.size - twin.size) > 1:
        raise NoiseError(f"{edges.size} kicked edges against {twin.size} twin edges cannot be matched by index")
    count = min(edges.size, twin.size)
    edges, twin = edges[:count], twin[:count]
    if np.any(np.diff(twin) <= 0) or np.any(np.diff(edges) <= 0):
        raise NoiseError("an edge train that does not rise in time")
    period = float(np.median(np.diff(twin)))
    worst = float(np.max(np.abs(edges - twin)))
    if worst > period / 4:
        raise NoiseError(f"a kicked edge lies {worst * 1e12:.3g} ps from its twin, more than a quarter of the "
                         f"{period * 1e12:.4g} ps period, so the trains do not match by index")
    return edges, twin


def twin_steps(edges, twin, kicks, settle):
    """Time step of the edges at each kick against a twin run of the same deck without the kick source. Rising edges
    are matched by index, d_k = edge_k - twin_k, and a kick's step is the change of the mean of d from the stretch
    before it to the stretch after it, with the edges within settle after each kick left out as in phase_steps. A
    drift common to both runs, such as the slow settling of bias and regulator, cancels in d. Returns the steps, the
    twin's mean period over the matched edges and the scatter, the rms of d about the mean of its stretch."""
    if twin is None:
        raise NoiseError("the steps need the twin run's edges")
    edges, twin = matched(edges, twin)
    kicks = np.sort(np.asarray(kicks, float))
    if kicks.size < 1:
        raise NoiseError("phase steps need kicks")
    keep, segment = settled(edges, kicks, settle)
    counts = np.bincount(segment[keep], minlength=kicks.size + 1)
    if np.any(counts < 1):
        raise NoiseError(f"every stretch between kicks needs a clean edge, counts {counts.tolist()}")
    difference = edges - twin
    means = np.bincount(segment[keep], weights=difference[keep], minlength=kicks.size + 1) / counts
    residual = difference[keep] - means[segment[keep]]
    period = float((twin[-1] - twin[0]) / (twin.size - 1))
    return np.diff(means), period, float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(edges, kicks, period):
    """Phase of each kick centre after the last rising edge of the kicked node before it, radians."""
    edges = np.asarray(edges, float)
    before = np.searchsorted(edges, kicks) - 1
    if np.any(before < 0):
        raise NoiseError("a kick comes before the first edge")
    return 2 * np.pi * np.mod((kicks - edges[before]) / period, 1.0)


def isf(phases, steps, charge, period):
    """Impulse sensitivity per coulomb (Gamma / q_max) from edge steps: a kick that delays the edges retards the phase."""
    return -2 * np.pi * np.asarray(steps, float) / period / charge


def periodic(phases, values, grid):
    """Values on grid by linear interpolation around the cycle."""
    order = np.argsort(phases)
    phases, values = np.asarray(phases, float)[order], np.asarray(values, float)[order]
    if np.unique(phases).size < 3:
        raise NoiseError("an impulse sensitivity needs three distinct phases or more")
    return np.interp(grid, phases, values, period=2 * np.pi)


def linearity(gamma, pairs):
    """Sensitivity from a doubled kick over that from the single kick just before it at the same phase, for the pair
    whose single kick is the strongest, so that 1 means linear."""
    gamma = np.asarray(gamma, float)
    if not pairs:
        raise NoiseError("linearity needs a pair of single and doubled kicks")
    single, doubled = max(pairs, key=lambda pair: abs(gamma[pair[0]]))
    return float(gamma[doubled] / gamma[single])


def linearity_figures(steps, charges, pairs, scatter, phases):
    """Figures of the linearity check. Each doubled kick is compared with the single kicks' sensitivity per coulomb
    interpolated round the cycle at the doubled kick's own phase, because the ring's period differs from the
    predicted one by up to a few percent, so a doubled kick can land several ps from its single on a steep part of
    the sensitivity. A pair is judged when that interpolated single step is at least half the rms step of the single
    kicks, and its ratio is the doubled kick's sensitivity per coulomb over the interpolated one. The threshold is a
    tenth of the smallest interpolated single step among the judged pairs. The failures list each condition that is
    not met: fewer than MIN_JUDGED judged pairs, a ratio off 1 by more than LINEARITY_TOLERANCE, a scatter above the
    threshold."""
    steps, charges, phases = np.asarray(steps, float), np.asarray(charges, float), np.asarray(phases, float)
    if steps.size != charges.size or steps.size != phases.size or not pairs:
        raise NoiseError("the linearity check needs a step, a charge and a phase for each kick and a "
                         "single-doubled pair")
    doubled = {second for _, second in pairs}
    single = np.array([index not in doubled for index in range(steps.size)])
    if (not np.all(np.isfinite(steps)) or not np.all(charges > 0) or not math.isfinite(scatter) or single.sum() < 3
            or max(max(pair) for pair in pairs) >= steps.size):
        raise NoiseError("the linearity check needs finite steps, positive charges, a finite scatter and single kicks")
    rms = float(np.sqrt(np.mean(steps[single] ** 2)))
    per_coulomb = steps / charges
    reference = periodic(phases[single], per_coulomb[single], phases[[second for _, second in pairs]])
    expected = reference * np.median(charges[single])
    judged = [(pair, float(value), float(step)) for pair, value, step in zip(pairs, reference, expected)
              if abs(step) >= 0.5 * rms and abs(step) > 0]
    ratios = [float(per_coulomb[second] / value) for (_, second), value, _ in judged]
    threshold = 0.1 * min(abs(step) for _, _, step in judged) if judged else math.nan
    failures = []
    if len(judged) < MIN_JUDGED:
        failures.append(f"{len(judged)} of {len(pairs)} doubled kicks land where the single steps reach half their "
                        f"{rms * 1e15:.4g} fs rms, {MIN_JUDGED} are needed")
    for ((_, second), _, _), ratio in zip(judged, ratios):
        if not abs(ratio - 1) <= LINEARITY_TOLERANCE:
            failures.append(f"the doubled kick {second} gives {ratio:.3f} times the sensitivity of the single kicks "
                            f"at its phase, beyond {LINEARITY_TOLERANCE:.0%}")
    if judged and not scatter <= threshold:
        failures.append(f"edge scatter {scatter * 1e15:.4g} fs above {threshold * 1e15:.4g} fs, a tenth of the "
                        f"smallest judged single step")
    return {"pairs": [list(pair) for pair, _, _ in judged], "ratios": ratios,
            "single_steps_s": [step for _, _, step in judged], "single_rms_s": rms,
            "scatter_s": float(scatter), "threshold_s": threshold, "failures": failures}


def check_linearity(figures):
    """Raise NoiseError with every failed condition and the figures, when linearity_figures found any."""
    if figures["failures"]:
        ratios = ", ".join(f"{ratio:.3f}" for ratio in figures["ratios"]) or "none"
        raise NoiseError("impulse sensitivity check failed: " + "; ".join(figures["failures"])
                         + f" (judged ratios {ratios}, scatter {figures['scatter_s'] * 1e15:.4g} fs, "
                         f"threshold {figures['threshold_s'] * 1e15:.4g} fs)")
    return figures


def isf_figures(edges, twin, kicks, charges, pairs, start):
    """Steps, impulse sensitivity and linearity figures of one kicked run, from its rising p1 edges and those of its
    twin, both from t = 0. Edges before start are left out of both by index. "twin" holds the steps against the twin
    run, which the noise run takes; "period_fit" holds the common-period fit of the kicked edges alone (phase_steps),
    kept for comparison. Each holds steps, period, scatter, phases, the sensitivity per kick and on the phase grid,
    and the linearity figures."""
    edges, twin = matched(edges, twin)
    kicks, charges = np.asarray(kicks, float), np.asarray(charges, float)
    if kicks.size != charges.size or kicks.size < 1:
        raise NoiseError("one charge a kick is needed")
    first = int(np.searchsorted(twin, start))
    settle = float(np.median(np.diff(twin[first:np.searchsorted(twin, kicks[0])])))
    if not math.isfinite(settle):
        raise NoiseError("fewer than two twin edges between the start and the first kick")
    doubled = {second for _, second in pairs}
    single = np.array([index not in doubled for index in range(kicks.size)])
    grid = 2 * np.pi * np.arange(PHASE_POINTS) / PHASE_POINTS
    found = {}
    for method, (steps, period, scatter) in (("twin", twin_steps(edges[first:], twin[first:], kicks, settle)),
                                             ("period_fit", phase_steps(edges[first:], kicks, settle))):
        phases = kick_phases(edges, kicks, period)
        gamma = isf(phases, steps, charges, period)
        found[method] = {"steps": steps, "period": period, "scatter": scatter, "phases": phases, "gamma": gamma,
                         "grid": periodic(phases[single], gamma[single], grid),
                         "linearity": linearity_figures(steps, charges, pairs, scatter, phases)}
    return found


def phase_noise(gamma, white, flicker, offsets):
    """L(f) in dBc/Hz of one node's noise on one oscillator, after Hajimiri and Lee.

    gamma: impulse sensitivity per coulomb at evenly spaced phases (rad/C). white: {source: A^2/Hz at each phase}.
    flicker: {source: array (phases, offsets) of the excess low-frequency A^2/Hz}. White noise is weighted by the
    cycle mean of gamma squared, flicker by the square of the cycle mean of gamma times its noise amplitude.
    """
    gamma = np.asarray(gamma, float)
    offsets = np.asarray(offsets, float)
    white_term = sum(np.mean(gamma ** 2 * np.asarray(level, float)) for level in white.values())
    flicker_term = np.zeros(offsets.size)
    for level in flicker.values():
        level = np.asarray(level, float)
        if level.shape != (gamma.size, offsets.size):
            raise NoiseError(f"flicker table of shape {level.shape}, {(gamma.size, offsets.size)} needed")
        flicker_term += np.mean(gamma[:, None] * np.sqrt(np.maximum(level, 0)), axis=0) ** 2
    return 10 * np.log10((white_term + flicker_term) / (2 * (2 * np.pi * offsets) ** 2))


def add_dbc(*levels):
    return 10 * np.log10(sum(10 ** (np.asarray(level, float) / 10) for level in levels))


# ring path decks

def levels(setting, band):
    bits = {f"band{bit}": band >> bit & 1 for bit in range(3)} | {"en": 1, "pre": 1, "vsel0": 0, "vsel1": 0}
    return [f"V{name} {name} 0 {setting.vdd * level}" for name, level in bits.items()]


def ring_path(setting, band, vctrl, supply=None):
    """Bias, filter preset to vctrl, regulator, ring and buffers with their loads. The preset switches hold vctrl, as
    they do before the loop is released."""
    lines = [setting.cells, wire_param(setting), ".option method=trap", supply or "Vdd vdd 0 {vdd}"]
    lines += levels(setting, band)
    lines += [f"Vhold hold 0 {vctrl:.6f}",
              "xbias vdd 0 en vsel0 vsel1 ibp ibn ibpump vpre bias", "xfilter vctrl hold pre 0 loopfilter",
              "xregulator vdd 0 en vctrl vreg ibn regulator wscale={wscale}", "Vring vreg ring 0",
              "xring ring 0 band0 band1 band2 p1 n1 p2 n2 p3 n3 p4 n4 ring wscale={wscale}",
              "xbuffer vdd 0 vreg p1 n1 p2 n2 p3 n3 p4 n4 i ib q qb divclk qbuffer wscale={wscale}", "Cvpre vpre 0 1p"]
    lines += [f"Cload{name} {name} 0 {LOAD_F:g}" for name in ("i", "ib", "q", "qb")]
    lines += [f"Cwire{net} {net} 0 0.15f" for net in ("ibp", "ibn", "ibpump", "vctrl", "vreg") + TAPS]
    lines += ["Cdivclk divclk 0 1f"]
    # a running snapshot on the taps makes the operating point unique and starts the ring at once
    high = {"p1": 1, "n2": 1, "n3": 1, "n4": 1}
    lines.append(".ic " + " ".join(f"v({tap})={0.3 * high.get(tap, 0)}" for tap in TAPS) + " v(divclk)=0")
    return lines


def kick_source(kicks, charges):
    amplitude = np.asarray(charges) / (KICK_RISE_S + KICK_FLAT_S)
    points = ["0 0"]
    for centre, level in zip(kicks, amplitude):
        start = centre - KICK_FLAT_S / 2 - KICK_RISE_S
        points += [f"{start:.6e} 0", f"{start + KICK_RISE_S:.6e} {level:.6e}",
                   f"{start + KICK_RISE_S + KICK_FLAT_S:.6e} {level:.6e}", f"{start + 2 * KICK_RISE_S + KICK_FLAT_S:.6e} 0"]
    return "Ikick 0 p1 pwl(" + " ".join(points) + ")"


def isf_schedule(period):
    """Kick centres, charges and (single, doubled) index pairs. Single kicks step through one cycle, and at DOUBLED of
    them a kick of twice the charge follows KICK_SPACING periods later at about the same phase, to show that the ring
    stays linear."""
    times, charges, pairs = [], [], []
    moment = SETTLE_S
    stride = KICKS // DOUBLED
    for index in range(KICKS):
        times.append(moment)
        charges.append(KICK_C)
        if index % stride == 0:
            moment += KICK_SPACING * period
            pairs.append((len(times) - 1, len(times)))
            times.append(moment)
            charges.append(2 * KICK_C)
        moment += (KICK_SPACING + 1 / KICKS) * period
    return np.array(times), np.array(charges), pairs


def isf_decks(setting, fit, band, vctrl):
    """The kicked deck and its twin, the same deck without the kick source (same stop time, step and probes), with
    the kick centres, charges and (single, doubled) pairs."""
    period = 1 / ring_frequency(fit, band, vctrl)
    kicks, charges, pairs = isf_schedule(period)
    stop = kicks[-1] + KICK_SPACING * period
    probes = "v(p1) v(n1) v(p4) v(n4) v(vreg) v(vctrl) i(vring)"
    control = [f".tran 1p {stop:.6e} 0 {STEP_S:g}", ".control", "set num_threads=1", "set wr_singlescale",
               "set wr_vecnames", "run", f"wrdata waves.txt {probes}", "rusage time", ".endc"]
    kicked = "\n".join(ring_path(setting, band, vctrl) + [kick_source(kicks, charges)] + control)
    twin = "\n".join(ring_path(setting, band, vctrl) + control)
    if getattr(setting, "bias", None) is not None:
        # a bench that holds the bias deck's levels runs the pair with them as sources, as its ring points do
        kicked, twin = (characterise.with_sources(text, setting.bias, "mid") for text in (kicked, twin))
    return kicked, twin, kicks, charges, pairs


def timed_run(setting, text, name):
    """One ngspice run in a worker process of its own, so that the CPU of its one child is that run's alone."""
    start = cpu_seconds()
    simulate(setting, text, name)
    return measure.read_table(runs(setting) / name / "waves.txt"), cpu_seconds() - start


def isf_run(setting, fit, band, vctrl):
    """The kicked run and its twin, two ngspice processes of one thread each at once. Returns both tables, the kick
    centres, charges and pairs, and the CPU seconds of each run."""
    kicked, twin, kicks, charges, pairs = isf_decks(setting, fit, band, vctrl)
    with ProcessPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(timed_run, setting, text, name) for text, name in ((kicked, "isf"), (twin, "isf_twin"))]
        (table, kicked_cpu), (twin_table, twin_cpu) = (job.result() for job in jobs)
    return table, twin_table, kicks, charges, pairs, {"kicked": kicked_cpu, "twin": twin_cpu}


def noise_control(output, source, alterations, start=1e3, stop=10e9, per_decade=10):
    """Control lines that run .noise once for each list of alter lines and write each spectrum to noiseN.raw.
    KLU breaks .noise, so the default solver is kept."""
    lines = [".control", "set num_threads=1", "set filetype=ascii"]
    for index, alters in enumerate(alterations):
        lines += list(alters)
        lines += [f"noise {output} {source} dec {per_decade} {start:g} {stop:g} 1", "setplot previous",
                  f"write noise{index}.raw", "setplot previous"]
    return lines + ["rusage time", ".endc"]


def cycle_samples(table, first_kick, points=PHASE_POINTS):
    """Node voltages at evenly spaced phases of the last whole cycle before the first kick, phase 0 at the rising
    crossing of p1 through half of vreg."""
    time = table["time"]
    vreg = float(np.mean(table["v(vreg)"][time < first_kick]))
    rising = measure.edges(time, table["v(p1)"], vreg / 2)
    rising = rising[rising < first_kick - 0.02e-9]
    if rising.size < 3:
        raise NoiseError("fewer than three p1 edges before the first kick")
    start, stop = rising[-2], rising[-1]
    moments = start + (stop - start) * np.arange(points) / points
    samples = [{node: float(np.interp(moment, time, table[f"v({node})"])) for node in ("p1", "n1", "p4", "n4", "vreg")}
               for moment in moments]
    return samples, stop - start


def ring_noise_deck(setting, band, samples):
    """One tap, p1, with every device that drives it, its terminals held at the ring's voltages at each phase.
    Hsense turns the tap current into the output voltage, so onoise is in A/sqrt(Hz)."""
    on = {bit: band >> bit & 1 for bit in range(3)}
    ports = " ".join(f"on{bit} onb{bit}" for bit in range(3))
    lines = [setting.cells, wire_param(setting), "Vreg vreg 0 0.4", "Via ia 0 0", "Vib ib 0 0", "Vob ob 0 0",
             "Vtap tap 0 0 ac 1", "Vsense oa tap 0", "Hsense sense 0 Vsense 1",
             "xstagea ia ib oa ob vreg 0 ring_stage", "xstageb ia ib oa ob vreg 0 ring_stage",
             f"xband oa {ports} vreg 0 ring_band"]
    for bit in range(3):
        lines += [f"Bon{bit} on{bit} 0 v={on[bit]}*v(vreg)", f"Bonb{bit} onb{bit} 0 v={1 - on[bit]}*v(vreg)"]
    alterations = [[f"alter vreg dc={sample['vreg']:.6f}", f"alter via dc={sample['n4']:.6f}",
                    f"alter vib dc={sample['p4']:.6f}", f"alter vob dc={sample['n1']:.6f}",
                    f"alter vtap dc={sample['p1']:.6f}"] for sample in samples]
    return "\n".join(lines + noise_control("v(sense)", "vtap", alterations))


def split_phase(table, offsets, points=PHASE_POINTS):
    """{device: (white level at each phase, excess low-frequency PSD at each phase and offset)} from the per-phase
    spectra of ring_noise_deck. The white level is read at 3 GHz, where the first harmonic takes it up."""
    white, flicker = {}, {}
    for phase, (frequency, devices) in enumerate(table):
        for device, psd in devices.items():
            level = float(np.exp(np.interp(np.log(3e9), np.log(frequency), np.log(np.maximum(psd, 1e-300)))))
            white.setdefault(device, np.zeros(points))[phase] = level
            low = at_offsets(frequency, psd, offsets)
            flicker.setdefault(device, np.zeros((points, offsets.size)))[phase] = np.maximum(low - level, 0)
    return white, flicker


def ring_noise(setting, band, samples, gamma):
    simulate(setting, ring_noise_deck(setting, band, samples), "ring_noise")
    table = []
    for index in range(len(samples)):
        vectors = read_raw(runs(setting) / "ring_noise" / f"noise{index}.raw")
        frequency, _ = spectrum(vectors)
        table.append((frequency, device_noise(vectors)))
    white, flicker = split_phase(table, OFFSETS_HZ, len(samples))
    node = phase_noise(gamma, white, flicker, OFFSETS_HZ)
    # every tap carries the same sensitivity and its own devices, so the eight add in power
    return node + 10 * math.log10(len(TAPS)), white, flicker


def control_bits(icode):
    bits = {f"icode{bit}": icode >> bit & 1 for bit in range(5)} | {"en": 1, "vsel0": 0, "vsel1": 0}
    # logic levels follow vdd, as their drivers do, also in .ac
    return [f"B{name} {name} 0 v={level}*v(vdd)" for name, level in bits.items()]


def pump_deck(setting, icode, vctrl):
    """Bias and pump at the lock code with vctrl held. Copy net has up and dn both on, as during the reset pulse,
    copy up has up alone. Each output current is turned into a voltage by a noiseless H source."""
    lines = [setting.cells, wire_param(setting), "Vdd vdd 0 {vdd} ac 1"]
    lines += control_bits(icode)
    lines += ["Bhigh high 0 v=v(vdd)", "Vlow low 0 0"]
    for copy, down in (("net", 1), ("up", 0)):
        dn, dnb = ("high", "low") if down else ("low", "high")
        lines += [f"xbias{copy} vdd 0 en vsel0 vsel1 ibp{copy} ibn{copy} ibpump{copy} vpre{copy} bias", f"Cvpre{copy} vpre{copy} 0 1p",
                  f"xpump{copy} vdd 0 high low {dn} {dnb} out{copy} icode0 icode1 icode2 icode3 icode4 ibpump{copy} chargepump",
                  f"Vsense{copy} out{copy} hold 0", f"Hsense{copy} sense{copy} 0 Vsense{copy} 1",
                  f"Cibn{copy} ibn{copy} 0 0.15f", f"Cibpump{copy} ibpump{copy} 0 0.15f", f"Cibp{copy} ibp{copy} 0 0.15f"]
    lines += [f"Vhold hold 0 {vctrl:.6f}"]
    lines += noise_control("v(sensenet)", "vdd", [[]], start=1e3, stop=10e9)[:-2]
    lines += [f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}", "let net = mag(i(vsensenet))", "let up = mag(i(vsenseup))",
              'echo "pump_a_per_v = $&net"', 'echo "bias_a_per_v = $&up"',
              "op", "let dcnet = i(vsensenet)", "let dcup = i(vsenseup)",
              'echo "pump_net_a = $&dcnet"', 'echo "pump_up_a = $&dcup"', "rusage time", ".endc"]
    return "\n".join(lines)


def gated(frequency, psd, duty, reference_hz, offsets=OFFSETS_HZ):
    """Cycle-mean PSD of a noise current that reaches the filter only for a duty fraction of each reference cycle.
    The window's mean passes the noise at the offset with weight duty^2, and its harmonics fold the noise near
    multiples of the reference down with total weight duty - duty^2, taken at the level found at the reference."""
    low = at_offsets(frequency, psd, offsets)
    folded = float(np.exp(np.interp(np.log(reference_hz), np.log(frequency), np.log(np.maximum(psd, 1e-300)))))
    return duty ** 2 * low + (duty - duty ** 2) * folded


def pump_noise(setting, fit, icode, vctrl):
    log = simulate(setting, pump_deck(setting, icode, vctrl), "pump")
    vectors = read_raw(runs(setting) / "pump" / "noise0.raw")
    frequency, _ = spectrum(vectors)
    devices = device_noise(vectors)
    bias = sum(psd for device, psd in devices.items() if ".xbias" in device)
    pump = sum(psd for device, psd in devices.items() if ".xbias" not in device)
    duty = reset_duty(fit)
    found = spice.values(log)
    for name in ("pump_a_per_v", "bias_a_per_v", "pump_up_a"):
        if name not in found:
            raise NoiseError(f"the pump run gave no {name}")
    return (gated(frequency, pump, duty, fit["fref"]), gated(frequency, bias, duty, fit["fref"]),
            {name: found[name] for name in ("pump_a_per_v", "bias_a_per_v", "pump_up_a", "pump_net_a")})


def regulator_deck(setting, fit, vctrl, extra=0.0):
    """Bias and regulator with vctrl held and the ring as a noiseless load that follows the fitted supply current,
    plus extra."""
    conductance = fit["ring_current"][1] / fit["regulator"]["gain"]
    current = ring_current(fit, vctrl) + extra
    lines = [setting.cells, wire_param(setting), "Vdd vdd 0 {vdd} ac 1"]
    lines += control_bits(0)
    lines += ["xbias vdd 0 en vsel0 vsel1 ibp ibn ibpump vpre bias", "Cvpre vpre 0 1p", f"Vctrl vctrl 0 {vctrl:.6f}",
              "xregulator vdd 0 en vctrl vreg ibn regulator wscale={wscale}",
              f"Bring vreg 0 i={current:.6e}+{conductance:.6e}*(v(vreg)-{vctrl:.6f})",
              "Cibn ibn 0 0.15f", "Cibpump ibpump 0 0.15f", "Cibp ibp 0 0.15f", "Cvreg vreg 0 0.15f"]
    lines += noise_control("v(vreg)", "vdd", [[]], start=1e3, stop=10e9)[:-2]
    lines += [f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}", "let transfer = mag(v(vreg))", 'echo "vdd_to_vreg = $&transfer"',
              "op", "let level = v(vreg)", 'echo "vreg_v = $&level"', "rusage time", ".endc"]
    return "\n".join(lines)


def regulator_run(setting, fit, vctrl, extra):
    log = simulate(setting, regulator_deck(setting, fit, vctrl, extra), "regulator")
    found = spice.values(log)
    for name in ("vdd_to_vreg", "vreg_v"):
        if name not in found:
            raise NoiseError(f"the regulator run gave no {name}")
    return found


def regulator_noise(setting, fit, vctrl, vreg):
    """vreg noise and the vdd-to-vreg transfer at 10 MHz, with the load set so that vreg sits where the oscillating
    ring holds it. The ring's edge currents pull the mean vreg below the level that its mean current alone would
    give, and the rejection depends steeply on that level, so the static load is given extra current to match."""
    trial = 1e-3
    first = regulator_run(setting, fit, vctrl, 0.0)
    second = regulator_run(setting, fit, vctrl, trial)
    slope = (second["vreg_v"] - first["vreg_v"]) / trial
    if slope >= 0:
        raise NoiseError("vreg does not fall as the regulator load rises")
    extra = (vreg - first["vreg_v"]) / slope
    found = regulator_run(setting, fit, vctrl, extra)
    if abs(found["vreg_v"] - vreg) > 2e-3:
        raise NoiseError(f"the regulator load reaches vreg {found['vreg_v']:.4f} V, not {vreg:.4f} V")
    frequency, psd = spectrum(read_raw(runs(setting) / "regulator" / "noise0.raw"))
    return at_offsets(frequency, psd), found | {"extra_load_a": extra}


# supply sensitivity of the delays

def supply_runs(setting, stop, probes, step=f"{STEP_S:g}"):
    """Control lines that run the transient at vdd - 5 mV and vdd + 5 mV on the supply under test, vdut."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name, sign in (("low", -1), ("high", 1)):
        lines += [f"alter vdut dc={setting.vdd + sign * SUPPLY_STEP_V:.6f}", f"tran 1p {stop:.6e} 0 {step}",
                  f"wrdata {name}.txt {probes}"]
    return lines + ["rusage time", ".endc"]


def tap_waveform(time, signal, period, start, cycles, points=48):
    """PWL text of one measured cycle of a tap, repeated, for a shift later by a fraction of a cycle."""
    level = np.interp(start + period * np.arange(points) / points, time, signal)

    def pwl(shift):
        pairs = [f"{(cycle + shift + index / points) * period:.6e} {level[index]:.6f}"
                 for cycle in range(cycles) for index in range(points)]
        return "pwl(" + " ".join(pairs) + ")"

    return pwl


def qbuffer_deck(setting, waveform, vreg, cycles):
    """The buffers fed with the ring's own tap waveform; only their supply moves."""
    lines = [setting.cells, wire_param(setting), f"Vdut vdd 0 {setting.vdd}", f"Vreg vreg 0 {vreg:.6f}"]
    for pair in range(4):
        lines += [f"Vp{pair + 1} p{pair + 1} 0 {waveform(pair / 4)}", f"Vn{pair + 1} n{pair + 1} 0 {waveform(pair / 4 + 0.5)}"]
    lines += ["xbuffer vdd 0 vreg p1 n1 p2 n2 p3 n3 p4 n4 i ib q qb divclk qbuffer wscale={wscale}", "Cdivclk divclk 0 1f"]
    lines += [f"Cload{name} {name} 0 {LOAD_F:g}" for name in ("i", "ib", "q", "qb")]
    return lines


def edge_delays(time, start_signal, start_level, end_signal, end_level, after):
    """Mean delay from each rising start crossing to the next end crossing of either sense, past after."""
    starts = measure.edges(time, start_signal, start_level)
    ends = np.sort(np.concatenate([measure.edges(time, end_signal, end_level),
                                   measure.edges(time, end_signal, end_level, rising=False)]))
    starts = starts[(starts > after) & (starts < ends[-1])] if ends.size else starts[:0]
    if starts.size < 2:
        raise NoiseError("fewer than two start edges with an end edge after them")
    following = ends[np.searchsorted(ends, starts)]
    return float(np.mean(following - starts))


def sensitivity(low, high):
    return (high - low) / (2 * SUPPLY_STEP_V)


def qbuffer_supply(setting, table, period, vreg):
    time = table["time"]
    rising = measure.edges(time, table["v(p1)"], vreg / 2)
    start = rising[rising < time[-1] - period][-1]
    cycles = 20
    waveform = tap_waveform(time, table["v(p1)"], period, start, cycles)
    stop = cycles * period
    lines = qbuffer_deck(setting, waveform, vreg, cycles) + supply_runs(setting, stop, "v(p1) v(i)")
    simulate(setting, "\n".join(lines), "qbuffer_supply")
    delays = {}
    for name in ("low", "high"):
        run = measure.read_table(runs(setting) / "qbuffer_supply" / f"{name}.txt")
        level = setting.vdd + (SUPPLY_STEP_V if name == "high" else -SUPPLY_STEP_V)
        delays[name] = edge_delays(run["time"], run["v(p1)"], vreg / 2, run["v(i)"], level / 2, stop / 2)
    return sensitivity(delays["low"], delays["high"]), delays


def divider_supply(setting):
    """The divider at N = 12 on its own supply, clocked at 3 GHz through a source resistance and two inverters."""
    period = 1 / 3e9
    stop = 30 * period
    lines = [setting.cells, wire_param(setting), f"Vdut vdd 0 {setting.vdd}", f"Vfixed fixed 0 {setting.vdd}",
             f"Vclock source 0 pulse(0 {setting.vdd} 0 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
             "Rclock source entry 1k", "xclock1 entry middle fixed 0 divider_inv", "xclock2 middle clk fixed 0 divider_inv",
             f"Vreset reset 0 pwl(0 0 1n 0 1.02n {setting.vdd})", "Rreset reset rstb 1k",
             "Vnsel0 nsel0 0 {vdd}", "Vnsel1 nsel1 0 0", "xdivider vdd 0 clk nsel0 nsel1 rstb div divider",
             "Cdiv div 0 1f", "Centry entry 0 0.15f", "Cmiddle middle 0 0.15f", "Cclk clk 0 0.15f"]
    lines += supply_runs(setting, stop, "v(clk) v(div)")
    simulate(setting, "\n".join(lines), "divider_supply")
    delays = {}
    for name in ("low", "high"):
        run = measure.read_table(runs(setting) / "divider_supply" / f"{name}.txt")
        level = setting.vdd + (SUPPLY_STEP_V if name == "high" else -SUPPLY_STEP_V)
        clock = measure.edges(run["time"], run["v(clk)"], setting.vdd / 2)
        divided = measure.edges(run["time"], run["v(div)"], level / 2)
        divided = divided[divided > 2e-9]
        if divided.size < 2:
            raise NoiseError("the divider gave fewer than two edges")
        before = clock[np.searchsorted(clock, divided) - 1]
        delays[name] = float(np.mean(divided - before))
    return sensitivity(delays["low"], delays["high"]), delays


def pfd_supply(setting, fit):
    """The PFD on its own supply with ref and div edges together, as at lock: ref to up minus div to dn."""
    period = 1 / fit["fref"]
    # the second pair of edges, after the reset that the first leaves, is the one measured
    stop = period + 2e-9
    driver = f'.include "{ROOT / "build" / "leaf" / "bench" / "bench_buffer.spice"}"'
    lines = [setting.cells, driver, wire_param(setting), f"Vdut vdd 0 {setting.vdd}", f"Vfixed fixed 0 {setting.vdd}",
             "Ven en 0 {vdd}"]
    for name in ("ref", "div"):
        lines += [f"V{name}source {name}source 0 pulse(0 {setting.vdd} 1n 20p 20p {period / 2:.6e} {period:.6e})",
                  f"R{name} {name}source {name}in 1k", f"x{name}driver {name}in {name} fixed 0 bench_buffer",
                  f"C{name}in {name}in 0 1f"]
    lines += ["xpfd vdd 0 ref div en up upb dn dnb wide pfd", "Cup up 0 2f", "Cdn dn 0 2f", "Cupb upb 0 2f",
              "Cdnb dnb 0 2f", "Cwide wide 0 1f"]
    # the net offset moves by tens of fs, so this run keeps a 1 ps step
    lines += supply_runs(setting, stop, "v(ref) v(div) v(up) v(dn)", "1p")
    simulate(setting, "\n".join(lines), "pfd_supply")
    offsets = {}
    for name in ("low", "high"):
        run = measure.read_table(runs(setting) / "pfd_supply" / f"{name}.txt")
        level = setting.vdd + (SUPPLY_STEP_V if name == "high" else -SUPPLY_STEP_V)
        time = run["time"]
        reference = measure.edges(time, run["v(ref)"], setting.vdd / 2)
        divided = measure.edges(time, run["v(div)"], setting.vdd / 2)
        up = measure.edges(time, run["v(up)"], level / 2)
        down = measure.edges(time, run["v(dn)"], level / 2)
        if min(reference.size, divided.size, up.size, down.size) < 2:
            raise NoiseError("the PFD run gave fewer than two edges on ref, div, up or dn")
        lead = up[np.searchsorted(up, reference[1])] - reference[1]
        lag = down[np.searchsorted(down, divided[1])] - divided[1]
        offsets[name] = float(lead - lag)
    return sensitivity(offsets["low"], offsets["high"]), offsets


# timing noise of logic stages

STAGES = {
    # divider from divclk to div (two clock inverters, the retiming flop taken as two, two output inverters) and the
    # PFD from ref to up (flop taken as two, driver as two), all of two-fin gates into two-fin gates
    "divider_pfd": [(2, 2, 0.15e-15)] * 10,
    # restore, shape and drive of one quadrature buffer, the last into the 10 fF load
    "qbuffer": [(2, 6, 0.3e-15), (6, 16, 0.3e-15), (16, 0, LOAD_F)],
}


def stage_deck(setting, fins, load_fins, load_f, trip=None):
    """A slvt inverter of fins into an inverter of load_fins and load_f. With trip None the deck holds two copies, one
    for the transfer sweep and one timed on an edge from a driver of its own size, otherwise one copy runs .noise with
    its input at trip."""
    vdd = setting.vdd

    def stage(suffix, source):
        lines = [f"Nn{suffix} out{suffix} {source} 0 0 nmos_slvt l=20n nfin={fins}",
                 f"Np{suffix} out{suffix} {source} vdd vdd pmos_slvt l=20n nfin={fins}",
                 f"Cout{suffix} out{suffix} 0 {load_f:g}", f"Cin{suffix} {source} 0 0.15f"]
        if load_fins:
            lines += [f"Nloadn{suffix} next{suffix} out{suffix} 0 0 nmos_slvt l=20n nfin={load_fins}",
                      f"Nloadp{suffix} next{suffix} out{suffix} vdd vdd pmos_slvt l=20n nfin={load_fins}",
                      f"Cnext{suffix} next{suffix} 0 0.15f"]
        return lines

    lines = [wire_param(setting), f"Vdd vdd 0 {vdd} ac 1", "Vin in 0 0"] + stage("", "in")
    if trip is not None:
        lines[2] = f"Vin in 0 {trip:.6f}"
        return "\n".join(lines + noise_control("v(out)", "vdd", [[]], start=1e3, stop=100e9))
    lines += stage("edge", "driven")
    lines += [f"Vclock clock 0 pulse(0 {vdd} 20p 20p 20p 180p 400p)", "Rclock clock gate 1k",
              f"Ngaten driven gate 0 0 nmos_slvt l=20n nfin={fins}", f"Ngatep driven gate vdd vdd pmos_slvt l=20n nfin={fins}",
              "Cgate gate 0 0.15f",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vin 0 {vdd} 0.5m", "wrdata transfer.txt v(in) v(out)", "tran 0.1p 450p", "wrdata edge.txt v(outedge)", ".endc"]
    return "\n".join(lines)


def crossing(first, second):
    """Where two sampled curves on the same axis cross, by linear interpolation."""
    difference = np.asarray(second, float) - np.asarray(first, float)
    change = np.flatnonzero(np.sign(difference[:-1]) != np.sign(difference[1:]))
    if change.size != 1:
        raise NoiseError(f"{change.size} crossings where exactly one is needed")
    return int(change[0]), float(difference[change[0]] / (difference[change[0]] - difference[change[0] + 1]))


def stage_jitter(setting, name, fins, load_fins, load_f):
    """rms edge-time noise of one stage: rms output noise at its switching point over its slew rate there. The gate
    passes that point in a few ps, so this overstates the white part and serves as a bound."""
    folder = runs(setting) / name
    simulate(setting, stage_deck(setting, fins, load_fins, load_f), name)
    transfer = measure.read_table(folder / "transfer.txt")
    index, fraction = crossing(transfer["v(in)"], transfer["v(out)"])
    trip = transfer["v(in)"][index] + fraction * (transfer["v(in)"][index + 1] - transfer["v(in)"][index])
    edge = measure.read_table(folder / "edge.txt")
    slopes = []
    for rising in (True, False):
        time = edge["time"]
        moments = measure.edges(time, edge["v(outedge)"], setting.vdd / 2, rising)
        if moments.size == 0:
            raise NoiseError(f"{name}: the stage output never crosses half of vdd")
        slopes.append(abs(np.interp(moments[0], time[1:], np.diff(edge["v(outedge)"]) / np.diff(time))))
    simulate(setting, stage_deck(setting, fins, load_fins, load_f, trip), name + "_noise")
    frequency, psd = spectrum(read_raw(folder.parent / (name + "_noise") / "noise0.raw"))
    variance = float(np.trapezoid(psd, frequency))
    return math.sqrt(variance) / float(np.mean(slopes))


def timing_noise(setting, kind, sample_hz, found=None):
    """White timing-noise PSD (s^2/Hz, one-sided) of a chain of stages sampled once a cycle of sample_hz. The stage
    runs depend on neither band nor vctrl, so a dict given as found keeps them for the next lock point."""
    variance = 0.0
    found = {} if found is None else found
    for index, stage in enumerate(STAGES[kind]):
        if stage not in found:
            found[stage] = stage_jitter(setting, f"{kind}_stage{index}", *stage)
        variance += found[stage] ** 2
    return 2 * variance / sample_hz, math.sqrt(variance)


# supply ripple through regulator and ring

def ripple_run(setting, band, vctrl, sign, step, cycles=1):
    """The ring path with 10 mVpp at 10 MHz on vdd, which every vdd pin shares, of either sign."""
    supply = f"Vdd vdd 0 sin({setting.vdd} {sign * RIPPLE_VPP / 2:g} {RIPPLE_HZ:g})"
    stop = SETTLE_S + cycles / RIPPLE_HZ
    name = "ripple_plus" if sign > 0 else "ripple_minus"
    lines = ring_path(setting, band, vctrl, supply)
    lines += [f".tran 1p {stop:.6e} 0 {step:g}", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "run", "wrdata waves.txt v(p1) v(vreg)", "rusage time", ".endc"]
    simulate(setting, "\n".join(lines), name)
    return measure.read_table(runs(setting) / name / "waves.txt")


def modulation(plus, minus, frequency_hz, start):
    """Peak frequency deviation at frequency_hz from the edge times of two runs with ripple of opposite sign. Half
    their difference holds the phase modulation alone, because the slow settling of bias and regulator is the same
    in both and cancels. A line and the sine and cosine of the ripple are fitted to it."""
    plus, minus = np.asarray(plus, float), np.asarray(minus, float)
    count = min(plus.size, minus.size)
    plus, minus = plus[:count], minus[:count]
    if count < 20 or np.any(np.abs(plus - minus) > 0.25 * np.median(np.diff(plus))):
        raise NoiseError("the two ripple runs do not give matching edges")
    keep = plus > start
    if keep.sum() < 20:
        raise NoiseError("too few edges to fit a modulation")
    moments, deviation = plus[keep], (plus[keep] - minus[keep]) / 2
    omega = 2 * np.pi * frequency_hz
    columns = np.column_stack([np.ones(moments.size), moments - moments[0], np.sin(omega * moments), np.cos(omega * moments)])
    solution, *_ = np.linalg.lstsq(columns, deviation, rcond=None)
    period = float(np.median(np.diff(plus[keep])))
    return math.hypot(solution[2], solution[3]) * omega / period, 1 / period


def ripple_check(setting, band, vctrl, workers=1):
    """Ring frequency deviation per volt of vdd ripple, the ring frequency and the largest time step used, from the
    two ripple runs. Each run is one ngspice process of one thread, so workers of 2 runs both signs at once."""
    for step in RIPPLE_STEPS_S:
        try:
            with ThreadPoolExecutor(max_workers=max(1, min(workers, 2))) as pool:
                plus, minus = pool.map(lambda sign: ripple_run(setting, band, vctrl, sign, step), (1, -1))
            break
        except spice.SimulationError:
            if step == RIPPLE_STEPS_S[-1]:
                raise
    level = float(np.mean(plus["v(vreg)"])) / 2
    edges = [measure.edges(table["time"], table["v(p1)"], level) for table in (plus, minus)]
    deviation, frequency = modulation(*edges, RIPPLE_HZ, SETTLE_S)
    return deviation / (RIPPLE_VPP / 2), frequency, step


def with_transient(supply, transient, frequency, step):
    """A copy of a measure_supply result whose ring path takes the ripple transient's figure, the .ac figure kept
    beside it in the details."""
    if not (math.isfinite(transient) and transient > 0 and math.isfinite(frequency) and frequency > 0):
        raise NoiseError(f"the ripple transient gave {transient:g} Hz/V at {frequency:g} Hz")
    result = dict(supply)
    result["details"] = dict(supply["details"]) | {"ring_hz_per_v_ac": supply["ring_hz_per_v"],
                                                   "ring_hz_transient": frequency, "ring_step_s": step,
                                                   "ring_method": "transient"}
    result["ring_hz_per_v"] = transient
    return result


# the two entry points

def measure_noise(setting, fit, band, vctrl, icode, shared=None):
    """Noise figures of one corner at a lock point, in the form the loop model reads (SI units). The logic stages'
    runs depend on neither band nor vctrl, so a dict given as shared keeps them for the next lock point.

    The ring's kick steps are taken against a twin run without the kicks. The impulse sensitivity's figures, with
    those of the older common-period fit beside them, are written to isf_bBAND_vVCTRL.json in the run folder before
    the linearity check, which raises NoiseError with its figures when it fails."""
    stages = {} if shared is None else shared.setdefault("stages", {})
    start = cpu_seconds()
    wall = monotonic()
    table, twin_table, kicks, charges, pairs, isf_cpu = isf_run(setting, fit, band, vctrl)
    isf_wall = monotonic() - wall
    time = table["time"]
    vreg = float(np.mean(table["v(vreg)"][time > SETTLE_S / 2]))
    edges = measure.edges(time, table["v(p1)"], vreg / 2)
    twin_edges = measure.edges(twin_table["time"], twin_table["v(p1)"], vreg / 2)
    found = isf_figures(edges, twin_edges, kicks, charges, pairs, SETTLE_S / 2)
    after, before = found["twin"], found["period_fit"]
    period = after["period"]
    samples, _ = cycle_samples(table, kicks[0])
    ring, white, flicker = ring_noise(setting, band, samples, after["grid"])
    ring_before = phase_noise(before["grid"], white, flicker, OFFSETS_HZ) + 10 * math.log10(len(TAPS))

    isf_details = {"isf_method": "steps against a twin run without the kicks, edges matched by index",
                   "isf_phase_rad": after["phases"].tolist(), "isf_rad_per_c": after["gamma"].tolist(),
                   "kick_c": charges.tolist(), "kick_step_s": after["steps"].tolist()}
    for prefix, method, dbc in (("", after, ring), ("period_fit_", before, ring_before)):
        figures = method["linearity"]
        isf_details |= {
            f"{prefix}isf_rms_rad_per_c": float(np.sqrt(np.mean(method["grid"] ** 2))),
            f"{prefix}isf_dc_rad_per_c": float(np.mean(method["grid"])),
            f"{prefix}edge_scatter_s": method["scatter"], f"{prefix}scatter_threshold_s": figures["threshold_s"],
            f"{prefix}linearity_pairs": figures["pairs"], f"{prefix}linearity_ratios": figures["ratios"],
            f"{prefix}linearity_single_steps_s": figures["single_steps_s"],
            f"{prefix}single_step_rms_s": figures["single_rms_s"], f"{prefix}linearity_failures": figures["failures"],
            f"{prefix}ring_free_jitter_s": integrated_ring_jitter(OFFSETS_HZ, dbc, 1 / method["period"])}
    isf_details |= {"period_fit_kick_step_s": before["steps"].tolist(),
                    "period_fit_linearity": linearity(before["gamma"], pairs),
                    "cpu_isf_kicked_s": isf_cpu["kicked"], "cpu_isf_twin_s": isf_cpu["twin"], "wall_isf_s": isf_wall}
    record = {"band": band, "vctrl_v": vctrl, "ring_hz": 1 / period, "vreg_v": vreg} | isf_details
    (runs(setting) / f"isf_b{band}_v{vctrl:.4f}.json").write_text(json.dumps(record, indent=1) + "\n")
    check_linearity(after["linearity"])

    pump, bias, currents = pump_noise(setting, fit, icode, vctrl)
    regulator, _ = regulator_noise(setting, fit, vctrl, vreg)
    thermal = r1_noise(fit)
    divider_pfd, divider_pfd_rms = timing_noise(setting, "divider_pfd", fit["fref"], stages)
    qbuffer, qbuffer_rms = timing_noise(setting, "qbuffer", 1 / period, stages)
    return {
        "freq_hz": OFFSETS_HZ.tolist(),
        "ring_dbc_hz": ring.tolist(),
        "pump_a2_hz": pump.tolist(),
        "r1_v2_hz": [thermal] * OFFSETS_HZ.size,
        "regulator_v2_hz": regulator.tolist(),
        "bias_a2_hz": bias.tolist(),
        "divider_pfd_s2_hz": [divider_pfd] * OFFSETS_HZ.size,
        "qbuffer_s2_hz": [qbuffer] * OFFSETS_HZ.size,
        "estimate": ("ring by impulse sensitivity and .noise at 24 phases of its cycle, pump, bias and regulator by .noise, "
                     "logic timing as a white bound; ngspice has no periodic noise analysis"),
        "details": {
            "band": band, "vctrl_v": vctrl, "icode": icode, "ring_hz": 1 / period, "vreg_v": vreg,
            "ring_current_a": float(np.mean(table["i(vring)"][time > SETTLE_S / 2]))} | isf_details | {
            "reset_duty": reset_duty(fit), "pump_current_a": currents["pump_up_a"],
            "divider_pfd_rms_s": divider_pfd_rms, "qbuffer_rms_s": qbuffer_rms,
            "cpu_s": cpu_seconds() - start},
    }


def measure_supply(setting, fit, band, vctrl, icode=None, check=False, shared=None):
    """Supply sensitivities for 10 mVpp at 10 MHz on every vdd pin, at a lock point. The pump runs at icode, or at the
    code that calibration gives for the fitted slope. With check the regulator-and-ring figure comes from a transient
    of the ring path with the ripple, one ripple period long, and the .ac figure is kept beside it. The divider's and
    the PFD's runs depend on neither band nor vctrl, so a dict given as shared keeps them for the next lock point."""
    start = cpu_seconds()
    shared = {} if shared is None else shared
    period = 1 / ring_frequency(fit, band, vctrl)
    table = ring_snapshot(setting, band, vctrl, period)
    vreg = float(np.mean(table["v(vreg)"][table["time"] > SETTLE_S / 2]))

    _, found = regulator_noise(setting, fit, vctrl, vreg)
    gain_at_vreg = ring_gain(fit, band, vctrl) / fit["regulator"]["gain"]
    ring = found["vdd_to_vreg"] * abs(gain_at_vreg)
    measured = 1 / float(np.median(np.diff(measure.edges(table["time"], table["v(p1)"], vreg / 2)[-4:])))
    qbuffer, _ = qbuffer_supply(setting, table, 1 / measured, vreg)
    if "divider" not in shared:
        shared["divider"], _ = divider_supply(setting)
        shared["pfd"], _ = pfd_supply(setting, fit)
    divider, pfd = shared["divider"], shared["pfd"]
    icode = lock_code(fit, band, vctrl) if icode is None else icode
    _, _, pump = pump_noise(setting, fit, icode, vctrl)
    result = {"ripple_vpp": RIPPLE_VPP, "freq_hz": RIPPLE_HZ, "ring_hz_per_v": ring,
              "qbuffer_s_per_v": qbuffer, "divider_s_per_v": divider, "pfd_s_per_v": pfd,
              "pump_a_per_v": pump["pump_a_per_v"], "bias_a_per_v": pump["bias_a_per_v"],
              "details": {"vdd_to_vreg": found["vdd_to_vreg"], "ring_gain_hz_per_v_at_vreg": gain_at_vreg,
                          "vreg_v": found["vreg_v"], "extra_load_a": found["extra_load_a"], "icode": icode}}
    result["details"]["ring_method"] = "ac"
    if check:
        # the transient also carries the buffers' coupling into the taps, which the .ac leaves out, so its figure is kept
        result = with_transient(result, *ripple_check(setting, band, vctrl))
    result["details"]["cpu_s"] = cpu_seconds() - start
    return result


def ring_snapshot(setting, band, vctrl, period, cycles=12):
    """A short kick-free run of the ring path, for the tap waveform that the buffer runs replay."""
    stop = SETTLE_S + cycles * period
    lines = ring_path(setting, band, vctrl)
    lines += [f".tran 1p {stop:.6e} 0 {STEP_S:g}", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "run", "wrdata waves.txt v(p1) v(vreg)", "rusage time", ".endc"]
    simulate(setting, "\n".join(lines), "snapshot")
    return measure.read_table(runs(setting) / "snapshot" / "waves.txt")


def integrated_ring_jitter(offsets, dbc, frequency):
    """rms jitter of a phase-noise curve integrated over its offsets, free running (no loop)."""
    phase = 2 * np.trapezoid(10 ** (np.asarray(dbc) / 10), offsets)
    return math.sqrt(phase) / (2 * np.pi * frequency)


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise and supply figures of one corner at a lock point")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fit", required=True, help="fitted parameters of the corner, JSON")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--icode", type=int, help="pump code, by default the one calibration gives for the fit")
    parser.add_argument("--check", action="store_true", help="also run the ripple transient of the ring path")
    args = parser.parse_args(argv)
    setting = Setting(args.corner)
    fit = json.loads(Path(args.fit).read_text())
    try:
        icode = lock_code(fit, args.band, args.vctrl) if args.icode is None else args.icode
        noise = measure_noise(setting, fit, args.band, args.vctrl, icode)
        (runs(setting) / "noise.json").write_text(json.dumps(noise, indent=1))
        supply = measure_supply(setting, fit, args.band, args.vctrl, icode, args.check)
        (runs(setting) / "supply.json").write_text(json.dumps(supply, indent=1))
    except (spice.SimulationError, measure.MeasureError, NoiseError, KeyError) as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    print(f"ring_dbc_hz_1mhz = {np.interp(6.0, np.log10(OFFSETS_HZ), noise['ring_dbc_hz']):.2f}")
    print(f"ring_free_jitter_ps = {integrated_ring_jitter(OFFSETS_HZ, noise['ring_dbc_hz'], noise['details']['ring_hz']) * 1e12:.3f}")
    for prefix in ("", "period_fit_"):
        for name in ("isf_rms_rad_per_c", "isf_dc_rad_per_c", "edge_scatter_s", "scatter_threshold_s", "ring_free_jitter_s"):
            print(f"{prefix}{name} = {noise['details'][prefix + name]:.6g}")
        print(f"{prefix}linearity_ratios = {' '.join(f'{ratio:.4f}' for ratio in noise['details'][prefix + 'linearity_ratios'])}")
    for name in ("divider_pfd_rms_s", "qbuffer_rms_s", "cpu_isf_kicked_s", "cpu_isf_twin_s", "wall_isf_s", "cpu_s"):
        print(f"{name} = {noise['details'][name]:.6g}")
    for name in ("ring_hz_per_v", "qbuffer_s_per_v", "divider_s_per_v", "pfd_s_per_v", "pump_a_per_v", "bias_a_per_v"):
        print(f"{name} = {supply[name]:.6g}")
    for name, value in supply["details"].items():
        if isinstance(value, (int, float)):
            print(f"supply_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
