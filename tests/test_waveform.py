# ---------------------------------------------------------------------------
# test_waveform.py   crossings, window and settling
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from wane_slope import (
    crossing_times,
    settled_error_pct,
    settling_time,
    window_clocks,
)

PERIOD = 20e-9


def comparator(time, flip_time):
    """Rail-to-rail output that falls with a 1 ns edge at flip_time."""
    return 1.8 * np.clip((flip_time + 0.5e-9 - time) / 1e-9, 0, 1)


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
def test_triangle_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossing_times(time, values, 0.25, "rising") == pytest.approx([0.25, 2.25])
    assert crossing_times(time, values, 0.25, "falling") == pytest.approx([1.75, 3.75])


def test_no_crossing_is_empty():
    time = np.linspace(0, 1, 5)
    assert crossing_times(time, time, 2.0, "rising").size == 0


@pytest.mark.parametrize(
    "time, values, level, edge",
    [
        ([0, 1, 2], [0, 1, 0], 0.5, "up"),
        ([0, 2, 1], [0, 1, 0], 0.5, "rising"),
        ([0, 1, 1], [0, 1, 0], 0.5, "rising"),
        ([0, 1, 2], [0, np.nan, 0], 0.5, "rising"),
        ([0, 1, 2], [0, 1], 0.5, "rising"),
        ([], [], 0.5, "rising"),
        ([0, 1, 2], [0, 1, 0], np.nan, "rising"),
        (None, [0, 1, 0], 0.5, "rising"),
    ],
)
def test_crossing_bad_input(time, values, level, edge):
    with pytest.raises(ValueError):
        crossing_times(time, values, level, edge)


# ---------------------------------------------------------------------------
# Window
# ---------------------------------------------------------------------------
def test_replica_first_is_positive():
    time = np.arange(0, 400 * PERIOD, PERIOD / 8)
    replica = comparator(time, 100 * PERIOD)
    main = comparator(time, 170 * PERIOD)
    assert window_clocks(time, replica, main, PERIOD, 0.9) == pytest.approx(70, abs=1e-6)


def test_main_first_is_negative():
    time = np.arange(0, 400 * PERIOD, PERIOD / 8)
    replica = comparator(time, 170 * PERIOD)
    main = comparator(time, 100 * PERIOD)
    assert window_clocks(time, replica, main, PERIOD, 0.9) == pytest.approx(-70, abs=1e-6)


def test_window_uses_falling_edge():
    time = np.arange(0, 400 * PERIOD, PERIOD / 8)
    replica = np.minimum(1.8 - comparator(time, 50 * PERIOD),
                         comparator(time, 100 * PERIOD))
    main = comparator(time, 170 * PERIOD)
    assert window_clocks(time, replica, main, PERIOD, 0.9) == pytest.approx(70, abs=1e-6)


def test_window_fails_without_flip():
    time = np.arange(0, 400 * PERIOD, PERIOD / 8)
    replica = comparator(time, 100 * PERIOD)
    stuck = np.full_like(time, 1.8)
    with pytest.raises(ValueError):
        window_clocks(time, replica, stuck, PERIOD, 0.9)
    with pytest.raises(ValueError):
        window_clocks(time, stuck, replica, PERIOD, 0.9)


def test_window_bad_period():
    time = np.arange(0, 400 * PERIOD, PERIOD / 8)
    replica = comparator(time, 100 * PERIOD)
    with pytest.raises(ValueError):
        window_clocks(time, replica, replica, 0.0, 0.9)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
def exponential(time, start, final, step, tau):
    return np.where(time < start, final + step,
                    final + step * np.exp(-(time - start) / tau))


def test_settling_exponential():
    time = np.linspace(0, 2e-6, 200001)
    values = exponential(time, 0.5e-6, 0.5, 0.4, 20e-9)
    expected = 20e-9 * np.log(0.4 / (0.5 * 1e-4))
    assert settling_time(time, values, 0.5, 1e-4, 0.5e-6) == pytest.approx(expected, rel=1e-3)


