from pathlib import Path

import pytest

from esparl import netlists
from esparl.spice import Bench, Corner, SimulationError

CASES = Path(__file__).parent / "cases"
FLOP = "xsync refi phok vddd 0 0 vddd vddd phok_sync sky130_fd_sc_hd__dfrtp_2"


def bench_on(tmp_path, netlist_text):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(netlist_text)
    return Bench(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run",
                 Corner("tt", "tt", 1.8, 27, 20))


def test_a_bench_flop_missing_from_a_flat_netlist_comes_from_the_kit(tmp_path, monkeypatch):
    library = (CASES / "pd_kit_cells.spice").read_text()
    monkeypatch.setattr(netlists, "kit_library", lambda: library)
    bench = bench_on(tmp_path, ".subckt fd a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends fd\n")
    lines = bench.opening("charge", FLOP, "")
    cells = Path(tmp_path / "run" / "charge_kit_cells.spice")
    assert f".include {cells}" in lines
    assert lines.index(f".include {cells}") < lines.index(FLOP)
    assert netlists.defined(cells.read_text()) == {"sky130_fd_sc_hd__dfrtp_2"}


def test_a_flop_that_the_netlist_defines_adds_nothing(tmp_path):
    text = ".subckt sky130_fd_sc_hd__dfrtp_2 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n"
    bench = bench_on(tmp_path, text)
    lines = bench.opening("charge", FLOP, "")
    assert not any("kit_cells" in line for line in lines)


def test_a_flop_the_kit_lacks_stops_the_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(netlists, "kit_library", lambda: ".subckt other a\n.ends\n")
    bench = bench_on(tmp_path, ".subckt fd a b\n.ends fd\n")
    with pytest.raises(SimulationError, match="dfrtp_2"):
        bench.opening("charge", FLOP, "")


def test_a_garbled_library_stops_the_deck(tmp_path, monkeypatch):
    garbled = (CASES / "pd_kit_cells_garbled.spice").read_text()
    monkeypatch.setattr(netlists, "kit_library", lambda: garbled)
    bench = bench_on(tmp_path, ".subckt fd a b\n.ends fd\n")
    with pytest.raises(SimulationError, match="inside another"):
        bench.opening("charge", FLOP, "")
