from pathlib import Path

import numpy as np
import pytest

from esparl.blocks import fd
from esparl.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def load(name):
    data = np.genfromtxt(CASES / name, delimiter=",", comments="#")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def flop_waves(ref_rises, period=20e-9, cycles=12, clock_to_q=0.3e-9, invert_q=False):
    """Q high in the middle half of each period, REFI pulses at the given rises, and PHOK as
    an ideal flip-flop of Q (or of its inverse) on REFI."""
    time = np.linspace(0, cycles * period, 40001)
    phase = np.mod(time, period)
    q = np.where((phase >= period / 4) & (phase < 3 * period / 4), VDD, 0.0)
    refi = np.zeros_like(time)
    phok = np.zeros_like(time)
    for rise in ref_rises:
        refi[(time >= rise) & (time < rise + 5e-9)] = VDD
        level = np.interp(rise, time, q) > VDD / 2
        phok[time >= rise + clock_to_q] = VDD * (level != invert_q)
    return time, refi, q, phok


# charge sign and size

def test_charge_checks_passes_right_signs():
    assert fd.charge_checks(256, -256, 256) == (1, 0)


def test_charge_checks_fails_swapped_signs():
    good, _ = fd.charge_checks(-256, 256, 256)
    assert good == 0


def test_charge_checks_fails_double_charge():
    good, error = fd.charge_checks(512, -256, 256)
    assert good == 0
    assert error == pytest.approx(100)


def test_charge_checks_tolerance_edge():
    assert fd.charge_checks(256 * 1.29, -256, 256)[0] == 1
    assert fd.charge_checks(256 * 1.31, -256, 256)[0] == 0
    assert fd.charge_checks(256, -256 * 0.69, 256)[0] == 0


def test_charge_checks_worst_in_both_orders():
    assert fd.charge_checks(200, -300, 256)[1] == pytest.approx(21.875)
    assert fd.charge_checks(300, -200, 256)[1] == pytest.approx(21.875)


def test_charge_checks_refuses_bad_input():
    with pytest.raises(MeasureError):
        fd.charge_checks(float("nan"), -256, 256)
    with pytest.raises(MeasureError):
        fd.charge_checks(256, -256, 0)


# PHOK

def sweep_rises(period=20e-9, step=1.1e-9, cycles=12):
    return [index * (period + step) + 1e-9 for index in range(cycles)]


def test_phok_right_flop_has_no_errors():
    highs, lows, wrong = fd.phok_errors(*flop_waves(sweep_rises()), VDD)
    assert wrong == 0
    assert highs >= 4 and lows >= 4
    assert highs + lows == 12


def test_phok_inverted_sample_is_all_wrong():
    highs, lows, wrong = fd.phok_errors(*flop_waves(sweep_rises(), invert_q=True), VDD)
    assert wrong == highs + lows


def test_phok_skips_edges_near_q():
    # REFI at 5.1 ns sits 0.1 ns after Q rises and is not checked
    highs, lows, wrong = fd.phok_errors(*flop_waves([5.1e-9, 30e-9, 62e-9]), VDD)
    assert (highs, lows, wrong) == (1, 1, 0)


def test_phok_mid_level_counts_wrong():
    time, refi, q, phok = flop_waves(sweep_rises())
    _, _, wrong = fd.phok_errors(time, refi, q, np.full_like(time, VDD / 2), VDD)
    assert wrong > 0


def test_phok_case_file_has_one_wrong():
    assert fd.phok_errors(*load("fd_phok_one_wrong.csv"), VDD) == (2, 2, 1)


def test_phok_garbled_case_fails():
    with pytest.raises(MeasureError):
        fd.phok_errors(*load("fd_phok_garbled.csv"), VDD)


def test_phok_refuses_flat_refi():
    time, _, q, phok = flop_waves(sweep_rises())
    with pytest.raises(MeasureError):
        fd.phok_errors(time, np.zeros_like(time), q, phok, VDD)


def test_phok_refuses_short_vector():
    time, refi, q, phok = flop_waves(sweep_rises())
    with pytest.raises(MeasureError):
        fd.phok_errors(time, refi, q, phok[:-1], VDD)


def test_logic_level():
    assert fd.logic_level(0.9 * VDD, VDD) is True
    assert fd.logic_level(0.1 * VDD, VDD) is False
    with pytest.raises(MeasureError):
        fd.logic_level(0.5 * VDD, VDD)


# leakage windows

def test_window_means_known_answer():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, 5e-12, -3e-12)
    means = fd.window_means(time, current, [(10e-9, 40e-9), (60e-9, 90e-9)])
    assert means == pytest.approx([5e-12, -3e-12], rel=1e-6)


def test_window_means_refuses_bad_windows():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        fd.window_means(time, np.zeros_like(time), [])
    with pytest.raises(MeasureError):
        fd.window_means(time, np.zeros_like(time), [(90e-9, 120e-9)])


def test_worst_magnitude_in_both_orders():
    assert fd.worst_magnitude([1e-12, -3e-12]) == pytest.approx(3e-12)
    assert fd.worst_magnitude([-3e-12, 1e-12]) == pytest.approx(3e-12)
    with pytest.raises(MeasureError):
        fd.worst_magnitude([])


def test_vc1_steps_windows_end_each_hold():
    source, windows = fd.vc1_steps([(100e-9, (0.6, 1.2))])
    assert np.ravel(windows) == pytest.approx([120e-9, 130e-9, 150e-9, 160e-9])
    assert source.startswith("vvc1 vc1 0 pwl(")
    assert "1.2" in source and "0.6" in source


# stimulus

def test_pulses_are_high_for_the_given_time():
    points = fd.pulses([10e-9], 5e-9)
    time, level = np.array(points).T
    assert np.all(np.diff(time) >= 0)
    assert np.interp(12e-9, time, level) == 1
    assert np.interp(16e-9, time, level) == 0
    assert np.interp(9e-9, time, level) == 0


def test_icp_scales_with_code_and_iref():
    assert fd.icp_amps(0, 20) == pytest.approx(2e-6)
    assert fd.icp_amps(7, 20) == pytest.approx(16e-6)
    assert fd.icp_amps(7, 18) == pytest.approx(14.4e-6)


def test_charge_ratio_sign_and_size():
    assert fd.charge_ratio(250.0, -230.0, 256.0) == pytest.approx(240 / 256)
    assert fd.charge_ratio(125.0, -115.0, 256.0) == pytest.approx(120 / 256)
    # swapped pump direction gives a negative ratio
    assert fd.charge_ratio(-250.0, 230.0, 256.0) == pytest.approx(-240 / 256)
    with pytest.raises(MeasureError):
        fd.charge_ratio(250.0, -230.0, 0.0)
    with pytest.raises(MeasureError):
        fd.charge_ratio(float("nan"), -230.0, 256.0)
