"""alternation: the model bench's test for a loop that oscillates at half the clock."""

import numpy as np
import pytest

from orange_lift import model


def record(even_pc, odd_pc, cycles=40):
    """Input charge that steps by even_pc and odd_pc in alternate clock periods."""
    steps = [(even_pc if index % 2 == 0 else odd_pc) * 1e-12 for index in range(cycles)]
    time = np.arange(cycles + 1) * model.PERIOD
    return {"time": time, "q_in": np.concatenate([[0.0], np.cumsum(steps)])}


def test_steady_cycles_pass():
    model.alternation(record(60.0, 62.0), 0.0, 30 * model.PERIOD, "1.20 V, 0.5 mA")


def test_alternating_cycles_are_an_oscillation():
    with pytest.raises(model.Oscillation):
        model.alternation(record(120.0, 48.1), 0.0, 30 * model.PERIOD, "1.32 V, 0.5 mA")


def test_an_oscillation_is_a_bench_error_elsewhere():
    assert issubclass(model.Oscillation, model.BenchError)
