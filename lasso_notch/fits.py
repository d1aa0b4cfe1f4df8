"""Resonator and notch fits"""

import math

import numpy as np

from lasso_notch import SAMPLE_RATE_HZ


class FitError(ValueError):
    """A fit that has no unique or meaningful answer."""


def _solve(matrix, target):
    if matrix.shape[0] < matrix.shape[1] + 2:
        raise FitError(f"{matrix.shape[0]} equations are too few for {matrix.shape[1]} unknowns")
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError(f"fit is rank-deficient (rank {rank} of {matrix.shape[1]}); the record does not excite every term")
    return solution


def _alternating(count):
    return np.where(np.arange(count) % 2 == 0, 1.0, -1.0)


def fit_resonator(x1):
    """Fit x1[n+1] + a*x1[n] + d*x1[n-1] = c0 + c1*(-1)^n and return (a, d, c0, c1).

    x1 is sampled once a clock with the DAC held, so the right-hand side is
    a constant and an alternating term from the chopped second integrator.
    """
    x1 = np.asarray(x1, dtype=float)
    n = np.arange(1, len(x1) - 1)

    # Build equations
    sign = _alternating(len(x1))[n]
    matrix = np.column_stack([-x1[n], -x1[n - 1], np.ones(len(n)), sign])
    a, d, c0, c1 = _solve(matrix, x1[n + 1])
    return a, d, c0, c1


def fit_own_gain(x1, x2):
    """Fit x1[n+1] = g*x1[n] + h*x2[n] + c and return (g, h, c).

    x1 is INT1's output sampled once a clock with the DAC held, and x2 the
    second state it sampled in the same clock. g is the own-output gain 1 - a.
    x2 must step at least once, or h and c cannot be told apart.
    """
    x1, x2 = (np.asarray(column, dtype=float) for column in (x1, x2))
    if len(x1) != len(x2):
        raise FitError("x1 and x2 differ in length")
    n = np.arange(len(x1) - 1)

    # Build equations
    matrix = np.column_stack([x1[n], x2[n], np.ones(len(n))])
    gain, weight, offset = _solve(matrix, x1[n + 1])
    return gain, weight, offset


def notch_from_coefficients(a, d, sample_rate_hz=SAMPLE_RATE_HZ):
    """Return the frequency of the zeros of 1 + a*z^-1 + d*z^-2."""
    if d <= 0:
        raise FitError(f"d = {d:.6g} is not positive, so the zeros are real")
    cosine = -a / (2 * math.sqrt(d))
    if abs(cosine) > 1:
        raise FitError(f"a / (2 sqrt d) = {-cosine:.6g} lies outside -1 to 1, so the zeros are real")
    return sample_rate_hz * math.acos(cosine) / (2 * math.pi)


def fit_notch(x1, v, u, sample_rate_hz=SAMPLE_RATE_HZ):
    """Fit the loop from a modulator run and return (notch_hz, coefficients).

    The fit is x1[n+1] + a*x1[n] + d*x1[n-1] = b1*v[n] + b0*v[n-1]
    + g1*u[n] + g0*u[n-1] + c0 + c1*(-1)^n, with x1 the quantizer input at
    the strobe, v the code levels and u the input, one sample a clock.
    coefficients is a dict of the eight fitted values.
    """
    x1, v, u = (np.asarray(column, dtype=float) for column in (x1, v, u))
    if not len(x1) == len(v) == len(u):
        raise FitError("x1, v and u differ in length")
    n = np.arange(1, len(x1) - 1)

    # Build equations
    sign = _alternating(len(x1))[n]
    matrix = np.column_stack([-x1[n], -x1[n - 1], v[n], v[n - 1], u[n], u[n - 1], np.ones(len(n)), sign])
    solution = _solve(matrix, x1[n + 1])
    names = ("a", "d", "b1", "b0", "g1", "g0", "c0", "c1")
    coefficients = dict(zip(names, solution))

    # Convert to notch
    notch = notch_from_coefficients(coefficients["a"], coefficients["d"], sample_rate_hz)
    return notch, coefficients
