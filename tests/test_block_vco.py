import csv
from pathlib import Path

import numpy as np
import pytest

from esparl.benches import band_for
from esparl.blocks import vco
from esparl.measure import MeasureError
from esparl.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def square(frequency, stop, step=1e-12, start=0.0):
    time = np.arange(0.0, stop, step)
    phase = (time - start) * frequency
    value = np.where((phase % 1.0) < 0.5, 1.8, 0.0)
    value[time < start] = 0.0
    return time, value


def bands_from_csv():
    with open(CASES / "vco_bands.csv") as handle:
        return [(float(row["low_ghz"]), float(row["high_ghz"])) for row in csv.DictReader(handle)]


# window frequency

def test_window_frequency_reads_one_ghz():
    time, value = square(1e9, 20e-9)
    assert vco.window_frequency(time, value, 0.9, 5e-9, 15e-9) == pytest.approx(1e9, rel=1e-3)


def test_window_frequency_uses_only_its_window():
    slow_time, slow = square(0.5e9, 10e-9)
    fast_time, fast = square(2e9, 10e-9)
    time = np.concatenate([slow_time, fast_time + 10e-9])
    value = np.concatenate([slow, fast])
    assert vco.window_frequency(time, value, 0.9, 0.0, 9.9e-9) == pytest.approx(0.5e9, rel=1e-3)
    assert vco.window_frequency(time, value, 0.9, 10.1e-9, 20e-9) == pytest.approx(2e9, rel=1e-3)


def test_window_frequency_cancels_alternating_periods():
    # periods of 0.9 and 1.1 ns in turn: any odd count of periods would read high or low
    periods = np.tile([0.9e-9, 1.1e-9], 10)
    rises = np.concatenate([[1e-9], 1e-9 + np.cumsum(periods)])
    time = np.arange(0.0, rises[-1] + 1e-9, 1e-12)
    value = np.zeros_like(time)
    for rise in rises:
        value[(time >= rise) & (time < rise + 0.4e-9)] = 1.8
    for stop in (rises[5] + 0.2e-9, rises[6] + 0.2e-9):
        assert vco.window_frequency(time, value, 0.9, 0.5e-9, stop) == pytest.approx(1e9, rel=1e-3)


def test_window_frequency_refuses_a_stopped_oscillator():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasureError):
        vco.window_frequency(time, np.full_like(time, 1.8), 0.9, 0.0, 20e-9)


def test_window_frequency_refuses_a_single_period():
    time, value = square(0.2e9, 20e-9)
    with pytest.raises(MeasureError):
        vco.window_frequency(time, value, 0.9, 1e-9, 8e-9)


def test_window_frequency_refuses_garbled_vectors():
    time, value = square(1e9, 10e-9)
    with pytest.raises(MeasureError):
        vco.window_frequency(time, value[:-5], 0.9, 0.0, 10e-9)
    value = value.copy()
    value[100] = np.nan
    with pytest.raises(MeasureError):
        vco.window_frequency(time, value, 0.9, 0.0, 10e-9)


# overlap

def test_overlaps_of_the_case_file():
    # 0-1: shared 1.50..1.65 over the narrower 0.35; 1-2: 1.30..1.40 over 0.30;
    # 2-3: band 3 lies inside band 2, so all of the narrower band is shared
    result = vco.overlaps(bands_from_csv())
    assert result == pytest.approx([100 * 0.15 / 0.35, 100 * 0.10 / 0.30, 100.0])


def test_overlap_is_negative_for_a_gap_in_either_order():
    assert vco.overlaps([(1.0, 1.2), (0.8, 0.9)]) == pytest.approx([-100 * 0.1 / 0.1])
    assert vco.overlaps([(0.8, 0.9), (1.0, 1.2)]) == pytest.approx([-100.0])


def test_overlap_takes_the_narrower_band_in_either_order():
    wide, narrow = (1.0, 2.0), (1.8, 2.3)
    assert vco.overlaps([wide, narrow]) == pytest.approx([100 * 0.2 / 0.5])
    assert vco.overlaps([narrow, wide]) == pytest.approx([100 * 0.2 / 0.5])


def test_overlap_refuses_bad_input():
    with pytest.raises(MeasureError):
        vco.overlaps([(1.0, 1.2)])
    with pytest.raises(MeasureError):
        vco.overlaps([(1.0, 1.2), (0.9, 0.8)])
    with pytest.raises(ValueError):
        vco.overlaps([(1.0, "fast"), (0.9, 1.1)])


# gain

