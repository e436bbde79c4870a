"""power_core.py  the drawn power core of orange-lift (gdstk), written to build/gds/power_core.gds.

Two rows of transistors face one routing channel: the NMOS row below it, the PMOS row mirrored
above it, an inverter's two halves in one column, each switch between its final drivers with its
segment B split around segment A (B1 A B2, a common centroid). The PMOS row is cut into wells by
body net: lv on VIN, hv on VIN, VBOOT and VOUT (zones), with the NMOS of each zone below it. Every
net has one Metal3 track in the channel (nets that do not overlap share a track); each terminal
climbs to its track on its own column, Metal2 from below and Metal4 from above, so the columns of
the two rows never meet. C1 and C2 sit above as 5 x 5 arrays of 73 um cap_cmim units on one Metal5
bottom plate (C1B, C2B) and one TopMetal1 top plate (C1T, C2T), joined to their tracks by Metal4
straps that come down beside the rows.

Devices are the kit's PCells (nmos, nmosHV, pmos, pmosHV, ptap1, ntap1, cmim), made one at a time
by KLayout in a helper run of this file under $PYTHON_EXE (--pcells), then placed here with gdstk.

    $PYTHON_EXE layout/power_core.py --pcells build/gds/pcells.gds   (KLayout, the kit's PCells)
    python3 layout/power_core.py                                      (gdstk, build/gds/power_core.gds)
    python3 layout/power_core.py --png doc/plots/power_core_layout.png   (a picture of the GDS)
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice/power_core.spice"
OUT = ROOT / "build/gds/power_core.gds"
PCELLS = ROOT / "build/gds/pcells.gds"

# GDS layers of SG13G2 (layer, datatype)
ACTIV, GATPOLY, CONT, NWELL, PSD, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (44, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
M3TXT = (30, 25)

PCELL_OF = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV", "sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmosHV"}
POWER = ("VIN", "GND", "VOUT", "VBOOT", "C1T", "C1B", "C2T", "C2B")  # wide tracks
PORTS = ("VIN", "VOUT", "GND", "PH1", "PH2", "HOLD", "VBOOT", "SEGB")

CAP_UNIT = 73.0     # um: 25 units of 73 x 73 um = 365 x 365 um, 200 pF (the schematic's m=25), under the PCell's 8 pF
CAP_GAP = 3.0       # MIM to MIM (Mim.b 0.6), room for the Metal5 plate between units
TAP_W = 1.0         # tap strips 1 um high (NBL.a for ntap1)
X_ROWS = 100.0      # the rows start right of C1's straps


# ---------------------------------------------------------------------------------------------- schematic
def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    return float(match[1]) * scale.get(match[2], 1.0)


def read_schematic():
    """The MOS devices and capacitors of .subckt power_core: (name, nets, model, {key: value in SI})."""
    lines = [re.sub(r"\s\$.*$", "", line).strip() for line in SCHEMATIC.read_text().splitlines()]
    params, devices = {}, []
    for line in lines:
        if line.startswith(".param"):
            params.update({k.lower(): number(v) for k, v in re.findall(r"(\w+)=(\S+)", line)})
    for line in lines:
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        plain = [w for w in words[1:] if "=" not in w]
        values = {}
        for key, value in re.findall(r"(\w+)=(\S+)", line):
            value = value.strip("{}")
            values[key.lower()] = params[value.lower()] if value.lower() in params else number(value)
        devices.append((words[0], plain[:-1], plain[-1], values))
    return devices


def mos_parts(devices):
    """Each MOS as one or more drawn parts (name, d, g, s, b, model, finger width um, l um, fingers).
    Segment B of every switch is split in two halves that sit on both sides of segment A, so that the
    pair shares its centroid: [B1][A][B2] (one finger off centre where B has an odd count)."""
    parts = []
    for name, nets, model, v in devices:
        if model not in PCELL_OF:
            continue
        d, g, s, b = nets
        ng = int(v.get("ng", 1))
        wf = round(v["w"] * 1e6 / ng, 3)
        one = (name, d, g, s, b, model, wf, round(v["l"] * 1e6, 3))
        if re.fullmatch(r"XS\d[a-d]b", name) and ng > 1:
            parts += [(*one[:1], *one[1:], ng // 2, "B1"), (*one[:1], *one[1:], ng - ng // 2, "B2")]
        else:
            parts.append((*one, ng, ""))
    return parts


def slots(parts):
    """Columns of the two rows: (zone, NMOS part or None, PMOS part or None), in schematic order.
    An NMOS sits under the PMOS that drives the same net, so an inverter's wires stay short; a
    switch's segments come as B1 A B2. Zones follow the PMOS wells: lv on VIN, hv on VIN, VBOOT, VOUT."""
    def zone_of_pmos(p):
        return ("lv" if "lv" in p[5] else "hv_" + p[4].lower())
    pmos = [p for p in parts if "pmos" in p[5]]
    nmos = [p for p in parts if "nmos" in p[5]]
    taken, out = set(), []

    def partner(part, others):
        lv = "lv" in part[5]
        for o in others:
            if id(o) not in taken and o[1] == part[1] and ("lv" in o[5]) == lv and not re.match(r"XS\d", o[0]):
                return o
        return None

    def zone_of_nmos(n):
        if "lv" in n[5]:
            return "lv"
        for net in (n[2], n[1], n[3]):
            for p in pmos:
                if p[1] == net and "hv" in p[5]:
                    return zone_of_pmos(p)
        return "hv_vboot"

    def add(part):
        if id(part) in taken:
            return
        taken.add(id(part))
        if "pmos" in part[5]:
            other = partner(part, nmos) if not re.match(r"XS\d", part[0]) else None
            if other:
                taken.add(id(other))
            out.append((zone_of_pmos(part), other, part))
        else:
            other = partner(part, pmos) if not re.match(r"XS\d", part[0]) else None
            if other:
                taken.add(id(other))
                out.append((zone_of_pmos(other), part, other))
            else:
                out.append((zone_of_nmos(part), part, None))

    # each switch with its final drivers beside it: [driver A] B1 A B2 [driver B]; groups in the
    # NMOS row and in the PMOS row of a zone go side by side (zip), since the rows fill apart
    def drivers(gate):
        found = [p for p in parts if p[1] == gate and not re.match(r"XS\d", p[0])]
        inner = {p[3] for p in found if p[3] not in POWER}
        return found + [p for p in parts if p[1] in inner and p not in found]

    groups = {}
    for part in parts:
        match = re.fullmatch(r"(XS\d[a-d])a|XS0", part[0])
        if not match:
            continue
        stem = match[1] or "XS0"
        b = [p for p in parts if p[0] == stem + "b"]
        before, after = drivers(part[2]), (drivers(b[0][2]) if b else [])
        group = (before, [*b[:1], part, *b[1:]], after)
        zone = zone_of_pmos(part) if "pmos" in part[5] else zone_of_nmos(part)
        groups.setdefault(zone, {"nmos": [], "pmos": []})["pmos" if "pmos" in part[5] else "nmos"].append(group)
    in_groups = {id(p) for zone in groups.values() for side in zone.values() for g in side for part_list in g for p in part_list}
    for part in parts:
        if id(part) not in in_groups:
            add(part)
    for zone in ZONES:
        low, high = groups.get(zone, {}).get("nmos", []), groups.get(zone, {}).get("pmos", [])
        for i in range(max(len(low), len(high))):
            pair = [g for g in (low[i:i + 1] + high[i:i + 1])]
            for g in pair:
                for one in g[0]:
                    add(one)
            for g in pair:
                for one in g[1]:
                    add(one)
            for g in pair:
                for one in g[2]:
                    add(one)
    return out


