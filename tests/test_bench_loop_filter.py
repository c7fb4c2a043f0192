from pathlib import Path

import numpy as np
import pytest

from esparl.benches import loop_filter as bench
from esparl.measure import MeasureError
from esparl.spice import Bench, Corner, SimulationError

CASES = Path(__file__).resolve().parent / "cases"
POINTS, START, STOP = bench.SWEEP
FREQUENCY = np.logspace(np.log10(START), np.log10(STOP), int(POINTS * np.log10(STOP / START)) + 1)
S = 2j * np.pi * FREQUENCY


def filter_response(r1=20e3, c1=32e-12, c2=0.9e-12, r3=18e3, c3=0.2e-12):
    """VCTRL over the current into VCP, and the two upper poles in Hz, of the ideal filter."""
    response = (1 + S * r1 * c1) / (S * ((c1 + c2 + S * r1 * c1 * c2) * (1 + S * r3 * c3)
                                         + c3 * (1 + S * r1 * c1)))
    quadratic = [r1 * r3 * c1 * c2 * c3, r1 * c1 * c2 + (c1 + c2) * r3 * c3 + r1 * c1 * c3,
                 c1 + c2 + c3]
    return response, np.sort(np.abs(np.roots(quadratic))) / (2 * np.pi)


# pole finding

def test_a_single_pole():
    response = 3.0 / (1 + S / (2 * np.pi * 5e6))
    assert bench.pole_frequencies(FREQUENCY, response, 0, 1) == pytest.approx([5e6], rel=1e-6)


def test_two_poles():
    response = 2e3 / ((1 + S / (2 * np.pi * 3e6)) * (1 + S / (2 * np.pi * 70e6)))
    assert bench.pole_frequencies(FREQUENCY, response, 0, 2) == pytest.approx([3e6, 70e6], rel=1e-6)


def test_the_filters_upper_poles():
    response, poles = filter_response()
    assert 5e6 < poles[0] < 10e6 and 40e6 < poles[1] < 80e6
    assert bench.upper_poles(FREQUENCY, response) == pytest.approx(poles, rel=1e-5)


def test_a_larger_c3_lowers_the_upper_pole():
    _, before = filter_response()
    response, after = filter_response(c3=0.22e-12)
    found = bench.upper_poles(FREQUENCY, response)
    assert found == pytest.approx(after, rel=1e-5)
    assert bench.shifts(before, found)[1] == pytest.approx((after[1] / before[1] - 1) * 100, rel=1e-4)


@pytest.mark.parametrize("damage", ["nan", "shape", "falling", "short", "zero", "noise"])
def test_a_garbled_response_is_refused(damage):
    frequency, (response, _) = FREQUENCY.copy(), filter_response()
    if damage == "nan":
        response[40] = np.nan
    elif damage == "shape":
        response = response[:-1]
    elif damage == "falling":
        frequency = frequency[::-1]
    elif damage == "short":
        frequency, response = frequency[:4], response[:4]
    elif damage == "zero":
        response[10] = 0
    elif damage == "noise":
        generator = np.random.default_rng(7)
        response = generator.normal(size=frequency.size) + 1j * generator.normal(size=frequency.size)
    with pytest.raises(MeasureError):
        bench.pole_frequencies(frequency, response, 1, 3)


def test_upper_poles_refuse_a_response_of_another_shape():
    with pytest.raises(MeasureError):
        bench.upper_poles(FREQUENCY, filter_response()[0][:-3])


# shifts

def test_shifts_in_percent():
    assert bench.shifts([10e6, 50e6], [9e6, 55e6]) == pytest.approx([-10, 10])


@pytest.mark.parametrize("schematic, extracted", [([10e6], [9e6]), ([0, 50e6], [9e6, 55e6]),
                                                  ([10e6, 50e6], [np.nan, 55e6])])
def test_garbled_poles_are_refused(schematic, extracted):
    with pytest.raises(MeasureError):
        bench.shifts(schematic, extracted)


# the run's VCTRL level

def test_the_operating_point_is_read_from_the_log():
    assert bench.dc_level((CASES / "loop_filter_ac.log").read_text()) == pytest.approx(0.900182)


def test_a_garbled_log_is_refused():
    with pytest.raises(MeasureError):
        bench.dc_level((CASES / "loop_filter_ac_garbled.log").read_text())
    with pytest.raises(MeasureError):
        bench.dc_level("")


# decks

def test_the_oscillator_sits_in_the_lock_band_enabled():
    line = next(line for line in bench.circuit().splitlines() if line.startswith("xvco"))
    assert line.split()[1:7] == ["ct", "vdd", "vdd", "vdd", "0", "0"]


def make_bench(tmp_path, text):
    (tmp_path / "header.spice").write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return Bench(tmp_path / "header.spice", netlist, tmp_path / "run", Corner("tt", "tt", 1.8, 27, 20))


def test_the_drawn_oscillator_joins_a_filter_alone(tmp_path, monkeypatch):
    oscillator = tmp_path / "vco.spice"
    oscillator.write_text(".subckt vco a\n.ends\n")
    monkeypatch.setattr(bench, "OSCILLATOR", oscillator)
    own = make_bench(tmp_path, ".subckt loop_filter a\n.ends\n")
    joined = bench.with_oscillator(own, own.netlist, "extracted")
    assert joined.netlist.read_text().split("\n")[:2] == [f".include {own.netlist}", f".include {oscillator}"]
    assert joined.rundir == own.rundir / "extracted"


def test_a_netlist_with_its_own_oscillator_keeps_it(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "OSCILLATOR", tmp_path / "absent.spice")
    own = make_bench(tmp_path, ".subckt loop_filter a\n.ends\n.SUBCKT vco a\n.ends\n")
    joined = bench.with_oscillator(own, own.netlist, "extracted")
    assert joined.netlist.read_text() == f".include {own.netlist}\n"


def test_without_the_merged_oscillator_the_bench_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "OSCILLATOR", tmp_path / "absent.spice")
    own = make_bench(tmp_path, ".subckt loop_filter a\n.ends\n")
    with pytest.raises(SimulationError, match="make merge"):
        bench.with_oscillator(own, own.netlist, "extracted")
