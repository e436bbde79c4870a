# ------------------------------------------------------------------------------------------
# model.py  block benches, then the real-number model
# ------------------------------------------------------------------------------------------
"""The model bench: parameters from block benches at the corner, then rejection and loop gain.

Every parameter comes from an ngspice run of benches/model/*.sp made here, in this run folder,
at the corner that signoff set ($SIGNOFF_HEADER, $SIGNOFF_NETLIST). The model then runs in Icarus
(model/orange_lift.sv). `python3 -m orange_lift.model` prints rej_200k_db, loop_osc_points and
loop_pm_deg; `python3 -m orange_lift.model line` prints the model's line_dev_mv for the line bench.
"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from orange_lift import measure

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SOURCES = [ROOT / "model" / "error_amp.sv", ROOT / "model" / "orange_lift.sv",
           ROOT / "model" / "orange_lift_tb.sv"]
PERIOD = 50e-9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# rejection: a VIN tone, settled start, two whole periods fitted
TONE_HZ = 200e3
TONE_V = 0.01
SETTLE = 4e-6
# loop gain: tones between VOUT and the divider's top at odd multiples of 250 kHz, so that no
# sum, difference or second harmonic of two of them lands on a third. The loop crosses over at
# 1-4 MHz, so the tones span 0.75-8.75 MHz, below half the clock, three at a time at 5 mV:
# six at once drive the PWM out of its linear range, and 1-3 mV drown in its cycle-to-cycle
# jitter and its dead zone (PH1 pulses shorter than about 3 ns move no charge). Eight
# microseconds are fitted, and each half alone must agree near the crossover.
INJECT_SETS = [[1.25e6, 4.25e6, 7.25e6], [2.75e6, 5.75e6, 8.75e6], [0.75e6, 1.75e6, 3.25e6]]
INJECT_V = 5e-3
LOOP_WINDOW = 8e-6
LOOP_AGREE = 0.5
ALTERNATION = 0.25  # even against odd cycles' input charge, of the mean
LOOP_VIN = [1.08, 1.2, 1.32]
LOOP_LOAD = [1e-4, 5e-4]
# line step as benches/line.sp, after the model's own settling
RAMP_FIRST_RISE = 20.5e-9  # the ramp bench's CLK, 50% of its first rise
RAMP_STEP = 500e-9  # its VIN step starts
CORE_PH1 = 6e-9  # PH1 at the core bench's phase input, 50% to 50%
CORE_PH1_RISE = 20.5e-9  # its 50% rise in each cycle
PH1_WINDOW_END = 30.5e-9  # PH1's charging is sought before PH2's switches turn on
DEAD_TIME_GATES = 1e-9  # the dead-time generator's own gate delay, not simulated here
LINE_STEP = 0.12
LINE_TOP = 1.32  # the supply range's top: the line step goes down from there
LINE_EDGE = 100e-9
LINE_UP = SETTLE + 2e-6
LINE_DOWN = LINE_UP + 3.5e-6
LINE_END = LINE_DOWN + 3e-6


class BenchError(Exception):
    """A simulation or fit of the model bench that failed."""


class Oscillation(BenchError):
    """The loop oscillates at half the clock: a measured outcome, with no phase margin."""


# ---- Run folder and ngspice ----------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def folder():
    path = Path(environment("SIGNOFF_DIR"))
    if not path.is_dir():
        raise BenchError(f"run folder {path} is missing")
    return path


def stdcells():
    path = (Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" /
            "spice" / "sg13g2_stdcell.spice")
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def instance_line(netlist, cell, name, nodes):
    """A device line of a cell in the netlist, placed between the given nodes."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", netlist)
    if not match:
        raise BenchError(f"cell {cell} is not in the netlist")
    for line in match.group(1).splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() == name.lower():
            count = len(nodes)
            return " ".join([words[0]] + nodes + words[1 + count:])
    raise BenchError(f"{cell} has no device {name}")


CAPACITORS = ("cap_cmim", "cparasitic")


