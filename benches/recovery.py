#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# recovery.py   main output dip after ungating, in clocks
# ---------------------------------------------------------------------------
# column_ctrl ignores cmp_main for 16 clocks after ungating. The dip of the
# main output while its tail recovers must end well inside that mask.
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wane_slope.waveform import recovery_clocks  # noqa: E402
from wane_slope.wrdata import read_wrdata  # noqa: E402

CLOCK = 20e-9


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (work / "run.log").read_text()
    found = re.search(r"^arm_time = (\S+)", log, re.M)
    if not found:
        sys.exit("run.log has no arm_time")
    time, signals = read_wrdata(work / "recovery.txt")
    level = float(os.environ.get("SIGNOFF_VDDD", "1.8")) / 2
    dip = recovery_clocks(time, signals[:, 0], signals[:, 1], CLOCK, level, float(found.group(1)))
    print(f"recovery_clocks = {dip:.2f}")


if __name__ == "__main__":
    main()
