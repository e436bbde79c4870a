# ------------------------------------------------------------------------------------------
# measure.py  waveform measurements of the converter benches
# ------------------------------------------------------------------------------------------
"""Cycle means, ripple, settling, sine fit, loop gain, efficiency and device stress."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or netlist that can't be measured."""


class ScatterError(MeasureError):
    """A loop gain that scatters about its fitted line: no phase margin can be read from it."""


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


def settled_level(starts, means, t_start, t_end, still=3e-3):
    """Settled level of a cycle-mean tail: the mean over [t_start, t_end], where it has settled.

    The window is cut in three equal parts. The tail has settled when the mean of its last part
    lies within `still` of the mean of its first; a tail that still moves by more has no settled
    level that this window can give, and MeasureError says by how much it moves.
    """
    starts = np.asarray(starts, dtype=float)
    means = np.asarray(means, dtype=float)
    if starts.shape != means.shape or starts.ndim != 1:
        raise MeasureError("cycle starts and means must be equal 1-D arrays")
    if not t_start < t_end:
        raise MeasureError(f"empty window {t_start}..{t_end}")
    edges = np.linspace(t_start, t_end, 4)
    parts = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (starts >= begin - 1e-15) & (starts < end - 1e-15)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than two cycles in {begin}..{end}")
        parts.append(float(np.mean(means[inside])))
    moved = parts[2] - parts[0]
    if abs(moved) > still:
        raise MeasureError(f"the output still moves by {1e3 * moved:+.2f} mV across "
                           f"{1e6 * (t_end - t_start):.2f} us: not settled")
    whole = (starts >= t_start - 1e-15) & (starts < t_end - 1e-15)
    return float(np.mean(means[whole]))


def step_deviation(starts, means, period, t_step, reference):
    """Largest |cycle mean - reference| over the cycles that end after t_step."""
    starts = np.asarray(starts, dtype=float)
    means = np.asarray(means, dtype=float)
    after = starts + period > t_step
    if not np.any(after):
        raise MeasureError("no cycle after the step")
    return float(np.max(np.abs(means[after] - reference)))


def settle_signal(t, v, final, band, t_ref):
    """Time from t_ref until v stays within final +- band for good, on the samples themselves.

    Returns (time, settled); settled is False when the last sample is still out of the band.
    """
    t, v = _check(t, v)
    if band <= 0:
        raise MeasureError("band must be positive")
    if not t[0] <= t_ref <= t[-1]:
        raise MeasureError(f"reference time {t_ref} lies outside the data")
    outside = np.flatnonzero((np.abs(v - final) > band) & (t >= t_ref))
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    if last == t.size - 1:
        return float(t[-1] - t_ref), False
    return float(t[last + 1] - t_ref), True


# ---- Sine fit, loop gain -----------------------------------------------------------------------

def sine_fit(t, v, frequencies, t_start, t_end):
    """Amplitude and phase of each known frequency in v over [t_start, t_end], least squares.

    v = sum(A sin(2 pi f t + phase)) + offset + slope t; returns [(A, phase in rad), ...].
    Each sample's squared error is weighted by the time it stands for, so uneven steps count
    fairly, and by a Hann window: a straight trend is not orthogonal to a sine even over whole
    periods, and without the taper the clock ripple leaks through the trend into the tones.
    """
    t, v = _check(t, v)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies) & (frequencies > 0)):
        raise MeasureError("frequencies must be positive numbers")
    if np.unique(frequencies).size != frequencies.size:
        raise MeasureError("a frequency is given twice")
    if not t_start < t_end or t_start < t[0] or t_end > t[-1]:
        raise MeasureError(f"window {t_start}..{t_end} lies outside the data {t[0]}..{t[-1]}")
    if (t_end - t_start) * frequencies.min() < 1 - 1e-9:
        raise MeasureError("the window holds less than one period of the lowest frequency")
    inside = (t >= t_start) & (t <= t_end)
    tw, vw = t[inside], v[inside]
    if tw.size < 4 * frequencies.size + 2:
        raise MeasureError("too few samples in the window")
    step = np.diff(tw)
    if np.any(step <= 0):
        raise MeasureError("time must rise from sample to sample")
    if step.max() * frequencies.max() > 0.25:
        raise MeasureError("fewer than four samples a period of the highest frequency")
    weight = np.sqrt(np.concatenate(([step[0]], 0.5 * (step[:-1] + step[1:]), [step[-1]])))
    weight *= np.sin(np.pi * (tw - t_start) / (t_end - t_start))
    columns = []
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * tw
        columns += [np.sin(angle), np.cos(angle)]
    columns += [np.ones_like(tw), (tw - t_start) / (t_end - t_start)]
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix * weight[:, None], vw * weight, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("the frequencies can't be told apart in this window")
    return [(float(math.hypot(solution[2 * k], solution[2 * k + 1])),
             float(math.atan2(solution[2 * k + 1], solution[2 * k])))
            for k in range(frequencies.size)]


