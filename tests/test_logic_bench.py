# ---------------------------------------------------------------------------
# test_logic_bench.py   logic bench runner and its figures
# ---------------------------------------------------------------------------
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("logic_runner", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


# Parsing
@pytest.mark.parametrize(
    "name, want",
    [("passing.txt", {"failures": 0, "checks": 758, "reset_unknowns": 0}),
     ("failing.txt", {"failures": 2, "checks": 758, "reset_unknowns": 1})],
)
def test_known_answers(cases, name, want):
    text = (cases / "logic" / name).read_text()
    assert logic.read_figures(text, logic.FIGURES) == want


@pytest.mark.parametrize(
    "name",
    ["missing_checks.txt", "garbled_failures.txt", "negative_unknowns.txt",
     "empty_value.txt", "repeated_checks.txt", "unfinished.txt"],
)
def test_bad_output_raises(cases, name):
    text = (cases / "logic" / name).read_text()
    with pytest.raises(logic.BenchError):
        logic.read_figures(text, logic.FIGURES)


def test_finish_detected(cases):
    assert logic.finished((cases / "logic" / "passing.txt").read_text())
    assert not logic.finished((cases / "logic" / "unfinished.txt").read_text())


# Runner
def test_missing_tool_exits(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(SystemExit) as exit_info:
        logic.main()
    assert "iverilog" in str(exit_info.value.code)


def test_compile_error_raises(monkeypatch, tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    monkeypatch.setattr(logic, "RTL", logic.RTL + ["tb/no_such_file.sv"])
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.run(tmp_path)


def test_benches_pass(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    figures, reports = logic.run(tmp_path)
    assert reports == []
    assert figures["failures"] == 0
    assert figures["checks"] >= 100
    assert figures["reset_unknowns"] == 0
