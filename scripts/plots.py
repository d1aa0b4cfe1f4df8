"""Datasheet plots from the last sign-off run"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lasso_notch import NOTCH_HZ, SAMPLE_RATE_HZ  # noqa: E402
from lasso_notch.files import code_levels, read_codes  # noqa: E402
from lasso_notch.files import read_table  # noqa: E402


def spectrum_plot(codes_path, output):
    """Output spectrum of the typical 160-clock run."""
    levels = code_levels(read_codes(codes_path))
    count = len(levels)
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft((levels - levels.mean()) * window)) / (np.sum(window) / 2)
    frequency = np.arange(len(spectrum)) * SAMPLE_RATE_HZ / count
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency / 1e6, 20 * np.log10(np.maximum(spectrum, 1e-9) / 3.5), color="tab:blue")
    axes.axvline(NOTCH_HZ / 1e6, color="tab:red", linestyle=":", label="NTF zero, 6.415 MHz")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS (Hann)")
    axes.set_title(f"Transistor-level output, tt, {count} clocks, -6 dBFS at 6.4 MHz", fontsize=9)
    axes.set_ylim(-80, 5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def orbit_plot(table_path, output):
    """x1 of the free-running resonator, one sample a clock."""
    x1 = read_table(table_path, ("n", "x1"))["x1"]
    figure, axes = plt.subplots(figsize=(6, 2.6), dpi=100)
    axes.plot(np.arange(len(x1)), x1, "o-", color="tab:blue")
    axes.set_xlabel("clock")
    axes.set_ylabel("x1 (V, differential)")
    axes.set_title("Free-running resonator at tt after clear, mismatch seed 1, DAC held at +1.5 steps", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    run = ROOT / "build" / "signoff" / "lasso_notch" / "spec"
    parser.add_argument("--codes", default=str(run / "modulator_tt" / "tt" / "codes.txt"),
                        help="code file of a modulator_tt run")
    parser.add_argument("--orbit", default=str(run / "coefficient" / "tt_sample_1" / "x1.txt"),
                        help="x1 table of a coefficient run")
    arguments = parser.parse_args()
    spectrum_plot(arguments.codes, ROOT / "doc" / "modulator_tt_spectrum.png")
    orbit_plot(arguments.orbit, ROOT / "doc" / "coefficient_orbit.png")


if __name__ == "__main__":
    main()
