from types import SimpleNamespace

import numpy as np
import pytest

from esparl.benches import loop
from esparl.model import Loop
from esparl.spice import SimulationError, Waves

TAIL = loop.TAIL_CYCLES


# static phase error row

def test_phase_error_adds_three_sigma_to_the_largest_static_error():
    assert loop.phase_error_ps([-20.3e-12, -23.0e-12, -22.8e-12], 40.4) == pytest.approx(23.0 + 121.2)
    assert loop.phase_error_ps([11.0e-12], 0.0) == pytest.approx(11.0)


@pytest.mark.parametrize("statics", [[-36.8e-12, 12.0e-12], [12.0e-12, -36.8e-12]])
def test_phase_error_takes_the_worst_magnitude_in_either_order(statics):
    # a signed maximum would read 12.0 + 3 * 35.3
    assert loop.phase_error_ps(statics, 35.3) == pytest.approx(36.8 + 105.9)


@pytest.mark.parametrize("statics", [[8.9e-12, -30.0e-12, 11.0e-12], [-30.0e-12, 11.0e-12, 8.9e-12]])
def test_a_negative_start_counts_as_much_as_a_positive_one(statics):
    assert loop.phase_error_ps(statics, 10.0) == pytest.approx(60.0)


@pytest.mark.parametrize("statics, sigma", [
    ([], 40.0),
    ([10e-12, float("nan")], 40.0),
    ([float("nan"), 10e-12], 40.0),
    ([10e-12, float("inf")], 40.0),
    (["-20.3 ps"], 40.0),
    ([10e-12], float("nan")),
    ([10e-12], -40.0),
    ([10e-12], None),
])
def test_phase_error_refuses_garbled_input(statics, sigma):
    with pytest.raises(SimulationError):
        loop.phase_error_ps(statics, sigma)


# the transistor check's count and sign

def rules(counts=None, errors=None, begin=0.700, end=0.699):
    counts = np.full(TAIL + 1, loop.RATIO) if counts is None else counts
    errors = np.full(TAIL + 1, 1e-9) if errors is None else errors
    return loop.check_rules(counts, errors, begin, end)


def test_a_check_that_counts_right_and_pulls_vc1_down_passes():
    assert rules() == {"check_count_ok": 1, "check_sign_ok": 1}


def test_vc1_rising_with_ref_late_is_the_wrong_sign():
    assert rules(begin=0.699, end=0.700) == {"check_count_ok": 1, "check_sign_ok": 0}
    assert rules(begin=0.700, end=0.700)["check_sign_ok"] == 0


@pytest.mark.parametrize("where", [-TAIL, -1])
@pytest.mark.parametrize("count", [loop.RATIO - 1, loop.RATIO + 1, 2 * loop.RATIO])
def test_one_wrong_count_at_either_end_of_the_tail_fails(where, count):
    counts = np.full(TAIL + 1, loop.RATIO)
    counts[where] = count
    assert rules(counts=counts) == {"check_count_ok": 0, "check_sign_ok": 1}


def test_a_wrong_count_before_the_tail_is_not_read():
    counts = np.full(TAIL + 1, loop.RATIO)
    counts[0] = loop.RATIO + 1
    assert rules(counts=counts)["check_count_ok"] == 1


def test_a_short_tail_of_counts_fails():
    assert rules(counts=np.full(TAIL - 1, loop.RATIO))["check_count_ok"] == 0


@pytest.mark.parametrize("where", [-TAIL, -1])
@pytest.mark.parametrize("error", [-1e-12, 0.0])
def test_one_early_ref_edge_at_either_end_of_the_tail_fails_the_sign(where, error):
    errors = np.full(TAIL + 1, 1e-9)
    errors[where] = error
    assert rules(errors=errors) == {"check_count_ok": 1, "check_sign_ok": 0}


@pytest.mark.parametrize("given", [
    {"errors": np.full(TAIL - 1, 1e-9)},
    {"errors": np.array([1e-9] * TAIL + [np.nan])},
    {"counts": np.array([float(loop.RATIO)] * TAIL + [np.nan])},
    {"end": float("nan")},
    {"errors": ["late"] * (TAIL + 1)},
])
def test_the_check_rules_refuse_garbled_input(given):
    with pytest.raises(SimulationError):
        rules(**given)


# the count on transistors: oscillator rising edges between the I falls that meet REF

