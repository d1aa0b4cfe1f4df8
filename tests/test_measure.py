"""Measurement code tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lasso_notch import NOTCH_HZ, SAMPLE_RATE_HZ
from lasso_notch.files import FormatError, code_levels, read_codes, read_table, write_table
from lasso_notch.fits import FitError, fit_notch, fit_own_gain, fit_resonator, notch_from_coefficients
from lasso_notch.pick import worst
from lasso_notch.spectrum import SpectrumError, band_figures, tone_dbfs
from tests.cases.generate import all_cases
from tests.ideal_modulator import COEFFICIENT, run_modulator, run_resonator, sine_input

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def command(module, *arguments):
    """Run a lasso_notch command from the root and return the finished process."""
    return subprocess.run([sys.executable, "-m", f"lasso_notch.{module}", *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)


def figure(output, name):
    """Return the number printed as 'name = number'."""
    for line in output.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise AssertionError(f"no figure {name} in {output!r}")


# Synthetic tone


def test_tone_level_coherent():
    print("tone: 6.4 MHz at -6 dBFS in 160 samples, rectangular bin 64")
    amplitude = 3.5 * 10 ** (-6 / 20)
    levels = amplitude * np.cos(2 * np.pi * 6.4e6 * np.arange(160) / SAMPLE_RATE_HZ + 0.7)
    assert tone_dbfs(levels, 6.4e6) == pytest.approx(-6.0, abs=1e-9)
    print("tone: half the amplitude reads 6 dB lower")
    assert tone_dbfs(levels / 2, 6.4e6) == pytest.approx(-12.02, abs=0.01)


def test_tone_level_hann():
    print("tone: 6.41 MHz at -10 dBFS in 1000 samples, Hann main lobe")
    amplitude = 3.5 * 10 ** (-10 / 20)
    levels = amplitude * np.sin(2 * np.pi * 6.41e6 * np.arange(1000) / SAMPLE_RATE_HZ)
    assert tone_dbfs(levels, 6.41e6) == pytest.approx(-10.0, abs=0.02)


def test_synthetic_sndr():
    generator = np.random.default_rng(1)
    count = 1 << 18
    tone_hz = round((NOTCH_HZ + 20e3) * count / SAMPLE_RATE_HZ) * SAMPLE_RATE_HZ / count
    amplitude = 3.5 * 10 ** (-6 / 20)
    for target in (40.0, 55.0):
        print(f"sndr: tone on the bin nearest f0 + 20 kHz with white noise set for {target} dB in 160 kHz")
        noise_power = (amplitude**2 / 2) / 10 ** (target / 10) / (2 * 160e3 / SAMPLE_RATE_HZ)
        levels = amplitude * np.sin(2 * np.pi * tone_hz * np.arange(count) / SAMPLE_RATE_HZ)
        levels += generator.normal(0, np.sqrt(noise_power), count)
        sndr, _ = band_figures(levels, tone_hz)
        print(f"sndr: measured {sndr:.2f} dB")
        assert sndr == pytest.approx(target, abs=0.5)

    print("sndr: a tone between bins is refused")
    with pytest.raises(SpectrumError, match="bin"):
        band_figures(levels, tone_hz + 0.5 * SAMPLE_RATE_HZ / count)


def test_synthetic_sfdr():
    print("sfdr: coherent tone with a spur 60 dB below it in the band")
    count = 1 << 14
    tone_bin = 6570
    spur_bin = 6600
    time = np.arange(count)
    levels = 1.7 * np.sin(2 * np.pi * tone_bin * time / count) + 1.7e-3 * np.sin(2 * np.pi * spur_bin * time / count)
    levels += np.random.default_rng(2).normal(0, 1e-6, count)
    _, sfdr = band_figures(levels, tone_bin * SAMPLE_RATE_HZ / count)
    print(f"sfdr: measured {sfdr:.2f} dB")
    assert sfdr == pytest.approx(60.0, abs=0.1)


# Ideal modulator


def test_ideal_stf_and_ntf():
    print("ideal: 16384 clocks, -6 dBFS tone in bin 6569 near f0")
    count = 16384
    tone_hz = 6569 * SAMPLE_RATE_HZ / count
    u = sine_input(count, tone_hz, -6.0)
    x1, v = run_modulator(u)
    level = tone_dbfs(v, tone_hz)
    print(f"ideal: tone reads {level:.3f} dBFS")
    assert level == pytest.approx(-6.0, abs=0.05)
    notch_hz, coefficients = fit_notch(x1, v, u)
    print(f"ideal: notch at {notch_hz / 1e6:.6f} MHz, a = {coefficients['a']:.9f}")
    assert notch_hz == pytest.approx(6.4152e6, abs=100)
    assert coefficients["b1"] == pytest.approx(COEFFICIENT, abs=1e-9)
    assert coefficients["b0"] == pytest.approx(1.0, abs=1e-9)
    sndr, _ = band_figures(v, tone_hz)
    print(f"ideal: SNDR {sndr:.1f} dB in 160 kHz")
    assert 58 < sndr < 66


def test_cases_match_generator():
    print("cases: committed files equal the generator's output")
    for name, text in all_cases().items():
        assert (CASES / name).read_text() == text, f"{name} is stale; run python3 -m tests.cases.generate"


def test_ideal_code_file_tone():
    print("cases: ideal_codes.txt, 6.4 MHz tone after 96 start-up codes")
    levels = code_levels(read_codes(CASES / "ideal_codes.txt"))[96:]
    assert tone_dbfs(levels, 6.4e6) == pytest.approx(-6.0, abs=0.1)
    finished = command("tone", CASES / "ideal_codes.txt", "--tone-hz", 6.4e6, "--skip", 96)
    print(f"cases: {finished.stdout.strip()}")
    assert finished.returncode == 0
    assert figure(finished.stdout, "tone_dbfs") == pytest.approx(-6.0, abs=0.1)


def test_ideal_run_notch():
    print("cases: ideal_run.txt, notch from x1, v and u")
    finished = command("notch", CASES / "ideal_run.txt")
    print(f"cases: {finished.stdout.strip()}")
    assert finished.returncode == 0
    assert figure(finished.stdout, "notch_mhz") == pytest.approx(6.415, abs=0.002)


# Broken inputs


@pytest.mark.parametrize(
    "name, line, words",
    [
        ("truncated_codes.txt", 1001, "promises 4096"),
        ("missing_header_codes.txt", 1, "header"),
        ("garbled_codes.txt", 11, "not an integer"),
        ("out_of_range_codes.txt", 21, "outside 0 to 7"),
    ],
)
def test_broken_code_files(name, line, words):
    print(f"broken: {name} must fail at line {line}")
    with pytest.raises(FormatError) as caught:
        read_codes(CASES / name)
    assert f"{name}:{line}:" in str(caught.value)
    assert words in str(caught.value)
    finished = command("tone", CASES / name, "--tone-hz", 6.4e6)
    assert finished.returncode != 0
    assert f"{name}:{line}:" in finished.stderr
    assert finished.stdout == ""


@pytest.mark.parametrize("name, line", [("truncated_run.txt", 301), ("garbled_run.txt", 41)])
def test_broken_tables(name, line):
    print(f"broken: {name} must fail at line {line}")
    with pytest.raises(FormatError) as caught:
        read_table(CASES / name, ("n", "x1", "v", "u"))
    assert f"{name}:{line}:" in str(caught.value)
    finished = command("notch", CASES / name)
    assert finished.returncode != 0
    assert f"{name}:{line}:" in finished.stderr


def test_table_needs_its_columns(tmp_path):
    print("broken: a table without column u fails on its header")
    path = tmp_path / "run.txt"
    write_table(path, {"n": range(8), "x1": np.ones(8), "v": np.ones(8)})
    with pytest.raises(FormatError, match="run.txt:1:"):
        read_table(path, ("n", "x1", "v", "u"))


def test_table_needs_counting_index(tmp_path):
    print("broken: a table with a missing row fails where n skips")
    path = tmp_path / "run.txt"
    write_table(path, {"n": [0, 1, 2, 4, 5], "x1": np.arange(5.0)})
    with pytest.raises(FormatError, match="run.txt:5:"):
        read_table(path, ("n", "x1"))


def test_missing_file():
    print("broken: a missing file exits non-zero")
    finished = command("coefficient", CASES / "no_such_file.txt")
    assert finished.returncode != 0
    assert "no_such_file.txt" in finished.stderr


# Resonator fit


def test_resonator_fit_with_held_code_and_offset(tmp_path):
    print("fit: ideal resonator, DAC held at 1.5 steps, offsets and a chopped offset")
    offset1, offset2, chopped = 0.01, -0.02, 0.005
    x1 = run_resonator(48, 1.5, offset1, offset2, chopped)
    a, d, c0, c1 = fit_resonator(x1)
    print(f"fit: a = {a:.9f}, d = {d:.9f}, c0 = {c0:.6f}, c1 = {c1:.6f}")
    assert a == pytest.approx(13 / 8, abs=1e-6)
    assert d == pytest.approx(1.0, abs=1e-6)
    assert c0 == pytest.approx(2 * (COEFFICIENT * 1.5 + offset1) - (5 / 8 * 1.5 + offset2), abs=1e-9)
    assert c1 == pytest.approx(chopped, abs=1e-9)

    print("fit: the same record through python3 -m lasso_notch.coefficient")
    path = tmp_path / "resonator.txt"
    write_table(path, {"n": range(len(x1)), "x1": x1})
    finished = command("coefficient", path)
    print(f"fit: {finished.stdout.strip()}")
    assert finished.returncode == 0
    assert figure(finished.stdout, "a_eff") == pytest.approx(13 / 8, abs=1e-6)
    assert figure(finished.stdout, "d_eff") == pytest.approx(1.0, abs=1e-6)

    print("fit: start-up clocks that break the recursion are dropped with --skip")
    x1_start = x1.copy()
    x1_start[:2] = [0.0, 0.0]
    write_table(path, {"n": range(len(x1_start)), "x1": x1_start})
    assert figure(command("coefficient", path).stdout, "a_eff") != pytest.approx(13 / 8, abs=1e-3)
    assert figure(command("coefficient", path, "--skip", 2).stdout, "a_eff") == pytest.approx(13 / 8, abs=1e-6)
    assert command("coefficient", path, "--skip", len(x1)).returncode != 0


def test_resonator_fit_sees_wrong_coefficient():
    print("fit: a resonator built with a = 1.62 must not read 13/8")
    x1 = run_resonator(48, 1.5, 0.0, 0.0, 0.0)
    x1_wrong = np.zeros_like(x1)
    x1_wrong[0] = 0.3
    x2 = 0.0
    for n in range(len(x1) - 1):
        x1_wrong[n + 1] = (1 - 1.62) * x1_wrong[n] - x2 + 1.62 * 1.5
        x2 = -x2 + 3 / 8 * x1_wrong[n] + 5 / 8 * 1.5
    a, _, _, _ = fit_resonator(x1_wrong)
    assert a == pytest.approx(1.62, abs=1e-6)


def run_first_integrator(gain, x2, held=0.4875, offset=0.002):
    """Return INT1's samples from clear, x1[0] = 0, with the DAC held and x2 per clock."""
    x1 = np.zeros(len(x2))
    for n in range(len(x2) - 1):
        x1[n + 1] = gain * x1[n] - x2[n] + held + offset
    return x1


