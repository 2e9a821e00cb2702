"""Loop figures of a part calibrated at one temperature end and run at the other, on fits made at both ends."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import characterise, model, spice
from . import fit as fitting

ROOT = spice.ROOT
ENDS = (-40, 125)
DIVIDES = (10, 12, 14)


def setting_at(corner, temp, folder):
    setting = characterise.Setting(corner)
    setting.temp = float(temp)
    setting.header = spice.header(corner, temp)
    setting.folder = Path(folder) / f"{corner}_{temp}"
    return setting


def fit_at(corner, temp, folder, workers):
    saved = Path(folder) / f"{corner}_{temp}" / "fit.json"
    if saved.exists():
        return json.loads(saved.read_text())
    fit, _ = characterise.characterise(setting_at(corner, temp, folder), lambda text: None, workers)
    fitting.write(fit, saved)
    return fit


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="bandwidth and peaking after a drift between the temperature ends")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--runs", default=str(ROOT / "build" / "drift"))
    parser.add_argument("--jobs", type=int, default=2, help="characterisations at a time, each two runs at a time")
    args = parser.parse_args(argv)

    jobs = [(corner, temp) for corner in args.corners for temp in ENDS]
    with ThreadPoolExecutor(args.jobs) as pool:
        fits = dict(zip(jobs, pool.map(lambda job: fit_at(*job, args.runs, 2), jobs)))

    failed = 0
    print("corner  calibrated  run at  N   band  icode  vctrl (V)  Kv (GHz/V)  bandwidth (MHz)  peaking (dB)")
    for corner in args.corners:
        for start, end in (ENDS, ENDS[::-1]):
            for divide in DIVIDES:
                try:
                    cases = drifted(fits[corner, start], fits[corner, end], divide)
                except model.ModelError as error:
                    print(f"{corner:6s}  {start:>10d}  {end:>6d}  {divide:<3d} calibration fails: {error}")
                    failed += 1
                    continue
                for case in cases:
                    if "failure" in case:
                        print(f"{corner:6s}  {start:>10d}  {end:>6d}  {divide:<3d} {case['band']:>4d}  {case['icode']:>5d}  "
                              f"no lock: {case['failure']}")
                        failed += 1
                        continue
                    print(f"{corner:6s}  {start:>10d}  {end:>6d}  {divide:<3d} {case['band']:>4d}  {case['icode']:>5d}  "
                          f"{case['vctrl_v']:9.4f}  {case['kv_hz_per_v'] / 1e9:10.2f}  {case['bw_mhz']:15.2f}  "
                          f"{case['peaking_db']:12.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
