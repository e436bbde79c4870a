# ------------------------------------------------------------------------------------------
# run.py  cal_ctrl through OpenROAD-flow-scripts, routed timing and violations
# ------------------------------------------------------------------------------------------
"""Run the stock ORFS flow on rtl/cal_ctrl.sv into a work folder and print its figures.

    python3 flow/run.py OUT [--png FILE]

OUT holds the flow's logs, reports and results (WORK_HOME); it is emptied first. After the flow,
one OpenROAD session per Liberty corner (slow, fast) loads the final odb and its extracted SPEF
with only that corner's library and the 5% derate (flow/sta.tcl). Printed, as name = number:
setup_slack_ns and hold_slack_ns (worst of both corners), violations (routing DRC violations
of the last detailed route plus antenna violations of the final odb). Any failed step, missing
report or unread line exits 1.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "cal_ctrl"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2


class FlowError(Exception):
    pass


def run(command, log, env, cwd):
    """Run a command with its output in log; a non-zero exit is an error."""
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited {done.returncode} (log {log}):\n" + "\n".join(tail))


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def one_int(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} line")
    return int(found[-1])


def figures_of(log):
    """The 'figure: NAME VALUE' lines of sta.tcl."""
    figures = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        if not line.startswith("figure:"):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise FlowError(f"unparsed line in {log}: {line}")
        try:
            figures[parts[1]] = float(parts[2])
        except ValueError:
            raise FlowError(f"unparsed value in {log}: {line}") from None
    return figures


def drc_count(reports, logs):
    """Violations of the last detailed route: its report, checked against its log."""
    report = need(reports / "5_route_drc.rpt").read_text(errors="replace")
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    log = need(logs / "5_2_route.log").read_text(errors="replace")
    logged = one_int(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log, "DRT-0199 violation count")
    if listed != logged:
        raise FlowError(f"route report lists {listed} violations, its log {logged}")
    return logged


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--png", help="small PNG of the routed block, drawn by KLayout")
    args = parser.parse_args()
    if not args.out:
        raise FlowError("no work folder given and no SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    work = Path(args.out).resolve()
    if work == ROOT or ROOT in work.parents and work.parts[len(ROOT.parts)] != "build":
        raise FlowError(f"{work}: outputs go under build/ or outside the source tree")
    if Path(flow_home).resolve() in [work, *work.parents]:
        raise FlowError(f"{work}: never inside FLOW_HOME")
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / sub, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES))
    start = time.monotonic()
    run(["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"], work / "flow.log", env, work)
    flow_s = time.monotonic() - start

    where = f"{PLATFORM}/{DESIGN}/base"
    results, reports, logs = (work / kind / where for kind in ("results", "reports", "logs"))
    odb = need(results / "6_final.odb")
    need(results / "6_final.gds")
    spef = need(results / "6_final.spef")
    libs = Path(flow_home, "platforms", PLATFORM, "lib")

    slack = {}
    antenna = None
    for corner, lib in CORNERS.items():
        sta_env = dict(env, CAL_CTRL_ODB=str(odb), CAL_CTRL_SPEF=str(spef),
                       CAL_CTRL_SDC=str(FLOW / "constraint.sdc"), CAL_CTRL_LIBS=str(need(libs / lib)),
                       CAL_CTRL_REPORT=str(reports / f"sta_{corner}.rpt"))
        if antenna is None:
            sta_env["CAL_CTRL_ANTENNA"] = str(reports / "final_antennas.log")
        log = logs / f"sta_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(CORES), str(FLOW / "sta.tcl")],
            log, sta_env, work)
        got = figures_of(log)
        for name in ("setup_slack", "hold_slack", "setup_warnings", "setup_endpoints",
                     "max_slew_violations", "max_cap_violations", "max_fanout_violations"):
            if name not in got:
                raise FlowError(f"no {name} in {log}")
        if got["setup_warnings"] > 0:
            raise FlowError(f"check_setup warns at {corner}: {reports / f'sta_{corner}.rpt.check_setup'}")
        if got["setup_endpoints"] < 1:
            raise FlowError(f"no timing endpoints at {corner}")
        if not all(math.isfinite(got[name]) for name in ("setup_slack", "hold_slack")):
            raise FlowError(f"a slack without a timed path at {corner} ({log})")
        if antenna is None:
            if "antenna_nets" not in got:
                raise FlowError(f"no antenna count in {log}")
            antenna = int(got["antenna_nets"])
        slack[corner] = got
        print(f"# {corner}: setup {got['setup_slack']:.4f} ns, hold {got['hold_slack']:.4f} ns, "
              f"slew/cap/fanout violators {int(got['max_slew_violations'])}/"
              f"{int(got['max_cap_violations'])}/{int(got['max_fanout_violations'])}")

    drc = drc_count(reports, logs)
    final = need(logs / "6_report.log").read_text(errors="replace")
    area = re.findall(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization", final, re.MULTILINE)
    fill = re.findall(r"^\s*Fill cell\s+(\d+)", final, re.MULTILINE)
    total = re.findall(r"^\s*Total\s+(\d+)\s+([\d.]+)", final, re.MULTILINE)
    if area:
        print(f"# cell area {area[-1][0]} um2 at {area[-1][1]}% utilization")
    if fill and total:
        print(f"# {int(total[-1][0]) - int(fill[-1])} cells, {fill[-1]} fillers")
    print(f"# flow {flow_s:.0f} s in {work}; drc {drc}, antenna nets {antenna}")

    if args.png:
        run([os.environ.get("PYTHON_EXE", "python3"), str(FLOW / "layout_png.py"),
             str(results / "6_final.gds"), str(Path(args.png).resolve())], logs / "layout_png.log", env, work)

    print(f"setup_slack_ns = {min(c['setup_slack'] for c in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(c['hold_slack'] for c in slack.values()):.4f}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