def capacitor_lines(netlist, cell, plate, node, tag, to=None, besides=None):
    """The capacitors of a cell on one net, moved between node and ground and renamed by tag.

    With to, the capacitors between plate and that net (a flying capacitor and what the
    extraction puts beside it); with besides, those from plate to any net but that one (its
    plate parasitic, to ground and to the wiring around it). Capacitors are found by net, not
    by instance name, so the schematic (cap_cmim, cparasitic) and the drawn core's extracted
    netlist (cap_cmim, Magic's C elements) are read alike.
    """
    if (to is None) == (besides is None):
        raise BenchError("capacitor_lines takes one of to and besides")
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", netlist)
    if not match:
        raise BenchError(f"cell {cell} is not in the netlist")
    plate, partner = plate.lower(), (to or besides).lower()
    found = []
    for line in match.group(1).splitlines()[1:]:
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "xXcC":
            continue
        if words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) != 3 or plain[-1].lower() not in CAPACITORS:
                continue
        terminals = [net.lower() for net in words[1:3]]
        if plate not in terminals or terminals[0] == terminals[1]:
            continue
        far = terminals[1 - terminals.index(plate)]
        if (far == partner) != (to is not None):
            continue
        placed = [node if net == plate else "0" for net in terminals]
        found.append(" ".join([f"{words[0]}_{tag}"] + placed + words[3:]))
    if not found:
        where = f"to {to}" if to else f"besides {besides}"
        raise BenchError(f"{cell} has no capacitor on {plate} {where}")
    return "\n".join(found)


def signoff_deck(path, text, cells=False):
    """Write a deck: its title, signoff's header and cells (and the kit's standard cells), its body."""
    title, body = text.split("\n", 1)
    lines = [title, f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}"]
    if cells:
        lines.append(f".include {stdcells()}")
    path.write_text("\n".join(lines) + "\n" + body)
    return path


def case_safe_images(text, here):
    """The deck's text with each co-simulation image of a d_cosim sim_args whose path has
    capitals copied into the run folder under a lowercase name and named so. ngspice lowercases
    the sim_args (quotes or not), so from a checkout under such a path Icarus found no image and
    the logic's outputs stayed low with no error: HOLD ended at 22 ns and no calibration ran.
    ngspice runs in the run folder, where the bare name is found."""
    def local(match):
        image = Path(match[1])
        if match[1] == match[1].lower():
            return match[0]
        shutil.copyfile(image, here / image.name.lower())
        return match[0].replace(match[1], image.name.lower())
    return re.sub(r'sim_args=\[\s*"([^"]+\.vvp)"', local, text)


def run_ngspice(deck, name, stepping=False):
    """Run a deck in its folder; its log's text, or BenchError on any sign of failure. With
    stepping, ngspice's warnings that gmin stepping failed are not failures where source
    stepping then completed, or where source stepping failed too and ngspice's transient
    operating point (its last method) finished: the operating point is that method's."""
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {result.returncode}; see {log}")
    for line in text.splitlines():
        lower = line.lower()
        if stepping and "stepping failed" in lower:
            continue
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "failed" in lower \
                or "aborted" in lower or "non-existent node" in lower \
                or "unable to open input file" in lower \
                or "mismatched xspice/co-simulator" in lower:
            raise BenchError(f"ngspice {name}: {line.strip()}; see {log}")
    if stepping and "stepping failed" in text and "stepping completed" not in text \
            and not operating_point_by_transient(text):
        raise BenchError(f"ngspice {name}: no operating point; see {log}")
    return text


def operating_point_by_transient(text):
    """Whether ngspice's transient operating point started and finished successfully."""
    return "Transient op started" in text and "Transient op finished successfully" in text


