# ------------------------------------------------------------------------------------------
# run.py  compile and run the calibration logic's bench
# ------------------------------------------------------------------------------------------
"""Compiles cal_ctrl, the error amplifier model and the bench with Icarus, runs them in a
folder (the first argument, else $SIGNOFF_DIR) and prints failures, cases and x_outputs.
Exits non-zero when the compile fails, the simulation does not finish or a figure is missing."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["rtl/cal_ctrl.sv", "model/error_amp.sv", "benches/logic/cal_ctrl_tb.sv"]
TOP = "cal_ctrl_tb"
FIGURES = ("failures", "cases", "x_outputs")
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(Exception):
    """The bench did not give its figures."""


def stop(message):
    print(f"error: {message}")
    sys.exit(1)


def read_figures(text):
    """Figures from the bench's output, each exactly once, and its failure and note lines."""
    values = {}
    lines = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            if match.group(1) in values:
                raise BenchError(f"{match.group(1)} printed twice")
            values[match.group(1)] = int(match.group(2))
        elif line.startswith(("FAIL", "X ", "note:", "error:")):
            lines.append(line)
    absent = [name for name in FIGURES if name not in values]
    if absent:
        raise BenchError(f"the bench printed no {', '.join(absent)}: the simulation did not finish")
    return values, lines


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        stop("no run folder: give one or set SIGNOFF_DIR")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = [s for s in SOURCES if not (ROOT / s).is_file()]
    if missing:
        stop(f"missing source {', '.join(missing)}")

    image = folder / f"{TOP}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", TOP]
        + [str(ROOT / s) for s in SOURCES],
        capture_output=True, text=True)
    (folder / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not image.is_file():
        print(compile_run.stdout + compile_run.stderr, end="")
        stop(f"iverilog exited {compile_run.returncode}")

    start = time.monotonic()
    sim = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (folder / "logic.log").write_text(sim.stdout + sim.stderr)

    if sim.returncode != 0:
        print(sim.stdout + sim.stderr, end="")
        stop(f"vvp exited {sim.returncode} after {seconds:.1f} s")
    try:
        values, lines = read_figures(sim.stdout)
    except BenchError as error:
        print(sim.stdout, end="")
        stop(str(error))
    for line in lines:
        print(line)

    print(f"note: simulated in {seconds:.1f} s")
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    main()
