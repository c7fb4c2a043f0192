import numpy as np
import pytest

from esparl.benches import loop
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
