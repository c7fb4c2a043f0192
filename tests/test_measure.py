import numpy as np
import pytest

from esparl import measure


def square(frequency, duty, stop, step=1e-12, delay=0.0, high=1.8):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, high, 0.0)


def test_frequency_of_a_known_clock():
    time, value = square(1e9, 0.5, 20e-9)
    assert measure.frequency(time, value, 0.9) == pytest.approx(1e9, rel=1e-3)


def test_duty_distinguishes_high_from_low():
    time, value = square(500e6, 0.3, 40e-9)
    assert measure.duty(time, value, 0.9) == pytest.approx(0.3, abs=1e-3)
    assert measure.duty(time, 1.8 - value, 0.9) == pytest.approx(0.7, abs=1e-3)


def test_crossings_interpolate_and_keep_edge_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.crossings(time, value, 1.0, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, value, 1.0, "fall") == pytest.approx([2.5])
    assert measure.crossings(time, value, 1.0, "both") == pytest.approx([0.5, 2.5])


def test_edge_delays_are_signed_by_order():
    early = np.array([1.0, 11.0, 21.0])
    late = np.array([3.0, 13.0, 23.0])
    assert measure.edge_delays(early, late) == pytest.approx([2.0, 2.0, 2.0])
    assert measure.nearest_offsets(early, late) == pytest.approx([2.0, 2.0, 2.0])
    assert measure.nearest_offsets(late, early) == pytest.approx([-2.0, -2.0, -2.0])


def test_charge_of_a_known_pulse():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time >= 2e-9) & (time < 7e-9), 20e-6, 0.0)
    assert measure.charge(time, current) == pytest.approx(100e-15, rel=1e-3)
    assert measure.charge(time, -current) == pytest.approx(-100e-15, rel=1e-3)
    assert measure.charge(time, current, 0, 4e-9) == pytest.approx(40e-15, rel=1e-2)


def test_supply_power_sign():
    time = np.linspace(0, 1e-6, 101)
    drawn = np.full(time.size, -1e-3)
    assert measure.supply_power(time, 1.8, [drawn]) == pytest.approx(1.8e-3)
    assert measure.supply_power(time, 1.8, [drawn, drawn / 2]) == pytest.approx(2.7e-3)


def test_worst_in_both_orders():
    assert measure.worst([3.0, 7.0]) == 7.0
    assert measure.worst([7.0, 3.0]) == 7.0
    assert measure.worst([3.0, 7.0], key=min) == 3.0
    assert measure.worst([7.0, 3.0], key=min) == 3.0


@pytest.mark.parametrize("time, value", [
    (np.array([0.0, 1.0]), np.array([0.0])),
    (np.array([0.0]), np.array([0.0])),
    (np.array([0.0, np.nan, 2.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.5)


def test_flat_signal_has_no_frequency():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros(100), 0.9)


def test_glitch_fails_duty():
    time = np.arange(0, 10.0, 0.01)
    value = np.where((time % 2.0) < 1.0, 1.0, 0.0)
    value[(time > 4.3) & (time < 4.4)] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.duty(time, value, 0.5)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.charge(time, np.ones(11), 0, 2e-9)


def test_empty_edge_lists_fail():
    with pytest.raises(measure.MeasureError):
        measure.edge_delays([], [1.0])
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def tail(final, amplitude, tau, count=120, seed=3, noise=0.3e-12):
    cycles = np.arange(count)
    jitter = np.random.default_rng(seed).normal(0.0, noise, count)
    return final + amplitude * np.exp(-cycles / tau) + jitter


def test_exponential_tail_finds_the_asymptote_ahead_of_the_mean():
    values = tail(-5e-12, -80e-12, 32.0)
    fit = measure.exponential_tail(values, np.geomspace(16, 64, 49))
    assert fit["final"] == pytest.approx(-5e-12, abs=0.5e-12)
    assert fit["tau"] == pytest.approx(32.0, rel=0.05)
    # the plain mean of the last ten cycles is still about 2 ps off
    assert abs(np.mean(values[-10:]) - -5e-12) > 1.5e-12
    assert fit["remaining"] == pytest.approx(-80e-12 * np.exp(-119 / 32.0), abs=0.5e-12)


def test_exponential_tail_keeps_the_sign_of_each_part():
    rising = measure.exponential_tail(tail(10e-12, -40e-12, 20.0), np.geomspace(10, 40, 31))
    falling = measure.exponential_tail(tail(-10e-12, 40e-12, 20.0), np.geomspace(10, 40, 31))
    assert rising["final"] == pytest.approx(10e-12, abs=0.5e-12) and rising["amplitude"] < 0
    assert falling["final"] == pytest.approx(-10e-12, abs=0.5e-12) and falling["amplitude"] > 0


def test_exponential_tail_of_a_settled_run_is_its_mean():
    values = tail(3e-12, 0.0, 30.0, noise=0.5e-12)
    fit = measure.exponential_tail(values, np.geomspace(15, 60, 31))
    assert fit["final"] == pytest.approx(np.mean(values), abs=0.5e-12)
    assert abs(fit["remaining"]) < 0.5e-12


@pytest.mark.parametrize("values, taus", [
    ([1.0, 2.0, 3.0], [10.0]),
    ([1.0, 2.0, np.nan, 4.0, 5.0, 6.0], [10.0]),
    ([1.0, 2.0, 3.0, 4.0, 5.0, 6.0], []),
    ([1.0, 2.0, 3.0, 4.0, 5.0, 6.0], [0.0, 10.0]),
])
def test_exponential_tail_refuses_bad_input(values, taus):
    with pytest.raises(measure.MeasureError):
        measure.exponential_tail(values, taus)
