"""modulator_tt: the whole circuit for 160 clocks, tone level, power, strobe timing and the model's agreement"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lasso_notch.files import code_levels, read_codes, write_codes  # noqa: E402
from lasso_notch.spectrum import tone_dbfs  # noqa: E402
from lasso_notch.waves import WaveformError, at, column, crossings, output_codes, read_wave  # noqa: E402
import model_sndr  # noqa: E402

CLOCK_PERIOD = 62.5e-9
RESET_CLOCKS = 2
CLOCKS = 160
TONE_HZ = 6.4e6
# Drop the first ten codes, which hold the reset and the loop's start; the 150 left hold
# exactly 60 periods of the tone, so its level is read from one DFT bin.
SKIPPED_CODES = 10
TONE_DBFS = -6.0
# 150 codes hold 60 periods of 6.4 MHz, so the model's tone sits in bin 60 of its record.
MODEL_CODES = 150
MODEL_TONE_BIN = 60


def write_deck(directory):
    """Write the 160-clock deck from the 48-clock notch bench, with the corner's models and cells."""
    template = (ROOT / "benches" / "modulator.sp").read_text().splitlines()
    stop = (RESET_CLOCKS + CLOCKS) * CLOCK_PERIOD
    body = []
    for line in template[1:]:
        if line.startswith("tran "):
            line = f"tran 1n {stop * 1e9:.1f}n"
        line = re.sub(r"^\.include (spice/\S+)", lambda match: f".include {ROOT / match.group(1)}", line)
        body.append(line)
    lines = [f"* modulator_tt at {os.environ['SIGNOFF_CORNER']}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"] + body
    deck = directory / "modulator_tt.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(deck, directory):
    """Run ngspice and return its CPU time, failing on any error."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(directory / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = (directory / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed ({result.returncode}): {errors[:3]}")
    return cpu


def strobe_shift(wave, vdd):
    """Largest change of x1 between the end of phase 2 and 1 ns after the strobe, in volts."""
    time = column(wave, "time")
    x1 = column(wave, "v(xdut.x1p)") - column(wave, "v(xdut.x1n)")
    strobes = crossings(time, column(wave, "v(xdut.strobe)"), vdd / 2, True)
    p2_falls = crossings(time, column(wave, "v(xdut.p2)"), vdd / 2, False)
    shifts = []
    for strobe in strobes[strobes > RESET_CLOCKS * CLOCK_PERIOD]:
        before = p2_falls[p2_falls <= strobe]
        if len(before) == 0 or strobe + 1e-9 > time[-1]:
            continue
        end_of_phase = at(time, x1, [before[-1] - 0.1e-9])[0]
        decided = at(time, x1, [strobe + 1e-9])[0]
        shifts.append(abs(decided - end_of_phase))
    if not shifts:
        raise WaveformError("no strobe found after reset")
    return max(shifts)


def model_tone(directory, vdd):
    """Run the model on the same input with this corner's parameters and return its tone in dBFS."""
    temperature_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    parameters = model_sndr.model_parameters(directory, vdd, temperature_k, bench="modulator_tt")
    binary = model_sndr.build_model(directory, bench="modulator_tt")

    # Run the model over the transistor run's clocks, skipping as many codes
    arguments = [f"+{name}={value:.12g}" for name, value in parameters.items()]
    arguments += [f"+level_dbfs={TONE_DBFS}", "+seed=1", f"+tone_bin={MODEL_TONE_BIN}",
                  f"+count={MODEL_CODES}", f"+warmup={CLOCKS - MODEL_CODES}", "+codes=model_codes.txt"]
    model_sndr.run([str(binary)] + arguments, directory, "model.log")
    return tone_dbfs(code_levels(read_codes(directory / "model_codes.txt")), TONE_HZ)


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Simulate
    print(f"modulator_tt: simulating {CLOCKS} clocks at {os.environ['SIGNOFF_CORNER']}", flush=True)
    cpu = simulate(write_deck(directory), directory)
    wave = read_wave(directory / "wave.txt")

    # Read the output code and the tone
    codes = output_codes(wave)
    if len(codes) < SKIPPED_CODES + 150:
        raise WaveformError(f"only {len(codes)} codes in the run")
    codes = codes[-150:]
    write_codes(directory / "codes.txt", codes)
    level = tone_dbfs(code_levels(codes), TONE_HZ)

    # Average the supply power after reset
    time = column(wave, "time")
    after_reset = time > RESET_CLOCKS * CLOCK_PERIOD
    current = -column(wave, "i(vdd)")[after_reset]
    spans = np.diff(time[after_reset])
    power = vdd * np.sum(0.5 * (current[1:] + current[:-1]) * spans) / np.sum(spans)

    # Recover the same tone from the model
    print("modulator_tt: running the model on the same input", flush=True)
    model_level = model_tone(directory, vdd)

    print(f"tone_dbfs = {level:.4f}")
    print(f"model_tone_dbfs = {model_level:.4f}")
    print(f"agreement_db = {abs(model_level - level):.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"strobe_shift_mv = {strobe_shift(wave, vdd) * 1e3:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    model_cpu = model_sndr.CPU_SECONDS["model.log"]
    print(f"model_cpu_s = {model_cpu:.3f}")
    print(f"modulator_tt: {cpu / CLOCKS:.2f} s of CPU a clock for the transistors, "
          f"{model_cpu / CLOCKS * 1e6:.0f} us for the model run")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError, model_sndr.BenchError) as error:
        print(f"modulator_tt: {error}", file=sys.stderr)
        sys.exit(1)
