"""Draws the oscillator `vco` of analog/vco.spice on SKY130 and writes its GDS.

    python3 layout/vco.py build/layout/vco.gds

Floorplan, bottom to top: the three band banks (MIM units on metal 3 and 4), the BAND tracks,
the band switches under the VSS rail, the NMOS row on the rail, the channel, the PMOS row under
its VDDA rail. The resistors stand upright at the left. The bias section has a channel of ten
metal 3 rows; the ring section to its right has its own lower PMOS row and a channel that holds
only the three ring nodes, three rows apart, while its quiet nets run on metal 3 over the device
rows. Each ring stage is one slice: its starving devices, its inverters, its four band switches
and its bank straight under them. The three ring nodes' tracks are drawn to one length and each
bank climbs to its node on a metal 4 riser from the same place in its slice. Their wiring is not
equal: the extraction gives R1 27.0 fF, R2 23.6 fF and R3 22.4 fF, R1's extra mostly to NB, OUT
and the rails (slice 1 also holds the output inverter).

Devices are drawn flat, finger by finger: gates upright, the source on a metal 1 bar on the
rail side, the gate on a metal 1 bar beyond the diffusion, the drain on a metal 1 bar beyond
the gate, reached by metal 2 jumpers. Each terminal climbs to its track on a metal 2 stub.
"""

import re
import sys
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
BIAS_ROWS = ["SD", "NB", "ENB", "SS1", "SS2", "RD", "RO", "VCTRL", "EN", "PB"]
# The ring's own channel holds only the three nodes, two free rows apart. Its quiet nets run on
# metal 3 over the rows instead: NB and ENB over the NMOS, PB and EN over the PMOS (local y).
RING_ROWS = ["R1", None, None, "R2", None, None, "R3"]
OVER_NMOS = {"ENB": 1.6, "NB": 2.4}
OVER_PMOS = {"EN": 2.2, "PB": 3.0}
BAND_ROWS = 4        # under the switch row, BAND0 on top
RES_PITCH = 2.2      # resistor strips: rpm 1.27 wide, 0.84 apart (rpm.2) with some room

SCHEMATIC = Path(__file__).resolve().parent.parent / "analog" / "vco.spice"
KINDS = {"nfet_01v8": "n", "nfet_01v8_lvt": "nlvt", "pfet_01v8": "p", "pfet_01v8_lvt": "plvt"}


def schematic_devices(path=SCHEMATIC):
    """Each transistor of the schematic as (name, kind, w, l, nf, {D, G, S}), each MIM unit's
    width and each resistor as (name, length, nets) by name: the drawing takes every size and net from
    analog/vco.spice."""
    devices, units, resistors = {}, {}, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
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


def drawn(name):
    """A bias device as one drawn device, a finger for each finger of each repeated instance
    (xvi_0 to xvi_2 of eight fingers each are one device of 24)."""
    parts = repeated(rf"{name}(_\d+)?", name, DEVICES)
    _, kind, w, l, nf, nets = parts[0]
    return name, kind, w * len(parts), l, nf * len(parts), nets


def resistor_copies(name):
    """How many strips of one size the schematic repeats for a resistor, and that size."""
    parts = repeated(rf"{name}(_\d+)?", name, RESISTORS)
    return len(parts), parts[0][1]


DEVICES, UNITS, RESISTORS = schematic_devices()
NMOS_BIAS = [drawn(name) for name in
             ("xvi", "xvs1", "xvs2", "xsw_d", "xsw_o", "xnb", "xnb_off", "xen_n")]
# the PMOS whose drains run to the channel's far side stand over NMOS of the same nets
PMOS_OVER = {"xpc": "xnb", "xen_p": "xnb_off"}
PMOS_BIAS = [drawn(name) for name in ("xpb", "xpc", "xpb_off", "xen_p")]
# small devices beyond a slice's gate stubs, each inside its node's span: the output inverter
# on R1 in slice 1, the hold devices on R1 and R2 in slice 2
EXTRAS = {1: ([DEVICES["xon"]], [DEVICES["xop"]]),
          2: ([DEVICES["xhold_n"]], [DEVICES["xhold_p"]]),
          3: ([], [])}
