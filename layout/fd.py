"""Draws the frequency detector `fd` of analog/fd.spice on SKY130 and writes its GDS.

    python3 layout/fd.py build/layout/fd.gds

Floorplan, top to bottom: the port tracks REFI, IB and Q over the flip-flop row, the three kit
flip-flops upside down on the VDDD rail, the VDDD section (reset path, PHOK inverter and the
converter's hold gate: PMOS row, channel, NMOS row), the VSS rail that both sections share, and
the VDDA section upside down (enable drivers, switch drives, mirrors and switches: NMOS row,
channel, PMOS row on the VDDA rail). Each section pairs its devices in columns, PMOS over
NMOS. The flip-flops' outputs and resets drop to the channels on metal 4, and so does the
hold net from the VDDD channel to the VDDA one. The flip-flops' taps tie the VDDD well.
"""

import math
import os
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (DEVICE_TOP, LI, MCON, MET1, MET1_LABEL, MET2, MET3, MET3_LABEL, MET4, NWELL,  # noqa: E402
                 RAIL_HIGH, RAIL_LOW, SBAR, STUB_W, TRACK_PITCH, TRACK_W, Drawing, Mos, Row,
                 finger, schematic_devices, stub, tap_strip, via1, via2, via3, width, write_gds)

SCHEMATIC = Path(__file__).resolve().parent.parent / "analog" / "fd.spice"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd"
TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"
CELL_HEIGHT = 2.72
# the cells' widths in the kit's LEF
CELL_WIDTH = {"sky130_fd_sc_hd__dfrtp_1": 9.2, "sky130_fd_sc_hd__dfxtp_1": 7.36, TAP_CELL: 0.46}

# columns left to right, PMOS over NMOS
DIGITAL = [("xm17", "xm18"), ("xm20", "xm22"), ("xm19", "xm21"), ("xm11", "xm12"),
           ("xm14", "xm16"), ("xm13", "xm15"), ("xm9", "xm10"), ("xm7", "xm8"), ("xm5", "xm6"),
           ("xm1", "xm3"), ("xm2", "xm4")]
ANALOG = [("xm23", "xm24"), ("xm25", "xm26"), ("xm28", "xm30"), ("xm27", "xm29"),
          ("xm38", "xm46"), ("xm48", "xm49"), ("xm37", "xm41"), ("xm47", "xm42"),
          ("xm43", "xm45"), ("xm39", "xm40"), ("xm44", None), ("xm35", "xm36"),
          ("xm31", "xm33"), ("xm32", "xm34")]

# channel rows, bottom to top; nets on one row never overlap, and where a PMOS stub and an
# NMOS stub of two nets share a place, the PMOS net's row lies nearer the PMOS row
DIGITAL_ROWS = [["PHOK", "hold_mid", "loop_en_b", "both_2", "both_mid"],
                ["phok_b", "LOOP_EN", "both_3", "both_1", "dn"],
                ["hold", "reset_b"], ["reset_mid", "both_b"], ["up"]]
ANALOG_ROWS = [["up_b", "IFD", "dn_b"], ["hold", "up_mid", "src_up", "dn_mid"], ["up", "dn"],
               ["src_dn"], ["pgate"], ["VC1", "ndiode"], ["disable"], ["dn_on"], ["enable"]]

# flip-flop row, left to right: (instance, mirrored left to right)
FLOPS = [("xphok_ff", True), ("xup_ff", False), ("xdn_ff", False)]
# where each pin is reached, in the cell's own coordinates; li pins get a contact and a
# metal 1 pad clear of the cell's own metal 1
ACCESS = {
    "sky130_fd_sc_hd__dfrtp_1": {"CLK": (0.26, 1.46), "D": (1.645, 0.8), "RESET_B": (7.19, 1.03),
                                 "Q": (8.98, 1.88)},
    "sky130_fd_sc_hd__dfxtp_1": {"CLK": (0.265, 1.2), "D": (1.51, 0.93), "Q": (7.05, 1.95)},
}
METAL1_PINS = {"RESET_B"}
PORT_TRACKS = {"REFI", "IB", "Q"}       # on metal 3 over the flip-flops' VGND rail
DROPS = {"up": "both", "dn": "both", "reset_b": "digital", "PHOK": "digital"}
HOLD_X = 3.0                            # hold drops from the VDDD channel to the VDDA one here
LABELLED = {"LOOP_EN", "PHOK", "IFD", "VC1"}

DEVICES, _, _ = schematic_devices(SCHEMATIC)
SOURCE_REACH = 0.5      # a source bar off the rail is reached this far left of its strip


