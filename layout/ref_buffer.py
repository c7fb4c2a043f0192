"""Draws the reference buffer `ref_buffer` of analog/ref_buffer.spice on SKY130 and writes its GDS.

    python3 layout/ref_buffer.py build/layout/ref_buffer.gds
"""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (DEVICE_TOP, LI, MCON, MET1, MET1_LABEL, MET2, MET3, NWELL, RAIL_HIGH, RAIL_LOW,  # noqa: E402
                 SBAR, STUB_W, TRACK_PITCH, TRACK_W, Drawing, Mos, Row, diffusion, finger,
                 kit_cell, schematic_devices, standard_cells, stub, tap_strip, via1, via2,
                 write_gds)

SCHEMATIC = Path(__file__).resolve().parent.parent / "analog" / "ref_buffer.spice"
DEVICES, _, _ = schematic_devices(SCHEMATIC)
CELLS = standard_cells(SCHEMATIC)

# device columns, left to right, as (NMOS, PMOS)
COLUMNS = [("xm2", "xm1"), ("xm4", "xm3"), ("xm26", "xm25"), ("xm28", "xm27"),
           ("xm6", "xm5"), ("xm8", "xm7"), ("xm10", "xm9"), ("xm12", "xm11"),
           ("xm14", "xm13"), ("xm16", "xm15"), ("xm18", "xm17"), ("xm20", "xm19"),
           ("xm24", "xm22"), ("xm23", "xm21")]
# channel rows of the nets that run between columns, bottom to top
TRACKS = {"rin_b": 0, "rc_b": 0, "d1": 0, "d3": 0, "qd1": 0, "qd3": 0,
          "d2": 1, "qd2": 1, "clr_b": 1,
          "rin": 2, "q_b": 2}
PORTS_ON_RISERS = ("REF", "REFCLK", "Q")
MET2_LABEL = (69, 5)
GAP = 0.35           # a gate bar's end to the next column's first source strip: 0.215 of metal 1
JOG = 0.5            # the NAND's inner node jogs this far beyond the lower NMOS's gate stub
RISE = 0.225         # VDDD rail to the flops' VPWR rail: 0.39 of nsdm spacing to the tap cell

# flip-flop pins, in the kit cell's own coordinates (sky130_fd_sc_hd__dfrtp_2)
FLOP_WIDTH, FLOP_HEIGHT = 9.66, 2.72
TAP_WIDTH = 0.46
CLK_MCON = (0.15, 1.445, 0.32, 1.615)
CLK_BAR = (0.09, 1.39, 0.38, 1.67)
CLK_VIA_Y = 1.53
RESET_FILL = (7.045, 0.735, 7.635, 1.28)      # joins the cell's two RESET_B metal 1 pieces
RESET_VIA = (7.34, 1.15)
D_TIE = (1.355, 2.45, 1.68, 2.635)            # D's local interconnect up to the VPWR rail
Q_MCON = (8.88, 0.425, 9.05, 0.595)
Q_PAD = (8.80, 0.38, 9.13, 0.64)
Q_VIA = (8.965, 0.51)


def gate_reach(spec):
    return diffusion(spec) + 0.4


def column_plan():
    """Each column's x, its gates' reach from that x (both devices' gate stubs share it), and
    whether its NMOS drain feeds the next NMOS's source (the NAND's jog); and the rows' width."""
    plan, x = [], 0.0
    for index, (n, p) in enumerate(COLUMNS):
        nspec, pspec = DEVICES[n], DEVICES[p]
        reach = max(gate_reach(nspec), gate_reach(pspec))
        jogged = (index + 1 < len(COLUMNS)
                  and nspec[5]["D"] == DEVICES[COLUMNS[index + 1][0]][5]["S"])
        plan.append((x, n, p, reach, jogged))
        x += reach + (JOG + 0.2 if jogged else GAP)
    return plan, x


