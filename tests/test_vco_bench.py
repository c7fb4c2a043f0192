from pathlib import Path

import pytest

from esparl import dev
from esparl.benches import vco as vco_bench
from esparl.spice import Bench, Corner


def bench_with(tmp_path, text):
    (tmp_path / "header.spice").write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return Bench(tmp_path / "header.spice", netlist, tmp_path / "run", Corner("tt", "tt", 1.8, 27, 20))


def test_the_filter_schematic_joins_a_netlist_without_it(tmp_path):
    bench = bench_with(tmp_path, ".subckt vco a b\n.ends vco\n")
    joined = vco_bench.with_filter(bench)
    text = Path(joined.netlist).read_text()
    assert f".include {bench.netlist}" in text
    assert f".include {vco_bench.FILTER}" in text
    assert joined.rundir == bench.rundir and joined.corner == bench.corner


def test_a_netlist_with_the_filter_is_used_as_it_is(tmp_path):
    bench = bench_with(tmp_path, ".SUBCKT loop_filter a b\n.ends\n.subckt vco a b\n.ends\n")
    assert vco_bench.with_filter(bench) is bench


def test_dev_netlist_takes_the_extracted_oscillator(tmp_path, monkeypatch):
    extracted = tmp_path / "vco.spice"
    extracted.write_text("* extracted\n")
    monkeypatch.setattr(dev, "DRAWN", {"vco": extracted})
    text = dev.netlist_text()
    assert f".include {extracted}" in text
    assert "analog/vco.spice" not in text


def test_dev_netlist_without_the_extraction_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(dev, "DRAWN", {"vco": tmp_path / "missing.spice"})
    with pytest.raises(SystemExit, match="make merge"):
        dev.netlist_text()
