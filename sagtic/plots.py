"""Small PNG plots for the datasheet."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def lock_transient(time, vctrl, reference, errors, path, title="sagtic_pll at tt, N = 12, schematic"):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    keep = max(1, time.size // 4000)
    upper.plot(time[::keep] * 1e9, vctrl[::keep] * 1e3, linewidth=0.8)
    upper.set_ylabel("vctrl (mV)")
    upper.set_title(title, fontsize=9)
    upper.grid(alpha=0.3)
    lower.plot(reference[:errors.size] * 1e9, errors * 1e12, ".-", markersize=3, linewidth=0.8)
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("div - ref (ps)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def tuning_curves(curves, path, title="ring frequency per band at tt, schematic"):
    """curves: {band: (vctrl volts, frequencies in Hz)}."""
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, (volts, frequencies) in sorted(curves.items()):
        axes.plot(np.asarray(volts), np.asarray(frequencies) / 1e9, "o-", markersize=3, label=f"band {band}")
    axes.axhspan(2.5, 3.5, color="grey", alpha=0.12)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def cold_start(times, errors, path, title="cold start at tt, N = 12, SystemVerilog model with the logic"):
    """Phase error at the PFD per reference cycle from reset, as the logic bench's trace gives it."""
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.plot(np.asarray(times) * 1e6, np.asarray(errors) * 1e12, linewidth=0.8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("time from reset (us)")
    axes.set_ylabel("phase error (ps)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def from_model_run(folder, out, divide=12):
    """Phase noise by source and the cold start, at the lock point of divide, from a model bench's run folder."""
    from . import bench, logic, model

    folder, out = Path(folder), Path(out)
    fit = json.loads((folder / "fit.json").read_text())
    band = model.calibration_band(fit, divide)
    icode = bench.nominal_code(model, fit, divide, band)
    sources = json.loads((folder / "noise.json").read_text())
    key = f"n{divide}_b{band}"
    if key not in sources:
        raise SystemExit(f"{folder / 'noise.json'} holds no sources measured at N = {divide}, band {band}")
    corner = folder.name
    estimate = model.random_jitter(fit, sources[key], divide, band, icode)
    model.plot_phase_noise(estimate["curves"], out / "phase_noise.png",
                           f"phase noise by source at {corner}, N = {divide}, band {band}, icode {icode}")
    times, errors = logic.read_trace(folder / f"coldstart_n{divide}" / f"icarus_cold_n{divide}.trace")
    cold_start(times, errors, out / "cold_start.png",
               f"cold start at {corner}, N = {divide}, SystemVerilog model with the logic")
    print(f"rj_ps = {estimate['rj_ps']:.4f} at N = {divide}, band {band}, icode {icode}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a model bench run folder")
    parser.add_argument("folder", help="the model bench's run folder at one corner, e.g. build/signoff/sagtic/spec/model/tt")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    from_model_run(args.folder, args.out)


if __name__ == "__main__":
    main()
