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

from sagtic import model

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
CODE_BENCH = ROOT / "bench" / "logic" / "sagtic_pump_code_bench.sv"

DIVIDES = (10, 12, 14)
BANDS = model.BANDS
CODES = model.CODES
CENTRE_V = 0.37
# Icp x slope at lock that the pump code aims for, and the pump's UNIT_A x (CODE_OFFSET + icode), as the model has them
GAIN_PRODUCT = model.GAIN_TARGET
UNIT_A = model.UNIT_A
CODE_OFFSET = model.CODE_OFFSET
STEP_V = 0.07
# the margin case locks this far under the highest lock point that calibration keeps
MARGIN_CASE_V = 0.005
# the floor case's band 7 locks this far under vpre low, still inside the window
FLOOR_CASE_V = 0.01
FAST_CASE_RATE = 1.5
# the flat case's band 4 must count 16 of 16 at the coarse step and at most 128 at vpre high, both with the 1/N of
# unknown ring phase, and its band 3 locks this far under vpre mid
FLAT_CASE_RATE = 1.0035
FLAT_CASE_V = 0.01
# the steep case's ring asks for this pump code, two codes above the bottom of the range
LOW_CASE_CODE = 2
# a case's reference message that starts with its entry here is reported and listed, not counted. none is listed:
# the neighbour case, whose Icp x slope lay 23% off target on 2.5 uA code steps, lands within 5% on 1.25 uA steps
LISTED = {}
LISTED_PREFIX = "listed miss: "
# cases that the references must end in the failure flag, one for each end of the ladder
REFUSED_CASES = ("ceiling", "floor")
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
    needed = ("BIAS_WAIT", "PRESET_WAIT", "SEARCH_LEAD", "COARSE_GATE", "SEARCH_GATE", "LOW_LEAD", "HIGH_LEAD",
              "MID_LEAD", "GAIN_GATE")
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
    """Signed bound of the mean vpre error over each gate: the mid counts come from below, the high count from
    below after the mid level, and the low count from above after the high level. Each mid count of the search is
    bounded as if it were the first, and a coarse one over its own shorter gate. A second high count, of the faster
    neighbour, starts at the high level and stays within the first one's bound. A neighbour that the search did not
    count is counted again at mid from above after the high level ("recount"), and its low count then follows a
    smaller step from mid and stays within the low bound."""
    timing = sequencer_timing()
    period = 1 / fit["fref"]
    tau = fit["settle"]["preset_s"] / math.log(100)
    levels = fit["vpre"]

    def mean_error(step, lead, gate):
        return step * math.exp(-lead * period / tau) * tau / (gate * period)

    start = (timing["BIAS_WAIT"] + timing["PRESET_WAIT"] + timing["SEARCH_LEAD"]) * period - fit["settle"]["bias_s"]
    mid = -levels["mid"] * math.exp(-start / tau) * tau / (timing["SEARCH_GATE"] * period)
    coarse = mid * timing["SEARCH_GATE"] / timing["COARSE_GATE"]
    high = -mean_error(levels["high"] - levels["mid"], timing["HIGH_LEAD"], timing["GAIN_GATE"])
    low = mean_error(levels["high"] - levels["low"], timing["LOW_LEAD"], timing["GAIN_GATE"])
    recount = mean_error(levels["high"] - levels["mid"], timing["MID_LEAD"], timing["SEARCH_GATE"])
    return {"coarse": coarse, "mid": mid, "low": low, "high": high, "recount": recount}


