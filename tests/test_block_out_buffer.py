import numpy as np
import pytest

from esparl.blocks import out_buffer
from esparl.measure import MeasureError

VDD = 1.8
PERIOD = 1e-9


def clock(time, high=0.5, rise=100e-12, fall=50e-12, pattern=None):
    """Trapezoidal clock with 0 to 100% ramps; pattern gives each period's high share in turn."""
    index = np.floor(time / PERIOD).astype(int)
    phase = time - index * PERIOD
    shares = np.full(index.shape, high) if pattern is None else np.asarray(pattern)[index % len(pattern)]
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - shares * PERIOD) / fall, 0, 1)
    return VDD * (up - down)


@pytest.fixture
def time():
    return np.arange(0, 20 * PERIOD, 1e-12)


# transition times

def test_transition_reads_each_edge(time):
    value = clock(time, rise=100e-12, fall=50e-12)
    assert out_buffer.transition(time, value, VDD, "rise", 2e-9) == pytest.approx(60e-12, rel=0.02)
    assert out_buffer.transition(time, value, VDD, "fall", 2e-9) == pytest.approx(30e-12, rel=0.02)


def test_transition_follows_the_slower_edge_in_both_orders(time):
    slow_rise = clock(time, rise=100e-12, fall=50e-12)
    slow_fall = clock(time, rise=50e-12, fall=100e-12)
    assert out_buffer.transition(time, slow_rise, VDD, "rise") > out_buffer.transition(time, slow_rise, VDD, "fall")
    assert out_buffer.transition(time, slow_fall, VDD, "rise") < out_buffer.transition(time, slow_fall, VDD, "fall")


def test_transition_refuses_a_bad_edge_or_a_flat_signal(time):
    with pytest.raises(MeasureError):
        out_buffer.transition(time, clock(time), VDD, "both")
    with pytest.raises(MeasureError):
        out_buffer.transition(time, np.full(time.shape, 0.9), VDD, "rise")


# duty over an even count of periods

def test_duty_of_a_known_clock(time):
    # rising crossing 50 ps into the period, falling 25 ps after 400 ps
    assert out_buffer.duty_over(time, clock(time, high=0.4), VDD / 2, 1e-9) == pytest.approx(0.375, abs=1e-3)


def test_alternating_periods_average_out(time):
    value = clock(time, rise=50e-12, fall=50e-12, pattern=[0.46, 0.54])
    assert out_buffer.duty_over(time, value, VDD / 2, 0.5e-9) == pytest.approx(0.5, abs=1e-3)
    start, stop = out_buffer.even_window(time, value, VDD / 2, 0.5e-9)
    assert round((stop - start) / PERIOD) % 2 == 0


def test_duty_needs_two_periods(time):
    with pytest.raises(MeasureError):
        out_buffer.duty_over(time, clock(time), VDD / 2, 18.5e-9)


# source correction

def test_next_high_moves_against_the_input_duty():
    assert out_buffer.next_high(0.5e-9, 0.54) == pytest.approx(0.54e-9)
    assert out_buffer.next_high(0.5e-9, 0.46) == pytest.approx(0.46e-9)


@pytest.mark.parametrize("duty", [1.2, -0.1, float("nan"), 0.95])
def test_next_high_refuses_an_impossible_duty(duty):
    with pytest.raises(MeasureError):
        out_buffer.next_high(0.5e-9, duty)


def test_circuit_loads_the_input_as_the_top_does():
    text = out_buffer.circuit(0.47e-9)
    assert "xdut in clkout VDDD 0 out_buffer" in text
    assert "cl_out clkout 0 100f" in text
    assert "xdiv2 in ck2 ck2b vload 0 div2" in text
    assert "cw_in in 0 4f" in text
    assert "cm_drawn in source 1f" in text
    # 470 ps high less the mean of the 470 and 330 ps ramps
    assert " 7e-11 " in text
