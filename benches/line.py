# ------------------------------------------------------------------------------------------
# line.py  figures of the line bench
# ------------------------------------------------------------------------------------------
"""Efficiency, mean output and the response to a 120 mV VIN step up and back."""

from orange_lift import bench, measure

EFFICIENCY = (8.5e-6, 10e-6)
STEP_UP = 10e-6
STEP_DOWN = 13e-6
END = 16e-6


def figures():
    waves = bench.load("line.raw")
    t = waves["time"]
    vout = bench.wave(waves, "v(vout)")

    p_in = -(bench.wave(waves, "v(vin_src)") * bench.wave(waves, "i(vvin)")
             + bench.wave(waves, "v(clk_src)") * bench.wave(waves, "i(vclk)")
             + bench.wave(waves, "v(vref_src)") * bench.wave(waves, "i(vref)"))
    p_out = vout * bench.wave(waves, "i(vload)")
    before = measure.mean_between(t, vout, *EFFICIENCY)

    deviation, recovery = 0.0, 0.0
    for start, end in ((STEP_UP, STEP_DOWN), (STEP_DOWN, END)):
        reference = measure.mean_between(t, vout, start - 1e-6, start)
        starts, means = bench.cycles(waves, "v(vout)", start - 1e-6, end)
        deviation = max(deviation, measure.step_deviation(starts, means, bench.PERIOD, start,
                                                          reference))
        time, settled = measure.settle_time(starts, means, bench.PERIOD, reference, 0.01, start)
        if not settled:
            print(f"note: the output had not recovered within 1% before {end * 1e6:.1f} us")
        recovery = max(recovery, time)

    return {
        "eff_pct": measure.efficiency(t, p_out, p_in, *EFFICIENCY),
        "vout_mean_v": before,
        "line_dev_mv": 1e3 * deviation,
        "line_rec_us": 1e6 * recovery,
    }


if __name__ == "__main__":
    raise SystemExit(bench.main(figures))