def search_outcomes(fit, divide):
    """Every (band, mid count range, faster) that the logic's search can end in, given the count ranges. faster is
    (band, mid count range) of the final code when its slower neighbour was kept instead, and None otherwise.
    The first two binary steps count COARSE_GATE cycles and take a count of COARSE_GATE as too fast. The third
    counts SEARCH_GATE cycles, and the other band of the final pair is then counted afresh over SEARCH_GATE."""
    errors = settle_errors(fit)
    timing = sequencer_timing()
    coarse_gate = timing["COARSE_GATE"]

    def counts(band):
        return count_range(fit, band, "mid", timing["SEARCH_GATE"], divide, errors["mid"])

    def coarse_counts(band):
        return count_range(fit, band, "mid", coarse_gate, divide, errors["coarse"])

    outcomes = set()

    def finish(base, lower, upper):
        for low_count in range(lower[0], lower[1] + 1):
            if upper is None:
                outcomes.add((base, lower, None))
                continue
            for up_count in range(upper[0], upper[1] + 1):
                if abs(up_count - 64) < abs(low_count - 64):
                    outcomes.add((base + 1, upper, (base, lower)))
                else:
                    outcomes.add((base, lower, None))

    def last_step(base):
        trial = base | 1
        low, high = counts(trial)
        if high > 64:
            finish(trial, (max(low, 65), high), counts(trial + 1) if trial + 1 < BANDS else None)
        if low <= 64:
            finish(base, counts(base), (low, min(high, 64)))

    def step(base, bit):
        if bit == 1:
            last_step(base)
            return
        trial = base | bit
        low, high = coarse_counts(trial)
        if high >= coarse_gate:
            step(trial, bit >> 1)
        if low < coarse_gate:
            step(base, bit >> 1)

    step(0, 4)
    return outcomes


def band_search(fit, divide):
    """Every (band, mid count range) that the logic's search can end in, given the count ranges."""
    return {(band, mid) for band, mid, _ in search_outcomes(fit, divide)}


def expected(fit, divide, gain=True):
    """{band: (mid range, low range, high range, set of icodes)} over every band that calibration can keep, and
    under the key None the set of bands that it can refuse, when the calibration ends in its failure flag.

    A band is kept when it counts over 128 at vpre high, which puts its lock point below the top of the ladder.
    Otherwise its faster neighbour, one band lower, is counted at vpre high in its place and kept on the same rule.
    Its mid count is the search's when the search counted it, and a fresh one otherwise. Band 0, and a neighbour
    that counts 128 or less in turn, are refused. With the gain measurement on, a band kept at vpre high that counts
    over 128 at vpre low locks under the bottom of the ladder and is refused too, with no neighbour tried. gain
    False is the table path, which takes no low count."""
    errors = settle_errors(fit)
    timing = sequencer_timing()
    result = {}

    def high_range(band):
        return count_range(fit, band, "high", timing["GAIN_GATE"], divide, errors["high"])

    def keep(band, mid, high):
        high = (max(high[0], timing["GAIN_GATE"] + 1), high[1])
        low = count_range(fit, band, "low", timing["GAIN_GATE"], divide, errors["low"])
        if gain and low[1] > timing["GAIN_GATE"]:
            refuse(band)
            if low[0] > timing["GAIN_GATE"]:
                return
            low = (low[0], timing["GAIN_GATE"])
        codes = {pump_code(c_lo, c_mid, c_hi) for c_lo in range(low[0], low[1] + 1)
                 for c_mid in range(mid[0], mid[1] + 1) for c_hi in range(high[0], high[1] + 1)}
        if band in result:
            known_mid, known_low, known_high, known_codes = result[band]
            mid, low, high = [(min(new[0], old[0]), max(new[1], old[1]))
                              for new, old in ((mid, known_mid), (low, known_low), (high, known_high))]
            codes |= known_codes
        result[band] = (mid, low, high, codes)

    def refuse(band):
        result.setdefault(None, set()).add(band)

    for band, mid, faster in search_outcomes(fit, divide):
        high = high_range(band)
        if high[1] > timing["GAIN_GATE"]:
            keep(band, mid, high)
        if high[0] > timing["GAIN_GATE"]:
            continue
        if band == 0:
            refuse(band)
            continue
        if faster is None:
            neighbour = band - 1
            neighbour_mid = count_range(fit, neighbour, "mid", timing["SEARCH_GATE"], divide, errors["recount"])
        else:
            neighbour, neighbour_mid = faster
        high = high_range(neighbour)
        if high[1] > timing["GAIN_GATE"]:
            keep(neighbour, neighbour_mid, high)
        if high[0] <= timing["GAIN_GATE"]:
            refuse(neighbour)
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


def lock_point(fit, band, divide):
    """The vctrl at which the band runs at divide x fref, the root on the rising branch nearest vpre mid."""
    target = divide * fit["fref"]
    c0, c1, c2 = fit["ring"][str(band)]
    roots = [CENTRE_V + root.real for root in __import__("numpy").roots([c2, c1, c0 - target]) if abs(root.imag) < 1e-12]
    roots = [root for root in roots if ring_slope(fit, band, root) > 0]
    if not roots:
        raise LogicError(f"band {band} never reaches {target / 1e9:.3f} GHz")
    return min(roots, key=lambda root: abs(root - fit["vpre"]["mid"]))


