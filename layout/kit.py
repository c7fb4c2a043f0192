"""The kit's layers, rules and drawing primitives for Esparl's hand-drawn blocks on SKY130.

Every block's script in layout/ imports this module. It places no device of a block and routes
nothing: it holds the GDS layers, the spacings that the scripts share, a transistor drawn flat
finger by finger, the via stacks, a metal 2 stub to a metal 3 track, a substrate or n-well tap
strip under a rail, a high-resistance poly strip, a MIM unit, a reader of a block's schematic
devices, and a check that routing shapes of different nets keep their spacing.

Devices are drawn finger by finger: gates upright, the source on a metal 1 bar on the rail side,
the gate on a metal 1 bar beyond the diffusion, the drain on a metal 1 bar beyond the gate,
reached by metal 2 jumpers. Each terminal climbs to its track on a metal 2 stub.
"""

import os
import re
from pathlib import Path

import gdstk

# GDS layers of the kit (libs.tech/klayout/tech/sky130A.map)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1, MET1_LABEL = (68, 20), (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3, MET3_LABEL = (70, 20), (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

GRID = 0.005
SD = 0.34          # source/drain strip between gates: licon 0.17 with 0.085 to each gate
LICON_PITCH = 0.36
STUB_W = 0.37      # metal 2 stubs: 0.085 around a 0.2 via2 on two adjacent edges
TRACK_W = 0.4      # metal 3 tracks: 0.1 around a 0.2 via2 or via3
TRACK_PITCH = 0.7
RAIL_LOW, RAIL_HIGH = -1.6, -1.0   # VSS rail below the NMOS row (mirrored for VDDA)
SBAR = (-0.63, -0.3)               # a source bar that is not the rail
DEVICE_TOP = 1.12                  # drain bar's far edge beyond the finger


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """Flat shapes of the top cell, with the net of each routing shape for a short-circuit check."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.routed = []          # (layer, box, net) on metal 2 and metal 3
        self.vias2 = {}           # (net, y) -> x of each via 2 placed on that net's track

    def rect(self, layer, x1, y1, x2, y2, net=None):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))
        if net is not None:
            self.routed.append((layer, (x1, y1, x2, y2), net))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def clashes(self):
        """Each pair of routing shapes of different nets on one layer (metal 2 stubs, metal 3
        tracks) that touch or stand closer than the layer's spacing."""
        clashes = []
        for i, (layer, a, net) in enumerate(self.routed):
            for other_layer, b, other in self.routed[i + 1:]:
                if layer != other_layer or net == other:
                    continue
                space = 0.14 if layer == MET2 else 0.3
                space -= 1e-6
                if (a[0] < b[2] + space and b[0] < a[2] + space
                        and a[1] < b[3] + space and b[1] < a[3] + space):
                    clashes.append(f"{net} and {other} on {layer} at {a} and {b}")
        return clashes

    def check_shorts(self):
        clashes = self.clashes()
        if clashes:
            raise SystemExit("layout: routing shapes too close:\n  " + "\n  ".join(clashes))


class Frame:
    """A device's own coordinates: x as drawn, y mirrored about the row's base for the PMOS row."""

    def __init__(self, x0, base, up):
        self.x0, self.base, self.up = x0, base, up

    def y(self, local):
        return self.base + local if self.up else self.base - local

    def x(self, local):
        return self.x0 + local


def via1(d, x, y):
    d.square(VIA1, x, y, 0.15)


JOG = 0.8          # a drain-to-source metal 2 jog, this far beyond the first device's gate stub


def jog(d, net, first, second):
    """The first device's drain bar to the second's source bar: metal 1 out past the first's
    gate stub to a metal 2 jog in the gap between them."""
    x = first.frame.x(first.g_x + JOG)
    f, g = first.frame, second.frame
    d_low, d_high = f.y(first.d_y - 0.165), f.y(first.d_y + 0.165)
    s_low, s_high = g.y(SBAR[0]), g.y(SBAR[1])
    d.rect(MET1, f.x(first.columns["D"][-1]), d_low, x + 0.16, d_high)
    d.rect(MET1, x - 0.16, s_low, g.x(second.columns["S"][0]), s_high)
    for y in (f.y(first.d_y), g.y(sum(SBAR) / 2)):
        via1(d, x, y)
    low, high = sorted((f.y(first.d_y), g.y(sum(SBAR) / 2)))
    d.rect(MET2, x - 0.16, low - 0.16, x + 0.16, high + 0.16, net)