# ---------------------------------------------------------------------------------------------- PCells
def pcell_key(model, wf, l, ng):
    return f"{PCELL_OF[model]}_w{wf:g}_l{l:g}_ng{ng}".replace(".", "p")


def make_pcells(path, wanted):
    """Run under $PYTHON_EXE (KLayout): one cell per wanted PCell, made one at a time."""
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
    layout = db.Layout()
    layout.dbu = 0.001
    for name, pcell, params in wanted:
        variant = layout.create_cell(pcell, "SG13_dev", params)
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        cell.flatten(True)
    for cell in list(layout.top_cells()):
        if not any(cell.name == w[0] for w in wanted):
            layout.delete_cell(cell.cell_index())
    layout.write(str(path))


def pcell_list(parts, taps):
    wanted = {}
    for p in parts:
        model, wf, l, ng = p[5], p[6], p[7], p[8]
        wanted[pcell_key(model, wf, l, ng)] = (PCELL_OF[model], {"model": model, "w": f"{wf * ng:.3f}u", "l": f"{l:.3f}u", "ng": ng})
    for kind, length in taps:
        wanted[f"{kind}_{length:g}".replace(".", "p")] = (kind, {"w": f"{length:.2f}u", "l": f"{TAP_W:.2f}u"})
    return [(name, pcell, params) for name, (pcell, params) in wanted.items()]


