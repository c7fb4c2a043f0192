import pytest

from esparl import stimulus


def test_subcircuit_text_starts_at_its_own_line(tmp_path):
    netlist = tmp_path / "vco.spice"
    netlist.write_text("* title\n\n\n.subckt vco A B\nr1 A B 1k\n.ends vco\n\n.subckt other A\n.ends\n")
    assert stimulus.subcircuit_text(netlist, "vco") == ".subckt vco A B\nr1 A B 1k\n.ends vco"


def test_subcircuit_text_follows_an_include(tmp_path):
    (tmp_path / "child.spice").write_text(".subckt leaf X\n.ends leaf\n")
    top = tmp_path / "top.spice"
    top.write_text(".include child.spice\n")
    assert stimulus.subcircuit_text(top, "leaf") == ".subckt leaf X\n.ends leaf"
    assert stimulus.subcircuit_text(top, "missing") is None


def test_subcircuit_text_needs_a_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        stimulus.subcircuit_text(tmp_path / "none.spice", "vco")
