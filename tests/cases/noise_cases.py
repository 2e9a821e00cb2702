"""Writes noise_spectrum.txt and noise_garbled.txt, ngspice ascii noise spectra with known per-device densities."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
ROWS = [(1e3, 3e-12, 4e-12), (1e6, 6e-12, 8e-12), (1e9, 0.3e-12, 0.4e-12)]


def main():
    head = ["Title: * noise case written by tests/cases/noise_cases.py", "Date: none",
            "Plotname: Noise Spectral Density Curves", "Flags: real", "No. Variables: 6", f"No. Points: {len(ROWS)}",
            "Variables:", "\t0\tfrequency\tfrequency grid=3", "\t1\tinoise_spectrum\tvoltage-density",
            "\t2\tonoise_n.xa.n1\tvoltage-density", "\t3\tonoise_n.xa.n1_id\tvoltage-density",
            "\t4\tonoise_r.xb.r1\tvoltage-density", "\t5\tonoise_spectrum\tvoltage-density", "Values:"]
    body = []
    for index, (frequency, first, second) in enumerate(ROWS):
        values = [frequency, 1e-9, first, first, second, (first ** 2 + second ** 2) ** 0.5]
        body.append(f" {index}\t{values[0]:.15e}")
        body += [f"\t{value:.15e}" for value in values[1:]]
    (HERE / "noise_spectrum.txt").write_text("\n".join(head + body) + "\n")
    # the last value is missing
    (HERE / "noise_garbled.txt").write_text("\n".join(head + body[:-1]) + "\n")


if __name__ == "__main__":
    main()
