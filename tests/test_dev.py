import pytest

from esparl import dev


def test_a_drawn_cell_takes_its_own_extraction_where_one_is_named(tmp_path):
    config = tmp_path / "esparl.toml"
    config.write_text('[[cell]]\nname = "vco"\nlayout = "build/layout/vco.gds"\n'
                      'extracted = "build/merged/vco.spice"\n'
                      '[[cell]]\nname = "pd"\nlayout = "build/layout/pd.gds"\n')
    netlists = dev.drawn_netlists(config)
    assert netlists == {"vco": dev.ROOT / "build" / "merged" / "vco.spice",
                        "pd": dev.ROOT / "build" / "extracted" / "pd.spice"}


def test_dev_runs_use_the_netlist_that_signoff_simulates():
    assert {"vco", "pd"} <= set(dev.DRAWN)
    for name, netlist in dev.DRAWN.items():
        assert netlist == dev.ROOT / "build" / "merged" / f"{name}.spice"
        assert (dev.ROOT / "layout" / f"{name}.py").is_file()
    makefile = (dev.ROOT / "Makefile").read_text()
    assert "-m esparl.merge build/extracted/$$block.spice build/merged/$$block.spice" in makefile
    scripts = {path.stem for path in (dev.ROOT / "layout").glob("*.py")} - {"kit"}
    assert scripts == set(dev.DRAWN)


def test_without_pdk_root_the_dev_copy_stops_plainly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        dev.header_text(dev.corners()["tt"])
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        dev.KIT


def test_an_empty_pdk_root_is_no_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        dev.kit()


def test_a_pdk_root_without_the_kit_stops(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="sky130A is missing"):
        dev.header_text(dev.corners()["ss"])


def test_the_header_takes_the_kit_from_pdk_root(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = dev.header_text(dev.corners()["ss"])
    assert f".include {tmp_path}/sky130A/libs.tech/combined/corners/ss.spice" in text
    assert dev.KIT == tmp_path / "sky130A"
