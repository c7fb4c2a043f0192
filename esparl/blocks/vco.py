"""Bench of the vco: band table, range, overlap, gain and power."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from esparl import measure
from esparl.blocks import standalone
from esparl.stimulus import defines, inverter

BANDS = 16
LEVELS = 5
DEFAULT_WINDOW = (0.6, 1.2)
START_TIME = 14e-9
SETTLE = 4e-9
PERIODS = 3
OFF_TIME = 5e-9
OFF_CHECK = 2.5e-9
STEPS_PER_CYCLE = 50
FIRST_PERIOD = 0.75e-9
PERIOD_MARGIN = 1.2
SOURCE_EDGE = 80e-12
VCTRL_EDGE = 100e-12
NOMINAL_HZ = 1.0e9
RETRIES = 3
# first period guesses of four band chains run at once, in FIRST_PERIOD (slower chains longer)
CHAIN_PERIODS = (1.0, 1.5, 2.2, 3.0)
# The period at the middle level grows about linearly with the band code, because the bank's
# capacitance does: 0.731 ns plus 0.119 ns a code in the extracted oscillator's table at tt
# (loop preparation, window 0.285 to 1.465 V). Only the first guess of a band search uses it.
MIDDLE_PERIOD = (0.731e-9, 0.119e-9)


def level_times(period, count=LEVELS):
    """Start and stop of each control level; the first one also holds the start-up."""
    level = SETTLE + PERIODS * period
    first = START_TIME + level
    starts = [0.0] + [first + level * index for index in range(count - 1)]
    stops = starts[1:] + [first + level * (count - 1)]
    return list(zip(starts, stops))


def staircase(volts, times, edge=VCTRL_EDGE):
    points = [(0.0, volts[0])]
    for value, (start, _) in zip(volts[1:], times[1:]):
        points += [(start, points[-1][1]), (start + edge, value)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def next_stage(netlist):
    """div2 and out_buffer once the netlist holds them, else an inverter of about their
    input load."""
    lines = []
    if defines(netlist, "div2"):
        lines += ["xdiv2 out ck2 ck2b vddd 0 div2", "cw_ck2 ck2 0 3f", "cw_ck2b ck2b 0 3f",
                  inverter("load_ck2", "ck2_load", "ck2", "vddd", 1.0, 2.0),
                  inverter("load_ck2b", "ck2b_load", "ck2b", "vddd", 1.0, 2.0)]
    else:
        lines.append(inverter("load_div2", "div2_load", "out", "vddd", 1.0, 2.0))
    if defines(netlist, "out_buffer"):
        lines += ["xout out clkout vddd 0 out_buffer", "cload clkout 0 100f"]
    else:
        lines.append(inverter("load_buffer", "buffer_load", "out", "vddd", 0.70, 1.27))
    return "\n".join(lines)


def circuit(band, volts, netlist, enable=True, period=FIRST_PERIOD):
    times = level_times(period, len(volts))
    stop = times[-1][1]
    if enable:
        en_source = (f"ven en_source 0 pulse(0 {{vdd}} 0.5n {SOURCE_EDGE:.4g} {SOURCE_EDGE:.4g} "
                     f"{stop - 0.5e-9:.6g} 1)")
    else:
        en_source = "ven en_source 0 0"
    bits = "\n".join(f"rband{bit} band{bit} {'vddd' if band >> bit & 1 else '0'} 1k"
                     for bit in range(4))
    return "\n".join([
        "* supplies",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "",
        "* enable through a driver, low again at the end",
        en_source,
        "ren en_source en_in 100",
        inverter("en1", "en_mid", "en_in", "vddd", 0.42, 0.84),
        inverter("en2", "en", "en_mid", "vddd", 0.42, 0.84),
        "",
        "* control voltage through a filter-like source",
        f"vctrl_source ctrl_source 0 pwl({staircase(volts, times)})",
        "rctrl ctrl_source vctrl 1k",
        "cctrl vctrl 0 150f",
        "",
        "* band code",
        bits,
        "",
        "xdut vctrl en band0 band1 band2 band3 out vdda 0 vco",
        "cw_out out 0 4f",
        "",
        "* next stage",
        next_stage(netlist),
    ])


def window_frequency(time, value, level, start, stop, minimum_periods=2):
    """Mean frequency over whole pairs of cycles between two times."""
    edges = measure.crossings(time, value, level, "rise", after=start)
    edges = edges[edges <= stop]
    if edges.size < minimum_periods + 1:
        raise measure.MeasureError(f"only {max(edges.size - 1, 0)} whole periods between "
                                   f"{start:.3g} s and {stop:.3g} s: the oscillator is not running")
    # div2 loads OUT differently on alternate cycles, so an odd count of periods
    # would bias the mean by up to half a percent
    if (edges.size - 1) % 2:
        edges = edges[:-1]
    return (edges.size - 1) / (edges[-1] - edges[0])


def overlaps(ranges):
    """Overlap of each adjacent pair of (low, high) ranges, in percent of the narrower one."""
    ranges = [tuple(map(float, pair)) for pair in ranges]
    if len(ranges) < 2:
        raise measure.MeasureError("overlap needs at least two bands")
    result = []
    for (low_a, high_a), (low_b, high_b) in zip(ranges[:-1], ranges[1:]):
        if not (high_a > low_a and high_b > low_b):
            raise measure.MeasureError("a band's range is empty or reversed")
        shared = min(high_a, high_b) - max(low_a, low_b)
        result.append(100.0 * shared / min(high_a - low_a, high_b - low_b))
    return result


def gain_profile(volts, freqs):
    """Segment slopes (Hz/V) and the slope at mid window, read between the segment centres."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size < 3 or volts.shape != freqs.shape:
        raise measure.MeasureError("a gain profile needs three or more matching points")
    if np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("control voltages must rise")
    slopes = np.diff(freqs) / np.diff(volts)
    centres = 0.5 * (volts[1:] + volts[:-1])
    mid = float(np.interp(0.5 * (volts[0] + volts[-1]), centres, slopes))
    if mid <= 0:
        raise measure.MeasureError("the gain at mid window is not positive")
    return slopes, mid


