"""Control logic bench: the SystemVerilog logic closed around real-number block models, in Icarus and Verilator."""

import argparse
import concurrent.futures
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
FIT = ROOT / "tests" / "cases" / "fit_tt.json"
PACKAGE = RTL / "sagtic_table_pkg.sv"
LOGIC_FILES = ["sagtic_table_pkg.sv", "sagtic_sync.sv", "sagtic_counter.sv", "sagtic_pump_code.sv",
               "sagtic_lock_detect.sv", "sagtic_registers.sv", "sagtic_sequencer.sv", "sagtic_logic.sv"]
MODEL_FILES = ["sagtic_model_pkg.sv", "sagtic_bias_model.sv", "sagtic_pfd_model.sv", "sagtic_pump_model.sv",
               "sagtic_filter_model.sv", "sagtic_regulator_model.sv", "sagtic_ring_model.sv", "sagtic_divider_model.sv"]
BENCH = ROOT / "bench" / "logic" / "sagtic_bench.sv"
RESET_BENCH = ROOT / "bench" / "logic" / "sagtic_reset_bench.sv"

DIVIDES = (10, 12, 14)
BANDS = 8
CODES = 32
CENTRE_V = 0.37
# Icp x slope at lock that the pump code aims for: 46 uA x 5 GHz/V / 12 / 250 MHz
GAIN_PRODUCT = 7.6667e-5
UNIT_A = 1.25e-6
CODE_OFFSET = 10
STEP_V = 0.07
LOCK_TOLERANCE_S = 5e-12
SETTLED_CYCLES = 64
SIMULATORS = ("icarus", "verilator")
PARALLEL = 2


class LogicError(RuntimeError):
    pass


# parameters of the models

def flatten(fit):
    """{name: value} of a fit dict, as the models read it. Raises LogicError on a missing or garbled entry."""

    def number(value, where, positive=False):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LogicError(f"fit entry {where} is not a finite number: {value!r}")
        if positive and value <= 0:
            raise LogicError(f"fit entry {where} must be positive: {value!r}")
        return float(value)

    def entry(*keys):
        value = fit
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                raise LogicError(f"fit has no entry {'.'.join(keys)}")
            value = value[key]
        return value

    def series(*keys, length):
        value = entry(*keys)
        if not isinstance(value, (list, tuple)) or len(value) != length:
            raise LogicError(f"fit entry {'.'.join(keys)} must hold {length} numbers")
        return value

    if not isinstance(fit, dict):
        raise LogicError("a fit must be a dict")
    names = {}
    for key in ("vdd", "fref"):
        names[key] = number(entry(key), key, positive=True)
    for key in ("temp", "rspread", "cspread"):
        names[key] = number(entry(key), key)
    for level in ("low", "mid", "high"):
        names[f"vpre_{level}"] = number(entry("vpre", level), f"vpre.{level}", positive=True)
    if not names["vpre_low"] < names["vpre_mid"] < names["vpre_high"]:
        raise LogicError("vpre levels must rise from low to high")
    for band in range(BANDS):
        for term, value in enumerate(series("ring", str(band), length=3)):
            names[f"ring_b{band}_c{term}"] = number(value, f"ring.{band}[{term}]", positive=term == 0)
    for term, value in enumerate(series("ring_current", length=2)):
        names[f"ring_current_a{term}"] = number(value, f"ring_current[{term}]")
    for side in ("up", "down"):
        for code, value in enumerate(series("pump", side, length=CODES)):
            names[f"pump_{side}_{code}"] = number(value, f"pump.{side}[{code}]", positive=True)
    for key in ("r1", "c1", "c2"):
        names[key] = number(entry("filter", key), f"filter.{key}", positive=True)
    for key in ("pole_hz", "gain", "vctrl_max_v"):
        names[f"regulator_{key}"] = number(entry("regulator", key), f"regulator.{key}", positive=True)
    for key in ("delay_s", "reset_s", "wide_s"):
        names[f"pfd_{key}"] = number(entry("pfd", key), f"pfd.{key}", positive=True)
    names["divider_delay_s"] = number(entry("divider", "delay_s"), "divider.delay_s", positive=True)
    for key in ("bias_s", "preset_s"):
        names[f"settle_{key}"] = number(entry("settle", key), f"settle.{key}", positive=True)
    return names


