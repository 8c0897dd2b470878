#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py   column logic through ORFS, slack and routing figures
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"

PLATFORM = "sky130hd"
DESIGN = "column_logic"
VARIANT = "base"
CORNERS = ("slow", "fast")
CORES = 2

NUMBER = r"[-+]?\d+(?:\.\d+)?"
# OpenSTA gives a corner without a timed path an infinite slack (1e30).
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Report parsing
# ---------------------------------------------------------------------------
def corner_slacks(text, corners=CORNERS):
    """Return {corner: (setup_ns, hold_ns)} from 6_corner_slack.rpt."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or rows[0] != ["corner", "setup_ns", "hold_ns"]:
        raise FlowError("corner slack report has no 'corner setup_ns hold_ns' header")
    slacks = {}
    for fields in rows[1:]:
        line = " ".join(fields)
        if len(fields) != 3 or not all(re.fullmatch(NUMBER, value) for value in fields[1:]):
            raise FlowError(f"unreadable corner slack line '{line}'")
        corner = fields[0]
        if corner in slacks:
            raise FlowError(f"corner {corner} is reported twice")
        if corner not in corners:
            raise FlowError(f"unexpected corner {corner} in the slack report")
        setup, hold = float(fields[1]), float(fields[2])
        if abs(setup) >= UNTIMED_NS or abs(hold) >= UNTIMED_NS:
            raise FlowError(f"corner {corner} has no timed path ('{line}')")
        slacks[corner] = (setup, hold)
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise FlowError(f"slack report lacks corner {', '.join(missing)}")
    return slacks


def worst_slacks(text, corners=CORNERS):
    """Return the worst setup and the worst hold slack over the corners, in ns."""
    slacks = corner_slacks(text, corners)
    return (min(setup for setup, _ in slacks.values()),
            min(hold for _, hold in slacks.values()))


def route_violations(drc_text, log_text):
    """Count the violations in 5_route_drc.rpt, checked against the router's log."""
    count = 0
    for line in drc_text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line[0].isspace() and count):
            raise FlowError(f"unreadable DRC report line '{line.strip()}'")

    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("route log does not show detailed routing complete")
    logged = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                        log_text, re.MULTILINE)
    if not logged:
        raise FlowError("route log gives no violation count")
    if int(logged[-1]) != count:
        raise FlowError(f"DRC report lists {count} violations, the route log "
                        f"{logged[-1]}")
    return count


# ---------------------------------------------------------------------------
# Flow run
# ---------------------------------------------------------------------------
def stage_folder(work, kind):
    return work / kind / PLATFORM / DESIGN / VARIANT


def run_flow(work, log_path):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ('{flow_home}') holds no ORFS Makefile")
    liberty = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    if not os.environ.get("PDK_ROOT") or not liberty.is_dir():
        raise FlowError(f"no sky130_fd_sc_hd Liberty under PDK_ROOT ('{liberty}')")

    # Every run starts from the RTL, so no stale stage is reused.
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(stage_folder(work, kind), ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Yosys's abc can hang under a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "finish"]
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)
    if result.returncode != 0:
        tail = "\n".join(log_path.read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"the flow failed (make exit {result.returncode}), "
                        f"see {log_path}:\n{tail}")


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_figures(work):
    reports = stage_folder(work, "reports")
    logs = stage_folder(work, "logs")
    setup, hold = worst_slacks(read_file(reports / "6_corner_slack.rpt"))
    violations = route_violations(read_file(reports / "5_route_drc.rpt"),
                                  read_file(logs / "5_2_route.log"))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


def main():
    try:
        run_flow(WORK, WORK / f"{DESIGN}.log")
        figures = read_figures(WORK)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")


if __name__ == "__main__":
    main()
