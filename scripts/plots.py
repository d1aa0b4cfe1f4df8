"""Datasheet plots from the last sign-off run"""

import argparse
import importlib.util
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lasso_notch import BAND_HZ, FULL_SCALE_STEPS, NOTCH_HZ, SAMPLE_RATE_HZ  # noqa: E402
from lasso_notch.files import code_levels, read_codes  # noqa: E402
from lasso_notch.files import read_table  # noqa: E402


def code_spectrum(codes_path):
    """Return the frequencies, the Hann-windowed amplitude spectrum and the length of a code record."""
    levels = code_levels(read_codes(codes_path))
    count = len(levels)
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft((levels - levels.mean()) * window)) / (np.sum(window) / 2)
    return np.arange(len(spectrum)) * SAMPLE_RATE_HZ / count, spectrum, count


def spectrum_plot(codes_path, output):
    """Output spectrum of the typical 160-clock run."""
    frequency, spectrum, count = code_spectrum(codes_path)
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
    axes.set_title("Resonator coefficient, 20 mismatch seeds a corner, INT1 extracted, limits dashed", fontsize=9)
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


MODEL_SOURCE = "model with parameters from block simulations, INT1 extracted"
MODEL_LINE = re.compile(r"^model_sndr: ([+-]\d+\.\d) dBFS, SNDR (\S+) dB")


def model_levels():
    """Input levels of the model_sndr sweep, read from its bench."""
    path = ROOT / "benches" / "model_sndr.py"
    spec = importlib.util.spec_from_file_location("model_sndr", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return [float(level) for level in module.LEVELS_DBFS]


def model_spectrum_plot(codes_path, output):
    """Output spectrum of the model at -6 dBFS, whole record and around the notch."""
    frequency, spectrum, count = code_spectrum(codes_path)
    level = 20 * np.log10(np.maximum(spectrum, 1e-12) / FULL_SCALE_STEPS)
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)

    # Plot the whole record and the notch
    for axes, span in ((whole, (0, SAMPLE_RATE_HZ / 2)), (zoom, (NOTCH_HZ - 1e6, NOTCH_HZ + 1e6))):
        inside = (frequency >= span[0]) & (frequency <= span[1])
        axes.axvspan((NOTCH_HZ - BAND_HZ / 2) / 1e6, (NOTCH_HZ + BAND_HZ / 2) / 1e6, color="tab:green",
                     alpha=0.3, label="160 kHz band")
        axes.plot(frequency[inside] / 1e6, level[inside], color="tab:blue", linewidth=0.5)
        axes.set_xlabel("frequency (MHz)")
        axes.grid(alpha=0.3)
    whole.set_ylabel("dBFS (Hann)")
    whole.set_ylim(-140, 5)
    whole.legend(fontsize=8, loc="lower left")
    zoom.set_title("around the notch at 6.415 MHz", fontsize=8)
    figure.suptitle(f"Output spectrum, tt, {count} clocks, -6 dBFS tone at 6.415 MHz\n({MODEL_SOURCE})",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def read_model_sndr(log_path, levels):
    """SNDR at each level of one corner's model_sndr run, from its command log."""
    values = {}
    for line in Path(log_path).read_text().splitlines():
        match = MODEL_LINE.match(line)
        if match:
            values[float(match.group(1))] = float(match.group(2))
    missing = [level for level in levels if level not in values]
    if missing:
        raise SystemExit(f"plots: no SNDR at {', '.join(f'{level:+.1f}' for level in missing)} dBFS in {log_path}")
    return [values[level] for level in levels]


def model_sndr_plot(folder, output):
    """SNDR against input level at each corner, from the model_sndr runs."""
    levels = model_levels()
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)

    # Plot each corner's sweep
    for corner in CORNERS:
        log_path = Path(folder) / corner / "command.log"
        print(f"plots: reading {log_path}")
        axes.plot(levels, read_model_sndr(log_path, levels), "o-", markersize=3, label=corner)
    axes.axhline(56, color="tab:gray", linestyle="--", linewidth=1, label="peak limit, 56 dB")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 160 kHz (dB)")
    axes.set_title(f"SNDR against input level at each corner\n({MODEL_SOURCE})", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


PLOTS = ("spectrum", "orbit", "coefficients", "model_spectrum", "model_sndr")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    run = ROOT / "build" / "signoff" / "lasso_notch" / "spec"
    parser.add_argument("--codes", default=str(run / "modulator_tt" / "tt" / "codes.txt"),
                        help="code file of a modulator_tt run")
    parser.add_argument("--orbit", default=str(run / "coefficient" / "tt_sample_1" / "x1.txt"),
                        help="x1 table of a coefficient run")
    parser.add_argument("--coefficients", default=str(run / "coefficient"),
                        help="folder of the coefficient runs")
    parser.add_argument("--model", default=str(run / "model_sndr"),
                        help="folder of the model_sndr runs, one folder a corner")
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=list(PLOTS),
                        help="plots to draw (default: all)")
    arguments = parser.parse_args()

    # Draw the chosen plots
    model = Path(arguments.model)
    if "spectrum" in arguments.plots:
        spectrum_plot(arguments.codes, ROOT / "doc" / "modulator_tt_spectrum.png")
    if "orbit" in arguments.plots:
        orbit_plot(arguments.orbit, ROOT / "doc" / "coefficient_orbit.png")
    if "coefficients" in arguments.plots:
        coefficient_plot(arguments.coefficients, ROOT / "doc" / "coefficient_seeds.png")
    if "model_spectrum" in arguments.plots:
        model_spectrum_plot(model / "tt" / "codes_-6.0dBFS.txt", ROOT / "doc" / "model_spectrum.png")
    if "model_sndr" in arguments.plots:
        model_sndr_plot(model, ROOT / "doc" / "model_sndr.png")


if __name__ == "__main__":
    main()
