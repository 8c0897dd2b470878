# ---------------------------------------------------------------------------
# test_figures.py   bench figures and the codes table
# ---------------------------------------------------------------------------
import pytest

from wane_slope.figures import code_rows, code_table, read_figures


def test_rows_in_column_order(cases):
    rows = code_rows((cases / "codes_log.txt").read_text())
    assert rows == [(97, 96.4, 0.6), (159, 160.8, -1.8), (224, 223.1, 0.9)]


def test_table_keeps_sign_and_order(cases):
    table = code_table(code_rows((cases / "codes_log.txt").read_text()))
    lines = table.splitlines()
    assert lines[2] == "| 0 | 96.40 | 97 | +0.60 |"
    assert lines[3] == "| 1 | 160.80 | 159 | -1.80 |"


def test_other_names_ignored():
    figures = read_figures("reset_0 = 0.9\ncode_lsb = 3\n", ["code_lsb"])
    assert figures == {"code_lsb": [3.0]}


def test_missing_log_lines_fail(cases):
    with pytest.raises(ValueError, match="whole rows"):
        code_rows((cases / "codes_log_short.txt").read_text())


def test_empty_log_fails():
    with pytest.raises(ValueError):
        code_rows("")


def test_garbled_value_fails(cases):
    with pytest.raises(ValueError, match="ideal_lsb"):
        code_rows((cases / "codes_log_garbled.txt").read_text())
