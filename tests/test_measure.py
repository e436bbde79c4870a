# ------------------------------------------------------------------------------------------
# test_measure.py  known-answer tests of the waveform measurements
# ------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from orange_lift import measure
from orange_lift.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 50e-9


def pwm_wave(duty, cycles=10, high=1.0, edge=1e-9):
    """0/high pulses with linear edges, starting low; the mean of a cycle is duty*high."""
    t, v = [], []
    for cycle in range(cycles):
        start = cycle * PERIOD
        rise = start + 5e-9
        fall = rise + duty * PERIOD
        t += [start, rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        v += [0.0, 0.0, high, high, 0.0]
    t.append(cycles * PERIOD)
    v.append(0.0)
    return np.array(t), np.array(v)


# ---- Files -----------------------------------------------------------------------------------

def test_read_raw_ascii_columns():
    waves = measure.read_raw(CASES / "raw_ok.raw")
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert waves["v(b)"].tolist() == [1.0, 1.0, 3.0, 3.0]


def test_read_raw_binary(tmp_path):
    values = np.array([[0.0, 0.5, 2.5], [1e-9, 0.7, 2.4], [2e-9, 0.9, 2.6]])
    header = ("Title: binary case\nPlotname: Transient Analysis\nFlags: real\n"
              "No. Variables: 3\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n"
              "\t1\tv(x.n1)\tvoltage\n\t2\tv(vout)\tvoltage\nBinary:\n")
    path = tmp_path / "case.raw"
    path.write_bytes(header.encode() + values.astype("<f8").tobytes())
    waves = measure.read_raw(path)
    assert waves["v(x.n1)"].tolist() == [0.5, 0.7, 0.9]
    assert waves["v(vout)"].tolist() == [2.5, 2.4, 2.6]
    path.write_bytes(header.encode() + values.astype("<f8").tobytes()[:-8])
    with pytest.raises(MeasureError):
        measure.read_raw(path)


@pytest.mark.parametrize("name", ["raw_nan.raw", "raw_text.raw", "raw_cut.raw",
                                  "raw_backwards.raw", "raw_no_count.raw", "raw_complex.raw",
                                  "missing.raw"])
def test_read_raw_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        measure.read_raw(CASES / name)


# ---- Means and ripple --------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.1, 0.3, 0.45])
def test_cycle_means_give_duty(duty):
    t, v = pwm_wave(duty)
    starts, means = measure.cycle_means(t, v, PERIOD, 0.0, 10 * PERIOD)
    assert len(starts) == 10
    assert np.allclose(means, duty, atol=1e-9)


def test_cycle_means_refuse_window_outside_data():
    t, v = pwm_wave(0.3)
    with pytest.raises(MeasureError):
        measure.cycle_means(t, v, PERIOD, 0.0, 12 * PERIOD)


def test_ripple_of_triangle():
    t = np.linspace(0, 1e-6, 2001)
    v = 2.5 + 0.03 * (2 * np.abs(2 * ((t / 100e-9) % 1) - 1) - 1)
    assert measure.ripple_pp(t, v, 0.1e-6, 0.9e-6) == pytest.approx(0.060, abs=1e-4)


def test_ripple_refuses_nan():
    t = np.linspace(0, 1e-6, 11)
    v = np.ones(11)
    v[4] = np.nan
    with pytest.raises(MeasureError):
        measure.ripple_pp(t, v, 0, 1e-6)


def test_mean_between_uneven_samples():
    t = np.array([0.0, 0.1, 0.15, 1.0])
    v = 2.0 * t
    assert measure.mean_between(t, v, 0.0, 1.0) == pytest.approx(1.0)
    assert measure.mean_between(t, v, 0.5, 1.0) == pytest.approx(1.5)


# ---- Settling and steps --------------------------------------------------------------------------

def test_settle_time_of_exponential():
    tau = 1e-6
    starts = np.arange(0, 10e-6, PERIOD)
    means = 2.5 * (1 - np.exp(-starts / tau))
    # ln(50) tau = 3.912 us to reach 2%; the figure is the end of the last cycle outside
    time, settled = measure.settle_time(starts, means, PERIOD, 2.5, 0.02, 0.0)
    assert settled
    assert time == pytest.approx(np.log(50) * tau, abs=PERIOD)


def test_settle_time_from_reference():
    starts = np.arange(0, 4e-6, PERIOD)
    means = np.where(starts < 1e-6, 1.0, 2.5)
    time, settled = measure.settle_time(starts, means, PERIOD, 2.5, 0.02, 0.2e-6)
    assert settled
    assert time == pytest.approx(0.8e-6, abs=1e-12)


def test_settle_time_not_settled():
    starts = np.arange(0, 2e-6, PERIOD)
    means = np.full(starts.shape, 2.0)
    time, settled = measure.settle_time(starts, means, PERIOD, 2.5, 0.02, 0.0)
    assert not settled
    assert time == pytest.approx(2e-6)


def test_settle_time_counts_overshoot():
    starts = np.arange(0, 4e-6, PERIOD)
    means = np.full(starts.shape, 2.5)
    means[40:50] = 2.6  # cycles starting 2.0 .. 2.45 us
    time, _ = measure.settle_time(starts, means, PERIOD, 2.5, 0.02, 0.0)
    assert time == pytest.approx(2.5e-6, abs=1e-12)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settled_level_of_a_settled_and_a_moving_tail(sign):
    starts = 8.5e-6 + PERIOD * np.arange(30)
    # 60 mV still to go 8.5 us in, tau 3 us: the thirds move by about 17 mV
    moving = 2.5 - sign * 0.060 * np.exp(-(starts - 8.5e-6) / 3e-6)
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.settled_level(starts, moving, 8.5e-6, 10e-6)
    # the same tail 20 us later has settled: the window's mean
    settled = 2.5 - sign * 0.060 * np.exp(-(starts + 20e-6 - 8.5e-6) / 3e-6)
    assert measure.settled_level(starts, settled, 8.5e-6, 10e-6) == pytest.approx(
        np.mean(settled), abs=1e-12)


def test_settled_level_of_flat_and_ringing_tails():
    starts = 8.5e-6 + PERIOD * np.arange(30)
    flat = 2.49 + 0.3e-3 * np.sin(np.arange(starts.size))
    assert measure.settled_level(starts, flat, 8.5e-6, 10e-6) == pytest.approx(np.mean(flat))
    # ringing of 4 mV with one period in 1 us: the thirds' means stay within 3 mV
    ringing = 2.5 + 0.004 * np.cos(2 * np.pi * (starts - 8.5e-6) / 1.5e-6)
    assert measure.settled_level(starts, ringing, 8.5e-6, 10e-6) == pytest.approx(
        np.mean(ringing))


def test_settled_level_refuses_garbled_input():
    starts = 8.5e-6 + PERIOD * np.arange(30)
    level = np.full(starts.size, 2.5)
    with pytest.raises(measure.MeasureError):
        measure.settled_level(starts, level[:-1], 8.5e-6, 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.settled_level(starts[:4], level[:4], 8.5e-6, 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.settled_level(starts, level, 10e-6, 8.5e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_deviation_either_sign(sign):
    starts = np.arange(0, 4e-6, PERIOD)
    means = np.full(starts.shape, 2.5)
    means[starts >= 2e-6] += sign * 0.040 * np.exp(-(starts[starts >= 2e-6] - 2e-6) / 0.5e-6)
    means[10] = 2.5 + sign * 0.1  # before the step: not counted
    assert measure.step_deviation(starts, means, PERIOD, 2e-6, 2.5) == pytest.approx(0.040)


def test_settle_signal_of_exponential():
    t = np.linspace(0, 10e-6, 10001)
    v = 2.5 - 0.1 * np.exp(-t / 1e-6)
    time, settled = measure.settle_signal(t, v, 2.5, 0.025 * 0.1, 0.0)
    # 0.1 exp(-t/tau) < 2.5 mV after tau ln(40) = 3.69 us
    assert settled
    assert time == pytest.approx(1e-6 * np.log(40), rel=2e-3)


def test_settle_signal_from_reference_and_overshoot():
    t = np.linspace(0, 10e-6, 10001)
    v = np.where(t < 2e-6, 1.0, 1.0 + 0.2 * np.exp(-(t - 2e-6) / 0.5e-6) * np.cos(
        2 * np.pi * (t - 2e-6) / 1e-6))
    time, settled = measure.settle_signal(t, v, 1.0, 0.01, 2e-6)
    assert settled
    assert 0.5e-6 * np.log(20) - 0.5e-6 < time <= 0.5e-6 * np.log(20) + 1e-8
    # a signal that ends out of the band has not settled
    time, settled = measure.settle_signal(t, v + 0.1 * (t > 9e-6), 1.0, 0.01, 2e-6)
    assert not settled and time == pytest.approx(8e-6)


def test_settle_signal_refuses_garbled():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.settle_signal(t, np.full(11, np.nan), 1.0, 0.01, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_signal(t, np.ones(11), 1.0, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_signal(t, np.ones(11), 1.0, 0.01, 2e-6)


# ---- Sine fit and loop gain --------------------------------------------------------------------

def test_sine_fit_amplitude_phase_with_ripple_and_drift():
    t = np.arange(0, 14e-6 + 1e-12, 2e-9)
    v = (2.5 + 1e3 * t * 1e-3 + 0.3e-3 * np.sin(2 * np.pi * 200e3 * t - 0.9)
         + 20e-3 * np.sin(2 * np.pi * 20e6 * t))
    [(amplitude, phase)] = measure.sine_fit(t, v, 200e3, 4e-6, 14e-6)
    assert amplitude == pytest.approx(0.3e-3, rel=1e-2)
    assert phase == pytest.approx(-0.9, abs=1e-2)


def test_sine_fit_several_tones_and_uneven_steps():
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 8e-6], rng.uniform(0, 8e-6, 6000))))
    v = 1e-3 * np.sin(2 * np.pi * 1.25e6 * t + 0.5) + 2e-3 * np.cos(2 * np.pi * 4.25e6 * t)
    (a1, p1), (a2, p2) = measure.sine_fit(t, v, [1.25e6, 4.25e6], 0.0, 8e-6)
    assert (a1, a2) == (pytest.approx(1e-3, rel=1e-3), pytest.approx(2e-3, rel=1e-3))
    assert (p1, p2) == (pytest.approx(0.5, abs=1e-3), pytest.approx(np.pi / 2, abs=1e-3))


@pytest.mark.parametrize("frequency, start, end", [
    (200e3, 0.0, 4e-6),      # less than one period
    (200e3, 0.0, 20e-6),     # window past the data
    (200e6, 0.0, 10e-6),     # fewer than four samples a period
    (-1.0, 0.0, 10e-6),      # no frequency
])
def test_sine_fit_refuses_windows(frequency, start, end):
    t = np.arange(0, 10e-6 + 1e-12, 2e-9)
    with pytest.raises(MeasureError):
        measure.sine_fit(t, np.sin(2 * np.pi * 200e3 * t), frequency, start, end)


def test_sine_fit_refuses_garbled():
    t = np.arange(0, 10e-6, 2e-9)
    v = np.sin(2 * np.pi * 200e3 * t)
    v[100] = np.inf
    with pytest.raises(MeasureError):
        measure.sine_fit(t, v, 200e3, 0.0, 9e-6)
    with pytest.raises(MeasureError):
        measure.sine_fit(t, v[:-1], 200e3, 0.0, 9e-6)
    with pytest.raises(MeasureError):
        measure.sine_fit(t, np.sin(t), [1e6, 1e6], 0.0, 9e-6)


def loop(frequencies, crossover, delay, sign=1):
    """An integrator crossing at crossover with a pure delay: PM = 90 - 360 f_c delay."""
    f = np.asarray(frequencies)
    return sign * crossover / (1j * f) * np.exp(-2j * np.pi * f * delay)


def test_phase_margin_of_integrator_with_delay():
    f = [1.25e6, 2.75e6, 4.25e6, 5.75e6, 7.25e6, 8.75e6]
    crossover, margin = measure.phase_margin(f, loop(f, 5e6, 20e-9))
    assert crossover == pytest.approx(5e6, rel=1e-3)
    assert margin == pytest.approx(90 - 360 * 5e6 * 20e-9, abs=1.0)   # 54 deg
    # the same points in any order
    order = [3, 0, 5, 1, 4, 2]
    again = measure.phase_margin(np.array(f)[order], loop(f, 5e6, 20e-9)[order])
    assert again == pytest.approx((crossover, margin))


def test_phase_margin_below_zero_and_worst_of_two():
    f = list(np.linspace(1e6, 8e6, 29))
    _, poor = measure.phase_margin(f, loop(f, 3e6, 100e-9))        # 90 - 108 = -18 deg
    _, good = measure.phase_margin(f, loop(f, 3e6, 10e-9))         # 79 deg
    assert poor == pytest.approx(-18, abs=1)
    assert good == pytest.approx(79.2, abs=1)
    assert min(poor, good) == poor and min(good, poor) == poor


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    f = [1e6, 2e6, 4e6, 8e6]
    with pytest.raises(MeasureError):
        measure.phase_margin(f, loop(f, 3e6, 10e-9, sign=-1))   # the sign swapped
    with pytest.raises(MeasureError):
        measure.phase_margin(f, loop(f, 20e6, 1e-9))           # above unity everywhere
    with pytest.raises(MeasureError):
        measure.phase_margin(f, loop(f, 0.5e6, 1e-9))          # below unity everywhere
    with pytest.raises(MeasureError):
        measure.phase_margin(f[:3], loop(f, 3e6, 10e-9))
    with pytest.raises(MeasureError):
        measure.phase_margin(f, [1, 0.5, np.nan, 0.1])


def test_phase_margin_fit_exact_and_scattered():
    f = np.array([1.25e6, 2.75e6, 4.25e6, 5.75e6, 7.25e6, 8.75e6])
    exact = loop(f, 5e6, 20e-9)
    crossover, margin = measure.phase_margin_fit(f, exact)
    assert crossover == pytest.approx(5e6, rel=1e-6)
    assert margin == pytest.approx(54.0, abs=1e-6)
    # +-10% on |T| and +-3 degrees, alternating: the lines average them out
    noise = np.array([1.1, 0.9, 1.1, 0.9, 1.1, 0.9]) * np.exp(1j * np.radians([3, -3] * 3))
    crossover, margin = measure.phase_margin_fit(f[::-1], (exact * noise)[::-1])
    assert crossover == pytest.approx(5e6, rel=0.1)
    assert margin == pytest.approx(54.0, abs=3)
    _, poor = measure.phase_margin_fit(f, loop(f, 5e6, 40e-9))      # 18 deg
    assert poor == pytest.approx(18.0, abs=1e-6)
    assert min(margin, poor) == poor and min(poor, margin) == poor


def test_phase_margin_fit_refuses():
    f = np.array([1.25e6, 2.75e6, 4.25e6, 5.75e6])
    with pytest.raises(MeasureError):
        measure.phase_margin_fit(f, loop(f, 3e6, 10e-9, sign=-1))       # sign swapped
    with pytest.raises(MeasureError):
        measure.phase_margin_fit(f, loop(f, 20e6, 1e-9))                # crossover beyond
    with pytest.raises(measure.ScatterError):
        measure.phase_margin_fit(f, [3.0, 0.3, 3.0, 0.3])               # scattered
    with pytest.raises(MeasureError) as refused:
        measure.phase_margin_fit(f, [1.0, 2.0, 3.0, 4.0])               # rising
    assert not isinstance(refused.value, measure.ScatterError)
    with pytest.raises(MeasureError):
        measure.phase_margin_fit(f[:2], [2.0, 0.5])
    with pytest.raises(MeasureError):
        measure.phase_margin_fit(f, [2.0, np.nan, 0.5, 0.3])


# ---- Efficiency --------------------------------------------------------------------------------

def test_efficiency_half():
    t = np.linspace(0, 1e-6, 1001)
    p_out = np.full(t.shape, 1.25e-3)
    p_in = 2.5e-3 * (1 + np.sin(2 * np.pi * t / PERIOD))
    assert measure.efficiency(t, p_out, p_in, 0, 1e-6) == pytest.approx(50.0, abs=0.01)
    assert measure.efficiency(t, p_in, p_out, 0, 1e-6) == pytest.approx(200.0, abs=0.1)


def test_efficiency_refuses_no_input_power():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.efficiency(t, np.ones(11), -np.ones(11), 0, 1e-6)


# ---- Device stress -----------------------------------------------------------------------------

BENCH_NODES = {"vin": "vin", "vout": "vout", "gnd": "0", "clk": "clk", "en": "en",
               "vref": "vref", "ready": "ready"}


def stress_devices():
    return measure.converter_devices(CASES / "stress_top.spice", [CASES / "stress_cells.spice"],
                                     BENCH_NODES)


def test_converter_devices_walk_hierarchy():
    devices = dict(stress_devices())
    assert devices["xdut.xcore.xm1"] == ["vin", "xdut.xcore.gate", "xdut.fly", "0"]
    assert devices["xdut.xcore.xinner.xp1"] == ["xdut.xcore.gate", "xdut.fly", "vout", "vout"]
    assert devices["xdut.xdiv.xr1"] == ["vout", "xdut.vfb", "0"]
    assert not any(name.startswith("xdut.xamp") for name in devices)
    assert measure.stress_nodes(stress_devices()) == [
        "vin", "vout", "xdut.fly", "xdut.vfb", "xdut.xcore.gate"]


def stress_waves(first, second):
    t = np.linspace(0, 1e-6, 5)
    flat = np.full(t.shape, 1.2)
    return {"time": t, "v(vin)": flat, "v(vout)": np.full(t.shape, 2.5),
            "v(xdut.fly)": np.array([0, 0.6, first, 0.6, 0]),
            "v(xdut.vfb)": np.full(t.shape, 0.8),
            "v(xdut.xcore.gate)": np.array([0, 2.4, 0, 0, second])}


@pytest.mark.parametrize("first, second, device", [(2.0, 3.1, "xdut.xcore.xm1"),
                                                   (3.1, 2.0, "xdut.xcore.xm1")])
def test_device_stress_picks_worst_in_either_order(first, second, device):
    volts, name, pair = measure.device_stress(stress_devices(), stress_waves(first, second))
    assert volts == pytest.approx(3.1)
    assert name == device


def test_device_stress_negative_swing():
    waves = stress_waves(0.6, 0.0)
    waves["v(xdut.fly)"] = np.array([0, -3.0, 0, 0, 0])
    volts, _, pair = measure.device_stress(stress_devices(), waves)
    assert volts == pytest.approx(5.5)
    assert set(pair) == {"vout", "xdut.fly"}


def test_device_stress_refuses_unsaved_node():
    waves = stress_waves(1.0, 1.0)
    del waves["v(xdut.vfb)"]
    with pytest.raises(MeasureError):
        measure.device_stress(stress_devices(), waves)


def test_converter_devices_refuse_ideal_element():
    with pytest.raises(MeasureError):
        measure.converter_devices(CASES / "stress_top.spice",
                                  [CASES / "stress_bad_device.spice"], BENCH_NODES)


def test_converter_devices_refuse_missing_netlist():
    with pytest.raises(MeasureError):
        measure.converter_devices(CASES / "stress_top.spice", [CASES / "none.spice"], BENCH_NODES)


# ---- Switch junctions and phase overlap --------------------------------------------------------

SWITCH_N = ("xs1", ["c1b", "g1", "0", "0"], "sg13_lv_nmos")
SWITCH_P = ("xs2", ["c2b", "g2", "c1t", "vb"], "sg13_hv_pmos")


def junction_waves(c1b_low, c1t_high):
    t = np.linspace(0, 4e-9, 5)
    return {"time": t, "v(c1b)": np.array([0.0, c1b_low, 0.0, 0.5, 1.0]),
            "v(g1)": np.zeros(5), "v(g2)": np.full(5, 2.0), "v(vb)": np.full(5, 2.0),
            "v(c2b)": np.array([1.0, 1.2, 1.9, 1.0, 0.5]),
            "v(c1t)": np.array([1.5, 1.8, c1t_high, 1.0, 0.8])}


@pytest.mark.parametrize("c1b_low, c1t_high, volts, device, node", [
    (-0.3, 2.1, 0.3, "xs1", "c1b"),
    (-0.1, 2.25, 0.25, "xs2", "c1t"),
])
def test_junction_forward_picks_worst_of_either_kind(c1b_low, c1t_high, volts, device, node):
    found = measure.junction_forward([SWITCH_N, SWITCH_P], junction_waves(c1b_low, c1t_high),
                                     0, 4e-9)
    assert found[0] == pytest.approx(volts)
    assert found[1:] == (device, node)


def test_junction_forward_reverse_bias_is_negative():
    waves = junction_waves(0.0, 1.7)
    volts, _, _ = measure.junction_forward([SWITCH_P], waves, 0, 4e-9)
    assert volts == pytest.approx(-0.1)


def test_junction_forward_window_and_missing_node():
    waves = junction_waves(-0.3, 1.9)
    volts, _, _ = measure.junction_forward([SWITCH_N], waves, 2e-9, 4e-9)
    assert volts == pytest.approx(0.0)
    del waves["v(vb)"]
    with pytest.raises(MeasureError):
        measure.junction_forward([SWITCH_P], waves, 0, 4e-9)
    with pytest.raises(MeasureError):
        measure.junction_forward([SWITCH_N], junction_waves(-0.3, 1.9), 5e-9, 6e-9)


def overlap_waves(gate_n, gate_p):
    t = np.arange(11) * 1e-9
    return {"time": t, "v(c1b)": np.zeros(11), "v(g1)": np.array(gate_n, float),
            "v(c2b)": np.full(11, 1.0), "v(c1t)": np.full(11, 1.0),
            "v(g2)": np.array(gate_p, float), "v(vb)": np.full(11, 2.0)}


def test_phase_overlap_none_and_some():
    # NMOS on at samples 0-3; PMOS (on when its gate is below 0.35 V) on at samples 5-10
    gate_n = [1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0]
    gate_p = [2, 2, 2, 2, 2, 0, 0, 0, 0, 0, 0]
    waves = overlap_waves(gate_n, gate_p)
    assert measure.phase_overlap([SWITCH_N], [SWITCH_P], waves, 0, 10e-9) == 0.0
    # PMOS on from sample 2: both conduct at samples 2-3, ending at sample 4
    gate_p = [2, 2, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    waves = overlap_waves(gate_n, gate_p)
    assert measure.phase_overlap([SWITCH_N], [SWITCH_P], waves, 0, 10e-9) == pytest.approx(2e-9)
    assert measure.phase_overlap([SWITCH_P], [SWITCH_N], waves, 0, 10e-9) == pytest.approx(2e-9)


def test_phase_overlap_longest_of_two():
    gate_n = [1, 0, 0, 0, 0, 1, 1, 1, 1, 0, 0]
    gate_p = [0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    waves = overlap_waves(gate_n, gate_p)
    assert measure.phase_overlap([SWITCH_N], [SWITCH_P], waves, 0, 10e-9) == pytest.approx(4e-9)


def test_phase_overlap_refuses_garbled():
    waves = overlap_waves([1] * 11, [0] * 11)
    waves["time"] = waves["time"].copy()
    waves["time"][3] = np.nan
    with pytest.raises(MeasureError):
        measure.phase_overlap([SWITCH_N], [SWITCH_P], waves, 0, 10e-9)
    with pytest.raises(MeasureError):
        measure.phase_overlap([("xr", ["a", "b", "0"], "rppd")], [SWITCH_P],
                              overlap_waves([1] * 11, [0] * 11), 0, 10e-9)
