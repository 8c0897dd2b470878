# ---------------------------------------------------------------------------
# waveform.py   crossings, comparator window and settling
# ---------------------------------------------------------------------------
import numpy as np

from wane_slope.checks import finite_number, positive_number, waveform

EDGES = ("rising", "falling")


def crossing_times(time, values, level, edge):
    """Times at which values crosses level on the given edge.

    A rising crossing goes from below level to at or above it, a falling one
    from above to at or below. Each time is interpolated linearly between
    the two samples around the crossing.
    """
    time, values = waveform(time, values)
    level = finite_number(level, "level")
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rising' or 'falling', got {edge!r}")

    before = values[:-1]
    after = values[1:]
    if edge == "rising":
        found = (before < level) & (after >= level)
    else:
        found = (before > level) & (after <= level)
    index = np.nonzero(found)[0]

    fraction = (level - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _first_falling(time, values, level, name):
    crossings = crossing_times(time, values, level, "falling")
    if crossings.size == 0:
        raise ValueError(f"{name} never falls through {level} V")
    return crossings[0]


def window_clocks(time, cmp_rep, cmp_main, clock_period, level):
    """Prediction window in clocks, main flip minus replica flip.

    Both comparators mark a crossing with a falling edge. The result is
    positive when the replica flips first.
    """
    clock_period = positive_number(clock_period, "clock_period")
    replica = _first_falling(time, cmp_rep, level, "cmp_rep")
    main = _first_falling(time, cmp_main, level, "cmp_main")
    return (main - replica) / clock_period


def recovery_clocks(time, cmp_main, gate_main, clock_period, level, until):
    """Clocks from ungating to the main output's last return high before until.

    Ungating is the first falling edge of gate_main. The main output may dip
    while its tail recovers. The result is the time from ungating to the
    last rising edge of cmp_main before until, or 0 when cmp_main stays high
    over that span. A cmp_main that is still low at until fails.
    """
    clock_period = positive_number(clock_period, "clock_period")
    until = finite_number(until, "until")
    time, cmp_main = waveform(time, cmp_main, "cmp_main")
    ungated = crossing_times(time, gate_main, level, "falling")
    if ungated.size == 0:
        raise ValueError("gate_main never falls, so the main tail is never ungated")
    start = ungated[0]
    if until <= start:
        raise ValueError("until must come after ungating")
    if np.interp(until, time, cmp_main) < level:
        raise ValueError("cmp_main is still low when the stop is armed")
    rising = crossing_times(time, cmp_main, level, "rising")
    rising = rising[(rising > start) & (rising < until)]
    if rising.size == 0:
        return 0.0
    return (rising[-1] - start) / clock_period


def settling_time(time, values, final, tolerance_fraction, start):
    """Time from start until values stays within final*(1 +- tolerance).

    The result is measured from start to the point where the waveform last
    enters the band, interpolated on the band edge. It is zero if the
    waveform never leaves the band after start, and an error if it ends
    outside it.
    """
    time, values = waveform(time, values)
    final = finite_number(final, "final")
    tolerance_fraction = positive_number(tolerance_fraction, "tolerance_fraction")
    start = finite_number(start, "start")
    if final == 0:
        raise ValueError("final must be non-zero to set a relative band")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start} lies outside the waveform")

    band = abs(final) * tolerance_fraction
    after = time >= start
    outside = np.abs(values - final) > band
    late = np.nonzero(after & outside)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    if last == time.size - 1:
        raise ValueError("the waveform has not settled by its last point")

    edge = final + band if values[last] > final else final - band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def settled_error_pct(time, values, at_time, final_window):
    """Error at at_time, in % of the final value.

    The final value is the mean of the samples in the last final_window of
    the waveform. values is interpolated linearly at at_time.
    """
    time, values = waveform(time, values)
    at_time = finite_number(at_time, "at_time")
    final_window = positive_number(final_window, "final_window")
    if not time[0] <= at_time <= time[-1]:
        raise ValueError(f"at_time {at_time} lies outside the waveform")
    if final_window >= time[-1] - time[0]:
        raise ValueError("final_window is as long as the waveform")

    final = values[time >= time[-1] - final_window].mean()
    if final == 0:
        raise ValueError("the final value is zero, so no relative error exists")
    value = np.interp(at_time, time, values)
    return 100.0 * (value - final) / final