def transistor_waves(periods, late=1e-9, cycles=12, step=5e-12, vdd=1.8):
    """I falls at 10 ns + k T_REF, REFI `late` after them, and a ring whose k-th reference
    cycle holds periods[k] rising edges."""
    time = np.arange(0, cycles * loop.T_REF, step)
    i_phase = ((time - 10e-9) / loop.T_REF) % 1.0
    ref_phase = ((time - 10e-9 - late + loop.T_REF / 2) / loop.T_REF) % 1.0
    # the ring's own phase, in cycles, runs periods[k] cycles through reference cycle k
    edges = 10e-9 + loop.T_REF * np.arange(-1, cycles)
    counts = np.concatenate([[loop.RATIO], periods, [loop.RATIO] * cycles])[:edges.size]
    phase = np.interp(time, edges, np.concatenate([[0], np.cumsum(counts[1:])]) + 0.25)
    values = {"time": time,
              "v(xpll.i)": np.where(i_phase >= 0.5, vdd, 0.0),
              "v(xpll.refi)": np.where(ref_phase >= 0.5, vdd, 0.0),
              "v(xpll.vco)": np.where(phase % 1.0 < 0.5, vdd, 0.0)}
    return Waves(values)


def test_the_transistor_count_reads_twenty_cycles_a_reference_cycle():
    run = loop.Run(transistor_waves([loop.RATIO] * 11), 1.8, 0.0, False)
    assert run.errors == pytest.approx(np.full(run.errors.size, 1e-9), abs=10e-12)
    assert np.all(run.counts == loop.RATIO)
    assert loop.check_rules(run.counts, run.errors, 0.7, 0.69)["check_count_ok"] == 1


@pytest.mark.parametrize("extra", [1, -1])
def test_the_transistor_count_sees_one_cycle_more_or_less(extra):
    periods = [loop.RATIO] * 11
    periods[6] += extra
    run = loop.Run(transistor_waves(periods), 1.8, 0.0, False)
    assert sorted(set(run.counts.tolist())) == sorted({loop.RATIO, loop.RATIO + extra})
    assert np.sum(run.counts == loop.RATIO + extra) == 1
    assert loop.check_rules(run.counts, run.errors, 0.7, 0.69)["check_count_ok"] == 0


# the ring's Kvco against the model's

def test_kvco_error_of_the_ss_readings():
    # the ring's 535 MHz/V at the ss lock point against the table segment's 557 MHz/V
    magnitude, signed = loop.kvco_error(535e6, 557e6)
    assert signed == pytest.approx(-3.9497, abs=1e-4)
    assert magnitude == pytest.approx(3.9497, abs=1e-4)
    # a table 1.3 times too steep reads the ring 23% under it, over the row's 10%
    assert loop.kvco_error(535e6, 1.3 * 535e6)[0] == pytest.approx(100 * 0.3 / 1.3)
    assert loop.kvco_error(600e6, 500e6) == pytest.approx((20.0, 20.0))


@pytest.mark.parametrize("ring, model", [(535e6, 0.0), (0.0, 557e6), (-535e6, 557e6), (535e6, float("nan")),
                                         (float("inf"), 557e6), (None, 557e6), ("535 MHz/V", 557e6)])
def test_kvco_error_refuses_garbled_chords(ring, model):
    with pytest.raises(SimulationError):
        loop.kvco_error(ring, model)


def table_loop():
    """A band table with knots 0.25 V apart: 500 MHz/V to 0.75 V, 557 MHz/V above, through
    1.0 GHz at 0.80 V."""
    volts = np.array([0.5, 0.75, 1.0, 1.25])
    freqs = 1.0e9 + np.where(volts < 0.75, 500e6 * (volts - 0.75) - 557e6 * 0.05, 557e6 * (volts - 0.80))
    return Loop(volts, freqs, loop.RATIO)


def test_kvco_figures_take_the_chord_over_the_check_voltages():
    check = SimpleNamespace(kvco=535e6, kvco_volts=(0.80 - loop.CHECK_SLOPE_STEP, 0.80))
    figures = loop.kvco_figures(check, table_loop())
    assert figures["kvco_model_mhz_v"] == pytest.approx(557.0)
    assert figures["kvco_ring_mhz_v"] == pytest.approx(535.0)
    assert figures["kvco_error_pct"] == pytest.approx(3.9497, abs=1e-4)
    assert figures["kvco_signed_pct"] == pytest.approx(-3.9497, abs=1e-4)
    # across the knot the chord mixes both segments: 20 mV at 500 and 10 mV at 557 MHz/V
    check.kvco_volts = (0.73, 0.76)
    assert loop.kvco_figures(check, table_loop())["kvco_model_mhz_v"] == pytest.approx(519.0)


def test_kvco_figures_refuse_a_check_outside_the_table():
    check = SimpleNamespace(kvco=535e6, kvco_volts=(1.24, 1.27))
    with pytest.raises(SimulationError):
        loop.kvco_figures(check, table_loop())
    check = SimpleNamespace(kvco=float("nan"), kvco_volts=(0.73, 0.76))
    with pytest.raises(SimulationError):
        loop.kvco_figures(check, table_loop())
