import importlib.util
import re
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("pd_layout", ROOT / "layout" / "pd.py")
pd_layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pd_layout)
SCHEMATIC = ROOT / "analog" / "pd.spice"


def schematic_ports():
    text = SCHEMATIC.read_text()
    return set(re.search(r"^\.subckt pd (.*)$", text, re.M).group(1).split())


def shapes(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def size(polygon):
    (x1, y1), (x2, y2) = polygon.bounding_box()
    return round(x2 - x1, 3), round(y2 - y1, 3)


def covered(polygon, layer_shapes):
    return any(gdstk.boolean(polygon, other, "and") for other in layer_shapes)


@pytest.fixture(scope="module")
def cell():
    return pd_layout.build()


def test_every_port_is_labelled_on_metal(cell):
    metal = {(68, 5), (69, 5), (70, 5), (71, 5)}
    labels = {label.text for label in cell.labels if (label.layer, label.texttype) in metal}
    assert labels == schematic_ports()


def test_every_transistor_finger_is_the_schematics(cell):
    """Each gate (poly over diffusion) as (kind, length, finger width), counted against the
    schematic's devices finger by finger."""
    diffusion = shapes(cell, (65, 20))
    poly = shapes(cell, (66, 20))
    nsdm, lvtn = shapes(cell, (93, 44)), shapes(cell, (125, 44))
    drawn = Counter()
    for strip in diffusion:
        kind = "n" if covered(strip, nsdm) else "p"
        for finger in poly:
            for gate in gdstk.boolean(strip, finger, "and"):
                lvt = "lvt" if covered(gate, lvtn) else ""
                length, finger_width = size(gate)
                drawn[(kind + lvt, length, finger_width)] += 1
    wanted = Counter()
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("x") or "fet_01v8" not in line:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        kind = ("n" if "nfet" in model else "p") + ("lvt" if model.endswith("_lvt") else "")
        fingers = int(params.get("nf", 1))
        key = (kind, float(params["l"]), round(float(params["w"]) / fingers, 3))
        wanted[key] += fingers
    assert sum(wanted.values()) == 63
    assert drawn == wanted


def test_the_resistor_is_the_schematics(cell):
    bodies = Counter(size(polygon) for polygon in shapes(cell, (66, 13)))
    wanted = Counter((float(w), float(l)) for w, l in
                     re.findall(r"res_high_po w=([\d.]+) l=([\d.]+)", SCHEMATIC.read_text()))
    assert bodies == wanted == Counter({(0.35, 4.1): 1})


def test_no_mim_unit_in_drawing_or_schematic(cell):
    assert shapes(cell, (89, 44)) == []
    assert "cap_mim" not in SCHEMATIC.read_text()


def test_the_schematic_has_lost_its_wire_loads():
    elements = [line.split()[0] for line in SCHEMATIC.read_text().splitlines() if line.strip()]
    assert not [name for name in elements if name[0].lower() == "c"]


def test_routing_shapes_keep_their_spacing():
    assert pd_layout.drawing().clashes() == []


def test_each_input_column_shares_its_gate():
    for n_name, p_name in pd_layout.LOGIC:
        assert pd_layout.DEVICES[n_name][5]["G"] == pd_layout.DEVICES[p_name][5]["G"]


def test_an_input_split_over_two_columns_is_refused(monkeypatch):
    devices = dict(pd_layout.DEVICES)
    name, kind, w, l, nf, nets = devices["xup1"]
    devices["xup1"] = (name, kind, w, l, nf, {**nets, "G": "Q"})
    monkeypatch.setattr(pd_layout, "DEVICES", devices)
    # I is left with one gate and Q with three
    with pytest.raises(SystemExit, match="input I "):
        pd_layout.drawing()
