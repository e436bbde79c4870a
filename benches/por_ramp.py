# ------------------------------------------------------------------------------------------
# por_ramp.py  figures of the supply-ramp start with EN tied to VIN
# ------------------------------------------------------------------------------------------
"""VIN at the power-on reset's release and when the wait ends, the final code, the output."""

import numpy as np

from orange_lift import bench, measure

PRESET = "v(xdut.xlogic.preset)"
END_WINDOW = 2e-6


def figures():
    waves = bench.load("por_ramp.raw")
    t = waves["time"]
    vin = bench.wave(waves, "v(vin)")
    vout = bench.wave(waves, "v(vout)")
    porn = bench.wave(waves, "v(xdut.porn)")
    preset = bench.wave(waves, PRESET)
    vdd = float(vin[-1])

    # half the final supply: near VIN = 0 a threshold that follows VIN reads noise as edges
    release = bench.rising_edges(t, porn, vdd / 2, 0.0, t[-1])
    if not len(release):
        raise measure.MeasureError("the power-on reset never released")
    first_bit = bench.rising_edges(t, preset, vdd / 2, release[0], t[-1])
    if not len(first_bit):
        raise measure.MeasureError("the calibration never started after the release")
    if t[-1] < first_bit[0] + 8e-6:
        raise measure.MeasureError("the run ended less than 8 us after the calibration started")
    return {
        "vin_release_v": float(np.interp(release[0], t, vin)),
        "vin_wait_end_v": float(np.interp(first_bit[0], t, vin)),
        "wait_end_us": 1e6 * first_bit[0],
        "code": bench.code(waves, t[-1], vdd),
        "vout_end_v": measure.mean_between(t, vout, t[-1] - END_WINDOW, t[-1]),
        "vout_max_v": float(vout.max()),
    }


if __name__ == "__main__":
    raise SystemExit(bench.main(figures))
