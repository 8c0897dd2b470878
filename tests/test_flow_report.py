# ---------------------------------------------------------------------------
# test_flow_report.py   flow bench report parsing and failures
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("flow_runner", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def read(cases, name):
    return (cases / "flow" / name).read_text()


def swap_rows(text):
    header, *rows = text.splitlines()
    return "\n".join([header, *reversed(rows)]) + "\n"


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
@pytest.mark.parametrize(
    "name, setup, hold",
    [("corner_slack.rpt", 10.4483, 0.1265),
     ("corner_slack_negative.rpt", -0.25, -0.04)],
)
def test_worst_slack_in_both_orders(cases, name, setup, hold):
    text = read(cases, name)
    assert flow.worst_slacks(text) == pytest.approx((setup, hold))
    assert flow.worst_slacks(swap_rows(text)) == pytest.approx((setup, hold))


def test_each_corner_kept(cases):
    slacks = flow.corner_slacks(read(cases, "corner_slack_negative.rpt"))
    assert slacks == {"slow": pytest.approx((-0.25, 0.31)),
                      "fast": pytest.approx((1.75, -0.04))}


@pytest.mark.parametrize(
    "name",
    ["corner_slack_missing.rpt", "corner_slack_garbled.rpt", "corner_slack_no_header.rpt",
     "corner_slack_twice.rpt", "corner_slack_short_row.rpt", "corner_slack_untimed.rpt",
     "corner_slack_extra.rpt", "route_drc_clean.rpt"],
)
def test_bad_slack_report_raises(cases, name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(read(cases, name))


# ---------------------------------------------------------------------------
# Routing violations
# ---------------------------------------------------------------------------
@pytest.mark.parametrize(
    "report, log, want",
    [("route_drc_clean.rpt", "route_clean.log", 0),
     ("route_drc_three.rpt", "route_three.log", 3)],
)
def test_route_violations(cases, report, log, want):
    assert flow.route_violations(read(cases, report), read(cases, log)) == want


@pytest.mark.parametrize(
    "report, log",
    [("route_drc_garbled.rpt", "route_three.log"),
     ("route_drc_clean.rpt", "route_unfinished.log"),
     ("route_drc_clean.rpt", "route_no_count.log"),
     ("route_drc_three.rpt", "route_clean.log"),
     ("route_drc_clean.rpt", "route_three.log")],
)
def test_bad_route_report_raises(cases, report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(read(cases, report), read(cases, log))


# ---------------------------------------------------------------------------
# Reports on disk
# ---------------------------------------------------------------------------
def place_reports(cases, work, skip=None):
    files = {("reports", "6_corner_slack.rpt"): "corner_slack.rpt",
             ("reports", "5_route_drc.rpt"): "route_drc_three.rpt",
             ("logs", "5_2_route.log"): "route_three.log"}
    for (kind, name), case in files.items():
        if name == skip:
            continue
        folder = flow.stage_folder(work, kind)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(read(cases, case))


def test_read_figures(cases, tmp_path):
    place_reports(cases, tmp_path)
    figures = flow.read_figures(tmp_path)
    assert figures == {"setup_slack_ns": pytest.approx(10.4483),
                       "hold_slack_ns": pytest.approx(0.1265),
                       "route_violations": 3}


@pytest.mark.parametrize("missing", ["6_corner_slack.rpt", "5_route_drc.rpt", "5_2_route.log"])
def test_missing_report_raises(cases, tmp_path, missing):
    place_reports(cases, tmp_path, skip=missing)
    with pytest.raises(flow.FlowError, match=missing):
        flow.read_figures(tmp_path)


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------
def stand_in_flow(monkeypatch, tmp_path, makefile):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(makefile)
    (tmp_path / "pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib").mkdir(parents=True)
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(flow, "WORK", tmp_path / "work")


def test_missing_flow_exits(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    monkeypatch.setattr(flow, "WORK", tmp_path / "work")
    with pytest.raises(SystemExit) as exit_info:
        flow.main()
    assert "FLOW_HOME" in str(exit_info.value.code)
    assert capsys.readouterr().out == ""


def test_failing_flow_exits(monkeypatch, tmp_path, capsys):
    stand_in_flow(monkeypatch, tmp_path, "finish:\n\t@echo routing stopped\n\t@false\n")
    with pytest.raises(SystemExit) as exit_info:
        flow.main()
    assert "the flow failed" in str(exit_info.value.code)
    assert "routing stopped" in str(exit_info.value.code)
    assert capsys.readouterr().out == ""


def test_flow_without_reports_exits(monkeypatch, tmp_path, capsys):
    stand_in_flow(monkeypatch, tmp_path, "finish:\n\t@true\n")
    with pytest.raises(SystemExit) as exit_info:
        flow.main()
    assert "missing" in str(exit_info.value.code)
    assert capsys.readouterr().out == ""
