"""Draws the phase detector `pd` of analog/pd.spice on SKY130 and writes its GDS.

    python3 layout/pd.py build/layout/pd.gds

Floorplan: the converter's NMOS row on the VSS rail at the bottom and its PMOS row under the VDDA
rail at the top, with a channel between them for the nets that join the two. The three PMOS
mirror devices stand side by side, as do the two NMOS ones, each with its cascode switches and
cascodes beside it. The nets that stay in one row run on metal 3 over that row's devices. The
gate logic sits under the right end of the PMOS row, its NMOS on the same VSS rail and its PMOS
under a VDDD rail of its own, with the inputs labelled at its right edge.
"""

import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (MET1, MET1_LABEL, MET2, MET3, MET3_LABEL, NWELL, RAIL_HIGH, RAIL_LOW,  # noqa: E402
                 SBAR, STUB_W, TRACK_W, Drawing, Mos, Row, finger, poly_resistor,
                 schematic_devices, stub, tap_strip, via1, via2, width)

SCHEMATIC = Path(__file__).resolve().parent.parent / "analog" / "pd.spice"
DEVICES, _, RESISTORS = schematic_devices(SCHEMATIC)
RESISTOR_W = float(re.search(r"^xrn .* w=([\d.]+)", SCHEMATIC.read_text(), re.M).group(1))

# left to right; the mirror devices of each side stand together
PMOS = ["xpc3", "xpc2", "xpr3", "xpr2", "xpr1", "xpc1", "xpu1", "xpu2", "xpu3", "xpu4", "xpu5"]
NMOS = ["xnr3", "xnr2", "xnr1", "xnd1", "xnd2", "xnd3", "xnd4", "xnd5"]
LOGIC_N = ["xgq4", "xgq3", "xgq6", "xup4", "xup3", "xup6", "xdn4", "xdn3", "xdn6"]
LOGIC_P = ["xgq2", "xgq1", "xgq5", "xup1", "xup2", "xup5", "xdn1", "xdn2", "xdn5"]
# series pairs joined by a jog beside the first device: (first, second)
JOGS = [("xgq4", "xgq3"), ("xup4", "xup3"), ("xdn1", "xdn2")]
JOG = 0.8

RAILS = ("VSS", "VDDA", "VDDD")
INPUTS = ["I", "Q", "REFL", "LOOP_EN"]

# metal 3 rows: over the NMOS bodies (y from the VSS row's base), over the PMOS bodies (depth
# below the PMOS row's base), in the channel (index from its bottom) and in the logic's channel
OVER_NMOS = {"nr_s": 0.8, "nd_s": 0.8, "ng": 1.5, "nr_c": 4.4, "nd_c": 4.4, "nd_d": 4.4}
OVER_PMOS = {"pr_s": 1.0, "pu_s": 1.0, "pc_s": 1.7, "pr_c": 6.5, "pc_c": 6.5, "pu_c": 6.5,
             "pu_d": 6.5, "IPD": 9.0}
CHANNEL = [("VSS", "dn"), ("nc", "up"), ("VDDA", "up_b"), ("dn_b",), ("VCP",)]
LOGIC = ["LOOP_EN", "gq_x", "Q", "qe_b", "qe", "I", "up_b", "up", "REFL", "dn", "dn_b"]
CHANNEL_MARGIN = 0.4        # a stub's end 0.14 um clear of the other row's drain bars
LOGIC_GAP = 1.0             # logic NMOS from the converter's last device
WELL_SPACE = 1.27           # nwell.2a, VDDD well to VDDA well


def build():
    return drawing().cell


