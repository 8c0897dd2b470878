# ---------------------------------------------------------------------------
# test_waveform.py   crossings and main recovery
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from wane_slope import crossing_times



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
