from pathlib import Path

import numpy as np
import pytest

from esparl.blocks import loop_filter
from esparl.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
STEP = 50e-9


def load_step():
    table = np.loadtxt(CASES / "loop_filter_settle.csv", delimiter=",", skiprows=2)
    return table[:, 0], table[:, 1], table[:, 2]


def settle(time, traces, start=STEP):
    return loop_filter.settling_time(time, traces, start, 1e-3, 40e-9)


# settling

def test_settling_of_a_known_exponential():
    time, vc1, vctrl = load_step()
    assert settle(time, [vc1]) == pytest.approx(16e-9 * np.log(450), abs=0.1e-9)
    assert settle(time, [vctrl]) == pytest.approx(12e-9 * np.log(450), abs=0.1e-9)


def test_settling_takes_the_slower_trace_in_either_order():
    time, vc1, vctrl = load_step()
    expected = 16e-9 * np.log(450)
    assert settle(time, [vc1, vctrl]) == pytest.approx(expected, abs=0.1e-9)
    assert settle(time, [vctrl, vc1]) == pytest.approx(expected, abs=0.1e-9)


def test_settling_of_a_falling_step():
    time, vc1, _ = load_step()
    assert settle(time, [1.8 - vc1]) == pytest.approx(16e-9 * np.log(450), abs=0.1e-9)


def test_settling_counts_from_the_step():
    time, vc1, _ = load_step()
    assert settle(time, [vc1], start=60e-9) == pytest.approx(16e-9 * np.log(450) - 10e-9, abs=0.1e-9)


def test_settling_refuses_a_run_cut_short():
    time, vc1, _ = load_step()
    keep = time <= 120e-9
    with pytest.raises(MeasureError):
        settle(time[keep], [vc1[keep]])


def test_settling_refuses_a_trace_that_never_steps():
    time, _, _ = load_step()
    with pytest.raises(MeasureError):
        settle(time, [np.full_like(time, 0.9)])


@pytest.mark.parametrize("damage", ["nan", "short", "empty", "late_step"])
def test_settling_refuses_garbled_input(damage):
    time, vc1, vctrl = load_step()
    traces, start = [vc1, vctrl], STEP
    if damage == "nan":
        vc1 = vc1.copy()
        vc1[300] = np.nan
        traces = [vc1, vctrl]
    elif damage == "short":
        traces = [vc1[:-5], vctrl]
    elif damage == "empty":
        traces = []
    else:
        start = time[-1]
    with pytest.raises(MeasureError):
        loop_filter.settling_time(time, traces, start, 1e-3, 40e-9)


# the oscillator's ripple

def rippled(trace, time, amplitude=0.65e-3, frequency=1.4e9):
    return trace + amplitude * np.sin(2 * np.pi * frequency * time)


def test_a_ring_ripple_alone_keeps_a_trace_moving():
    time, _, vctrl = load_step()
    fine = np.arange(time[0], time[-1], 10e-12)
    with pytest.raises(MeasureError, match="still moving"):
        settle(fine, [rippled(np.interp(fine, time, vctrl), fine)])


def test_settling_of_the_averaged_trace_ignores_the_ripple():
    time, _, vctrl = load_step()
    fine = np.arange(time[0], time[-1], 10e-12)
    grid, averaged = loop_filter.ripple_averaged(fine, rippled(np.interp(fine, time, vctrl), fine), 2e-9)
    assert settle(grid, [averaged]) == pytest.approx(12e-9 * np.log(450), abs=1e-9)


def test_an_average_keeps_a_straight_ramp_in_place():
    time = np.linspace(0, 100e-9, 2001)
    grid, averaged = loop_filter.ripple_averaged(time, 1e7 * time, 2e-9)
    assert grid[0] == pytest.approx(1e-9, abs=0.02e-9) and grid[-1] < time[-1] - 0.99e-9
    assert averaged == pytest.approx(1e7 * grid, abs=1e-6)


@pytest.mark.parametrize("damage", ["nan", "shape", "long", "backwards"])
def test_a_garbled_trace_is_not_averaged(damage):
    time, _, vctrl = load_step()
    window = 2e-9
    if damage == "nan":
        vctrl = vctrl.copy()
        vctrl[10] = np.nan
    elif damage == "shape":
        vctrl = vctrl[:-1]
    elif damage == "long":
        window = time[-1]
    else:
        time = time[::-1]
    with pytest.raises(MeasureError):
        loop_filter.ripple_averaged(time, vctrl, window)


# capacitance from a ramp

def ramp_current(capacitance, slope, ripple=0.0):
    time = np.linspace(0, 200e-9, 2001)
    current = -capacitance * slope + ripple * np.sin(2 * np.pi * time / 1e-9)
    return time, current


def test_ramp_capacitance_of_a_known_capacitor():
    time, current = ramp_current(32e-12, 3e6, ripple=5e-6)
    assert loop_filter.ramp_capacitance(time, current, (50e-9, 150e-9), 3e6) == pytest.approx(32e-12, rel=1e-3)


def test_ramp_capacitance_refuses_a_source_that_delivers_no_charge():
    time, current = ramp_current(32e-12, 3e6)
    with pytest.raises(MeasureError):
        loop_filter.ramp_capacitance(time, -current, (50e-9, 150e-9), 3e6)
    with pytest.raises(MeasureError):
        loop_filter.ramp_capacitance(time, current, (50e-9, 150e-9), 0.0)
    with pytest.raises(MeasureError):
        loop_filter.ramp_capacitance(time, current, (50e-9, 250e-9), 3e6)