def gain_spread_pct(volts, freqs):
    """Largest departure of a segment's gain from the mid-window gain, in percent."""
    slopes, mid = gain_profile(volts, freqs)
    return float(np.max(np.abs(slopes / mid - 1.0)) * 100.0)


def nearest_point(table, target):
    """(band, index) of the table point closest to a target frequency."""
    best = None
    for band, (_, freqs) in table.items():
        for index, freq in enumerate(freqs):
            distance = abs(freq - target)
            if best is None or distance < best[0]:
                best = (distance, band, index)
    if best is None:
        raise measure.MeasureError("the band table is empty")
    return best[1], best[2]


def simulate_band(bench, band, volts, period=FIRST_PERIOD, check_off=True):
    """Frequency and VDDA power at each control level; period is a guess of the longest
    period, used only to size the run. With check_off the run goes on with EN low and
    fails if the ring keeps running."""
    times = level_times(period, len(volts))
    stop = times[-1][1] + (OFF_TIME if check_off else 0.0)
    step = period / STEPS_PER_CYCLE
    waves = bench.run(f"vco_band{band:02d}", circuit(band, volts, bench.netlist, period=period),
                      f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
                      ["v(out)", "v(en)", "i(vdda)"])
    time = waves["time"]
    out = waves["v(out)"]
    level = bench.vdd / 2
    freqs, powers = [], []
    for index, (start, end) in enumerate(times):
        begin = start + (START_TIME if index == 0 else SETTLE)
        freq = window_frequency(time, out, level, begin, end)
        edges = measure.crossings(time, out, level, "rise", after=begin)
        edges = edges[edges <= end]
        freqs.append(freq)
        powers.append(measure.supply_power(time, bench.vdd, [waves["i(vdda)"]],
                                           edges[0], edges[-1]))
    if not check_off:
        return freqs, powers

    # one late edge is the hold devices settling the ring; two or more means it still runs
    late = measure.crossings(time, out, level, "both", after=time[-1] - OFF_CHECK)
    if late.size > 1:
        raise measure.MeasureError(f"band {band}: the output still toggles with EN low")
    return freqs, powers


