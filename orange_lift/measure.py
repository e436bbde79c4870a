# ------------------------------------------------------------------------------------------
# measure.py  waveform measurements of the converter benches
# ------------------------------------------------------------------------------------------
"""Cycle means, ripple, settling, efficiency and device stress from ngspice waveforms."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or netlist that can't be measured."""


# ---- Waveform files ------------------------------------------------------------------------

def read_raw(path):
    """Read an ngspice raw file (binary or ascii) of one real transient analysis."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    blob = path.read_bytes()
    header = {}
    names = []
    offset = 0
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise MeasureError(f"{path}: header has no data section")
        line = blob[offset:end].decode("ascii", errors="replace")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = int(header.get("no. variables", 0))
            for _ in range(count):
                end = blob.find(b"\n", offset)
                fields = blob[offset:end].decode("ascii", errors="replace").split()
                offset = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path}: bad variable line")
                names.append(fields[1].lower())
            continue
        header[key] = value.strip()
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if "complex" in header.get("flags", "").lower():
        raise MeasureError(f"{path}: complex data")
    if len(names) != count or count < 2 or names[0] != "time" or points < 2:
        raise MeasureError(f"{path}: expected time and at least one vector, two points or more")
    if key == "binary":
        need = count * points * 8
        if len(blob) - offset < need:
            raise MeasureError(f"{path}: data cut short")
        data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=offset)
        data = data.reshape(points, count)
    else:
        fields = blob[offset:].decode("ascii", errors="replace").split()
        if len(fields) < points * (count + 1):
            raise MeasureError(f"{path}: data cut short")
        try:
            table = np.array(fields[: points * (count + 1)], dtype=object).reshape(points, count + 1)
            data = table[:, 1:].astype(float)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    data = np.array(data, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not a finite number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a sample is not a finite number")
    return t, v


def _window(t, v, t_start, t_end):
    if not t_start < t_end:
        raise MeasureError(f"empty window {t_start}..{t_end}")
    if t_start < t[0] or t_end > t[-1]:
        raise MeasureError(f"window {t_start}..{t_end} lies outside the data {t[0]}..{t[-1]}")
    inside = (t > t_start) & (t < t_end)
    tw = np.concatenate(([t_start], t[inside], [t_end]))
    vw = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_end, t, v)]))
    return tw, vw


def mean_between(t, v, t_start, t_end):
    """Time average of v over [t_start, t_end], trapezoidal on the simulator's own points."""
    t, v = _check(t, v)
    tw, vw = _window(t, v, t_start, t_end)
    return float(np.trapezoid(vw, tw) / (t_end - t_start))


# ---- Cycle means, ripple ---------------------------------------------------------------------

def cycle_means(t, v, period, t_start, t_end):
    """Mean of v over each whole clock period from t_start; returns (cycle start times, means)."""
    t, v = _check(t, v)
    if period <= 0:
        raise MeasureError("period must be positive")
    count = int(math.floor((t_end - t_start) / period + 1e-9))
    if count < 1:
        raise MeasureError("window shorter than one period")
    starts = t_start + period * np.arange(count)
    means = np.array([mean_between(t, v, start, start + period) for start in starts])
    return starts, means


def ripple_pp(t, v, t_start, t_end):
    """Peak-to-peak of v within the window."""
    t, v = _check(t, v)
    _, vw = _window(t, v, t_start, t_end)
    return float(vw.max() - vw.min())


# ---- Settling ----------------------------------------------------------------------------------

def settle_time(starts, means, period, final, tolerance, t_ref):
    """Time from t_ref until the cycle mean stays within final*(1 +- tolerance) for good.

    Returns (time, settled). A cycle counts from its start; when the last cycle is still out of
    the band, the time runs to the end of the data and settled is False.
    """
    starts = np.asarray(starts, dtype=float)
    means = np.asarray(means, dtype=float)
    if starts.size == 0 or starts.shape != means.shape:
        raise MeasureError("no cycle means")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    band = abs(final) * tolerance
    outside = np.flatnonzero((np.abs(means - final) > band) & (starts + period > t_ref))
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    end = starts[last] + period
    return float(max(end - t_ref, 0.0)), bool(last < starts.size - 1)


