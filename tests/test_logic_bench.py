# ---------------------------------------------------------------------------
# test_logic_bench.py   logic bench runner and its figures
# ---------------------------------------------------------------------------
import importlib.util
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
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


# Low-resolution counts
LR_LINES = "failures = 1\nchecks = 1240\nlr_failures = 1\nlr_checks = 438\n"


def test_lr_figures_read():
    assert logic.read_figures(LR_LINES, logic.LR_FIGURES) == {"lr_failures": 1, "lr_checks": 438}
    bench_names = logic.BENCHES[0][2]
    assert logic.read_figures(LR_LINES, bench_names)["failures"] == 1
    with pytest.raises(logic.BenchError):
        logic.read_figures("failures = 0\nchecks = 1240\nlr_checks = 438\n", bench_names)


def test_counts_agree_with_the_fail_lines():
    figures = {"failures": 2, "checks": 1240, "reset_unknowns": 0,
               "lr_failures": 1, "lr_checks": 438}
    reports = ["FAIL lr follower, partner pd: wrong at 1463 cycles, first at cycle 0",
               "FAIL lap carry from MSB 7, code: got 1, want 2"]
    logic.counts_agree(figures, reports)
    with pytest.raises(logic.BenchError, match="FAIL lr"):
        logic.counts_agree(dict(figures, lr_failures=0), reports)
    with pytest.raises(logic.BenchError, match="FAIL lr"):
        logic.counts_agree(dict(figures, lr_failures=2), reports)
    with pytest.raises(logic.BenchError):
        logic.counts_agree(dict(figures, failures=1), reports)
    with pytest.raises(logic.BenchError, match="exceeds"):
        logic.counts_agree(dict(figures, lr_checks=1241), reports)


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
    top, sources, names = logic.BENCHES[0]
    monkeypatch.setattr(logic, "BENCHES", [(top, sources + ("tb/no_such_file.sv",), names)])
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.run(tmp_path)


def test_missing_rtl_raises(tmp_path):
    with pytest.raises(logic.BenchError, match="no row_timer.sv"):
        logic.run(tmp_path / "build", rtl=tmp_path)


# The real RTL and each planted fault, on copies of rtl/, run side by side
def copy_rtl(folder):
    rtl = folder / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    return rtl


def cut_arming_mask(rtl):
    source = rtl / "column_ctrl.sv"
    text, cuts = re.subn(r"(\bArmDelay\s*=\s*)16\b", r"\g<1>2", source.read_text())
    assert cuts == 1, "no 'ArmDelay = 16' in column_ctrl.sv"
    source.write_text(text)


def lose_carry(rtl):
    assert shutil.which("patch"), "patch is not on PATH"
    patched = subprocess.run(
        ["patch", "-p1", "-d", str(rtl.parent), "-i",
         str(ROOT / "tests" / "faults" / "lost_carry.patch")],
        capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert patched.returncode == 0, patched.stdout + patched.stderr


def leave_code_out_of_reset(rtl):
    source = rtl / "column_ctrl.sv"
    text, cuts = re.subn(r"^\s*code_held\s*<= '0;\n", "", source.read_text(),
                         flags=re.MULTILINE)
    assert cuts == 1, "no reset of code_held in column_ctrl.sv"
    source.write_text(text)


def replace_once(source, old, new):
    text = source.read_text()
    assert text.count(old) == 1, f"no single '{old}' in {source.name}"
    source.write_text(text.replace(old, new))


def let_follower_count(rtl):
    replace_once(rtl / "column_ctrl.sv", "assign conv_own = follower ? 2'b00 : conv;",
                 "assign conv_own = conv;")


def skip_no_rows(rtl):
    replace_once(rtl / "row_timer.sv",
                 "assign next_skip  = row_start ? lr && converted_low : skip;",
                 "assign next_skip  = 1'b0;")


VARIANTS = {"real": None, "cut_mask": cut_arming_mask, "lost_carry": lose_carry,
            "code_not_reset": leave_code_out_of_reset, "follower_counts": let_follower_count,
            "no_skipped_rows": skip_no_rows}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    def one(name):
        folder = tmp_path_factory.mktemp(name)
        if VARIANTS[name] is None:
            return logic.run(folder / "build")
        rtl = copy_rtl(folder)
        VARIANTS[name](rtl)
        return logic.run(folder / "build", rtl=rtl)

    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {name: pool.submit(one, name) for name in VARIANTS}
        return {name: future.result() for name, future in futures.items()}


def new_failures(reports, real):
    return [line for line in reports if line.startswith("FAIL ") and line not in real[1]]


def test_benches_pass(runs):
    figures, reports = runs["real"]
    assert reports == []
    assert figures["failures"] == 0
    assert figures["checks"] >= 100
    assert figures["reset_unknowns"] == 0
    assert figures["lr_failures"] == 0
    assert figures["lr_checks"] >= 400


# A fault must add failures to those of the real RTL
def test_cut_arming_mask_fails(runs):
    figures, reports = runs["cut_mask"]
    assert figures["failures"] > 0
    assert any(line.startswith("FAIL main high") for line in new_failures(reports, runs["real"]))


def test_lost_carry_fails(runs):
    figures, reports = runs["lost_carry"]
    assert figures["failures"] > 0
    assert new_failures(reports, runs["real"])


def test_code_left_out_of_reset_gives_unknowns(runs):
    assert runs["code_not_reset"][0]["reset_unknowns"] > 0


# Low-resolution faults must fail low-resolution checks
def test_follower_that_counts_fails(runs):
    added = new_failures(runs["follower_counts"][1], runs["real"])
    assert any(line.startswith("FAIL lr ") and "partner count held" in line for line in added)


def test_missing_skipped_rows_fail(runs):
    added = new_failures(runs["no_skipped_rows"][1], runs["real"])
    assert any(line.startswith("FAIL lr skipped row") and ", pd_row:" in line for line in added)
