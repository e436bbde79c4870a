# ------------------------------------------------------------------------------------------
# loadstep.py  figures of the loadstep bench
# ------------------------------------------------------------------------------------------
"""Settling of the cycle-mean output after a 0.1 to 0.5 mA load step."""

from orange_lift import bench, measure

STEP = 2.0e-6
END = 7.5e-6


def figures():
    waves = bench.load("loadstep.raw")
    t = waves["time"]
    vout = bench.wave(waves, "v(vout)")
    final = measure.mean_between(t, vout, END - 1e-6, END)
    starts, means = bench.cycles(waves, "v(vout)", STEP - 0.5e-6, END)
    time, settled = measure.settle_time(starts, means, bench.PERIOD, final, 0.02, STEP)
    if not settled:
        print("note: the output had not settled within 2% by the end of the run")
    return {
        "settle_us": 1e6 * time,
        "vout_before_v": measure.mean_between(t, vout, STEP - 1e-6, STEP),
        "vout_after_v": final,
        "droop_mv": 1e3 * measure.step_deviation(starts, means, bench.PERIOD, STEP,
                                                 measure.mean_between(t, vout, STEP - 1e-6, STEP)),
    }


if __name__ == "__main__":
    raise SystemExit(bench.main(figures))
