import warnings
from pathlib import Path

import numpy as np
import pytest

from esparl import measure
from esparl.benches import fd
from esparl.measure import MeasureError

CASES = Path(__file__).parent / "cases"
LEVEL = 0.9
WINDOW = (0.0, 20e-9)


def load(name):
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        data = np.genfromtxt(CASES / name, delimiter=",", comments="#", invalid_raise=False)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def test_pulse_widths_of_the_case():
    time, up, dn, _ = load("fd_pulses.csv")
    assert fd.pulse_width(time, up, LEVEL, *WINDOW) == pytest.approx(8.4e-9, abs=1e-15)
    assert fd.pulse_width(time, dn, LEVEL, *WINDOW) == pytest.approx(0.4e-9, abs=1e-15)


def test_charge_error_of_the_case():
    time, up, dn, current = load("fd_pulses.csv")
    charge = measure.charge(time, current, *WINDOW)
    assert charge == pytest.approx(240e-15)
    widths = [fd.pulse_width(time, wave, LEVEL, *WINDOW) for wave in (up, dn)]
    assert fd.charge_error_pct(charge, *widths, 32e-6) == pytest.approx(-6.25)


def test_a_lag_compares_negative_charge_with_a_negative_pulse():
    assert fd.charge_error_pct(-240e-15, 0.4e-9, 8.4e-9, 32e-6) == pytest.approx(-6.25)
    assert fd.charge_error_pct(-272e-15, 0.4e-9, 8.4e-9, 32e-6) == pytest.approx(6.25)


def test_a_charge_of_the_wrong_sign_reads_far_off():
    assert fd.charge_error_pct(-240e-15, 8.4e-9, 0.4e-9, 32e-6) == pytest.approx(-193.75)


def test_the_worse_error_keeps_its_sign():
    assert fd.worse([-6.5, 0.6]) == -6.5
    assert fd.worse([3.0, -2.0]) == 3.0
    with pytest.raises(MeasureError):
        fd.worse([])


def test_the_garbled_case_is_refused():
    time, up, dn, current = load("fd_pulses_garbled.csv")
    with pytest.raises(MeasureError):
        fd.pulse_width(time, dn, LEVEL, *WINDOW)
    with pytest.raises(MeasureError):
        measure.charge(time, current, *WINDOW)


def test_a_pulse_cut_by_the_window_is_refused():
    time, up, _, _ = load("fd_pulses.csv")
    with pytest.raises(MeasureError, match="both ends"):
        fd.pulse_width(time, up, LEVEL, 5e-9, 20e-9)


def test_two_pulses_in_one_window_are_refused():
    time = np.array([0, 1, 1.1, 2, 2.1, 3, 3.1, 4, 4.1, 6]) * 1e-9
    value = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0])
    with pytest.raises(MeasureError, match="one pulse"):
        fd.pulse_width(time, value, LEVEL, 0.0, 6e-9)


def test_no_pulse_is_refused():
    time = np.linspace(0, 20e-9, 11)
    with pytest.raises(MeasureError, match="one pulse"):
        fd.pulse_width(time, np.zeros_like(time), LEVEL, *WINDOW)


def test_bad_charge_inputs_are_refused():
    with pytest.raises(MeasureError):
        fd.charge_error_pct(float("nan"), 8.4e-9, 0.4e-9, 32e-6)
    with pytest.raises(MeasureError):
        fd.charge_error_pct(240e-15, 8.4e-9, 0.4e-9, 0.0)
    with pytest.raises(MeasureError, match="too short"):
        fd.charge_error_pct(1e-15, 0.5e-9, 0.45e-9, 32e-6)


def test_the_bias_block_is_included_once(tmp_path):
    from esparl.spice import Bench, Corner
    corner = Corner("tt", "tt", 1.8, 27, 20)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    alone = tmp_path / "fd_only.spice"
    alone.write_text(".subckt fd a b\n.ends fd\n")
    both = tmp_path / "both.spice"
    both.write_text(".subckt fd a b\n.ends fd\n.subckt bias a b\n.ends bias\n")
    bench = Bench(header, alone, tmp_path / "run", corner)
    combined = fd.with_bias(bench, drawn={})
    text = combined.netlist.read_text()
    assert f".include {alone}" in text and "bias.spice" in text
    kept = Bench(header, both, tmp_path / "run", corner)
    assert fd.with_bias(kept, drawn={}) is kept
