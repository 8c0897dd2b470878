# ---------------------------------------------------------------------------
# test_logic.py   Icarus bench of the conversion control
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/row_timer.sv", "rtl/column_ctrl.sv", "tb/column_ctrl_tb.sv"]


def run_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    image = tmp_path / "column_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def count(name, text):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, f"bench printed {len(found)} '{name}' lines"
    return int(found[0])


def test_column_ctrl_bench(tmp_path):
    text = run_bench(tmp_path)
    failed = [line for line in text.splitlines() if line.startswith("FAIL")]
    assert count("failures", text) == len(failed)
    assert count("checks", text) >= 100
    assert failed == []
