from pathlib import Path

import pytest

from esparl import netlists
from esparl.benches import pd as pd_bench
from esparl.spice import Bench, Corner, SimulationError

CASES = Path(__file__).parent / "cases"


def test_subcircuits_known_cells_in_file_order():
    text = (CASES / "pd_kit_cells.spice").read_text()
    found = netlists.subcircuits(text, ["sky130_fd_sc_hd__buf_1", "SKY130_FD_SC_HD__DFRTP_2"])
    assert netlists.defined(found) == {"sky130_fd_sc_hd__dfrtp_2", "sky130_fd_sc_hd__buf_1"}
    assert found.index("dfrtp_2") < found.index("buf_1")
    assert "inv_1" not in found
    assert found.count(".ends") == 2


def test_subcircuits_refuses_garbled_or_missing_cells():
    garbled = (CASES / "pd_kit_cells_garbled.spice").read_text()
    with pytest.raises(SimulationError, match="inside another"):
        netlists.subcircuits(garbled, ["sky130_fd_sc_hd__dfrtp_2"])
    text = (CASES / "pd_kit_cells.spice").read_text()
    with pytest.raises(SimulationError, match="dfxtp_1"):
        netlists.subcircuits(text, ["sky130_fd_sc_hd__dfxtp_1"])
    with pytest.raises(SimulationError, match="no .ends"):
        netlists.subcircuits(text.rsplit(".ends", 1)[0], ["sky130_fd_sc_hd__buf_1"])


def bench_on(tmp_path, netlist_text):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(netlist_text)
    return Bench(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run",
                 Corner("tt", "tt", 1.8, 27, 20))


def test_neighbours_and_their_kit_cells_join_the_extracted_detector(tmp_path):
    library = (CASES / "pd_kit_cells.spice").read_text()
    bench = bench_on(tmp_path, ".subckt pd I Q REFL LOOP_EN IPD VCP VDDA VDDD VSS\n.ends pd\n")
    combined = pd_bench.with_neighbours(bench, drawn={}, library=lambda: library)
    text = Path(combined.netlist).read_text()
    assert f".include {bench.netlist}" in text
    assert "analog/bias.spice" in text and "analog/ref_buffer.spice" in text
    cells = (Path(bench.rundir) / "kit_cells.spice").read_text()
    assert netlists.defined(cells) == {"sky130_fd_sc_hd__dfrtp_2"}


def test_a_netlist_holding_every_block_is_used_as_it_is(tmp_path):
    text = "".join(f".subckt {name} A B\n.ends\n" for name in ("pd", "bias", "ref_buffer"))
    bench = bench_on(tmp_path, text)
    assert pd_bench.with_neighbours(bench, drawn={}) is bench
