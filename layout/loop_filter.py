"""Draws the loop filter of analog/loop_filter.spice on SKY130: python3 layout/loop_filter.py OUT.gds"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (DEVICE_TOP, MET1, MET1_LABEL, MET2, MET3, MET3_LABEL, MET4, NWELL, RAIL_HIGH,  # noqa: E402
                 RAIL_LOW, SBAR, SD, TRACK_PITCH, TRACK_W, Drawing, Mos, Row, diffusion, finger,
                 mim, mim_rect, poly_resistor, schematic_devices, stub, tap_strip, via1, via2,
                 via3, width, write_gds)

SCHEMATIC = Path(__file__).resolve().parent.parent / "analog" / "loop_filter.spice"
DEVICES, UNITS, RESISTORS = schematic_devices(SCHEMATIC)
WIDTHS = {name: float(w) for name, w in
          re.findall(r"^(x\w+) .*res_high_po w=([\d.]+)", SCHEMATIC.read_text(), re.M)}
# C2 as the schematic gives it, width along x and length along y
C2_SIZE = tuple(float(v) for v in
                re.search(r"^xc2 .*cap_mim_m3_1 w=([\d.]+) l=([\d.]+)", SCHEMATIC.read_text(), re.M).groups())

# rows, left to right: VCTRL's devices, VC1's, the select and keeper devices, the decode
PMOS_ROW = ["xdum_ct", "xp_ct_l", "xp_ct_m", "xp_ct_h", "xp_c1_l", "xp_c1_m", "xp_c1_h", "xdum_c1",
            "xkeep", "xi0p", "xi1p", "xnlpa", "xnlpb", "xilp", "xnmpa", "xnmpb", "ximp", "xnhpa",
            "xnhpb", "xihp", "xnopa", "xnopb", "xiap"]
NMOS_ROW = ["xn_ct", "xn_c1", "xsel_l", "xsel_m", "xsel_h", "xi0n", "xi1n", "xnlna", "xnlnb",
            "xiln", "xnmna", "xnmnb", "ximn", "xnhna", "xnhnb", "xihn", "xnona", "xnonb", "xian"]
SWITCH = "xsw"
# Channel rows, bottom to top; nets on one row keep apart along it. Nets whose pins are mostly
# on the PMOS row run high, so few stubs cross. The switch's fingers hang over the upper rows,
# which end short of it, and any_b runs lowest to reach its gate.
CHANNEL = [["any_b", "l_x", "m_x", "h_x"], ["bus_n"], ["any"], ["en_l"], ["en_m"], ["en_h"],
           ["v0_b"], ["v1_b"], ["VSET0"], ["VSET1"], ["en_l_b"], ["en_m_b"], ["en_h_b"],
           ["VC1", "nor_x"], ["tap_l"], ["tap_m"], ["tap_h"]]
# An NMOS whose source strips sit one short gate from its drains: the source's stub leaves
# from the bar's left end, beyond the diffusion.
SOURCE_OUT = {"xn_c1"}
# VCTRL stays out of the channel: its devices' source bars (and the dummy's drain bar) meet a
# metal 2 spine that drops from R3's head past the left end of both rows.
VCTRL_DEVICES = ["xdum_ct", "xp_ct_l", "xp_ct_m", "xp_ct_h", "xn_ct"]
SOURCE_STUB = 0.45
# Ladder: segment k is strips 2k-2 and 2k-1 in parallel. Each joint is a metal 1 bar over the
# heads of the strips it joins, on top (True) or at the bottom.
JOINTS = [("VSS", True, 0, 1), ("lad1", False, 0, 3), ("lad2", True, 2, 5), ("tap_l", False, 4, 7),
          ("tap_m", True, 6, 9), ("tap_h", False, 8, 11), ("lad6", True, 10, 13),
          ("lad7", False, 12, 15), ("lad8", True, 14, 15)]
LADDER_PITCH = 7.2     # strips 5.73 um, rpm 0.29 beyond them and 0.89 apart (rpm.2 0.84)
LADDER_GAP = 0.7       # the strips' psdm 0.38 from the rail's (psdm.1)
R_PITCH = 2.9          # R1 and R3: rpm 1.99 um wide, 0.91 apart
BAND_GAP = 1.2         # from the VDDA rail's well to R3's rpm
PLATE = 0.2            # metal 3 beyond each capm
CAP_GAP = 0.84         # capm spacing
STUB_KEEP = 1.2        # a device keeps this far from a stub that crosses its row


def spec(name):
    return DEVICES[name]


def strip_lengths():
    """Length of each of the sixteen ladder strips, segment by segment from the VSS end."""
    lengths = []
    for k in range(1, 9):
        pair = [RESISTORS[f"xrl{k}{half}"] for half in "ab"]
        nets = {tuple(sorted(part[2])) for part in pair}
        if len(nets) != 1 or pair[0][1] != pair[1][1]:
            raise SystemExit(f"layout: ladder segment {k} is not two equal strips in parallel")
        lengths += [pair[0][1]] * 2
    return lengths


def joint_nets():
    """The joint nets as the schematic names them, so a renamed node is caught here."""
    ends = {}
    for k in range(1, 9):
        ends[k] = set(RESISTORS[f"xrl{k}a"][2])
    for net, _, first, last in JOINTS:
        segments = {first // 2 + 1, last // 2 + 1}
        if not all(net in ends[k] for k in segments):
            raise SystemExit(f"layout: ladder joint {net} is not on segments {sorted(segments)}")


def channel_pins(spec, x, g_ext=0.4):
    """(net, x, terminal) of each stub that a device at x sends into the channel, as Mos
    reaches them: the first source and drain strips and the gate beyond the diffusion."""
    name, _, _, l, nf, nets = spec
    reach = {"S": x - SOURCE_STUB if name in SOURCE_OUT else x + SD / 2,
             "D": x + SD / 2 + l + SD, "G": x + diffusion(spec) + g_ext}
    terminals = ("G", "D") if nets["S"] in ("VSS", "VDDA") else ("G", "D", "S")
    return [(nets[t], reach[t], t) for t in terminals if nets[t] not in ("VSS", "VDDA", "VCTRL")]


def build():
    return drawing().cell


def drawing():
    d = Drawing("loop_filter")
    joint_nets()
    pins = []                       # (net, x, y, via1 at y)

    def place(row, name, x, g_ext=0.4):
        name, kind, w, l, nf, nets = spec(name)
        s_rail = nets["S"] in ("VSS", "VDDA")
        out = name in SOURCE_OUT
        dev = Mos(d, name, kind, w, l, nf, x, row, nets, s_rail, g_ext,
                  s_via=not out and name not in VCTRL_DEVICES)
        for terminal in ("G", "D") if s_rail else ("G", "D", "S"):
            x_t, y_t = dev.reach(terminal)
            if terminal == "S" and out:
                x_t = x - SOURCE_STUB
                d.rect(MET1, x_t - 0.16, SBAR[0], x + SD / 2, SBAR[1])
            pins.append((nets[terminal], x_t, y_t, terminal == "S"))
        return dev

    # rows and channel
    lengths = strip_lengths()
    fw_n = max(finger(spec(n)) for n in NMOS_ROW)
    fw_p = max(finger(spec(n)) for n in PMOS_ROW)
    sw = spec(SWITCH)
    n_top = fw_n + DEVICE_TOP
    rows_y = [n_top + 0.7 + k * TRACK_PITCH for k in range(len(CHANNEL))]
    y_p = rows_y[-1] + 0.7 + fw_p + DEVICE_TOP
    nrow, prow = Row(0.0, True), Row(y_p, False)

    def row_y(net):
        for k, nets in enumerate(CHANNEL):
            if net in nets:
                return rows_y[k]
        raise SystemExit(f"layout: net {net} has no channel row")

    pitch = UNITS["xc1_0"] + CAP_GAP
    x_right = 4 * pitch - CAP_GAP + 2 * PLATE     # the plate's width sets the block's
    x0 = 7.5                       # left of it: VCTRL's spine
    # the switch at the right end, its gate stub 1.3 um short of the plate's VSS strap
    x_sw = x_right - 2.4 - diffusion(sw)
    x_sw_end = x_sw + diffusion(sw) + 1.0

    # ladder strips under the VSS rail, right end under the switch
    ladder_top = RAIL_LOW - LADDER_GAP - 2.05
    ladder_x = x_right - WIDTHS["xrl1a"] / 2 - 0.29 - 15 * LADDER_PITCH
    strips = [ladder_x + i * LADDER_PITCH for i in range(16)]
    heads = []
    for xs, length in zip(strips, lengths):
        heads.append(poly_resistor(d, xs, ladder_top - length, length, WIDTHS["xrl1a"]))
    crossings = {}
    for net, top, first, last in JOINTS:
        y = heads[first][1 if top else 0][1]
        d.rect(MET1, strips[first] - 2.815, y - 1.0, strips[last] + 2.815, y + 1.0)
        if net == "VSS":
            d.rect(MET1, strips[first] - 2.815, y, strips[last] + 2.815, RAIL_LOW + 0.01)
        elif net.startswith("tap"):
            # up the gap next to the joint's last strip, or its middle for a top joint
            crossings[net] = ((strips[last - 2] + strips[last - 1]) / 2 if top
                              else (strips[first + 1] + strips[first + 2]) / 2, y)

    # switch: fingers hang lower than the rest of the PMOS row, over the channel's low rows
    dev_sw = Mos(d, SWITCH, sw[1], sw[2], sw[3], sw[4], x_sw, prow, sw[5], True)
    pins.append(("any_b", *dev_sw.reach("G"), False))
    # lad8 climbs from its joint to the switch's drain bar on three wide metal 2 straps
    lad8_y = heads[14][1][1]
    drain_y = dev_sw.reach("D")[1]
    columns = [dev_sw.frame.x(c) for c in dev_sw.columns["D"]]
    for cx in columns[-3:]:
        d.rect(MET2, cx - 0.5, lad8_y - 0.5, cx + 0.5, drain_y + 0.165, "lad8")
        for dy in (-0.3, 0.3):
            via1(d, cx, lad8_y + dy)
        via1(d, cx, drain_y)
    d.rect(MET1, min(columns[-3:]) - 0.5, lad8_y - 1.0, strips[15] + 2.815, lad8_y + 1.0)

    # NMOS row, kept off the taps' crossings and the lad8 straps
    keep_out = [cx for cx, _ in crossings.values()] + columns[-3:]
    rising = [(net, cx, row_y(net)) for net, (cx, _) in crossings.items()]
    rising += [("lad8", cx, drain_y) for cx in columns[-3:]]
    x = x0
    at_n = {}
    for name in NMOS_ROW:
        span = width(spec(name))
        while any(x - STUB_KEEP < k < x + span - 0.6 + STUB_KEEP for k in keep_out):
            x += 0.2
        place(nrow, name, x)
        at_n[name] = x
        rising += [(net, xp, row_y(net)) for net, xp, _ in channel_pins(spec(name), x)]
        x += span
    for net, (cx, y) in crossings.items():
        pins.append((net, cx, y, True))

    # PMOS row, each device nudged right until none of its stubs meets a rising one
    def meets(name, x):
        for net, xp, _ in channel_pins(spec(name), x):
            for other, xr, top in rising:
                if net != other and abs(xp - xr) < 0.52 and row_y(net) < top + 0.52:
                    return True
        return False

    at = {}
    x = x0
    for name in PMOS_ROW:
        while meets(name, x):
            x += 0.2
        at[name] = x
        place(prow, name, x)
        x += width(spec(name))
    if x > x_sw:
        raise SystemExit("layout: the PMOS row runs into the ladder switch")

    # rails, taps and wells; the dummies' gates tie to the VDDA rail
    left = x0 - 0.6
    tap_strip(d, left, x_right, 0.0, True, False)
    tap_strip(d, left, x_sw_end, y_p, False, True)
    d.rect(NWELL, left - 0.6, y_p - finger(sw) - DEVICE_TOP - 0.6, x_sw_end + 0.6, y_p - RAIL_LOW + 0.3)
    d.label(MET1_LABEL, "VSS", left + 0.3, (RAIL_LOW + RAIL_HIGH) / 2)
    d.label(MET1_LABEL, "VDDA", left + 0.3, y_p - (RAIL_LOW + RAIL_HIGH) / 2)
    for net, xg, yg, _ in [p for p in pins if p[0] == "VDDA"]:
        d.rect(MET2, xg - 0.185, yg - 0.185, xg + 0.185, y_p - RAIL_LOW - 0.1, "VDDA")
        via1(d, xg, y_p - (RAIL_LOW + RAIL_HIGH) / 2)
    pins[:] = [p for p in pins if p[0] != "VDDA"]

    # band: R3 low from the spine, R1 above it ending at VCP beside C2
    unit = UNITS["xc1_0"]
    c2_w, c2_l = C2_SIZE
    array_left, array_right = PLATE, x_right - PLATE
    band = y_p - RAIL_LOW + 0.3 + BAND_GAP
    y_r3 = band + WIDTHS["xr3"] / 2 + 0.29
    y_r1 = y_r3 + R_PITCH
    spine = x0 - 1.5
    vcp_x = array_right - c2_w - 2.3        # its via 3 pad 1.34 from C2's capm (capm.11)
    x_r3 = spine + 1.0
    x_r1 = vcp_x - 1.0 - RESISTORS["xr1"][1]
    if x_r1 - 2.5 < spine:
        raise SystemExit("layout: R1 reaches back over VCTRL's spine")
    r3 = poly_resistor(d, x_r3, y_r3, RESISTORS["xr3"][1], WIDTHS["xr3"], across=True)
    r1 = poly_resistor(d, x_r1, y_r1, RESISTORS["xr1"][1], WIDTHS["xr1"], across=True)
    for net, name in (("VCTRL", "xr3"), ("VC1", "xr1")):
        if net not in RESISTORS[name][2]:
            raise SystemExit(f"layout: {net} is no longer on {name}")
    (xa, ya), (xb, yb) = r3[1], r1[1]
    d.rect(MET1, xa - 0.6, ya - 0.6, xb + 0.6, ya + 0.6)
    d.rect(MET1, xb - 0.6, ya - 0.6, xb + 0.6, yb + 0.6)
    vcp = (xb, yb)

    # VCTRL's spine and the bars that reach it
    top = r3[0][1]
    bottom = sum(SBAR) / 2
    d.rect(MET2, spine - 0.185, bottom - 0.185, spine + 0.185, top + 0.185, "VCTRL")
    via1(d, spine, top)
    d.label(MET1_LABEL, "VCTRL", spine, top)
    bar = y_p - sum(SBAR) / 2
    last = at["xp_ct_h"] + SD / 2 + spec("xp_ct_h")[4] * (spec("xp_ct_h")[3] + SD) + 0.145
    d.rect(MET1, spine - 0.16, y_p - SBAR[1], last, y_p - SBAR[0])
    drain_bar = y_p - (finger(spec("xdum_ct")) + 0.79 + 0.165)
    d.rect(MET1, spine - 0.16, drain_bar - 0.165, at["xdum_ct"] + SD / 2 + spec("xdum_ct")[3] + SD,
           drain_bar + 0.165)
    d.rect(MET1, spine - 0.16, SBAR[0], at_n["xn_ct"] + SD / 2, SBAR[1])
    for y in (bar, drain_bar, bottom):
        via1(d, spine, y)

    # capacitors: C2 at the band's right end, C1 4 x 4 above it, one VSS plate under all
    c2_x = array_right - c2_w
    c2_y = band + PLATE
    mim_y = c2_y + c2_l + CAP_GAP
    patches = {}
    for r in range(4):
        for c in range(4):
            patches[(r, c)] = mim(d, array_left + c * pitch, mim_y + r * pitch, unit)
    c2_patch = mim_rect(d, c2_x, c2_y, c2_w, c2_l)
    plate_top = mim_y + 4 * pitch - CAP_GAP + PLATE
    d.rect(MET3, array_left - PLATE, mim_y - PLATE, array_right + PLATE, plate_top, "VSS")
    d.rect(MET3, c2_x - PLATE, c2_y - PLATE, x_right, mim_y, "VSS")
    # metal 3 under the whole gap to the array, so the two bottom plates read as one (capm.2b)
    d.rect(MET3, c2_x - 2.0, c2_y + c2_l - 1.0, x_right, mim_y, "VSS")

    # top plates: a metal 4 strap down each column and a bar across the bottom row
    centres = []
    for c in range(4):
        xs = (patches[(0, c)][0] + patches[(0, c)][2]) / 2
        d.rect(MET4, xs - 0.3, patches[(0, c)][1], xs + 0.3, patches[(3, c)][3])
        centres.append(xs)
    bar_y = (patches[(0, 0)][1] + patches[(0, 0)][3]) / 2
    d.rect(MET4, centres[0] - 0.3, bar_y - 0.3, centres[-1] + 0.3, bar_y + 0.3)

    # VCP: R1's head up to metal 4 and across to C2's patch
    via1(d, *vcp)
    d.rect(MET2, vcp[0] - 0.3, vcp[1] - 0.3, vcp[0] + 0.3, vcp[1] + 0.3)
    via2(d, *vcp)
    d.rect(MET3, vcp[0] - 0.3, vcp[1] - 0.3, vcp[0] + 0.3, vcp[1] + 0.3)
    via3(d, *vcp)
    c2_mid = ((c2_patch[0] + c2_patch[2]) / 2, (c2_patch[1] + c2_patch[3]) / 2)
    d.rect(MET4, vcp[0] - 0.3, vcp[1] - 0.3, c2_mid[0] + 0.3, vcp[1] + 0.3)
    d.rect(MET4, c2_mid[0] - 0.3, vcp[1] - 0.3, c2_mid[0] + 0.3, c2_mid[1] + 0.3)
    d.label(MET1_LABEL, "VCP", *vcp)

    # the plate's VSS strap down the right edge to the VSS rail
    strap = x_right - 0.5
    d.rect(MET3, strap - 0.5, (RAIL_LOW + RAIL_HIGH) / 2 - 0.3, strap + 0.5, mim_y, "VSS")
    for dx in (-0.25, 0.25):
        via2(d, strap + dx, (RAIL_LOW + RAIL_HIGH) / 2)
        via1(d, strap + dx, (RAIL_LOW + RAIL_HIGH) / 2)
    d.rect(MET2, strap - 0.5, RAIL_LOW, strap + 0.5, RAIL_HIGH)

    # stubs to the channel rows, then the tracks
    spans = {}
    for net, xp, yp, start_via in pins:
        if net == "VCTRL":
            continue
        stub(d, net, xp, yp, row_y(net), start_via)
        spans.setdefault(net, []).append(xp)

    # the VC1 dummy's source and drain stubs run side by side to one row: fill between them
    reach = {t: xp for _, xp, t in channel_pins(spec("xdum_c1"), at["xdum_c1"])}
    d.rect(MET2, reach["S"], row_y("VC1") - 0.185, reach["D"],
           y_p - finger(spec("xdum_c1")) - DEVICE_TOP + 0.35, "VC1")

    # VC1 rises from its row to the bottom bar of the top plates on metal 4
    riser, head = r1[0]
    via3(d, riser, row_y("VC1"))
    via1(d, riser, head)
    via2(d, riser, head)
    via3(d, riser, head)
    d.rect(MET2, riser - 0.3, head - 0.3, riser + 0.3, head + 0.3)
    d.rect(MET3, riser - 0.3, head - 0.3, riser + 0.3, head + 0.3)
    spans["VC1"].append(riser)
    d.rect(MET4, riser - 0.3, row_y("VC1") - 0.3, riser + 0.3, bar_y + 0.3)
    d.rect(MET4, min(riser, centres[0]) - 0.3, bar_y - 0.3, max(riser, centres[0]) + 0.3, bar_y + 0.3)

    for net, xs in spans.items():
        y = row_y(net)
        low = min(xs) - 0.2
        high = max(max(xs) + 0.2, low + 1.0)
        d.rect(MET3, low, y - TRACK_W / 2, high, y + TRACK_W / 2, net)
        if net in ("VSET0", "VSET1", "VC1"):
            d.label(MET3_LABEL, net, low + 0.1, y)
    d.check_shorts()
    return d


if __name__ == "__main__":
    write_gds(sys.argv, build)
