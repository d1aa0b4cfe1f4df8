"""Measurement code for the lasso-notch band-pass modulator."""

import math

SAMPLE_RATE_HZ = 16e6
NOTCH_HZ = SAMPLE_RATE_HZ * math.acos(-13 / 16) / (2 * math.pi)
BAND_HZ = 160e3
STEP_VOLTS = 0.2
FULL_SCALE_STEPS = 3.5
CODE_COUNT = 8
