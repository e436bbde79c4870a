# ------------------------------------------------------------------------------------------
# clockloss.py  figures of the clock-loss bench
# ------------------------------------------------------------------------------------------
"""Lowest VOUT - VIN, switch junction bias, phase overlap and peak input current after the clock stops."""

from orange_lift import bench, measure
from orange_lift.nodes import switches

CLOCK_STOP = 2.0e-6
RUNNING = 0.5e-6      # cycles before the stop, for the switching's own peak current


def figures():
    waves = bench.load("clockloss.raw")
    t = waves["time"]
    after = t >= CLOCK_STOP
    if after.sum() < 2 or t[-1] < CLOCK_STOP + 1e-6:
        raise measure.MeasureError("the run ended before 1 us of clock loss")
    headroom = bench.wave(waves, "v(vout)") - bench.wave(waves, "v(vin)")
    s0, phase1, phase2 = switches()
    bench.check_probes({node for _, terminals, _ in s0 + phase1 + phase2 for node in terminals})
    junction = measure.junction_forward(s0 + phase1 + phase2, waves, CLOCK_STOP, t[-1])
    print(f"note: largest forward junction bias on {junction[1]} at {junction[2]}")
    hold = bench.wave(waves, "v(xdut.hold)")
    vdd = float(bench.wave(waves, "v(vin)")[after].mean())
    forced = bench.rising_edges(t, hold, vdd / 2, CLOCK_STOP, t[-1])

    # Entering HOLD from PH2: no switch of one phase may conduct with one of the other, and
    # the supply's current must stay within what the switching draws
    overlap = measure.phase_overlap(phase1, phase2, waves, CLOCK_STOP, t[-1])
    iin = -bench.wave(waves, "i(vvin)")
    running = (t >= CLOCK_STOP - RUNNING) & (t < CLOCK_STOP)
    if running.sum() < 2:
        raise measure.MeasureError("no time points in the last cycles before the clock stopped")
    result = {
        "vout_vin_min_v": float(headroom[after].min()),
        "well_fwd_v": junction[0],
        "hold_overlap_ns": 1e9 * overlap,
        "iin_peak_stop_ma": 1e3 * float(iin[after].max()),
        "iin_peak_run_ma": 1e3 * float(iin[running].max()),
    }
    if len(forced):
        result["hold_after_us"] = 1e6 * (forced[0] - CLOCK_STOP)
    else:
        print("note: HOLD did not rise after the clock stopped")
    return result


if __name__ == "__main__":
    raise SystemExit(bench.main(figures))
