"""Bench for qdiv2, the quadrature divide-by-2 at the end of the feedback chain."""

import numpy as np

from esparl import measure
from esparl.blocks import bias, standalone
from esparl.spice import junction

NOMINAL_MHZ = 100.0
FREQUENCIES_MHZ = (10, 80, 100, 130, 400, 800)
SETTLE_CLOCKS = 3
MEASURED_CLOCKS = 6
STEPS_PER_CLOCK = 50
# Edge times at 20 ps steps differ from those at 5 ps by under 1 ps.
TIMING_STEP = 20e-12

# Top-level wire loads on the outputs; QB only has its stub because nothing uses it.
WIRE_LOADS_FF = {"i": 4, "ib": 3, "q": 5, "qb": 1}

OUTPUTS = ("i", "ib", "q", "qb")


def _nfet(name, drain, gate, source, width):
    return f"{name} {drain} {gate} {source} 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 {junction(width)}"


def _pfet(name, drain, gate, source, width):
    return f"{name} {drain} {gate} {source} vdrv sky130_fd_pr__pfet_01v8 w={width} l=0.15 {junction(width)}"


def circuit(frequency, ramp=False):
    """Bench text around one qdiv2 at a CLK frequency in Hz, optionally with a supply ramp."""
    period = 1.0 / frequency
    edge = min(60e-12, period / 20)
    width = period / 2 - edge
    supply = "pwl(0 0 2n {vdd})" if ramp else "dc {vdd}"
    lines = [
        "* supplies",
        f"vdd vddd 0 {supply}",
        f"vdrv vdrv 0 {supply}",
        "",
        "* clock source and a driver like div345's output stage",
        f"vclk clk_source 0 pulse(0 {{vdd}} {period / 4:.6g} {edge:.6g} {edge:.6g} {width:.6g} {period:.6g})",
        _pfet("xdrive1p", "clk_mid", "clk_source", "vdrv", 1.0),
        _nfet("xdrive1n", "clk_mid", "clk_source", "0", 0.6),
        _pfet("xdrive2p", "clk", "clk_mid", "vdrv", 2.0),
        _nfet("xdrive2n", "clk", "clk_mid", "0", 1.0),
        "cw_divclk clk 0 6f",
        "clogic clk 0 3f",
        "",
        "* divider",
        "xqdiv clk i ib q qb vddd 0 qdiv2",
        "",
        "* next stages on their own supply, converters off",
        "* REF is held low because its edges only cost time steps. Q loads ref_buffer the same either way.",
        f"vnext vnext 0 {supply}",
        "vref ref 0 dc 0",
        "xpd i q refl 0 ipd filter vnext vnext 0 pd",
        "xfd refi ib q 0 ifd phok filter vnext vnext 0 fd",
        "xref ref q refi refl refclk vnext 0 ref_buffer",
        bias.instance("bias", 1, "ipd", "ifd", supply="vnext", ground="0").strip(),
        "vfilter filter 0 dc {vdd/2}",
    ]
    lines += [f"cw_{name} {name} 0 {value}f" for name, value in WIRE_LOADS_FF.items()]
    return "\n".join(lines)


def _simulate(bench, name, frequency, clocks, step, ramp=False):
    period = 1.0 / frequency
    stop = clocks * period
    analysis = f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"
    return bench.run(name, circuit(frequency, ramp), analysis,
                     ["v(clk)", "v(i)", "v(ib)", "v(q)", "v(qb)", "i(vdd)"])


# measurements

def edges(time, value, level, after=None):
    """Rising and falling crossings of one output after a time."""
    rises = measure.crossings(time, value, level, "rise", after)
    falls = measure.crossings(time, value, level, "fall", after)
    if rises.size < 2 or falls.size < 2:
        raise measure.MeasureError("an output does not toggle")
    return rises, falls


def quadrature_error(i_edges, q_edges, quarter):
    """Worst |delay from an I edge to the next Q edge of the same sense - quarter period|."""
    errors = []
    for lead, lag in zip(i_edges, q_edges):
        delays = measure.edge_delays(lead, lag)
        errors.append(np.max(np.abs(delays - quarter)))
    return float(measure.worst(errors))


def _bracketed_offsets(reference, partner):
    # Edges outside the partner's span are dropped, because a window cut between an edge
    # and its partner would otherwise pair it with the next cycle's edge.
    reference = np.asarray(reference, dtype=float)
    partner = np.asarray(partner, dtype=float)
    if partner.size < 2:
        raise measure.MeasureError("too few complement edges")
    inside = reference[(reference > partner[0]) & (reference < partner[-1])]
    if inside.size == 0:
        raise measure.MeasureError("no edge lies between two complement edges")
    return measure.nearest_offsets(inside, partner)


