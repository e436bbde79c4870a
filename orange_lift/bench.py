# ------------------------------------------------------------------------------------------
# bench.py  shared steps of the converter benches' post scripts
# ------------------------------------------------------------------------------------------
"""Reading a bench's waveforms and printing its figures."""

import os
import sys
from pathlib import Path

import numpy as np

from orange_lift import measure

PERIOD = 50e-9
CLOCK_START = 20e-9
EN_RISE = 0.1e-6


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def load(name):
    return measure.read_raw(run_folder() / name)


def simulated_netlist():
    """Text of the cells' netlist that this run simulated: signoff's $SIGNOFF_NETLIST for a
    command bench, the run folder's cells.spice for a deck."""
    path = os.environ.get("SIGNOFF_NETLIST") or str(run_folder() / "cells.spice")
    if not Path(path).is_file():
        raise measure.MeasureError(f"{path}: the simulated netlist is missing")
    return Path(path).read_text()


def check_probes(probed):
    """Every probed node inside the core is a net of the core that ran (nodes.check_core_probes)."""
    from orange_lift import nodes
    return nodes.check_core_probes(probed, simulated_netlist())


def wave(waves, name):
    key = name.lower()
    if key not in waves:
        raise measure.MeasureError(f"{key} was not saved")
    return waves[key]


def cycles(waves, node, t_start, t_end):
    """Cycle means of a node over whole clock periods between t_start and t_end."""
    first = CLOCK_START + PERIOD * np.ceil((t_start - CLOCK_START) / PERIOD - 1e-9)
    return measure.cycle_means(waves["time"], wave(waves, node), PERIOD, first, t_end)


def rising_edges(t, v, threshold, t_start, t_end):
    above = v > threshold
    index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    times = t[index]
    return times[(times >= t_start) & (times < t_end)]


def code(waves, t, vdd):
    """Trim code read from the buffered T4..T0 lines at time t."""
    value = 0
    for bit in range(4, -1, -1):
        level = np.interp(t, waves["time"], wave(waves, f"v(xdut.t{bit})"))
        value = 2 * value + int(level > vdd / 2)
    return value


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure_function):
    try:
        emit(measure_function())
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
