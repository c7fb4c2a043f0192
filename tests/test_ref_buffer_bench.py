from pathlib import Path

import numpy as np
import pytest

from esparl import measure, netlists
from esparl.benches import ref_buffer as bench_module
from esparl.blocks import ref_buffer
from esparl.spice import Bench, Corner, SimulationError

CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = CASES / "ref_buffer_kit_library.spice"
UNKNOWN = CASES / "ref_buffer_netlist_unknown_cell.spice"
BUFFER = ".subckt ref_buffer REF Q REFI REFL REFCLK VDDD VSS\n.ends ref_buffer\n"


def bench_with(tmp_path, text):
    (tmp_path / "header.spice").write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return Bench(tmp_path / "header.spice", netlist, tmp_path / "run", Corner("tt", "tt", 1.8, 27, 20))


def library():
    return LIBRARY.read_text()


def included(bench):
    return [line.split(None, 1)[1] for line in Path(bench.netlist).read_text().splitlines()]


def test_loads_come_from_the_schematics_with_the_kit_cells_they_use(tmp_path):
    bench = bench_with(tmp_path, BUFFER)
    loaded = bench_module.with_loads(bench, drawn={}, library=library)
    files = included(loaded)
    assert files[0] == str(bench.netlist)
    assert files[1].endswith("analog/fd.spice") and files[2].endswith("analog/pd.spice")
    cells = Path(files[3]).read_text()
    # the fd's two flip-flop kinds, and nothing else of the library
    assert netlists.defined(cells) == {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_1"}
    assert cells.count(".ends") == 2
    assert loaded.rundir == bench.rundir and loaded.corner == bench.corner


def test_a_drawn_load_is_taken_from_its_merged_netlist(tmp_path):
    merged = tmp_path / "fd_merged.spice"
    merged.write_text(".subckt fd REFI IB Q LOOP_EN IFD PHOK VC1 VDDA VDDD VSS\n.ends fd\n")
    loaded = bench_module.with_loads(bench_with(tmp_path, BUFFER), drawn={"fd": merged},
                                     library=library)
    files = included(loaded)
    assert str(merged) in files
    assert not any(name.endswith("analog/fd.spice") for name in files)
    # the pd schematic uses no kit cell, so no kit cell is written
    assert not any(name.endswith("kit_cells.spice") for name in files)


def test_loads_already_in_the_netlist_are_not_included_twice(tmp_path):
    text = BUFFER + ".subckt pd I Q REFL LOOP_EN IPD VCP VDDA VDDD VSS\n.ends\n" \
        ".SUBCKT fd REFI IB Q LOOP_EN IFD PHOK VC1 VDDA VDDD VSS\n.ends\n"
    bench = bench_with(tmp_path, text)
    assert bench_module.with_loads(bench, drawn={}, library=library) is bench


def test_a_missing_drawn_load_stops_the_bench(tmp_path):
    with pytest.raises(SimulationError, match="make merge"):
        bench_module.with_loads(bench_with(tmp_path, BUFFER), drawn={"pd": tmp_path / "none.spice"},
                                library=library)


def test_a_cell_the_kit_lacks_stops_the_bench(tmp_path):
    text = UNKNOWN.read_text() + ".subckt pd a\n.ends\n.subckt fd a\n.ends\n"
    with pytest.raises(SimulationError, match="dfrtp_7"):
        bench_module.with_loads(bench_with(tmp_path, text), drawn={}, library=library)


def test_kit_cells_used_reads_instances_only():
    text = ("xa a b c sky130_fd_sc_hd__inv_1\n"
            "xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "* xb a b sky130_fd_sc_hd__buf_1\n"
            ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n")
    assert netlists.kit_cells_used(text) == {"sky130_fd_sc_hd__inv_1"}


def edges(times, period=1e-9, high=0.5e-9, step=1e-12, stop=8e-9):
    """A 0 to 1 V square wave rising at each of times plus whole periods."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for start in times:
        for k in range(int(stop / period) + 1):
            value[(time >= start + k * period) & (time < start + k * period + high)] = 1.0
    return time, value


def test_skew_reads_the_largest_edge_gap():
    time, refi = edges([0.2e-9])
    _, refl = edges([0.2e-9 + 5e-12])
    assert ref_buffer.skew_ps(time, refi, refl, 0.5, 1e-9) == pytest.approx(5.0, abs=1e-3)
    # REFL early gives the same magnitude
    assert ref_buffer.skew_ps(time, refl, refi, 0.5, 1e-9) == pytest.approx(5.0, abs=1e-3)


def test_skew_refuses_a_missing_edge():
    time, refi = edges([0.2e-9])
    refl = refi.copy()
    refl[(time > 4.1e-9) & (time < 4.8e-9)] = 0.0      # one REFL pulse never comes
    with pytest.raises(measure.MeasureError, match="rising edges"):
        ref_buffer.skew_ps(time, refi, refl, 0.5, 1e-9)


def test_skew_refuses_a_garbled_waveform():
    time, refi = edges([0.2e-9])
    refl = refi.copy()
    refl[100] = np.nan
    with pytest.raises(measure.MeasureError, match="NaN"):
        ref_buffer.skew_ps(time, refi, refl, 0.5, 1e-9)


def test_loads_behind_an_include_count_as_present(tmp_path):
    # esparl.dev's netlist is a list of includes, every leaf block and the kit's cells among them
    blocks = tmp_path / "blocks.spice"
    blocks.write_text(".subckt pd a\n.ends\n.subckt fd a\nxff a b c d e f g h sky130_fd_sc_hd__dfxtp_1\n.ends\n")
    kit_copy = tmp_path / "kit.spice"
    kit_copy.write_text(LIBRARY.read_text())
    text = f".include {blocks}\n.include kit.spice\n" + BUFFER
    bench = bench_with(tmp_path, text)
    assert bench_module.with_loads(bench, drawn={}, library=library) is bench


def test_an_include_of_a_missing_file_stops_the_bench(tmp_path):
    text = ".include nowhere.spice\n" + BUFFER
    with pytest.raises(SimulationError, match="nowhere.spice"):
        bench_module.with_loads(bench_with(tmp_path, text), drawn={}, library=library)
