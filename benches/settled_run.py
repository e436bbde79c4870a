# ------------------------------------------------------------------------------------------
# settled_run.py  command benches that start near the settled point
# ------------------------------------------------------------------------------------------
"""Command benches `loadstep` and `clockloss`: `python3 -m benches.settled_run NAME`.

benches/NAME.sp runs at this corner with signoff's header and cell netlist, the kit's standard
cells and the project's root in place of $ROOT, and benches/NAME.py reads its waveforms. The
deck has no XSPICE device, so ngspice keeps its analog trtol; a run that ngspice stops fails.
"""

import importlib
import sys
from pathlib import Path

from orange_lift import bench, measure, model

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("loadstep", "clockloss")


def run(name):
    source = ROOT / "benches" / f"{name}.sp"
    figures = importlib.import_module(f"benches.{name}").figures
    try:
        deck = model.signoff_deck(model.folder() / f"{name}_tran.sp", model.transistor_deck(source),
                                  cells=True)
        stop = model.run_converter(deck, name)
    except model.BenchError as error:
        raise measure.MeasureError(f"the transistor run failed: {error}") from error
    if stop is not None:
        raise measure.MeasureError(f"ngspice stopped the run at {stop * 1e6:.3f} us "
                                   f"('timestep too small'); see {deck.with_suffix('.log')}")
    return figures()


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m benches.settled_run {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    status = bench.main(lambda: run(argv[1]))
    print(f"note: {model.cpu_seconds():.0f} s of CPU in this command and its ngspice run")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
