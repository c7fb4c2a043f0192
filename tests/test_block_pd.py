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


def test_ref_wave_refuses_overlap():
    with pytest.raises(ValueError):
        pd.ref_wave([(4e-9, 0.7), (-4e-9, 0.5)])


# mirror settling

def settle_case(tau, start=100e-9, stop=4e-6, before=34e-6, after=2e-6):
    time = np.linspace(0, stop, 40001)
    current = np.where(time < start, before, after + (before - after) * np.exp(-(time - start) / tau))
    return time, current


def test_settle_time_known_exponential():
    # 1% of the final value from a step of 16 times it: tau * ln(1600)
    time, current = settle_case(100e-9)
    assert pd.settle_time(time, current, 100e-9) == pytest.approx(100e-9 * np.log(1600), rel=0.01)
    time, current = settle_case(50e-9)
    assert pd.settle_time(time, current, 100e-9) == pytest.approx(50e-9 * np.log(1600), rel=0.01)


def test_settle_time_rising_and_negative():
    time, current = settle_case(100e-9, before=2e-6, after=34e-6)
    # from 1/17 of the final value: tau * ln(0.94 / 0.01)
    expected = 100e-9 * np.log((1 - 2 / 34) / 0.01)
    assert pd.settle_time(time, current, 100e-9) == pytest.approx(expected, rel=0.01)
    assert pd.settle_time(time, -current, 100e-9) == pytest.approx(expected, rel=0.01)


def test_settle_time_refuses_unsettled_or_flat():
    time, current = settle_case(1.5e-6)
    with pytest.raises(MeasureError):
        pd.settle_time(time, current, 100e-9)
    with pytest.raises(MeasureError):
        pd.settle_time(time, np.full_like(time, 2e-6), 100e-9)
    time, current = settle_case(100e-9)
    with pytest.raises(MeasureError):
        pd.settle_time(time[:-1], current, 100e-9)


def test_held_nodeset_follows_state_and_supply():
    up = pd.held_nodeset("xpd_a", "up", 1.8)
    down = pd.held_nodeset("xpd_a", "dn", 1.71)
    assert "v(xpd_a.up_b)=0 " in up and "v(xpd_a.up_b)=1.71 " in down
    assert "v(xpd_a.pr_s)=1.51" in up and "v(xpd_a.pr_s)=1.42" in down
    with pytest.raises(KeyError):
        pd.held_nodeset("xpd_a", "both", 1.8)


# lock point from the phase steps

def phase_cycles(lock=-30e-12, icp=24e-6, skew=5e-12):
    """Cycles of phase_schedule without duty steps: charge falls at Icp through the lock point,
    and REFL rises skew after REF."""
    cycles = []
    for phase, _ in pd.phase_schedule(duty_steps=False):
        refl = phase + skew
        cycles.append({"phase": phase, "refl_phase": refl, "charge": -icp * (refl - lock)})
    return cycles


def test_phase_schedule_holds_each_step():
    schedule = pd.phase_schedule(duty_steps=False)
    assert len(schedule) == 1 + pd.REPEAT * len(pd.PHASES_NS)
    assert [phase for phase, _ in schedule[pd.REPEAT::pd.REPEAT]] == pytest.approx(
        [p * 1e-9 for p in pd.PHASES_NS])
    assert len(pd.phase_schedule()) == len(schedule) + pd.REPEAT * 2 * len(pd.LOCK_PHASES_NS)


def test_lock_point_known_and_read_from_the_phase_steps():
    assert pd.lock_point_ps(phase_cycles()) == pytest.approx(-30.0, abs=1e-6)
    assert pd.lock_point_ps(phase_cycles(lock=70e-12)) == pytest.approx(70.0, abs=1e-6)
    # the first cycle of each step carries the previous step's residue and is not read
    cycles = phase_cycles()
    for cycle in cycles[1::pd.REPEAT]:
        cycle["charge"] += 50e-15
    assert pd.lock_point_ps(cycles) == pytest.approx(-30.0, abs=1e-6)
    # cycles past the phase steps (the duty cases) are not read either
    extra = [{"phase": 0.0, "refl_phase": 0.0, "charge": 1e-12}] * 8
    assert pd.lock_point_ps(phase_cycles() + extra) == pytest.approx(-30.0, abs=1e-6)


def test_lock_point_refuses_garbled_cycles():
    with pytest.raises(MeasureError):
        pd.lock_point_ps(phase_cycles()[:-1])
    cycles = phase_cycles()
    for cycle in cycles:
        cycle["charge"] = abs(cycle["charge"]) + 1e-15
    with pytest.raises(MeasureError):
        pd.lock_point_ps(cycles)


def test_a_step_past_q_high_phase_is_left_out_of_the_lock_point():
    # REFL 1.43 ns behind REF: the +4 ns step lands 5.43 ns after I falls and reads a cycle away
    phases = [-2.57, -0.57, 0.43, 1.43, 2.43, 3.43, -16.57]
    charges = [51.3, 11.7, -10.0, -31.4, -52.9, -74.7, -113.4]
    cycles = [{"refl_phase": 0.0, "charge": 0.0}]
    for phase, charge in zip(phases, charges):
        cycles += [{"refl_phase": phase * 1e-9, "charge": charge * 1e-15}] * pd.REPEAT
    assert pd.lock_point_ps(cycles) == pytest.approx(-0.57e3 + 1e3 * 11.7 / 21.7, abs=0.5)
