import re
from pathlib import Path

import pytest

from esparl import merge

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "merge_magic_small.spice"
GARBLED = CASES / "merge_magic_garbled.spice"


def magic_text():
    return SMALL.read_text()


def merged_of(text):
    return merge.parse(merge.merge(merge.parse(text, "magic")), "merged")


def mos(netlist, model, width):
    found = [device for device in netlist.devices
             if device.is_mos and device.model == model and device.param("w") == width]
    assert len(found) == 1
    return found[0]


def per_finger(device, node, kind):
    """A merged device's area ("a") or perimeter ("p") per finger on one net."""
    drain, source = device.nodes[0], device.nodes[2]
    total = 0.0
    if drain == node:
        total += device.param(f"{kind}d")
    if source == node:
        total += device.param(f"{kind}s")
    return total


def scaled_capacitors(text, factor):
    return re.sub(r"^(Cw\d+ \S+ \S+) (\S+)$",
                  lambda found: f"{found.group(1)} {float(found.group(2)) * factor:.6g}", text, flags=re.M)


# known answer

def test_three_fingers_become_one_device_with_the_mean_areas_per_net():
    merged = merged_of(magic_text())
    device = mos(merged, "sky130_fd_pr__nfet_01v8_lvt", 2)
    assert device.nodes == ["OUT", "IN", "vn", "VSS"]
    assert device.count == 3 and device.param("mult") == 3
    assert device.param("ad") == pytest.approx(0.4)
    assert device.param("as") == pytest.approx(0.3)
    assert device.param("pd") == pytest.approx(9.8 / 3)
    assert device.param("ps") == pytest.approx(2.4)


def test_two_fingers_with_the_source_and_drain_swapped():
    device = mos(merged_of(magic_text()), "sky130_fd_pr__pfet_01v8_lvt", 4)
    assert device.count == 2
    assert per_finger(device, "OUT", "a") == pytest.approx(1.02)
    assert per_finger(device, "VDDA", "a") == pytest.approx(0.68)
    assert per_finger(device, "OUT", "p") == pytest.approx(6.51)


def test_repeated_instances_merge_but_another_width_stays_apart():
    merged = merged_of(magic_text())
    assert mos(merged, "sky130_fd_pr__nfet_01v8", 0.42).count == 2
    assert mos(merged, "sky130_fd_pr__nfet_01v8", 0.84).count == 1
    assert sum(device.is_mos for device in merged.devices) == 5


def test_capacitors_and_resistors_are_kept_as_written():
    merged = merged_of(magic_text())
    lines = merge.merge(merge.parse(magic_text(), "magic")).splitlines()
    for line in magic_text().splitlines():
        if line.startswith("Cw") or "cap_mim" in line or "res_high_po" in line:
            assert line in lines
    assert merge.wiring(merged)[0] == pytest.approx(6.0e-15)


def test_own_output_passes_its_check():
    magic = merge.parse(magic_text(), "magic")
    assert merge.check(magic, merged_of(magic_text())) == []


def test_continuation_lines_read_as_one_line():
    split = magic_text().replace(" ad=0.6 pd=4.6 as=0 ps=0", "\n+ ad=0.6 pd=4.6\n+ as=0 ps=0")
    assert merge.merge(merge.parse(split, "magic")) == merge.merge(merge.parse(magic_text(), "magic"))


# unequal finger areas, in both orders

def test_finger_order_does_not_move_the_areas_per_net():
    lines = magic_text().splitlines()
    fingers = [line for line in lines if "nfet_01v8_lvt" in line]
    others = [line for line in lines if line not in fingers]
    reordered = "\n".join(others[:2] + fingers[::-1] + others[2:]) + "\n"
    forward = mos(merged_of(magic_text()), "sky130_fd_pr__nfet_01v8_lvt", 2)
    backward = mos(merged_of(reordered), "sky130_fd_pr__nfet_01v8_lvt", 2)
    for node in ("OUT", "vn"):
        for kind in ("a", "p"):
            assert per_finger(backward, node, kind) == pytest.approx(per_finger(forward, node, kind))
    assert per_finger(backward, "OUT", "a") == pytest.approx(0.4)
    assert per_finger(backward, "vn", "a") == pytest.approx(0.3)


def test_one_fingers_line_times_the_count_is_refused():
    magic = merge.parse(magic_text(), "magic")
    naive = merge.merge(magic).replace(
        "X0 OUT IN vn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.4 as=0.3 pd=3.266666667 ps=2.4",
        "X0 OUT IN vn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.3 as=0.6 pd=2.6 ps=4.6")
    problems = merge.check(magic, merge.parse(naive, "naive"))
    assert any(problem.startswith("junction area on net out (sky130_fd_pr__nfet_01v8_lvt): 1.2 um2")
               for problem in problems)
    assert any(problem.startswith("junction perimeter on net vn") for problem in problems)


# tampered output

