#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# replica_edges.py   replica releases while the ramp stands at its top
# ---------------------------------------------------------------------------
# While the ramp holds, the column line only falls (the transfer), so the
# replica's input moves only towards its trip point. A rising edge of
# cmp_rep inside a hold is the replica letting go of a decision: chatter.
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wane_slope.waveform import crossing_times  # noqa: E402
from wane_slope.wrdata import read_wrdata  # noqa: E402

T_EDGE = 50.25e-9
T_CLOCK = 20e-9

# cycles of each hold, after the ramp's step (cycle 106) and its return to
# the top (cycle 253, 100 ns), with 5 clocks for the step to pass
HOLDS = ((111, 125), (264, 303))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, signals = read_wrdata(work / "replica.txt")
    level = float(os.environ.get("SIGNOFF_VDDD", "1.8")) / 2
    total = 0
    for column in range(signals.shape[1]):
        rising = crossing_times(time, signals[:, column], level, "rising")
        count = 0
        for first, last in HOLDS:
            start = T_EDGE + first * T_CLOCK
            stop = T_EDGE + last * T_CLOCK
            count += int(((rising > start) & (rising < stop)).sum())
        print(f"column {column}: {count} replica releases in the ramp holds")
        total += count
    print(f"replica_releases = {total}")


if __name__ == "__main__":
    main()
