"""One check for the numbers that the analysis modules take."""

import math
import numbers


def number(name, value, error=ValueError, low=None, high=None, positive=False):
    """value as a float, or `error` when it is not a finite real within the bounds."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise error(f"{name} = {value!r} is not a finite number")
    if positive and value <= 0:
        raise error(f"{name} = {value!r} must be positive")
    if low is not None and value < low:
        raise error(f"{name} = {value!r} must not be below {low}")
    if high is not None and value > high:
        raise error(f"{name} = {value!r} must not be above {high}")
    return float(value)