def via2(d, x, y):
    d.square(VIA2, x, y, 0.2)


def via3(d, x, y):
    d.square(VIA3, x, y, 0.2)


class Mos:
    """One transistor of nf fingers. Terminal reach points: (x, y) where a metal 2 stub starts."""

    def __init__(self, d, name, kind, w, l, nf, x0, row, nets, s_rail, g_ext=0.4, s_via=True):
        nmos = kind.startswith("n")
        lvt = kind.endswith("lvt")
        fw = w / nf                      # finger width: the model's w is the total of the fingers
        dw = nf * l + (nf + 1) * SD
        f = Frame(x0, row.base, row.up)
        self.frame = f

        def box(layer, x1, y1, x2, y2, net=None):
            d.rect(layer, f.x(x1), f.y(y1), f.x(x2), f.y(y2), net)

        box(DIFF, 0, 0, dw, fw)
        box(NSDM if nmos else PSDM, -0.125, -0.125, dw + 0.125, fw + 0.125)
        gates = [SD + k * (l + SD) for k in range(nf)]
        if lvt:
            box(LVTN, gates[0] - 0.18, -0.18, gates[-1] + l + 0.18, fw + 0.18)

        # gate fingers and the poly bar beyond the diffusion, contacted over each finger
        gb = fw + 0.16                   # poly contacts 0.235 from the diffusion (licon.9)
        for g in gates:
            box(POLY, g, -0.13, g + l, gb + 0.33)
        centres = [g + l / 2 for g in gates]
        box(POLY, min(gates[0], centres[0] - 0.165), gb, max(gates[-1] + l, centres[-1] + 0.165), gb + 0.33)
        for c in centres:
            box(LICON, c - 0.085, gb + 0.08, c + 0.085, gb + 0.25)
            box(MCON, c - 0.085, gb + 0.08, c + 0.085, gb + 0.25)
        box(NPC, centres[0] - 0.185, gb - 0.02, centres[-1] + 0.185, gb + 0.35)
        box(LI, centres[0] - 0.165, gb + 0.08, centres[-1] + 0.165, gb + 0.25)
        self.g_x = dw + g_ext            # the gate's stub, beyond the diffusion
        box(MET1, centres[0] - 0.145, gb, self.g_x + 0.16, gb + 0.33)
        self.g_y = gb + 0.165
        via1(d, f.x(self.g_x), f.y(self.g_y))

        # source and drain strips between the fingers, sources on even strips
        count = max(1, int((fw - 0.16 - 0.17) / LICON_PITCH) + 1)
        span = 0.17 + (count - 1) * LICON_PITCH
        c0 = (fw - span) / 2
        db = gb + 0.63                   # drain bar
        self.columns = {"S": [], "D": []}
        for j in range(nf + 1):
            cx = SD / 2 + j * (l + SD)
            kind_sd = "S" if j % 2 == 0 else "D"
            self.columns[kind_sd].append(cx)
            for i in range(count):
                y = c0 + i * LICON_PITCH
                box(LICON, cx - 0.085, y, cx + 0.085, y + 0.17)
                box(MCON, cx - 0.085, y, cx + 0.085, y + 0.17)
            box(LI, cx - 0.085, c0 - 0.09, cx + 0.085, c0 + span + 0.09)
            if kind_sd == "S":
                low = RAIL_HIGH if s_rail else SBAR[0]
                box(MET1, cx - 0.145, low, cx + 0.145, c0 + span + 0.06)
            else:
                box(MET1, cx - 0.16, c0 - 0.06, cx + 0.16, c0 + span + 0.06)
                vy = c0 + span - 0.085
                via1(d, f.x(cx), f.y(vy))
                box(MET2, cx - 0.16, vy - 0.16, cx + 0.16, db + 0.33, nets["D"])
                via1(d, f.x(cx), f.y(db + 0.165))
        dcols = self.columns["D"]
        box(MET1, dcols[0] - 0.16, db, dcols[-1] + 0.16, db + 0.33)
        self.d_y = db + 0.165
        scols = self.columns["S"]
        if not s_rail:
            box(MET1, scols[0] - 0.145, SBAR[0], scols[-1] + 0.145, SBAR[1])
            if s_via:
                via1(d, f.x(scols[0]), f.y(sum(SBAR) / 2))
        self.s_y = sum(SBAR) / 2

    def reach(self, terminal):
        """(x, y) of the terminal's stub start, in the drawing's coordinates."""
        f = self.frame
        if terminal == "G":
            return f.x(self.g_x), f.y(self.g_y)
        if terminal == "D":
            return f.x(self.columns["D"][0]), f.y(self.d_y)
        return f.x(self.columns["S"][0]), f.y(self.s_y)


