# ---------------------------------------------------------------------------
# codes.py   code error and linearity
# ---------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np

from wane_slope.checks import finite_array, positive_number

FULL_SCALE = 1024


def ideal_code(col_reset_v, col_signal_v, lsb_v):
    """Ideal double-sampled code, unrounded, from the column-line step."""
    reset = finite_array(col_reset_v, "col_reset_v")
    signal = finite_array(col_signal_v, "col_signal_v")
    lsb_v = positive_number(lsb_v, "lsb_v")
    if reset.shape != signal.shape and reset.size != 1 and signal.size != 1:
        raise ValueError("col_reset_v and col_signal_v differ in shape")
    code = (reset - signal) / lsb_v
    return float(code) if code.ndim == 0 else code


def code_error(code, ideal):
    """Output code minus ideal code, in LSB."""
    code = finite_array(code, "code")
    ideal = finite_array(ideal, "ideal")
    if np.any(code != np.round(code)):
        raise ValueError("code must hold whole numbers")
    if np.any((code < 0) | (code >= FULL_SCALE)):
        raise ValueError(f"code must lie in 0 to {FULL_SCALE - 1}")
    if code.shape != ideal.shape and code.size != 1 and ideal.size != 1:
        raise ValueError("code and ideal differ in shape")
    error = code - ideal
    return float(error) if error.ndim == 0 else error


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = finite_array(values, "values")
    return float(values.flat[np.argmax(np.abs(values))])


class Linearity(NamedTuple):
    dnl: np.ndarray
    inl: np.ndarray
    worst_dnl: float
    worst_inl: float


def dnl_inl(transitions):
    """DNL and INL in LSB from sorted code transition levels.

    transitions[k] is the input level at which the code steps from k to
    k + 1 (or the first code measured plus k). The levels may fall, as they
    do on a falling ramp, but must move one way. The LSB is set by the end
    points, so INL is zero at both ends. A missing code shows as two equal
    levels and a DNL of -1.
    """
    levels = finite_array(transitions, "transitions")
    if levels.ndim != 1:
        raise ValueError("transitions must be one-dimensional")
    if levels.size < 3:
        raise ValueError("at least three transition levels are needed")
    direction = 1.0 if levels[-1] >= levels[0] else -1.0
    steps = direction * np.diff(levels)
    if np.any(steps < 0):
        raise ValueError("transition levels are not monotonic")

    lsb = direction * (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb == 0:
        raise ValueError("all transition levels are equal")
    dnl = steps / lsb - 1.0
    inl = direction * (levels - levels[0]) / lsb - np.arange(levels.size)
    return Linearity(dnl, inl, worst(dnl), worst(inl))
