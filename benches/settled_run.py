# ------------------------------------------------------------------------------------------
# settled_run.py  command benches that start near the settled point
# ------------------------------------------------------------------------------------------
"""Command benches `loadstep` and `clockloss`: `python3 -m benches.settled_run NAME`.

benches/NAME.sp runs at this corner with signoff's header and cell netlist, the kit's standard
cells and the project's root in place of $ROOT, and benches/NAME.py reads its waveforms. The
deck has no XSPICE device, so ngspice keeps its analog trtol. A run that ngspice stops runs
again with Gear integration; a second stop fails.
"""

import importlib
import os
import sys
from pathlib import Path

import numpy as np

from orange_lift import bench, measure, model

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("loadstep", "clockloss")
SETTLED_INCLUDE = f".include {ROOT}/benches/settled.spice"

# COMP's settled level at 0.5 mA by corner and supply, in V: where COMP and the type-II
# network's node start (benches/settled.spice). A start 20-40 mV off leaves the output moving by
# 3-10 mV/us for the whole run while the network's integrator charges. At 1.08 and 1.2 V: the
# cycle means of COMP before the step in line runs at each corner (runs L1, L2). At 1.32 V:
# COMP's cycle means over 5.6-6.2 us of startup runs at 0.5 mA (runs R-S132-typical,
# R-S132-slow_hot, R-S132-fast); at slow, where the output still moved there, that run's
# settled level with segment B off plus the 0.024-0.026 V by which turning B off lowered COMP
# at the other three corners.
SETTLED_COMP = {
    "typical": {1.08: 0.219, 1.2: 0.188, 1.32: 0.186},
    "slow": {1.08: 0.217, 1.2: 0.172, 1.32: 0.161},
    "slow_hot": {1.08: 0.270, 1.2: 0.228, 1.32: 0.223},
    "fast": {1.08: 0.185, 1.2: 0.162, 1.32: 0.162},
}


def comp_start():
    """COMP's start at this corner and supply, interpolated between the table's supplies."""
    corner, supply = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_VDD")
    if corner not in SETTLED_COMP or not supply:
        raise measure.MeasureError(f"no settled COMP level for corner {corner}")
    levels = SETTLED_COMP[corner]
    vdd = float(supply)
    if not min(levels) - 1e-6 <= vdd <= max(levels) + 1e-6:
        raise measure.MeasureError(f"no settled COMP level at {vdd} V")
    supplies = sorted(levels)
    return float(np.interp(vdd, supplies, [levels[key] for key in supplies]))


def settled_start():
    """The replacement that puts COMP's start level ahead of benches/settled.spice."""
    return (SETTLED_INCLUDE, f".param comp_start={comp_start():.4f}\n{SETTLED_INCLUDE}")


def run(name):
    source = ROOT / "benches" / f"{name}.sp"
    figures = importlib.import_module(f"benches.{name}").figures
    return model.run_with_fallback(source, name, [(model.GEAR, model.GEAR_LABEL)], figures,
                                   (settled_start(),))


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m benches.settled_run {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    status = bench.main(lambda: run(argv[1]))
    print(f"note: {model.cpu_seconds():.0f} s of CPU in this command and its ngspice run")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
