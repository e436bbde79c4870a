# ------------------------------------------------------------------------------------------
# line.py  figures of the line bench
# ------------------------------------------------------------------------------------------
"""Efficiency, mean output and the response to a 120 mV VIN step up and back.

The deck starts near the settled point (benches/line.sp); the times below are its t_up, t_down
and the end of its run. The window after each step is as long as the limit on line_rec: an
output that has not recovered by its end gets no line_rec_us, so the row fails rather than
reading the window's length as a recovery time.
"""

from orange_lift import bench, measure

EFFICIENCY = (0.5e-6, 2.0e-6)
STEP_UP = 2.0e-6
STEP_DOWN = 5.0e-6
END = 8.0e-6


def figures():
    waves = bench.load("line.raw")
    t = waves["time"]
    vout = bench.wave(waves, "v(vout)")

    p_in = -(bench.wave(waves, "v(vin_src)") * bench.wave(waves, "i(vvin)")
             + bench.wave(waves, "v(clk_src)") * bench.wave(waves, "i(vclk)")
             + bench.wave(waves, "v(vref_src)") * bench.wave(waves, "i(vref)"))
    p_out = vout * bench.wave(waves, "i(vload)")
    before = measure.mean_between(t, vout, *EFFICIENCY)

    deviation, recovery, recovered = 0.0, 0.0, True
    for start, end in ((STEP_UP, STEP_DOWN), (STEP_DOWN, END)):
        reference = measure.mean_between(t, vout, start - 1e-6, start)
        starts, means = bench.cycles(waves, "v(vout)", start - 1e-6, end)
        deviation = max(deviation, measure.step_deviation(starts, means, bench.PERIOD, start,
                                                          reference))
        time, settled = measure.settle_time(starts, means, bench.PERIOD, reference, 0.01, start)
        if not settled:
            print(f"note: the output had not recovered within 1% before {end * 1e6:.1f} us")
            recovered = False
        recovery = max(recovery, time)

    # Ripple in the regime the run holds before the steps and in the last 1 us after them
    ripple_pre = measure.ripple_pp(t, vout, *EFFICIENCY)
    ripple_post = measure.ripple_pp(t, vout, END - 1e-6, END)

    result = {
        "ripple_pre_mvpp": 1e3 * ripple_pre,
        "ripple_post_mvpp": 1e3 * ripple_post,
        "ripple_mvpp": 1e3 * max(ripple_pre, ripple_post),
        "eff_pct": measure.efficiency(t, p_out, p_in, *EFFICIENCY),
        "vout_mean_v": before,
        "line_dev_mv": 1e3 * deviation,
    }
    if recovered:
        result["line_rec_us"] = 1e6 * recovery
    return result


if __name__ == "__main__":
    raise SystemExit(bench.main(figures))