def complement_skew(true_edges, complement_edges):
    """Worst offset between each edge of a signal and the nearest opposite edge of its complement."""
    rises, falls = true_edges
    complement_rises, complement_falls = complement_edges
    offsets = np.concatenate((_bracketed_offsets(rises, complement_falls),
                              _bracketed_offsets(falls, complement_rises)))
    return float(np.max(np.abs(offsets)))


def divides(time, signals, frequency, level, after):
    """True when I, IB, Q and QB run at half the clock, in quadrature, with full swing.

    signals maps i, ib, q and qb to their voltage vectors. A divider that stops, skips,
    glitches or swaps I and Q fails, and a missing signal raises.
    """
    out_period = 2.0 / frequency
    keep = time >= after
    try:
        found = {name: edges(time, signals[name], level, after) for name in OUTPUTS}
    except measure.MeasureError:
        return False
    for name in OUTPUTS:
        wave = np.asarray(signals[name])[keep]
        if wave.max() < 1.8 * level or wave.min() > 0.2 * level:
            return False
        rises, falls = found[name]
        if np.any(np.abs(np.diff(rises) - out_period) > 0.05 * out_period):
            return False
        try:
            if abs(measure.duty(time, signals[name], level, after) - 0.5) > 0.1:
                return False
        except measure.MeasureError:
            return False
    try:
        lag = quadrature_error(found["i"], found["q"], out_period / 4)
        skews = [complement_skew(found["i"], found["ib"]), complement_skew(found["q"], found["qb"])]
    except measure.MeasureError:
        return False
    return lag < 0.1 * out_period and max(skews) < 0.1 * out_period


def toggle_range(frequencies, passed, nominal):
    """Lowest and highest frequency of the unbroken passing run that holds the nominal one."""
    if len(frequencies) != len(passed):
        raise measure.MeasureError("one result is needed for every frequency")
    table = dict(zip(frequencies, passed))
    if len(table) != len(frequencies) or nominal not in table:
        raise measure.MeasureError("the frequency list must hold the nominal frequency once")
    if not table[nominal]:
        raise measure.MeasureError(f"the divider fails at its nominal {nominal:g}")
    ordered = sorted(table)
    index = ordered.index(nominal)
    low = high = index
    while low > 0 and table[ordered[low - 1]]:
        low -= 1
    while high < len(ordered) - 1 and table[ordered[high + 1]]:
        high += 1
    return ordered[low], ordered[high]


# runs

def run(bench, **given):
    frequencies = tuple(given.get("frequencies_mhz", FREQUENCIES_MHZ))
    vdd = bench.vdd
    level = vdd / 2

    # nominal clock, from a supply ramp
    frequency = NOMINAL_MHZ * 1e6
    clocks = SETTLE_CLOCKS + MEASURED_CLOCKS
    waves = _simulate(bench, "qdiv2_nominal", frequency, clocks, TIMING_STEP, ramp=True)
    time = waves["time"]
    after = SETTLE_CLOCKS / frequency
    signals = {name: waves[f"v({name})"] for name in OUTPUTS}
    if not divides(time, signals, frequency, level, after):
        raise measure.MeasureError("qdiv2 does not divide by 2 in quadrature after the supply ramp")
    found = {name: edges(time, signals[name], level, after) for name in OUTPUTS}
    quarter = 0.5 / frequency
    quad_ps = quadrature_error(found["i"], found["q"], quarter) * 1e12
    skew_ps = max(complement_skew(found["i"], found["ib"]), complement_skew(found["q"], found["qb"])) * 1e12
    duty_pct = [100 * measure.duty(time, signals[name], level, after) for name in ("i", "q")]
    rises = found["i"][0]
    power_uw = 1e6 * measure.supply_power(time, vdd, [waves["i(vdd)"]], rises[0], rises[-1])

    # toggle range
    passed = []
    for mhz in frequencies:
        if mhz == NOMINAL_MHZ:
            passed.append(True)
            continue
        frequency = mhz * 1e6
        step = 1.0 / frequency / STEPS_PER_CLOCK
        waves = _simulate(bench, f"qdiv2_clock_{mhz:g}mhz", frequency, SETTLE_CLOCKS + 6, step)
        signals = {name: waves[f"v({name})"] for name in OUTPUTS}
        passed.append(divides(waves["time"], signals, frequency, level, SETTLE_CLOCKS / frequency))
    fmin, fmax = toggle_range(frequencies, passed, NOMINAL_MHZ)

    return {
        "qdiv2_quad_error_ps": quad_ps,
        "qdiv2_duty_pct": duty_pct,
        "qdiv2_complement_skew_ps": skew_ps,
        "qdiv2_fmin_mhz": float(fmin),
        "qdiv2_fmax_mhz": float(fmax),
        "qdiv2_power_uw": power_uw,
    }


if __name__ == "__main__":
    standalone(run)
