"""Draws the phase detector `pd` of analog/pd.spice on SKY130 and writes its GDS.

    python3 layout/pd.py build/layout/pd.gds

Floorplan: the converter's PMOS row hangs from the VDDA rail at the top, with the three mirror
devices side by side and the UP branch's switches and cascodes at its right end. The NMOS row
stands on the VSS rail at the bottom: the resistor, the two mirror devices side by side, their
cascodes and the DN switches, then the gate logic, whose PMOS hang from a VDDD rail of their own
just above it. The logic sits under the UP switches and beside the DN switches, so that the
pulse nets stay short: the lock point moves by up to 10 ps for each fF on them. The nets that
stay in one row run on metal 3 over that row's devices, and a channel between the rows carries
the rest.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (JOG, jog, MET1, MET1_LABEL, MET2, MET3, MET3_LABEL, NWELL, RAIL_HIGH, RAIL_LOW, SBAR,  # noqa: E402
                 STUB_W, TRACK_W, Drawing, Mos, Row, finger, poly_resistor, schematic_devices,
                 stub, tap_strip, via1, width, write_gds)

MET2_LABEL = (69, 5)
SCHEMATIC = Path(__file__).resolve().parent.parent / "analog" / "pd.spice"
DEVICES, _, RESISTORS = schematic_devices(SCHEMATIC)
RESISTOR_W = float(re.search(r"^xrn .* w=([\d.]+)", SCHEMATIC.read_text(), re.M).group(1))

# left to right; the mirror devices of each side stand together
PMOS = ["xpc3", "xpc2", "xpr3", "xpr2", "xpr1", "xpc1", "xpu1", "xpu2", "xpu3", "xpu4", "xpu5"]
NMOS = ["xnr3", "xnr2", "xnr1", "xnd1", "xnd3", "xnd5", "xnd2", "xnd4"]
# logic columns, NMOS under PMOS: the two devices of a column share their gate's net
LOGIC = [("xdn6", "xdn5"), ("xdn4", "xdn1"), ("xdn3", "xdn2"), ("xgq4", "xgq2"), ("xgq3", "xgq1"),
         ("xup4", "xup1"), ("xup3", "xup2"), ("xgq6", "xgq5"), ("xup6", "xup5")]
# series pairs joined by a jog beside the first device: (first, second)
JOGS = [("xgq4", "xgq3"), ("xup4", "xup3"), ("xdn1", "xdn2")]
# the logic's outputs to the UP switches climb from these PMOS drains
RISERS = {"up_b": "xup1", "up": "xup5"}

RAILS = ("VSS", "VDDA", "VDDD")
INPUTS = ["I", "Q", "REFL", "LOOP_EN"]

# metal 3 rows: over the NMOS bodies (y above the VSS row's base), over the PMOS bodies (depth
# below the PMOS row's base), in the logic's channel and in the converter's channel (both
# listed bottom to top, nets of one row side by side). The mirror gates ng and IPD keep away
# from the rows of the switched nodes.
OVER_NMOS = {"nr_s": 0.8, "nd_s": 0.8, "nr_c": 5.0, "nd_c": 5.0, "nd_d": 5.7}
OVER_PMOS = {"pr_s": 1.0, "pu_s": 1.0, "pc_s": 1.7, "pr_c": 6.5, "pc_c": 6.5, "pu_c": 6.5,
             "pu_d": 6.5, "IPD": 9.0}
LOGIC_ROWS = [("dn", "qe", "up"), ("qe_b",), ("dn_b", "up_b")]
CHANNEL = [("VSS",), ("nc", "up"), ("VDDA", "up_b"), ("VCP",)]
RESISTOR_TOP = 9.5          # the ng row, through the resistor's upper head
CHANNEL_MARGIN = 0.4        # a stub's end 0.14 um clear of the other row's drain bars
LOGIC_GAP = 1.0             # logic NMOS from the converter's last device


def build():
    return drawing().cell


def drawing():
    d = Drawing("pd")
    pins = []                   # [net, x, y, zone, device, terminal]
    devices = {}
    jogged = {second for _, second in JOGS}

    def place(row, name, x, zone):
        _, kind, w, l, nf, nets = DEVICES[name]
        s_rail = nets["S"] in RAILS
        dev = Mos(d, name, kind, w, l, nf, x, row, nets, s_rail, s_via=name not in jogged)
        devices[name] = dev
        for terminal in ("G", "D") if s_rail else ("G", "D", "S"):
            x_t, y_t = dev.reach(terminal)
            pins.append([nets[terminal], x_t, y_t, zone, name, terminal])
        return x + width(DEVICES[name])

    # the PMOS row sets the width; the NMOS row and the logic end under its right end
    fw_n = max(finger(DEVICES[name]) for name in NMOS)
    fw_p = max(finger(DEVICES[name]) for name in PMOS)
    channel_y = [fw_n + 1.12 + CHANNEL_MARGIN + k * 0.7 for k in range(len(CHANNEL))]
    y_p = channel_y[-1] + CHANNEL_MARGIN + fw_p + 1.12
    prow, nrow = Row(y_p, False), Row(0.0, True)
    x = 1.6
    for name in PMOS:
        x = place(prow, name, x, "p")
    x_right = x

    logic_steps = [max(width(DEVICES[n]), width(DEVICES[p]))
                   + (JOG if n in dict(JOGS) or p in dict(JOGS) else 0.0) for n, p in LOGIC]
    x_logic = x_right - sum(logic_steps)
    x_nmos = x_logic - LOGIC_GAP - sum(width(DEVICES[name]) for name in NMOS)

    # logic: NMOS on the VSS rail, PMOS under a VDDD rail just above their channel
    fw_ln = max(finger(DEVICES[n]) for n, _ in LOGIC)
    fw_lp = max(finger(DEVICES[p]) for _, p in LOGIC)
    logic_y = [max(fw_ln, finger(DEVICES["xnd2"])) + 1.12 + CHANNEL_MARGIN + k * 0.7
               for k in range(len(LOGIC_ROWS))]
    y_l = logic_y[-1] + CHANNEL_MARGIN + fw_lp + 1.12
    lrow = Row(y_l, False)
    x = x_logic
    for (n_name, p_name), step in zip(LOGIC, logic_steps):
        place(nrow, n_name, x, "logic")
        place(lrow, p_name, x, "logic")
        x += step
    for first, second in JOGS:
        jog(d, DEVICES[first][5]["D"], devices[first], devices[second])
        pins[:] = [p for p in pins if not (p[4] == first and p[5] == "D")
                   and not (p[4] == second and p[5] == "S")]

    # converter NMOS row, the resistor at its left: ng from its upper head, nc from its lower
    # one, which turns aside so that its stub passes the upper head
    x = x_nmos
    for name in NMOS:
        x = place(nrow, name, x, "n")
    _, length, nets = RESISTORS["xrn"]
    if set(nets) != {"nc", "ng"}:
        raise SystemExit("layout: xrn no longer joins nc and ng")
    x_res = x_nmos - 2.0
    (xb, yb), (xt, yt) = poly_resistor(d, x_res, RESISTOR_TOP - 1.0 - length, length, RESISTOR_W)
    x_turn = x_res + 0.9
    d.rect(MET1, xb - 0.145, yb - 0.2, x_turn + 0.16, yb + 0.2)
    via1(d, x_turn, yb)
    via1(d, xt, yt)
    pins.append(["nc", x_turn, yb, "n", "xrn", "nc"])
    pins.append(["ng", xt, yt, "n", "xrn", "ng"])
    x_tie = x_res - 1.3             # VSS from the channel to the rail, left of the resistor
    x_left = x_tie - 0.5

    # rails, taps and wells
    tap_strip(d, x_left, x_right, 0.0, True, False)
    tap_strip(d, 0.0, x_right, y_p, False, True)
    tap_strip(d, x_logic - 0.6, x_right, y_l, False, True)
    d.rect(NWELL, -0.6, y_p - fw_p - 0.6, x_right + 0.6, y_p - RAIL_LOW + 0.3)
    d.rect(NWELL, x_logic - 1.2, y_l - fw_lp - 0.6, x_right + 0.6, y_l - RAIL_LOW + 0.3)
    rail = (RAIL_LOW + RAIL_HIGH) / 2
    d.label(MET1_LABEL, "VSS", x_left + 0.3, rail)
    d.label(MET1_LABEL, "VDDA", 0.3, y_p - rail)
    d.label(MET1_LABEL, "VDDD", x_right - 0.3, y_l - rail)

    def row_y(net, zone):
        if zone == "n" and net in OVER_NMOS:
            return OVER_NMOS[net]
        if zone == "n" and net == "ng":
            return RESISTOR_TOP
        if zone == "p" and net in OVER_PMOS:
            return y_p - OVER_PMOS[net]
        for rows, ys in ((LOGIC_ROWS, logic_y), (CHANNEL, channel_y)):
            for nets_of_row, y in zip(rows, ys):
                if net in nets_of_row and (zone != "p" or rows is CHANNEL):
                    return y
        raise SystemExit(f"layout: no row for {net} from {zone}")

    # the inputs join their two gates straight up the logic column
    spans = {}
    for net in INPUTS:
        ends = [(x, y) for p_net, x, y, *_ in pins if p_net == net]
        if len(ends) != 2 or abs(ends[0][0] - ends[1][0]) > 1e-6:
            raise SystemExit(f"layout: input {net} is not one NMOS and one PMOS gate in a column")
        (x, y1), (_, y2) = ends
        d.rect(MET2, x - STUB_W / 2, min(y1, y2) - 0.185, x + STUB_W / 2, max(y1, y2) + 0.185, net)
        d.label(MET2_LABEL, net, x, (y1 + y2) / 2)

    # stubs to the rows; up_b and up also climb from a logic drain to the channel
    for net, x, y, zone, name, terminal in pins:
        if net in RAILS or net in INPUTS:
            continue
        ty = row_y(net, zone)
        stub(d, net, x, y, ty)
        spans.setdefault((net, ty), []).append(x)
        if RISERS.get(net) == name and terminal == "D":
            ty = row_y(net, "p")
            stub(d, net, x, y, ty)
            spans.setdefault((net, ty), []).append(x)

    # rail ties from the channel: the PMOS switches' gates and xpu5's drain to VSS, xnr2's gate
    # and xnd5's drain to VDDA
    rail_y = {"VSS": rail, "VDDA": y_p - rail}
    for net, x, y, zone, name, terminal in pins:
        if net in ("VSS", "VDDA") and terminal != "S":
            ty = row_y(net, "channel")
            stub(d, net, x, y, ty)
            spans.setdefault((net, ty), []).append(x)
    for net, x in (("VSS", x_tie), ("VDDA", 0.3)):
        ty = row_y(net, "channel")
        stub(d, net, x, rail_y[net], ty, start_via=True)
        spans[(net, ty)].append(x)

    # ports on metal 3: IPD at the left edge, VCP at the right
    for net, edge in (("IPD", 0.0), ("VCP", x_right)):
        key = next(k for k in spans if k[0] == net)
        spans[key].append(edge)
    for (net, ty), xs in spans.items():
        left, right = min(xs) - 0.2, max(xs) + 0.2
        right = max(right, left + 1.0)
        d.rect(MET3, left, ty - TRACK_W / 2, right, ty + TRACK_W / 2, net)
        if net == "IPD":
            d.label(MET3_LABEL, net, left + 0.1, ty)
        elif net == "VCP":
            d.label(MET3_LABEL, net, right - 0.1, ty)
    d.check_shorts()
    return d


if __name__ == "__main__":
    write_gds(sys.argv, build)