def kit_cells():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SystemExit("layout: PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / CELLS / "gds" / "sky130_fd_sc_hd.gds"
    if not path.is_file():
        raise SystemExit(f"layout: missing {path}")
    return gdstk.read_rawcells(str(path)), Path(root) / CELLS / "spice" / "sky130_fd_sc_hd.spice"


def flops(spice):
    """Each standard cell instance of the schematic as (name, cell, {pin: net})."""
    ports = {}
    for line in spice.read_text().splitlines():
        if line.lower().startswith(".subckt sky130_fd_sc_hd__"):
            words = line.split()
            ports[words[1]] = words[2:]
    found = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("x") or not words[-1].startswith("sky130_fd_sc_"):
            continue
        cell = words[-1]
        if cell not in ports or len(ports[cell]) != len(words) - 2:
            raise SystemExit(f"layout: {words[0]} does not match the kit's {cell}")
        found[words[0]] = (words[0], cell, dict(zip(ports[cell], words[1:-1])))
    return found


def columns_width(columns):
    return [max(width(DEVICES[name]) for name in pair if name) for pair in columns]


def build():
    return drawing()[0].cell


def drawing():
    d = Drawing("fd")
    raw, spice = kit_cells()
    instances = flops(spice)
    placed = {name for pair in DIGITAL + ANALOG for name in pair if name}
    if placed != set(DEVICES) or set(name for name, _ in FLOPS) != set(instances):
        raise SystemExit("layout: the columns and flip-flops do not hold exactly the schematic's devices")
    digital_p = [DEVICES[p] for p, _ in DIGITAL]
    digital_n = [DEVICES[n] for _, n in DIGITAL]
    analog_p = [DEVICES[p] for p, _ in ANALOG]
    analog_n = [DEVICES[n] for _, n in ANALOG if n]

    # heights, bottom up
    fw = {key: max(finger(s) for s in specs) for key, specs in
          (("ap", analog_p), ("an", analog_n), ("dn", digital_n), ("dp", digital_p))}
    y_ap = -RAIL_LOW
    analog_y = [y_ap + fw["ap"] + DEVICE_TOP + 0.7 + k * TRACK_PITCH for k in range(len(ANALOG_ROWS))]
    y_an = analog_y[-1] + 0.7 + fw["an"] + DEVICE_TOP
    y_dn = y_an - RAIL_HIGH - RAIL_LOW          # the two NMOS rows share one VSS rail
    digital_y = [y_dn + fw["dn"] + DEVICE_TOP + 0.7 + k * TRACK_PITCH for k in range(len(DIGITAL_ROWS))]
    y_dp = digital_y[-1] + 0.7 + fw["dp"] + DEVICE_TOP
    vddd_y = y_dp - (RAIL_LOW + RAIL_HIGH) / 2
    vss_y = y_dn + (RAIL_LOW + RAIL_HIGH) / 2
    vdda_y = y_ap + (RAIL_LOW + RAIL_HIGH) / 2
    top = vddd_y + CELL_HEIGHT

    rows = {"ap": Row(y_ap, True), "an": Row(y_an, False), "dn": Row(y_dn, True), "dp": Row(y_dp, False)}
    tracks = {"digital": {net: digital_y[k] for k, nets in enumerate(DIGITAL_ROWS) for net in nets},
              "analog": {net: analog_y[k] for k, nets in enumerate(ANALOG_ROWS) for net in nets}}
    spans = {}
    rails = {"VSS", "VDDA", "VDDD"}

    def reach(section, net, x):
        spans.setdefault((section, net), []).append(x)

    def place(spec, x, row, section):
        name, kind, w, l, nf, nets = spec
        s_rail = nets["S"] in rails
        dev = Mos(d, name, kind, w, l, nf, x, rows[row], nets, s_rail, s_via=False)
        for terminal in ("G", "D"):
            x_t, y_t = dev.reach(terminal)
            stub(d, nets[terminal], x_t, y_t, tracks[section][nets[terminal]])
            reach(section, nets[terminal], x_t)
        if not s_rail:
            f = dev.frame
            x_s = f.x(dev.columns["S"][0] - SOURCE_REACH)
            d.rect(MET1, x_s - 0.16, f.y(SBAR[0]), f.x(dev.columns["S"][0]), f.y(SBAR[1]))
            stub(d, nets["S"], x_s, f.y(sum(SBAR) / 2), tracks[section][nets["S"]], start_via=True)
            reach(section, nets["S"], x_s)
        return dev

    # flip-flop row: taps between the cells, upside down with VPWR on the VDDD rail
    x = 0.0
    pins = []                  # (net, x, y, pin)
    for name, mirrored in FLOPS + [(None, False)]:
        d.cell.add(gdstk.Reference(raw[TAP_CELL], (x, top), x_reflection=True))
        x += CELL_WIDTH[TAP_CELL]
        if name is None:
            break
        _, cell, nets = instances[name]
        cell_w = CELL_WIDTH[cell]
        if mirrored:
            d.cell.add(gdstk.Reference(raw[cell], (x + cell_w, top), rotation=math.pi))
        else:
            d.cell.add(gdstk.Reference(raw[cell], (x, top), x_reflection=True))
        for pin, (px, py) in ACCESS[cell].items():
            at_x = x + cell_w - px if mirrored else x + px
            pins.append((nets[pin], at_x, top - py, pin))
        x += cell_w
    flop_right = x

    # VDDD columns, then VDDA columns, each from its own left edge
    x = 1.3
    for (p, n), pitch in zip(DIGITAL, columns_width(DIGITAL)):
        place(DEVICES[p], x, "dp", "digital")
        place(DEVICES[n], x, "dn", "digital")
        x += pitch
    digital_right = x
    x = 0.3
    for (p, n), pitch in zip(ANALOG, columns_width(ANALOG)):
        place(DEVICES[p], x, "ap", "analog")
        if n:
            place(DEVICES[n], x, "an", "analog")
        x += pitch
    analog_right = x
    # a column's pitch ends 0.6 um past its implant, so the rails stop short of the last one's
    right = max(flop_right, max(digital_right, analog_right) - 0.6)
    left = 0.0

    # flip-flop pins: pads, port stubs up to the port row, VDDD ties down to the rail, and
    # metal 4 drops to the channels
    for net, px, py, pin in pins:
        if pin not in METAL1_PINS:
            d.rect(LI, px - 0.085, py - 0.085, px + 0.085, py + 0.085)
            d.rect(MCON, px - 0.085, py - 0.085, px + 0.085, py + 0.085)
            d.rect(MET1, px - 0.145, py - 0.16, px + 0.145, py + 0.16)
        if net in PORT_TRACKS:
            stub(d, net, px, py, top, start_via=True)
            reach("ports", net, px)
        elif net == "VDDD":
            d.rect(MET2, px - STUB_W / 2, vddd_y - 0.185, px + STUB_W / 2, py + 0.185, net)
            via1(d, px, py)
            via1(d, px, vddd_y)
        elif net in DROPS:
            via1(d, px, py)
            d.rect(MET2, px - STUB_W / 2, py - 0.185, px + STUB_W / 2, py + 0.185, net)
            via2(d, px, py)
            d.rect(MET3, px - 0.2, py - 0.325, px + 0.2, py + 0.325, net)
            via3(d, px, py)
            lowest = tracks["analog" if DROPS[net] == "both" else "digital"][net]
            d.rect(MET4, px - 0.2, lowest - 0.2, px + 0.2, py + 0.2, net)
            for section in ("digital", "analog") if DROPS[net] == "both" else ("digital",):
                via3(d, px, tracks[section][net])
                reach(section, net, px)
        else:
            raise SystemExit(f"layout: no route for the flip-flop net {net}")

    # hold, between the VDDD gate and the VDDA enable driver
    d.rect(MET4, HOLD_X - 0.2, tracks["analog"]["hold"] - 0.2, HOLD_X + 0.2,
           tracks["digital"]["hold"] + 0.2, "hold")
    for section in ("digital", "analog"):
        via3(d, HOLD_X, tracks[section]["hold"])
        reach(section, "hold", HOLD_X)

    # rails, taps and wells; VSS climbs to the flip-flops' VGND on metal 2 left of the VDDD
    # columns
    d.rect(MET1, left, vddd_y - 0.3, right, vddd_y + 0.3)
    tap_strip(d, left, right, y_dn, True, False)
    tap_strip(d, left, right, y_ap, True, True)
    d.rect(NWELL, left - 0.3, vdda_y - 0.6, right + 0.3, y_ap + fw["ap"] + 0.6)
    d.rect(NWELL, left - 0.3, y_dp - fw["dp"] - 0.6, right + 0.3, vddd_y + 0.6)
    x_vss = 0.25                # over the first tap, clear of the PHOK pin
    d.rect(MET2, x_vss - STUB_W / 2, vss_y - 0.185, x_vss + STUB_W / 2, top + 0.185, "VSS")
    via1(d, x_vss, vss_y)
    via1(d, x_vss, top)
    d.label(MET1_LABEL, "VSS", left + 0.2, vss_y)
    d.label(MET1_LABEL, "VDDD", left + 0.2, vddd_y)
    d.label(MET1_LABEL, "VDDA", left + 0.2, vdda_y)

    # tracks, each from its first reach to its last, at least 1 um long (met3.6)
    for (section, net), xs in spans.items():
        y = top if section == "ports" else tracks[section][net]
        lo, hi = min(xs) - 0.2, max(xs) + 0.2
        if hi - lo < 1.0:
            lo = hi - 1.0
        d.rect(MET3, lo, y - TRACK_W / 2, hi, y + TRACK_W / 2, net)
        if section == "ports" or net in LABELLED:
            d.label(MET3_LABEL, net, lo + 0.1, y)
    d.check_shorts()
    return d, raw


if __name__ == "__main__":
    write_gds(sys.argv, build)
