import json
from pathlib import Path

import pytest

from esparl.benches import tuning
from esparl.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def load_case():
    record = json.loads((CASES / "tuning_three_bands.json").read_text())
    table = {int(band): (volts, freqs) for band, (volts, freqs) in record["table"].items()}
    low, high = record["span"]
    return table, {"low": low, "mid": 0.5 * (low + high), "high": high}, tuple(record["window"])


def test_figures_of_the_case_file():
    # band 2 bends: segment gains 0.35 and 0.15 GHz/V about a mid gain of 0.25 GHz/V
    table, levels, window = load_case()
    figures = tuning.figures_of(table, levels, window)
    assert figures["range_low_ghz"] == pytest.approx(0.55)
    assert figures["range_high_ghz"] == pytest.approx(1.40)
    assert figures["overlap_pct"] == pytest.approx([100 * 0.05 / 0.20, -100 * 0.40 / 0.10])
    assert figures["vco_kvco_spread_pct"] == pytest.approx(40.0)
    assert figures["span_margin_low_v"] == pytest.approx(0.25)
    assert figures["span_margin_high_v"] == pytest.approx(0.15)
    assert figures["lf_level_low_v"] == 0.65 and figures["vctrl_high_v"] == 1.20
    # 0.15 GHz under 1.40 GHz at the top level, 0.53 GHz under 1.15 GHz at mid
    assert figures["band_step_pct"] == pytest.approx([100 * 0.15 / 1.40, 100 * 0.53 / 1.15])


def test_bands_are_read_in_code_order_whatever_the_table_order():
    table, levels, window = load_case()
    reversed_table = dict(reversed(list(table.items())))
    assert tuning.figures_of(reversed_table, levels, window) == tuning.figures_of(table, levels, window)


def test_range_reads_the_span_ends_not_the_extremes():
    # the top band peaks inside the span, but the trim sees only its ends
    table = {0: ([0.6, 0.8, 1.0], [1.0e9, 1.2e9, 1.1e9]), 1: ([0.6, 0.8, 1.0], [0.8e9, 0.9e9, 1.0e9])}
    assert tuning.band_ranges(table) == [(1.0e9, 1.1e9), (0.8e9, 1.0e9)]


@pytest.mark.parametrize("span, window, expected", [
    ((0.30, 1.05), (0.40, 1.20), (-0.10, 0.15)),
    ((0.65, 1.30), (0.40, 1.20), (0.25, -0.10)),
])
def test_span_outside_the_window_gives_a_negative_margin_at_either_end(span, window, expected):
    assert tuning.span_margins(span, window) == pytest.approx(expected)


def test_span_margins_refuse_a_reversed_span_or_window():
    with pytest.raises(MeasureError):
        tuning.span_margins((1.05, 0.65), (0.4, 1.2))
    with pytest.raises(MeasureError):
        tuning.span_margins((0.65, 1.05), (1.2, 0.4))


@pytest.mark.parametrize("damage", ["one_level", "short_volts", "one_band", "falling"])
def test_figures_refuse_a_garbled_table(damage):
    table, levels, window = load_case()
    if damage == "one_level":
        table[1] = ([0.65], [1.05e9])
    elif damage == "short_volts":
        table[1] = ([0.65, 1.05], [1.05e9, 1.15e9, 1.25e9])
    elif damage == "one_band":
        table = {0: table[0]}
    else:
        table[0] = ([0.65, 0.85, 1.05], [1.40e9, 1.30e9, 1.20e9])
    with pytest.raises(MeasureError):
        tuning.figures_of(table, levels, window)


@pytest.mark.parametrize("first, last, least", [
    ((1.00e9, 0.90e9), (2.00e9, 1.96e9), 2.0),      # least at the last level
    ((1.00e9, 0.98e9), (2.00e9, 1.50e9), 2.0),      # least at the first level
])
def test_band_step_is_the_least_over_the_levels(first, last, least):
    table = {0: ([0.6, 1.0], [first[0], last[0]]), 1: ([0.6, 1.0], [first[1], last[1]])}
    assert tuning.band_steps(table) == pytest.approx([least])


def test_band_step_is_read_pair_by_pair_in_code_order():
    table = {2: ([0.6, 1.0], [0.50e9, 0.60e9]), 0: ([0.6, 1.0], [1.00e9, 1.20e9]),
             1: ([0.6, 1.0], [0.99e9, 1.08e9])}
    assert tuning.band_steps(table) == pytest.approx([1.0, 100 * 0.48 / 1.08])


def test_a_reversed_pair_gives_a_negative_step_in_percent_of_the_faster_band():
    table = {0: ([0.6, 1.0], [1.0e9, 1.0e9]), 1: ([0.6, 1.0], [1.1e9, 0.9e9])}
    assert tuning.band_steps(table) == pytest.approx([-100 * 0.1 / 1.1])


@pytest.mark.parametrize("order", ["lower_first", "higher_first"])
def test_overlap_refuses_a_reversed_pair(order):
    # bands 1 and 2 of the case swapped: band 2 runs faster than band 1 at every level
    table, levels, window = load_case()
    table[1], table[2] = table[2], table[1]
    if order == "higher_first":
        table = dict(reversed(list(table.items())))
    with pytest.raises(MeasureError, match="band 2 runs faster than band 1"):
        tuning.ordered_overlaps(table)
    with pytest.raises(MeasureError, match="reversed"):
        tuning.figures_of(table, levels, window)


def test_overlap_refuses_a_pair_reversed_at_one_level_only():
    table = {0: ([0.6, 0.8, 1.0], [1.00e9, 1.10e9, 1.20e9]),
             1: ([0.6, 0.8, 1.0], [0.90e9, 1.00e9, 1.21e9])}
    with pytest.raises(MeasureError, match="reversed"):
        tuning.ordered_overlaps(table)


def test_a_tie_is_scored_and_left_to_the_step_figure():
    table = {0: ([0.6, 1.0], [1.0e9, 1.2e9]), 1: ([0.6, 1.0], [0.9e9, 1.2e9])}
    assert tuning.band_steps(table) == pytest.approx([0.0])
    assert tuning.ordered_overlaps(table) == pytest.approx([100.0])


@pytest.mark.parametrize("damage", ["gap", "other_levels", "short", "one_band", "zero", "nan"])
def test_band_step_refuses_a_garbled_table(damage):
    table = {0: ([0.6, 1.0], [1.0e9, 1.2e9]), 1: ([0.6, 1.0], [0.9e9, 1.1e9]),
             2: ([0.6, 1.0], [0.8e9, 1.0e9])}
    if damage == "gap":
        table[3] = table.pop(2)
    elif damage == "other_levels":
        table[1] = ([0.6, 1.1], [0.9e9, 1.1e9])
    elif damage == "short":
        table[2] = ([0.6, 1.0], [0.8e9])
    elif damage == "one_band":
        table = {0: table[0]}
    elif damage == "zero":
        table[2] = ([0.6, 1.0], [0.0, 1.0e9])
    else:
        table[1] = ([0.6, 1.0], [float("nan"), 1.1e9])
    with pytest.raises(MeasureError):
        tuning.band_steps(table)