class Row:
    """A row of transistors on a rail: NMOS upward from its base, PMOS mirrored downward."""

    def __init__(self, base, up):
        self.base, self.up = base, up


def stub(d, net, x, y_from, y_to, start_via=False):
    """A metal 2 stub from a terminal bar (via 1 at y_from if asked) to a track (via 2 at y_to)."""
    low, high = sorted((y_from, y_to))
    d.rect(MET2, x - STUB_W / 2, low - 0.185, x + STUB_W / 2, high + 0.185, net)
    if start_via:
        via1(d, x, y_from)
    key = (net, round(y_to, 3))
    for other in d.vias2.setdefault(key, []):
        if abs(other - x) < 0.6:               # a stub of the same net beside it: join, one via
            d.rect(MET2, min(x, other) - STUB_W / 2, y_to - 0.185, max(x, other) + STUB_W / 2,
                   y_to + 0.185, net)
            return
    d.vias2[key].append(x)
    via2(d, x, y_to)


def resistor(d, x, y0, length):
    """One high-resistance poly strip of 0.69 um, upright, body from y0 for length; heads of
    2.08 um with the kit's 0.19 x 2.0 um contact slot. Returns the two heads' metal 1 centres."""
    h = 0.345
    d.rect(POLY, x - h, y0 - 2.08, x + h, y0 + length + 2.08)
    d.rect(POLYRES, x - h, y0, x + h, y0 + length)
    d.rect(RPM, x - 0.635, y0 - 2.28, x + 0.635, y0 + length + 2.28)
    d.rect(PSDM, x - 0.635, y0 - 2.28, x + 0.635, y0 + length + 2.28)
    d.rect(NPC, x - 0.44, y0 - 2.175, x + 0.44, y0 + length + 2.175)
    heads = []
    for edge, sign in ((y0, -1), (y0 + length, 1)):
        d.rect(LICON, x - 0.095, edge, x + 0.095, edge + sign * 2.0)
        d.rect(LI, x - h, edge - sign * 0.08, x + h, edge + sign * 2.08)
        for i in range(6):
            y = edge + sign * (0.01 + i * LICON_PITCH)
            for cx in (x - 0.18, x + 0.18):
                d.rect(MCON, cx - 0.085, y, cx + 0.085, y + sign * 0.17)
        d.rect(MET1, x - 0.295, edge - sign * 0.055, x + 0.295, edge + sign * 2.05)
        heads.append((x, edge + sign * 1.0))
    return heads


def tap_strip(d, x1, x2, base, up, nwell):
    """Substrate (or n-well) contacts under a rail: the rail is metal 1 from RAIL_LOW to RAIL_HIGH."""
    f = Frame(0, base, up)
    yl, yh = f.y(RAIL_LOW + 0.1), f.y(RAIL_HIGH - 0.1)
    d.rect(TAP, x1, yl, x2, yh)
    d.rect(NSDM if nwell else PSDM, x1 - 0.125, f.y(RAIL_LOW - 0.025), x2 + 0.125, f.y(RAIL_HIGH + 0.025))
    yc = f.y((RAIL_LOW + RAIL_HIGH) / 2)
    x = x1 + 0.2
    while x + 0.17 <= x2 - 0.2:
        d.rect(LICON, x, yc - 0.085, x + 0.17, yc + 0.085)
        d.rect(MCON, x, yc - 0.085, x + 0.17, yc + 0.085)
        x += LICON_PITCH
    d.rect(LI, x1 + 0.12, yc - 0.085, x - LICON_PITCH + 0.25, yc + 0.085)
    d.rect(MET1, x1, f.y(RAIL_LOW), x2, f.y(RAIL_HIGH))


