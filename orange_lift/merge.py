# ------------------------------------------------------------------------------------------
# merge.py  joins the fingers and MIM units of an extracted netlist
# ------------------------------------------------------------------------------------------
"""Merge Magic's flat netlist of a drawn cell into one device per parallel group.

Magic writes one MOS a finger and one cap_cmim a unit. Fingers with the same gate, body, model
and L whose drain and source join the same two nets (in either order) become one device: w, ng
and the junction areas and perimeters add, with a finger's ad and pd taken as the merged as and
ps where its drain and source are the other way round. Units of one capacitor (same nets, w and
l) become one instance with m. Every parasitic capacitor is kept as it is.

    python3 -m orange_lift.merge build/extracted/power_core.spice build/merged/power_core.spice
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
CAP_MODELS = ("cap_cmim",)
MOS_KEYS = ("w", "l", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(ValueError):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parameters(words, where):
    values = {}
    for word in words:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise MergeError(f"{where}: '{word}' is not key=value")
        values[key.lower()] = value
    return values


def read(text, source="netlist"):
    """(header, mos groups, capacitor groups, parasitics, footer) of one flat .subckt."""
    header, footer = None, None
    mos, caps, parasitics = {}, {}, []
    for number_, raw in enumerate(text.splitlines(), 1):
        where = f"{source}:{number_}"
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if footer is not None:
            raise MergeError(f"{where}: text after .ends")
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if header is not None:
                raise MergeError(f"{where}: a second .subckt")
            header = line
        elif head == ".ends":
            if header is None:
                raise MergeError(f"{where}: .ends without .subckt")
            footer = line
        elif header is None:
            raise MergeError(f"{where}: device outside .subckt")
        elif head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            values = parameters(words[1 + len(plain):], where)
            if any("=" not in word for word in words[1 + len(plain):]):
                raise MergeError(f"{where}: nets after parameters")
            model = plain[-1].lower() if plain else ""
            nets = [net.lower() for net in plain[:-1]]
            if model in MOS_MODELS:
                _add_mos(mos, nets, model, values, where)
            elif model in CAP_MODELS:
                _add_cap(caps, nets, model, values, where)
            else:
                raise MergeError(f"{where}: unknown device '{model}'")
        elif head.startswith("c"):
            if len(words) != 4:
                raise MergeError(f"{where}: a capacitor needs two nets and a value")
            number(words[3], where)
            parasitics.append(words[1:4])
        else:
            raise MergeError(f"{where}: cannot read '{line}'")
    if header is None or footer is None:
        raise MergeError(f"{source}: no complete .subckt")
    return header, mos, caps, parasitics, footer


def _add_mos(groups, nets, model, values, where):
    if len(nets) != 4:
        raise MergeError(f"{where}: {model} needs four nets")
    missing = [key for key in MOS_KEYS if key not in values]
    if missing:
        raise MergeError(f"{where}: {model} lacks {', '.join(missing)}")
    drain, gate, source, body = nets
    size = {key: number(values[key], where) for key in MOS_KEYS}
    fingers = int(number(values.get("ng", "1"), where))
    if fingers < 1 or size["w"] <= 0 or size["l"] <= 0:
        raise MergeError(f"{where}: {model} of no size")
    extra = {key: value for key, value in values.items() if key not in MOS_KEYS + ("ng",)}
    length = f"{size['l']:.4e}"
    swapped = (source, gate, drain, body, model, length) in groups
    key = (source, gate, drain, body, model, length) if swapped else (drain, gate, source, body, model, length)
    group = groups.setdefault(key, {"w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                                    "l": size["l"], "extra": extra})
    if group["extra"] != extra:
        raise MergeError(f"{where}: {model} differs from its parallel fingers in {sorted(extra)}")
    group["w"] += size["w"]
    group["ng"] += fingers
    near, far = ("as", "ad") if swapped else ("ad", "as")
    group[near] += size["ad"]
    group[far] += size["as"]
    near, far = ("ps", "pd") if swapped else ("pd", "ps")
    group[near] += size["pd"]
    group[far] += size["ps"]


def _add_cap(groups, nets, model, values, where):
    if len(nets) != 2:
        raise MergeError(f"{where}: {model} needs two nets")
    if "w" not in values or "l" not in values:
        raise MergeError(f"{where}: {model} lacks w or l")
    w, l = number(values["w"], where), number(values["l"], where)
    count = int(number(values.get("m", "1"), where))
    key = (nets[0], nets[1], model, f"{w:.4e}", f"{l:.4e}")
    group = groups.setdefault(key, {"w": w, "l": l, "m": 0})
    group["m"] += count


def _si(value, unit):
    scale = {"u": 1e-6, "p": 1e-12}[unit]
    return f"{value / scale:.6g}{unit}"


def write(header, mos, caps, parasitics, footer, source):
    lines = [f"* generated by orange_lift/merge.py from {source}: parallel fingers and MIM units merged",
             header]
    for index, ((drain, gate, src, body, model, _), group) in enumerate(sorted(mos.items())):
        extra = "".join(f" {key}={value}" for key, value in sorted(group["extra"].items()))
        lines.append(f"XM{index} {drain} {gate} {src} {body} {model} w={_si(group['w'], 'u')} "
                     f"l={_si(group['l'], 'u')} ng={group['ng']} ad={_si(group['ad'], 'p')} "
                     f"as={_si(group['as'], 'p')} pd={_si(group['pd'], 'u')} ps={_si(group['ps'], 'u')}{extra}")
    for index, ((top, bottom, model, _, _), group) in enumerate(sorted(caps.items())):
        lines.append(f"XC{index} {top} {bottom} {model} w={_si(group['w'], 'u')} l={_si(group['l'], 'u')} "
                     f"m={group['m']}")
    for index, (first, second, value) in enumerate(parasitics):
        lines.append(f"CP{index} {first} {second} {value}")
    lines.append(footer)
    return "\n".join(lines) + "\n"


def merge(text, source="netlist"):
    """The merged netlist's text, and (MOS before, after, capacitors before, after)."""
    header, mos, caps, parasitics, footer = read(text, source)
    before_mos = sum(1 for raw in text.splitlines() if raw.split()[:1] and raw.split()[0][0] in "xX"
                     and any(model in raw.lower() for model in MOS_MODELS))
    before_caps = sum(group["m"] for group in caps.values())
    counts = (before_mos, len(mos), before_caps, len(caps))
    return write(header, mos, caps, parasitics, footer, source), counts


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m orange_lift.merge EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        print(f"merge: {source}: no such netlist", file=sys.stderr)
        return 1
    try:
        text, counts = merge(source.read_text(), str(source))
    except MergeError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{target}: {counts[0]} MOS into {counts[1]}, {counts[2]} cap_cmim units into {counts[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
