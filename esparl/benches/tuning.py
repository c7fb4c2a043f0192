"""Range, band overlap and band step over the span of the forced VSET levels, inside the converter's window."""

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from esparl import measure
from esparl.benches import block_bench
from esparl.blocks import loop_filter, pd, vco

LEVELS = 4
WORKERS = 2


def band_ranges(table):
    """Each band's (lowest, highest) frequency, read at the ends of the span."""
    ranges = []
    for band in sorted(table):
        volts, freqs = table[band]
        if len(freqs) < 2 or len(freqs) != len(volts):
            raise measure.MeasureError(f"band {band} has no frequency at both ends of the span")
        ranges.append((float(freqs[0]), float(freqs[-1])))
    if len(ranges) < 2:
        raise measure.MeasureError("the table needs two or more bands")
    return ranges


def band_steps(table):
    """For each pair of adjacent codes, how much slower the higher code runs than the code below
    it, the least over the levels, in percent of the faster of the two."""
    bands = sorted(table)
    if len(bands) < 2:
        raise measure.MeasureError("the table needs two or more bands")
    if bands != list(range(bands[0], bands[0] + len(bands))):
        raise measure.MeasureError(f"band codes {bands} are not adjacent")
    volts = [float(v) for v in table[bands[0]][0]]
    steps = []
    for lower, higher in zip(bands[:-1], bands[1:]):
        for band in (lower, higher):
            levels, freqs = table[band]
            if [float(v) for v in levels] != volts or len(freqs) != len(volts) or not volts:
                raise measure.MeasureError(f"band {band} is not read at the levels of band {bands[0]}")
            if not all(np.isfinite(f) and f > 0 for f in freqs):
                raise measure.MeasureError(f"band {band} has a frequency that is not positive")
        steps.append(min(100.0 * (below - above) / max(below, above)
                         for below, above in zip(table[lower][1], table[higher][1])))
    return steps


def ordered_overlaps(table):
    """Overlap of each adjacent pair; a pair whose higher code runs faster than the code below
    it at any level is refused, since its overlap would read as a wide one."""
    for (lower, higher), step in zip(zip(sorted(table)[:-1], sorted(table)[1:]), band_steps(table)):
        if step < 0:
            raise measure.MeasureError(f"band {higher} runs faster than band {lower} "
                                       f"(by {-step:.3g}% at one level): the pair is reversed")
    return vco.overlaps(band_ranges(table))


def span_margins(span, window):
    """Room between the forced levels and the converter's window at each end, in volts."""
    (low, high), (window_low, window_high) = span, window
    if not (low < high and window_low < window_high):
        raise measure.MeasureError(f"span {span} or window {window} is empty or reversed")
    return low - window_low, window_high - high


def figures_of(table, levels, window):
    ranges = band_ranges(table)
    for (low, high), band in zip(ranges, sorted(table)):
        if not high > low:
            raise measure.MeasureError(f"band {band} does not rise over the span")
    margin_low, margin_high = span_margins((levels["low"], levels["high"]), window)
    return {
        "range_low_ghz": min(low for low, _ in ranges) / 1e9,
        "range_high_ghz": max(high for _, high in ranges) / 1e9,
        "overlap_pct": ordered_overlaps(table),
        "band_step_pct": band_steps(table),
        "vco_kvco_spread_pct": max(vco.gain_spread_pct(*table[band]) for band in table),
        "lf_level_low_v": levels["low"],
        "lf_level_high_v": levels["high"],
        "vctrl_low_v": window[0],
        "vctrl_high_v": window[1],
        "span_margin_low_v": margin_low,
        "span_margin_high_v": margin_high,
    }


def run(bench):
    results = {}
    filter_bench, detector, oscillator = (block_bench(bench, block)
                                          for block in ("loop_filter", "pd", "vco"))

    def levels():
        results["levels"] = loop_filter.forced_levels(filter_bench)

    def converter():
        dc = pd.dc_window(detector, bench.corner.iref_ua)
        results["window"] = dc["mid"][0]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for job in [pool.submit(levels), pool.submit(converter)]:
            job.result()
    forced, _ = results["levels"]
    volts = list(np.linspace(forced["low"], forced["high"], LEVELS))

    # Two chains of bands, the fast half and the slow half, each sized from its last band.
    # The vco bench already checks that EN stops the ring, so these runs end with the levels.
    halves = [range(0, vco.BANDS // 2), range(vco.BANDS // 2, vco.BANDS)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(vco.sweep_bands, oscillator, half, volts, period, False)
                for half, period in zip(halves, (vco.FIRST_PERIOD, 2 * vco.FIRST_PERIOD))]
        table, powers = {}, {}
        for job in jobs:
            bands, band_powers = job.result()
            table.update(bands)
            powers.update(band_powers)

    cpu = {name: sum(own.cpu_seconds.values())
           for name, own in (("loop_filter", filter_bench), ("pd", detector), ("vco", oscillator))}
    print("note: ngspice CPU " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu.items())
          + f", total {sum(cpu.values()):.0f} s")

    figures = figures_of(table, forced, results["window"])
    # the oscillator's own VDDA power at the tuning point nearest 1.0 GHz, with its real loads
    band, index = vco.nearest_point(table, vco.NOMINAL_HZ)
    figures["vco_power_mw"] = powers[band][index] * 1e3
    figures["vco_power_ghz"] = table[band][1][index] / 1e9
    record = {"corner": bench.corner.name, "window": list(results["window"]),
              "span": [forced["low"], forced["high"]],
              "table": {str(band): [list(map(float, v)), list(map(float, f))]
                        for band, (v, f) in sorted(table.items())}}
    (Path(bench.rundir) / "tuning.json").write_text(json.dumps(record))
    figures["_table"] = table
    figures["_levels"] = forced
    return figures