def mim(d, x, y, size):
    """One MIM unit with its lower-left corner at (x, y): capm on the metal 3 plate drawn by the
    bank, via 3 at 0.4 um pitch inside, and a metal 4 patch over the vias. Returns the patch."""
    d.rect(CAPM, x, y, x + size, y + size)
    n = 3 if size >= 1.7 else 2
    span = 0.2 + (n - 1) * 0.4
    first = (size - span) / 2
    for i in range(n):
        for j in range(n):
            d.rect(VIA3, x + first + 0.4 * i, y + first + 0.4 * j,
                   x + first + 0.4 * i + 0.2, y + first + 0.4 * j + 0.2)
    lo, hi = first - 0.155, first + span + 0.155
    d.rect(MET4, x + lo, y + lo, x + hi, y + hi)
    return x + lo, y + lo, x + hi, y + hi


# Bias channel rows, bottom to top (the bias section's NMOS pins low, PMOS pins high).
KINDS = {"nfet_01v8": "n", "nfet_01v8_lvt": "nlvt", "pfet_01v8": "p", "pfet_01v8_lvt": "plvt"}


def schematic_devices(path):
    """Each transistor of the schematic as (name, kind, w, l, nf, {D, G, S}), each MIM unit's
    width and each resistor as (name, length, nets) by name: the drawing takes every size and net from
    analog/vco.spice."""
    devices, units, resistors = {}, {}, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:           # a standard cell, which the block places from the kit
            continue
        kind = model.removeprefix("sky130_fd_pr__")
        if kind in KINDS:
            drain, gate, source = words[1:4]
            devices[words[0]] = (words[0], KINDS[kind], float(params["w"]), float(params["l"]),
                                 int(params.get("nf", 1)), {"D": drain, "G": gate, "S": source})
        elif kind == "cap_mim_m3_1":
            units[words[0]] = float(params["w"])
        elif kind == "res_high_po":
            resistors[words[0]] = (words[0], float(params["l"]), tuple(words[1:3]))
    return devices, units, resistors


def repeated(pattern, what, table):
    """The instances whose names match pattern, which must be one or more of one size and nets."""
    parts = [spec for name, spec in table.items() if re.fullmatch(pattern, name)]
    sizes = {tuple(tuple(sorted(x.items())) if isinstance(x, dict) else x for x in spec[1:])
             for spec in parts}
    if len(sizes) != 1:
        raise SystemExit(f"layout: {what} is missing or its instances differ")
    return parts



def diffusion(spec):
    _, _, w, l, nf, _ = spec
    return nf * l + (nf + 1) * SD


def width(spec, g_ext=0.4):
    """A device's pitch in its row: its diffusion, its gate stub's reach and half width, both
    implant edges and 0.6 um to the next device's implant."""
    return diffusion(spec) + g_ext + 0.16 + 0.25 + 0.6


def finger(spec):
    _, _, w, l, nf, _ = spec
    return w / nf


