"""Worst case of several figures."""

import math

from .errors import MeasureError


def worst(values, limit):
    """Return the worst of values for a figure with a `limit` of "max" or "min".

    Under a max limit the largest value is the worst, under a min limit the
    smallest. Any NaN makes the result NaN, because Python's max and min
    would keep or drop it depending on where it sits.
    """
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to compare")
    if limit not in ("max", "min"):
        raise MeasureError(f"limit must be 'max' or 'min', not {limit!r}")
    if any(math.isnan(value) for value in values):
        return math.nan
    return max(values) if limit == "max" else min(values)
