"""Bench of div2, the TSPC divide-by-2 behind the oscillator."""

import numpy as np

from esparl import measure
from esparl.blocks import standalone
from esparl.stimulus import defines, inverter

FMAX_LIST_GHZ = (1.0, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0)
FMIN_LIST_GHZ = (1.0, 0.8, 0.6, 0.5, 0.4, 0.3, 0.2)
NOMINAL_GHZ = 1.0
OUTPUT_CYCLES = 20
SETTLE_CYCLES = 4
STEPS_PER_CYCLE = 50
SOURCE_EDGE = 50e-12


def next_stage(netlist):
    """div345 once the netlist holds it, else an inverter of about its input load on each
    output."""
    if defines(netlist, "div345"):
        return "xload out outb 0 vload divclk vload 0 div345"
    return "\n".join([inverter("load_out", "load_a", "out", "vload", 1.0, 2.0),
                      inverter("load_outb", "load_b", "outb", "vload", 1.0, 2.0)])


def circuit(frequency, netlist):
    period = 1 / frequency
    edge = min(SOURCE_EDGE, 0.2 * period)
    high = period / 2 - edge
    return "\n".join([
        "* supplies",
        "vdd_div2 vddd 0 {vdd}",
        "vdd_drive vdrive 0 {vdd}",
        "vdd_load vload 0 {vdd}",
        "",
        "* clock source; the second inverter copies the oscillator's output stage",
        f"vsource source 0 pulse(0 {{vdd}} {period / 4:.6g} {edge:.6g} {edge:.6g} "
        f"{high:.6g} {period:.6g})",
        inverter("drive1", "drive_a", "source", "vdrive", 0.84, 1.68),
        inverter("drive2", "clk", "drive_a", "vdrive", 0.84, 1.68),
        "",
        "* block with its top-level wires and out_buffer's first stage beside it on CLK",
        "xdut clk out outb vddd 0 div2",
        "cw_clk clk 0 4f",
        inverter("sibling", "sibling_out", "clk", "vload", 0.70, 1.27),
        "cw_out out 0 3f",
        "cw_outb outb 0 3f",
        "",
        "* next stage",
        next_stage(netlist),
    ])


def simulate(bench, name, frequency):
    period = 1 / frequency
    stop = (SETTLE_CYCLES + 2 * OUTPUT_CYCLES + 2) * period
    step = period / STEPS_PER_CYCLE
    waves = bench.run(name, circuit(frequency, bench.netlist),
                      f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                      ["v(clk)", "v(out)", "v(outb)", "i(vdd_div2)"])
    return waves, SETTLE_CYCLES * period


def divides_by_two(time, clock, outputs, vdd, start, cycles=OUTPUT_CYCLES):
    """True when every output toggles once for every two rising clock edges, at full swing,
    over a window of 2 * cycles clock periods from the first clock edge after start."""
    edges = measure.crossings(time, clock, vdd / 2, "rise", start)
    if edges.size < 2 * cycles + 1:
        raise measure.MeasureError(f"the clock has {edges.size} rising edges after "
                                   f"{start:.3g} s, {2 * cycles + 1} are needed")
    begin, end = edges[0], edges[2 * cycles]
    period = (end - begin) / (2 * cycles)
    for output in outputs:
        counts = [measure.crossings(time, output, level * vdd, "rise", begin) for level in
                  (0.2, 0.5, 0.8)]
        counts = [times[times < end] for times in counts]
        if any(times.size != cycles for times in counts):
            return False
        gaps = np.diff(counts[1])
        if np.any(np.abs(gaps - 2 * period) > 0.25 * period):
            return False
    return True


def last_working(frequencies, works, far_end_first=False):
    """Walk the list in order and return the last entry before the first failure. With
    far_end_first, a pass at the last entry ends the walk at once, which suits a failure
    that can only grow along the list (leakage over a longer hold)."""
    if far_end_first and frequencies and works(frequencies[-1]):
        return frequencies[-1]
    best = None
    for frequency in frequencies:
        if not works(frequency):
            break
        best = frequency
    if best is None:
        raise measure.MeasureError("the divider fails at the first frequency of the list")
    return best


def crossing_skew(time, out, outb, vdd, start):
    """Worst gap between OUT rising and OUTB falling at half supply, and the reverse, in s."""
    gaps = []
    for out_edge, outb_edge in (("rise", "fall"), ("fall", "rise")):
        first = measure.crossings(time, out, vdd / 2, out_edge, start)
        second = measure.crossings(time, outb, vdd / 2, outb_edge, start)
        if first.size < 2 or second.size < 2:
            raise measure.MeasureError("OUT or OUTB does not toggle")
        gaps.extend(np.abs(measure.nearest_offsets(first[1:-1], second)))
    return measure.worst(gaps)


def run_name(ghz):
    return f"div2_{ghz:g}ghz".replace(".", "p")


def run(bench, **given):
    vdd = bench.vdd
    runs = {}

    def works(ghz):
        name = run_name(ghz)
        if name not in runs:
            runs[name] = simulate(bench, name, ghz * 1e9)
        waves, start = runs[name]
        return divides_by_two(waves["time"], waves["v(clk)"], [waves["v(out)"], waves["v(outb)"]],
                              vdd, start)

    # Walk the maximum up from the bottom rather than bisect it. Past its limit the divider
    # settles into other ratios (3 or 4 at ss), and nothing says it fails at every frequency
    # above the first failure.
    fmax = last_working(FMAX_LIST_GHZ, works)
    fmin = last_working(FMIN_LIST_GHZ, works, far_end_first=True)

    # nominal figures
    waves, start = runs[run_name(NOMINAL_GHZ)]
    time, out = waves["time"], waves["v(out)"]
    rises = measure.crossings(time, out, vdd / 2, "rise", start)
    if rises.size < OUTPUT_CYCLES:
        raise measure.MeasureError("OUT has too few cycles at the nominal frequency")
    begin, end = rises[0], rises[-1]
    return {
        "div2_fmax_ghz": fmax,
        "div2_fmin_ghz": fmin,
        "div2_skew_ps": crossing_skew(time, out, waves["v(outb)"], vdd, start) * 1e12,
        "div2_duty_pct": measure.duty(time, out, vdd / 2, start) * 100,
        "div2_power_uw": measure.supply_power(time, vdd, [waves["i(vdd_div2)"]], begin, end) * 1e6,
    }


if __name__ == "__main__":
    standalone(run)
