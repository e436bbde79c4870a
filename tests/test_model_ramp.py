# ------------------------------------------------------------------------------------------
# test_model_ramp.py  the ramp bench's reader of the base on a written step of known response
# ------------------------------------------------------------------------------------------
import numpy as np
import pytest

from orange_lift import model

STEP = 1e-10  # the ramp bench's step run: 0.1 ns cap, 1.5 us
VDD = 1.2
RISE = 0.12


def columns(per_v, dyn_per_v, tau):
    """t, VIN and RAMP of a ramp bench's step run whose base is 0.1 V + per_v (VIN - VDD) +
    dyn_per_v (VIN - VIN lagged by tau); RAMP rises from the base while CLK is high."""
    t = np.arange(0.0, 1.5e-6, STEP)
    vin = VDD + RISE * np.clip((t - model.RAMP_STEP) / 100e-9, 0.0, 1.0)
    base = 0.1 + per_v * (vin - VDD) + dyn_per_v * (vin - model.lagged(vin, STEP, tau))
    phase = (t - model.RAMP_FIRST_RISE) % model.PERIOD
    ramp = np.where(phase < 25e-9, base + 20e6 * phase, base)
    return t, vin, ramp


@pytest.mark.parametrize("per_v,dyn_per_v,tau", [(0.03, 0.22, 160e-9), (0.0, 0.1, 60e-9)])
def test_base_response_recovers_the_written_one(per_v, dyn_per_v, tau):
    found_per_v, found_dyn, found_tau = model.base_response(*columns(per_v, dyn_per_v, tau))
    assert found_per_v == pytest.approx(per_v, abs=2e-3)
    assert found_dyn == pytest.approx(dyn_per_v, rel=0.03)
    assert found_tau == pytest.approx(tau, rel=0.03)


def test_base_with_no_excursion_has_no_dynamic_part():
    per_v, dyn_per_v, _ = model.base_response(*columns(0.03, 0.0, 160e-9))
    assert per_v == pytest.approx(0.03, rel=1e-3)
    assert dyn_per_v == 0.0


def test_a_lag_beyond_the_range_fails():
    with pytest.raises(model.BenchError, match="lag lies outside"):
        model.base_response(*columns(0.0, 0.2, 5e-9))


def test_lagged_follows_a_step_by_its_time_constant():
    v = np.ones(20001)
    v[0] = 0.0
    out = model.lagged(v, 1e-10, 100e-9)
    assert out[1000] == pytest.approx(1 - np.exp(-1.0), rel=1e-3)