def test_gain_of_a_straight_line():
    volts = np.linspace(0.6, 1.2, 6)
    freqs = 0.4e9 + 500e6 * volts
    slopes, mid = vco.gain_profile(volts, freqs)
    assert mid == pytest.approx(500e6)
    assert slopes == pytest.approx(np.full(5, 500e6))
    assert vco.gain_spread_pct(volts, freqs) == pytest.approx(0.0, abs=1e-9)


def test_gain_spread_of_a_known_curve():
    # f = V^2 GHz: segment slopes 1.32 .. 2.28 GHz/V, mid slope 1.8 GHz/V at 0.9 V
    volts = np.linspace(0.6, 1.2, 6)
    freqs = 1e9 * volts ** 2
    slopes, mid = vco.gain_profile(volts, freqs)
    assert mid == pytest.approx(1.8e9, rel=1e-3)
    assert vco.gain_spread_pct(volts, freqs) == pytest.approx(100 * (1.8 - 1.32) / 1.8, rel=1e-3)


def test_gain_spread_counts_either_end():
    volts = np.linspace(0.6, 1.2, 6)
    rising = 1e9 * volts ** 2
    falling = 1e9 * (3.0 * volts - volts ** 2)
    low = vco.gain_spread_pct(volts, rising)
    high = vco.gain_spread_pct(volts, falling)
    assert low > 20 and high > 20


def test_gain_refuses_bad_input():
    volts = np.linspace(0.6, 1.2, 6)
    with pytest.raises(MeasureError):
        vco.gain_profile(volts[::-1], volts)
    with pytest.raises(MeasureError):
        vco.gain_profile(volts, volts[:-1])
    with pytest.raises(MeasureError):
        vco.gain_profile(volts[:2], volts[:2])
    with pytest.raises(MeasureError):
        vco.gain_profile(volts, 2e9 - 1e9 * volts)


# nearest point

def test_nearest_point_in_either_order():
    volts = [0.6, 0.9, 1.2]
    first = {0: (volts, [1.2e9, 1.3e9, 1.4e9]), 1: (volts, [0.9e9, 0.98e9, 1.1e9])}
    second = {1: first[1], 0: first[0]}
    assert vco.nearest_point(first, 1.0e9) == (1, 1)
    assert vco.nearest_point(second, 1.0e9) == (1, 1)
    assert vco.nearest_point(first, 1.25e9) in ((0, 0), (0, 1))


def test_nearest_point_refuses_an_empty_table():
    with pytest.raises(MeasureError):
        vco.nearest_point({}, 1e9)


# stimulus timing

def test_levels_follow_each_other_and_grow_with_the_period():
    for period in (0.5e-9, 3e-9):
        times = vco.level_times(period)
        assert len(times) == vco.LEVELS
        assert all(stop > start for start, stop in times)
        assert all(a[1] == pytest.approx(b[0]) for a, b in zip(times[:-1], times[1:]))
        later = [stop - start for start, stop in times[1:]]
        assert later == pytest.approx([vco.SETTLE + vco.PERIODS * period] * len(later))
    assert vco.level_times(3e-9)[-1][1] > vco.level_times(0.5e-9)[-1][1]


def test_staircase_holds_each_level():
    times = [(0.0, 10e-9), (10e-9, 15e-9), (15e-9, 20e-9)]
    points = [float(x) for x in vco.staircase([0.6, 0.9, 1.2], times).split()]
    pairs = list(zip(points[0::2], points[1::2]))
    assert pairs[0] == (0.0, 0.6)
    assert pairs[-1][1] == pytest.approx(1.2)
    assert [value for _, value in pairs] == sorted(value for _, value in pairs)


# band search

SPAN = list(np.linspace(0.285, 1.465, 5))


def measured_table():
    rows = np.loadtxt(CASES / "vco_band_table_tt.csv", delimiter=",", comments="#", skiprows=3)
    return {int(row[0]): (SPAN, list(row[1:] * 1e9)) for row in rows}


def search(table, targets):
    """The bands that find_bands would run, in order, with the table standing in for ngspice."""
    known, order = {}, []
    for target in targets:
        while (band := vco.next_band(known, target)) is not None:
            order.append(band)
            known[band] = table[band]
    return known, order


def test_band_search_of_the_measured_table():
    # 1.0 GHz sits between bands 3 and 4 at the middle level; band 3 meets it nearest the middle
    known, order = search(measured_table(), [1.0e9])
    assert order == [2, 3, 4]
    assert band_for(known, 1.0e9, (SPAN[0], SPAN[-1]))[0] == 3