# worst of several cases

def test_worst_magnitude_keeps_the_sign_in_either_order():
    assert loop_filter.worst_magnitude([1.5e-12, -4e-12, 3e-12]) == -4e-12
    assert loop_filter.worst_magnitude([3e-12, -4e-12, 1.5e-12]) == -4e-12
    assert loop_filter.worst_magnitude([2e-12, -1e-12]) == 2e-12
    assert loop_filter.worst_magnitude([-1e-12, 2e-12]) == 2e-12


@pytest.mark.parametrize("values", [[], [1e-12, np.nan]])
def test_worst_magnitude_refuses_empty_or_broken_input(values):
    with pytest.raises(MeasureError):
        loop_filter.worst_magnitude(values)


# bench text

def test_vset_drive_steps_only_the_changing_bit():
    rising = "\n".join(loop_filter.vset_drive("st", 1, step_to=3))
    assert "vset0_st st_src0 0 dc {1*vdd}" in rising
    assert "vset1_st st_src1 0 pulse(0 {vdd}" in rising
    falling = "\n".join(loop_filter.vset_drive("st", 3, step_to=1))
    assert "vset1_st st_src1 0 pulse({vdd} 0" in falling


def test_ramp_window_lies_on_the_ramp():
    start, low, stop, high = loop_filter.RAMP
    assert start < loop_filter.RAMP_WINDOW[0] < loop_filter.RAMP_WINDOW[1] < stop
    assert low < high


# forced levels

def level_values(low=0.675, mid=0.9, high=1.125, rise=(2e-3, 1.5e-3, 1e-3)):
    values = {}
    for code, level, up in zip((1, 2, 3), (low, mid, high), rise):
        values[f"v(l{code}_ct)"] = level
        values[f"v(l{code}_c1)"] = level
        values[f"v(i{code}_c1)"] = level + up
    return values


def test_levels_and_source_resistance_of_known_values():
    levels, sources = loop_filter.read_levels(level_values())
    assert levels == pytest.approx({"low": 0.675, "mid": 0.9, "high": 1.125})
    assert sources == pytest.approx({"low": 200.0, "mid": 150.0, "high": 100.0})


def test_levels_refuse_codes_out_of_order():
    with pytest.raises(MeasureError):
        loop_filter.read_levels(level_values(low=1.125, high=0.675))


def test_levels_refuse_a_node_that_does_not_move():
    with pytest.raises(MeasureError):
        loop_filter.read_levels(level_values(rise=(2e-3, 0.0, 1e-3)))


def test_levels_refuse_a_missing_vector():
    values = level_values()
    del values["v(i3_c1)"]
    with pytest.raises(KeyError):
        loop_filter.read_levels(values)


# leakage over the forced span

SWEEP = np.arange(0.6, 1.2001, 0.05)


def test_worst_between_reads_only_the_span():
    # 238 pA at 1.2 V stays outside a span that ends at 1.07 V
    leak = np.where(SWEEP > 1.15, 238e-12, 2e-12)
    assert loop_filter.worst_between(SWEEP, leak, 0.64, 1.07) == pytest.approx(2e-12)


def test_worst_between_interpolates_the_ends_and_keeps_the_sign():
    leak = -10e-12 * (SWEEP - 0.6) / 0.6
    assert loop_filter.worst_between(SWEEP, leak, 0.64, 1.07) == pytest.approx(-10e-12 * 0.47 / 0.6)
    assert loop_filter.worst_between(SWEEP, -leak, 0.64, 1.07) == pytest.approx(10e-12 * 0.47 / 0.6)


def test_worst_between_refuses_a_span_outside_the_sweep_or_reversed():
    leak = np.zeros_like(SWEEP)
    with pytest.raises(MeasureError):
        loop_filter.worst_between(SWEEP, leak, 0.5, 1.0)
    with pytest.raises(MeasureError):
        loop_filter.worst_between(SWEEP, leak, 1.0, 0.7)
    with pytest.raises(MeasureError):
        loop_filter.worst_between(SWEEP[::-1], leak, 0.7, 1.0)


# resistors

def test_resistances_of_known_currents_in_either_order():
    # 50 mV across 10 kohm and 40 kohm
    assert loop_filter.resistances(5e-6, 1.25e-6) == pytest.approx((10e3, 40e3))
    assert loop_filter.resistances(1.25e-6, 5e-6) == pytest.approx((40e3, 10e3))


@pytest.mark.parametrize("currents", [(0.0, 1e-6), (1e-6, -1e-6), (float("nan"), 1e-6)])
def test_resistances_refuse_a_port_that_carries_nothing(currents):
    with pytest.raises(MeasureError):
        loop_filter.resistances(*currents)


def test_resistor_copy_steps_vcp_alone():
    lines = loop_filter.resistor_copy("rs")
    sources = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith(("vcp", "vc1", "vct"))}
    assert sources["vcp_rs"] - sources["vc1_rs"] == pytest.approx(loop_filter.R_STEP)
    assert sources["vc1_rs"] == sources["vct_rs"]
    assert any(line.startswith("xlf_rs ") for line in lines)
