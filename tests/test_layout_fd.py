import importlib.util
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "analog" / "fd.spice"
POLY, DIFF, NSDM = (66, 20), (65, 20), (93, 44)
SPEC = importlib.util.spec_from_file_location("fd_layout", ROOT / "layout" / "fd.py")
fd_layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fd_layout)
from kit import boxes  # noqa: E402  (the layout script puts layout/ on the path)


def schematic_ports():
    text = SCHEMATIC.read_text()
    return set(re.search(r"^\.subckt fd (.*)$", text, re.M).group(1).split())


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


@pytest.fixture(scope="module")
def cell():
    return fd_layout.build()


def test_every_port_is_labelled_on_metal(cell):
    metal = {(68, 5), (69, 5), (70, 5), (71, 5)}
    labels = {label.text for label in cell.labels if (label.layer, label.texttype) in metal}
    assert labels == schematic_ports()


def test_every_transistor_finger_is_drawn_at_its_size(cell):
    """Each gate (poly over diffusion in the top cell) as (kind, L, finger width), against
    every finger of every schematic transistor."""
    nsdm = boxes(cell, NSDM)
    drawn = Counter()
    for p in boxes(cell, POLY):
        for g in boxes(cell, DIFF):
            x1, y1 = max(p[0], g[0]), max(p[1], g[1])
            x2, y2 = min(p[2], g[2]), min(p[3], g[3])
            if x2 > x1 and y2 > y1:
                centre = ((x1 + x2) / 2, (y1 + y2) / 2)
                kind = "n" if any(inside(centre, box) for box in nsdm) else "p"
                drawn[(kind, round(x2 - x1, 3), round(y2 - y1, 3))] += 1
    wanted = Counter()
    for name, kind, w, l, nf, nets in fd_layout.DEVICES.values():
        wanted[(kind[0], round(l, 3), round(w / nf, 3))] += nf
    assert sum(wanted.values()) > 45
    assert drawn == wanted


def test_every_flip_flop_is_the_kit_cell_of_the_schematic(cell):
    placed = Counter(reference.cell.name for reference in cell.references
                     if not reference.cell.name.endswith("tapvpwrvgnd_1"))
    wanted = Counter(re.findall(r"^x\w+ .* (sky130_fd_sc_hd__\w+)\s*$", SCHEMATIC.read_text(), re.M))
    assert placed == wanted and sum(wanted.values()) == 3


def test_no_resistor_or_mim_unit_in_the_schematic_or_the_drawing(cell):
    text = SCHEMATIC.read_text()
    assert "res_high_po" not in text and "cap_mim" not in text
    assert not boxes(cell, (89, 44)) and not boxes(cell, (66, 13))


def test_the_schematic_has_no_wire_loads():
    for line in SCHEMATIC.read_text().splitlines():
        assert not line.lower().startswith("c"), line


def test_every_device_is_in_one_column():
    placed = [name for pair in fd_layout.DIGITAL + fd_layout.ANALOG for name in pair if name]
    assert sorted(placed) == sorted(fd_layout.DEVICES)
    assert len(placed) == len(set(placed))
