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

Devices, vias, stubs, taps, resistors and MIM units are the primitives of layout/kit.py.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (JOG, jog, CAPM, DEVICE_TOP, MET1, MET1_LABEL, MET2, MET3, MET3_LABEL, MET4, NWELL,  # noqa: E402
                 RAIL_HIGH, RAIL_LOW, SBAR, STUB_W, TRACK_PITCH, TRACK_W, Drawing, Mos, Row,
                 diffusion, finger, mim, repeated, resistor, schematic_devices, stub, tap_strip,
                 via1, via2, via3, width, write_gds)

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


DEVICES, UNITS, RESISTORS = schematic_devices(SCHEMATIC)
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


def ring_stage(i):
    """Stage i's NMOS (starving, inverting) and PMOS (starving, inverting)."""
    return ([DEVICES[f"xns{i}"], DEVICES[f"xni{i}"]], [DEVICES[f"xps{i}"], DEVICES[f"xpi{i}"]])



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


if __name__ == "__main__":
    write_gds(sys.argv, build)
