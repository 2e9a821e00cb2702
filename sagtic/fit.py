"""Fitted parameters of one corner: curve fits, the value parser for the model decks, and fit.json."""

import json
import math
import re
from pathlib import Path

import numpy as np

CENTRE_V = 0.37
WINDOW_V = (0.28, 0.46)
BANDS = 8
CODES = 32
LEVELS = ("low", "mid", "high")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class FitError(ValueError):
    pass


def parse_values(log, names):
    """{name: value} for each 'name = number' line of a log. A name that is missing, printed empty or followed
    by anything but one finite number raises, as does a measurement that ngspice reports as failed."""
    failed = re.findall(r"(?mi)^\s*\.?meas\w*\s.*\bfailed\b.*$", log)
    if failed:
        raise FitError(f"measurement failed: {failed[0].strip()}")
    found = {}
    for name in names:
        lines = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=(.*)$", log)
        if not lines:
            raise FitError(f"{name}: no line in the log")
        text = lines[-1].strip()
        if not NUMBER.fullmatch(text):
            raise FitError(f"{name}: '{text}' is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise FitError(f"{name}: {text} is not finite")
        found[name] = value
    return found


def quadratic(levels, values, centre=CENTRE_V):
    """[c0, c1, c2] of c0 + c1 (v - centre) + c2 (v - centre)^2 through three points or more (least squares)."""
    levels, values = np.asarray(levels, float), np.asarray(values, float)
    if levels.shape != values.shape or levels.size < 3 or np.unique(levels).size < 3:
        raise FitError("a quadratic needs three distinct levels or more, one value each")
    c2, c1, c0 = np.polyfit(levels - centre, values, 2)
    return [float(c0), float(c1), float(c2)]


def line(levels, values, centre=CENTRE_V):
    """[a0, a1] of a0 + a1 (v - centre), least squares."""
    levels, values = np.asarray(levels, float), np.asarray(values, float)
    if levels.shape != values.shape or levels.size < 2 or np.unique(levels).size < 2:
        raise FitError("a line needs two distinct levels or more, one value each")
    a1, a0 = np.polyfit(levels - centre, values, 1)
    return [float(a0), float(a1)]


def power_law(levels, values, reference=CENTRE_V):
    """(value at reference, exponent) of value = a (v / reference)^p, least squares in logs."""
    levels, values = np.asarray(levels, float), np.asarray(values, float)
    if levels.size < 2 or np.any(levels <= 0) or np.any(values <= 0):
        raise FitError("a power law needs two positive points or more")
    exponent, intercept = np.polyfit(np.log(levels / reference), np.log(values), 1)
    return float(np.exp(intercept)), float(exponent)


def ring_hz(fit, band, vctrl):
    c0, c1, c2 = fit["ring"][str(band)]
    return c0 + c1 * (vctrl - CENTRE_V) + c2 * (vctrl - CENTRE_V) ** 2


def lock_band(fit, target_hz):
    """The band whose curve at the mid preset lies nearest the target."""
    level = fit["vpre"]["mid"]
    return min(range(BANDS), key=lambda band: abs(ring_hz(fit, band, level) - target_hz))


# validation

def need(table, path):
    value = table
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise FitError(f"fit has no {path}")
        value = value[key]
    return value


def finite(table, path, positive=False):
    value = need(table, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{path} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise FitError(f"{path} must be positive, not {value!r}")
    return value


def numbers(table, path, count):
    values = need(table, path)
    if not isinstance(values, list) or len(values) != count:
        raise FitError(f"{path} must be a list of {count} numbers")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{path}[{index}] must be a finite number, not {value!r}")
    return values


def validate(fit):
    """Raise FitError unless every key of the fit is present and sane; return the fit."""
    need(fit, "corner")
    finite(fit, "vdd", positive=True)
    finite(fit, "temp")
    for name in ("rspread", "cspread", "fref"):
        finite(fit, name, positive=True)

    levels = [finite(fit, f"vpre.{level}", positive=True) for level in LEVELS]
    if not levels[0] < levels[1] < levels[2]:
        raise FitError(f"vpre levels must rise from low to high, not {levels}")

    grid = np.linspace(*WINDOW_V, 37)
    for band in range(BANDS):
        c0, c1, c2 = numbers(fit, f"ring.{band}", 3)
        frequency = c0 + c1 * (grid - CENTRE_V) + c2 * (grid - CENTRE_V) ** 2
        if np.any(frequency <= 0):
            raise FitError(f"band {band} has a frequency at or below zero in the window")
        if np.any(np.diff(frequency) <= 0):
            raise FitError(f"band {band} frequency does not rise with vctrl over {WINDOW_V[0]} to {WINDOW_V[1]} V")
    current = numbers(fit, "ring_current", 2)
    if current[0] <= 0:
        raise FitError("ring_current must be positive at the centre of the window")

    for side in ("up", "down"):
        if any(value <= 0 for value in numbers(fit, f"pump.{side}", CODES)):
            raise FitError(f"pump.{side} holds a current at or below zero")
    for name in ("filter.r1", "filter.c1", "filter.c2", "regulator.pole_hz", "regulator.gain",
                 "regulator.vctrl_max_v", "pfd.delay_s", "pfd.reset_s", "pfd.wide_s", "divider.delay_s",
                 "settle.bias_s", "settle.preset_s"):
        finite(fit, name, positive=True)
    return fit


def write(fit, path):
    validate(fit)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(fit, indent=1) + "\n")


def read(path):
    try:
        fit = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    return validate(fit)