def test_wiring_at_55_percent_is_refused():
    magic = merge.parse(magic_text(), "magic")
    tampered = scaled_capacitors(merge.merge(magic), 0.55)
    problems = merge.check(magic, merge.parse(tampered, "tampered"))
    assert any(problem.startswith("total wiring capacitance is 3.3000 fF") for problem in problems)


@pytest.mark.parametrize("factor, refused", [(1.002, True), (0.998, True), (1.0005, False), (0.9995, False)])
def test_wiring_tolerance_is_a_tenth_of_a_percent(factor, refused):
    magic = merge.parse(magic_text(), "magic")
    tampered = merge.parse(scaled_capacitors(merge.merge(magic), factor), "tampered")
    assert bool(merge.check(magic, tampered)) == refused


def test_wiring_moved_to_another_net_is_refused():
    magic = merge.parse(magic_text(), "magic")
    moved = merge.merge(magic).replace("Cw0 OUT VSS 2.5e-15", "Cw0 IN VSS 2.5e-15")
    problems = merge.check(magic, merge.parse(moved, "moved"))
    assert any(problem.startswith("wiring capacitance on net out: 3.7 fF in Magic's netlist, 1.2 fF")
               for problem in problems)


def test_a_lost_finger_is_refused():
    magic = merge.parse(magic_text(), "magic")
    short = merge.merge(magic).replace("ps=2.4 m=3 mult=3", "ps=2.4 m=2 mult=2")
    problems = merge.check(magic, merge.parse(short, "short"))
    assert any(problem.startswith("W times m") for problem in problems)


def test_nf_in_place_of_m_is_refused():
    magic = merge.parse(magic_text(), "magic")
    with_nf = merge.merge(magic).replace("m=3 mult=3", "nf=3")
    with pytest.raises(merge.MergeError, match="nf"):
        merge.check(magic, merge.parse(with_nf, "nf"))


def test_m_without_mult_is_refused():
    magic = merge.parse(magic_text(), "magic")
    with pytest.raises(merge.MergeError, match="m and mult"):
        merge.parse(merge.merge(magic).replace("m=3 mult=3", "m=3"), "no_mult")


def test_changed_ports_and_a_lost_mim_are_refused():
    magic = merge.parse(magic_text(), "magic")
    text = merge.merge(magic).replace(".subckt stage IN OUT EN VDDA VSS", ".subckt stage OUT IN EN VDDA VSS")
    text = text.replace("X7 OUT b1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n", "")
    problems = merge.check(magic, merge.parse(text, "tampered"))
    assert any(problem.startswith("ports differ") for problem in problems)
    assert any("MIM" in problem for problem in problems)


# garbled or missing input

def test_a_netlist_cut_short_fails():
    with pytest.raises(merge.MergeError, match="merge_magic_garbled.spice:7"):
        merge.read(GARBLED)


@pytest.mark.parametrize("old, new, message", [
    ("ad=0.3 pd=2.6 as=0.6", "ad=0.3x pd=2.6 as=0.6", "not a number"),
    (" ad=0.58 pd=4.58", " pd=4.58", "has no ad"),
    (".ends stage", "", "no .ends"),
    ("Cw3 VSS vn 1.5e-15", "Cw3 VSS vn", "NODE NODE VALUE"),
    ("Cw3 VSS vn 1.5e-15", "D3 VSS vn diode", "not handled"),
    (".ends stage", ".ends stage\nCw9 IN VSS 1f", "outside the subcircuit"),
])
def test_garbled_lines_fail(old, new, message):
    assert old in magic_text()
    with pytest.raises(merge.MergeError, match=message):
        merge.parse(magic_text().replace(old, new, 1), "garbled")


def test_an_empty_or_missing_netlist_fails(tmp_path):
    with pytest.raises(merge.MergeError, match="no .subckt"):
        merge.parse("* nothing here\n", "empty")
    with pytest.raises(merge.MergeError, match="does not exist"):
        merge.read(tmp_path / "absent.spice")


# command line

def test_command_writes_a_checked_netlist(tmp_path, capsys):
    out = tmp_path / "merged" / "stage.spice"
    assert merge.main([str(SMALL), str(out)]) == 0
    assert "9 MOS fingers as 5 devices" in capsys.readouterr().out
    assert merge.main(["--check", str(SMALL), str(out)]) == 0


def test_command_refuses_a_tampered_netlist(tmp_path, capsys):
    out = tmp_path / "stage.spice"
    assert merge.main([str(SMALL), str(out)]) == 0
    out.write_text(scaled_capacitors(out.read_text(), 0.55))
    assert merge.main(["--check", str(SMALL), str(out)]) == 1
    assert "fails its check" in capsys.readouterr().err


def test_command_on_a_garbled_netlist_fails_and_removes_the_old_output(tmp_path, capsys):
    out = tmp_path / "stage.spice"
    assert merge.main([str(SMALL), str(out)]) == 0
    assert merge.main([str(GARBLED), str(out)]) == 1
    assert "esparl.merge:" in capsys.readouterr().err
    assert not out.exists()
    assert not list(tmp_path.glob("*.partial"))
