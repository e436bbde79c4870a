# ------------------------------------------------------------------------------------------
# startup.py  figures of the startup bench
# ------------------------------------------------------------------------------------------
"""Mean output, ripple, settling, device stress and input current from enable to 10 us."""

import numpy as np

from orange_lift import bench, measure
from orange_lift.nodes import devices, switches

WINDOW = (8.5e-6, 10e-6)


def figures():
    waves = bench.load("startup.raw")
    t = waves["time"]
    vout = bench.wave(waves, "v(vout)")
    vin = bench.wave(waves, "v(vin)")
    vdd = float(np.median(vin))

    mean = measure.mean_between(t, vout, *WINDOW)
    starts, means = bench.cycles(waves, "v(vout)", bench.EN_RISE, WINDOW[1])
    settle, settled = measure.settle_time(starts, means, bench.PERIOD, mean, 0.02, bench.EN_RISE)
    stressed = devices()
    bench.check_probes({node for _, terminals in stressed for node in terminals})
    stress, device, pair = measure.device_stress(stressed, waves)
    print(f"note: highest device voltage {stress:.3f} V on {device} between {pair[0]} and {pair[1]}")
    if not settled:
        print("note: the output had not settled within 2% by the end of the run")

    hold_end = bench.rising_edges(t, -bench.wave(waves, "v(xdut.hold)"), -vdd / 2, 0, t[-1])
    ph1 = bench.rising_edges(t, bench.wave(waves, "v(xdut.ph1)"), vdd / 2, *WINDOW)
    vboot = bench.wave(waves, "v(xdut.vboot)")
    inside = (t >= WINDOW[0]) & (t <= WINDOW[1])
    iin = -measure.mean_between(t, bench.wave(waves, "i(vvin)"), *WINDOW)

    s0, phase1, phase2 = switches()
    junction = measure.junction_forward(s0 + phase1 + phase2, waves, bench.EN_RISE, t[-1])
    print(f"note: largest forward junction bias on {junction[1]} at {junction[2]}")
    overlap = measure.phase_overlap(phase1, phase2, waves, bench.EN_RISE, t[-1])
    vin_all = vin[t >= bench.EN_RISE]
    vin_source = bench.wave(waves, "v(vin_src)")

    # Drift across the window: a row that reads vout_mean in a window where the output still
    # moves would judge a point of a slope. Printed as a magnitude, its sign in a note.
    early = measure.mean_between(t, vout, WINDOW[0], WINDOW[0] + 0.5e-6)
    late = measure.mean_between(t, vout, WINDOW[1] - 0.5e-6, WINDOW[1])
    print(f"note: the window's last 0.5 us less its first: {1e3 * (late - early):+.2f} mV")

    result = {
        "vout_mean_v": mean,
        "drift_mv": 1e3 * abs(late - early),
        "ripple_mvpp": 1e3 * measure.ripple_pp(t, vout, *WINDOW),
        "t_settle_us": 1e6 * settle,
        "vmax_dev_v": stress,
        "iin_ma": 1e3 * iin,
        "vboot_min_v": float(vboot[inside].min()),
        "phi1_pulses": len(ph1),
        "code": bench.code(waves, WINDOW[1], vdd),
        "vin_pp_mv": 1e3 * measure.ripple_pp(t, vin, *WINDOW),
        "vin_max_v": float(vin_all.max()),
        "vin_over_v": float(vin_all.max() - vin_source[0]),
        "vin_dev_mv": 1e3 * float(np.abs(vin - vin_source)[inside].max()),
        "well_fwd_v": junction[0],
        "overlap_ns": 1e9 * overlap,
    }
    if len(hold_end):
        result["hold_end_us"] = 1e6 * hold_end[0]
        result["vout_hold_end_v"] = float(np.interp(hold_end[0], t, vout))
    return result


if __name__ == "__main__":
    raise SystemExit(bench.main(figures))
