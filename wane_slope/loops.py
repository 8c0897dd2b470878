# ---------------------------------------------------------------------------
# loops.py   return ratio and phase margin from probe sweeps
# ---------------------------------------------------------------------------
import numpy as np

from wane_slope.checks import finite_array


def tian_loop(voltage_ratio, current_ratio):
    """Return ratio from the two runs of a Tian probe.

    voltage_ratio is -v(driver side)/v(loop side) with the series source on,
    current_ratio is -(i_forward - 1)/i_forward with the shunt source on.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise ValueError("the two probe runs have different lengths")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop):
    """Smallest phase margin over the unity-gain crossings of a return ratio.

    The phase is unwrapped from the lowest frequency, taken there between
    -270 and 90 degrees, so that a negative feedback loop starts near 0 (or
    -90 with an integrator) and a positive one near -180. Each margin is
    180 degrees plus the phase at the crossing, brought into (-180, 180],
    so a loop past -180 degrees reads negative. A loop whose gain stays
    below one has no crossing, and 180 degrees is returned with no unity
    frequency. Returns (margin_deg, unity_hz).
    """
    frequency = finite_array(frequency, "frequency")
    loop = np.asarray(loop, dtype=complex)
    if loop.shape != frequency.shape:
        raise ValueError("frequency and loop differ in length")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise strictly")
    if not np.all(np.isfinite(loop)):
        raise ValueError("loop holds NaN or infinite values")

    magnitude = np.abs(loop)
    if magnitude[-1] >= 1:
        raise ValueError("loop gain is still at or above one at the top of the sweep")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.ceil((phase[0] - 90) / 360)

    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        return 180.0, None

    margins = []
    for index in crossings:
        # interpolate on log frequency and log magnitude
        low, high = index, index + 1
        position = np.log(magnitude[low]) / (np.log(magnitude[low]) - np.log(magnitude[high]))
        log_f = np.log(frequency[low]) + position * (np.log(frequency[high]) - np.log(frequency[low]))
        crossing_phase = phase[low] + position * (phase[high] - phase[low])
        margin = (360 + crossing_phase) % 360 - 180
        margins.append((margin, float(np.exp(log_f))))
    return min(margins)