def loop_gain_error(fit, band, icode, divide):
    """Icp x slope at the lock point of the band over its target, minus one. The gain is judged only inside the
    ladder, because beyond vpre low or high the measured slope is an extrapolation, and a lock point there raises."""
    vctrl = lock_point(fit, band, divide)
    if not fit["vpre"]["low"] <= vctrl <= fit["vpre"]["high"]:
        raise LogicError(f"band {band} locks at {vctrl:.4f} V, outside the ladder of {fit['vpre']['low']:.4f} to "
                         f"{fit['vpre']['high']:.4f} V, so its measured gain is an extrapolation")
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


# cases of the closed-loop bench

class Case:
    def __init__(self, name, divide=12, cycles=1800, fit=None, options=(), reference=True, expect_divide=None):
        self.name, self.divide, self.cycles, self.fit = name, divide, cycles, fit
        self.options, self.reference = list(options), reference
        self.expect_divide = expect_divide or divide
        self.label = f"{name}_n{divide}"


def scaled_ring(fit, factor):
    changed = json.loads(json.dumps(fit))
    changed["ring"] = {band: [term * factor for term in terms] for band, terms in fit["ring"].items()}
    return changed


def curved_ring(fit, factor=2.5):
    changed = json.loads(json.dumps(fit))
    changed["ring"] = {band: [c0, c1, c2 * factor] for band, (c0, c1, c2) in fit["ring"].items()}
    return changed


def fast_ring(fit):
    """The ring scaled so that band 7, the slowest, runs at 1.5 x 12 x fref at vpre low. A fixed factor of 3 fell
    inside the band plan once the bands spanned 2.8 to 1 at the mid preset."""
    return scaled_ring(fit, FAST_CASE_RATE * 12 * fit["fref"] / ring_hz(fit, BANDS - 1, fit["vpre"]["low"]))


def ceiling_ring(fit, vctrl):
    """The ring scaled so that band 0, the fastest, runs at 12 x fref at vctrl and no other band reaches it."""
    return scaled_ring(fit, 12 * fit["fref"] / ring_hz(fit, 0, vctrl))


def floor_ring(fit, vctrl):
    """The ring scaled so that band 7, the slowest, runs at 12 x fref at vctrl, and every band runs faster than that
    at any higher vctrl."""
    return scaled_ring(fit, 12 * fit["fref"] / ring_hz(fit, BANDS - 1, vctrl))


def spread_ring(fit):
    """Band 4's curve in band steps so wide that the search keeps band 4, whose lock point lies just above the top
    of the ladder, over band 3, which counts farther from 64 at vpre mid and must serve in its place."""
    target = 12 * fit["fref"]
    slower = target / ring_hz(fit, 4, fit["vpre"]["high"] + MARGIN_CASE_V)
    rate = slower * ring_hz(fit, 4, fit["vpre"]["mid"]) / target
    step = (1 + 1.3 * (1 - rate)) / rate
    changed = json.loads(json.dumps(fit))
    changed["ring"] = {str(band): [term * slower * step ** (4 - band) for term in fit["ring"]["4"]] for band in range(BANDS)}
    return changed


def flat_ring(fit):
    """The ring scaled so that band 3 locks FLAT_CASE_V under vpre mid, with band 4 held flat at FLAT_CASE_RATE x
    12 x fref. The search ends on band 4 through its coarse count of 16, keeps it over band 5, and refuses it at vpre
    high, where it counts 128. Band 3, which the search never counted over 64 cycles, must serve in its place."""
    target = 12 * fit["fref"]
    changed = scaled_ring(fit, target / ring_hz(fit, 3, fit["vpre"]["mid"] - FLAT_CASE_V))
    changed["ring"]["4"] = [FLAT_CASE_RATE * target, 0.0, 0.0]
    return changed