def poly_resistor(d, x, y, length, w, across=False):
    """One high-resistance poly strip of any of the kit's widths, its body from (x, y) along y
    for length (along x when across), with the kit's 0.19 x 2.0 um contact slots at 0.71 um
    pitch in each head. Returns the two heads' metal 1 centres, the start's first."""
    h = w / 2

    def box(layer, a1, b1, a2, b2):
        # a along the strip from its body's start, b across from its centre line
        if across:
            d.rect(layer, x + a1, y + b1, x + a2, y + b2)
        else:
            d.rect(layer, x + b1, y + a1, x + b2, y + a2)

    box(POLY, -2.08, -h, length + 2.08, h)
    box(POLYRES, 0, -h, length, h)
    mask = max(0.635, h + 0.29)          # rpm.1a: 1.27 um at the least
    for layer in (RPM, PSDM):
        box(layer, -2.28, -mask, length + 2.28, mask)
    box(NPC, -2.175, -h - 0.095, length + 2.175, h + 0.095)
    slots = max(1, int((w + 0.62) / 0.71 + 1e-6))
    columns = int((w - 0.33) / 0.36 + 1e-6) + 1
    heads = []
    for edge, sign in ((0.0, -1), (length, 1)):
        for k in range(slots):
            b = (k - (slots - 1) / 2) * 0.71
            box(LICON, edge, b - 0.095, edge + sign * 2.0, b + 0.095)
        box(LI, edge - sign * 0.08, -h, edge + sign * 2.08, h)
        for i in range(6):
            a = edge + sign * (0.01 + i * LICON_PITCH)
            for k in range(columns):
                b = (k - (columns - 1) / 2) * 0.36
                box(MCON, a, b - 0.085, a + sign * 0.17, b + 0.085)
        bar = max(h - 0.05, 0.145)
        box(MET1, edge - sign * 0.055, -bar, edge + sign * 2.05, bar)
        centre = edge + sign * 1.0
        heads.append((x + centre, y) if across else (x, y + centre))
    return heads


def mim_rect(d, x, y, w, l):
    """One MIM unit of w by l um with its lower-left corner at (x, y), drawn as `mim` draws a
    square one. Returns the metal 4 patch."""
    d.rect(CAPM, x, y, x + w, y + l)
    spans = []
    for size in (w, l):
        n = 3 if size >= 1.7 else 2
        spans.append((n, (size - (0.2 + (n - 1) * 0.4)) / 2))
    (nx, fx), (ny, fy) = spans
    for i in range(nx):
        for j in range(ny):
            d.rect(VIA3, x + fx + 0.4 * i, y + fy + 0.4 * j, x + fx + 0.4 * i + 0.2, y + fy + 0.4 * j + 0.2)
    patch = (x + fx - 0.155, y + fy - 0.155, x + fx + 0.2 + (nx - 1) * 0.4 + 0.155,
             y + fy + 0.2 + (ny - 1) * 0.4 + 0.155)
    d.rect(MET4, *patch)
    return patch


# Kit standard cells, placed whole in a block (the reference buffer's flip-flops)
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def standard_cells(path):
    """Each kit standard cell of the schematic as {instance: cell name}."""
    cells = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].startswith("sky130_fd_sc_"):
            cells[words[0]] = words[-1]
    return cells


def kit_cell(name):
    """A copy of a kit standard cell from the library under $PDK_ROOT, without its labels.

    The cell's pin labels (Q, RESET_B, VGND) would name nets of the block once Magic flattens
    it, and two copies of one cell would then short their outputs by name."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SystemExit("layout: PDK_ROOT is not set; it must name the folder that holds sky130A")
    library = Path(root) / CELL_LIBRARY
    if not library.is_file():
        raise SystemExit(f"layout: missing {library}")
    found = [cell for cell in gdstk.read_gds(str(library)).cells if cell.name == name]
    if len(found) != 1:
        raise SystemExit(f"layout: {name} is not a cell of {library}")
    source = found[0]
    if source.references:
        raise SystemExit(f"layout: {name} holds subcells, which are not copied")
    cell = gdstk.Cell(name)
    cell.add(*[polygon.copy() for polygon in source.polygons])
    cell.add(*[path.copy() for path in source.paths])
    return cell


def boxes(cell, layer):
    """Bounding boxes (x1, y1, x2, y2) of a cell's polygons on one layer, for the checks."""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x1, y1), (x2, y2) = polygon.bounding_box()
            found.append((x1, y1, x2, y2))
    return found


def write_gds(argv, build):
    """python3 layout/NAME.py OUT.gds: the block's top cell and every cell that it places."""
    if len(argv) != 2:
        raise SystemExit(f"usage: python3 layout/{Path(argv[0]).name} OUT.gds")
    cell = build()
    library = gdstk.Library(f"esparl_{cell.name}", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"layout: wrote {out}")
