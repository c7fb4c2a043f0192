import importlib.util
import math
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "analog" / "ref_buffer.spice"
SPEC = importlib.util.spec_from_file_location("ref_buffer_layout", ROOT / "layout" / "ref_buffer.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)
from kit import boxes  # noqa: E402  (the layout script puts layout/ on the path)
kit = layout.sys.modules["kit"]


def schematic_ports():
    text = SCHEMATIC.read_text()
    return set(re.search(r"^\.subckt ref_buffer (.*)$", text, re.M).group(1).split())


@pytest.fixture(scope="module")
def drawing():
    return layout.drawing()


@pytest.fixture(scope="module")
def cell(drawing):
    return drawing.cell


def test_every_port_is_labelled_on_metal_in_the_top_cell(cell):
    metal = {(68, 5), (69, 5), (70, 5), (71, 5)}
    labels = [label.text for label in cell.labels if (label.layer, label.texttype) in metal]
    assert set(labels) == schematic_ports()
    assert len(labels) == len(set(labels))


def test_the_kit_cells_carry_no_labels(cell):
    for reference in cell.references:
        assert reference.cell.labels == []


def test_every_transistor_finger_is_the_schematics(cell):
    """Each gate is a poly finger across a diffusion: its width along the finger, its length
    across. The schematic's devices give nf fingers of w / nf each."""
    drawn = Counter()
    for px1, py1, px2, py2 in boxes(cell, kit.POLY):
        for dx1, dy1, dx2, dy2 in boxes(cell, kit.DIFF):
            if px1 < dx2 and dx1 < px2 and py1 < dy2 and dy1 < py2:
                drawn[(round(min(py2, dy2) - max(py1, dy1), 3), round(px2 - px1, 3))] += 1
    wanted = Counter()
    for name, kind, w, l, nf, nets in layout.DEVICES.values():
        wanted[(round(w / nf, 3), l)] += nf
    assert drawn == wanted
    assert sum(wanted.values()) == 39


def test_the_flip_flops_are_the_schematics_kit_cells(cell):
    placed = Counter(reference.cell.name for reference in cell.references
                     if "tapvpwrvgnd" not in reference.cell.name)
    assert placed == Counter(kit.standard_cells(SCHEMATIC).values())
    assert placed == Counter({"sky130_fd_sc_hd__dfrtp_2": 2})


def test_there_is_no_resistor_or_mim_unit_in_either(cell):
    text = SCHEMATIC.read_text()
    assert "res_high_po" not in text and "cap_mim" not in text
    assert boxes(cell, kit.POLYRES) == [] and boxes(cell, kit.CAPM) == []


def test_the_two_flip_flops_are_mirror_images_about_the_clock_riser(drawing, cell):
    flops = [reference for reference in cell.references if "dfrtp" in reference.cell.name]
    left, right = sorted(flops, key=lambda reference: reference.origin[0])
    riser = [box for layer, box, net in drawing.routed if net == "rck" and layer == kit.MET2]
    axis = (riser[-1][0] + riser[-1][2]) / 2
    assert right.x_reflection and not left.x_reflection
    assert math.isclose(left.rotation, math.pi) and math.isclose(right.rotation, 0.0)
    assert left.origin[1] == pytest.approx(right.origin[1])
    assert (left.origin[0] + right.origin[0]) / 2 == pytest.approx(axis)


def test_the_outputs_are_drawn_as_mirror_images(drawing, cell):
    flops = [reference for reference in cell.references if "dfrtp" in reference.cell.name]
    axis = sum(reference.origin[0] for reference in flops) / 2

    def shapes(net, mirror):
        found = set()
        for layer, (x1, y1, x2, y2), owner in drawing.routed:
            if owner == net:
                if mirror:
                    x1, x2 = 2 * axis - x2, 2 * axis - x1
                found.add((layer, round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3)))
        return found

    assert shapes("REFI", False) and shapes("REFI", False) == shapes("REFL", True)
    refi = [label.origin for label in cell.labels if label.text == "REFI"][0]
    refl = [label.origin for label in cell.labels if label.text == "REFL"][0]
    assert refi[1] == pytest.approx(refl[1]) and refi[0] + refl[0] == pytest.approx(2 * axis)


def test_every_schematic_transistor_carries_the_junctions_of_its_fingers():
    from esparl.spice import junction_errors
    checked, errors = junction_errors(SCHEMATIC.read_text())
    assert errors == []
    assert checked == 28


def test_the_schematic_keeps_no_wire_loads():
    assert not re.search(r"^c", SCHEMATIC.read_text(), re.M | re.I)


def test_kit_cells_are_read_by_name_and_refused_when_absent():
    flop = kit.kit_cell("sky130_fd_sc_hd__dfrtp_2")
    assert flop.labels == [] and len(flop.polygons) > 100
    (x1, y1), (x2, y2) = flop.bounding_box()
    assert (round(y1, 3), round(y2, 3)) == (-0.24, 2.96)
    with pytest.raises(SystemExit, match="not a cell"):
        kit.kit_cell("sky130_fd_sc_hd__dfrtp_7")


def test_kit_cells_without_a_kit_stop_the_drawing(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT"):
        kit.kit_cell("sky130_fd_sc_hd__dfrtp_2")


def test_standard_cells_are_kept_apart_from_the_devices(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(".subckt block A Y VDD VSS\n"
                       "xm1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                       "xff A VDD Y VSS VSS VDD VDD Q sky130_fd_sc_hd__dfrtp_2\n"
                       ".ends block\n")
    devices, units, resistors = kit.schematic_devices(netlist)
    assert list(devices) == ["xm1"] and units == {} and resistors == {}
    assert kit.standard_cells(netlist) == {"xff": "sky130_fd_sc_hd__dfrtp_2"}
