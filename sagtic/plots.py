"""Small PNG plots for the datasheet."""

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