def drawing():
    d = Drawing("pd")
    pins = []                   # (net, x, y, zone)
    devices = {}

    def place(row, name, x, zone):
        spec = DEVICES[name]
        _, kind, w, l, nf, nets = spec
        s_rail = nets["S"] in RAILS
        jogged = name in dict(JOGS).values()
        dev = Mos(d, name, kind, w, l, nf, x, row, nets, s_rail, s_via=not jogged)
        devices[name] = dev
        for terminal in ("G", "D") if s_rail else ("G", "D", "S"):
            x_t, y_t = dev.reach(terminal)
            pins.append([nets[terminal], x_t, y_t, zone, name, terminal])
        return x + width(spec)

    # converter NMOS row on the VSS rail, the resistor at its left
    fw_n = max(finger(DEVICES[name]) for name in NMOS)
    nrow = Row(0.0, True)
    x_res = 2.2
    _, length, (top_net, bottom_net) = RESISTORS["xrn"]
    y_res = OVER_NMOS["ng"] + 1.0
    (xb, yb), (xt, yt) = poly_resistor(d, x_res, y_res, length, RESISTOR_W)
    for net, x, y in ((bottom_net, xb, yb), (top_net, xt, yt)):
        via1(d, x, y)
        pins.append([net, x, y, "n", "xrn", net])
    x = x_res + 2.0
    for name in NMOS:
        x = place(nrow, name, x, "n")
    x_logic = x + LOGIC_GAP

    # channel rows and the PMOS row above them
    channel_y = [fw_n + 1.12 + CHANNEL_MARGIN + k * 0.7 for k in range(len(CHANNEL))]
    fw_p = max(finger(DEVICES[name]) for name in PMOS)
    y_p = channel_y[-1] + CHANNEL_MARGIN + fw_p + 1.12
    prow = Row(y_p, False)
    x_p0 = 1.6
    x = x_p0
    for name in PMOS:
        x = place(prow, name, x, "p")
    x_right = x

    # logic: NMOS on the VSS rail, PMOS under the VDDD rail, which keeps its well clear of VDDA's
    fw_lp = max(finger(DEVICES[name]) for name in LOGIC_P)
    y_l = y_p - fw_p - 0.6 - WELL_SPACE - (-RAIL_LOW + 0.3)
    lrow = Row(y_l, False)
    logic_x = []
    x = x_logic
    for n_name, p_name in zip(LOGIC_N, LOGIC_P):
        logic_x.append(x)
        step = max(width(DEVICES[n_name]), width(DEVICES[p_name]))
        place(nrow, n_name, x, "ln")
        place(lrow, p_name, x, "lp")
        x += step + (JOG if n_name in dict(JOGS) or p_name in dict(JOGS) else 0.0)
    x_logic_end = x
    for first, second in JOGS:
        jog(d, DEVICES[first][5]["D"], devices[first], devices[second])
        pins[:] = [p for p in pins if not (p[4] == first and p[5] == "D")
                   and not (p[4] == second and p[5] == "S")]

    logic_top = y_l - fw_lp - 1.12 - CHANNEL_MARGIN
    logic_y = [logic_top - k * 0.7 for k in range(len(LOGIC))][::-1]
    logic_row = dict(zip(LOGIC[::-1], logic_y[::-1]))
    if min(logic_y) < 1.0 + 1.12 + CHANNEL_MARGIN:
        raise SystemExit("layout: the logic's channel does not fit under its PMOS row")

    # rails, taps and wells
    tap_strip(d, 0.0, max(x_right, x_logic_end), 0.0, True, False)
    tap_strip(d, 0.0, x_right, y_p, False, True)
    tap_strip(d, x_logic - 0.6, x_logic_end, y_l, False, True)
    d.rect(NWELL, -0.6, y_p - fw_p - 0.6, x_right + 0.6, y_p - RAIL_LOW + 0.3)
    d.rect(NWELL, x_logic - 1.2, y_l - fw_lp - 0.6, x_logic_end + 0.6, y_l - RAIL_LOW + 0.3)
    rail = (RAIL_LOW + RAIL_HIGH) / 2
    d.label(MET1_LABEL, "VSS", 0.3, rail)
    d.label(MET1_LABEL, "VDDA", 0.3, y_p - rail)
    d.label(MET1_LABEL, "VDDD", x_logic_end - 0.3, y_l - rail)

    def row_y(net, zone):
        if zone == "n" and net in OVER_NMOS:
            return OVER_NMOS[net]
        if zone == "p" and net in OVER_PMOS:
            return y_p - OVER_PMOS[net]
        if zone in ("ln", "lp") and net in logic_row:
            return logic_row[net]
        return channel_y[next(k for k, nets in enumerate(CHANNEL) if net in nets)]

    # stubs to the rows; the logic's outputs also climb to the channel from a PMOS drain
    spans = {}
    risers = {"up_b": "xup1", "up": "xup5", "dn": "xdn2", "dn_b": "xdn5"}
    for net, x, y, zone, name, terminal in pins:
        if net in RAILS:
            continue
        ty = row_y(net, zone)
        stub(d, net, x, y, ty)
        spans.setdefault((net, ty), []).append(x)
        if zone == "lp" and terminal == "D" and risers.get(net) == name:
            ty = row_y(net, "p")
            stub(d, net, x, y, ty)
            spans.setdefault((net, ty), []).append(x)

    # rail ties: the PMOS switches' gates to VSS and xnr2's gate and xnd5's drain to VDDA, from
    # the channel at the left edge; xpu5's drain straight down to the VSS rail at the right
    rail_y = {"VSS": (RAIL_LOW + RAIL_HIGH) / 2, "VDDA": y_p - (RAIL_LOW + RAIL_HIGH) / 2}
    for net, x, y, zone, name, terminal in pins:
        if net not in ("VSS", "VDDA") or terminal == "S":
            continue
        if name == "xpu5":
            d.rect(MET2, x - STUB_W / 2, rail_y[net] - 0.185, x + STUB_W / 2, y + 0.185, net)
            via1(d, x, rail_y[net])
            continue
        ty = row_y(net, zone)
        stub(d, net, x, y, ty)
        spans.setdefault((net, ty), []).append(x)
    for net, x in (("VSS", 0.3), ("VDDA", 0.3)):
        ty = row_y(net, "channel")
        stub(d, net, x, rail_y[net], ty, start_via=True)
        spans[(net, ty)].append(x)

    # ports: IPD at the left edge, VCP and the inputs at the logic's right edge
    for net, edge in (("IPD", 0.0), ("VCP", x_logic_end), *((n, x_logic_end) for n in INPUTS)):
        key = next(k for k in spans if k[0] == net)
        spans[key].append(edge)
    for (net, ty), xs in spans.items():
        left, right = min(xs) - 0.2, max(xs) + 0.2
        right = max(right, left + 1.0)
        d.rect(MET3, left, ty - TRACK_W / 2, right, ty + TRACK_W / 2, net)
        if net == "IPD":
            d.label(MET3_LABEL, net, left + 0.1, ty)
        elif net == "VCP" or net in INPUTS:
            d.label(MET3_LABEL, net, right - 0.1, ty)
    d.check_shorts()
    return d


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


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 layout/pd.py OUT.gds")
    lib = gdstk.Library("esparl_pd", unit=1e-6, precision=1e-9)
    lib.add(build())
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    print(f"layout: wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
