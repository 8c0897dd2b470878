# ---------------------------------------------------------------------------
# wrdata.py   reader for ngspice wrdata text files
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from wane_slope.checks import waveform


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read a wrdata file into (time, signals).

    wrdata writes a time column before every vector, so a file of k vectors
    has 2k columns. signals has one column per vector. A first line of
    vector names (set wr_vecnames) is skipped. The time columns must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file at {path}")

    rows = []
    width = None
    header_seen = False
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            tokens = line.split()
            if not tokens:
                continue
            if not rows and not header_seen and not any(map(_is_number, tokens)):
                header_seen = True
                continue
            try:
                row = [float(token) for token in tokens]
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsable line") from None
            if width is None:
                width = len(row)
            if len(row) != width:
                raise ValueError(
                    f"{path}:{number}: {len(row)} columns, expected {width}"
                )
            rows.append(row)

    if not rows:
        raise ValueError(f"{path} holds no data")
    if width % 2:
        raise ValueError(f"{path} has {width} columns, not time-value pairs")

    table = np.array(rows)
    time = table[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], time):
            raise ValueError(f"{path}: time column {column + 1} differs")
    signals = table[:, 1::2]
    for index in range(signals.shape[1]):
        waveform(time, signals[:, index], f"column {2 * index + 2}")
    return time, signals
