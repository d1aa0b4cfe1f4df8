"""Transient waveforms written by ngspice's wrdata, and per-clock samples taken from them."""

import os

import numpy as np

STEP_AT_1V8 = 0.2


class WaveformError(ValueError):
    """A waveform file that is missing, truncated or garbled."""


def read_wave(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    if len(header) < 2 or header[0] != "time":
        raise WaveformError(f"{path}: line 1 is not a wrdata header starting with 'time'")
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveformError(f"{path}: line {number} has {len(row)} columns, the header {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from error
    if not np.all(np.diff(data[:, 0]) > 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(header)}


def column(wave, name):
    """Return a column, naming the file's columns if it is missing."""
    if name not in wave:
        raise WaveformError(f"no column {name!r} among {sorted(wave)}")
    return wave[name]


def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, value, instants):
    """Linear interpolation of value at the given instants."""
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise WaveformError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, value)


def modulator_samples(wave, vdd, prefix="xdut."):
    """Per-clock quantizer input x1, DAC level v and input u of a whole-circuit run.

    Clock n is the phase-2 pulse that dumps u[n] and v[n]. x1[n] is read just before the
    strobe that ends the previous phase 2, u[n] at the fall of the phase 1 before it, and
    v[n] from the comparator latches, which select the DAC, in the middle of phase 2. Levels are in volts
    (differential); the quantizer step scales with the supply.
    """
    time = column(wave, "time")
    half = vdd / 2
    step = STEP_AT_1V8 * vdd / 1.8
    p2 = column(wave, f"v({prefix}p2)")
    rises = crossings(time, p2, half, True)
    falls = crossings(time, p2, half, False)
    strobes = crossings(time, column(wave, f"v({prefix}strobe)"), half, True)
    p1_falls = crossings(time, column(wave, f"v({prefix}p1)"), half, False)
    x1_wave = column(wave, f"v({prefix}x1p)") - column(wave, f"v({prefix}x1n)")
    u_wave = column(wave, "v(inp)") - column(wave, "v(inn)")
    bits = [column(wave, f"v({prefix}therm{k})") for k in range(7)]

    rows = []
    for rise in rises:
        later_falls = falls[falls > rise]
        earlier_strobes = strobes[strobes < rise]
        earlier_p1 = p1_falls[p1_falls < rise]
        if len(later_falls) == 0 or len(earlier_strobes) == 0 or len(earlier_p1) == 0:
            continue
        middle = 0.5 * (rise + later_falls[0])
        ones = sum(int(at(time, bit, [middle])[0] > half) for bit in bits)
        x1 = at(time, x1_wave, [earlier_strobes[-1] - 0.1e-9])[0]
        u = at(time, u_wave, [earlier_p1[-1]])[0]
        rows.append((x1, (ones - 3.5) * step, u))
    if len(rows) < 8:
        raise WaveformError(f"only {len(rows)} complete clocks in the waveform")
    return np.array(rows)


def output_codes(wave, prefix=""):
    """Output code read once a clock, in the middle of each phase 1 high time."""
    time = column(wave, "time")
    p1 = column(wave, "v(xdut.p1)")
    vdd = float(np.max(p1))
    rises = crossings(time, p1, vdd / 2, True)
    falls = crossings(time, p1, vdd / 2, False)
    codes = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            continue
        middle = 0.5 * (rise + later[0])
        code = 0
        for bit in range(3):
            if at(time, column(wave, f"v({prefix}code{bit})"), [middle])[0] > vdd / 2:
                code += 1 << bit
        codes.append(code)
    return np.array(codes, dtype=int)


def supply_voltage(given=None):
    """The supply of the run: the value given, else the sign-off corner's."""
    if given is not None:
        return given
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise WaveformError("no supply given and SIGNOFF_VDD is not set")
    return float(text)
