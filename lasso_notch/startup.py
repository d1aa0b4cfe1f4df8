"""Clock cycles from a supply ramp until the modulator is ready: python3 -m lasso_notch.startup FILE"""

import argparse
import sys

import numpy as np

from lasso_notch.waves import WaveformError, at, column, crossings, read_wave, supply_voltage

CLOCK_PERIOD = 62.5e-9
COMMON_MODE_TOLERANCE = 0.05
SUPPLY_FRACTION = 0.95
SAMPLE_LEAD = 0.5e-9


def ready_cycles(wave, vdd, prefix="xdut."):
    """First clock from which every later strobe finds the modulator ready.

    Ready means the supply above 95% of its final value, both integrators' output
    common modes within 50 mV of vcm, both bias lines within 2% of their final values,
    x1 inside the quantizer's range and the output code between 1 and 6 (the input is at
    rest, so a code at either end means the loop has not settled).
    """
    time = column(wave, "time")
    strobes = crossings(time, column(wave, f"v({prefix}strobe)"), vdd / 2, True)
    strobes = strobes[strobes < time[-1] - 1e-9]
    if len(strobes) < 4:
        raise WaveformError(f"only {len(strobes)} strobes in the run")
    # Sample the held levels just before each strobe, ahead of the comparators' own kick
    held = np.maximum(strobes - SAMPLE_LEAD, time[0])
    supply = at(time, column(wave, "v(vdd)"), held)
    vcm = at(time, column(wave, f"v({prefix}vcm)"), held)
    x1p, x1n = (at(time, column(wave, f"v({prefix}x1{s})"), held) for s in "pn")
    x2p, x2n = (at(time, column(wave, f"v({prefix}w2{s})"), held) for s in "pn")
    checks = [supply > SUPPLY_FRACTION * vdd,
              np.abs((x1p + x1n) / 2 - vcm) < COMMON_MODE_TOLERANCE,
              np.abs((x2p + x2n) / 2 - vcm) < COMMON_MODE_TOLERANCE,
              np.abs(x1p - x1n) < 4 * 0.2 * vdd / 1.8]
    for line in ("b1", "b2"):
        level = at(time, column(wave, f"v({prefix}{line})"), held)
        checks.append(np.abs(level - level[-1]) < 0.02 * abs(level[-1]))
    # Read the code half a clock after each strobe, where its register has settled
    code = np.zeros(len(strobes), dtype=int)
    reads = np.minimum(strobes + CLOCK_PERIOD / 2, time[-1])
    for bit in range(3):
        code += (at(time, column(wave, f"v(code{bit})"), reads) > vdd / 2).astype(int) << bit
    checks.append((code >= 1) & (code <= 6))
    ready = np.logical_and.reduce(checks)
    if not ready[-1]:
        raise WaveformError("the modulator is not ready at the end of the run")
    failing = np.nonzero(~ready)[0]
    first = 0 if len(failing) == 0 else failing[-1] + 1
    return int(np.ceil(strobes[first] / CLOCK_PERIOD))


def clear_common_mode(wave, vdd, summing, feedback):
    """Common-mode voltage across an integrating capacitor as clear falls, in mV.

    summing and feedback name the columns of the two plates, p side first. The
    capacitors are shorted during clear, so this is the charge they leave with.
    """
    time = column(wave, "time")
    falls = crossings(time, column(wave, "v(xdut.clear)"), vdd / 2, False)
    if len(falls) != 1:
        raise WaveformError(f"clear falls {len(falls)} times in the run, not once")
    across = [at(time, column(wave, f"v({top})") - column(wave, f"v({bottom})"), falls)[0]
              for top, bottom in zip(feedback, summing)]
    return 1e3 * (across[0] + across[1]) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, help="supply, V (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        wave = read_wave(args.file)
        vdd = supply_voltage(args.vdd)
        first = clear_common_mode(wave, vdd, ("xdut.xint1.suma", "xdut.xint1.sumb"), ("xdut.x1p", "xdut.x1n"))
        second = clear_common_mode(wave, vdd, ("xdut.xint2.suma", "xdut.xint2.sumb"), ("xdut.w2p", "xdut.w2n"))
        cycles = ready_cycles(wave, vdd)
    except WaveformError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"clear_cm_mv = {first:.3f}")
    print(f"clear_cm2_mv = {second:.3f}")
    print(f"ready_cycles = {cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
