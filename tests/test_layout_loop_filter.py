import importlib.util
import re
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "analog" / "loop_filter.spice"
SPEC = importlib.util.spec_from_file_location("loop_filter_layout", ROOT / "layout" / "loop_filter.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)
kit = importlib.import_module("kit")


def shapes(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def size(polygon):
    (x1, y1), (x2, y2) = polygon.bounding_box()
    return round(x2 - x1, 3), round(y2 - y1, 3)


@pytest.fixture(scope="module")
def cell():
    return layout.build()


def test_every_port_is_labelled_on_metal(cell):
    metal = {(68, 5), (69, 5), (70, 5), (71, 5)}
    labels = {label.text for label in cell.labels if (label.layer, label.texttype) in metal}
    ports = re.search(r"^\.subckt loop_filter (.*)$", SCHEMATIC.read_text(), re.M).group(1).split()
    assert labels == set(ports)


def test_mim_units_are_the_schematics(cell):
    drawn = Counter(size(p) for p in shapes(cell, kit.CAPM))
    wanted = Counter((float(w), float(l)) for w, l in
                     re.findall(r"cap_mim_m3_1 w=([\d.]+) l=([\d.]+)", SCHEMATIC.read_text()))
    assert sum(wanted.values()) == 17
    assert drawn == wanted


def test_c2_takes_the_schematics_width_and_length_apart(monkeypatch):
    # the spur fault writes C2 a tenth as wide and as long as before
    monkeypatch.setattr(layout, "C2_SIZE", (2.091, 20.91))
    sizes = [size(p) for p in shapes(layout.build(), kit.CAPM)]
    small = [s for s in sizes if s[0] < 5]
    assert len(sizes) == 17 and len(small) == 1
    assert small[0] == pytest.approx((2.091, 20.91), abs=0.006)


def test_resistor_bodies_are_the_schematics(cell):
    # a body lies either way, so each is compared as its two sides, shorter first
    drawn = Counter(tuple(sorted(size(p))) for p in shapes(cell, kit.POLYRES))
    wanted = Counter(tuple(sorted((float(w), float(l)))) for w, l in
                     re.findall(r"res_high_po w=([\d.]+) l=([\d.]+)", SCHEMATIC.read_text()))
    assert sum(wanted.values()) == 18
    assert drawn == wanted


def test_every_transistor_is_drawn_finger_by_finger_at_its_size(cell):
    gates = gdstk.boolean(shapes(cell, kit.POLY), shapes(cell, kit.DIFF), "and")
    nplus, lvt = shapes(cell, kit.NSDM), shapes(cell, kit.LVTN)
    drawn = Counter()
    for gate in gates:
        (x1, y1), (x2, y2) = gate.bounding_box()
        centre = [((x1 + x2) / 2, (y1 + y2) / 2)]
        kind = ("n" if gdstk.inside(centre, nplus)[0] else "p") + ("lvt" if gdstk.inside(centre, lvt)[0] else "")
        drawn[(kind, round(x2 - x1, 3), round(y2 - y1, 3))] += 1
    # a finger lands on the 5 nm grid: xdum_c1's 42.15 um in eight is drawn as 8 x 5.27 um
    wanted = Counter()
    for name, kind, w, l, nf, _ in layout.DEVICES.values():
        wanted[(kind, l, kit.snap(w / nf))] += nf
    assert sum(wanted.values()) == sum(spec[4] for spec in layout.DEVICES.values()) > 100
    assert drawn == wanted


def test_the_ladder_switch_is_forty_fingers_of_ten_um():
    name, kind, w, l, nf, nets = layout.DEVICES["xsw"]
    assert (kind, w, l, nf) == ("p", 400, 0.25, 40)


def test_vctrl_stays_out_of_the_channel():
    routed = layout.drawing().routed
    assert not any(net == "VCTRL" and layer == kit.MET3 for layer, _, net in routed)
    assert any(net == "VCTRL" and layer == kit.MET2 for layer, _, net in routed)


def test_ladder_joints_follow_the_schematic(monkeypatch):
    layout.joint_nets()
    resistors = dict(layout.RESISTORS)
    name, length, nets = resistors["xrl4a"]
    resistors["xrl4a"] = (name, length, ("tap_x", nets[1]))
    monkeypatch.setattr(layout, "RESISTORS", resistors)
    with pytest.raises(SystemExit, match="tap_l|tap_m"):
        layout.joint_nets()


def test_a_ladder_segment_of_unequal_strips_is_refused(monkeypatch):
    resistors = dict(layout.RESISTORS)
    name, length, nets = resistors["xrl8b"]
    resistors["xrl8b"] = (name, length + 0.5, nets)
    monkeypatch.setattr(layout, "RESISTORS", resistors)
    with pytest.raises(SystemExit, match="segment 8"):
        layout.strip_lengths()


@pytest.mark.parametrize("width, slots", [(0.69, 1), (1.41, 2), (5.73, 8)])
def test_a_wide_strip_gets_the_kits_slots_in_each_head(width, slots):
    drawing = kit.Drawing("probe")
    heads = kit.poly_resistor(drawing, 0, 0, 10, width)
    contacts = [p for p in drawing.cell.polygons if (p.layer, p.datatype) == kit.LICON]
    assert len(contacts) == 2 * slots
    assert all(size(p) == (0.19, 2.0) for p in contacts)
    assert heads == [(0, -1.0), (0, 11.0)]
    lying = kit.Drawing("probe")
    assert kit.poly_resistor(lying, 0, 0, 10, width, across=True) == [(-1.0, 0), (11.0, 0)]