def header_params():
    """Names of the parameters that signoff's header sets at this point (vdd, iload, ...)."""
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    return {name.lower() for name in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=", text)}


def drop_params(line, names):
    """A .param line less the assignments of the given names (the header's own win), or None
    when nothing is left of it."""
    if not re.match(r"\s*\.param\b", line, re.IGNORECASE):
        return line
    kept = [item for item in re.findall(r"(\w+\s*=\s*(?:\{[^}]*\}|\S+))", line)
            if item.split("=")[0].strip().lower() not in names]
    return ".param " + " ".join(kept) if kept else None


def transistor_deck(source, replace=(), params=None):
    """A bench deck's text for this corner: $ROOT filled in, its own stdcell include dropped
    (signoff_deck adds the kit's), its own values of the header's parameters dropped (signoff
    sets vdd and the row's point there, as it does for a deck bench), each (old, new) of
    replace applied once."""
    names = header_params() if params is None else set(params)
    body = []
    for text in source.read_text().splitlines():
        if re.match(r"\s*\.include\s+sg13g2_stdcell\.spice", text, re.IGNORECASE):
            continue
        text = drop_params(text.replace("$ROOT", str(ROOT)), names)
        if text is not None:
            body.append(text)
    text = "\n".join(body) + "\n"
    for old, new in replace:
        if text.count(old) != 1:
            raise BenchError(f"{source.name}: '{old}' is not in the deck once")
        text = text.replace(old, new)
    return text


class NoOperatingPoint(BenchError):
    """ngspice found no operating point before the transient's first step."""


def run_converter(deck, name):
    """Run a whole-converter deck in its folder (run_ngspice, gmin stepping's warnings allowed).
    Returns the time of a 'timestep too small' stop, or None for a run to its end; no operating
    point is a NoOperatingPoint, any other failure a BenchError."""
    try:
        text = run_ngspice(deck, name, stepping=True)
    except BenchError:
        text = deck.with_suffix(".log").read_text(errors="replace")
        if "Timestep too small" not in text:
            raise
    stop = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", text)
    if "Timestep too small" in text and not stop:
        if "Transient op failed" in text and "initial timepoint" in text:
            raise NoOperatingPoint(f"ngspice {name}: no operating point ('Transient op "
                                   f"failed'); see {deck.with_suffix('.log')}")
        raise BenchError(f"ngspice {name}: a 'timestep too small' stop without its time; "
                         f"see {deck.with_suffix('.log')}")
    return float(stop.group(1)) if stop else None


KLU = (" klu ", " ")  # the options' KLU, replaced by ngspice's default solver, Sparse 1.3

# A whole-converter deck's trapezoidal integration (damped by xmu 0.4) replaced by the Gear
# integration of the earlier CI runs
GEAR = [("method=trap xmu=0.4", "method=gear")]
GEAR_LABEL = "Gear integration"


def run_with_fallback(source, name, fallbacks, figures, replace=()):
    """Run a whole-converter deck; each time ngspice stops it with 'timestep too small', run it
    again with the next (replacements, label) of fallbacks added to those before, and say so.
    Where KLU finds no operating point (gmin and source stepping fail with it at some points,
    doc/failures.md, section 10), the same deck runs with Sparse 1.3, once, and a note says so.
    Any other failure, a stop after the last fallback or a second missing operating point is
    an error. Each (old, new) of replace applies to every run."""
    here = folder()
    replace, attempt, stops, resolved = list(replace), 0, 0, False
    while True:
        deck = signoff_deck(here / f"{name}_tran{attempt or ''}.sp",
                            case_safe_images(transistor_deck(source, tuple(replace)), here),
                            cells=True)
        attempt += 1
        try:
            stop = run_converter(deck, name)
        except NoOperatingPoint as error:
            if resolved or KLU[0] not in deck.read_text():
                raise measure.MeasureError(f"the transistor run failed: {error}") from error
            resolved = True
            replace.append(KLU)
            print("note: with KLU ngspice found no operating point; the run is repeated with "
                  "its default solver, Sparse 1.3")
            continue
        except BenchError as error:
            raise measure.MeasureError(f"the transistor run failed: {error}") from error
        if stop is None:
            return figures()
        if stops == len(fallbacks):
            raise measure.MeasureError(f"the last rerun stopped too, at {stop * 1e6:.3f} us "
                                       f"('timestep too small'); see {deck.with_suffix('.log')}")
        changes, label = fallbacks[stops]
        stops += 1
        replace.extend(changes)
        print(f"note: the run stopped at {stop * 1e6:.3f} us ('timestep too small'); it is "
              f"repeated with {label}")


def run_deck(name, replace=None, cells=False, tag=""):
    """Run benches/model/NAME.sp at the corner; returns its 'name = number' lines."""
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in (replace or {}).items():
        text = text.replace(f"@{key}@", value)
    deck = signoff_deck(folder() / f"model_{name}{tag}.sp", text, cells)
    text = run_ngspice(deck, name)
    figures = {}
    for match in re.finditer(rf"(?m)^(\w+) = (\S+)\s*$", text):
        if not re.fullmatch(NUMBER, match.group(2)):
            raise BenchError(f"ngspice {name}: {match.group(1)} = {match.group(2)} is no number")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise BenchError(f"ngspice {name}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures


def need(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"bench {bench} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# ---- Parameter benches ---------------------------------------------------------------------

def passives():
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    replace = {
        "C1": capacitor_lines(netlist, "power_core", "c1t", "n1", "c1", to="c1b"),
        "C2": capacitor_lines(netlist, "power_core", "c2t", "n2", "c2", to="c2b"),
        "C1P": capacitor_lines(netlist, "power_core", "c1b", "n3", "c1p", besides="c1t"),
        "C2P": capacitor_lines(netlist, "power_core", "c2b", "n4", "c2p", besides="c2t"),
        "CF": instance_line(netlist, "error_amp", "XCF", ["n6", "0"]),
        "CP": instance_line(netlist, "error_amp", "XCP", ["n7", "0"]),
        "RF": instance_line(netlist, "error_amp", "XRF", ["n8", "0", "0"]),
    }
    names = ["c1", "c2", "c1_plate", "c2_plate", "cout", "c_f", "c_p", "c_ff", "r_f", "r_top",
             "r_bottom"]
    return dict(zip(names, need(run_deck("passives", replace), names, "passives")))


def core_resistances(c1, c2, step=0.0):
    """Switch resistances, PH1's effective conduction time and its delay, from the core bench.

    PH1: the resistance is the fully-on one (VIN - Vc over the charging current, where that
    current is within 10% of its peak), since a longer pulse adds charge at that rate. The
    effective conduction time is the length of a rectangular pulse through that resistance that
    moves the same charge into the capacitor from the same start, centred on the current's
    centroid; its start after the phase input's rise is the drivers' delay.
    PH2: the mean resistance over the window where Vc2 falls (the transfer ends well inside PH2,
    so only its mean matters); C2's charge there is the chain's alone, since C2B's plate is
    charged through C1.
    """
    name = "core.txt" if step == 0 else "core_step.txt"
    supply = "{vdd}" if step == 0 else f"{{vdd + {step}}}"
    need(run_deck("core", {"SUPPLY": supply, "OUT": name}, tag="" if step == 0 else "_step"),
         ["core_done"], "core")
    path = folder() / name
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 7 or data.shape[0] < 100:
        raise BenchError(f"{path}: not the seven columns of the core bench")
    t, vin, vout, c1t, c1b, c2t, c2b = data.T
    vc1, vc2 = c1t - c1b, c2t - c2b
    r_ph1, r_ph2, width, delay = [], [], [], []
    for start in (200e-9, 250e-9):
        for vc, cap in ((vc1, c1), (vc2, c2)):
            # PH1's charging lies between its phase input's rise (20.5 ns into the cycle) and
            # PH2's switches turning on; a window to 35 ns also took in a 0.3 ns step of Vc2 at
            # PH2's turn-on, faster than the charging, at the bench supply of every corner but
            # fast (doc/failures.md). On the drawn core PH1's charging ends 27.8-29.3 ns into
            # the cycle (29.3 at slow_hot) and PH2's turn-on moves Vc1 and Vc2 from 31.3 ns on.
            begin, end = conduction(t, vc, start + 15e-9, start + PH1_WINDOW_END, 1)
            inside = np.flatnonzero((t >= begin) & (t <= end))
            current = cap * np.gradient(vc, t)[inside]
            full = current > 0.9 * current.max()
            resistance = float(np.mean((vin - vc)[inside][full]) / np.mean(current[full]))
            charge = cap * (np.interp(end, t, vc) - np.interp(begin, t, vc))
            headroom = cap * (np.interp(begin, t, vin) - np.interp(begin, t, vc))
            if not 0 < charge < headroom:
                raise BenchError(f"core bench: PH1 charge {charge} outside 0..{headroom}")
            duration = -resistance * cap * math.log(1 - charge / headroom)
            centroid = float(np.sum(t[inside] * current) / np.sum(current))
            r_ph1.append(resistance)
            width.append(duration)
            delay.append(centroid - duration / 2 - start - CORE_PH1_RISE)
        begin, end = conduction(t, vc2, start + 25e-9, start + 70e-9, -1)
        charge = c2 * (np.interp(begin, t, vc2) - np.interp(end, t, vc2))
        loop = vin + vc1 + vc2 - vout
        r_ph2.append(measure.mean_between(t, loop, begin, end) * (end - begin) / charge)
    values = r_ph1 + r_ph2 + width
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"core bench: resistances and widths {values} are not all positive")
    return (float(np.mean(r_ph1)), float(np.mean(r_ph2)), float(np.mean(width)) - CORE_PH1,
            float(np.mean(delay)))


def conduction(t, v, t_start, t_end, sign):
    """The span around the fastest move of v (rising for sign 1) where it moves at over 10%."""
    inside = np.flatnonzero((t >= t_start) & (t <= t_end))
    if inside.size < 10 or t_end > t[-1]:
        raise BenchError(f"core bench: too few samples in {t_start}..{t_end}")
    rate = sign * np.gradient(v[inside], t[inside])
    peak = int(np.argmax(rate))
    if rate[peak] <= 0:
        raise BenchError(f"core bench: no conduction in {t_start}..{t_end}")
    moving = rate > 0.1 * rate[peak]
    first, last = peak, peak
    while first > 0 and moving[first - 1]:
        first -= 1
    while last < moving.size - 1 and moving[last + 1]:
        last += 1
    if first == 0 or last == moving.size - 1:
        raise BenchError(f"core bench: conduction runs past {t_start}..{t_end}")
    return float(t[inside[first]]), float(t[inside[last]])


def ramp_step():
    """How the ramp's slope and base follow a VIN step: the slope's change per volt and lag, and
    the base's settled change per volt, its change per volt of VIN above a lagged VIN, and that
    lag (base_response).

    The slope is affine in VIN between the levels before and after the step (it need not pass
    through zero). The lag is the area between the normalised steps of VIN and of the slope, the
    time constant of a first-order lag with the same area.
    """
    path = folder() / "ramp_step.txt"
    try:
        t, vin, ramp = np.loadtxt(path, skiprows=1).T
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    rises = np.arange(RAMP_FIRST_RISE, t[-1] - PERIOD, PERIOD)
    slope = (np.interp(rises + 20e-9, t, ramp) - np.interp(rises + 5e-9, t, ramp)) / 15e-9
    supply = np.interp(rises + 12.5e-9, t, vin)
    before = (rises > 250e-9) & (rises < RAMP_STEP)
    after = rises > t[-1] - 400e-9
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
        raise BenchError("ramp bench: too few cycles around the VIN step")
    rise = supply[after].mean() - supply[before].mean()
    if not rise > 0.1:
        raise BenchError("ramp bench: VIN did not step")
    gain = (slope[after].mean() - slope[before].mean()) / rise
    if not gain > 0:
        raise BenchError(f"ramp bench: the slope does not rise with VIN ({gain})")
    moved = rises >= RAMP_STEP
    step_vin = (supply[moved] - supply[before].mean()) / rise
    step_slope = (slope[moved] - slope[before].mean()) / (gain * rise)
    tau = float(np.sum(step_vin - step_slope) * PERIOD)
    if not math.isfinite(tau) or tau < -PERIOD:
        raise BenchError(f"ramp bench: the slope leads VIN ({tau} s)")
    return (gain, max(tau, 0.0)) + base_response(t, vin, ramp)


# The bias's lag is sought between these
BIAS_TAUS = np.geomspace(10e-9, 2e-6, 241)
LAG_GRID = 1e-9  # short against every lag sought
NO_EXCURSION = 0.2e-3  # V rms: a base this close to its settled line has no lag to fit


def lagged(v, step, tau):
    """Samples v, a step apart, through a first-order lag of time constant tau, updated as the
    model does it: each step by 1 - exp(-step / tau) of the difference."""
    keep = 1.0 - math.exp(-step / tau)
    out = np.empty_like(v)
    out[0] = v[0]
    for index in range(1, v.size):
        out[index] = out[index - 1] + (v[index] - out[index - 1]) * keep
    return out


def base_response(t, vin, ramp):
    """The ramp's base against a VIN step: base = base0 + a (VIN - VIN0) + b (VIN - lag(VIN)).

    The base is RAMP 0.5 ns before each CLK rise, where the reset has held it through CLK low.
    a is its settled change per volt; b, with the lag's time constant, its excursion while the
    bias's PMOS gate trails VIN (the sawtooth's base current is a mirror of the bias's, from VIN).
    a and b are least squares over the cycles from 250 ns on for each time constant of BIAS_TAUS;
    the time constant kept is the one with the least residual, and one at either end of that
    range fails: the fit found no lag inside it. A base within NO_EXCURSION (rms) of a alone
    has no excursion to fit: b is 0 then.
    """
    rises = np.arange(RAMP_FIRST_RISE, t[-1] - PERIOD, PERIOD)
    rises = rises[rises > 250e-9]
    base = np.interp(rises - 0.5e-9, t, ramp)
    supply = np.interp(rises - 0.5e-9, t, vin)
    settled = rises < RAMP_STEP
    if np.count_nonzero(settled) < 3 or np.count_nonzero(~settled) < 6:
        raise BenchError("ramp bench: too few cycles for the base's response")
    base0, vin0 = base[settled].mean(), supply[settled].mean()
    (alone,), *_ = np.linalg.lstsq((supply - vin0)[:, None], base - base0, rcond=None)
    if np.sqrt(np.mean((alone * (supply - vin0) - (base - base0)) ** 2)) < NO_EXCURSION:
        return float(alone), 0.0, float(BIAS_TAUS[0])
    grid_t = np.arange(t[0], t[-1], LAG_GRID)
    grid_v = np.interp(grid_t, t, vin)
    best = None
    for index, tau in enumerate(BIAS_TAUS):
        excess = supply - np.interp(rises - 0.5e-9, grid_t, lagged(grid_v, LAG_GRID, tau))
        design = np.stack([supply - vin0, excess], axis=1)
        (per_v, dyn_per_v), *_ = np.linalg.lstsq(design, base - base0, rcond=None)
        residual = float(np.sum((design @ (per_v, dyn_per_v) - (base - base0)) ** 2))
        if best is None or residual < best[0]:
            best = (residual, index, float(per_v), float(dyn_per_v))
    residual, index, per_v, dyn_per_v = best
    if index in (0, BIAS_TAUS.size - 1):
        raise BenchError(f"ramp bench: the base's lag lies outside {BIAS_TAUS[0]:.3g}-"
                         f"{BIAS_TAUS[-1]:.3g} s")
    if not (math.isfinite(per_v) and math.isfinite(dyn_per_v)):
        raise BenchError("ramp bench: the base's response is not finite")
    return per_v, dyn_per_v, float(BIAS_TAUS[index])


def parameters():
    """Every parameter of the model from the block benches at this corner, one after another."""
    values = passives()
    values["bench_vdd_v"] = float(environment("SIGNOFF_VDD"))
    ramp = run_deck("ramp")
    values.update(zip(["ramp_base_v", "ramp_slope_per_v", "ramp_a_share"],
                      need(ramp, ["ramp_base_v", "ramp_slope_per_v", "ramp_a_share",
                                  "ramp_step_done"], "ramp")))
    (values["ramp_gain_per_v"], values["ramp_tau_s"], values["ramp_base_per_v"],
     values["ramp_base_dyn_per_v"], values["bias_tau_s"]) = ramp_step()
    values["t_cmp_s"] = need(run_deck("cmp", cells=True), ["t_cmp_s"], "cmp")[0]
    ota = run_deck("ota", cells=True)
    values["a0_db"], values["gbw_hz"], ota_margin = need(ota, ["a0_db", "gbw_hz", "pm_deg"], "ota")
    values["p2_hz"] = values["gbw_hz"] / math.tan(math.radians(90 - ota_margin))
    (values["r_ph1"], values["r_ph2"], values["t_ph1_extra_s"],
     values["t_drive_s"]) = core_resistances(values["c1"], values["c2"])
    values["t_drive_s"] += DEAD_TIME_GATES
    high = core_resistances(values["c1"], values["c2"], LINE_STEP)
    values["r_ph1_per_v"] = (high[0] - values["r_ph1"]) / LINE_STEP
    values["r_ph2_per_v"] = (high[1] - values["r_ph2"]) / LINE_STEP
    values["t_ph1_extra_per_v"] = (high[2] - values["t_ph1_extra_s"]) / LINE_STEP
    for name, value in values.items():
        if not math.isfinite(value) or (value <= 0 and name not in (
                "t_ph1_extra_s", "t_ph1_extra_per_v", "ramp_tau_s", "r_ph1_per_v",
                "r_ph2_per_v", "ramp_base_per_v", "ramp_base_dyn_per_v")):
            raise BenchError(f"parameter {name} = {value} is not positive")
    return values


# ---- The model in Icarus -----------------------------------------------------------------------

COMPILE = {  # testbench parameter: bench figure
    "R_PH1": "r_ph1", "R_PH2": "r_ph2", "R_PH1_PER_V": "r_ph1_per_v",
    "R_PH2_PER_V": "r_ph2_per_v", "C1": "c1", "C2": "c2", "C1_PLATE": "c1_plate",
    "C2_PLATE": "c2_plate", "COUT": "cout", "RAMP_BASE_V": "ramp_base_v",
    "RAMP_SLOPE_PER_V": "ramp_slope_per_v", "RAMP_A_SHARE": "ramp_a_share",
    "RAMP_TAU_S": "ramp_tau_s", "RAMP_GAIN_PER_V": "ramp_gain_per_v",
    "RAMP_BASE_PER_V": "ramp_base_per_v", "RAMP_BASE_DYN_PER_V": "ramp_base_dyn_per_v",
    "BIAS_TAU_S": "bias_tau_s",
    "VDD_BENCH": "bench_vdd_v", "T_CMP_S": "t_cmp_s", "T_PH1_EXTRA_S": "t_ph1_extra_s",
    "T_PH1_EXTRA_PER_V": "t_ph1_extra_per_v",
    "A0_DB": "a0_db", "GBW_HZ": "gbw_hz", "P2_HZ": "p2_hz", "T_DRIVE_S": "t_drive_s",
    "R_TOP": "r_top", "R_BOTTOM": "r_bottom", "C_FF": "c_ff", "R_F": "r_f", "C_F": "c_f",
    "C_P": "c_p",
}


def compile_model(values):
    run = folder()
    binary = run / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "orange_lift_tb"]
    command += [f"-Porange_lift_tb.{key}={values[name]:.9e}" for key, name in COMPILE.items()]
    result = subprocess.run(command + [str(path) for path in SOURCES], capture_output=True,
                            text=True, check=False)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(binary, name, **settings):
    """One model run; returns its record as a dict of arrays."""
    run = folder()
    record = run / f"model_{name}.txt"
    if record.exists():
        record.unlink()
    arguments = [f"+{key}={value:.9g}" for key, value in settings.items()]
    result = subprocess.run(["vvp", "-n", str(binary), f"+out={record}"] + arguments,
                            capture_output=True, text=True, check=False)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise BenchError(f"model run {name} failed: {result.stdout.strip()} {result.stderr}")
    try:
        with open(record) as handle:
            names = handle.readline().split()
        data = np.loadtxt(record, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"model run {name}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"model run {name}: record is garbled")
    return {key: data[:, index] for index, key in enumerate(names)}


def settled_state(record, t_start, t_end):
    t = record["time"]
    vout = measure.mean_between(t, record["vout"], t_start, t_end)
    q = np.interp([t_start, t_end], t, record["q_in"])
    vin = measure.mean_between(t, record["vin"], t_start, t_end)
    p_in = vin * (q[1] - q[0]) / (t_end - t_start)
    return vout, p_in


# ---- Figures -----------------------------------------------------------------------------------

def rejection(binary, vdd, iload):
    """Tone at the output over the tone on VIN, by sine fit over two periods after settling."""
    end = SETTLE + 2 / TONE_HZ
    record = run_model(binary, "rejection", vdd=vdd, iload=iload, tone_hz=TONE_HZ,
                       tone_v=TONE_V, stop_us=end * 1e6 + 0.01, every_ns=2)
    t = record["time"]
    vin = measure.sine_fit(t, record["vin"], [TONE_HZ], SETTLE, end)[0]
    vout = measure.sine_fit(t, record["vout"], [TONE_HZ], SETTLE, end)[0]
    if vout[0] <= 0:
        raise BenchError("no tone at the output")
    return 20 * math.log10(vin[0] / vout[0]), record


def loop_margin(binary, vdd, iload):
    """Phase margin from tones injected at the divider's top: T = -VOUT / VOUT(divider).

    The break is there rather than at COMP or VFB because the type-II network closes the
    amplifier's own loop through COMP and the inverting input: a break at either would open that
    loop too. The divider's 1 Mohm top against the output capacitor keeps voltage injection
    accurate. The PWM loop's gain scatters from run to run near half the clock, so the margin
    comes from lines through all six tones rather than from the two beside the crossover.
    """
    end = SETTLE + LOOP_WINDOW
    middle = SETTLE + LOOP_WINDOW / 2
    frequencies, gains, halves = [], [], []
    for number, tones in enumerate(INJECT_SETS):
        settings = {f"inj{index + 1}_hz": frequency for index, frequency in enumerate(tones)}
        record = run_model(binary, f"loop_{vdd:.2f}_{iload * 1e3:.1f}_{number}", vdd=vdd,
                           iload=iload, inj_v=INJECT_V, stop_us=end * 1e6 + 0.01, every_ns=2,
                           **settings)
        alternation(record, SETTLE, end, f"{vdd:.2f} V, {iload * 1e3:.1f} mA")
        frequencies += tones
        gains += return_ratio(record, tones, SETTLE, end)
        halves += [abs(first - second) / abs(whole) for first, second, whole in
                   zip(return_ratio(record, tones, SETTLE, middle),
                       return_ratio(record, tones, middle, end),
                       return_ratio(record, tones, SETTLE, end))]
    crossover, margin = measure.phase_margin_fit(frequencies, gains)
    order = np.argsort(frequencies)
    below = np.searchsorted(np.asarray(frequencies)[order], crossover)
    for index in order[max(below - 1, 0):below + 1]:
        if halves[index] > LOOP_AGREE:
            raise BenchError(f"{vdd:.2f} V, {iload * 1e3:.1f} mA: the loop gain at "
                             f"{frequencies[index] / 1e6:.2f} MHz moves by {halves[index]:.0%} "
                             "between the halves of the window: no steady loop to measure")
    return crossover, margin


def alternation(record, t_start, t_end, point):
    """Fail on a loop that alternates between cycles: half the clock has no phase margin."""
    edges = np.arange(t_start, t_end + PERIOD / 2, PERIOD)
    charge = np.diff(np.interp(edges, record["time"], record["q_in"]))
    even, odd = charge[0::2].mean(), charge[1::2].mean()
    if abs(even - odd) > ALTERNATION * charge.mean():
        raise Oscillation(f"{point}: the input charge alternates between {even * 1e12:.1f} and "
                         f"{odd * 1e12:.1f} pC a cycle: the loop oscillates at half the clock")


def return_ratio(record, tones, t_start, t_end):
    t = record["time"]
    back = measure.sine_fit(t, record["vout"], tones, t_start, t_end)
    forth = measure.sine_fit(t, record["vout_divider"], tones, t_start, t_end)
    return [-(a_back * np.exp(1j * p_back)) / (a_forth * np.exp(1j * p_forth))
            for (a_back, p_back), (a_forth, p_forth) in zip(back, forth)]


def line_deviation(binary, iload):
    """Peak cycle-mean deviation of VOUT for the line bench's step at this supply, on the model:
    up and back, or down and back where up would leave the supply range."""
    vdd = float(environment("SIGNOFF_VDD"))
    step = -LINE_STEP if vdd + LINE_STEP > LINE_TOP + 1e-4 else LINE_STEP
    record = run_model(binary, "line", vdd=vdd, iload=iload, step_v=step,
                       step_us=LINE_UP * 1e6, back_us=LINE_DOWN * 1e6,
                       edge_ns=LINE_EDGE * 1e9, stop_us=LINE_END * 1e6 + 0.01, every_ns=1)
    t, vout = record["time"], record["vout"]
    deviation = 0.0
    for start, end in ((LINE_UP, LINE_DOWN), (LINE_DOWN, LINE_END)):
        reference = measure.mean_between(t, vout, start - 1e-6, start)
        starts, means = measure.cycle_means(t, vout, PERIOD, start - 1e-6, end)
        deviation = max(deviation, measure.step_deviation(starts, means, PERIOD, start,
                                                          reference))
    return 1e3 * deviation


def model_line_dev_mv():
    """The model's line_dev_mv at the current corner: block benches, then the line step."""
    values = parameters()
    binary = compile_model(values)
    return line_deviation(binary, float(environment("SIGNOFF_ILOAD")))


# ---- Command -----------------------------------------------------------------------------------

def cpu_seconds():
    """User and system CPU of this process and of the children it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), \
        resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv):
    started = time.time()
    try:
        if argv[1:] == ["line"]:
            print(f"model_line_dev_mv = {model_line_dev_mv():.4g}")
            return 0
        if argv[1:]:
            raise BenchError(f"unknown arguments {argv[1:]}")
        vdd = float(environment("SIGNOFF_VDD"))
        iload = float(environment("SIGNOFF_ILOAD"))
        values = parameters()
        for name, value in values.items():
            print(f"{name} = {value:.6g}")
        binary = compile_model(values)

        rejection_db, record = rejection(binary, vdd, iload)
        vout, p_in = settled_state(record, SETTLE, SETTLE + 2 / TONE_HZ)
        print(f"vout_v = {vout:.5g}")
        print(f"eff_stage_pct = {100 * vout ** 2 / (2.5 / iload) / p_in:.4g}")
        print(f"rej_200k_db = {rejection_db:.4g}")

        # A point whose loop oscillates at half the clock is counted (loop_osc_points) and has
        # no margin, so loop_pm_deg is then not printed. A point whose loop gain scatters about
        # its line, so that no margin can be fitted, is counted as well (loop_unfit_points, a row
        # of its own), and loop_pm_deg is then the lowest margin of the points that were fitted.
        # Any other failure stops the bench, and so does a bench with no point fitted.
        margins, failures, oscillating, unfitted = [], [], [], []
        for supply in LOOP_VIN:
            for load in LOOP_LOAD:
                point = f"{supply:.2f} V, {load * 1e3:.1f} mA"
                try:
                    crossover, margin = loop_margin(binary, supply, load)
                except Oscillation as error:
                    print(f"note: {point}: no margin: {error}")
                    oscillating.append(point)
                    continue
                except measure.ScatterError as error:
                    print(f"note: {point}: no margin: {error}")
                    unfitted.append(point)
                    continue
                except (BenchError, measure.MeasureError) as error:
                    print(f"note: {point}: no margin: {error}")
                    failures.append(point)
                    continue
                print(f"note: {point}: crossover "
                      f"{crossover / 1e6:.3f} MHz, phase margin {margin:.2f} deg")
                margins.append(margin)
        if failures:
            raise BenchError(f"no phase margin at {', '.join(failures)}")
        if not margins and not oscillating:
            raise BenchError("no loop point gave a phase margin")
        print(f"loop_osc_points = {len(oscillating)}")
        print(f"loop_unfit_points = {len(unfitted)}")
        if unfitted:
            print(f"note: no margin could be fitted at {', '.join(unfitted)}; loop_pm_deg is the "
                  "lowest of the other points")
        if oscillating:
            print(f"note: loop_pm_deg is not printed: the loop oscillates at half the clock at "
                  f"{', '.join(oscillating)}")
        else:
            print(f"loop_pm_deg = {min(margins):.4g}")
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: {time.time() - started:.0f} s wall, {cpu_seconds():.0f} s of CPU in this "
          "command and the ngspice, iverilog and vvp runs it waited for")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv))
