import importlib.util
import json
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


CASE = ROOT / "tests" / "cases" / "datasheet_run" / "signoff" / "esparl" / "spec" / "values.csv"
LOOP_POWER = {"tt": 2.05, "ss": 1.6, "ff": 2.5}
BLOCK_RUNS = {"pd": ("pd_lockpoint", 2800.0), "fd": ("fd_charge_error", 1100.0),
              "bias": ("icp_settle", 3100.0), "loop_filter": ("lf_pole_shift", 24600.0),
              "ref_buffer": ("ref_skew", 385.0)}


def fake_run(tmp_path, with_vco=True, with_power=True, jitter=None):
    spec = tmp_path / "signoff" / "esparl" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "range_high,tt,1.5,GHz,schematic\n"
                                     "range_high,ss,1.2,GHz,schematic\n"
                                     "fd_charge,ss,0.0004,fC,schematic\n")
    for corner, value in ({"ss": "13.8"} if jitter is None else jitter).items():
        (spec / "noise" / corner).mkdir(parents=True)
        (spec / "noise" / corner / "command.log").write_text(f"jitter_ps = {value}\n")
    for corner, power in (("tt", 0.51), ("ss", 0.42), ("ff", 0.66)):
        (spec / "tuning" / corner).mkdir(parents=True)
        (spec / "tuning" / corner / "command.log").write_text(
            f"range_high_ghz = 1.5\nvco_power_mw = {power}\nvco_power_ghz = 1.01\n")
    for corner, power in LOOP_POWER.items():
        (spec / "loop" / corner).mkdir(parents=True)
        (spec / "loop" / corner / "command.log").write_text(
            f"power_mw = {power}\npower_vco_mw = 1.3\npower_pd_mw = 0.75\n" if with_power else f"power_mw = {power}\n")
    (spec / "flow" / "tt").mkdir(parents=True)
    (spec / "flow" / "tt" / "command.log").write_text("logic_area_um2 = 2400\nlogic_power_mw = 0.31\n")
    if with_vco:
        analog = tmp_path / "signoff" / "vco"
        (analog / "spec").mkdir(parents=True)
        (analog / "report.json").write_text(json.dumps(
            {"figures": {"vco.area_um2": 5501.7, "vco.wiring_fF": 398.1}}))
        (analog / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                    "range_high,ss,1.176,GHz,extracted\n")
    for block, (row, area) in BLOCK_RUNS.items():
        analog = tmp_path / "signoff" / block
        (analog / "spec").mkdir(parents=True)
        (analog / "report.json").write_text(json.dumps(
            {"figures": {f"{block}.area_um2": area, f"{block}.wiring_fF": 100.0}}))
        (analog / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\n{row},tt,1.5,x,extracted\n")
    return spec / "values.csv"


@pytest.fixture
def oscillator_drawn(monkeypatch):
    # the cases were written when the oscillator was the one drawn block
    monkeypatch.setattr(datasheet, "drawn_cells", lambda: ["vco"])


def test_the_datasheet_names_the_drawn_oscillator_and_its_area(tmp_path, oscillator_drawn):
    out = tmp_path / "datasheet.md"
    datasheet.main(fake_run(tmp_path), out)
    text = out.read_text()
    drawn = ", ".join(datasheet.drawn_cells())
    assert "vco" in drawn
    assert f"| range_high | >= 1.0 | GHz | 1.5 | 1.2 | - | schematic, {drawn} extracted |" in text
    assert "5502 um2" in text and "398.1 fF" in text and "1.176 GHz at ss" in text
    assert "0.42 mW at 1.01 GHz at ss" in text


def test_a_schematic_row_names_every_drawn_block(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "drawn_cells", lambda: ["fd", "vco"])
    out = tmp_path / "datasheet.md"
    datasheet.main(fake_run(tmp_path), out)
    assert "| range_high | >= 1.0 | GHz | 1.5 | 1.2 | - | schematic, fd, vco extracted |" in out.read_text()


def test_without_the_analog_run_the_datasheet_stops(tmp_path):
    with pytest.raises(SystemExit, match="signoff/vco.toml"):
        datasheet.main(fake_run(tmp_path, with_vco=False), tmp_path / "datasheet.md")


def test_the_datasheet_gives_power_by_block_and_area(tmp_path):
    out = tmp_path / "datasheet.md"
    datasheet.main(fake_run(tmp_path), out)
    text = out.read_text()
    assert "| vco | 1.3 | 1.3 | 1.3 |" in text and "| all blocks | 2.05 | 1.6 | 2.5 |" in text
    assert "0.31 mW" in text
    assert "| vco | 5502 | drawn |" in text and "| esparl_ctrl | 2400 | flow, cell area |" in text
    assert "| loop_filter |" in text


def test_without_power_by_block_the_datasheet_stops(tmp_path):
    with pytest.raises(SystemExit, match="no power by block"):
        datasheet.main(fake_run(tmp_path, with_power=False), tmp_path / "datasheet.md")


# FoMj

@pytest.mark.parametrize("jitter_ps, power_mw, fom", [
    (1.0, 1.0, -240.0),
    (10.0, 1.0, -220.0),
    (1.0, 10.0, -230.0),
    (13.8, 1.62, -215.1073),
    (1.62, 13.8, -224.4109),
])
def test_fom_jitter_has_its_known_answers(jitter_ps, power_mw, fom):
    assert datasheet.fom_jitter_db(jitter_ps, power_mw) == pytest.approx(fom, abs=1e-4)


def test_fom_jitter_goes_as_the_square_of_the_jitter_and_as_the_power():
    base = datasheet.fom_jitter_db(12.0, 2.0)
    assert datasheet.fom_jitter_db(24.0, 2.0) - base == pytest.approx(20 * math.log10(2))
    assert datasheet.fom_jitter_db(12.0, 4.0) - base == pytest.approx(10 * math.log10(2))


@pytest.mark.parametrize("jitter_ps, power_mw", [
    (0.0, 2.0), (-13.8, 2.0), (13.8, 0.0), (13.8, -2.0), (float("nan"), 2.0), (13.8, float("inf")),
    ("13.8 ps", 2.0), (None, 2.0),
])
def test_fom_jitter_refuses_garbled_input(jitter_ps, power_mw):
    with pytest.raises(SystemExit):
        datasheet.fom_jitter_db(jitter_ps, power_mw)


def test_fomj_sits_beside_the_jitter_where_the_noise_bench_ran(tmp_path):
    out = tmp_path / "datasheet.md"
    datasheet.main(fake_run(tmp_path), out)
    lines = out.read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("| FoMj (reported) |"))
    assert lines[row - 1].startswith("| jitter_stretch (stretch) |")
    fom = 10 * math.log10((13.8e-12) ** 2 * 1.6)
    assert lines[row].startswith(f"| FoMj (reported) | | dB | - | {fom:.1f} | - |")
    assert "no noise bench at tt and ff" in out.read_text()