OUT_GATE = 1.2       # the output inverter's input stub this far out, away from its OUT stub


def band_switch(node, bit):
    """A bit's switch on one node as one drawn device, a finger for each repeated instance of
    the schematic (xs1_3_0 and xs1_3_1 are two fingers of bit 3 on R1)."""
    parts = repeated(rf"xs{node}_{bit}(_\d+)?", f"the switch of bit {bit} on R{node}", DEVICES)
    name, kind, w, l, nf, nets = parts[0]
    return name, kind, w * len(parts), l, nf * len(parts), nets


SWITCH_W = max(band_switch(1, bit)[2] / band_switch(1, bit)[4] for bit in range(4))  # finger
UNIT = UNITS["xc1_1_0"]                   # bits 1 to 3
UNIT_BIT0 = UNITS["xc1_0_0"]
CAP_PITCH = UNIT + 0.84                   # capm spacing 0.84
# Each bank is four columns of units; a switch's drain stub comes down the gap left of the
# column under it, so the switch order puts every stub inside its own plate.
BANK_ROWS = [[3, 3, 3, 3], [3, 3, 3, 3], [2, 2, 2, 2], [1, 1, None, None], [None, None, None, 0]]
SWITCH_ORDER = [3, 1, 2, 0]
PLATE_GAP = 1.6    # capm to capm across plates: plates 1.2 apart (capm.2b), capm 1.34 from others
PMOS_SHIFT = 1.0   # keeps a PMOS stub off the line of an NMOS stub of another net
SPINE_GAP = 2.0    # an inverter's gate stub (the node before) this far from its drain stub
JOG = 0.8          # the internal node's metal 2 jog, beyond a starving device's gate stub


def ring_stage(i):
    """Stage i's NMOS (starving, inverting) and PMOS (starving, inverting)."""
    return ([DEVICES[f"xns{i}"], DEVICES[f"xni{i}"]], [DEVICES[f"xps{i}"], DEVICES[f"xpi{i}"]])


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


def jog(d, net, starve, inverter):
    """The starving device's drain bar to the inverter's source bar: metal 1 out to a metal 2
    jog in the gap between them."""
    x = starve.frame.x(starve.g_x + JOG)
    f, g = starve.frame, inverter.frame
    d_low, d_high = f.y(starve.d_y - 0.165), f.y(starve.d_y + 0.165)
    s_low, s_high = g.y(SBAR[0]), g.y(SBAR[1])
    d.rect(MET1, f.x(starve.columns["D"][-1]), d_low, x + 0.16, d_high)
    d.rect(MET1, x - 0.16, s_low, g.x(inverter.columns["S"][0]), s_high)
    for y in (f.y(starve.d_y), g.y(sum(SBAR) / 2)):
        via1(d, x, y)
    low, high = sorted((f.y(starve.d_y), g.y(sum(SBAR) / 2)))
    d.rect(MET2, x - 0.16, low - 0.16, x + 0.16, high + 0.16, net)


def build():
    return drawing().cell


