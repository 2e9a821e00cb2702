"""The whole loop on transistors: presets from short ring runs at the corner, then a phase step until settled."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

ROOT = spice.ROOT
CELLS = ["bias", "pfd", "chargepump", "loopfilter", "regulator", "ring", "qbuffer", "divider"]
REFERENCE_HZ = 250e6
TARGET_HZ = 3.0e9
DIVIDE = 12
STEP_S = 200e-12
SETTLE_S = 300e-9
LOAD_F = 10e-15
WINDOW_V = (0.28, 0.46)
# pump current for the planned loop gain: 46 uA at 5 GHz/V
GAIN_PRODUCT = 46e-6 * 5e9
UNIT_A = 2.5e-6
SELECT = {"mid": (0, 0), "high": (1, 0), "low": (0, 1)}
# 2.5 ps keeps the ring period within 0.15% of a 0.5 ps run at 40% of the CPU time of 1 ps
MAX_STEP_S = 2.5e-12
RING_RUN_S = 8e-9
# the interpolated preset misses the lock point by about 2 mV, a 0.5% frequency error that the
# loop then removes with the 125 ns time constant of R1 and C1, so the preset is refined on the
# whole loop with the pump held off
PROBES = 2
PROBE_S = 12e-9


class Setting:
    """Where the runs go and what they include: signoff's header and netlist, or the project's own."""

    def __init__(self, corner):
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = f'.include "{os.environ["SIGNOFF_NETLIST"]}"'
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", corner)
        else:
            self.header = spice.header(corner)
            self.cells = "\n".join(f'.include "{ROOT / "cells" / name}.spice"' for name in CELLS)
            self.folder = ROOT / "build" / "runs" / f"loop_{corner}"
            self.vdd = spice.corners()[corner]["vdd"]
            self.corner = corner
        self.folder.mkdir(parents=True, exist_ok=True)


def controls(setting, band, icode, select, preset):
    bits = {f"band{bit}": band >> bit & 1 for bit in range(3)} | {f"icode{bit}": icode >> bit & 1 for bit in range(5)}
    bits |= {"nsel0": 1, "nsel1": 0, "vsel0": SELECT[select][0], "vsel1": SELECT[select][1], "en": 1, "pre": int(preset is None)}
    return [f"V{name} {name} 0 {setting.vdd * level}" for name, level in bits.items()]


def kick(prefix, preset=None):
    """A snapshot of a running ring on every tap, so the operating point is unique and the ring starts at once."""
    high, taps = WINDOW_V[0], {"p1": 1, "p2": 0, "p3": 0, "p4": 0, "n1": 0, "n2": 1, "n3": 1, "n4": 1}
    values = [f"v({prefix}{tap})={high * level}" for tap, level in taps.items()]
    if preset is not None:
        # the self-biased buffers rest at mid-rail, which leaves the divider's dynamic nodes undefined
        values += [f"v(xpll.vctrl)={preset:.5f}", f"v(xpll.xfilter.zero)={preset:.5f}", "v(xpll.divclk)=0"]
    return ".ic " + " ".join(values)


def ending(stop, probes):
    return [f".tran 1p {stop:.6e} 0 {MAX_STEP_S:g}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "run", f"wrdata waves.txt {probes}", "rusage time", ".endc"]


def ring_deck(setting, band, select, stop):
    """The ring path alone: bias, preset filter, regulator, ring and buffers, with vctrl held at vpre."""
    lines = [setting.cells, ".param wscale=1", ".option method=trap", "Vdd vdd 0 {vdd}"]
    lines += controls(setting, band, 0, select, None)
    lines += ["xbias vdd 0 en vsel0 vsel1 ibp ibn vpre bias", "xfilter vctrl vpre pre 0 loopfilter",
              "xregulator vdd 0 en vctrl vreg ibn regulator",
              "xring vreg 0 band0 band1 band2 p1 n1 p2 n2 p3 n3 p4 n4 ring",
              "xbuffer vdd 0 vreg p1 n1 p2 n2 p3 n3 p4 n4 i ib q qb divclk qbuffer"]
    lines += [f"Cload{name} {name} 0 {LOAD_F:g}" for name in ("i", "ib", "q", "qb")]
    lines += [f"Cwire{net} {net} 0 0.15f" for net in ("ibp", "ibn", "vpre", "vctrl", "vreg", "p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4")]
    lines += ["Cdivclk divclk 0 1f", kick("")]
    return "\n".join(lines + ending(stop, "v(i) v(vctrl)"))


def deck(setting, band, icode, stop, preset, reference_delay=None, probes="v(i)"):
    """The whole loop, sagtic_pll, from a vctrl preset, with the reference starting at reference_delay."""
    vdd = setting.vdd
    lines = [setting.cells, f'.include "{ROOT / "cells" / "sagtic_pll.spice"}"',
             f'.include "{ROOT / "build" / "leaf" / "bench" / "bench_buffer.spice"}"', ".param wscale=1",
             ".option method=trap", "Vdd vdd 0 {vdd}"]
    lines += controls(setting, band, icode, "mid", preset)
    lines.append(f"Vrstb rstb 0 pwl(0 0 0.5n 0 0.52n {vdd})")
    if reference_delay is not None:
        enable = max(reference_delay - 1e-9, 0.6e-9)
        lines.append(f"Vpfden pfden 0 pwl(0 0 {enable:.6e} 0 {enable + 20e-12:.6e} {vdd})")
        period = 1 / REFERENCE_HZ
        lines.append(f"Vsource refsource 0 pulse(0 {vdd} {reference_delay:.6e} 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})")
    else:
        lines += ["Vpfden pfden 0 0", "Vsource refsource 0 0"]
    lines += ["Rsource refsource refin 1k", "xdriver refin ref vdd 0 bench_buffer",
              "xpll vdd 0 ref en pfden pre vsel0 vsel1 band0 band1 band2 icode0 icode1 icode2 icode3 icode4",
              "+ nsel0 nsel1 rstb i ib q qb div wide sagtic_pll"]
    lines += [f"Cload{name} {name} 0 {LOAD_F:g}" for name in ("i", "ib", "q", "qb")]
    lines += ["Cdiv div 0 1f", "Cwide wide 0 1f", "Cref refin 0 1f", kick("xpll.", preset)]
    return "\n".join(lines + ending(stop, probes))


def simulate(setting, text, name):
    """KLU runs the transient about 16% faster, but its operating point failed on the ring path at ff, and finer gmin
    stepping rescued one whole-loop probe at ff. So a failed run is repeated with each of those settings in turn. The
    whole loop at ff still fails with all three."""
    for options in ("klu", "", "gminsteps=50"):
        try:
            return spice.run(text.replace(".option method=trap", f".option method=trap {options}"), setting.folder / name, name,
                             setting.header)
        except spice.SimulationError as error:
            failure = error
    raise failure


def ring_frequency(setting, band, select, name):
    folder = setting.folder / name
    simulate(setting, ring_deck(setting, band, select, RING_RUN_S), name)
    table = measure.read_table(folder / "waves.txt")
    rising = measure.edges(table["time"], table["v(i)"], setting.vdd / 2)
    rising = rising[rising > RING_RUN_S / 2]
    late = table["time"] > RING_RUN_S / 2
    return measure.frequency(rising), float(np.mean(table["v(vctrl)"][late]))


def presets(setting, log):
    """Band by binary search at vpre, then the lock voltage and gain from the neighbours at vpre +/- 0.07 V."""
    measured = {}

    def at(band, select="mid"):
        if (band, select) not in measured:
            measured[band, select] = ring_frequency(setting, band, select, f"ring_b{band}_{select}")
            frequency, level = measured[band, select]
            log(f"band {band} at vsel {select}: {frequency / 1e9:.4f} GHz, vctrl {level:.4f} V")
        return measured[band, select][0]

    band = 0
    for bit in (4, 2, 1):
        if at(band + bit) > TARGET_HZ:
            band += bit
    candidates = [band, min(band + 1, 7)] if at(band) > TARGET_HZ else [max(band - 1, 0), band]
    band = min(candidates, key=lambda code: abs(at(code) - TARGET_HZ))
    for select in ("low", "high"):
        at(band, select)
    frequencies, levels = map(np.array, zip(*sorted(measured[band, select] for select in ("low", "mid", "high"))))
    if not frequencies[0] <= TARGET_HZ <= frequencies[-1]:
        raise RuntimeError(f"band {band} spans {frequencies[0] / 1e9:.3f} to {frequencies[-1] / 1e9:.3f} GHz and misses 3.0 GHz")
    lock = float(np.interp(TARGET_HZ, frequencies, levels))
    side = 1 if TARGET_HZ > frequencies[1] else 0
    gain = float((frequencies[side + 1] - frequencies[side]) / (levels[side + 1] - levels[side]))
    return band, lock, gain


def pump_code(gain):
    current = GAIN_PRODUCT / gain
    return int(np.clip(round(current / UNIT_A - 8), 0, 31))


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed loop on transistors at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    args = parser.parse_args(argv)
    setting = Setting(args.corner)
    notes = open(setting.folder / "loop_notes.txt", "w")

    def log(text):
        print(text, file=notes, flush=True)
        print("# " + text, file=sys.stderr, flush=True)

    try:
        band, lock, gain = presets(setting, log)
        icode = pump_code(gain)
        log(f"band {band}, vctrl preset {lock:.4f} V, ring gain {gain / 1e9:.3f} GHz/V, icode {icode}")

        history = []
        for attempt in range(PROBES):
            name = f"probe{attempt}"
            simulate(setting, deck(setting, band, icode, PROBE_S, lock, probes="v(i) v(div)"), name)
            table = measure.read_table(setting.folder / name / "waves.txt")
            rising = measure.edges(table["time"], table["v(i)"], setting.vdd / 2)
            error = measure.frequency(rising[rising > PROBE_S / 2]) - TARGET_HZ
            log(f"probe {attempt}: vctrl {lock:.5f} V gives {error / 1e6:+.2f} MHz")
            history.append((lock, error))
            slope = gain
            if len(history) > 1 and history[-1][0] != history[-2][0]:
                slope = (history[-1][1] - history[-2][1]) / (history[-1][0] - history[-2][0])
            lock -= error / slope
        divided = measure.edges(table["time"], table["v(div)"], setting.vdd / 2)
        divided = divided[divided > PROBE_S / 2]
        if divided.size == 0:
            raise RuntimeError(f"the divider gave no edge in the second half of the probe")
        delay = divided[0] - STEP_S
        stop = delay + SETTLE_S

        whole = deck(setting, band, icode, stop, lock, delay, probes="v(ref) v(div) v(xpll.vctrl) i(vdd)")
        simulate(setting, whole, "whole")
        table = measure.read_table(setting.folder / "whole" / "waves.txt")
    except (spice.SimulationError, measure.MeasureError, RuntimeError) as error:
        log(f"failed: {error}")
        return 1

    time = table["time"]
    reference = measure.edges(time, table["v(ref)"], setting.vdd / 2)
    divided = measure.edges(time, table["v(div)"], setting.vdd / 2)
    errors = measure.phase_errors(reference, divided)
    log("phase error per reference cycle, ps: " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    start, stop_window = reference[-17], reference[-1]
    power = measure.average_power(time, -table["i(vdd)"], setting.vdd, start, stop_window)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"band = {band}")
    print(f"icode = {icode}")
    print(f"vctrl_preset_v = {lock:.5f}")
    print(f"ring_gain_ghz_per_v = {gain / 1e9:.4f}")
    print(f"start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"wander_ps = {measure.wander(reference, divided, 16) * 1e12:.4f}")
    print(f"final_error_ps = {np.mean(errors[-16:]) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    from . import plots
    title = f"sagtic_pll at {setting.corner}, N = {DIVIDE}, schematic"
    plots.lock_transient(time, table["v(xpll.vctrl)"], reference, errors, args.plot or setting.folder / "lock_transient.png", title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