def sweep_bands(bench, bands, volts, period=FIRST_PERIOD, check_off=True):
    """Frequencies and powers of several bands, in order, each run sized from the one before."""
    table, powers = {}, {}
    for band in bands:
        # Near the bottom of a wide window a slow band can run under the guessed rate, so
        # too few periods fit its levels: run it again with each level twice as long.
        for attempt in range(RETRIES + 1):
            try:
                freqs, power = simulate_band(bench, band, volts, period, check_off)
                break
            except measure.MeasureError as error:
                if "not running" not in str(error) or attempt == RETRIES:
                    raise
                period *= 2
        table[band] = (list(volts), freqs)
        powers[band] = power
        period = PERIOD_MARGIN / min(freqs)
    return table, powers


def sweep_chains(bench, volts, check_off=True):
    """Every band, in four chains of neighbouring bands at once, each chain sized from its own
    first guess (CHAIN_PERIODS); the table and powers of sweep_bands for all of them."""
    size = BANDS // len(CHAIN_PERIODS)
    chains = [range(start, start + size) for start in range(0, BANDS, size)]
    table, powers = {}, {}
    with ThreadPoolExecutor(max_workers=len(chains)) as pool:
        jobs = [pool.submit(sweep_bands, bench, chain, volts, FIRST_PERIOD * guess, check_off)
                for chain, guess in zip(chains, CHAIN_PERIODS)]
        for job in jobs:
            bands, band_powers = job.result()
            table.update(bands)
            powers.update(band_powers)
    return table, powers


