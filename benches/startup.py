# ------------------------------------------------------------------------------------------
# startup.py  figures of the startup bench
# ------------------------------------------------------------------------------------------
"""Mean output, ripple, settling, device stress and input current from enable on.

The window of the output's figures lies 8.4-9.9 us after EN's rise, which the bench reads off
its EN waveform, so a deck may raise EN late.
"""

import numpy as np

from orange_lift import bench, measure
from orange_lift.nodes import devices, switches

WINDOW = (8.4e-6, 9.9e-6)


def figures():
    waves = bench.load("startup.raw")
    t = waves["time"]
    vout = bench.wave(waves, "v(vout)")
    vin = bench.wave(waves, "v(vin)")
    vdd = float(np.median(vin[t >= t[-1] / 2]))
    en_rise = bench.rising_edges(t, bench.wave(waves, "v(en)"), vdd / 2, 0, t[-1])
    if not len(en_rise):
        raise measure.MeasureError("EN never rose")
    enable = float(en_rise[0])
    window = (enable + WINDOW[0], enable + WINDOW[1])
    if window[1] > t[-1] + 1e-12:
        raise measure.MeasureError(f"the run ends {1e6 * (t[-1] - enable):.2f} us after EN, "
                                   f"before its window")

    # t_start is read against the settled output; a window in which the output still moves
    # gives none, and the row then has no figure at this point
    mean = measure.mean_between(t, vout, *window)
    starts, means = bench.cycles(waves, "v(vout)", enable, window[1])
    try:
        final = measure.settled_level(starts, means, *window)
    except measure.MeasureError as error:
        print(f"note: no t_settle_us: {error}")
        final = None
    stressed = devices()
    bench.check_probes({node for _, terminals in stressed for node in terminals})
    stress, device, pair = measure.device_stress(stressed, waves)
    print(f"note: highest device voltage {stress:.3f} V on {device} between {pair[0]} and {pair[1]}")

    hold_end = bench.rising_edges(t, -bench.wave(waves, "v(xdut.hold)"), -vdd / 2, enable, t[-1])
    ph1 = bench.rising_edges(t, bench.wave(waves, "v(xdut.ph1)"), vdd / 2, *window)
    vboot = bench.wave(waves, "v(xdut.vboot)")
    inside = (t >= window[0]) & (t <= window[1])
    iin = -measure.mean_between(t, bench.wave(waves, "i(vvin)"), *window)

    s0, phase1, phase2 = switches()
    junction = measure.junction_forward(s0 + phase1 + phase2, waves, enable, t[-1])
    print(f"note: largest forward junction bias on {junction[1]} at {junction[2]}")
    overlap = measure.phase_overlap(phase1, phase2, waves, enable, t[-1])
    vin_all = vin[t >= enable]
    vin_source = bench.wave(waves, "v(vin_src)")

    # Drift across the window: a row that reads vout_mean in a window where the output still
    # moves would judge a point of a slope. Printed as a magnitude, its sign in a note.
    early = measure.mean_between(t, vout, window[0], window[0] + 0.5e-6)
    late = measure.mean_between(t, vout, window[1] - 0.5e-6, window[1])
    print(f"note: the window's last 0.5 us less its first: {1e3 * (late - early):+.2f} mV")

    result = {
        "vout_mean_v": mean,
        "drift_mv": 1e3 * abs(late - early),
        "ripple_mvpp": 1e3 * measure.ripple_pp(t, vout, *window),
        "vmax_dev_v": stress,
        "iin_ma": 1e3 * iin,
        "vboot_min_v": float(vboot[inside].min()),
        "phi1_pulses": len(ph1),
        "code": bench.code(waves, window[1], vdd),
        "vin_pp_mv": 1e3 * measure.ripple_pp(t, vin, *window),
        "vin_max_v": float(vin_all.max()),
        "vin_over_v": float(vin_all.max() - vin_source[-1]),
        "vin_dev_mv": 1e3 * float(np.abs(vin - vin_source)[inside].max()),
        "well_fwd_v": junction[0],
        "overlap_ns": 1e9 * overlap,
    }
    if final is not None:
        settle, settled = measure.settle_time(starts, means, bench.PERIOD, final, 0.02, enable)
        if not settled:
            print("note: the output had not settled within 2% by the end of the run")
        result["vout_settled_v"] = final
        result["t_settle_us"] = 1e6 * settle
    if len(hold_end):
        result["hold_end_us"] = 1e6 * (hold_end[0] - enable)
        result["vout_hold_end_v"] = float(np.interp(hold_end[0], t, vout))
    return result


if __name__ == "__main__":
    raise SystemExit(bench.main(figures))
