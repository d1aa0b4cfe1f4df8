"""Noise-transfer notch of a whole-circuit run, from its waveforms"""

import argparse

from lasso_notch._command import run
from lasso_notch.files import write_table
from lasso_notch.fits import fit_notch
from lasso_notch.waves import modulator_samples, read_wave, supply_voltage

SETTLING_CLOCKS = 8


def main():
    parser = argparse.ArgumentParser(description="Fit the notch from a whole-circuit waveform file.")
    parser.add_argument("wave")
    parser.add_argument("--vdd", type=float, help="supply, V (default: SIGNOFF_VDD)")
    parser.add_argument("--table", help="also write the per-clock samples here")
    arguments = parser.parse_args()

    # Sample once a clock, after the reset and the common-mode start-up
    samples = modulator_samples(read_wave(arguments.wave), supply_voltage(arguments.vdd))[SETTLING_CLOCKS:]
    x1, v, u = samples.T
    if arguments.table:
        write_table(arguments.table, {"n": range(len(x1)), "x1": x1, "v": v, "u": u})

    # Fit and print
    notch_hz, coefficients = fit_notch(x1, v, u)
    print(f"loop_a = {coefficients['a']:.6f}")
    print(f"loop_d = {coefficients['d']:.6f}")
    print(f"notch_mhz = {notch_hz / 1e6:.6f}")


if __name__ == "__main__":
    run(main)
