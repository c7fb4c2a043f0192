import csv
from pathlib import Path

import numpy as np
import pytest

from esparl.blocks import pd
from esparl.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def window_case():
    with open(CASES / "pd_window.csv") as handle:
        rows = [[float(x) for x in row.values()] for row in csv.DictReader(handle)]
    return np.array(rows).T


# window

def test_window_known_edges():
    # 0.4% per volt each way: 1% apart at 0.9 +/- 1.25 V, cut by the collapses below 0.35 and above 1.45
    vcp, up, down = window_case()
    low, high = pd.window(vcp, up, down)
    assert low == pytest.approx(0.35)
    assert high == pytest.approx(1.45)


def test_window_ignores_current_sign():
    vcp, up, down = window_case()
    assert pd.window(vcp, -up, down) == pd.window(vcp, up, down)


def test_window_refuses_no_match():
    vcp, up, down = window_case()
    with pytest.raises(MeasureError):
        pd.window(vcp, up, 1.2 * down)


def test_window_refuses_garbled_input():
    vcp, up, down = window_case()
    with pytest.raises(MeasureError):
        pd.window(vcp[::-1], up, down)
    with pytest.raises(MeasureError):
        pd.window(vcp, up[:-1], down)
    with pytest.raises(MeasureError):
        pd.window(vcp, np.zeros_like(up), np.zeros_like(down))


def test_mismatch_known_and_both_orders():
    vcp, up, down = window_case()
    # worst inside 0.6..1.2 is at 0.6 V: 2 * 0.004 * 0.3 = 0.24%
    assert pd.mismatch(vcp, up, down, (0.6, 1.2)) == pytest.approx(0.0024, rel=1e-3)
    assert pd.mismatch(vcp, down, up, (0.6, 1.2)) == pytest.approx(0.0024, rel=1e-3)
    with pytest.raises(MeasureError):
        pd.mismatch(vcp, up, down, (1.8, 2.0))


# charge against phase

def test_zero_crossing_and_gain():
    icp = 24e-6
    phases = np.array([-4, -2, 0, 2, 4]) * 1e-9
    charges = -icp * (phases - 100e-12)
    assert pd.zero_crossing(phases, charges) == pytest.approx(100e-12, abs=1e-15)
    assert pd.zero_crossing(phases[::-1], charges[::-1]) == pytest.approx(100e-12, abs=1e-15)
    assert pd.gain_ratio(phases, charges, icp) == pytest.approx(1.0)
    assert pd.gain_ratio(phases, charges, 2 * icp) == pytest.approx(0.5)
    # a detector with swapped UP and DN gives a negative ratio
    assert pd.gain_ratio(phases, -charges, icp) == pytest.approx(-1.0)


def test_charge_refuses_bad_input():
    with pytest.raises(MeasureError):
        pd.zero_crossing([0, 1e-9, 2e-9], [1e-15, 2e-15, 3e-15])
    with pytest.raises(MeasureError):
        pd.zero_crossing([0, 1e-9, 2e-9], [1e-15, -1e-15, 1e-15])
    with pytest.raises(MeasureError):
        pd.gain_ratio([0, 1e-9], [0, 1e-15], 24e-6)
    with pytest.raises(MeasureError):
        pd.gain_ratio([0, 1e-9, 2e-9], [0, 1e-15, 2e-15], 0.0)


# ripple tone

def test_tone_amplitude_removes_drift():
    time = np.linspace(0, 200e-9, 20001)
    value = 0.9 + 1e-3 * np.sin(2 * np.pi * 50e6 * time) + 2e-4 * np.sin(2 * np.pi * 100e6 * time) \
        + 5e4 * time
    assert pd.tone_amplitude(time, value, 50e6, 40e-9, 4) == pytest.approx(1e-3, rel=1e-3)
    assert pd.tone_amplitude(time, value, 100e6, 40e-9, 8) == pytest.approx(2e-4, rel=1e-2)


def test_tone_amplitude_refuses_short_run():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(MeasureError):
        pd.tone_amplitude(time, np.zeros_like(time), 50e6, 20e-9, 4)


# stop delays

def square(time, edges_and_levels):
    value = np.zeros_like(time)
    for start, level in edges_and_levels:
        value[time >= start] = level
    return value


def test_stop_delays_known_late_and_early():
    icp = 20e-6
    time = np.linspace(0, 20e-9, 20001)
    # REFL late: UP stops 150 ps after I falls at 10 ns, DN 100 ps after REFL at 12 ns
    late = square(time, [(5e-9, 0.0), (10.15e-9, -icp), (12.1e-9, 0.0)])
    up, down = pd.stop_delays(time, late, icp, [10e-9], [12e-9], 1e-9, refl_late=True)
    assert up == pytest.approx(150e-12, abs=2e-12)
    assert down == pytest.approx(100e-12, abs=2e-12)
    # REFL early: DN stops first and the net current goes through +Icp
    early = square(time, [(8.1e-9, icp), (10.15e-9, 0.0)])
    up, down = pd.stop_delays(time, early, icp, [10e-9], [8e-9], 1e-9, refl_late=False)
    assert up == pytest.approx(150e-12, abs=2e-12)
    assert down == pytest.approx(100e-12, abs=2e-12)


def test_stop_delays_refuse_wrong_sign():
    icp = 20e-6
    time = np.linspace(0, 20e-9, 20001)
    late = square(time, [(10.15e-9, -icp), (12.1e-9, 0.0)])
    with pytest.raises(MeasureError):
        pd.stop_delays(time, -late, icp, [10e-9], [12e-9], 1e-9, refl_late=True)


def test_ref_wave_refuses_overlap():
    with pytest.raises(ValueError):
        pd.ref_wave([(4e-9, 0.7), (-4e-9, 0.5)])
