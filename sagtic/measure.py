"""Edge times, frequency, phase wander and power from simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            if not names:
                raise MeasureError(f"{path}: no column names")
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names over {data.shape[1] if data.size else 0} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def edges(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, by linear interpolation."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal, one-dimensional and hold two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    keep = np.concatenate([np.diff(time) > 0, [True]])
    time, signal = time[keep], signal[keep]
    above = signal > level
    step = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[step]) / (signal[step + 1] - signal[step])
    return time[step] + fraction * (time[step + 1] - time[step])


def frequency(times, last=None):
    """Mean frequency over the last edges (all when last is None)."""
    times = np.asarray(times, float)[-(last + 1) if last else None:]
    if times.size < 2:
        raise MeasureError("frequency needs two edges or more")
    return (times.size - 1) / (times[-1] - times[0])


def phase_errors(reference, divided):
    """Divider edge minus the nearest reference edge, one value per reference edge that has a divider edge."""
    reference, divided = np.asarray(reference, float), np.asarray(divided, float)
    if reference.size < 2 or divided.size < 1:
        raise MeasureError("phase error needs two reference edges and one divider edge")
    period = np.median(np.diff(reference))
    errors = []
    for edge in reference:
        nearest = divided[np.argmin(np.abs(divided - edge))]
        if abs(nearest - edge) < period / 2:
            errors.append(nearest - edge)
    if not errors:
        raise MeasureError("no divider edge lies within half a period of a reference edge")
    return np.array(errors)


def wander(reference, divided, cycles=16):
    """Peak-to-peak phase error over the last cycles reference edges."""
    errors = phase_errors(reference, divided)
    if errors.size < cycles:
        raise MeasureError(f"only {errors.size} phase errors, {cycles} needed")
    return float(np.ptp(errors[-cycles:]))


def average_power(time, current, volts, start, stop):
    """Mean power drawn from a supply of fixed volts, over [start, stop]; current flows out of the supply."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return volts * np.trapezoid(values, grid) / (stop - start)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="phase error of a divided clock against its reference")
    parser.add_argument("table", help="wrdata file with wr_singlescale and wr_vecnames")
    parser.add_argument("--reference", default="v(ref)")
    parser.add_argument("--divided", default="v(div)")
    parser.add_argument("--level", type=float, default=0.35)
    parser.add_argument("--cycles", type=int, default=16)
    args = parser.parse_args(argv)
    table = read_table(args.table)
    time = table["time"]
    reference = edges(time, table[args.reference], args.level)
    divided = edges(time, table[args.divided], args.level)
    errors = phase_errors(reference, divided)
    for start in range(0, errors.size - args.cycles + 1, args.cycles):
        window = errors[start:start + args.cycles]
        print(f"cycles {start:4d} to {start + args.cycles - 1:4d}: mean {window.mean() * 1e12:8.2f} ps, "
              f"peak-to-peak {np.ptp(window) * 1e12:7.2f} ps")
    print(f"wander_ps = {wander(reference, divided, args.cycles) * 1e12:.4f}")


if __name__ == "__main__":
    main()