def _loop_points(frequencies, gains, least):
    """A loop gain's points as arrays sorted by frequency, checked."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or frequencies.size < least:
        raise MeasureError(f"frequencies and gains must be equal lists of {least} or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains))):
        raise MeasureError("a frequency or gain is not a finite number")
    if np.any(frequencies <= 0) or np.any(np.abs(gains) == 0):
        raise MeasureError("frequencies and gains must be non-zero")
    order = np.argsort(frequencies)
    frequencies, gains = frequencies[order], gains[order]
    if np.any(np.diff(frequencies) == 0):
        raise MeasureError("a frequency is given twice")
    return frequencies, gains


def _lagging_phase(gains):
    """Unwrapped phase, with T = -(return) / (injected) near +|T| at the lowest frequency."""
    phase = np.unwrap(np.angle(gains))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if not -np.pi < phase[0] <= 0:
        raise MeasureError(f"the loop gain leads at its lowest frequency: {np.degrees(phase[0])}")
    return phase


def phase_margin(frequencies, gains):
    """Crossover frequency and phase margin in degrees from a loop gain T at a few frequencies.

    |T| is interpolated in log-log and the phase linearly in log f between the two points that
    bracket |T| = 1; the phase is unwrapped from the lowest frequency. A loop gain that does not
    cross unity once, from above, within the points has no margin to read.
    """
    frequencies, gains = _loop_points(frequencies, gains, 2)
    magnitude = np.log10(np.abs(gains))
    phase = _lagging_phase(gains)
    crossings = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    rising = np.flatnonzero((magnitude[:-1] <= 0) & (magnitude[1:] > 0))
    if crossings.size != 1 or rising.size:
        raise MeasureError(f"|T| does not cross unity once, from above: {np.abs(gains)}")
    k = crossings[0]
    logf = np.log10(frequencies)
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    crossover = 10 ** (logf[k] + share * (logf[k + 1] - logf[k]))
    at_crossover = phase[k] + share * (phase[k + 1] - phase[k])
    return float(crossover), float(180.0 + math.degrees(at_crossover))


def phase_margin_fit(frequencies, gains, scatter=0.15):
    """Crossover and phase margin from straight lines through a scattered loop gain.

    log|T| against log f and the phase against f are fitted with a line each (an integrator
    with a delay fits both exactly); the crossover must lie within the points, and the rms
    scatter of log10|T| about its line may not exceed `scatter`.
    """
    frequencies, gains = _loop_points(frequencies, gains, 3)
    logf, magnitude = np.log10(frequencies), np.log10(np.abs(gains))
    slope, level = np.polyfit(logf, magnitude, 1)
    spread = float(np.sqrt(np.mean((magnitude - (level + slope * logf)) ** 2)))
    if slope >= 0:
        raise MeasureError(f"|T| does not fall with frequency: {np.abs(gains)}")
    if spread > scatter:
        raise ScatterError(f"|T| scatters by {spread:.2f} decades about its line: {np.abs(gains)}")
    crossover = 10 ** (-level / slope)
    if not frequencies[0] <= crossover <= frequencies[-1]:
        raise MeasureError(f"the crossover {crossover:.4g} Hz lies outside the points")
    phase = _lagging_phase(gains)
    tilt, offset = np.polyfit(frequencies, phase, 1)
    return float(crossover), float(180.0 + math.degrees(offset + tilt * crossover))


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
        subckts.update(read_subckts_text(path.read_text(), str(path)))
    return subckts


def read_subckts_text(text, path="netlist"):
    """Subcircuits of one SPICE text, as read_subckts."""
    subckts = {}
    logical = []
    for raw in text.splitlines():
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