def drawing():
    d = Drawing("ref_buffer")
    plan, width = column_plan()

    # rows: NMOS on VSS at y = 0, the channel, PMOS under VDDD at y_p
    fw_n = max(finger(DEVICES[n]) for _, n, _, _, _ in plan)
    fw_p = max(finger(DEVICES[p]) for _, _, p, _, _ in plan)
    rows = 1 + max(TRACKS.values())
    track_y = [fw_n + DEVICE_TOP + 0.7 + k * TRACK_PITCH for k in range(rows)]
    y_p = track_y[-1] + 0.7 + fw_p + DEVICE_TOP
    nrow, prow = Row(0.0, True), Row(y_p, False)

    placed = {}
    for x0, n, p, reach, jogged in plan:
        for name, row in ((n, nrow), (p, prow)):
            _, kind, w, l, nf, nets = DEVICES[name]
            s_rail = nets["S"] in ("VSS", "VDDD")
            g_ext = reach - diffusion(DEVICES[name])
            placed[name] = Mos(d, name, kind, w, l, nf, x0, row, nets, s_rail, g_ext, s_via=False)

    # the NAND's inner node: the lower NMOS's drain bar to the upper one's source bar
    for x0, n, p, reach, jogged in plan:
        if jogged:
            below = placed[n]
            above = placed[next(c[1] for c in plan if c[0] > x0)]
            net = DEVICES[n][5]["D"]
            x = below.frame.x(below.g_x + JOG)
            f, g = below.frame, above.frame
            d.rect(MET1, f.x(below.columns["D"][-1]), f.y(below.d_y - 0.165), x + 0.16,
                   f.y(below.d_y + 0.165))
            d.rect(MET1, x - 0.16, g.y(SBAR[0]), g.x(above.columns["S"][0]), g.y(SBAR[1]))
            for y in (f.y(below.d_y), g.y(sum(SBAR) / 2)):
                via1(d, x, y)
            d.rect(MET2, x - 0.16, g.y(sum(SBAR) / 2) - 0.16, x + 0.16, f.y(below.d_y) + 0.16, net)

    # terminals to their tracks, or straight from NMOS to PMOS for the nets with no track
    spans = {}
    risers = {}
    for x0, n, p, reach, jogged in plan:
        for terminal in ("G", "D"):
            nets = {DEVICES[name][5][terminal] for name in (n, p)}
            for name in (n, p):
                net = DEVICES[name][5][terminal]
                if terminal == "D" and jogged and name == n:
                    continue
                x, y = placed[name].reach(terminal)
                if net in TRACKS:
                    stub(d, net, x, y, track_y[TRACKS[net]])
                    spans.setdefault(net, []).append(x)
                elif len(nets) == 1:
                    risers.setdefault(net, []).append((x, y))
                else:
                    raise SystemExit(f"layout: {name}'s {terminal} ({net}) has no track")
    for net, ends in risers.items():
        (x, y1), (x2, y2) = ends
        if abs(x - x2) > 1e-6:
            raise SystemExit(f"layout: {net}'s NMOS and PMOS terminals are not in one line")
        d.rect(MET2, x - STUB_W / 2, min(y1, y2) - 0.185, x + STUB_W / 2, max(y1, y2) + 0.185, net)
        if net in PORTS_ON_RISERS:
            d.label(MET2_LABEL, net, x, (track_y[0] + track_y[-1]) / 2)

    # flip-flop row, its VPWR rail on VDDD, REFI's flop to the left of the tap, REFL's right
    y_v = y_p - RAIL_LOW + RISE
    clk = risers["rck"]
    x_axis = clk[0][0]
    if sorted(CELLS) != ["xrefi", "xrefl"] or len(set(CELLS.values())) != 1:
        raise SystemExit("layout: the two outputs' flip-flops must be one kit cell")
    flop = kit_cell(CELLS["xrefi"])
    tap = kit_cell("sky130_fd_sc_hd__tapvpwrvgnd_1")
    top = y_v + FLOP_HEIGHT
    half = TAP_WIDTH / 2
    d.cell.add(gdstk.Reference(flop, (x_axis - half, top), rotation=math.pi))
    d.cell.add(gdstk.Reference(flop, (x_axis + half, top), x_reflection=True))
    d.cell.add(gdstk.Reference(tap, (x_axis - half, top), x_reflection=True))

    def at(side, x, y):
        return x_axis + side * (half + x), top - y

    def box(side, layer, corners, net=None):
        (x1, y1), (x2, y2) = at(side, *corners[:2]), at(side, *corners[2:])
        d.rect(layer, x1, y1, x2, y2, net)

    flop_pins = {-1: ("rin", "REFI"), 1: (DEVICES[COLUMNS[-1][1]][5]["D"], "REFL")}
    reset_pins = {}
    for side, (reset, out) in flop_pins.items():
        box(side, MCON, CLK_MCON)
        box(side, MET1, CLK_BAR)
        box(side, MET1, RESET_FILL)
        box(side, LI, D_TIE)
        box(side, MCON, Q_MCON)
        box(side, MET1, Q_PAD)
        x, y = at(side, *Q_VIA)
        via1(d, x, y)
        d.rect(MET2, x - STUB_W / 2, y - 0.16, x + STUB_W / 2, top + 0.24, out)
        d.label(MET2_LABEL, out, x, top)
        x, y = at(side, *RESET_VIA)
        via1(d, x, y)
        reset_pins[reset] = (x, y)
    left, right = at(-1, CLK_BAR[2], 0)[0], at(1, CLK_BAR[2], 0)[0]
    _, y_clk = at(1, 0, CLK_VIA_Y)
    d.rect(MET1, left, at(1, 0, CLK_BAR[1])[1], right, at(1, 0, CLK_BAR[3])[1])
    via1(d, x_axis, y_clk)
    (x, y_low), _ = sorted(clk, key=lambda end: end[1])
    d.rect(MET2, x - 0.16, y_low - 0.185, x + 0.16, y_clk + 0.16, "rck")

    # resets: rin rises between the REFCLK buffer and the delay line, clr_b on the upper NAND
    # PMOS's drain strip, and each turns along its flop to the pin
    xm27, xm5 = placed["xm27"], placed["xm5"]
    x_rin = (xm27.reach("G")[0] + xm5.reach("D")[0]) / 2
    ty = track_y[TRACKS["rin"]]
    via2(d, x_rin, ty)
    spans["rin"].append(x_rin)
    pmos_nand = placed[next(p for x0, n, p, reach, jogged in plan if jogged)]
    x_clr, y_clr = pmos_nand.reach("D")
    for net, x, y_start in (("rin", x_rin, ty), (flop_pins[1][0], x_clr, y_clr)):
        x_pin, y_pin = reset_pins[net]
        if x_pin > x:
            raise SystemExit(f"layout: {net} rises right of its RESET_B pin")
        d.rect(MET2, x - STUB_W / 2, y_start - 0.185, x + STUB_W / 2, y_pin + 0.185, net)
        d.rect(MET2, x_pin - 0.16, y_pin - 0.185, x + STUB_W / 2, y_pin + 0.185, net)

    # tracks
    for net, xs in spans.items():
        ty = track_y[TRACKS[net]]
        low = min(xs) - 0.2
        d.rect(MET3, low, ty - TRACK_W / 2, max(max(xs) + 0.2, low + 1.0), ty + TRACK_W / 2, net)

    # rails, taps and wells; a metal 2 strap at the right end takes the flops' VGND to VSS
    x_left, x_strap = -0.3, width + 0.3
    x_right = x_strap + 0.6
    tap_strip(d, x_left, x_right, 0.0, True, False)
    tap_strip(d, x_left, x_right, y_p, False, True)
    d.rect(MET1, x_axis - half - FLOP_WIDTH, y_p - RAIL_HIGH, x_axis + half + FLOP_WIDTH, y_v)
    d.rect(NWELL, x_left - 0.3, y_p - fw_p - 0.6, x_right + 0.3, y_p - RAIL_LOW + 0.3)
    d.rect(MET1, x_axis + half, top - 0.24, x_right, top + 0.24)
    d.rect(MET2, x_strap - 0.3, (RAIL_LOW + RAIL_HIGH) / 2 - 0.3, x_strap + 0.3, top + 0.24, "VSS")
    for y in ((RAIL_LOW + RAIL_HIGH) / 2, top):
        for dx in (-0.16, 0.16):
            via1(d, x_strap + dx, y)
    d.label(MET1_LABEL, "VSS", x_left + 0.3, (RAIL_LOW + RAIL_HIGH) / 2)
    d.label(MET1_LABEL, "VDDD", x_left + 0.3, y_p - (RAIL_LOW + RAIL_HIGH) / 2)
    d.check_shorts()
    return d


def build():
    return drawing().cell


if __name__ == "__main__":
    write_gds(sys.argv, build)
