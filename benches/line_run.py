# ------------------------------------------------------------------------------------------
# line_run.py  line bench: transistors, then the model's same step
# ------------------------------------------------------------------------------------------
"""Command bench `line`.

1. The whole converter on transistors runs benches/line.sp at this corner: the deck gets
   signoff's header and cell netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), the kit's standard
   cells and the project's root in place of $ROOT. benches/line.py reads its waveforms. A run
   that ngspice stops runs again with Gear integration, then also with the logic's XSPICE view
   (below), and a note says so.
2. At 1.2 V, the supply at which the specification compares the model with the transistors,
   the model's parameter benches run at the same corner and the model runs the same step.
3. line_err_pct compares the two peak deviations.
"""

import os
import sys
from pathlib import Path

from benches import line, settled_run
from orange_lift import bench, measure, model

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "line.sp"
MODEL_VDD = 1.2


# Where ngspice stops the Gear rerun too, the deck runs again with the logic's XSPICE view,
# cal_ctrl through d_cosim holding the same settled outputs: ngspice then sets trtol to 1.
XSPICE_VIEW = [
    (".include $ROOT/benches/cal_logic_settled.spice",
     ".include $ROOT/spice/cal_logic.spice\n"
     '.model cal_ctrl_vlog d_cosim simulation="ivlng" '
     'sim_args=["$ROOT/build/cal_ctrl.vvp" "+settled_trim=16"] delay=10p'),
]


def run_transistors():
    """benches/line.sp at this corner, rerun with Gear integration, then with the XSPICE view
    of the logic as well, on a stop."""
    view = [(old.replace("$ROOT", str(ROOT)), new.replace("$ROOT", str(ROOT)))
            for old, new in XSPICE_VIEW]
    fallbacks = [(model.GEAR, model.GEAR_LABEL),
                 (view, "the logic's XSPICE view (d_cosim, trtol 1)")]
    return model.run_with_fallback(DECK, "line", fallbacks, line.figures,
                                   (settled_run.settled_start(),))


def run_model():
    """Peak deviation of the model's same line step at this corner, in mV."""
    try:
        return model.model_line_dev_mv()
    except model.BenchError as error:
        raise measure.MeasureError(f"the model's line step failed: {error}") from error


def figures():
    result = run_transistors()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not abs(vdd - MODEL_VDD) < 1e-6:
        print(f"note: the model's line step runs at {MODEL_VDD} V only, not at {vdd} V")
        return result
    model_mv = run_model()
    result["model_line_dev_mv"] = model_mv
    if result["line_dev_mv"] <= 0:
        raise measure.MeasureError("the transistors' line deviation is not positive")
    result["line_err_pct"] = 100 * abs(model_mv - result["line_dev_mv"]) / result["line_dev_mv"]
    return result


def main():
    status = bench.main(figures)
    print(f"note: {model.cpu_seconds():.0f} s of CPU in this command and its ngspice, iverilog "
          "and vvp runs")
    return status


if __name__ == "__main__":
    sys.exit(main())