def test_own_gain_fit(tmp_path):
    print("gain: ideal INT1 from clear, x2 stepped once")
    x2 = np.where(np.arange(9) < 4, 0.2, -0.2)
    x1 = run_first_integrator(1 - 13 / 8, x2)
    gain, weight, offset = fit_own_gain(x1, x2)
    print(f"gain: g = {gain:.9f}, h = {weight:.9f}, c = {offset:.6f}")
    assert gain == pytest.approx(-0.625, abs=1e-9)
    assert weight == pytest.approx(-1.0, abs=1e-9)
    assert offset == pytest.approx(0.4895, abs=1e-9)

    print("gain: twelve units read 12/8, not 13/8")
    gain_twelve, _, _ = fit_own_gain(run_first_integrator(1 - 12 / 8, x2), x2)
    assert gain_twelve == pytest.approx(-0.5, abs=1e-9)

    print("gain: the same record through python3 -m lasso_notch.int1_gain")
    path = tmp_path / "gain.txt"
    write_table(path, {"n": range(len(x1)), "x1": x1, "x2": x2})
    finished = command("int1_gain", path)
    print(f"gain: {finished.stdout.strip()}")
    assert finished.returncode == 0
    assert figure(finished.stdout, "gain") == pytest.approx(-0.625, abs=1e-9)
    assert figure(finished.stdout, "x2_weight") == pytest.approx(-1.0, abs=1e-9)