def test_fomj_takes_each_corner_own_power(tmp_path):
    out = tmp_path / "datasheet.md"
    jitter = {"tt": "14.2", "ss": "13.8", "ff": "18.0"}
    datasheet.main(fake_run(tmp_path, jitter=jitter), out)
    text = out.read_text()
    cells = " | ".join(f"{10 * math.log10((float(jitter[c]) * 1e-12) ** 2 * LOOP_POWER[c]):.1f}"
                       for c in ("tt", "ss", "ff"))
    assert f"| FoMj (reported) | | dB | {cells} |" in text
    assert "no noise bench" not in text


def test_without_a_noise_bench_the_datasheet_stops(tmp_path):
    values = fake_run(tmp_path, jitter={})
    with pytest.raises(SystemExit, match="no noise bench"):
        datasheet.main(values, tmp_path / "datasheet.md")


def test_a_noise_log_without_jitter_stops_the_datasheet(tmp_path):
    values = fake_run(tmp_path)
    (values.parent / "noise" / "ss" / "command.log").write_text("jitter_oscillator_ps = 11.0\n")
    with pytest.raises(SystemExit, match="no figure jitter_ps"):
        datasheet.main(values, tmp_path / "datasheet.md")


def test_a_garbled_jitter_stops_the_datasheet(tmp_path):
    values = fake_run(tmp_path, jitter={"ss": "-13.8"})
    with pytest.raises(SystemExit, match="positive jitter"):
        datasheet.main(values, tmp_path / "datasheet.md")


