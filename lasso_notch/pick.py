"""Worst of several figures"""

import math


def worst(values, kind):
    """Return the smallest ('min') or largest ('max') of the values.

    A NaN or an empty list raises ValueError, so a failed run cannot hide.
    """
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values to pick from")
    if any(math.isnan(value) for value in values):
        raise ValueError("a value is NaN")
    if kind == "min":
        return min(values)
    if kind == "max":
        return max(values)
    raise ValueError(f"kind must be 'min' or 'max', not '{kind}'")
