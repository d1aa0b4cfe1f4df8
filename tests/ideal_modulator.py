"""Ideal lasso-notch loop for tests"""

import numpy as np

COEFFICIENT = 13 / 8


def quantize(value):
    """Return the 8-level quantizer output, in steps, for an input in steps."""
    return float(np.clip(np.floor(value) + 0.5, -3.5, 3.5))


def run_modulator(u, coefficient=COEFFICIENT):
    """Run the loop on input u (in steps) and return (x1, v) per clock.

    x1[n+1] = (1 - a)*x1[n] - x2[n] + a*v[n] + u[n]
    x2[n+1] = -x2[n] + (3/8)*x1[n] + (5/8)*v[n] + u[n]
    """
    count = len(u)
    x1 = np.zeros(count)
    v = np.zeros(count)
    x2 = 0.0
    for n in range(count):
        v[n] = quantize(x1[n])
        if n + 1 < count:
            x1[n + 1] = (1 - coefficient) * x1[n] - x2 + coefficient * v[n] + u[n]
        x2 = -x2 + 3 / 8 * x1[n] + 5 / 8 * v[n] + u[n]
    return x1, v


def run_resonator(count, held_level, offset1, offset2, chopped_offset, start=0.3):
    """Run the loop with the DAC held at one level and the quantizer open.

    offset1 and offset2 add to the x1 and x2 updates, and chopped_offset
    adds chopped_offset*(-1)^n to the x2 update. Returns x1 per clock.
    """
    x1 = np.zeros(count)
    x1[0] = start
    x2 = 0.0
    for n in range(count - 1):
        x1[n + 1] = (1 - COEFFICIENT) * x1[n] - x2 + COEFFICIENT * held_level + offset1
        x2 = -x2 + 3 / 8 * x1[n] + 5 / 8 * held_level + offset2 + chopped_offset * (-1) ** n
    return x1


def sine_input(count, tone_hz, level_dbfs, sample_rate_hz=16e6, full_scale=3.5):
    """Return a sine of the given level, in steps."""
    amplitude = full_scale * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * tone_hz * np.arange(count) / sample_rate_hz)
