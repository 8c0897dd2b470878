# ---------------------------------------------------------------------------
# test_wrdata.py   wrdata reader
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from wane_slope import read_wrdata


def test_two_vectors(cases):
    time, signals = read_wrdata(cases / "two_vectors.txt")
    assert time == pytest.approx([0, 1e-9, 2e-9, 3e-9])
    assert signals.shape == (4, 2)
    assert signals[:, 0] == pytest.approx([1.8, 1.7, 1.5, 1.2])
    assert signals[:, 1] == pytest.approx([0, 0.25, 0.5, 0.75])


def test_name_line_is_skipped(cases):
    time, signals = read_wrdata(cases / "named_vectors.txt")
    assert time == pytest.approx([0, 1e-9])
    assert signals[:, 1] == pytest.approx([1.728, 1.6])


@pytest.mark.parametrize(
    "name",
    [
        "missing.txt",
        "empty.txt",
        "garbled_value.txt",
        "short_row.txt",
        "time_reversed.txt",
        "nan_value.txt",
    ],
)
def test_bad_files_fail(cases, name):
    with pytest.raises(ValueError):
        read_wrdata(cases / name)


def test_unequal_time_columns_fail(tmp_path):
    path = tmp_path / "skewed.txt"
    np.savetxt(path, [[0, 1, 0, 2], [1e-9, 1, 2e-9, 2]])
    with pytest.raises(ValueError):
        read_wrdata(path)
