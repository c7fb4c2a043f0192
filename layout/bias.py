"""Draws the bias block `bias` of analog/bias.spice on SKY130 and writes its GDS.

    python3 layout/bias.py build/layout/bias.gds

Floorplan, bottom to top: the VSS rail, the row of mirror units, the row of cascodes, and one
channel of metal 3 rows over them that the whole block shares. The mirror units of every branch
stand in one array on the rail, a dummy at each end, and each branch's cascode sits over its own
units. The switches and the enable stand at the left, NMOS on the rail and PMOS hanging from a
short VDDA rail under the channel, each PMOS over the NMOS whose source and drain nets it
shares, so that their stubs share their columns. The reference resistor lies along the channel
over the ref units.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (DEVICE_TOP, DIFF, LI, LICON, LICON_PITCH, MCON, MET1, MET1_LABEL, MET2, MET3,  # noqa: E402
                 MET3_LABEL, NPC, NSDM, NWELL, POLY, RAIL_HIGH, SBAR, SD, TRACK_PITCH, TRACK_W,
                 Drawing, Mos, Row, finger, poly_resistor, schematic_devices, stub, tap_strip,
                 via1, width, write_gds)

SCHEMATIC = Path(__file__).resolve().parent.parent / "analog" / "bias.spice"
DEVICES, _, RESISTORS = schematic_devices(SCHEMATIC)

# mirror units in the array, left to right by drain net; pu and p0 hold one unit each, so the
# diffusion breaks between them
ORDER = ["dref", "dpu", "dp0", "dfu", "df0", "dp1", "df1", "dp2", "df2", "dp3", "df3", "dp4", "df4"]
UNIT_W, UNIT_L = 1.5, 2.0
PITCH = UNIT_L + SD
DIFF_SPACE = 0.27

# channel rows, bottom to top; a row holds several nets where their spans do not meet
ROWS = {"EN": 0, "ICP0": 0, "ICP1": 0, "ICP2": 0, "ICP3": 0, "ICP4": 0,
        "enb": 1, "icpb0": 1, "icpb1": 1, "icpb2": 1, "icpb3": 1, "icpb4": 1, "IPD": 1,
        "cg0": 2, "cg1": 3, "cg2": 4, "cg3": 5, "cg4": 6,
        "IREF": 7, "MIR": 8, "IFD": 8}
PORT_TRACKS = ["EN", "ICP0", "ICP1", "ICP2", "ICP3", "ICP4", "IPD", "IFD", "IREF"]
CASCODE_Y = 3.45       # cascode row base: its source bar 0.2 um over the mirrors' drain bars
RESISTOR_DROP = 1.12   # the resistor's axis under the top channel row


def unit_counts(path=SCHEMATIC):
    """Mirror units for each drain net, every instance counted m times; each must be the
    schematic's W 1.5 L 2 unit under MIR on VSS."""
    counts = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("xm_"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        drain, gate, source = words[1:4]
        if (float(params["w"]), float(params["l"])) != (UNIT_W, UNIT_L) or (gate, source) != ("MIR", "VSS"):
            raise SystemExit(f"layout: {words[0]} is not a mirror unit")
        counts[drain] = counts.get(drain, 0) + int(params.get("m", 1))
    if sorted(counts) != sorted(ORDER):
        raise SystemExit(f"layout: the array order {ORDER} does not match the mirrors {sorted(counts)}")
    return counts


def strips(counts):
    """The array's diffusions as lists of strip nets, a finger between each neighbouring pair;
    a dummy finger between two VSS strips at each end."""
    segments = [["VSS", "VSS"]]
    for net in ORDER:
        left = counts[net]
        if segments[-1][-1] != "VSS":
            segments.append([net, "VSS"])
            left -= 1
        segments[-1] += [net, "VSS"] * (left // 2)
        if left % 2:
            segments[-1].append(net)
    last = segments[-1]
    if last[-1] != "VSS" and len(last) % 2 and set(last) == {last[0], "VSS"}:
        # a lone net's segment that would end on a drain starts on a source instead
        segments[-1] = ["VSS" if net == last[0] else last[0] for net in last]
    if segments[-1][-1] != "VSS":
        raise SystemExit("layout: the array must end on a source strip")
    segments[-1].append("VSS")
    return segments


def cascode_of(net):
    found = [spec for spec in DEVICES.values() if spec[0].startswith("xc_") and spec[5]["S"] == net]
    if len(found) != 1:
        raise SystemExit(f"layout: no single cascode on {net}")
    return found[0]


def mirror_array(d, x0, segments):
    """The units, finger by finger as the kit's Mos draws them, with each group's drains on
    a metal 1 bar of its own. Returns the x of each strip by net, and the array's right end."""
    fw = UNIT_W
    gb = fw + 0.16
    db = gb + 0.63
    count = int((fw - 0.16 - 0.17) / LICON_PITCH) + 1
    span = 0.17 + (count - 1) * LICON_PITCH
    c0 = (fw - span) / 2
    columns = {}
    gates = []                    # (x of the gate, gate net)
    x = x0
    ends = []
    for s, nets in enumerate(segments):
        dw = (len(nets) - 1) * PITCH + SD
        d.rect(DIFF, x, 0, x + dw, fw)
        ends.append((x, x + dw))
        for j, net in enumerate(nets):
            cx = x + SD / 2 + j * PITCH
            columns.setdefault(net, []).append(cx)
            for i in range(count):
                y = c0 + i * LICON_PITCH
                d.rect(LICON, cx - 0.085, y, cx + 0.085, y + 0.17)
                d.rect(MCON, cx - 0.085, y, cx + 0.085, y + 0.17)
            d.rect(LI, cx - 0.085, c0 - 0.09, cx + 0.085, c0 + span + 0.09)
            if net == "VSS":
                outer = (s == 0 and j == 0) or (s == len(segments) - 1 and j == len(nets) - 1)
                top = gb + 0.33 if outer else c0 + span + 0.06
                d.rect(MET1, cx - 0.145, RAIL_HIGH, cx + 0.145, top)
            else:
                d.rect(MET1, cx - 0.16, c0 - 0.06, cx + 0.16, c0 + span + 0.06)
                vy = c0 + span - 0.085
                via1(d, cx, vy)
                d.rect(MET2, cx - 0.16, vy - 0.16, cx + 0.16, db + 0.33, net)
                via1(d, cx, db + 0.165)
            if j + 1 < len(nets):
                gate = "VSS" if net == "VSS" and nets[j + 1] == "VSS" else "MIR"
                gates.append((x + SD + j * PITCH, gate, cx))
        x += dw + DIFF_SPACE
    right = x - DIFF_SPACE
    d.rect(NSDM, x0 - 0.125, -0.125, right + 0.125, fw + 0.125)

    # gates: one contacted poly bar under MIR, and each dummy tied to its outer source strip
    for g, _, _ in gates:
        d.rect(POLY, g, -0.13, g + UNIT_L, gb + 0.33)
    mir = [g for g, net, _ in gates if net == "MIR"]
    centres = [g + UNIT_L / 2 for g in mir]
    d.rect(POLY, mir[0], gb, mir[-1] + UNIT_L, gb + 0.33)
    for c in centres:
        d.rect(LICON, c - 0.085, gb + 0.08, c + 0.085, gb + 0.25)
        d.rect(MCON, c - 0.085, gb + 0.08, c + 0.085, gb + 0.25)
    d.rect(NPC, centres[0] - 0.185, gb - 0.02, centres[-1] + 0.185, gb + 0.35)
    d.rect(LI, centres[0] - 0.165, gb + 0.08, centres[-1] + 0.165, gb + 0.25)
    d.rect(MET1, centres[0] - 0.145, gb, centres[-1] + 0.145, gb + 0.33)
    for g, net, strip_x in gates:
        if net != "VSS":
            continue
        c = g + UNIT_L / 2
        outer = x0 + SD / 2 if strip_x == x0 + SD / 2 else strip_x + PITCH
        d.rect(LICON, c - 0.085, gb + 0.08, c + 0.085, gb + 0.25)
        d.rect(MCON, c - 0.085, gb + 0.08, c + 0.085, gb + 0.25)
        d.rect(NPC, c - 0.185, gb - 0.02, c + 0.185, gb + 0.35)
        d.rect(LI, c - 0.165, gb + 0.08, c + 0.165, gb + 0.25)
        d.rect(MET1, min(c, outer) - 0.145, gb, max(c, outer) + 0.145, gb + 0.33)

    # each group's drain bar
    for net, xs in columns.items():
        if net != "VSS":
            d.rect(MET1, min(xs) - 0.16, db, max(xs) + 0.16, db + 0.33)
    return columns, right, (gb + 0.165, db + 0.165)


def build():
    return drawing().cell


def drawing():
    d = Drawing("bias")
    pins = []                   # (net, x, y, via 1 at y)

    def place(row, spec, x, s_via=True):
        name, kind, w, l, nf, nets = spec
        s_rail = nets["S"] in ("VSS", "VDDA")
        dev = Mos(d, name, kind, w, l, nf, x, row, nets, s_rail, 0.4, s_via)
        for terminal in ("G", "D") if s_rail else ("G", "D", "S"):
            x_t, y_t = dev.reach(terminal)
            pins.append((nets[terminal], x_t, y_t, terminal == "S" and s_via))
        return dev

    # switches and enable: NMOS on the rail, each PMOS over the NMOS that shares its drain
    clusters = [(["xen_n", "xoff_ref", "xoff_mir"], ["xen_p"])]
    clusters += [([f"xinv{k}_n", f"xtg{k}_n", f"xoff{k}"], [f"xinv{k}_p", f"xtg{k}_p"]) for k in range(5)]
    fw_n = max(finger(DEVICES[n]) for names, _ in clusters for n in names)
    fw_p = max(finger(DEVICES[p]) for _, names in clusters for p in names)
    row_y = [fw_n + DEVICE_TOP + 0.7 + k * TRACK_PITCH for k in range(max(ROWS.values()) + 1)]
    # The PMOS hang low enough to tuck under the channel, yet a PMOS gate's stub down to
    # row 1 must clear the stub of the NMOS gate under it, which ends on row 0.
    y_p = row_y[0] + 0.185 + 0.14 + 0.185 + fw_p + 0.16 + 0.165 + 0.005
    nrow, prow = Row(0.0, True), Row(y_p, False)
    x = 0.0
    for nmos, pmos in clusters:
        for name, above in zip(nmos, pmos + [None] * len(nmos)):
            place(nrow, DEVICES[name], x)
            if above is not None:
                place(prow, DEVICES[above], x)
                x_pmos = x + width(DEVICES[above]) - 0.6
            x += width(DEVICES[name])
    x_switch = x

    # mirror array and the cascodes over it
    counts = unit_counts()
    x_array = x_switch + 1.0
    columns, x_right, (gate_y, drain_y) = mirror_array(d, x_array, strips(counts))
    crow = Row(CASCODE_Y, True)
    specs = [cascode_of(net) for net in ORDER]
    joins = [columns[net][0] for net in ORDER]      # each group's first drain strip
    wanted = [x_j - SD / 2 for x_j in joins]
    at = list(wanted)
    for i in range(len(ORDER) - 2, -1, -1):          # a single unit's cascode gives way leftward
        at[i] = min(wanted[i], at[i + 1] - width(specs[i]))
    for i in range(1, len(ORDER)):
        if at[i] < at[i - 1] + width(specs[i - 1]) - 1e-6:
            raise SystemExit(f"layout: the cascodes of {ORDER[i - 1]} and {ORDER[i]} overlap")
    for spec, x_c, x_j in zip(specs, at, joins):
        dev = place(crow, spec, x_c, s_via=False)
        pins.remove(next(p for p in pins if p[0] == spec[5]["S"]))
        s_x, s_y = dev.reach("S")
        if abs(s_x - x_j) > 1e-6:
            d.rect(MET1, min(s_x, x_j) - 0.16, CASCODE_Y + SBAR[0], max(s_x, x_j) + 0.16,
                   CASCODE_Y + SBAR[1])
        via1(d, x_j, s_y)
        d.rect(MET2, x_j - 0.16, drain_y - 0.16, x_j + 0.16, s_y + 0.16, spec[5]["S"])

    # the mirror's gate climbs beside the source strip nearest the middle of the gap between
    # the ref and pu cascodes
    middle = (at[0] + width(specs[0]) + at[1]) / 2
    x_mir = min(columns["VSS"], key=lambda x: abs(x - middle))
    if not at[0] + width(specs[0]) < x_mir < at[1]:
        raise SystemExit("layout: the mirror gate's climb is not in the gap over the ref units")
    pins.append(("MIR", x_mir, gate_y, True))

    # reference resistor along the channel, its MIR head beside the mirror gate's climb
    (length,) = [spec[1] for spec in RESISTORS.values()]
    (_, _, nets), = RESISTORS.values()
    y_r = row_y[-1] - RESISTOR_DROP
    x0 = x_mir - 1.5 - length - 1.0
    heads = poly_resistor(d, x0, y_r, length, 0.35, across=True)
    if nets[1] != "MIR":
        raise SystemExit("layout: the resistor's second node is no longer MIR")
    for (x_h, y_h), net in zip(heads, nets):
        via1(d, x_h, y_h)
        pins.append((net, x_h, y_h, False))

    # rails, taps and the n-well
    tap_strip(d, -0.6, x_right + 0.6, 0.0, True, False)
    tap_strip(d, -0.6, x_pmos, y_p, False, True)
    d.rect(NWELL, -1.2, y_p - fw_p - 0.6, x_pmos + 0.6, y_p + 1.9)
    d.label(MET1_LABEL, "VSS", 0.0, -1.3)
    d.label(MET1_LABEL, "VDDA", 0.0, y_p + 1.3)

    # stubs to the rows, then one track for each net
    spans = {}
    for net, x, y, start_via in pins:
        if net in ("VSS", "VDDA"):
            continue
        stub(d, net, x, y, row_y[ROWS[net]], start_via)
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        ty = row_y[ROWS[net]]
        left = min(xs) - 0.2
        right = max(max(xs) + 0.2, left + 1.0)
        d.rect(MET3, left, ty - TRACK_W / 2, right, ty + TRACK_W / 2, net)
        if net in PORT_TRACKS:
            d.label(MET3_LABEL, net, left + 0.1, ty)
    d.check_shorts()
    return d


if __name__ == "__main__":
    write_gds(sys.argv, build)
