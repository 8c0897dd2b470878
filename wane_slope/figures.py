# ---------------------------------------------------------------------------
# figures.py   figures printed by a bench, and the codes table
# ---------------------------------------------------------------------------
import re

from wane_slope.checks import finite_number

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

CODE_COLUMNS = ("code_lsb", "ideal_lsb", "code_error_lsb")


def read_figures(text, names):
    """Values printed as 'name = number', in order, for each of the names."""
    figures = {name: [] for name in names}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) in figures:
            figures[match.group(1)].append(finite_number(match.group(2), match.group(1)))
    return figures


def code_rows(text):
    """One (code, ideal, error) row a column, from a codes bench's log."""
    figures = read_figures(text, CODE_COLUMNS)
    counts = {len(values) for values in figures.values()}
    if len(counts) != 1 or 0 in counts:
        found = ", ".join(f"{name} {len(values)}" for name, values in figures.items())
        raise ValueError(f"codes log lacks whole rows ({found})")
    return list(zip(*(figures[name] for name in CODE_COLUMNS)))


def code_table(rows):
    lines = ["| Column | Ideal (LSB) | Code (LSB) | Error (LSB) |", "|---|---|---|---|"]
    for column, (code, ideal, error) in enumerate(rows):
        lines.append(f"| {column} | {ideal:.2f} | {code:.0f} | {error:+.2f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m wane_slope.figures RUN_LOG")
    with open(argv[1], encoding="utf-8") as log:
        print(code_table(code_rows(log.read())))


if __name__ == "__main__":
    import sys

    main(sys.argv)
