# ---------------------------------------------------------------------------
# test_loops.py   phase margin and Tian probe arithmetic
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from wane_slope.loops import phase_margin, tian_loop


def integrator_with_pole(frequency, unity_hz, pole_hz):
    s = 2j * np.pi * frequency
    return (2 * np.pi * unity_hz * np.sqrt(2)) / (s * (1 + s / (2 * np.pi * pole_hz)))


def test_two_pole_loop_has_45_degrees():
    # gain K/(s(1 + s/p)) with K = p*sqrt(2) crosses unity at p, where the
    # phase is -135 degrees
    frequency = np.logspace(2, 9, 2000)
    margin, unity = phase_margin(frequency, integrator_with_pole(frequency, 1e6, 1e6))
    assert margin == pytest.approx(45, abs=0.3)
    assert unity == pytest.approx(1e6, rel=0.01)


def test_margin_grows_as_the_pole_moves_out():
    frequency = np.logspace(2, 10, 2000)
    near, _ = phase_margin(frequency, integrator_with_pole(frequency, 1e6, 1e6))
    far, _ = phase_margin(frequency, integrator_with_pole(frequency, 1e6, 10e6))
    assert far > near + 30


def test_positive_feedback_has_no_margin():
    frequency = np.logspace(2, 9, 2000)
    margin, _ = phase_margin(frequency, -integrator_with_pole(frequency, 1e6, 1e6))
    assert margin < 0


def test_loop_below_one_reports_180():
    frequency = np.logspace(2, 9, 200)
    margin, unity = phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e5))
    assert margin == 180.0
    assert unity is None


def test_worst_of_two_crossings_is_taken():
    # a loop that dips below one and rises again has two more crossings;
    # the one nearest 180 degrees of lag decides
    frequency = np.logspace(2, 9, 4000)
    s = 2j * np.pi * frequency
    base = integrator_with_pole(frequency, 1e6, 1e7)
    bump = 1 + 8 * (s / 6e7) / (1 + (s / 6e7) ** 2 / 0.1 + s / 6e7 / 3)
    margin_plain, _ = phase_margin(frequency, base)
    margin_bump, _ = phase_margin(frequency, base * bump)
    assert margin_bump < margin_plain


def test_sweep_that_ends_above_one_fails():
    frequency = np.logspace(2, 5, 100)
    with pytest.raises(ValueError, match="top of the sweep"):
        phase_margin(frequency, integrator_with_pole(frequency, 1e6, 1e8))


def test_garbled_sweeps_fail():
    frequency = np.logspace(2, 9, 10)
    loop = np.ones(10) * 0.5
    with pytest.raises(ValueError):
        phase_margin(frequency[::-1], loop)
    with pytest.raises(ValueError):
        phase_margin(frequency, loop[:5])
    loop_nan = loop.astype(complex)
    loop_nan[3] = np.nan
    with pytest.raises(ValueError):
        phase_margin(frequency, loop_nan)


def test_tian_loop_recovers_a_known_return_ratio():
    # At a break between an ideal voltage driver and an open gate the current
    # run reads infinity and the voltage run alone is T, and the other way
    # round at a break between a current driver and a shorted input.
    t = np.array([100.0 + 0j, 3.0 - 4.0j, 0.2j])
    huge = np.full(3, 1e12 + 0j)
    assert np.allclose(tian_loop(t, huge), t, rtol=1e-6)
    assert np.allclose(tian_loop(huge, t), t, rtol=1e-6)
    assert not np.allclose(tian_loop(t, huge), -t)
    with pytest.raises(ValueError):
        tian_loop(t, t[:2])
