# ---------------------------------------------------------------------------
# checks.py   input checks shared by the measurements
# ---------------------------------------------------------------------------
import math

import numpy as np


def finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def positive_number(value, name):
    number = finite_number(value, name)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def finite_array(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numeric") from None
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def waveform(time, values, name="signal"):
    """Return time and values as checked 1-D float arrays of equal length."""
    time = finite_array(time, "time")
    values = finite_array(values, name)
    if time.ndim != 1 or values.ndim != 1:
        raise ValueError("time and signals must be one-dimensional")
    if time.size != values.size:
        raise ValueError(
            f"time has {time.size} points but {name} has {values.size}"
        )
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    return time, values
