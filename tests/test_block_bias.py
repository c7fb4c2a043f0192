from pathlib import Path

import numpy as np
import pytest

from esparl.blocks import bias
from esparl.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def load_sweep():
    table = np.loadtxt(CASES / "bias_dac_sweep.csv", delimiter=",", comments="#", skiprows=2)
    return table[:, 0], table[:, 1]


# DAC codes

def test_code_errors_find_the_planted_deviation():
    codes, probe = load_sweep()
    sunk = bias.sunk_currents(codes, probe)
    errors = bias.code_errors_pct(sunk, 2e-6)
    assert errors[5] == pytest.approx(2.5, abs=1e-4)
    assert errors[30] == pytest.approx(-1.0, abs=1e-4)
    assert bias.worst_magnitude(errors) == pytest.approx(2.5, abs=1e-4)


def test_code_errors_catch_a_doubled_unit():
    codes, probe = load_sweep()
    errors = bias.code_errors_pct(bias.sunk_currents(codes, probe), 1e-6)
    assert np.all(errors > 95)


def test_sunk_currents_refuse_a_sourcing_pin():
    codes, probe = load_sweep()
    with pytest.raises(MeasureError):
        bias.sunk_currents(codes, -probe)


@pytest.mark.parametrize("codes, probe", [
    (np.arange(31), -np.ones(31)),
    (np.arange(32)[::-1], -np.ones(32)),
    (np.arange(32) + 0.3, -np.ones(32)),
    (np.arange(32), np.r_[-np.ones(31), np.nan]),
    (np.arange(32), -np.ones(31)),
])
def test_sunk_currents_refuse_garbled_sweeps(codes, probe):
    with pytest.raises(MeasureError):
        bias.sunk_currents(codes, probe)


# FD ratio

def test_ratio_errors_known_answer():
    ipd = np.array([2e-6, 34e-6, 64e-6])
    ifd = np.array([4e-6, 68.68e-6, 63e-6])
    errors = bias.ratio_errors_pct(ifd, ipd, 2.0)
    assert errors == pytest.approx([0.0, 1.0, -50.78125], abs=1e-6)


def test_ratio_errors_refuse_bad_input():
    with pytest.raises(MeasureError):
        bias.ratio_errors_pct(np.ones(3), np.ones(2), 2.0)
    with pytest.raises(MeasureError):
        bias.ratio_errors_pct(np.ones(2), np.array([1.0, 0.0]), 2.0)
    with pytest.raises(MeasureError):
        bias.ratio_errors_pct(np.array([]), np.array([]), 2.0)


# worst case

@pytest.mark.parametrize("values, expected", [
    ([0.5, -3.0, 2.0], -3.0),
    ([2.0, -3.0, 0.5], -3.0),
    ([-0.5, 3.0, -2.0], 3.0),
    ([-2.0, 3.0, -0.5], 3.0),
])
def test_worst_magnitude_keeps_sign_in_either_order(values, expected):
    assert bias.worst_magnitude(values) == expected


def test_worst_magnitude_refuses_empty_or_nan():
    with pytest.raises(MeasureError):
        bias.worst_magnitude([])
    with pytest.raises(MeasureError):
        bias.worst_magnitude([1.0, np.nan])


# output swing

def test_swing_change_linear_output_resistance():
    voltage = np.arange(0.5, 1.41, 0.01)
    sunk = 34e-6 + (voltage - 0.9) * 34e-6 * 0.01
    change = bias.swing_change_pct(voltage, sunk, 0.6, 1.4, 34e-6)
    assert change == pytest.approx(0.8, rel=1e-6)
    falling = bias.swing_change_pct(voltage, sunk[::-1], 0.6, 1.4, 34e-6)
    assert falling == pytest.approx(-0.8, rel=1e-6)


def test_swing_change_refuses_short_or_reversed_sweeps():
    voltage = np.arange(0.7, 1.3, 0.01)
    with pytest.raises(MeasureError):
        bias.swing_change_pct(voltage, np.ones(voltage.size), 0.6, 1.4, 1.0)
    with pytest.raises(MeasureError):
        bias.swing_change_pct(voltage[::-1], np.ones(voltage.size), 0.8, 1.0, 1.0)
    with pytest.raises(MeasureError):
        bias.swing_change_pct(voltage, np.ones(voltage.size - 1), 0.8, 1.0, 1.0)


# instance for the next stages' benches

def test_instance_ties_the_code_bits():
    text = bias.instance("b", 11, "ipd", "ifd", supply="vx", ground="0")
    pins = next(line for line in text.splitlines() if line.startswith("xb ")).split()
    # IREF EN ICP0..ICP4 IPD IFD VDDA VSS, code 11 = 01011
    assert pins[1:] == ["b_iref", "vx", "vx", "vx", "0", "vx", "0", "ipd", "ifd", "vx", "0", "bias"]
    assert "{iref_ua*1u}" in text
    assert "1.8e-05" in bias.instance("b", 0, "ipd", "ifd", iref_ua=18)


def test_instance_refuses_bad_codes():
    with pytest.raises(ValueError):
        bias.instance("b", 32, "ipd", "ifd")
    with pytest.raises(ValueError):
        bias.instance("b", None, "ipd", "ifd", pins=["a", "b"])
