"""power_core.py  the drawn power core of orange-lift (gdstk), written to build/gds/power_core.gds.

One row of transistors, grouped by well (lv/hv, NMOS/PMOS, body net), under one routing channel:
every net has one Metal3 track, and every terminal climbs to its net's track on its own Metal2
column. C1 and C2 sit above the channel as 5 x 5 arrays of 73 um cap_cmim units on one Metal5
bottom plate (C1B, C2B) and one TopMetal1 top plate (C1T, C2T), joined to their tracks by Metal4.

Devices are the kit's PCells (nmos, nmosHV, pmos, pmosHV, ptap1, ntap1, cmim), made one at a time
by KLayout in a helper run of this file under $PYTHON_EXE (--pcells), then placed here with gdstk.

    $PYTHON_EXE layout/power_core.py --pcells build/gds/pcells.gds   (KLayout, the kit's PCells)
    python3 layout/power_core.py                                      (gdstk, build/gds/power_core.gds)
    python3 layout/power_core.py --png doc/plots/power_core_layout.png   (a picture of the GDS)
"""

import json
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


def order(parts):
    """Groups by well, and in each group the switch pairs as B1 A B2."""
    groups = {}
    for part in parts:
        model, body = part[5], part[4]
        groups.setdefault((model, body), []).append(part)
    placed = {}
    for key, members in groups.items():
        rows, done = [], set()
        for part in members:
            name, half = part[0], part[9]
            match = re.fullmatch(r"(XS\d[a-d])([ab])", name)
            if not match or name in done:
                if not match:
                    rows.append(part)
                continue
            stem = match[1]
            a = [p for p in members if p[0] == stem + "a"]
            b1 = [p for p in members if p[0] == stem + "b" and p[9] in ("B1", "")]
            b2 = [p for p in members if p[0] == stem + "b" and p[9] == "B2"]
            rows += b1 + a + b2
            done |= {stem + "a", stem + "b"}
        placed[key] = rows
    return placed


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
class Drawing:
    def __init__(self, gdstk, library, top):
        self.gdstk, self.lib, self.top = gdstk, library, top

    def box(self, layer, x0, y0, x1, y1):
        self.top.add(self.gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))

    def vias(self, layer, x0, y0, x1, y1, size, space, margin):
        """An array of square cuts inside the box, each at least margin from its edge."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * margin + space) // pitch))
        ny = max(1, int((y1 - y0 - 2 * margin + space) // pitch))
        ox = (x0 + x1 - nx * pitch + space) / 2
        oy = (y0 + y1 - ny * pitch + space) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


def shapes(cell, layer):
    boxes = {tuple(map(tuple, p.bounding_box())) for p in cell.polygons if (p.layer, p.datatype) == layer}
    return sorted(boxes, key=lambda b: b[0][0])   # some PCells draw a stripe twice


def build():
    import gdstk

    devices = read_schematic()
    parts = mos_parts(devices)
    groups = order(parts)

    # ---- groups along x, each: a body column, then its devices
    group_order = [("sg13_lv_nmos", "GND"), ("sg13_hv_nmos", "GND"), ("sg13_lv_pmos", "VIN"),
                   ("sg13_hv_pmos", "VIN"), ("sg13_hv_pmos", "VBOOT"), ("sg13_hv_pmos", "VOUT")]
    assert set(groups) == set(group_order), f"well groups {set(groups) ^ set(group_order)}"

    # first pass needs the PCell geometry: make them all (taps get their lengths after placement)
    library = gdstk.read_gds(str(PCELLS)) if PCELLS.exists() else None
    cells = {c.name: c for c in library.cells} if library else {}
    missing = [p for p in parts if pcell_key(p[5], p[6], p[7], p[8]) not in cells]
    if missing:
        raise SystemExit(f"{PCELLS} lacks {len(missing)} devices: run the --pcells step first")

    lib = gdstk.Library("orange_lift", unit=1e-6, precision=1e-9)
    top = lib.new_cell("power_core")
    draw = Drawing(gdstk, lib, top)
    used = {}

    columns = []     # (net, x0, x1, y_from): Metal2 columns that climb to the net's track
    taps = []        # (kind, x0, length) tap strips
    wells = []       # (x0, x1, ymax, hv, pmos)
    x = 0.0
    y_tap = -2.0 - TAP_W
    for key in group_order:
        model, body = key
        hv, pmos = "hv" in model, "pmos" in model
        start = x
        body_w = 1.0
        columns.append((body, x, x + body_w, y_tap))
        x += body_w + 0.8
        ymax = 0.0
        for part in groups[key]:
            name, d, g, s, b, model, wf, l, ng, half = part
            switch = bool(re.fullmatch(r"XS\d[a-d][ab]|XS0", name))
            cw = 2.0 if switch else 0.3             # Metal2 column width: switch current or signal
            hb = 1.0 if switch else 0.4             # Metal1 bar height
            cname = pcell_key(model, wf, l, ng)
            cell = cells[cname]
            if cname not in used:
                used[cname] = lib.add(cell) or cell
            m1 = [bb for bb in shapes(cell, M1) if abs((bb[1][1] - bb[0][1]) - wf) < 0.01]
            poly = shapes(cell, GATPOLY)
            assert len(m1) == ng + 1, f"{name}: {len(m1)} stripes for {ng} fingers"
            # origin so that the source column (left of the device) starts at x
            s_col = (x, x + cw)
            ox = x + cw + 0.4 - m1[0][0][0]
            top.add(gdstk.Reference(cell, (ox, 0.0)))
            st = [((b0[0] + ox), (b1[0] + ox)) for b0, b1 in m1]
            src, drn = st[0::2], st[1::2]
            # source: stripes down to a bar under the device
            ys1, ys0 = -0.3, -0.3 - hb
            for x0, x1 in src:
                draw.box(M1, x0, ys0, x1, 0.0)
            draw.box(M1, s_col[0], ys0, src[-1][1], ys1)
            columns.append((s, *s_col, ys0))
            # gate: a poly bar over the finger ends, contacted right of the last stripe
            xr = st[-1][1]
            yp0, yp1 = wf + 0.18, wf + 0.68
            xg0, xg1 = xr + 0.2, xr + 0.7
            draw.box(GATPOLY, poly[0][0][0] + ox, yp0, xg1, yp1)
            draw.box(CONT, (xg0 + xg1) / 2 - 0.08, (yp0 + yp1) / 2 - 0.08, (xg0 + xg1) / 2 + 0.08, (yp0 + yp1) / 2 + 0.08)
            draw.box(M1, xg0, yp0, xg1, yp1)
            gx = (xg0 + xg1) / 2
            draw.box(V1, gx - 0.095, (yp0 + yp1) / 2 - 0.095, gx + 0.095, (yp0 + yp1) / 2 + 0.095)
            columns.append((g, gx - 0.15, gx + 0.15, yp0))
            # drain: stripes up to a bar over the gate bar
            yd0, yd1 = wf + 0.98, wf + 0.98 + hb
            for x0, x1 in drn:
                draw.box(M1, x0, wf, x1, yd0)
            dr = drn[-1][1]
            d_col = (min(dr - cw, drn[0][0]), dr) if not switch else (max(dr - cw, s_col[1] + 0.4), dr)
            draw.box(M1, min(drn[0][0], d_col[0]), yd0, dr, yd1)
            columns.append((d, d_col[0], d_col[1], yd0))
            # via1 arrays where the source and drain columns meet their bars
            draw.vias(V1, s_col[0], ys0, s_col[1], ys1, 0.19, 0.29, 0.05)
            draw.vias(V1, d_col[0], yd0, d_col[1], yd1, 0.19, 0.29, 0.05)
            ymax = max(ymax, yd1, yp1)
            x = xg1 + 0.6 if not switch else xg1 + 0.8
        end = x
        taps.append(("ntap1" if pmos else "ptap1", start - 0.6, end - start + 0.6))   # past the body column's vias
        wells.append((start, end, max(p[6] for p in groups[key]), hv, pmos))
        x = end + 6.0   # well to well, thick oxide to thin
    row_top = max(c[3] for c in columns) + 3.0
    return locals()


def finish(state):
    """Taps, wells, the channel, the capacitor arrays and the labels."""
    import gdstk
    s = state
    draw, top, lib, columns = s["draw"], s["top"], s["lib"], s["columns"]
    cells = s["cells"]
    y_tap = s["y_tap"]

    # ---- taps and wells
    for kind, x0, length in s["taps"]:
        name = f"{kind}_{length:g}".replace(".", "p")
        cell = cells[name]
        if name not in s["used"]:
            s["used"][name] = lib.add(cell) or cell
        top.add(gdstk.Reference(cell, (x0, y_tap)))
    for net, x0, x1, y0 in columns:
        if y0 == y_tap:                      # body columns: via1 onto the tap strip's Metal1
            draw.vias(V1, x0, y_tap + 0.2, x1, y_tap + TAP_W - 0.2, 0.19, 0.29, 0.05)
    for x0, x1, wmax, hv, pmos in s["wells"]:
        if pmos:
            draw.box(NWELL, x0 - 1.0, y_tap - 1.0, x1 + 1.0, wmax + 1.0)
        if hv:
            draw.box(TGO, x0 - 1.5, y_tap - 1.5, x1 + 1.5, wmax + 1.5)

    # ---- the capacitor arrays' x places and their Metal4 straps, known before the channel
    pitch = s["CAP_UNIT"] + s["CAP_GAP"]
    xs = {"C1": 20.0, "C2": 20.0 + 5 * pitch + 20.0}
    plate = {cap: (x - 0.6, x + 5 * pitch - s["CAP_GAP"] + 0.6) for cap, x in xs.items()}
    strap_x = {}
    for cap, (xa, xb) in plate.items():
        strap_x[cap + "B"] = (xa + 20.0, xa + 40.0)
        strap_x[cap + "T"] = (xb - 60.0, xb - 40.0)

    # ---- channel: every net on one Metal3 track; nets whose spans do not meet share a track
    # row (left edge first), signal rows 0.4 um, power rows 4 um; each column climbs to its track
    span = {}
    for net, x0, x1, _ in columns:
        a, b = span.get(net, (x0, x1))
        span[net] = (min(a, x0), max(b, x1))
    for net, (x0, x1) in strap_x.items():
        a, b = span[net]
        span[net] = (min(a, x0), max(b, x1))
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
    y = max(c[3] for c in columns) + 4.0
    tracks = {}
    for power in (False, True):
        for _, members in rows[power]:
            h = 4.0 if power else 0.4
            for net in members:
                tracks[net] = (y, y + h)
            y += h + (1.5 if power else 0.6)
    channel_top = y
    for net, x0, x1, y0 in columns:
        t0, t1 = tracks[net]
        draw.box(M2, x0, y0, x1, t1)
        draw.vias(V2, x0, t0, x1, t1, 0.19, 0.29, 0.05)
    for net, (a, b) in span.items():
        t0, t1 = tracks[net]
        draw.box(M3, a, t0, b, t1)

    # ---- flying capacitors: 5 x 5 units each, bottom plate Metal5, top plate TopMetal1
    unit = cells["cmim_73"]
    lib.add(unit)
    y_cap = channel_top + 30.0
    straps = []
    for cap, x_cap in xs.items():
        for i in range(5):
            for j in range(5):
                top.add(gdstk.Reference(unit, (x_cap + i * pitch, y_cap + j * pitch)))
        xa, xb = plate[cap]
        ya, yb = y_cap - 0.6, y_cap + 5 * pitch - s["CAP_GAP"] + 0.6
        draw.box(M5, xa, ya - 12.0, xb, yb)               # bottom plate, 12 um below the units for the vias
        draw.box(TM1, xa + 0.56, ya + 0.56, xb - 0.56, yb - 0.56)   # top plate over the units and gaps
        # bottom plate down to its track: Metal4 strap
        xm, xn = strap_x[cap + "B"]
        straps.append((cap + "B", xm, xn, ya - 1.0))
        draw.vias(V4, xm, ya - 11.0, xn, ya - 1.0, 0.19, 0.29, 0.1)
        # top plate: TopMetal1 tongue to a Metal5 island below the plate, then Metal4
        xt, xu = strap_x[cap + "T"]
        draw.box(TM1, xt, ya - 26.0, xu, ya + 1.0)
        draw.box(M5, xt, ya - 26.0, xu, ya - 15.0)
        draw.vias(TV1, xt, ya - 26.0, xu, ya - 15.0, 0.42, 0.42, 0.42)
        draw.vias(V4, xt, ya - 26.0, xu, ya - 15.0, 0.19, 0.29, 0.1)
        straps.append((cap + "T", xt, xu, ya - 15.0))
    for net, x0, x1, y1 in straps:
        t0, t1 = tracks[net]
        draw.box(M4, x0, t0, x1, y1)
        draw.vias(V3, x0, t0, x1, t1, 0.19, 0.29, 0.1)
    for port in PORTS:
        a, _ = span[port]
        t0, t1 = tracks[port]
        top.add(gdstk.Label(port, (a + 0.1, (t0 + t1) / 2), layer=M3TXT[0], texttype=M3TXT[1]))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(OUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"power_core: {x1 - x0:.1f} x {y1 - y0:.1f} um = {(x1 - x0) * (y1 - y0):.0f} um2, {len(columns)} columns, {len(tracks)} nets on {len(rows[False]) + len(rows[True])} tracks")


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
    ax.set_title(f"power_core: {x1 - x0:.0f} x {y1 - y0:.0f} um; C1, C2 (5 x 5 cap_cmim) over the channel and the switch row")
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
    parts = mos_parts(read_schematic())
    groups = order(parts)
    # tap lengths follow from the placement, which needs the devices: make the devices first
    wanted = pcell_list(parts, [])
    wanted.append(("cmim_73", "cmim", {"model": "cap_cmim", "w": f"{CAP_UNIT:.2f}u", "l": f"{CAP_UNIT:.2f}u"}))
    PCELLS.parent.mkdir(parents=True, exist_ok=True)
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, __file__, "--pcells", str(PCELLS)], input=json.dumps(wanted), text=True, check=True)
    state = build()
    state.update(CAP_UNIT=CAP_UNIT, CAP_GAP=CAP_GAP)
    taps = [(kind, length) for kind, _, length in state["taps"]]
    subprocess.run([python, __file__, "--pcells", str(PCELLS)], input=json.dumps(wanted + pcell_list([], taps)), text=True, check=True)
    import gdstk
    state["cells"] = {c.name: c for c in gdstk.read_gds(str(PCELLS)).cells}
    state = build() | {"CAP_UNIT": CAP_UNIT, "CAP_GAP": CAP_GAP}
    finish(state)


if __name__ == "__main__":
    main()