def drawing():
    d = Drawing("vco")
    pins = []                   # (net, x, y, via1 at y, section)
    spans = {}

    def place(row, spec, x, section, g_ext=0.4, s_stub=True):
        name, kind, w, l, nf, nets = spec
        s_rail = nets["S"] in ("VSS", "VDDA")
        dev = Mos(d, name, kind, w, l, nf, x, row, nets, s_rail, g_ext, s_stub)
        for terminal in ("G", "D") if s_rail or not s_stub else ("G", "D", "S"):
            x_t, y_t = dev.reach(terminal)
            pins.append((nets[terminal], x_t, y_t, terminal == "S", section))
        return dev

    # resistors, upright at the left, each one's copies side by side: Ro's in three series
    # strips each, then Rs's and Rd's
    copies = {name: resistor_copies(name) for name in ("xro", "xrs", "xrd")}
    strips = []                 # x of each drawn strip
    x = 1.5
    for name, low, pieces, bottom_net in (("xro", -3.5, 3, "RO"), ("xrs", -3.5, 1, "SS2"),
                                          ("xrd", -1.5, 1, "SD")):
        count, length = copies[name]
        nets = RESISTORS[f"{name}_0" if count > 1 else name][2]
        if bottom_net not in nets:
            raise SystemExit(f"layout: {name} no longer reaches {bottom_net}")
        top_net = next(net for net in nets if net != bottom_net)
        for _ in range(count):
            heads = []
            for piece in range(pieces):
                heads.append(resistor(d, x, low, length / pieces))
                strips.append(x)
                x += RES_PITCH
            for piece in range(pieces - 1):         # series joints, top then bottom in turn
                end = 1 - piece % 2
                (xa, ya), (xb, _) = heads[piece][end], heads[piece + 1][end]
                d.rect(MET1, xa, ya - 0.4, xb, ya + 0.4)
            ends = ((heads[0][0], bottom_net), (heads[-1][pieces % 2], top_net))
            for (x_head, y_head), net in ends:
                via1(d, x_head, y_head)
                pins.append((net, x_head, y_head, False, "bias"))

    # bias section: NMOS on the VSS rail at y = 0, PMOS under the VDDA rail at y_p
    fw_n = max(finger(s) for s in NMOS_BIAS)
    fw_p = max(finger(s) for s in PMOS_BIAS)
    bias_y = [fw_n + DEVICE_TOP + 0.7 + k * TRACK_PITCH for k in range(len(BIAS_ROWS))]
    y_p = bias_y[-1] + 0.7 + fw_p + DEVICE_TOP
    nrow, prow = Row(0.0, True), Row(y_p, False)
    x_bias = strips[-1] + 3.0
    x = x_bias
    at = {}
    for spec in NMOS_BIAS:
        place(nrow, spec, x, "bias")
        at[spec[0]] = x
        x += width(spec)
    x_p = x_bias                # xpb and its off pull from the left, over the long xvi
    for spec in PMOS_BIAS:
        if spec[0] in PMOS_OVER:
            place(prow, spec, at[PMOS_OVER[spec[0]]], "bias")
        else:
            place(prow, spec, x_p, "bias")
            x_p += width(spec) + 0.4
    x_join = x + 0.3                    # the jogs from bias rows to the ring's tracks, and the rail strap
    x_ring = x_join + 4 * 0.7 + 0.6

    # ring section: its own PMOS row, as low as its shorter devices and three-node channel allow
    n_specs = [s for i in (1, 2, 3) for s in ring_stage(i)[0] + EXTRAS[i][0]]
    p_specs = [s for i in (1, 2, 3) for s in ring_stage(i)[1] + EXTRAS[i][1]]
    ring_y = [max(finger(s) for s in n_specs) + DEVICE_TOP + 0.7 + k * TRACK_PITCH
              for k in range(len(RING_ROWS))]
    y_r = ring_y[-1] + 0.7 + max(finger(s) for s in p_specs) + DEVICE_TOP
    rprow = Row(y_r, False)
    srow = Row(RAIL_LOW - 1.0, False)   # the band switches, under the VSS rail
    starve = max(width(s) + JOG for s in ring_stage(1)[0][:1] + ring_stage(1)[1][:1])
    inverter = max(diffusion(s) for s in ring_stage(1)[0][1:] + ring_stage(1)[1][1:])
    extras = max(width(s, OUT_GATE) for pair in EXTRAS.values() for s in pair[0] + pair[1])
    pitch = starve + inverter + SPINE_GAP + 0.16 + 0.6 + PMOS_SHIFT + extras
    banks = []
    for i in (1, 2, 3):
        x0 = x_ring + (i - 1) * pitch
        x_inv = x0 + starve
        (ns, ni), (ps, pi) = ring_stage(i)
        for row, starving, inverting in ((nrow, ns, ni), (rprow, ps, pi)):
            a = place(row, starving, x0, "ring")
            b = place(row, inverting, x_inv, "ring", inverter - diffusion(inverting) + SPINE_GAP,
                      s_stub=False)
            jog(d, starving[5]["D"], a, b)
            pins.remove(next(p for p in pins if p[0] == starving[5]["D"]))
        x_ex = x_inv + inverter + SPINE_GAP + 0.16 + 0.6
        for s in EXTRAS[i][0]:
            place(nrow, s, x_ex, "ring", OUT_GATE if s[0] == "xon" else 0.4)
        for s in EXTRAS[i][1]:
            place(rprow, s, x_ex + (PMOS_SHIFT if i == 2 else 0.0), "ring",
                  OUT_GATE if s[0] == "xop" else 0.4)
        devices = {}
        for position, bit in enumerate(SWITCH_ORDER):   # at the capm pitch, drains over column gaps
            spec = band_switch(i, bit)
            devices[bit] = Mos(d, *spec[:5], x0 + position * CAP_PITCH, srow, spec[5], True)
        banks.append((i, x0, devices))
    x_right = x_ring + 3 * pitch

    # rails, taps and wells; a metal 1 strap joins the two VDDA rails at x_join
    tap_strip(d, x_bias - 0.6, x_right, 0.0, True, False)
    tap_strip(d, x_bias - 0.6, x_join + 0.3, y_p, False, True)
    tap_strip(d, x_join - 0.3, x_right, y_r, False, True)
    d.rect(MET1, x_join - 0.3, y_r - RAIL_LOW, x_join + 0.3, y_p - RAIL_LOW)
    d.rect(NWELL, x_bias - 1.2, y_p - fw_p - 0.6, x_join + 0.6, y_p - RAIL_LOW + 0.3)
    fw_r = max(finger(s) for s in p_specs)
    d.rect(NWELL, x_join - 0.6, y_r - fw_r - 0.6, x_right + 0.6, y_r - RAIL_LOW + 0.3)
    d.rect(NWELL, x_join - 0.6, y_r - fw_r - 0.6, x_join + 0.6, y_p - RAIL_LOW + 0.3)
    d.label(MET1_LABEL, "VSS", x_bias, (RAIL_LOW + RAIL_HIGH) / 2)
    d.label(MET1_LABEL, "VDDA", x_bias, y_p - (RAIL_LOW + RAIL_HIGH) / 2)

    def track_y(net, section):
        if section == "bias":
            return bias_y[BIAS_ROWS.index(net)]
        if net in OVER_NMOS:
            return OVER_NMOS[net]
        if net in OVER_PMOS:
            return y_r - OVER_PMOS[net]
        return ring_y[RING_ROWS.index(net)]

    # band banks: four plates on metal 3 under each slice, MIM units on them, metal 4 to the node
    band_y = [srow.base - (SWITCH_W + DEVICE_TOP) - 0.7 - k * TRACK_PITCH
              for k in range(BAND_ROWS)]
    bank_top = band_y[-1] - TRACK_W / 2 - 1.2 - 0.2
    for i, x0, devices in banks:
        node = "R%d" % i
        cap_x = devices[SWITCH_ORDER[0]].reach("D")[0] + 0.42
        row_top, top = [], bank_top
        for r, bits in enumerate(BANK_ROWS):
            if r:
                same = set(bits) - {None} == set(BANK_ROWS[r - 1]) - {None}
                top -= UNIT + (0.84 if same else PLATE_GAP)
            row_top.append(top)
        patches = {c: [] for c in range(4)}
        extent = {}
        for r, bits in enumerate(BANK_ROWS):
            y = row_top[r] - UNIT
            for c, bit in enumerate(bits):
                if bit is None:
                    continue
                size = UNIT_BIT0 if bit == 0 else UNIT
                x = cap_x + c * CAP_PITCH
                patches[c].append(mim(d, x, y + UNIT - size, size))
                box = extent.setdefault(bit, [x, y + UNIT - size, x + size, y + UNIT])
                box[0], box[1] = min(box[0], x), min(box[1], y + UNIT - size)
                box[2], box[3] = max(box[2], x + size), max(box[3], y + UNIT)
        for bit in range(4):
            x1, y1, x2, y2 = extent[bit]
            sx, sy = devices[bit].reach("D")
            top_row = min(r for r, bits in enumerate(BANK_ROWS) if bit in bits)
            d.rect(MET3, min(x1 - 0.2, sx - 0.265), y1 - 0.2, max(x2 + 0.2, sx + 0.265), y2 + 0.2,
                   "B%d_%d" % (i, bit))
            stub(d, "B%d_%d" % (i, bit), sx, sy, row_top[top_row] - UNIT / 2)
            gx, gy = devices[bit].reach("G")
            stub(d, "BAND%d" % bit, gx, gy, band_y[bit])
            spans.setdefault(("BAND%d" % bit, "band"), []).append(gx)
        # metal 4: a strap down each column, joined at the top; the riser leaves from the last
        # column, the one nearest the node's drain stubs
        tops = []
        for c in range(4):
            xs = (patches[c][0][0] + patches[c][0][2]) / 2
            d.rect(MET4, xs - 0.3, patches[c][-1][1], xs + 0.3, patches[c][0][3])
            tops.append((xs, patches[c][0][3]))
        d.rect(MET4, tops[0][0] - 0.3, tops[0][1] - 0.6, tops[-1][0] + 0.3, tops[0][1])
        x_a = tops[-1][0]
        ty = track_y(node, "ring")
        d.rect(MET4, x_a - 0.2, tops[0][1] - 0.6, x_a + 0.2, ty + 0.2)
        via3(d, x_a, ty)
        spans.setdefault((node, "ring"), []).append(x_a)

    # stubs to the tracks; OUT's two stubs meet in the ring channel on metal 2
    out_y = (ring_y[0] + ring_y[1]) / 2
    for net, x, y, start_via, section in pins:
        if net in ("VSS", "VDDA"):
            continue
        if net == "OUT":
            d.rect(MET2, x - STUB_W / 2, min(y, out_y) - 0.185, x + STUB_W / 2, max(y, out_y) + 0.185,
                   net)
            continue
        stub(d, net, x, y, track_y(net, section), start_via)
        spans.setdefault((net, section), []).append(x)
    d.label((69, 5), "OUT", next(x for net, x, *_ in pins if net == "OUT"), out_y)
    # the bias section's nets that feed the ring jog from their rows to the ring's tracks
    for k, net in enumerate(("NB", "ENB", "EN", "PB")):
        x = x_join + 0.6 + k * 0.7
        stub(d, net, x, track_y(net, "bias"), track_y(net, "ring"))
        via2(d, x, track_y(net, "bias"))
        spans[(net, "bias")].append(x)
        spans[(net, "ring")].append(x)
    # the three ring nodes' tracks are drawn to one length
    nodes = [spans[("R%d" % k, "ring")] for k in (1, 2, 3)]
    longest = max(max(xs) - min(xs) for xs in nodes)
    for xs in nodes:
        xs.append(min(xs) + longest)
    for (net, section), xs in spans.items():
        ty = band_y[int(net[-1])] if section == "band" else track_y(net, section)
        left = min(xs) - 0.2
        if net in ("VCTRL", "EN") and section == "bias" or section == "band":
            left = min(left, x_bias - 0.6)          # the port's label at the left edge
        right = max(max(xs) + 0.2, left + 1.0)      # at least the 0.24 um2 of met3.6
        d.rect(MET3, left, ty - TRACK_W / 2, right, ty + TRACK_W / 2, net)
        if net in ("VCTRL", "EN") and section == "bias" or section == "band":
            d.label(MET3_LABEL, net, left + 0.1, ty)
    d.check_shorts()
    return d


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 layout/vco.py OUT.gds")
    lib = gdstk.Library("esparl_vco", unit=1e-6, precision=1e-9)
    lib.add(build())
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    print(f"layout: wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
