# ------------------------------------------------------------------------------------------
# startup_run.py  startup bench: the deck at ngspice's analog trtol, rerun at XSPICE's on a stop
# ------------------------------------------------------------------------------------------
"""Command benches `startup` and, with the argument `late`, `startup_late`.

benches/startup.sp (benches/startup_late.sp) runs at this corner with signoff's header and cell netlist, the kit's
standard cells and the project's root in place of $ROOT, at xtrtol 7 (ngspice's analog
default). Where ngspice stops that run with 'timestep too small', the same deck runs again at
XSPICE's own trtol of 1 (doc/failures.md, sections 9 and 13). Where
KLU finds no operating point, the deck runs again with ngspice's default solver. A note says
which run the figures come from; benches/startup.py reads them.
"""

import sys
from pathlib import Path

from benches import startup
from orange_lift import bench, measure, model

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"": "startup", "late": "startup_late"}


def main(argv):
    variant = argv[1] if len(argv) > 1 else ""
    if len(argv) > 2 or variant not in DECKS:
        print("usage: python3 -m benches.startup_run [late]", file=sys.stderr)
        return 2
    deck = ROOT / "benches" / f"{DECKS[variant]}.sp"
    fallbacks = [([("xtrtol=7", "xtrtol=1")], "XSPICE's trtol of 1 (xtrtol=1)")]
    status = bench.main(lambda: model.run_with_fallback(deck, DECKS[variant], fallbacks,
                                                        startup.figures))
    print(f"note: {model.cpu_seconds():.0f} s of CPU in this command and its ngspice runs")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
