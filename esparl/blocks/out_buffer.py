"""out_buffer bench: CLKOUT into 100 fF at 1.0 GHz, driven as the oscillator drives it."""

import numpy as np

from esparl import measure
from esparl.blocks import standalone
from esparl.spice import junction
from esparl.stimulus import inverter

PERIOD = 1e-9
SETTLE = 5e-9
STOP = 20e-9
# The drawn ring's R1 node at 1.0 GHz, tt: it swings from 4 to 86% of the supply with 20 to
# 80% edges of 343 ps rising and 243 ps falling (chain duty run, extracted ring), so these
# ramps over the same swing.
SOURCE_LOW = 0.04
SOURCE_HIGH = 0.86
SOURCE_RISE = 470e-12
SOURCE_FALL = 330e-12
DUTY_TOLERANCE = 0.001
ATTEMPTS = 4


def circuit(high):
    """IN from a copy of the oscillator's squaring inverter, loaded by div2 and the top's wire
    as in the top netlist; high is the source's high time, about its low time on IN."""
    ramps = 0.5 * (SOURCE_RISE + SOURCE_FALL)
    return "\n".join([
        "* supplies; div2 and the driver on their own, so i(vvddd) is out_buffer alone",
        "vvddd VDDD 0 {vdd}",
        "vvdd_bench vdd_bench 0 {vdd}",
        "vvload vload 0 {vdd}",
        "",
        "* R1-like source into the squaring inverter (lvt, 2/0.35 and 1.03/0.15 um, as in the vco)",
        f"vsource source 0 pulse({{{SOURCE_LOW}*vdd}} {{{SOURCE_HIGH}*vdd}} 1n {SOURCE_RISE:.4g} "
        f"{SOURCE_FALL:.4g} {high - ramps:.6g} {PERIOD:.6g})",
        f"xsquare_p in source vdd_bench vdd_bench sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 {junction(2)}",
        f"xsquare_n in source 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.03 l=0.15 {junction(1.03)}",
        "",
        "* the drawn oscillator's own wiring on OUT (3 fF in its extraction, 1 fF of it to R1)",
        "cw_drawn in 0 2f",
        "cm_drawn in source 1f",
        "",
        "* block and its sibling on the oscillator's output",
        "xdut in clkout VDDD 0 out_buffer",
        "cl_out clkout 0 100f",
        "cw_in in 0 4f",
        "xdiv2 in ck2 ck2b vload 0 div2",
        "cw_ck2 ck2 0 3f",
        "cw_ck2b ck2b 0 3f",
        inverter("load_ck2", "ck2_load", "ck2", "vload", 1.0, 2.0),
        inverter("load_ck2b", "ck2b_load", "ck2b", "vload", 1.0, 2.0),
    ])


def transition(time, value, vdd, edge, after=None):
    """Mean 20 to 80% transition time of the rising or falling edges after a time."""
    if edge == "rise":
        starts = measure.crossings(time, value, 0.2 * vdd, "rise", after)
        ends = measure.crossings(time, value, 0.8 * vdd, "rise", after)
    elif edge == "fall":
        starts = measure.crossings(time, value, 0.8 * vdd, "fall", after)
        ends = measure.crossings(time, value, 0.2 * vdd, "fall", after)
    else:
        raise measure.MeasureError(f"edge must be rise or fall, not {edge!r}")
    if starts.size < 2:
        raise measure.MeasureError(f"too few {edge} edges for a transition time")
    return float(np.mean(measure.edge_delays(starts, ends)))


def even_window(time, value, level, after):
    """Start and end of the largest even count of whole periods after a time. div2 loads the
    oscillator's output differently on alternate cycles, so an odd count would bias a duty."""
    rises = measure.crossings(time, value, level, "rise", after)
    if rises.size < 3:
        raise measure.MeasureError("fewer than two whole periods for a duty cycle")
    count = (rises.size - 1) // 2 * 2
    return rises[0], rises[count]


def duty_over(time, value, level, after):
    """Duty over the largest even count of whole periods after a time, as a fraction."""
    start, stop = even_window(time, value, level, after)
    inside = (time >= start - 1e-12) & (time <= stop + 1e-12)
    return measure.duty(time[inside], value[inside], level)


def next_high(high, in_duty, period=PERIOD):
    """Source high time that brings IN to 50%. The squaring inverter inverts, so every
    picosecond of source high time takes one off IN's high time."""
    if not 0.0 < in_duty < 1.0:
        raise measure.MeasureError(f"IN duty {in_duty} is not a fraction between 0 and 1")
    new = high + (in_duty - 0.5) * period
    if not 0.1 * period < new < 0.9 * period:
        raise measure.MeasureError(f"IN cannot be brought to 50% (source high time {new:.4g} s)")
    return new


def run(bench, **given):
    vdd = bench.vdd
    high = PERIOD / 2
    for attempt in range(ATTEMPTS):
        waves = bench.run(f"out_buffer_{attempt}", circuit(high), "tran 2p 20n 0 2p",
                          ["v(in)", "v(clkout)", "i(vvddd)"])
        time = waves["time"]
        in_duty = duty_over(time, waves["v(in)"], vdd / 2, SETTLE)
        if abs(in_duty - 0.5) <= DUTY_TOLERANCE:
            break
        high = next_high(high, in_duty)
    else:
        raise measure.MeasureError(f"IN is at {in_duty * 100:.2f}% after {ATTEMPTS} runs, "
                                   f"not 50 +/- {DUTY_TOLERANCE * 100:g}")

    clkout = waves["v(clkout)"]
    vin = waves["v(in)"]
    in_rise = measure.crossings(time, vin, vdd / 2, "rise", SETTLE)
    out_rise = measure.crossings(time, clkout, vdd / 2, "rise", SETTLE)
    return {
        "out_duty_pct": duty_over(time, clkout, vdd / 2, SETTLE) * 100,
        "out_in_duty_pct": in_duty * 100,
        "out_in_rise_ps": transition(time, vin, vdd, "rise", SETTLE) * 1e12,
        "out_in_fall_ps": transition(time, vin, vdd, "fall", SETTLE) * 1e12,
        "out_rise_ps": transition(time, clkout, vdd, "rise", SETTLE) * 1e12,
        "out_delay_ps": float(np.mean(measure.edge_delays(in_rise, out_rise))) * 1e12,
        "out_power_mw": measure.supply_power(time, vdd, [waves["i(vvddd)"]], SETTLE,
                                             SETTLE + 10 * PERIOD) * 1e3,
    }


if __name__ == "__main__":
    standalone(run)