def steep_ring(fit, code=LOW_CASE_CODE, divide=12):
    """The ring with every band's slope scaled about the typical lock point, its frequency there unchanged, so that
    the loop gain target asks for the pump code given, near the low end of the range."""
    band = model.band_choice(fit, divide)
    vctrl = lock_point(fit, band, divide)
    wanted = GAIN_PRODUCT * divide * fit["fref"] / (UNIT_A * (CODE_OFFSET + code))
    factor = wanted / ring_slope(fit, band, vctrl)
    changed = json.loads(json.dumps(fit))
    x = vctrl - CENTRE_V
    for name, (c0, c1, c2) in fit["ring"].items():
        level = c0 + c1 * x + c2 * x * x
        c1, c2 = c1 * factor, c2 * factor
        changed["ring"][name] = [level - c1 * x - c2 * x * x, c1, c2]
    return changed


def highest_kept(fit):
    """The highest lock point that calibration can keep: under the regulator's ceiling less its margin and under the
    top of the ladder."""
    return min(model.highest_lock(fit), fit["vpre"]["high"])


def cases(fit):
    # the failing cases run past the 2000-cycle acquisition time-out
    return [Case("cold", 10), Case("cold", 12), Case("cold", 14),
            Case("change", 12, cycles=1300, expect_divide=10),
            Case("hold", 12, cycles=2100, reference=False),
            Case("dead", 12, cycles=2100, options=["+dead"], reference=False),
            Case("slow", 12, cycles=2100, fit=scaled_ring(fit, 0.4), reference=False),
            Case("fast", 12, cycles=2100, fit=fast_ring(fit), reference=False),
            Case("curved", 12, fit=curved_ring(fit)),
            Case("ceiling", 12, cycles=2100, fit=ceiling_ring(fit, fit["regulator"]["vctrl_max_v"])),
            Case("floor", 12, cycles=2100, fit=floor_ring(fit, fit["vpre"]["low"] - FLOOR_CASE_V)),
            Case("margin", 12, fit=ceiling_ring(fit, highest_kept(fit) - MARGIN_CASE_V)),
            Case("neighbour", 12, fit=spread_ring(fit)),
            Case("flat", 12, fit=flat_ring(fit)),
            Case("steep", 12, fit=steep_ring(fit)),
            Case("lead", 12, options=["+kick=2.0"]),
            Case("lag", 12, options=["+kick=-1.0"]),
            Case("table", 12, options=["+table"])]


def reference_checks(case, fit, found, trace):
    """Failures of one run against the Python references, as messages."""
    messages = []
    if case.reference:
        outcomes = expected(fit, case.expect_divide, gain="+table" not in case.options)
        refused = outcomes.pop(None, set())
        band, icode = int(found["band"]), int(found["icode"])
        counts = {key: int(found[f"count_{key}"]) for key in ("mid", "low", "high")}
        if case.name in REFUSED_CASES:
            if outcomes:
                messages.append(f"the references keep band {sorted(outcomes)} where calibration must refuse")
            elif band not in refused:
                messages.append(f"band {band} left after the refusal, reference {sorted(refused)}")
        elif refused:
            messages.append(f"the references let calibration refuse band {sorted(refused)} in a case that must lock")
        elif band not in outcomes:
            messages.append(f"band {band}, reference {sorted(outcomes)}")
        elif case.name == "table":
            code = table_codes(fit)[case.expect_divide, band]
            if icode != code:
                messages.append(f"icode {icode} with the gain measurement off, table {code}")
        else:
            mid, low, high, codes = outcomes[band]
            for key, window in (("mid", mid), ("low", low), ("high", high)):
                if not window[0] <= counts[key] <= window[1]:
                    messages.append(f"count_{key} {counts[key]} outside {window[0]} to {window[1]}")
            if icode not in codes:
                messages.append(f"icode {icode}, reference {sorted(code for code in codes if code is not None)}")
            if icode != pump_code(counts["low"], counts["mid"], counts["high"]):
                messages.append(f"icode {icode} differs from pump_code of the counts {counts}")
        if case.name != "table" and case.name not in REFUSED_CASES:
            try:
                error = loop_gain_error(fit, band, icode, case.expect_divide)
                found["gain_error_pct"] = 100 * error
                if abs(error) > 0.10:
                    message = f"Icp x slope at the lock point is {100 * error:+.1f}% off target"
                    listed = LISTED.get(case.name, "")
                    messages.append(LISTED_PREFIX + message if listed and message.startswith(listed) else message)
            except LogicError as failure:
                messages.append(str(failure))
    if case.name in ("lead", "lag"):
        if not trace[1]:
            messages.append("no phase samples")
        elif (trace[1][0] < 0) != (case.name == "lead"):
            messages.append(f"first phase error {trace[1][0] * 1e12:+.1f} ps has the wrong sign for {case.name}")
    if case.name in ("cold", "lead", "lag", "curved", "margin", "neighbour", "flat", "steep"):
        try:
            found["lock_time_us"] = lock_time(*trace) * 1e6
        except LogicError as error:
            messages.append(f"lock time: {error}")
    return messages