# ---------------------------------------------------------------------------------------------- drawing
def via_boxes(x0, y0, x1, y1, size, space, margin):
    """Square cuts in an array inside the box, each at least margin from its edge."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin + space) // pitch))
    ny = max(1, int((y1 - y0 - 2 * margin + space) // pitch))
    ox = math.floor((x0 + x1 - nx * pitch + space) / 2 / 0.005 + 1e-6) * 0.005   # on the 5 nm grid
    oy = math.floor((y0 + y1 - ny * pitch + space) / 2 / 0.005 + 1e-6) * 0.005
    return [(ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size) for i in range(nx) for j in range(ny)]


class Row:
    """One row of devices, drawn in its own y with the channel towards +y. The NMOS row is placed as
    drawn; the PMOS row is mirrored above the channel (y -> base - y), so both face the channel."""

    def __init__(self, mirrored):
        self.mirrored, self.shapes, self.refs, self.columns = mirrored, [], [], []

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def vias(self, layer, x0, y0, x1, y1, size=0.19, space=0.29, margin=0.05):
        for box in via_boxes(x0, y0, x1, y1, size, space, margin):
            self.box(layer, *box)

    def climb(self, net, x0, x1, y0, y1):
        """A terminal's Metal1 landing (x0..x1, y0..y1) and its column towards the channel: Metal2 in
        the NMOS row; in the PMOS row a stack to Metal4, whose columns cross the NMOS row's Metal2."""
        self.vias(V1, x0, y0, x1, y1)
        if self.mirrored:
            pad = max(y1, y0 + math.ceil(0.16 / (x1 - x0) / 0.005) * 0.005)   # M2.d, M3.d: 0.144 um2 at least
            self.box(M2, x0, y0, x1, pad)
            self.vias(V2, x0, y0, x1, y1)
            self.box(M3, x0, y0, x1, pad)
            self.vias(V3, x0, y0, x1, y1)
        self.columns.append((net, x0, x1, y0))

    def y(self, base, y):
        return base - y if self.mirrored else y

    def emit(self, gdstk, top, base):
        for layer, x0, y0, x1, y1 in self.shapes:
            ya, yb = sorted((self.y(base, y0), self.y(base, y1)))
            top.add(gdstk.rectangle((x0, ya), (x1, yb), layer=layer[0], datatype=layer[1]))
        for cell, x, y in self.refs:
            top.add(gdstk.Reference(cell, (x, self.y(base, y)), x_reflection=self.mirrored))


def shapes(cell, layer):
    boxes = {tuple(map(tuple, p.bounding_box())) for p in cell.polygons if (p.layer, p.datatype) == layer}
    return sorted(boxes, key=lambda b: b[0][0])   # some PCells draw a stripe twice


