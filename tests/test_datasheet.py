import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


def fake_run(tmp_path, with_vco=True, with_power=True):
    spec = tmp_path / "signoff" / "esparl" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "range_high,tt,1.5,GHz,schematic\n"
                                     "range_high,ss,1.2,GHz,schematic\n")
    for corner, power in (("tt", 0.51), ("ss", 0.42), ("ff", 0.66)):
        (spec / "tuning" / corner).mkdir(parents=True)
        (spec / "tuning" / corner / "command.log").write_text(
            f"range_high_ghz = 1.5\nvco_power_mw = {power}\nvco_power_ghz = 1.01\n")
    for corner in ("tt", "ss", "ff"):
        (spec / "loop" / corner).mkdir(parents=True)
        (spec / "loop" / corner / "command.log").write_text(
            "power_mw = 2.05\npower_vco_mw = 1.3\npower_pd_mw = 0.75\n" if with_power else "power_mw = 2.05\n")
    (spec / "flow" / "tt").mkdir(parents=True)
    (spec / "flow" / "tt" / "command.log").write_text("logic_area_um2 = 2400\nlogic_power_mw = 0.31\n")
    if with_vco:
        analog = tmp_path / "signoff" / "vco"
        (analog / "spec").mkdir(parents=True)
        (analog / "report.json").write_text(json.dumps(
            {"figures": {"vco.area_um2": 5501.7, "vco.wiring_fF": 398.1}}))
        (analog / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                    "range_high,ss,1.176,GHz,extracted\n")
    return spec / "values.csv"


def test_the_datasheet_names_the_drawn_oscillator_and_its_area(tmp_path):
    out = tmp_path / "datasheet.md"
    datasheet.main(fake_run(tmp_path), out)
    text = out.read_text()
    assert "| range_high | >= 1.0 | GHz | 1.5 | 1.2 | - | schematic, vco extracted |" in text
    assert "5502 um2" in text and "398.1 fF" in text and "1.176 GHz at ss" in text
    assert "0.42 mW at 1.01 GHz at ss" in text


def test_without_the_analog_run_the_datasheet_stops(tmp_path):
    with pytest.raises(SystemExit, match="signoff/vco.toml"):
        datasheet.main(fake_run(tmp_path, with_vco=False), tmp_path / "datasheet.md")


def test_the_datasheet_gives_power_by_block_and_area(tmp_path):
    out = tmp_path / "datasheet.md"
    datasheet.main(fake_run(tmp_path), out)
    text = out.read_text()
    assert "| vco | 1.3 | 1.3 | 1.3 |" in text and "| all blocks | 2.05 | 2.05 | 2.05 |" in text
    assert "0.31 mW" in text
    assert "| vco | 5502 | drawn |" in text and "| esparl_ctrl | 2400 | flow, cell area |" in text
    assert "| loop_filter |" in text


def test_without_power_by_block_the_datasheet_stops(tmp_path):
    with pytest.raises(SystemExit, match="no power by block"):
        datasheet.main(fake_run(tmp_path, with_power=False), tmp_path / "datasheet.md")
