import importlib.util
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("vco_layout", ROOT / "layout" / "vco.py")
vco_layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco_layout)


def schematic_ports():
    text = (ROOT / "analog" / "vco.spice").read_text()
    return set(re.search(r"^\.subckt vco (.*)$", text, re.M).group(1).split())


@pytest.fixture(scope="module")
def cell():
    return vco_layout.build()


def test_every_port_is_labelled_on_metal(cell):
    metal = {(68, 5), (69, 5), (70, 5), (71, 5)}
    labels = {label.text for label in cell.labels if (label.layer, label.texttype) in metal}
    assert labels == schematic_ports()


def test_bank_units_are_the_schematics(cell):
    sizes = Counter()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == vco_layout.CAPM:
            (x1, y1), (x2, y2) = polygon.bounding_box()
            sizes[(round(x2 - x1, 3), round(y2 - y1, 3))] += 1
    text = (ROOT / "analog" / "vco.spice").read_text()
    wanted = Counter((float(w), float(l)) for w, l in
                     re.findall(r"cap_mim_m3_1 w=([\d.]+) l=([\d.]+)", text))
    assert sizes == wanted


def test_the_ring_nodes_tracks_have_one_length():
    tracks = {}
    for layer, (x1, y1, x2, y2), net in vco_layout.drawing().routed:
        if layer == vco_layout.MET3 and net in ("R1", "R2", "R3"):
            tracks.setdefault(net, []).append(round(x2 - x1, 3))
    assert sorted(tracks) == ["R1", "R2", "R3"]
    assert all(len(lengths) == 1 for lengths in tracks.values())
    assert len({lengths[0] for lengths in tracks.values()}) == 1


def test_touching_shapes_of_two_nets_are_refused():
    drawing = vco_layout.Drawing("probe")
    drawing.rect(vco_layout.MET2, 0, 0, 1, 0.4, "A")
    drawing.rect(vco_layout.MET2, 0, 0.5, 1, 0.9, "B")         # 0.1 um apart, under 0.14
    with pytest.raises(SystemExit, match="A and B"):
        drawing.check_shorts()


def test_shapes_of_one_net_may_touch():
    def probe(second):
        drawing = vco_layout.Drawing("probe")
        drawing.rect(vco_layout.MET3, 0, 0, 1, 0.4, "A")
        drawing.rect(vco_layout.MET3, 0.5, 0, 2, 0.4, second)   # overlaps the first
        drawing.rect(vco_layout.MET3, 0, 0.7, 1, 1.1, "B")      # 0.3 um, met3's spacing
        return drawing

    assert probe("A").clashes() == []
    probe("A").check_shorts()
    clashes = probe("C").clashes()
    assert len(clashes) == 1 and clashes[0].startswith("A and C")


def test_every_schematic_transistor_carries_the_junctions_of_its_fingers():
    from esparl.spice import junction_errors
    checked, errors = junction_errors((ROOT / "analog" / "vco.spice").read_text())
    assert errors == []
    assert checked > 40


def test_a_repeated_switch_is_drawn_as_one_device_of_its_fingers():
    name, kind, w, l, nf, nets = vco_layout.band_switch(1, 3)
    parts = [spec for key, spec in vco_layout.DEVICES.items() if key.startswith("xs1_3_")]
    assert len(parts) >= 2 and nf == len(parts)
    assert w == pytest.approx(sum(spec[2] for spec in parts))
    assert nets == {"D": "B1_3", "G": "BAND3", "S": "VSS"}
    assert vco_layout.band_switch(1, 0)[4] == 1


def test_a_switch_whose_instances_differ_is_refused(monkeypatch):
    devices = dict(vco_layout.DEVICES)
    name, kind, w, l, nf, nets = devices["xs1_3_1"]
    devices["xs1_3_1"] = (name, kind, w + 0.1, l, nf, nets)
    monkeypatch.setattr(vco_layout, "DEVICES", devices)
    with pytest.raises(SystemExit, match="bit 3 on R1"):
        vco_layout.band_switch(1, 3)


def test_the_repeated_reference_chain_is_drawn_as_one_device_a_name():
    parts = [spec for key, spec in vco_layout.DEVICES.items() if key.startswith("xvi_")]
    name, kind, w, l, nf, nets = vco_layout.drawn("xvi")
    assert len(parts) >= 2 and nf == sum(spec[4] for spec in parts)
    assert w == pytest.approx(sum(spec[2] for spec in parts))
    assert nets == {"D": "PB", "G": "VCTRL", "S": "SD"}
    count, length = vco_layout.resistor_copies("xro")
    assert count == len(parts) and length == pytest.approx(90)


def test_a_chain_copy_of_another_size_is_refused(monkeypatch):
    resistors = dict(vco_layout.RESISTORS)
    name, length, nets = resistors["xrd_1"]
    resistors["xrd_1"] = (name, length / 2, nets)
    monkeypatch.setattr(vco_layout, "RESISTORS", resistors)
    with pytest.raises(SystemExit, match="xrd"):
        vco_layout.resistor_copies("xrd")