def test_own_gain_fit_refuses_bad_records(tmp_path):
    print("gain: x2 held through the run leaves the fit rank-deficient")
    x2 = np.full(9, 0.2)
    with pytest.raises(FitError, match="rank"):
        fit_own_gain(run_first_integrator(-0.625, x2), x2)
    print("gain: too few clocks and unequal columns fail")
    with pytest.raises(FitError):
        fit_own_gain([0.0, 0.1, 0.2, 0.3], [0.2, 0.2, -0.2, -0.2])
    with pytest.raises(FitError):
        fit_own_gain(np.zeros(9), np.zeros(8))
    print("gain: a table without x2 or with a garbled row fails")
    path = tmp_path / "gain.txt"
    path.write_text("n x1\n0 0.0\n1 0.1\n")
    assert command("int1_gain", path).returncode != 0
    path.write_text("n x1 x2\n0 0.0 0.2\n1 0.1 oops\n")
    assert command("int1_gain", path).returncode != 0
    assert command("int1_gain", tmp_path / "missing.txt").returncode != 0


def test_notch_fit_refuses_bad_records():
    print("fit: no input tone leaves the fit rank-deficient")
    count = 256
    x1, v = run_modulator(np.zeros(count) + 0.3)
    with pytest.raises(FitError, match="rank"):
        fit_notch(x1, v, np.zeros(count))
    print("fit: real zeros are refused")
    with pytest.raises(FitError):
        notch_from_coefficients(2.5, 1.0)
    with pytest.raises(FitError):
        notch_from_coefficients(1.0, -0.5)
    assert notch_from_coefficients(13 / 8, 1.0) == pytest.approx(NOTCH_HZ)


# Worst of several


def test_worst_in_both_orders():
    print("worst: unequal values in both orders")
    assert worst([1.0, 3.0], "min") == 1.0
    assert worst([3.0, 1.0], "min") == 1.0
    assert worst([1.0, 3.0], "max") == 3.0
    assert worst([3.0, 1.0], "max") == 3.0
    assert worst([-2.0, -5.0, 4.0], "min") == -5.0
    print("worst: empty lists, NaN and unknown kinds fail")
    with pytest.raises(ValueError):
        worst([], "min")
    with pytest.raises(ValueError):
        worst([1.0, float("nan")], "max")
    with pytest.raises(ValueError):
        worst([1.0], "largest")
