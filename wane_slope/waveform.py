# ---------------------------------------------------------------------------
# waveform.py   crossings and main recovery after ungating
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
