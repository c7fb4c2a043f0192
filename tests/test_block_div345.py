import numpy as np
import pytest

from esparl.blocks import div345
from esparl.measure import MeasureError

STEP = 5e-12
CLOCK = 2e-9


def square(period, stop, high=None, delay=0.0, edge=50e-12):
    """Trapezoidal wave from 0 to 1.8 V with the given period and high time."""
    high = period / 2 if high is None else high
    time = np.arange(0, stop, STEP)
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return time, 1.8 * (rise - fall)


def divided(ratio, stop=60e-9, high=None):
    time, clk = square(CLOCK, stop, delay=0.2e-9)
    period = ratio * CLOCK
    _, div = square(period, stop, period / 2 if high is None else high, delay=0.3e-9)
    return time, clk, div


# count

@pytest.mark.parametrize("ratio", [3, 4, 5])
def test_count_right_at_its_own_ratio(ratio):
    time, clk, div = divided(ratio)
    assert div345.count_right(time, clk, div, ratio, 0.9, 1e-9)


@pytest.mark.parametrize("ratio,wrong", [(3, 4), (4, 3), (5, 4), (3, 6), (4, 2)])
def test_count_wrong_at_another_ratio(ratio, wrong):
    time, clk, div = divided(ratio)
    assert not div345.count_right(time, clk, div, wrong, 0.9, 1e-9)


def test_count_catches_half_a_clock():
    time, clk, _ = divided(3)
    _, div = square(3.5 * CLOCK, 60e-9, delay=0.3e-9)
    assert not div345.count_right(time, clk, div, 3, 0.9, 1e-9)


def test_count_catches_one_long_period():
    time, clk, div = divided(3, stop=60e-9)
    late = time > 20e-9
    _, shifted = square(3 * CLOCK, 60e-9, delay=0.3e-9 + CLOCK)
    div = np.where(late, shifted, div)
    assert not div345.count_right(time, clk, div, 3, 0.9, 1e-9)


def test_count_fails_on_a_quiet_output():
    time, clk, _ = divided(3)
    assert not div345.count_right(time, clk, np.zeros_like(time), 3, 0.9, 1e-9)


def test_count_refuses_a_dead_clock():
    time, _, div = divided(3)
    with pytest.raises(MeasureError):
        div345.count_right(time, np.zeros_like(time), div, 3, 0.9, 1e-9)


def test_count_refuses_garbled_input():
    time, clk, div = divided(3)
    with pytest.raises(MeasureError):
        div345.count_right(time, clk[:-3], div, 3, 0.9, 1e-9)
    clk = clk.copy()
    clk[100] = np.nan
    with pytest.raises(MeasureError):
        div345.count_right(time, clk, div, 3, 0.9, 1e-9)


# duty

def test_duty_of_a_known_wave():
    time, _, div = divided(5, stop=80e-9, high=0.4 * 5 * CLOCK)
    assert div345.duty_pct(time, div, 0.9, 1e-9) == pytest.approx(40, abs=0.1)


def test_duty_of_the_inverted_wave():
    time, _, div = divided(5, stop=80e-9, high=0.4 * 5 * CLOCK)
    assert div345.duty_pct(time, 1.8 - div, 0.9, 1e-9) == pytest.approx(60, abs=0.1)


def test_duty_needs_enough_periods():
    time, _, div = divided(5, stop=25e-9)
    with pytest.raises(MeasureError):
        div345.duty_pct(time, div, 0.9, 1e-9)


def test_duty_refuses_a_glitch():
    time, _, div = divided(4, stop=60e-9)
    div = div.copy()
    div[(time > 34e-9) & (time < 34.2e-9)] = 0
    with pytest.raises(MeasureError):
        div345.duty_pct(time, div, 0.9, 1e-9)


# frequency search

def threshold(limit, tried=None):
    def works(frequency):
        if tried is not None:
            tried.append(frequency)
        return frequency <= limit
    return works


@pytest.mark.parametrize("limit", [2.37e9, 0.61e9, 1.5e9, 5.5e9])
def test_search_lands_just_below_the_limit(limit):
    found = div345.highest_passing(threshold(limit), 1.5e9, 0.2e9, 8e9, 1.05)
    assert limit / 1.05 <= found <= limit


def test_search_stops_at_the_ceiling():
    assert div345.highest_passing(threshold(20e9), 1.5e9, 0.2e9, 8e9, 1.05) == 8e9


def test_search_fails_below_the_floor():
    with pytest.raises(MeasureError):
        div345.highest_passing(threshold(0.1e9), 1.5e9, 0.2e9, 8e9, 1.05)


def test_search_never_reports_a_failing_frequency():
    tried = []
    found = div345.highest_passing(threshold(2.0e9, tried), 1.5e9, 0.2e9, 8e9, 1.05)
    assert found in tried and found <= 2.0e9
    assert any(frequency > found for frequency in tried)


# deck pieces

@pytest.mark.parametrize("nsel,pins", [(0, "0 0"), (1, "vddd 0"), (2, "0 vddd"), (3, "vddd vddd")])
def test_nsel_pins(nsel, pins):
    line = div345.divider("d", nsel, "vddd").splitlines()[0]
    assert f"clk_d clkb_d {pins} div_d vddd 0 div345" in line


def test_initial_state_sets_each_node():
    lines = div345.initial_state("d", (1, 0, 1, 0), 1.8).splitlines()
    assert lines == [".ic v(xdut_d.q0)=1.8", ".ic v(xdut_d.q1)=0", ".ic v(xdut_d.q2)=1.8",
                     ".ic v(xdut_d.late)=0"]


@pytest.mark.parametrize("limits", [(2.0e9, 1.7e9, 1.9e9), (2.0e9, 1.9e9, 1.7e9),
                                    (1.2e9, 3.0e9, 3.0e9)])
def test_common_fmax_takes_the_slowest_ratio(limits):
    found = div345.common_fmax(lambda nsel, frequency: frequency <= limits[nsel])
    slowest = min(limits)
    assert slowest / 1.08 ** 2 <= found <= slowest


def test_common_fmax_fails_when_one_ratio_never_works():
    with pytest.raises(MeasureError):
        div345.common_fmax(lambda nsel, frequency: nsel != 2)
