# ------------------------------------------------------------------------------------------
# line_run.py  line bench: transistors, then the model's same step
# ------------------------------------------------------------------------------------------
"""Command bench `line`.

1. The whole converter on transistors runs benches/line.sp at this corner: the deck gets
   signoff's header and cell netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), the kit's standard
   cells and the project's root in place of $ROOT. benches/line.py reads its waveforms.
2. The model's parameter benches run at the same corner, and the model runs the same step.
3. line_err_pct compares the two peak deviations.
"""

import re
import sys
from pathlib import Path

from benches import line
from orange_lift import bench, measure, model

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "line.sp"


def run_transistors(folder):
    """benches/line.sp at this corner, the kit's standard cells in place of its own include."""
    body = [text.replace("$ROOT", str(ROOT)) for text in DECK.read_text().splitlines()
            if not re.match(r"\s*\.include\s+sg13g2_stdcell\.spice", text, re.IGNORECASE)]
    try:
        deck = model.signoff_deck(folder / "line_tran.sp", "\n".join(body) + "\n", cells=True)
        text = model.run_ngspice(deck, "line")
    except model.BenchError as error:
        raise measure.MeasureError(f"the transistor run failed: {error}") from error
    if re.search(r"[Tt]imestep too small|simulation\(s\) aborted", text):
        raise measure.MeasureError(f"the transistor run stopped; see {deck.with_suffix('.log')}")
    return line.figures()


def run_model():
    """Peak deviation of the model's same line step at this corner, in mV."""
    try:
        return model.model_line_dev_mv()
    except model.BenchError as error:
        raise measure.MeasureError(f"the model's line step failed: {error}") from error


def figures():
    folder = bench.run_folder()
    result = run_transistors(folder)
    model_mv = run_model()
    result["model_line_dev_mv"] = model_mv
    if result["line_dev_mv"] <= 0:
        raise measure.MeasureError("the transistors' line deviation is not positive")
    result["line_err_pct"] = 100 * abs(model_mv - result["line_dev_mv"]) / result["line_dev_mv"]
    return result


if __name__ == "__main__":
    sys.exit(bench.main(figures))
