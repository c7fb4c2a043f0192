import numpy as np
import pytest

from esparl.blocks import div2
from esparl.measure import MeasureError
from esparl.spice import ROOT

CASES = ROOT / "tests" / "cases"
VDD = 1.8
PERIOD = 1e-9
EDGE = 40e-12


def square(time, period, delay, high=0.5, low_level=0.0, high_level=VDD):
    """Trapezoidal clock whose rising edges start at delay + k * period."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - high * period) / EDGE, 0, 1)
    return low_level + (high_level - low_level) * (rise - fall)


@pytest.fixture
def time():
    return np.arange(0, 50 * PERIOD, 2e-12)


# divides_by_two

def test_half_rate_outputs_pass(time):
    clock = square(time, PERIOD, 0.0)
    out = square(time, 2 * PERIOD, 0.12e-9)
    outb = square(time, 2 * PERIOD, 1.12e-9)
    assert div2.divides_by_two(time, clock, [out, outb], VDD, 2e-9)


def test_divide_by_three_fails(time):
    clock = square(time, PERIOD, 0.0)
    out = square(time, 3 * PERIOD, 0.12e-9)
    assert not div2.divides_by_two(time, clock, [out], VDD, 2e-9)


def test_output_at_clock_rate_fails(time):
    clock = square(time, PERIOD, 0.0)
    out = square(time, PERIOD, 0.12e-9)
    assert not div2.divides_by_two(time, clock, [out], VDD, 2e-9)


def test_one_bad_output_fails(time):
    clock = square(time, PERIOD, 0.0)
    out = square(time, 2 * PERIOD, 0.12e-9)
    outb = square(time, 3 * PERIOD, 1.12e-9)
    assert not div2.divides_by_two(time, clock, [out, outb], VDD, 2e-9)


def test_missing_pulse_fails(time):
    clock = square(time, PERIOD, 0.0)
    out = square(time, 2 * PERIOD, 0.12e-9)
    out[(time > 20e-9) & (time < 22e-9)] = 0.0
    assert not div2.divides_by_two(time, clock, [out], VDD, 2e-9)


def test_partial_swing_fails(time):
    clock = square(time, PERIOD, 0.0)
    out = square(time, 2 * PERIOD, 0.12e-9, high_level=0.6 * VDD)
    assert not div2.divides_by_two(time, clock, [out], VDD, 2e-9)


def test_short_clock_raises(time):
    clock = square(time, PERIOD, 0.0)
    out = square(time, 2 * PERIOD, 0.12e-9)
    with pytest.raises(MeasureError):
        div2.divides_by_two(time, clock, [out], VDD, 20e-9)


def test_stuck_clock_raises(time):
    out = square(time, 2 * PERIOD, 0.12e-9)
    with pytest.raises(MeasureError):
        div2.divides_by_two(time, np.zeros_like(time), [out], VDD, 2e-9)


def test_garbled_output_raises(time):
    clock = square(time, PERIOD, 0.0)
    out = square(time, 2 * PERIOD, 0.12e-9)
    out[100] = np.nan
    with pytest.raises(MeasureError):
        div2.divides_by_two(time, clock, [out], VDD, 2e-9)
    with pytest.raises(MeasureError):
        div2.divides_by_two(time, clock, [out[:-5]], VDD, 2e-9)


# last_working

def test_walk_stops_at_first_failure():
    calls = []

    def works(frequency):
        calls.append(frequency)
        return frequency <= 3.0

    assert div2.last_working((1.0, 2.0, 3.0, 4.0, 5.0), works) == 3.0
    assert calls == [1.0, 2.0, 3.0, 4.0]


def test_walk_ignores_pass_above_a_window():
    assert div2.last_working((1.0, 2.0, 3.0, 4.0), lambda frequency: frequency != 3.0) == 2.0


def test_walk_works_downwards():
    assert div2.last_working((1.0, 0.6, 0.4, 0.2), lambda frequency: frequency >= 0.4) == 0.4


def test_far_end_first_returns_a_passing_end():
    calls = []

    def works(frequency):
        calls.append(frequency)
        return True

    assert div2.last_working((1.0, 0.6, 0.2), works, far_end_first=True) == 0.2
    assert calls == [0.2]


def test_far_end_first_walks_after_a_failing_end():
    result = div2.last_working((1.0, 0.6, 0.4, 0.2), lambda frequency: frequency >= 0.6,
                               far_end_first=True)
    assert result == 0.6


def test_walk_raises_when_the_first_fails():
    with pytest.raises(MeasureError):
        div2.last_working((1.0, 2.0), lambda frequency: False)
    with pytest.raises(MeasureError):
        div2.last_working((), lambda frequency: True)


# crossing_skew

def pair(time, rise_gap, fall_gap):
    """OUT at 2 ns period with OUTB's fall rise_gap after OUT's rise and OUTB's rise
    fall_gap after OUT's fall."""
    out = square(time, 2 * PERIOD, 0.1e-9)
    outb = VDD - square(time, 2 * PERIOD, 0.1e-9 + rise_gap, high=0.5 + (fall_gap - rise_gap) /
                        (2 * PERIOD))
    return out, outb


@pytest.mark.parametrize("rise_gap, fall_gap", [(5e-12, -12e-12), (-12e-12, 5e-12)])
def test_skew_takes_the_worst_of_both_edges(time, rise_gap, fall_gap):
    out, outb = pair(time, rise_gap, fall_gap)
    skew = div2.crossing_skew(time, out, outb, VDD, 2e-9)
    assert skew == pytest.approx(12e-12, abs=0.5e-12)


def test_skew_of_matched_outputs_is_zero(time):
    out, outb = pair(time, 0.0, 0.0)
    assert div2.crossing_skew(time, out, outb, VDD, 2e-9) == pytest.approx(0.0, abs=0.5e-12)


def test_skew_raises_on_stuck_output(time):
    out = square(time, 2 * PERIOD, 0.1e-9)
    with pytest.raises(MeasureError):
        div2.crossing_skew(time, out, np.full_like(time, VDD), VDD, 2e-9)


# bench text

def test_netlist_search_follows_includes():
    assert div2.defines(CASES / "div2_netlist_with_div345.spice", "div345")
    assert not div2.defines(CASES / "div2_netlist_without_div345.spice", "div345")


def test_bench_loads_with_div345_when_present():
    text = div2.circuit(1e9, CASES / "div2_netlist_with_div345.spice")
    assert "xdut clk out outb vddd 0 div2" in text
    assert "div345" in text
    fallback = div2.circuit(1e9, CASES / "div2_netlist_without_div345.spice")
    assert "div345" not in fallback
    assert fallback.count("sky130_fd_pr__nfet_01v8") == 5


def test_bench_source_period():
    text = div2.circuit(2e9, CASES / "div2_netlist_without_div345.spice")
    source = next(line for line in text.splitlines() if line.startswith("vsource"))
    assert source.split()[-1].rstrip(")") == "5e-10"
