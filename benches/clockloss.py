# ------------------------------------------------------------------------------------------
# clockloss.py  figures of the clock-loss bench
# ------------------------------------------------------------------------------------------
"""Lowest VOUT - VIN and switch junction bias after the clock stops."""

from orange_lift import bench, measure
from orange_lift.nodes import switches

CLOCK_STOP = 2.0e-6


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
    result = {
        "vout_vin_min_v": float(headroom[after].min()),
        "well_fwd_v": junction[0],
    }
    if len(forced):
        result["hold_after_us"] = 1e6 * (forced[0] - CLOCK_STOP)
    else:
        print("note: HOLD did not rise after the clock stopped")
    return result


if __name__ == "__main__":
    raise SystemExit(bench.main(figures))
