# ------------------------------------------------------------------------------------------
# por_ramp_run.py  supply-ramp start: the deck at ngspice's analog trtol
# ------------------------------------------------------------------------------------------
"""Command bench `por_ramp` (make por-ramp, outside CI): benches/por_ramp.sp at the corner, rerun
at XSPICE's trtol of 1 where ngspice stops it; benches/por_ramp.py reads the figures."""

import sys
from pathlib import Path

from benches import por_ramp
from orange_lift import bench, model

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "por_ramp.sp"


def main():
    fallbacks = [([("xtrtol=7", "xtrtol=1")], "XSPICE's trtol of 1 (xtrtol=1)")]
    status = bench.main(lambda: model.run_with_fallback(DECK, "por_ramp", fallbacks,
                                                        por_ramp.figures))
    print(f"note: {model.cpu_seconds():.0f} s of CPU in this command and its ngspice runs")
    return status


if __name__ == "__main__":
    sys.exit(main())