def device(row, cells, part, x):
    """Draw one MOS with its left edge at x: the source column left of it, its stripes joined by a
    Metal1 bar away from the channel (source) and one towards it (drain), the gate fingers joined by
    a poly bar contacted right of the last stripe. Returns the right edge."""
    name, d, g, s, b, model, wf, l, ng, half = part
    switch = bool(re.fullmatch(r"XS\d[a-d]|XS0", name[:4]) or name == "XS0")
    cw = 2.0 if switch else 0.3             # column width: switch current, or a signal
    hb = 1.0 if switch else 0.4             # Metal1 bar height
    cell = cells[pcell_key(model, wf, l, ng)]
    m1 = [bb for bb in shapes(cell, M1) if abs((bb[1][1] - bb[0][1]) - wf) < 0.01]
    poly = shapes(cell, GATPOLY)
    assert len(m1) == ng + 1, f"{name}: {len(m1)} stripes for {ng} fingers"
    s_col = (x, x + cw)
    ox = x + cw + 0.4 - m1[0][0][0]
    row.refs.append((cell, ox, 0.0))
    st = [(b0[0] + ox, b1[0] + ox) for b0, b1 in m1]
    src, drn = st[0::2], st[1::2]
    # source: stripes to a bar on the far side of the channel
    ys1, ys0 = -0.3, -0.3 - hb
    for x0, x1 in src:
        row.box(M1, x0, ys0, x1, 0.0)
    row.box(M1, s_col[0], ys0, src[-1][1], ys1)
    row.climb(s, s_col[0], s_col[1], ys0, ys1)
    # gate: a poly bar over the finger ends, contacted right of the last stripe
    xr = st[-1][1]
    yp0, yp1 = wf + 0.18, wf + 0.68
    xg0, xg1 = xr + 0.2, xr + 0.7
    gx, gy = (xg0 + xg1) / 2, (yp0 + yp1) / 2
    row.box(GATPOLY, poly[0][0][0] + ox, yp0, xg1, yp1)
    row.box(CONT, gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
    row.box(M1, xg0, yp0, xg1, yp1)
    row.climb(g, gx - 0.15, gx + 0.15, yp0, yp1)
    # drain: stripes to a bar beyond the gate bar, on the channel's side
    yd0, yd1 = wf + 0.98, wf + 0.98 + hb
    for x0, x1 in drn:
        row.box(M1, x0, wf, x1, yd0)
    dr = drn[-1][1]
    d_col = (min(dr - cw, drn[0][0]), dr) if not switch else (max(dr - cw, s_col[1] + 0.4), dr)
    row.box(M1, min(drn[0][0], d_col[0]), yd0, dr, yd1)
    row.climb(d, d_col[0], d_col[1], yd0, yd1)
    return xg1 + (0.8 if switch else 0.6)


ZONES = ("lv", "hv_vin", "hv_vboot", "hv_vout")
BODY = {"lv": "VIN", "hv_vin": "VIN", "hv_vboot": "VBOOT", "hv_vout": "VOUT"}


def build():
    import gdstk

    parts = mos_parts(read_schematic())
    placed = slots(parts)
    cells = {c.name: c for c in gdstk.read_gds(str(PCELLS)).cells}
    lib = gdstk.Library("orange_lift", unit=1e-6, precision=1e-9)
    top = lib.new_cell("power_core")
    low, high = Row(False), Row(True)
    y_tap = -2.0 - TAP_W
    x = X_ROWS
    zones = []   # (zone, x0, x1, widest NMOS finger, widest PMOS finger)
    for zone in ZONES:
        start = x
        # body columns: GND from the substrate tap below, the well's net from its tap above
        low.columns.append(("GND", x, x + 1.0, y_tap + 0.2))
        low.vias(V1, x, y_tap + 0.2, x + 1.0, y_tap + TAP_W - 0.2)
        high.climb(BODY[zone], x, x + 1.0, y_tap + 0.2, y_tap + TAP_W - 0.2)
        x += 1.8
        members = [one for one in placed if one[0] == zone]
        xl = xh = x     # the rows fill apart; a pair starts both at the same x
        for _, n, p in members:
            if n and p:
                xl = xh = max(xl, xh)
            if n:
                xl = device(low, cells, n, xl)
            if p:
                xh = device(high, cells, p, xh)
        x = max(xl, xh)
        wn = max([n[6] for _, n, _ in members if n] or [0.0])
        wp = max([p[6] for _, _, p in members if p] or [0.0])
        zones.append((zone, start, x, wn, wp))
        x += 6.0    # well to well, thick oxide to thin
    row_end = x
    for zone, x0, x1, wn, wp in zones:
        for row, kind in ((low, "ptap1"), (high, "ntap1")):
            name = f"{kind}_{x1 - x0 + 0.6:g}".replace(".", "p")
            if name in cells:
                row.refs.append((cells[name], x0 - 0.6, y_tap))   # past the body column's vias
        high.box(NWELL, x0 - 1.5, y_tap - 1.0, x1 + 1.5, wp + 1.0)   # NW.e1: 0.62 around a tie in thick oxide
    hv = [z for z in zones if z[0] != "lv"]
    for row, w in ((low, 3), (high, 4)):
        row.box(TGO, hv[0][1] - 1.5, y_tap - 1.5, hv[-1][2] + 1.5, max(z[w] for z in hv) + 1.5)
    taps = [(kind, x1 - x0 + 0.6) for _, x0, x1, _, _ in zones for kind in ("ptap1", "ntap1")]
    return dict(gdstk=gdstk, lib=lib, top=top, low=low, high=high, cells=cells, row_end=row_end, taps=taps)


def finish(state):
    """The channel, the capacitor arrays, the labels, and the file."""
    gdstk, lib, top, low, high, cells = (state[k] for k in ("gdstk", "lib", "top", "low", "high", "cells"))
    row_end = state["row_end"]

    # ---- the capacitor arrays: C1 left of the rows, C2 right of them; their Metal4 straps come
    # down beside the rows to the channel
    pitch = CAP_UNIT + CAP_GAP
    side = 5 * pitch - CAP_GAP
    xs = {"C1": 0.0, "C2": max(row_end + 100.0, side + 20.0) - side}
    xs["C2"] = max(xs["C2"], side + 20.0)
    plate = {cap: (x - 0.6, x + side + 0.6) for cap, x in xs.items()}
    strap_x = {"C1B": (5.0, 25.0), "C1T": (35.0, 55.0)}
    c2r = plate["C2"][1]
    strap_x |= {"C2T": (c2r - 60.0, c2r - 40.0), "C2B": (c2r - 30.0, c2r - 10.0)}
    assert strap_x["C1T"][1] + 5 < X_ROWS and strap_x["C2T"][0] > row_end + 5, "straps run into the rows"

    # ---- channel: every net on one Metal3 track; nets whose spans do not meet share a track
    # row (left edge first), signal rows 0.4 um, power rows 4 um
    columns = [(net, x0, x1, y0, low) for net, x0, x1, y0 in low.columns] + [(net, x0, x1, y0, high) for net, x0, x1, y0 in high.columns]
    span = {}
    for net, x0, x1, *_ in columns:
        a, b = span.get(net, (x0, x1))
        span[net] = (min(a, x0), max(b, x1))
    for net, (x0, x1) in strap_x.items():
        a, b = span[net]
        span[net] = (min(a, x0), max(b, x1))
    for net, (a, b) in span.items():
        if b - a < 1.0:                                  # M3.d: no track shorter than 1 um
            span[net] = (a, a + 1.0)
    rows = {True: [], False: []}     # power or not: [[right end of the row, [nets]]]
    for net in sorted(span, key=lambda n: span[n][0]):
        power = net in POWER
        for row in rows[power]:
            if row[0] + 2.0 <= span[net][0]:
                row[0] = span[net][1]
                row[1].append(net)
                break
        else:
            rows[power].append([span[net][1], [net]])
    y = max(y0 + 2.0 for *_, y0, r in columns if r is low) + 3.0
    tracks = {}
    for power in (True, False):
        for _, members in rows[power]:
            h = 4.0 if power else 0.4
            for net in members:
                tracks[net] = (y, y + h)
            y += h + (1.5 if power else 0.6)
    channel_top = y + 2.0
    high_base = channel_top + max(y0 + 2.0 for *_, y0, r in columns if r is high)
    for net, x0, x1, y0, row in columns:
        t0, t1 = tracks[net]
        if row is low:
            low.box(M2, x0, y0, x1, t1)
            low.vias(V2, x0, t0, x1, t1)
        else:
            high.box(M4, x0, y0, x1, high_base - t0)
            high.vias(V3, x0, high_base - t1, x1, high_base - t0)
    for net, (a, b) in span.items():
        t0, t1 = tracks[net]
        top.add(gdstk.rectangle((a, t0), (b, t1), layer=M3[0], datatype=M3[1]))
    low.emit(gdstk, top, 0.0)
    high.emit(gdstk, top, high_base)

    def box(layer, x0, y0, x1, y1):
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    # ---- flying capacitors: 5 x 5 units each on one Metal5 bottom plate and one TopMetal1 top plate
    unit = cells["cmim_73"]
    y_cap = high_base + 8.0 + 26.0
    for cap, x_cap in xs.items():
        for i in range(5):
            for j in range(5):
                top.add(gdstk.Reference(unit, (x_cap + i * pitch, y_cap + j * pitch)))
        xa, xb = plate[cap]
        ya, yb = y_cap - 0.6, y_cap + side + 0.6
        box(M5, xa, ya - 12.0, xb, yb)                       # bottom plate, 12 um below the units for the vias
        box(TM1, xa + 0.56, ya + 0.56, xb - 0.56, yb - 0.56)   # top plate over the units and the gaps
        xm, xn = strap_x[cap + "B"]                          # bottom plate: Metal4 strap to its track
        for v in via_boxes(xm, ya - 11.0, xn, ya - 1.0, 0.19, 0.29, 0.1):
            box(V4, *v)
        t0, t1 = tracks[cap + "B"]
        box(M4, xm, t0, xn, ya - 1.0)
        for v in via_boxes(xm, t0, xn, t1, 0.19, 0.29, 0.1):
            box(V3, *v)
        xt, xu = strap_x[cap + "T"]                          # top plate: a TopMetal1 tongue to a Metal5 island
        box(TM1, xt, ya - 26.0, xu, ya + 1.0)
        box(M5, xt, ya - 26.0, xu, ya - 15.0)
        for v in via_boxes(xt, ya - 26.0, xu, ya - 15.0, 0.42, 0.42, 0.42):
            box(TV1, *v)
        for v in via_boxes(xt, ya - 26.0, xu, ya - 15.0, 0.19, 0.29, 0.1):
            box(V4, *v)
        t0, t1 = tracks[cap + "T"]
        box(M4, xt, t0, xu, ya - 15.0)
        for v in via_boxes(xt, t0, xu, t1, 0.19, 0.29, 0.1):
            box(V3, *v)
    for port in PORTS:
        a, _ = span[port]
        t0, t1 = tracks[port]
        top.add(gdstk.Label(port, (a + 0.1, (t0 + t1) / 2), layer=M3TXT[0], texttype=M3TXT[1]))
    lib.add(*top.dependencies(True))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(OUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    ntracks = len(rows[False]) + len(rows[True])
    print(f"power_core: {x1 - x0:.1f} x {y1 - y0:.1f} um = {(x1 - x0) * (y1 - y0):.0f} um2, {len(columns)} columns, {len(tracks)} nets on {ntracks} tracks")


def plot(path):
    """A picture of build/gds/power_core.gds: wells, diffusion, poly, the metals and the MIM units."""
    import gdstk
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    cell = [c for c in gdstk.read_gds(str(OUT)).top_level() if c.name == "power_core"][0]
    shown = [(NWELL, "#d9f0d3", 1.0), (TGO, "#f4e8c1", 0.6), (ACTIV, "#2ca02c", 1.0), (GATPOLY, "#d62728", 1.0),
             (M1, "#1f77b4", 0.6), (M2, "#9467bd", 0.5), (M3, "#17becf", 0.5), (M4, "#8c564b", 0.6),
             (M5, "#bcbd22", 0.35), ((36, 0), "#7f7f7f", 0.5), (TM1, "#ff7f0e", 0.25)]
    polygons = cell.get_polygons()
    fig, ax = plt.subplots(figsize=(8, 5.6), dpi=110)
    for layer, colour, alpha in shown:
        points = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        ax.add_collection(PolyCollection(points, facecolors=colour, edgecolors="none", alpha=alpha, label=f"{layer[0]}/{layer[1]}"))
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0 - 5, x1 + 5)
    ax.set_ylim(y0 - 5, y1 + 5)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"power_core: {x1 - x0:.0f} x {y1 - y0:.0f} um; C1, C2 (5 x 5 cap_cmim) over the PMOS row, the channel and the NMOS row")
    ax.title.set_fontsize(8)
    fig.tight_layout()
    fig.savefig(path)


def main():
    if len(sys.argv) > 2 and sys.argv[1] == "--png":
        plot(Path(sys.argv[2]))
        return
    if len(sys.argv) > 2 and sys.argv[1] == "--pcells":
        make_pcells(Path(sys.argv[2]), json.loads(sys.stdin.read()))
        return
    # the devices first, then the tap strips, whose lengths follow from the placement
    wanted = pcell_list(mos_parts(read_schematic()), [])
    wanted.append(("cmim_73", "cmim", {"model": "cap_cmim", "w": f"{CAP_UNIT:.2f}u", "l": f"{CAP_UNIT:.2f}u"}))
    PCELLS.parent.mkdir(parents=True, exist_ok=True)
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, __file__, "--pcells", str(PCELLS)], input=json.dumps(wanted), text=True, check=True)
    taps = build()["taps"]
    subprocess.run([python, __file__, "--pcells", str(PCELLS)], input=json.dumps(wanted + pcell_list([], taps)), text=True, check=True)
    finish(build())


if __name__ == "__main__":
    main()
