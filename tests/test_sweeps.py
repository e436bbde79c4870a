# ------------------------------------------------------------------------------------------
# test_sweeps.py  the pure helpers of the model sweeps
# ------------------------------------------------------------------------------------------
import os

import numpy as np
import pytest

from orange_lift import model, sweeps

LOG = """c1 = 2.00129e-10
r_ph1 = 35.0362
t_ph1_extra_s = -3.34712e-09
vout_v = 2.4996
note: 1.08 V, 0.1 mA: crossover 2.802 MHz, phase margin 66.76 deg
loop_pm_deg = 30.42
"""


def test_parameters_are_read_by_name():
    values = sweeps.read_parameters(LOG, ["c1", "r_ph1", "t_ph1_extra_s"])
    assert values == {"c1": 2.00129e-10, "r_ph1": 35.0362, "t_ph1_extra_s": -3.34712e-09}


def test_every_compile_parameter_is_asked_for_by_name():
    with pytest.raises(sweeps.SweepError, match="r_ph2"):
        sweeps.read_parameters(LOG, list(model.COMPILE.values()))


@pytest.mark.parametrize("text", [
    LOG.replace("r_ph1 = 35.0362", "r_ph1 = nan"),
    LOG.replace("r_ph1 = 35.0362", "r_ph1 = 35 ohm"),
    LOG + "c1 = 2e-10\n",
    LOG + "error: 1.32 V, 0.5 mA: no margin\n",
    LOG + "Traceback (most recent call last):\n",
])
def test_bad_logs_are_refused(text):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_parameters(text, ["c1", "r_ph1"])


def test_stale_inputs(tmp_path):
    log = tmp_path / "command.log"
    source = tmp_path / "model" / "a.sv"
    source.parent.mkdir()
    source.write_text("module a; endmodule\n")
    log.write_text(LOG)
    os.utime(source, (1000, 1000))
    os.utime(log, (2000, 2000))
    assert sweeps.stale_inputs(log, ["model/*.sv"], tmp_path) == []
    os.utime(source, (3000, 3000))
    assert sweeps.stale_inputs(log, ["model/*.sv"], tmp_path) == [source]
    with pytest.raises(sweeps.SweepError):
        sweeps.stale_inputs(log, ["spice/*.spice"], tmp_path)
    with pytest.raises(sweeps.SweepError):
        sweeps.stale_inputs(tmp_path / "missing.log", ["model/*.sv"], tmp_path)


def test_stage_efficiency_is_the_model_benchs():
    # 2.5 V into 5 kohm is 1.25 mW; 2.5 mW in gives 50%
    assert sweeps.stage_efficiency(2.5, 5e-4, 2.5e-3) == pytest.approx(50.0)
    with pytest.raises(sweeps.SweepError):
        sweeps.stage_efficiency(2.5, 5e-4, 0.0)


@pytest.mark.parametrize("frequency, periods", [
    (10e3, 2), (200e3, 2), (500e3, 5), (1e6, 10), (5e6, 50), (150e3, 2), (250e3, 3),
])
def test_tone_periods(frequency, periods):
    assert sweeps.tone_periods(frequency, 10e-6) == periods


def test_tone_periods_refuses_nonsense():
    with pytest.raises(sweeps.SweepError):
        sweeps.tone_periods(0.0, 10e-6)


PROBE_TEXT = """note: cal_ctrl around error_amp_model
residual: vos_v 9.721190e-04 code 15 nearest 14 accepted 0 residual_v 5.821190e-04
FAIL normal, vos 0.9721 mV: final code 15, nearest 14
residual: vos_v -2.986132e-03 code 19 nearest 19 accepted 1 residual_v -2.561320e-04
failures = 1
"""


def test_residuals_are_parsed():
    vos, code, nearest, accepted, residual = sweeps.parse_residuals(PROBE_TEXT)
    assert list(code) == [15, 19] and list(nearest) == [14, 19]
    assert list(accepted) == [False, True]
    assert residual == pytest.approx([5.82119e-4, -2.56132e-4])
    assert vos[1] == pytest.approx(-2.986132e-3)
    with pytest.raises(sweeps.SweepError):
        sweeps.parse_residuals("failures = 0\n")


def test_histogram_is_centred_and_covers_every_value():
    values = [-0.26e-3, -0.04e-3, 0.0, 0.04e-3, 0.58e-3]
    edges, counts = sweeps.histogram(values, 0.1e-3)
    assert counts.sum() == len(values)
    assert edges[0] == pytest.approx(-edges[-1])
    middle = np.flatnonzero((edges[:-1] < 0) & (edges[1:] > 0))
    assert counts[middle] == [3]
    with pytest.raises(sweeps.SweepError):
        sweeps.histogram([], 0.1e-3)


def test_markdown_table():
    text = sweeps.markdown_table(["a", "b"], [["1", "2"]])
    assert text.splitlines() == ["| a | b |", "|---|---|", "| 1 | 2 |"]
    with pytest.raises(sweeps.SweepError):
        sweeps.markdown_table(["a", "b"], [["1"]])
