# ---------------------------------------------------------------------------
# test_codes.py   code error and linearity
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from wane_slope import code_error, dnl_inl, ideal_code

LSB = 0.5e-3


def test_ideal_code_from_step():
    assert ideal_code(0.892, 0.892 - 112e-3, LSB) == pytest.approx(224.0)
    assert ideal_code([0.9, 0.9], [0.852, 0.82], LSB) == pytest.approx([96, 160])


def test_code_error_sign():
    assert code_error(226, 224.0) == pytest.approx(2.0)
    assert code_error(222, 224.0) == pytest.approx(-2.0)


@pytest.mark.parametrize(
    "reset, signal, lsb",
    [(0.9, 0.8, 0.0), (0.9, np.nan, LSB), (None, 0.8, LSB), ([], [], LSB),
     ("high", 0.8, LSB), ([0.9, 0.9], [0.8, 0.8, 0.8], LSB)],
)
def test_ideal_code_bad_input(reset, signal, lsb):
    with pytest.raises(ValueError):
        ideal_code(reset, signal, lsb)


@pytest.mark.parametrize("code", [224.5, -1, 1024, np.nan, None])
def test_code_error_bad_input(code):
    with pytest.raises(ValueError):
        code_error(code, 224.0)


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------
def test_ideal_transitions():
    result = dnl_inl(np.arange(11) * LSB)
    assert np.allclose(result.dnl, 0)
    assert np.allclose(result.inl, 0)


def test_wide_and_narrow_code():
    levels = np.array([0.0, 1.0, 2.6, 3.0, 4.0, 5.0])
    result = dnl_inl(levels)
    assert result.dnl == pytest.approx([0, 0.6, -0.6, 0, 0])
    assert result.inl == pytest.approx([0, 0, 0.6, 0, 0, 0])
    assert result.worst_dnl == pytest.approx(0.6)
    assert result.worst_inl == pytest.approx(0.6)


def test_worst_keeps_sign_in_both_orders():
    negative_first = dnl_inl([0.0, 0.3, 2.0, 3.0, 4.0, 5.0])
    assert negative_first.worst_dnl == pytest.approx(-0.7)
    assert negative_first.worst_inl == pytest.approx(-0.7)
    positive_first = dnl_inl([0.0, 1.5, 2.0, 3.0, 4.0, 5.0])
    assert positive_first.worst_dnl == pytest.approx(0.5)
    assert positive_first.worst_inl == pytest.approx(0.5)
    mixed = dnl_inl([0.0, 1.4, 1.6, 3.0, 4.0, 5.0])
    assert mixed.worst_dnl == pytest.approx(-0.8)


def test_missing_code_reads_minus_one():
    result = dnl_inl([0.0, 1.0, 2.0, 2.0, 4.0, 5.0])
    assert result.worst_dnl == pytest.approx(-1.0)


def test_falling_ramp_levels_are_accepted():
    rising = dnl_inl([0.0, 1.0, 2.6, 3.0, 4.0, 5.0])
    falling = dnl_inl([5.0, 4.0, 3.0, 2.6, 1.0, 0.0])
    assert falling.dnl == pytest.approx(rising.dnl[::-1])
    assert falling.inl == pytest.approx(-rising.inl[::-1])
    assert falling.worst_inl == pytest.approx(-0.6)


@pytest.mark.parametrize(
    "levels",
    [[], [0.0, 1.0], [0.0, 2.0, 1.0, 3.0], [0.0, np.nan, 2.0], [1.0, 1.0, 1.0],
     None, [[0.0, 1.0], [2.0, 3.0]]],
)
def test_linearity_bad_input(levels):
    with pytest.raises(ValueError):
        dnl_inl(levels)
