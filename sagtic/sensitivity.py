"""Spacing change for a +10 mV threshold offset on one device at a time, on the spacing deck retuned to 3.0 GHz."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import loop, measure, mismatch, model, spacing, spice
from .bench import cpu_seconds, report

STEP_V = 0.010

# roles by cell, device type and the net its gate sits on. the first device of a role in netlist order is probed,
# and every device of the role is taken to move its own spacings by as much, which the ring's rotation and the
# pseudo-differential pair's symmetry give. buffers 1 and 3 drive the phases, 2 and 4 only load their taps.
ROLES = (
    ("ring nmos main", r"^xring\.xstage\w+\.n\d+$", "nmos", ("ia", "ib")),
    ("ring pmos main", r"^xring\.xstage\w+\.n\d+$", "pmos", ("ia", "ib")),
    ("ring nmos keeper", r"^xring\.xstage\w+\.n\d+$", "nmos", ("oa", "ob")),
    ("ring pmos keeper", r"^xring\.xstage\w+\.n\d+$", "pmos", ("oa", "ob")),
    ("band nmos switch", r"^xring\.xband\d\.n\d+$", "nmos", None),
    ("band pmos switch", r"^xring\.xband\d\.n\d+$", "pmos", None),
    ("restore nmos, phase buffer", r"^xbuffer\.xrestore[13]\w*\.n\d+$", "nmos", None),
    ("restore pmos, phase buffer", r"^xbuffer\.xrestore[13]\w*\.n\d+$", "pmos", None),
    ("shape nmos, phase buffer", r"^xbuffer\.xshape[13]\.n\d+$", "nmos", None),
    ("shape pmos, phase buffer", r"^xbuffer\.xshape[13]\.n\d+$", "pmos", None),
    ("drive nmos, phase buffer", r"^xbuffer\.xdrive[13]\.n\d+$", "nmos", None),
    ("drive pmos, phase buffer", r"^xbuffer\.xdrive[13]\.n\d+$", "pmos", None),
    ("restore nmos, dummy buffer", r"^xbuffer\.xrestore[24]\w*\.n\d+$", "nmos", None),
    ("restore pmos, dummy buffer", r"^xbuffer\.xrestore[24]\w*\.n\d+$", "pmos", None),
)
# the bias, regulator and band-bit shifters move every tap alike, so retuning takes their offsets out
COMMON = r"^(xbias|xregulator|xring\.xshift)"


class SensitivityError(RuntimeError):
    pass


def devices(lines):
    """{path: (model, gate net, drain net)} of every N device, from the deck's logical lines."""
    definitions, top = mismatch.split(lines)
    found = {}

    def walk(body, prefix):
        for source, number, line in body:
            first = line[0].lower()
            if first == "x":
                name, _, cell, _ = mismatch.instance(line, definitions, f"{source}:{number}")
                walk(definitions[cell].body, f"{prefix}{name.lower()}.")
            elif first == "n":
                tokens = mismatch.device(line, f"{source}:{number}")
                found[prefix + tokens[0].lower()] = (tokens[5].lower().split("_")[0], tokens[2].lower(), tokens[1].lower())
    walk(top, "")
    return found


def roles(found, band):
    """[(role, probed path, count)] for every role with devices. Band switches count only where their weight is on
    in band, since an open switch hides its capacitor and its offset."""
    table = []
    for name, pattern, kind, gates in ROLES:
        members = [path for path, (device_model, gate, _) in found.items()
                   if re.match(pattern, path) and device_model == kind and (gates is None or gate in gates)]
        groups = {None: members}
        if name.startswith("band"):
            groups = {}
            for path in members:
                bit = switch_bit(path)
                if bit is None:
                    raise SensitivityError(f"{path} is no band switch")
                if band >> bit & 1:
                    groups.setdefault(bit, []).append(path)
        for bit, group in sorted(groups.items(), key=lambda item: -1 if item[0] is None else item[0]):
            if not group:
                continue
            drains = [path for path in group if found[path][2] in ("oa", "a")]
            label = name if bit is None else f"{name}, bit {bit}"
            table.append((label, (drains or group)[0], len(group)))
    return table


def switch_bit(path):
    """Band bit of a ring_band switch from its device number (n1, n2 on bit 0, n3, n4 on bit 1, n5, n6 on bit 2)."""
    match = re.search(r"\.n(\d+)$", path)
    if not match:
        return None
    number = int(match.group(1))
    return (number - 1) // 2 if 1 <= number <= 6 else None


