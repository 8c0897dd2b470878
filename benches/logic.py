#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py   Icarus logic bench and reset test
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Logic under test, in the RTL folder (LOGIC_RTL_DIR, else rtl/)
RTL_DIR = ROOT / "rtl"
RTL = ["row_timer.sv", "column_ctrl.sv"]

# Top module, its own sources and the figures that it prints. The logic
# bench counts its low-resolution cases apart as well, and names each of
# their checks with the prefix 'lr '.
BENCHES = [
    ("logic_bench",    ("model/column_model.sv", "tb/logic_bench.sv"),
     ("failures", "checks", "lr_failures", "lr_checks")),
    ("logic_reset_tb", ("model/column_model.sv", "tb/logic_reset_tb.sv"), ("reset_unknowns",)),
]
FIGURES = ("failures", "checks", "reset_unknowns")
LR_FIGURES = ("lr_failures", "lr_checks")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Output parsing
# ---------------------------------------------------------------------------
def read_figures(text, names):
    """Return {name: count} for lines 'name = count'; raise BenchError otherwise."""
    figures = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines()
                 if re.match(rf"\s*{re.escape(name)}\s*=", line)]
        if not lines:
            raise BenchError(f"no '{name} = N' line in the bench output")
        if len(lines) > 1:
            raise BenchError(f"{len(lines)} '{name}' lines in the bench output")
        found = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
        if not found:
            raise BenchError(f"unreadable line '{lines[0]}'")
        figures[name] = int(found.group(1))
    return figures


def finished(text):
    return re.search(r"\$finish called", text) is not None


# ---------------------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------------------
def build(top, sources, folder, rtl):
    image = folder / f"{top}.vvp"
    design = [str(Path(rtl) / name) for name in RTL]
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image), *design, *sources],
        cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {sources[-1]}:\n{result.stdout}{result.stderr}")
    return image


def simulate(top, image, folder):
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(text)
    if result.returncode != 0 or not finished(text):
        tail = "\n".join(text.splitlines()[-10:])
        raise BenchError(f"{top} did not finish (vvp exit {result.returncode}):\n{tail}")
    return text


def run(folder, rtl=RTL_DIR):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    missing = [name for name in RTL if not (Path(rtl) / name).is_file()]
    if missing:
        raise BenchError(f"no {missing[0]} in {rtl}")
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    reports = []
    for top, sources, names in BENCHES:
        text = simulate(top, build(top, sources, folder, rtl), folder)
        figures.update(read_figures(text, names))
        reports += [line for line in text.splitlines()
                    if line.startswith(("FAIL ", "UNKNOWN "))]

    counts_agree(figures, reports)
    return figures, reports


def counts_agree(figures, reports):
    """Raise BenchError unless each count matches the report lines behind it."""
    failed = sum(line.startswith("FAIL ") for line in reports)
    failed_lr = sum(line.startswith("FAIL lr ") for line in reports)
    unknown = sum(line.startswith("UNKNOWN ") for line in reports)
    if failed != figures["failures"] or unknown != figures["reset_unknowns"]:
        raise BenchError(f"{failed} FAIL and {unknown} UNKNOWN lines do not match "
                         f"failures = {figures['failures']} and "
                         f"reset_unknowns = {figures['reset_unknowns']}")
    if failed_lr != figures["lr_failures"]:
        raise BenchError(f"{failed_lr} 'FAIL lr' lines do not match "
                         f"lr_failures = {figures['lr_failures']}")
    if not figures["lr_checks"] <= figures["checks"]:
        raise BenchError(f"lr_checks = {figures['lr_checks']} exceeds "
                         f"checks = {figures['checks']}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    rtl = Path(os.environ.get("LOGIC_RTL_DIR") or RTL_DIR).resolve()
    try:
        figures, reports = run(folder, rtl)
    except BenchError as error:
        sys.exit(f"logic: {error}")

    for line in reports:
        print(line)
    for name in FIGURES + LR_FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
