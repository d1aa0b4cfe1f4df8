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


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COEFFICIENT_LIMITS = (1.620125, 1.629875)


def read_coefficients(folder, corner):
    """Fitted coefficient of each mismatch seed at one corner, from the runs' post logs."""
    values = {}
    for log in sorted(Path(folder).glob(f"{corner}_sample_*/post.log")):
        seed = int(log.parent.name.rsplit("_", 1)[1])
        for line in log.read_text().splitlines():
            if line.startswith("a_eff ="):
                values[seed] = float(line.split("=")[1])
        if seed not in values:
            raise SystemExit(f"plots: no a_eff in {log}")
    if not values:
        raise SystemExit(f"plots: no coefficient runs at {corner} in {folder}")
    return values


def coefficient_plot(folder, output):
    """Resonator coefficient over 20 mismatch seeds at each corner."""
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    low, high = 1.615, 1.635

    # Plot each corner's seeds in its own column
    for column, corner in enumerate(CORNERS):
        values = read_coefficients(folder, corner)
        seeds = sorted(values)
        x = column + np.linspace(-0.3, 0.3, len(seeds))
        y = np.array([values[seed] for seed in seeds])
        inside = (y >= low) & (y <= high)
        axes.plot(x[inside], y[inside], "o", color="tab:blue", markersize=4)

        # Mark the seeds below the axis at its floor
        outside = zip(x[~inside], y[~inside], np.array(seeds)[~inside])
        for index, (position, value, seed) in enumerate(outside):
            axes.plot(position, low + 0.0005, "v", color="tab:red", markersize=6)
            axes.annotate(f"seed {seed}: {value:.3f}", (position, low + 0.0005), xytext=(-20, 8 + 10 * index),
                          textcoords="offset points", fontsize=6, color="tab:red")
    for limit in COEFFICIENT_LIMITS:
        axes.axhline(limit, color="tab:gray", linestyle="--", linewidth=1)
    axes.axhline(13 / 8, color="tab:green", linestyle=":", linewidth=1, label="13/8")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylim(low, high)
    axes.set_ylabel("fitted coefficient")
    axes.set_title("Resonator coefficient, 20 mismatch seeds a corner, schematic, limits dashed", fontsize=9)
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=8, loc="upper left")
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
    parser.add_argument("--coefficients", default=str(run / "coefficient"),
                        help="folder of the coefficient runs")
    arguments = parser.parse_args()
    spectrum_plot(arguments.codes, ROOT / "doc" / "modulator_tt_spectrum.png")
    orbit_plot(arguments.orbit, ROOT / "doc" / "coefficient_orbit.png")
    coefficient_plot(arguments.coefficients, ROOT / "doc" / "coefficient_seeds.png")


if __name__ == "__main__":
    main()
