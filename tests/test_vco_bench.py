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
    joined = vco_bench.with_filter(bench, drawn={})
    text = Path(joined.netlist).read_text()
    assert f".include {bench.netlist}" in text
    assert "analog/loop_filter.spice" in text
    assert joined.rundir == bench.rundir and joined.corner == bench.corner


def test_the_drawn_filter_joins_from_its_merged_netlist(tmp_path):
    merged = tmp_path / "loop_filter_merged.spice"
    merged.write_text(".subckt loop_filter VCP VC1 VCTRL VSET0 VSET1 VDDA VSS\n.ends\n")
    bench = bench_with(tmp_path, ".subckt vco a b\n.ends vco\n")
    text = Path(vco_bench.with_filter(bench, drawn={"loop_filter": merged}).netlist).read_text()
    assert f".include {merged}" in text and "analog/loop_filter.spice" not in text


def test_a_netlist_with_the_filter_is_used_as_it_is(tmp_path):
    bench = bench_with(tmp_path, ".SUBCKT loop_filter a b\n.ends\n.subckt vco a b\n.ends\n")
    assert vco_bench.with_filter(bench, drawn={}) is bench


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


def noise_script():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "scripts" / "vco_bias_noise.py"
    spec = importlib.util.spec_from_file_location("vco_bias_noise", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SMALL_VCO = """.subckt vco VCTRL EN OUT VDDA VSS
xnb NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
xns1 VN1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.3 nf=8
.ends vco
"""


def test_the_probe_copy_adds_a_replica_on_nb_and_a_unit_transresistance():
    text = noise_script().probed_copy(SMALL_VCO)
    lines = text.splitlines()
    assert lines[0] == ".subckt vco_probe VCTRL EN OUT VDDA VSS NOISE"
    assert "xns1 VN1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.3 nf=8" in lines
    assert "xreplica PROBE_D NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.3 nf=8" in lines
    assert "vprobe PROBE_D VSS 0.4" in lines and "hprobe NOISE 0 vprobe 1" in lines
    assert lines[-1] == ".ends vco_probe"


def test_the_probe_copy_needs_the_starving_device():
    from esparl.spice import SimulationError
    with pytest.raises(SimulationError, match="xns1"):
        noise_script().probed_copy(SMALL_VCO.replace("xns1", "xns9"))


def test_a_trial_size_changes_only_its_device():
    text = noise_script().resized(SMALL_VCO, {"xnb": (6.7, 1.0)})
    assert "xnb NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.7 l=1.0" in text
    assert "xns1 VN1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.3 nf=8" in text


@pytest.mark.parametrize("bad", ["xnb=6.7", "xnb=a/1", "xnb"])
def test_a_garbled_trial_size_is_refused(bad):
    import argparse
    with pytest.raises(argparse.ArgumentTypeError):
        noise_script().size_of(bad)


def test_a_trial_size_for_a_missing_device_is_refused():
    from esparl.spice import SimulationError
    with pytest.raises(SimulationError, match="xpq"):
        noise_script().resized(SMALL_VCO, {"xpq": (1.0, 1.0)})
