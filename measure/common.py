# ==============================================================================
# common.py            Project exception and input checks
# ==============================================================================
"""The single exception of the measurement code and the array checks it shares."""

import numpy as np


class MeasureError(Exception):
    """A record or a figure that cannot be measured."""


def finite_array(name, values, complex_ok=False):
    """A one-dimensional finite numpy array, or MeasureError."""
    try:
        array = np.asarray(values)
    except Exception as error:
        raise MeasureError("%s is not an array: %s" % (name, error)) from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError("%s must be a non-empty one-dimensional array" % name)
    if np.iscomplexobj(array):
        if not complex_ok:
            raise MeasureError("%s must be real" % name)
        array = array.astype(complex)
    else:
        try:
            array = array.astype(float)
        except (TypeError, ValueError):
            raise MeasureError("%s is not numeric" % name) from None
    if not np.all(np.isfinite(array)):
        raise MeasureError("%s holds NaN or infinite values" % name)
    return array


def paired_arrays(axis_name, axis, value_name, values, complex_ok=False, strict=True):
    """An axis and its values, equal in length, the axis increasing.

    A transient time axis may repeat a point at a breakpoint, so strict=False
    accepts equal neighbours.
    """
    axis = finite_array(axis_name, axis)
    values = finite_array(value_name, values, complex_ok)
    if axis.size != values.size:
        raise MeasureError("%s has %d points but %s has %d"
                           % (axis_name, axis.size, value_name, values.size))
    if axis.size < 2:
        raise MeasureError("%s needs at least two points" % axis_name)
    steps = np.diff(axis)
    if np.any(steps < 0) or (strict and np.any(steps == 0)):
        raise MeasureError("%s must be %sincreasing" % (axis_name, "strictly " if strict else ""))
    if axis[-1] <= axis[0]:
        raise MeasureError("%s spans no range" % axis_name)
    return axis, values


def finite_number(name, value):
    """A finite float, or MeasureError."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError("%s is not a number: %r" % (name, value)) from None
    if not np.isfinite(number):
        raise MeasureError("%s is not finite: %r" % (name, value))
    return number
