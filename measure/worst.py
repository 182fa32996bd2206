# ==============================================================================
# worst.py             Worst value and worst corner of a figure
# ==============================================================================
"""Worst case over corners: "max" for a figure with an upper limit, "min" for a lower."""

import math

from .common import MeasureError

KINDS = ("max", "min")


def _checked(kind, pairs):
    if kind not in KINDS:
        raise MeasureError("kind must be 'max' or 'min', not %r" % (kind,))
    if not pairs:
        raise MeasureError("no values to judge")
    checked = []
    for key, value in pairs:
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasureError("value for %r is not a number: %r" % (key, value)) from None
        if not math.isfinite(number):
            raise MeasureError("value for %r is not finite: %r" % (key, value))
        checked.append((key, number))
    return checked


def worst_corner(mapping, kind):
    """(key, value) of the worst entry; the first key wins a tie."""
    checked = _checked(kind, list(dict(mapping).items()))
    pick = max if kind == "max" else min
    return pick(checked, key=lambda pair: pair[1])


def worst(values, kind):
    """The worst of values: the largest for kind "max", the smallest for "min"."""
    try:
        items = list(values)
    except TypeError:
        raise MeasureError("values must be a sequence, not %r" % (values,)) from None
    return worst_corner(dict(enumerate(items)), kind)[1]