@pytest.mark.parametrize("scale", [0.7, 1.0, 1.5])
def test_band_search_picks_what_the_whole_table_picks(scale):
    table = {band: (volts, [freq * scale for freq in freqs]) for band, (volts, freqs) in measured_table().items()}
    targets = [0.6e9, 0.8e9, 1.0e9]
    known, order = search(table, targets)
    assert len(order) == len(set(order)) <= 8
    window = (SPAN[0], SPAN[-1])
    assert [band_for(known, t, window) for t in targets] == [band_for(table, t, window) for t in targets]


def test_band_search_ignores_the_order_of_the_table():
    table = measured_table()
    known = {band: table[band] for band in (4, 2)}
    backwards = {band: table[band] for band in (2, 4)}
    assert vco.next_band(known, 1.0e9) == vco.next_band(backwards, 1.0e9) == 3


def test_band_search_stops_at_either_end():
    table = measured_table()
    known, order = search(table, [2.0e9])
    assert order[-1] == 0 and vco.next_band(known, 2.0e9) is None
    with pytest.raises(SimulationError):
        band_for(known, 2.0e9, (SPAN[0], SPAN[-1]))
    known, order = search(table, [0.3e9])
    assert order[-1] == 15 and band_for(known, 0.3e9, (SPAN[0], SPAN[-1]))[0] == 15


def test_band_search_refuses_bands_out_of_order_or_garbled():
    table = measured_table()
    swapped = {2: table[5], 5: table[2]}
    with pytest.raises(MeasureError):
        vco.next_band(swapped, 1.0e9)
    broken = {2: (SPAN, [np.nan] * 5)}
    with pytest.raises(MeasureError):
        vco.next_band(broken, 1.0e9)


def test_band_period_follows_the_chains():
    table = measured_table()
    assert vco.band_period({}, 4) == pytest.approx(vco.FIRST_PERIOD * vco.CHAIN_PERIODS[1])
    assert vco.band_period({2: table[2]}, 3) == pytest.approx(vco.PERIOD_MARGIN / 0.77506e9)
    # band 6 sized from band 4's longest period, a band and a half longer again
    guess = vco.band_period({4: table[4]}, 6)
    assert vco.PERIOD_MARGIN / 0.56236e9 < guess < 1.3 * vco.PERIOD_MARGIN / 0.56236e9


def test_find_bands_runs_only_the_search(monkeypatch):
    table = measured_table()
    calls = []

    def simulated(bench, band, volts, period=vco.FIRST_PERIOD, check_off=True):
        calls.append((band, check_off))
        return table[band][1], [1e-3] * len(volts)

    monkeypatch.setattr(vco, "simulate_band", simulated)
    found, powers = vco.find_bands(None, SPAN, [1.0e9])
    assert calls == [(2, False), (3, False), (4, False)]
    assert sorted(found) == sorted(powers) == [2, 3, 4]


def test_exact_search_sizes_every_band_as_the_sweep(monkeypatch):
    # a stand-in whose curve depends on the period that sizes the run, as a real run's
    # time step does: the exact search must reproduce the sweep's sizing band for band
    table = measured_table()
    calls = []

    def simulated(bench, band, volts, period=vco.FIRST_PERIOD, check_off=True):
        calls.append((band, period))
        return [freq * (1 + 1e-3 * period / vco.FIRST_PERIOD) for freq in table[band][1]], [1e-3] * len(volts)

    monkeypatch.setattr(vco, "simulate_band", simulated)
    swept, _ = vco.sweep_chains(None, SPAN, check_off=False)
    sweep_calls = dict(calls)
    calls.clear()
    found, _ = vco.find_bands(None, SPAN, [1.0e9], exact=True)
    # the search's guesses 2, 4 and 3, each after the bands before it in its chain
    assert [band for band, _ in calls] == [0, 1, 2, 4, 3]
    assert all(period == sweep_calls[band] for band, period in calls)
    assert all(found[band] == swept[band] for band in found)
    window = (SPAN[0], SPAN[-1])
    assert band_for(found, 1.0e9, window) == band_for(swept, 1.0e9, window)


def test_chain_prefix_starts_after_the_bands_run():
    table = measured_table()
    bands, period = vco.chain_prefix({}, 6)
    assert bands == [4, 5, 6] and period == pytest.approx(vco.FIRST_PERIOD * vco.CHAIN_PERIODS[1])
    bands, period = vco.chain_prefix({4: table[4]}, 6)
    assert bands == [5, 6] and period == pytest.approx(vco.PERIOD_MARGIN / min(table[4][1]))