# sources of the loop rows

def test_the_settling_figures_are_not_labelled_as_transistor_figures(tmp_path, oscillator_drawn):
    out = tmp_path / "datasheet.md"
    datasheet.main(CASE, out)
    rows = {line.split(" | ")[0].strip("| "): line for line in out.read_text().splitlines()
            if line.startswith("| ")}
    behavioural = datasheet.behavioural(datasheet.drawn_cells())
    for name in ("static_phase_error", "fd_charge", "model_agreement", "lock_corners"):
        assert f"settling run" in rows[name] and behavioural in rows[name], rows[name]
        assert "split run" not in rows[name]
    assert rows["fd_charge"].endswith(f"| settling runs {behavioural} |")
    drawn = ", ".join(datasheet.drawn_cells())
    assert "vco" in drawn
    assert rows["power"].endswith(f"| transistor check (schematic, {drawn} extracted) |")
    assert rows["range_high"].endswith(f"| schematic, {drawn} extracted |")


def test_the_small_report_gives_the_datasheet(tmp_path):
    # a hand-made report in tests/cases, laid out as signoff writes build/signoff
    out = tmp_path / "datasheet.md"
    datasheet.main(CASE, out, "a small report made for the tests")
    text = out.read_text()
    assert "The run is a small report made for the tests." in text
    assert "| static_phase_error | <= 300 | ps | - | 144.3 | - |" in text
    assert "| FoMj (reported) | | dB | - | -215.1 | - |" in text
    assert "It reads -215.1 dB at ss (13.8 ps, 1.62 mW)." in text
    assert "| all blocks | 2.09 | 1.62 | 2.56 |" in text
    assert "5557 um2" in text and "1.175 GHz at ss" in text


def test_each_drawn_block_gives_its_row_area_and_wiring(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "analog_blocks", lambda: ["pd", "vco"])
    out = tmp_path / "datasheet.md"
    datasheet.main(fake_run(tmp_path), out)
    text = out.read_text()
    assert "| pd | pd_lockpoint | >= -100, <= 100 | ps | 1.5 | - | - | 2800 | 100.0 |" in text
    assert "| pd | 2800 | drawn |" in text and "| vco | 5502 | drawn |" in text
    assert "| fd |" in text and "| fd | 1100 | drawn |" not in text


def test_every_analog_configuration_is_a_drawn_block():
    assert "vco" in datasheet.analog_blocks()
    assert "esparl" not in datasheet.analog_blocks()


def test_a_drawn_block_without_its_run_stops_the_datasheet(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "analog_blocks", lambda: ["pd", "vco"])
    values = fake_run(tmp_path)
    (tmp_path / "signoff" / "pd" / "report.json").unlink()
    with pytest.raises(SystemExit, match="signoff/pd.toml"):
        datasheet.main(values, tmp_path / "datasheet.md")


def test_the_settling_label_names_the_blocks_that_are_extracted():
    assert datasheet.behavioural(["vco"]) == "(oscillator and dividers behavioural, other blocks schematic)"
    assert datasheet.behavioural(["vco", "pd", "fd"]) == (
        "(oscillator and dividers behavioural, pd, fd extracted, bias, ref_buffer, loop_filter schematic)")
    assert datasheet.behavioural(["vco", *datasheet.SETTLING_BLOCKS]) == (
        "(oscillator and dividers behavioural, other blocks extracted)")
