"""Recovery from an input overload: python3 -m lasso_notch.overload FILE --burst-end CLOCK"""

import argparse
import sys

import numpy as np

from lasso_notch import CODE_COUNT, FULL_SCALE_STEPS
from lasso_notch.waves import STEP_AT_1V8, WaveformError, at, column, crossings, read_wave, supply_voltage

CLOCK_PERIOD = 62.5e-9
COMMON_MODE_TOLERANCE = 0.1
OVERLOAD_STEPS = 4
CODE_TOLERANCE = 1
CODE_READ_DELAY = 40e-9
JUDGED_CLOCKS = 8
TONE_CLOCKS = 20
TONE_TOLERANCE_DB = 1.5


def clock_states(wave, vdd, prefix="xdut."):
    """Per strobe: clock number, x1 in steps, x1 common mode, output code and input in steps.

    x1 is read just before each strobe, and the code that the strobe decides is read
    40 ns later, after the falling clock edge has registered it.
    """
    time = column(wave, "time")
    step = STEP_AT_1V8 * vdd / 1.8
    strobes = crossings(time, column(wave, f"v({prefix}strobe)"), vdd / 2, True)
    strobes = strobes[strobes + CODE_READ_DELAY < time[-1]]
    if len(strobes) < JUDGED_CLOCKS:
        raise WaveformError(f"only {len(strobes)} complete strobes in the run")

    # Read x1 and the input before each strobe
    before = strobes - 0.1e-9
    x1p, x1n = (at(time, column(wave, f"v({prefix}x1{side})"), before) for side in "pn")
    inp, inn = (at(time, column(wave, f"v({name})"), before) for name in ("inp", "inn"))

    # Read the registered code after each strobe
    code = np.zeros(len(strobes), dtype=int)
    for bit in range(3):
        level = at(time, column(wave, f"v(code{bit})"), strobes + CODE_READ_DELAY)
        code += (level > vdd / 2).astype(int) << bit

    clocks = np.floor(strobes / CLOCK_PERIOD).astype(int)
    return clocks, (x1p - x1n) / step, (x1p + x1n) / 2, code, (inp - inn) / step


def ideal_code(x1_steps):
    """Code of an ideal 8-level quantizer for x1 in steps."""
    return np.clip(np.floor(x1_steps) + CODE_COUNT // 2, 0, CODE_COUNT - 1).astype(int)


def normal_clocks(x1_steps, common_mode, code, vdd):
    """True for each clock in normal operation.

    A clock is normal when x1's common mode lies within 0.1 V of vdd/2, x1 lies inside
    the quantizer's range of 4 steps, and the code is within one level of an ideal
    quantizer's decision on the same x1.
    """
    return ((np.abs(common_mode - vdd / 2) < COMMON_MODE_TOLERANCE)
            & (np.abs(x1_steps) < OVERLOAD_STEPS)
            & (np.abs(code - ideal_code(x1_steps)) <= CODE_TOLERANCE))


def tone_error_db(code, u_steps, tone_hz, sample_rate_hz=1 / CLOCK_PERIOD):
    """Level of the tone in the code against the input's, in dB, from the same clocks.

    Both levels are read at the tone frequency. The signal transfer is a delay of one
    clock, so only the magnitudes are compared.
    """
    phase = np.exp(-2j * np.pi * tone_hz / sample_rate_hz * np.arange(len(code)))
    output = abs(np.sum((code - (CODE_COUNT - 1) / 2) * phase))
    given = abs(np.sum(u_steps * phase))
    if given == 0 or output == 0:
        raise WaveformError("the code or the input holds no tone")
    return 20 * np.log10(output / given)


def recovery(wave, vdd, burst_end, tone_hz=6.4e6, prefix="xdut."):
    """Clocks after burst_end until the loop stays in normal operation, or None if it never does.

    Returns that count, the tone error of the last 20 clocks in dB, the clocks after the
    burst and their normal flags. The loop has recovered when its last eight clocks are
    normal and its code carries the input tone within 1.5 dB.
    """
    clocks, x1_steps, common_mode, code, u_steps = clock_states(wave, vdd, prefix)

    # Check that the input holds the burst where it is said to end
    burst = clocks < burst_end
    after = ~burst
    if np.count_nonzero(after) < TONE_CLOCKS:
        raise WaveformError(f"fewer than {TONE_CLOCKS} clocks follow the burst at clock {burst_end}")
    if not np.any(np.abs(u_steps[burst]) > FULL_SCALE_STEPS):
        raise WaveformError(f"the input never exceeds full scale before clock {burst_end}")
    if np.any(np.abs(u_steps[after]) > FULL_SCALE_STEPS):
        raise WaveformError(f"the input still exceeds full scale after clock {burst_end}")

    # Compare the tone of the last clocks
    error_db = tone_error_db(code[after][-TONE_CLOCKS:], u_steps[after][-TONE_CLOCKS:], tone_hz)

    # Find the last abnormal clock after the burst
    normal = normal_clocks(x1_steps[after], common_mode[after], code[after], vdd)
    if not np.all(normal[-JUDGED_CLOCKS:]) or abs(error_db) > TONE_TOLERANCE_DB:
        return None, error_db, clocks[after], normal
    failing = np.nonzero(~normal)[0]
    first = 0 if len(failing) == 0 else failing[-1] + 1
    return int(clocks[after][first] - burst_end), error_db, clocks[after], normal


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--burst-end", type=int, required=True, help="clock at which the burst ends")
    parser.add_argument("--tone-hz", type=float, default=6.4e6, help="input tone, Hz")
    parser.add_argument("--vdd", type=float, help="supply, V (default: SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    try:
        vdd = supply_voltage(arguments.vdd)
        wave = read_wave(arguments.file)
        clocks_after, error_db, clocks, normal = recovery(wave, vdd, arguments.burst_end, arguments.tone_hz)
    except WaveformError as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1

    # Report each clock after the burst
    for clock, state in zip(clocks, normal):
        print(f"overload: clock {clock} {'normal' if state else 'abnormal'}")
    print(f"tone_error_db = {error_db:.3f}")
    if clocks_after is None:
        print("overload: the loop is not back in normal operation with the input tone in its code")
        print("recovered = 0")
        return 1
    print("recovered = 1")
    print(f"recovery_clocks = {clocks_after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
