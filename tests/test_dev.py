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
    assert dev.DRAWN == {"vco": dev.ROOT / "build" / "merged" / "vco.spice"}
    makefile = (dev.ROOT / "Makefile").read_text()
    assert "-m esparl.merge build/extracted/vco.spice build/merged/vco.spice" in makefile
