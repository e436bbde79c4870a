# ------------------------------------------------------------------------------------------
# loadstep.py  figures of the loadstep bench
# ------------------------------------------------------------------------------------------
"""Settling of the cycle-mean output after a 0.1 to 0.5 mA load step.

The deck starts near the settled point at 0.1 mA (benches/loadstep.sp); STEP and END are its
step time and the end of its run. An output that has not settled by the end gets no settle_us,
so the row fails rather than reading the window's length as a settling time.
"""

from orange_lift import bench, measure

STEP = 1.5e-6
END = 7.0e-6


def figures():
    waves = bench.load("loadstep.raw")
    t = waves["time"]
    vout = bench.wave(waves, "v(vout)")
    final = measure.mean_between(t, vout, END - 1e-6, END)
    starts, means = bench.cycles(waves, "v(vout)", STEP - 0.5e-6, END)
    time, settled = measure.settle_time(starts, means, bench.PERIOD, final, 0.02, STEP)
    before = measure.mean_between(t, vout, STEP - 1e-6, STEP)
    result = {
        "vout_before_v": before,
        "vout_after_v": final,
        "droop_mv": 1e3 * measure.step_deviation(starts, means, bench.PERIOD, STEP, before),
    }
    if settled:
        result["settle_us"] = 1e6 * time
    else:
        print("note: the output had not settled within 2% by the end of the run")
    return result


if __name__ == "__main__":
    raise SystemExit(bench.main(figures))