def test_settling_from_below_and_above_agree():
    time = np.linspace(0, 2e-6, 200001)
    falling = exponential(time, 0.5e-6, 0.5, 0.4, 20e-9)
    rising = exponential(time, 0.5e-6, 0.5, -0.4, 20e-9)
    assert settling_time(time, falling, 0.5, 1e-4, 0.5e-6) == pytest.approx(
        settling_time(time, rising, 0.5, 1e-4, 0.5e-6)
    )


def test_settling_counts_a_late_excursion():
    time = np.linspace(0, 1e-6, 1001)
    values = np.full_like(time, 1.0)
    values[700] = 1.1
    assert settling_time(time, values, 1.0, 1e-3, 0.1e-6) == pytest.approx(0.60099e-6)


def test_settled_from_start_is_zero():
    time = np.linspace(0, 1e-6, 101)
    assert settling_time(time, np.ones_like(time), 1.0, 1e-3, 0.0) == 0.0


@pytest.mark.parametrize(
    "final, tolerance, start",
    [(0.0, 1e-3, 0.0), (1.0, 0.0, 0.0), (1.0, 1e-3, 2e-6), (1.0, np.nan, 0.0)],
)
def test_settling_bad_input(final, tolerance, start):
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        settling_time(time, np.ones_like(time), final, tolerance, start)


def test_never_settles_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        settling_time(time, time * 1e6, 0.5, 1e-3, 0.0)


def test_settled_error_pct():
    time = np.linspace(0, 1e-6, 1001)
    values = np.where(time < 0.5e-6, 1.98, 2.0)
    assert settled_error_pct(time, values, 0.1e-6, 0.2e-6) == pytest.approx(-1.0)
    assert settled_error_pct(time, 4.0 - values, 0.1e-6, 0.2e-6) == pytest.approx(1.0)


@pytest.mark.parametrize("at_time, window", [(2e-6, 0.1e-6), (0.1e-6, 0.0), (0.1e-6, 1e-6)])
def test_settled_error_bad_input(at_time, window):
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        settled_error_pct(time, np.ones_like(time), at_time, window)


# ---------------------------------------------------------------------------
# Main recovery after ungating
# ---------------------------------------------------------------------------
from wane_slope.waveform import recovery_clocks  # noqa: E402


def _recovery_case(dip_from, dip_to):
    time = np.linspace(0, 2e-6, 20001)
    gate = np.where(time < 0.5e-6, 1.8, 0.0)
    main = np.full_like(time, 1.8)
    main[(time > dip_from) & (time < dip_to)] = 0.0
    return time, main, gate


def test_recovery_reads_the_dip_end_from_ungating():
    time, main, gate = _recovery_case(0.55e-6, 0.66e-6)
    assert recovery_clocks(time, main, gate, 20e-9, 0.9, 0.5e-6 + 320e-9) == pytest.approx(8.0, abs=0.02)


def test_recovery_without_dip_is_zero():
    time, main, gate = _recovery_case(1.5e-6, 1.6e-6)
    assert recovery_clocks(time, main, gate, 20e-9, 0.9, 0.82e-6) == 0.0


def test_recovery_takes_the_last_of_two_dips():
    time, main, gate = _recovery_case(0.55e-6, 0.56e-6)
    main[(time > 0.70e-6) & (time < 0.74e-6)] = 0.0
    assert recovery_clocks(time, main, gate, 20e-9, 0.9, 0.82e-6) == pytest.approx(12.0, abs=0.02)


def test_recovery_fails_when_still_low_or_never_ungated():
    time, main, gate = _recovery_case(0.55e-6, 0.95e-6)
    with pytest.raises(ValueError, match="still low"):
        recovery_clocks(time, main, gate, 20e-9, 0.9, 0.82e-6)
    time, main, gate = _recovery_case(0.55e-6, 0.66e-6)
    with pytest.raises(ValueError, match="never falls"):
        recovery_clocks(time, main, np.full_like(time, 1.8), 20e-9, 0.9, 0.82e-6)