def write_params(fit, path):
    """Write the fit as "name value" lines for the models."""
    lines = [f"{name} {value:.10g}" for name, value in flatten(fit).items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_fit(path):
    try:
        fit = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise LogicError(f"{path}: {error}") from None
    flatten(fit)
    return fit


# references of the calibration

def pump_code(c_lo, c_mid, c_hi):
    """icode from the three counts, or None when the measurement is invalid and the table serves.
    A slope at the lock point of zero or less is also taken as invalid, as the logic does."""
    if min(c_lo, c_mid, c_hi) <= 0:
        return None
    slope = (c_hi - c_lo) / 128 / (2 * STEP_V)
    if slope <= 0:
        return None
    curvature = (c_hi / 128 - 2 * c_mid / 64 + c_lo / 128) / STEP_V ** 2
    offset = (1 - c_mid / 64) / slope
    slope_lock = slope + curvature * offset
    if slope_lock <= 0:
        return None
    current = GAIN_PRODUCT / slope_lock
    return int(min(max(round(current / UNIT_A - CODE_OFFSET), 0), CODES - 1))


def ring_hz(fit, band, vctrl):
    c0, c1, c2 = fit["ring"][str(band)]
    return c0 + c1 * (vctrl - CENTRE_V) + c2 * (vctrl - CENTRE_V) ** 2


def ring_slope(fit, band, vctrl):
    _, c1, c2 = fit["ring"][str(band)]
    return c1 + 2 * c2 * (vctrl - CENTRE_V)


def sequencer_timing():
    """Parameter defaults of the sequencer, read from its source so that the two never drift apart."""
    text = (RTL / "sagtic_sequencer.sv").read_text()
    found = {name: int(value) for name, value in re.findall(r"parameter int (\w+)\s*=\s*(\d+)", text)}
    needed = ("BIAS_WAIT", "PRESET_WAIT", "SEARCH_LEAD", "SEARCH_GATE", "LOW_LEAD", "HIGH_LEAD", "GAIN_GATE")
    missing = [name for name in needed if name not in found]
    if missing:
        raise LogicError(f"sagtic_sequencer.sv has no parameter {', '.join(missing)}")
    return found


def count_range(fit, band, level, cycles, divide, settle_v=0.0):
    """Lowest and highest count of div edges over cycles reference periods with vctrl held at the vpre level.
    The divider restarts at the gate, so the unknown ring phase at release moves the count by up to 1/N.
    settle_v is the bound of the mean vpre error over the gate, signed, from the preset still settling."""
    frequency = ring_hz(fit, band, fit["vpre"][level])
    rate = frequency / divide / fit["fref"]
    base = rate * cycles - fit["divider"]["delay_s"] * frequency / divide
    shift = ring_slope(fit, band, fit["vpre"][level]) / divide / fit["fref"] * cycles * settle_v
    low, high = base + min(shift, 0), base + 1 / divide + max(shift, 0)
    return max(math.floor(low), 0), max(math.floor(high), 0)


def settle_errors(fit):
    """Signed bound of the mean vpre error over each gate: the mid count comes from below, the low count from
    above after the mid level, and the high count from below after the low level."""
    timing = sequencer_timing()
    period = 1 / fit["fref"]
    tau = fit["settle"]["preset_s"] / math.log(100)
    levels = fit["vpre"]

    def mean_error(step, lead, gate):
        return step * math.exp(-lead * period / tau) * tau / (gate * period)

    start = (timing["BIAS_WAIT"] + timing["PRESET_WAIT"] + timing["SEARCH_LEAD"]) * period - fit["settle"]["bias_s"]
    mid = -levels["mid"] * math.exp(-start / tau) * tau / (timing["SEARCH_GATE"] * period)
    low = mean_error(levels["mid"] - levels["low"], timing["LOW_LEAD"], timing["GAIN_GATE"])
    high = -mean_error(levels["high"] - levels["low"], timing["HIGH_LEAD"], timing["GAIN_GATE"])
    return {"mid": mid, "low": low, "high": high}


def band_search(fit, divide):
    """Every (band, mid count range) that the logic's search can end in, given the count ranges."""
    errors = settle_errors(fit)
    timing = sequencer_timing()

    def counts(band):
        return count_range(fit, band, "mid", timing["SEARCH_GATE"], divide, errors["mid"])

    outcomes = set()

    def finish(base, lower, upper):
        if lower is None:
            lower = counts(base)
        for low_count in range(lower[0], lower[1] + 1):
            if upper is None:
                outcomes.add((base, lower))
                continue
            for up_count in range(upper[0], upper[1] + 1):
                if abs(up_count - 64) < abs(low_count - 64):
                    outcomes.add((base + 1, upper))
                else:
                    outcomes.add((base, lower))

    def step(base, bit, lower, upper):
        if bit == 0:
            finish(base, lower, upper)
            return
        trial = base | bit
        low, high = counts(trial)
        if high > 64:
            step(trial, bit >> 1, (max(low, 65), high), upper)
        if low <= 64:
            step(base, bit >> 1, lower, (low, min(high, 64)))

    step(0, 4, None, None)
    return outcomes


def expected(fit, divide):
    """{band: (mid range, low range, high range, set of icodes)} over every outcome of the search."""
    errors = settle_errors(fit)
    timing = sequencer_timing()
    result = {}
    for band, mid in band_search(fit, divide):
        low = count_range(fit, band, "low", timing["GAIN_GATE"], divide, errors["low"])
        high = count_range(fit, band, "high", timing["GAIN_GATE"], divide, errors["high"])
        codes = {pump_code(c_lo, c_mid, c_hi) for c_lo in range(low[0], low[1] + 1)
                 for c_mid in range(mid[0], mid[1] + 1) for c_hi in range(high[0], high[1] + 1)}
        result[band] = (mid, low, high, codes)
    return result


def table_codes(fit):
    """{(divide, band): icode} from the ideal counts of the fit, for the reset values of the logic's table.
    A band whose counts give no valid code gets the middle code."""
    codes = {}
    for divide in DIVIDES:
        for band in range(BANDS):
            rate = {level: ring_hz(fit, band, fit["vpre"][level]) / divide / fit["fref"] for level in ("low", "mid", "high")}
            code = pump_code(rate["low"] * 128, rate["mid"] * 64, rate["high"] * 128)
            codes[divide, band] = 15 if code is None else code
    return codes


def loop_gain_error(fit, band, icode, divide):
    """Icp x slope at the lock point of the band over its target, minus one."""
    target = divide * fit["fref"]
    c0, c1, c2 = fit["ring"][str(band)]
    roots = [root.real for root in __import__("numpy").roots([c2, c1, c0 - target]) if abs(root.imag) < 1e-12]
    roots = [root for root in roots if -0.2 < root < 0.2]
    if not roots:
        raise LogicError(f"band {band} never reaches {target / 1e9:.3f} GHz")
    vctrl = CENTRE_V + min(roots, key=abs)
    current = (fit["pump"]["up"][icode] + fit["pump"]["down"][icode]) / 2
    return current * ring_slope(fit, band, vctrl) / divide / fit["fref"] / GAIN_PRODUCT - 1


# lock time

def lock_time(times, errors, tolerance=LOCK_TOLERANCE_S, settled_cycles=SETTLED_CYCLES):
    """Time after which the phase error stays within tolerance of its settled value, the mean of the last
    settled_cycles samples. Raises LogicError when the run is too short to show it."""
    if len(times) != len(errors):
        raise LogicError("times and errors differ in length")
    if len(times) < 2 * settled_cycles:
        raise LogicError(f"{len(times)} phase samples, at least {2 * settled_cycles} needed")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise LogicError("sample times must rise")
    settled = sum(errors[-settled_cycles:]) / settled_cycles
    outside = [index for index, error in enumerate(errors) if abs(error - settled) > tolerance]
    if not outside:
        return times[0]
    last = outside[-1]
    if last >= len(errors) - 2 * settled_cycles:
        raise LogicError("the phase error has not settled before the end of the run")
    return times[last + 1]


def read_trace(path):
    times, errors = [], []
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise LogicError(f"{path}: {error}") from None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            times.append(float(fields[0]))
            errors.append(float(fields[1]))
        except ValueError:
            raise LogicError(f"{path}:{number}: unreadable line {line!r}") from None
    return times, errors