def rss(changes, count):
    """Spread per spacing from one device's spacing changes and the number of devices that share them."""
    changes = np.asarray(changes, float)
    if changes.shape != (len(spacing.PHASES),) or not np.all(np.isfinite(changes)):
        raise SensitivityError(f"a device needs {len(spacing.PHASES)} finite spacing changes")
    if count < 1:
        raise SensitivityError(f"a role needs at least one device, not {count}")
    return float(np.sqrt(count * np.mean(changes ** 2)))


def total(rows):
    """Root-sum-square per spacing over every role, from (changes, count) pairs."""
    if not rows:
        raise SensitivityError("no role to sum")
    return float(np.sqrt(sum(rss(changes, count) ** 2 for changes, count in rows)))


class Probe(spacing.Bench):
    """The spacing bench with one device at +10 mV in place of a seed's offsets."""

    def netlist(self, seed):
        with self.lock:
            if seed not in self.netlists:
                lines = self.cells + mismatch.logical_lines(self.deck, str(spacing.DECK), spacing.DECK.parent)
                definitions, top = mismatch.split(lines)
                paths = mismatch.devices(definitions, top)
                if seed is not None and seed not in paths:
                    raise SensitivityError(f"no device {seed}")
                offsets = {path: STEP_V if path == seed else 0.0 for path in paths}
                self.netlists[seed] = mismatch.place(definitions, top, offsets), {}
            return self.netlists[seed]


def main(argv=None):
    parser = argparse.ArgumentParser(description="one-device spacing sensitivity at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lift", type=float, default=0.0,
                        help="volts above the mid preset at which the band is chosen, for a lock point moved up")
    parser.add_argument("--band", type=int, help="band to run in, in place of the search")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time, in place of $SAGTIC_JOBS")
    args = parser.parse_args(argv)
    setting = loop.Setting(args.corner, "sensitivity")
    log = loop.notebook(setting, "sensitivity")

    start = cpu_seconds()
    try:
        workers = args.jobs or spacing.jobs()
        bench = Probe(setting)
        lines = bench.cells + mismatch.logical_lines(bench.deck, str(spacing.DECK), spacing.DECK.parent)
        found = devices(lines)
        band = spacing.band_search(bench, log, args.lift) if args.band is None else args.band
        nominal = bench.retune(band, args.lift, spacing.FIRST_GAIN_HZ_PER_V)
        bench.settle(nominal)

        # the probes resume from the settled run without offsets, so the reference does as well
        slope = bench.slope(band, nominal["dvctrl"])
        nominal = bench.retune(band, nominal["dvctrl"], slope)
        centred = spacing.scaled(nominal["spacings"], nominal["frequency"])
        log(f"without offsets: band {band}, vctrl {nominal['dvctrl'] * 1e3:+.2f} mV from the mid preset, "
            f"vreg {nominal['vreg']:.4f} V, slope {slope / 1e9:.2f} GHz/V, "
            f"spacings {' '.join(f'{value * 1e12:.3f}' for value in centred)} ps")
        table = roles(found, band)
        common = sum(1 for path in found if re.match(COMMON, path))
        with ThreadPoolExecutor(workers) as pool:
            runs = list(pool.map(lambda row: bench.retune(band, nominal["dvctrl"], slope, row[1]), table))
        rows = []
        for (name, path, count), found_run in zip(table, runs):
            changes = spacing.scaled(found_run["spacings"], found_run["frequency"]) - centred
            rows.append((changes * 1e12, count))
            log(f"{name}: {path}, {count} devices, changes {' '.join(f'{value * 1e12:+.3f}' for value in changes)} ps, "
                f"norm {np.linalg.norm(changes) * 1e12:.3f} ps, share {rss(changes * 1e12, count):.3f} ps")
        counted = sum(count for _, _, count in table)
        log(f"{counted} devices in {len(table)} roles, {common} bias, regulator and shifter devices left out, "
            f"{len(found) - counted - common} others left out")
        spread = total(rows)
    except (spice.SimulationError, measure.MeasureError, mismatch.NetlistError, model.ModelError,
            spacing.SpacingError, SensitivityError, OSError) as error:
        text = str(error).split(": ")[0] if isinstance(error, spice.SimulationError) else str(error)
        log(f"failed: {type(error).__name__}: {text}")
        return 1

    for (name, _, count), (changes, _) in zip(table, rows):
        report("share_ps_" + re.sub(r"\W+", "_", name).strip("_"), rss(changes, count), 3)
    report("rss_ps", spread, 3)
    report("band", band, 0)
    report("vreg_v", nominal["vreg"], 4)
    report("slope_ghz_per_v", slope / 1e9, 3)
    report("cpu_s", cpu_seconds() - start, 1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
