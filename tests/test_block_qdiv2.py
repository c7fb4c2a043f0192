import numpy as np
import pytest

from esparl import measure
from esparl.blocks import qdiv2

HIGH = 1.8
LEVEL = 0.9
CLOCK = 100e6
OUT_PERIOD = 2 / CLOCK


def wave(time, delay, period=OUT_PERIOD, duty=0.5, edge=50e-12):
    """Trapezoid square wave whose rising edges cross mid-swing at delay plus whole periods."""
    phase = (time - delay) % period
    fall = duty * period
    corners = [0, edge / 2, fall - edge / 2, fall + edge / 2, period - edge / 2, period]
    return HIGH * np.interp(phase, corners, [0.5, 1, 1, 0, 0, 0.5])


def quadrature_set(time, i_delay=1e-9, q_lag=5e-9, ib_skew=0.0, qb_skew=0.0, duty=0.5):
    return {
        "i": wave(time, i_delay, duty=duty),
        "ib": wave(time, i_delay + duty * OUT_PERIOD + ib_skew, duty=1 - duty),
        "q": wave(time, i_delay + q_lag, duty=duty),
        "qb": wave(time, i_delay + q_lag + duty * OUT_PERIOD + qb_skew, duty=1 - duty),
    }


@pytest.fixture
def time():
    return np.arange(0, 200e-9, 2e-12)


def test_wave_has_the_asked_edges(time):
    value = wave(time, 3e-9, duty=0.3)
    assert measure.crossings(time, value, LEVEL, "rise")[:2] == pytest.approx([3e-9, 23e-9], abs=1e-13)
    assert measure.crossings(time, value, LEVEL, "fall")[0] == pytest.approx(9e-9, abs=1e-13)


def test_quadrature_error_of_a_known_lag(time):
    signals = quadrature_set(time, q_lag=5.02e-9)
    i_edges = qdiv2.edges(time, signals["i"], LEVEL)
    q_edges = qdiv2.edges(time, signals["q"], LEVEL)
    assert qdiv2.quadrature_error(i_edges, q_edges, 5e-9) == pytest.approx(20e-12, abs=0.5e-12)


def test_quadrature_error_sees_q_leading(time):
    signals = quadrature_set(time, q_lag=-5e-9)
    i_edges = qdiv2.edges(time, signals["i"], LEVEL)
    q_edges = qdiv2.edges(time, signals["q"], LEVEL)
    assert qdiv2.quadrature_error(i_edges, q_edges, 5e-9) == pytest.approx(10e-9, abs=1e-12)


def test_quadrature_error_takes_the_worse_edge_in_either_order(time):
    i_edges = qdiv2.edges(time, wave(time, 1e-9), LEVEL)
    late_fall = qdiv2.edges(time, wave(time, 5e-9 + 1e-9, duty=0.5 + 30e-12 / OUT_PERIOD), LEVEL)
    early_fall = qdiv2.edges(time, wave(time, 5e-9 + 1e-9, duty=0.5 - 30e-12 / OUT_PERIOD), LEVEL)
    assert qdiv2.quadrature_error(i_edges, late_fall, 5e-9) == pytest.approx(30e-12, abs=0.5e-12)
    assert qdiv2.quadrature_error(i_edges, early_fall, 5e-9) == pytest.approx(30e-12, abs=0.5e-12)
    late_rise = qdiv2.edges(time, wave(time, 5e-9 + 1e-9 + 40e-12, duty=0.5 - 40e-12 / OUT_PERIOD), LEVEL)
    assert qdiv2.quadrature_error(i_edges, late_rise, 5e-9) == pytest.approx(40e-12, abs=0.5e-12)


@pytest.mark.parametrize("skew", [25e-12, -25e-12])
def test_complement_skew_has_a_known_size_in_both_directions(time, skew):
    signals = quadrature_set(time, ib_skew=skew)
    i_edges = qdiv2.edges(time, signals["i"], LEVEL)
    ib_edges = qdiv2.edges(time, signals["ib"], LEVEL)
    assert qdiv2.complement_skew(i_edges, ib_edges) == pytest.approx(25e-12, abs=0.5e-12)


def test_complement_skew_survives_a_window_cut_between_partners(time):
    signals = quadrature_set(time, i_delay=1e-9, ib_skew=-20e-12)
    after = 21e-9 - 10e-12
    i_edges = qdiv2.edges(time, signals["i"], LEVEL, after)
    ib_edges = qdiv2.edges(time, signals["ib"], LEVEL, after)
    assert qdiv2.complement_skew(i_edges, ib_edges) == pytest.approx(20e-12, abs=0.5e-12)


def test_complement_skew_flags_a_signal_in_phase(time):
    signals = quadrature_set(time)
    i_edges = qdiv2.edges(time, signals["i"], LEVEL)
    assert qdiv2.complement_skew(i_edges, i_edges) == pytest.approx(10e-9, abs=1e-12)


def test_divides_accepts_a_clean_set(time):
    assert qdiv2.divides(time, quadrature_set(time), CLOCK, LEVEL, 40e-9)


@pytest.mark.parametrize("fault", ["swapped", "stuck", "half_swing", "wrong_rate", "skewed"])
def test_divides_rejects_a_faulty_set(time, fault):
    signals = quadrature_set(time)
    if fault == "swapped":
        signals["i"], signals["q"] = signals["q"], signals["i"]
    elif fault == "stuck":
        signals["q"] = np.full(time.size, HIGH)
    elif fault == "half_swing":
        signals["ib"] = 0.5 * signals["ib"] + 0.45
    elif fault == "wrong_rate":
        signals["i"] = wave(time, 1e-9, period=OUT_PERIOD / 2)
    elif fault == "skewed":
        signals["qb"] = wave(time, 6e-9 + 4e-9, duty=0.5)
    assert not qdiv2.divides(time, signals, CLOCK, LEVEL, 40e-9)


def test_divides_raises_on_a_missing_output(time):
    signals = quadrature_set(time)
    del signals["qb"]
    with pytest.raises(KeyError):
        qdiv2.divides(time, signals, CLOCK, LEVEL, 40e-9)


def test_edges_refuse_a_flat_or_garbled_signal(time):
    with pytest.raises(measure.MeasureError):
        qdiv2.edges(time, np.zeros(time.size), LEVEL)
    garbled = wave(time, 1e-9)
    garbled[100] = np.nan
    with pytest.raises(measure.MeasureError):
        qdiv2.edges(time, garbled, LEVEL)


def test_toggle_range_takes_the_run_around_nominal():
    frequencies = [5, 10, 20, 40, 80, 100, 130, 200, 400]
    passed = [False, True, True, True, True, True, True, False, True]
    assert qdiv2.toggle_range(frequencies, passed, 100) == (10, 130)
    assert qdiv2.toggle_range(frequencies[::-1], passed[::-1], 100) == (10, 130)


def test_toggle_range_fails_when_nominal_fails():
    with pytest.raises(measure.MeasureError):
        qdiv2.toggle_range([80, 100, 130], [True, False, True], 100)
    with pytest.raises(measure.MeasureError):
        qdiv2.toggle_range([80, 130], [True, True], 100)
    with pytest.raises(measure.MeasureError):
        qdiv2.toggle_range([80, 100, 100], [True, True, True], 100)
    with pytest.raises(measure.MeasureError):
        qdiv2.toggle_range([80, 100, 130], [True, True], 100)