def at_middle(volts, freqs):
    """Frequency of one band at the middle of its control span."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size < 2 or volts.shape != freqs.shape or not np.all(np.isfinite(freqs)):
        raise measure.MeasureError("a band needs two or more finite points")
    return float(np.interp(0.5 * (volts[0] + volts[-1]), volts, freqs))


def next_band(table, target):
    """The band to run next in a search for the band that meets `target` nearest the middle
    of the span, or None once the table holds it. Bands slow down as the code rises, so
    that band is one of the pair whose middle frequencies straddle the target, or an end
    band. The next guess comes from the period at the middle, which is about linear in the
    code."""
    middle = {band: at_middle(*curve) for band, curve in table.items()}
    faster = [band for band, freq in middle.items() if freq >= target]
    slower = [band for band, freq in middle.items() if freq < target]
    low = max(faster, default=None)
    high = min(slower, default=None)
    if low is not None and high is not None and low > high:
        raise measure.MeasureError(f"band {high} runs slower than band {low} at the middle of the span")
    if high == 0 or low == BANDS - 1 or (low is not None and high is not None and high == low + 1):
        return None

    first = 0 if low is None else low + 1
    last = BANDS - 1 if high is None else high - 1
    known = sorted(middle, key=lambda band: abs(1 / middle[band] - 1 / target))[:2]
    if len(known) == 2:
        (a, b) = known
        slope = (1 / middle[b] - 1 / middle[a]) / (b - a)
        base = (a, 1 / middle[a])
    elif len(known) == 1:
        (a,) = known
        offset, per_code = MIDDLE_PERIOD
        # the table's own scale, with the slope in proportion
        slope = per_code * (1 / middle[a]) / (offset + per_code * a)
        base = (a, 1 / middle[a])
    else:
        slope = MIDDLE_PERIOD[1]
        base = (0, MIDDLE_PERIOD[0])
    if slope > 0:
        estimate = base[0] + (1 / target - base[1]) / slope
    else:
        estimate = first if low is not None else last
    return int(np.clip(round(estimate), first, last))


def band_period(table, band):
    """Period guess of one search run, by the rule that the chains follow: from the band
    before when it has run, from the chain's own first guess at the start of a chain, else
    from the nearest band that has run, scaled by the linear middle period."""
    size = BANDS // len(CHAIN_PERIODS)
    if band - 1 in table:
        return PERIOD_MARGIN / min(table[band - 1][1])
    if band % size == 0 or not table:
        return FIRST_PERIOD * CHAIN_PERIODS[band // size]
    nearest = min(table, key=lambda known: abs(known - band))
    offset, per_code = MIDDLE_PERIOD
    scale = (offset + per_code * (band - 1)) / (offset + per_code * nearest)
    return PERIOD_MARGIN * scale / min(table[nearest][1])


def chain_prefix(table, band):
    """The bands of `band`'s chain that sweep_chains runs before it and up to it, from the
    first that the table lacks, and the period that sweep_chains sizes the first of them by.
    A table filled only through this holds every band's predecessors in its chain."""
    size = BANDS // len(CHAIN_PERIODS)
    start = band - band % size
    first = next(known for known in range(start, band + 1) if known not in table)
    period = FIRST_PERIOD * CHAIN_PERIODS[band // size] if first == start \
        else PERIOD_MARGIN / min(table[first - 1][1])
    return list(range(first, band + 1)), period


def find_bands(bench, volts, targets, check_off=False, exact=False):
    """Bands searched one run at a time until each target's band (as band_for picks it from
    the whole table) and its neighbour across the target have run; the table and powers of
    sweep_bands for the bands that ran. With `exact` a band runs after the bands before it
    in its chain, each sized as sweep_chains sizes it, so its curve is the sweep's to the
    last digit; otherwise each search run is sized from the nearest band that has run."""
    table, powers = {}, {}
    for target in targets:
        while (band := next_band(table, target)) is not None:
            if exact:
                bands, period = chain_prefix(table, band)
            else:
                bands, period = [band], band_period(table, band)
            swept, band_powers = sweep_bands(bench, bands, volts, period, check_off)
            table.update(swept)
            powers.update(band_powers)
    return table, powers


def disabled_current(bench, band, volts):
    """Supply current with EN held low, from an operating point."""
    waves = bench.run(f"vco_off{band:02d}", circuit(band, volts, bench.netlist, enable=False),
                      "op", ["v(out)", "i(vdda)"])
    out = float(waves["v(out)"][0])
    if min(out, bench.vdd - out) > 0.1 * bench.vdd:
        raise measure.MeasureError(f"OUT sits at {out:.3g} V with EN low, not at a rail")
    return -float(waves["i(vdda)"][0])


def run(bench, **given):
    low, high = given.get("window", DEFAULT_WINDOW)
    if not low < high:
        raise measure.MeasureError(f"control window {low}..{high} is empty")
    volts = list(np.linspace(low, high, LEVELS))
    # a bench that reads only the bands at a few lock points searches for them alone, with
    # no check of the disabled ring
    if given.get("targets"):
        table, powers = find_bands(bench, volts, given["targets"], given.get("check_off", False))
        return {"vco_bands_run": len(table), "_table": table, "_powers": powers}
    table, powers = sweep_chains(bench, volts)
    off = [disabled_current(bench, band, [high]) for band in (0, BANDS - 1)]

    ranges = [(min(freqs), max(freqs)) for _, freqs in table.values()]
    spreads = [gain_spread_pct(volts, freqs) for volts, freqs in table.values()]
    band, index = nearest_point(table, NOMINAL_HZ)
    return {
        "range_low_ghz": min(freqs[0] for _, freqs in table.values()) / 1e9,
        "range_high_ghz": max(freqs[-1] for _, freqs in table.values()) / 1e9,
        "overlap_pct": overlaps(ranges),
        "vco_kvco_spread_pct": max(spreads),
        "vco_kvco_mid_mhz_per_v": [gain_profile(v, f)[1] / 1e6 for v, f in table.values()],
        "vco_power_mw": powers[band][index] * 1e3,
        "vco_power_ghz": table[band][1][index] / 1e9,
        "vco_off_ua": max(off) * 1e6,
        "_table": table,
        "_kvco_hz_per_v": {band: gain_profile(v, f)[1] for band, (v, f) in table.items()},
    }


if __name__ == "__main__":
    standalone(run)