def step_deviation(starts, means, period, t_step, reference):
    """Largest |cycle mean - reference| over the cycles that end after t_step."""
    starts = np.asarray(starts, dtype=float)
    means = np.asarray(means, dtype=float)
    after = starts + period > t_step
    if not np.any(after):
        raise MeasureError("no cycle after the step")
    return float(np.max(np.abs(means[after] - reference)))


# ---- Power -------------------------------------------------------------------------------------

def efficiency(t, p_out, p_in, t_start, t_end):
    """Mean output power over mean input power in the window, in percent."""
    t, p_out = _check(t, p_out)
    _, p_in = _check(t, p_in)
    mean_in = mean_between(t, p_in, t_start, t_end)
    if mean_in <= 0:
        raise MeasureError(f"input power {mean_in} W is not positive")
    return 100.0 * mean_between(t, p_out, t_start, t_end) / mean_in


# ---- Device stress from the netlist ------------------------------------------------------------

KIT_DEVICES = {
    "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
    "cap_cmim": 2, "cparasitic": 2, "rppd": 3, "rhigh": 3, "rsil": 3,
}


def read_subckts(paths):
    """Subcircuits of SPICE files: name -> (ports, instance lines as token lists)."""
    subckts = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such netlist")
        logical = []
        for raw in path.read_text().splitlines():
            line = re.split(r";|\s\$\s|\s\$$", raw)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+"):
                if not logical:
                    raise MeasureError(f"{path}: continuation line first")
                logical[-1] += " " + line.lstrip()[1:]
            else:
                logical.append(line.strip())
        current = None
        for line in logical:
            tokens = line.lower().split()
            if tokens[0] == ".subckt":
                if current is not None:
                    raise MeasureError(f"{path}: nested .subckt {tokens[1]}")
                ports = [token for token in tokens[2:] if "=" not in token]
                current = (tokens[1], ports, [])
            elif tokens[0] == ".ends":
                if current is None:
                    raise MeasureError(f"{path}: .ends without .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and not tokens[0].startswith("."):
                current[2].append(tokens)
        if current is not None:
            raise MeasureError(f"{path}: .subckt {current[0]} has no .ends")
    return subckts


def flatten(subckts, cell, path, port_nodes, with_model=False):
    """Kit devices of a cell instance: [(device name, [terminal nodes])], ngspice node names.

    path is the instance path (e.g. "xdut.xcore"), port_nodes the nodes the ports connect to.
    With with_model, each entry also carries the kit model: (name, nodes, model).
    """
    if cell not in subckts:
        raise MeasureError(f"no subcircuit {cell}")
    ports, lines = subckts[cell]
    if len(ports) != len(port_nodes):
        raise MeasureError(f"{path}: {cell} has {len(ports)} ports, given {len(port_nodes)}")
    mapping = dict(zip(ports, port_nodes))

    def node(name):
        if name in ("0", "gnd!"):
            return "0"
        return mapping.get(name, f"{path}.{name}")

    devices = []
    for tokens in lines:
        name = tokens[0]
        if name[0] != "x":
            raise MeasureError(f"{path}.{name}: only kit devices and subcircuits are allowed")
        plain = [token for token in tokens[1:] if "=" not in token]
        model = plain[-1]
        nodes = [node(token) for token in plain[:-1]]
        if model in KIT_DEVICES:
            if len(nodes) != KIT_DEVICES[model]:
                raise MeasureError(f"{path}.{name}: {model} needs {KIT_DEVICES[model]} nodes")
            entry = (f"{path}.{name}", nodes, model) if with_model else (f"{path}.{name}", nodes)
            devices.append(entry)
        else:
            devices.extend(flatten(subckts, model, f"{path}.{name}", nodes, with_model))
    return devices


def device_stress(devices, waves):
    """Largest voltage between two terminals of any device: (volts, device, node pair)."""
    worst = (-1.0, None, None)
    for name, nodes in devices:
        distinct = sorted(set(nodes))
        for first in range(len(distinct)):
            for second in range(first + 1, len(distinct)):
                a, b = distinct[first], distinct[second]
                va, vb = _node_wave(waves, a), _node_wave(waves, b)
                value = float(np.max(np.abs(va - vb)))
                if value > worst[0]:
                    worst = (value, name, (a, b))
    if worst[1] is None:
        raise MeasureError("no device with two distinct nodes")
    return worst


def _node_wave(waves, node):
    if node == "0":
        return np.zeros_like(waves["time"])
    key = f"v({node})"
    if key not in waves:
        raise MeasureError(f"node {node} was not saved")
    return waves[key]


def stress_nodes(devices):
    """Every node of the devices but ground, sorted, for the deck's .save line."""
    return sorted({node for _, nodes in devices for node in nodes if node != "0"})


def converter_devices(top_file, cell_files, bench_nodes, instance="xdut",
                      cells=("power_core", "cout", "divider"), with_model=False):
    """Kit devices of the listed cells inside the top subcircuit, named as the bench sees them.

    bench_nodes maps each port of orange_lift to the bench node it is connected to.
    """
    subckts = read_subckts([top_file, *cell_files])
    if "orange_lift" not in subckts:
        raise MeasureError(f"{top_file}: no subcircuit orange_lift")
    top_ports, lines = subckts["orange_lift"]
    if sorted(top_ports) != sorted(bench_nodes):
        raise MeasureError(f"bench nodes {sorted(bench_nodes)} do not match ports {top_ports}")
    devices = []
    found = set()
    for tokens in lines:
        plain = [token for token in tokens[1:] if "=" not in token]
        if tokens[0][0] != "x" or plain[-1] not in cells:
            continue
        found.add(plain[-1])
        nodes = [bench_nodes.get(node, f"{instance}.{node}") for node in plain[:-1]]
        devices.extend(flatten(subckts, plain[-1], f"{instance}.{tokens[0]}", nodes, with_model))
    missing = set(cells) - found
    if missing:
        raise MeasureError(f"orange_lift has no instance of {sorted(missing)}")
    return devices


# ---- Switch junctions and phase overlap ------------------------------------------------------

THRESHOLDS = {"sg13_lv_nmos": 0.5, "sg13_lv_pmos": 0.47, "sg13_hv_nmos": 0.7, "sg13_hv_pmos": 0.65}


def _mos(devices):
    mos = [device for device in devices if device[2] in THRESHOLDS]
    if not mos:
        raise MeasureError("no MOS device among the switches")
    return mos


def junction_forward(devices, waves, t_start, t_end):
    """Largest forward bias of a source or drain junction to its body: (volts, device, node).

    devices are (name, [d, g, s, b], model); an NMOS junction is forward when the body is above
    the source or drain, a PMOS junction when the source or drain is above the well.
    """
    t = waves["time"]
    inside = (t >= t_start) & (t <= t_end)
    if not inside.any():
        raise MeasureError(f"no time point between {t_start} and {t_end}")
    worst = (-np.inf, None, None)
    for name, (drain, _, source, body), model in _mos(devices):
        vb = _node_wave(waves, body)[inside]
        for node in (drain, source):
            v = _node_wave(waves, node)[inside]
            forward = vb - v if model.endswith("nmos") else v - vb
            value = float(forward.max())
            if value > worst[0]:
                worst = (value, name, node)
    return worst


def _conducting(device, waves):
    _, (drain, gate, source, _), model = device
    vd, vg, vs = (_node_wave(waves, node) for node in (drain, gate, source))
    if model.endswith("nmos"):
        return vg - np.minimum(vd, vs) > THRESHOLDS[model]
    return np.maximum(vd, vs) - vg > THRESHOLDS[model]


def phase_overlap(first, second, waves, t_start, t_end):
    """Longest time in which a switch of one phase and a switch of the other both conduct.

    A switch conducts while its gate is beyond threshold from the nearer of its source and
    drain. Returns seconds (0 when the phases never overlap).
    """
    t = waves["time"]
    _check(t, t)
    inside = (t >= t_start) & (t <= t_end)
    if not inside.any():
        raise MeasureError(f"no time point between {t_start} and {t_end}")
    on_first = np.zeros(t.shape, bool)
    for device in _mos(first):
        on_first |= _conducting(device, waves)
    on_second = np.zeros(t.shape, bool)
    for device in _mos(second):
        on_second |= _conducting(device, waves)
    both = on_first & on_second & inside
    longest = 0.0
    edges = np.diff(both.astype(int))
    starts = list(np.flatnonzero(edges == 1) + 1)
    ends = list(np.flatnonzero(edges == -1) + 1)
    if both[0]:
        starts.insert(0, 0)
    if both[-1]:
        ends.append(len(t) - 1)
    for begin, end in zip(starts, ends):
        longest = max(longest, float(t[end] - t[begin]))
    return longest
