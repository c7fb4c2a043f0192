import importlib.util
import re
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("bias_layout", ROOT / "layout" / "bias.py")
bias_layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bias_layout)
SCHEMATIC = (ROOT / "analog" / "bias.spice").read_text()


def layer(cell, pair):
    return [p for p in cell.polygons if (p.layer, p.datatype) == pair]


def size(box):
    (x1, y1), (x2, y2) = box
    return round(x2 - x1, 3), round(y2 - y1, 3)


@pytest.fixture(scope="module")
def cell():
    return bias_layout.build()


def schematic_fingers():
    """(kind, finger width, length) of every finger the schematic holds, m and nf counted."""
    fingers = Counter()
    for line in SCHEMATIC.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x") or "fet_01v8" not in line:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        kind = "p" if "pfet" in line else "n"
        nf, m = int(params.get("nf", 1)), int(params.get("m", 1))
        fingers[(kind, round(float(params["w"]) / nf, 3), float(params["l"]))] += nf * m
    return fingers


def test_every_port_is_labelled_on_metal(cell):
    metal = {(68, 5), (69, 5), (70, 5), (71, 5)}
    labels = {label.text for label in cell.labels if (label.layer, label.texttype) in metal}
    ports = set(re.search(r"^\.subckt bias (.*)$", SCHEMATIC, re.M).group(1).split())
    assert labels == ports


def test_every_transistor_is_drawn_at_its_size(cell):
    # each gate is poly over diffusion, upright: its width is its height
    gates = gdstk.boolean(layer(cell, bias_layout.POLY), layer(cell, bias_layout.DIFF), "and")
    wells = layer(cell, bias_layout.NWELL)
    drawn = Counter()
    for gate in gates:
        (x1, y1), (x2, y2) = gate.bounding_box()
        inside = any(gdstk.inside([((x1 + x2) / 2, (y1 + y2) / 2)], well)[0] for well in wells)
        drawn[("p" if inside else "n", round(y2 - y1, 3), round(x2 - x1, 3))] += 1
    wanted = schematic_fingers()
    # one dummy unit at each end of the mirror array
    wanted[("n", bias_layout.UNIT_W, bias_layout.UNIT_L)] += 2
    assert drawn == wanted


def test_the_resistor_is_drawn_at_its_size(cell):
    drawn = Counter(size(p.bounding_box()) for p in layer(cell, (66, 13)))
    wanted = Counter((float(l), float(w)) for w, l in
                     re.findall(r"res_high_po w=([\d.]+) l=([\d.]+)", SCHEMATIC))
    assert drawn == wanted


def test_the_drawing_holds_no_mim_unit(cell):
    assert "cap_mim" not in SCHEMATIC
    assert layer(cell, (89, 44)) == []


def test_the_units_of_each_branch_are_counted_with_m():
    counts = bias_layout.unit_counts()
    assert counts["dref"] == 10 and counts["dpu"] == 1 and counts["df4"] == 32
    assert sum(counts.values()) == 106


def test_the_array_breaks_its_diffusion_between_single_units():
    segments = bias_layout.strips({"dref": 10, "dpu": 1, "dp0": 1, "dfu": 2, "df0": 2, "dp1": 2,
                                   "df1": 4, "dp2": 4, "df2": 8, "dp3": 8, "df3": 16, "dp4": 16,
                                   "df4": 32})
    assert len(segments) == 2
    assert segments[0][:3] == ["VSS", "VSS", "dref"] and segments[0][-1] == "dpu"
    assert segments[1][:2] == ["dp0", "VSS"] and segments[1][-2:] == ["VSS", "VSS"]
    # every drain strip between two fingers of its own branch
    for nets in segments:
        for j, net in enumerate(nets[1:-1], 1):
            if net != "VSS":
                assert nets[j - 1] == nets[j + 1] == "VSS"


def test_a_mirror_that_is_not_a_unit_is_refused(tmp_path):
    text = SCHEMATIC.replace("xm_pu dpu MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2",
                             "xm_pu dpu MIR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2")
    assert text != SCHEMATIC
    garbled = tmp_path / "bias.spice"
    garbled.write_text(text)
    with pytest.raises(SystemExit, match="xm_pu"):
        bias_layout.unit_counts(garbled)