# build and run

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on the path")
    return path


def sources(bench):
    return [str(RTL / name) for name in LOGIC_FILES] + [str(RTL / "model" / name) for name in MODEL_FILES] + [str(bench)]


def run_tool(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (Path(folder) / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().split("\n")[-5:])
        raise LogicError(f"{' '.join(command[:2])} failed ({log}):\n{tail}")
    return done.stdout


def build_icarus(folder):
    tool("vvp")
    run_tool([tool("iverilog"), "-g2012", "-o", "bench.vvp", "-s", "sagtic_bench"] + sources(BENCH), folder, "icarus_build.log")
    logic_sources = [str(RTL / name) for name in LOGIC_FILES]
    run_tool([tool("iverilog"), "-g2012", "-o", "reset.vvp", "-s", "sagtic_reset_bench"] + logic_sources + [str(RESET_BENCH)],
             folder, "icarus_reset_build.log")
    run_tool([tool("iverilog"), "-g2012", "-o", "pump_code.vvp", "-s", "sagtic_pump_code_bench", str(RTL / LOGIC_FILES[0]),
              str(RTL / "sagtic_pump_code.sv"), str(CODE_BENCH)], folder, "icarus_pump_code_build.log")


def build_verilator(folder):
    # the runtime library dominates the build, and -O0 on it halves the build time at a small cost in speed
    run_tool([tool("verilator"), "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
              "--top-module", "sagtic_bench", "-Mdir", "verilator", "-o", "bench",
              "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0"] + sources(BENCH), folder, "verilator_build.log")


def simulate(simulator, case, fit, folder):
    """Run one case; returns (bench failures, reference messages, figures)."""
    stem = f"{simulator}_{case.label}"
    params = Path(folder) / f"{stem}.params"
    write_params(case.fit or fit, params)
    trace = Path(folder) / f"{stem}.trace"
    arguments = [f"+params={params}", f"+case={case.name}", f"+divide={case.divide}", f"+cycles={case.cycles}",
                 f"+trace={trace}"] + case.options
    command = ([tool("vvp"), "-n", "bench.vvp"] if simulator == "icarus" else [str(Path(folder) / "verilator" / "bench")]) + arguments
    output = run_tool(command, folder, f"{stem}.log")
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", output)}
    needed = ["failures", "band", "icode", "count_mid", "count_low", "count_high"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise LogicError(f"{stem}.log has no {', '.join(missing)} line")
    messages = reference_checks(case, case.fit or fit, found, read_trace(trace))
    return int(found["failures"]), messages, found


def reset_test(folder):
    output = run_tool([tool("vvp"), "-n", "reset.vvp"], folder, "reset.log")
    found = re.search(r"(?m)^unknown_outputs = (\d+)$", output)
    samples = re.search(r"(?m)^reset_samples = (\d+)$", output)
    if not found or not samples or int(samples.group(1)) == 0:
        raise LogicError("reset.log has no unknown_outputs or reset_samples line")
    return int(found.group(1))


def code_vectors(count=3000, seed=7):
    """Count triples around the lock point and at the edges, with the code that pump_code gives for each."""
    import random
    generator = random.Random(seed)
    triples = [(0, 64, 150), (105, 0, 150), (105, 64, 0), (150, 64, 105), (100, 64, 100), (127, 64, 129), (20, 64, 236),
               (1023, 1023, 1023), (1, 1, 2)]
    while len(triples) < count:
        mid = generator.randint(40, 90)
        slope = generator.uniform(0.5, 6.0) * 0.07 * 128
        bend = generator.uniform(-0.3, 0.3) * slope
        low = round(2 * mid - slope + bend)
        high = round(2 * mid + slope + bend)
        if 0 <= low <= 1023 and 0 <= high <= 1023:
            triples.append((low, mid, high))
    lines = []
    for low, mid, high in triples:
        code = pump_code(low, mid, high)
        lines.append(f"{low} {mid} {high} {0 if code is None else 1} {0 if code is None else code}")
    return "\n".join(lines) + "\n"


def pump_code_test(folder):
    """Mismatches between the fixed-point pump code in Icarus and pump_code."""
    path = Path(folder) / "pump_code_vectors.txt"
    path.write_text(code_vectors())
    output = run_tool([tool("vvp"), "-n", "pump_code.vvp", f"+vectors={path}"], folder, "pump_code.log")
    found = re.search(r"(?m)^failures = (\d+)$", output)
    vectors = re.search(r"(?m)^vectors = (\d+)$", output)
    if not found or not vectors or int(vectors.group(1)) != len(path.read_text().strip().split("\n")):
        raise LogicError("pump_code.log has no failures line or read fewer vectors than were written")
    return int(found.group(1))


def run_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic" / "run"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def full_bench(fit_path=FIT):
    fit = read_fit(fit_path)
    folder = run_folder()
    build_icarus(folder)
    unknown = reset_test(folder)
    totals = {simulator: 0 for simulator in SIMULATORS}
    totals["icarus"] += pump_code_test(folder)
    figures = {}
    misses = []

    def one(simulator, case):
        failures, messages, found = simulate(simulator, case, fit, folder)
        return simulator, case, failures, messages, found

    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        verilator = pool.submit(build_verilator, folder)
        jobs = [pool.submit(one, "icarus", case) for case in cases(fit)]
        verilator.result()
        jobs += [pool.submit(one, "verilator", case) for case in cases(fit)]
        for job in jobs:
            simulator, case, failures, messages, found = job.result()
            for message in messages:
                print(f"# {simulator} {case.label}: {message}", file=sys.stderr)
            listed = [message for message in messages if message.startswith(LISTED_PREFIX)]
            misses.extend(f"{simulator} {case.label}: {message}" for message in listed)
            totals[simulator] += failures + len(messages) - len(listed)
            figures[simulator, case.label] = found
            summary = " ".join(f"{key} {found[key]:g}" for key in ("band", "icode", "lock_time_us", "gain_error_pct")
                               if key in found)
            print(f"# {simulator} {case.label}: {failures} bench and {len(messages)} reference failures, {summary}",
                  file=sys.stderr)

    for divide in DIVIDES:
        found = figures["icarus", f"cold_n{divide}"]
        if "lock_time_us" in found:
            print(f"lock_time_n{divide}_us = {found['lock_time_us']:.4f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for simulator in SIMULATORS:
        print(f"{simulator}_failures = {totals[simulator]}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    for miss in misses:
        print(f"# {miss}")
    print(f"listed_misses = {len(misses)}")
    print(f"failures = {sum(totals.values())}")
    print(f"unknown_outputs = {unknown}")
    return 0


def cold_start(fit, divide, folder):
    """Seconds from reset until the phase error stays within 5 ps of its settled value, Icarus, cold start at N."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    flatten(fit)
    if divide not in DIVIDES:
        raise LogicError(f"N = {divide} is not one of {DIVIDES}")
    if not (folder / "bench.vvp").exists():
        build_icarus(folder)
    case = Case("cold", divide)
    failures, _, found = simulate("icarus", case, fit, folder)
    if failures:
        raise LogicError(f"the cold start at N = {divide} failed {failures} bench checks, see {folder}")
    return lock_time(*read_trace(folder / f"icarus_{case.label}.trace"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop logic bench in Icarus and Verilator")
    commands = parser.add_subparsers(dest="command")
    single = commands.add_parser("coldstart", help="cold start alone, in Icarus")
    single.add_argument("--fit", required=True)
    single.add_argument("--divide", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "coldstart":
            seconds = cold_start(read_fit(args.fit), args.divide, run_folder() / f"coldstart_n{args.divide}")
            print(f"lock_time_us = {seconds * 1e6:.4f}")
            return 0
        return full_bench()
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
