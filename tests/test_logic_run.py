# ------------------------------------------------------------------------------------------
# test_logic_run.py  the logic bench runner on written outputs and sources
# ------------------------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parents[1] / "benches" / "logic" / "run.py"
spec = importlib.util.spec_from_file_location("logic_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

FINISHED = """note: cal_ctrl around error_amp_model
FAIL normal, vos 0.9721 mV: final code 15, nearest 14
failures = 1
cases = 337
x_outputs = 0
"""


def test_figures_of_a_finished_bench():
    values, lines = run.read_figures(FINISHED)
    assert values == {"failures": 1, "cases": 337, "x_outputs": 0}
    assert lines[1].startswith("FAIL normal")


@pytest.mark.parametrize("text", [
    FINISHED.replace("x_outputs = 0\n", ""),
    FINISHED.replace("cases = 337", "cases = many"),
    FINISHED + "failures = 0\n",
    "",
])
def test_missing_or_doubled_figures_fail(text):
    with pytest.raises(run.BenchError):
        run.read_figures(text)


def test_a_failed_compile_exits_non_zero(tmp_path):
    root = tmp_path / "project"
    for name in run.SOURCES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("module broken(\n")
    (root / "benches" / "logic" / "run.py").write_text(RUNNER.read_text())
    result = subprocess.run([sys.executable, str(root / "benches" / "logic" / "run.py"),
                             str(tmp_path / "out")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "error: iverilog exited" in result.stdout
    assert "failures =" not in result.stdout


def test_a_missing_source_exits_non_zero(tmp_path):
    root = tmp_path / "project"
    (root / "benches" / "logic").mkdir(parents=True)
    (root / "benches" / "logic" / "run.py").write_text(RUNNER.read_text())
    result = subprocess.run([sys.executable, str(root / "benches" / "logic" / "run.py"),
                             str(tmp_path / "out")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing source" in result.stdout


@pytest.mark.parametrize("body", [
    '$display("failures = 0"); $finish;',
    '$display("failures = 0"); $display("cases = 1"); $fatal(1); $display("x_outputs = 0");',
])
def test_an_unfinished_simulation_exits_non_zero(tmp_path, body):
    root = tmp_path / "project"
    sources = {
        "rtl/cal_ctrl.sv": "module cal_ctrl;\nendmodule\n",
        "model/error_amp.sv": "module error_amp_model;\nendmodule\n",
        "benches/logic/cal_ctrl_tb.sv":
            f"module cal_ctrl_tb;\ninitial begin {body} end\nendmodule\n",
    }
    for name, text in sources.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    (root / "benches" / "logic" / "run.py").write_text(RUNNER.read_text())
    result = subprocess.run([sys.executable, str(root / "benches" / "logic" / "run.py"),
                             str(tmp_path / "out")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "error:" in result.stdout
