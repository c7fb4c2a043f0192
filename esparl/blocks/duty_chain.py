"""Duty of the oscillator's output and of CLKOUT, with the ring driving out_buffer and div2."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from esparl import measure
from esparl.blocks.out_buffer import duty_over, even_window, transition
from esparl.stimulus import bits, inverter

TARGET_HZ = 1.0e9
TOLERANCE = 0.03
BANDS = 16
# levels as fractions of VDDA, inside the VSET span that the trim brackets (3/8 to 5/8)
VCTRL_MID = 0.5
VCTRL_STEP = 0.06
VCTRL_LIMITS = (0.36, 0.64)
NSEL = 2
START = 6e-9
PROBE_CYCLES = 8
DUTY_CYCLES = 40
PROBE_STEP = 20e-12
DUTY_STEP = 4e-12


def circuit(band, vctrl):
    """The drawn ring with out_buffer and the feedback dividers as the top connects them,
    the top's wire loads between them, and 100 fF on CLKOUT."""
    band_pins = "\n".join(f"rband{bit} band{bit} {'vddd' if value else '0'} 1k"
                          for bit, value in enumerate(bits(band, 4)))
    nsel_pins = "\n".join(f"rnsel{bit} nsel{bit} {'vddd' if value else '0'} 1k"
                          for bit, value in enumerate(bits(NSEL, 2)))
    return "\n".join([
        "* supplies; out_buffer on its own source so that its power can be read",
        "vvdda vdda 0 {vdd}",
        "vvddd vddd 0 {vdd}",
        "vvddd_out vddd_out 0 {vdd}",
        "vvdd_bench vdd_bench 0 {vdd}",
        "",
        "* enable high through a driver, control voltage through a filter-like source",
        "ren en_source en_in 100",
        "ven en_source 0 {vdd}",
        inverter("en1", "en_mid", "en_in", "vdd_bench", 0.42, 0.84),
        inverter("en2", "en", "en_mid", "vdd_bench", 0.42, 0.84),
        f"vctrl_source ctrl_source 0 {vctrl:.5f}",
        "rctrl ctrl_source vctrl 1k",
        "cctrl vctrl 0 150f",
        "",
        "* codes",
        band_pins,
        nsel_pins,
        "",
        "* chain",
        "xvco vctrl en band0 band1 band2 band3 vco vdda 0 vco",
        "xout vco clkout vddd_out 0 out_buffer",
        "xdiv2 vco ck2 ck2b vddd 0 div2",
        "xdiv345 ck2 ck2b nsel0 nsel1 divclk vddd 0 div345",
        "cw_vco vco 0 4f",
        "cw_ck2 ck2 0 3f",
        "cw_ck2b ck2b 0 3f",
        "cw_divclk divclk 0 6f",
        "cl_clkout clkout 0 100f",
        "",
        "* qdiv2's clock input",
        inverter("load_divclk", "divclk_load", "divclk", "vddd", 0.6, 1.2),
        "",
        "* one ring node held low in the operating point starts the ring at once",
        ".ic v(xvco.r1)=0",
    ])


# Under signoff's HSPICE-compatible ngspice settings the operating point of mismatch seeds 4
# and 8 at ff failed every gmin and source step at ngspice's gmin of 1e-12 S, and the
# pseudo-transient that followed never ended; at 1e-11 S dynamic gmin stepping converges
# (doc/notes/duty-ff-operating-point.md). 1e-11 S carries 18 pA at 1.8 V.
OPTIONS = "gmin=1e-11"


def simulate(bench, name, band, vctrl, cycles, step, extra="", preamble=""):
    stop = START + (cycles + 2) / (TARGET_HZ * (1 - 3 * TOLERANCE))
    waves = bench.run(name, circuit(band, vctrl) + extra, f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
                      ["v(vco)", "v(clkout)", "i(vvddd_out)"], options=OPTIONS, preamble=preamble)
    return waves


def probe_frequency(bench, band, fraction):
    name = f"chain_probe_b{band:02d}_v{round(fraction * 1000):03d}"
    waves = simulate(bench, name, band, fraction * bench.vdd, PROBE_CYCLES, PROBE_STEP)
    return measure.frequency(waves["time"], waves["v(vco)"], bench.vdd / 2, START)


def search_band(probe, target=TARGET_HZ, bands=BANDS):
    """Band whose frequency at VCTRL_MID is nearest the target, by bisection over bands that
    slow down as the code rises; probe(band) gives the frequency. Returns the band and every
    frequency read, by band."""
    seen = {}

    def read(band):
        if band not in seen:
            seen[band] = probe(band)
            if not np.isfinite(seen[band]) or seen[band] <= 0:
                raise measure.MeasureError(f"band {band}: no frequency ({seen[band]})")
        return seen[band]

    low, high = 0, bands - 1
    # fastest band under the target, or the ends of the table
    while low < high:
        middle = (low + high) // 2
        if read(middle) > target:
            low = middle + 1
        else:
            high = middle
    candidates = [low] + ([low - 1] if low > 0 else [])
    for band in candidates:
        read(band)
    ordered = sorted(seen.items())
    if any(later[1] >= earlier[1] for earlier, later in zip(ordered[:-1], ordered[1:])):
        raise measure.MeasureError("a higher band code runs faster than a lower one: "
                                   + ", ".join(f"{band} {freq / 1e9:.4g} GHz" for band, freq in ordered))
    best = min(candidates, key=lambda band: abs(np.log(seen[band] / target)))
    return best, seen


def solve_vctrl(points, target=TARGET_HZ, limits=VCTRL_LIMITS):
    """Control level (fraction of VDDA) where the line through the two points nearest the
    target meets it, held inside limits; points are (fraction, frequency)."""
    points = sorted(set(points))
    if len(points) < 2:
        raise measure.MeasureError("two control levels are needed to solve for the target")
    nearest = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    (v1, f1), (v2, f2) = sorted(nearest)
    if f2 <= f1:
        raise measure.MeasureError(f"frequency does not rise with VCTRL ({f1:.4g} Hz at {v1:.3f}, "
                                   f"{f2:.4g} Hz at {v2:.3f})")
    level = v1 + (target - f1) * (v2 - v1) / (f2 - f1)
    return float(np.clip(level, *limits))


def tune(bench):
    """Band nearest the target at VCTRL_MID, and two (fraction, frequency) points on it that
    straddle or approach the target."""
    band, seen = search_band(lambda code: probe_frequency(bench, code, VCTRL_MID))
    points = [(VCTRL_MID, seen[band])]
    fraction = VCTRL_MID + (VCTRL_STEP if seen[band] < TARGET_HZ else -VCTRL_STEP)
    points.append((fraction, probe_frequency(bench, band, fraction)))
    return band, points


def run(bench, **given):
    vdd = bench.vdd
    band, points = tune(bench)
    fraction = solve_vctrl(points)

    # final run, then one more secant step if it lands outside the tolerance
    for attempt in range(2):
        name = f"chain_duty_b{band:02d}_v{round(fraction * 1000):03d}"
        waves = simulate(bench, name, band, fraction * vdd, DUTY_CYCLES, DUTY_STEP)
        time, out = waves["time"], waves["v(vco)"]
        start, stop = even_window(time, out, vdd / 2, START)
        freq = measure.frequency(time, out, vdd / 2, after=start)
        if abs(freq / TARGET_HZ - 1) <= TOLERANCE:
            break
        if attempt == 1:
            raise measure.MeasureError(f"band {band} runs at {freq / 1e9:.4f} GHz at VCTRL "
                                       f"{fraction * vdd:.3f} V, outside {TOLERANCE:.0%} of the target")
        points.append((fraction, freq))
        fraction = solve_vctrl(points)

    clkout = waves["v(clkout)"]
    out_start, out_stop = even_window(time, clkout, vdd / 2, start)
    return {
        "chain_band": band,
        "chain_vctrl_v": fraction * vdd,
        "chain_freq_ghz": freq / 1e9,
        "chain_vco_duty_pct": duty_over(time, out, vdd / 2, START) * 100,
        "chain_clkout_duty_pct": duty_over(time, clkout, vdd / 2, START) * 100,
        "chain_vco_rise_ps": transition(time, out, vdd, "rise", start) * 1e12,
        "chain_vco_fall_ps": transition(time, out, vdd, "fall", start) * 1e12,
        "chain_clkout_rise_ps": transition(time, clkout, vdd, "rise", start) * 1e12,
        "chain_out_power_mw": measure.supply_power(time, vdd, [waves["i(vvddd_out)"]],
                                                   out_start, out_stop) * 1e3,
    }


def main(argv=None):
    """One corner or crossing: the limits file's corner, with temperature, supply and the
    resistor and capacitor corner moved as asked, or the SIGNOFF_* set-up when no corner is
    given."""
    from esparl import dev
    from esparl.benches import print_figures
    from esparl.spice import Bench, SimulationError, cpu_note

    parser = argparse.ArgumentParser(description="chain duty run at one corner or crossing")
    parser.add_argument("corner", nargs="?")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--res", choices=["low", "nom", "high"])
    parser.add_argument("--cap", choices=["low", "nom", "high"])
    parser.add_argument("--dir", help="run folder (default build/duty_chain/CASE)")
    args = parser.parse_args(argv)
    try:
        if args.corner is None:
            if any(value is not None for value in (args.temp, args.vdd, args.res, args.cap)):
                parser.error("a crossing needs a corner to move from")
            bench = Bench.from_env()
        else:
            table = dev.corners()
            if args.corner not in table:
                parser.error(f"corner {args.corner} is not one of {', '.join(table)}")
            corner = dict(table[args.corner])
            for key in ("temp", "vdd", "res", "cap"):
                if getattr(args, key) is not None:
                    corner[key] = getattr(args, key)
            if (corner.get("res", "nom") == "nom") != (corner.get("cap", "nom") == "nom"):
                parser.error("the kit pairs a resistor corner with a capacitor corner; "
                             "give both or neither as nom")
            label = "_".join([args.corner] + [f"{key}{getattr(args, key)}" for key in
                                              ("temp", "vdd", "res", "cap") if getattr(args, key) is not None])
            rundir = Path(args.dir or dev.ROOT / "build" / "duty_chain" / label).resolve()
            exports = dev.run_folder(corner, rundir)
            os.environ.update(exports)
            bench = Bench.from_env()
        corner = bench.corner
        print(f"note: {corner.name} at {corner.temp:g} C and {corner.vdd:g} V, resistors "
              f"{os.environ.get('SIGNOFF_RES', 'nom')}, capacitors {os.environ.get('SIGNOFF_CAP', 'nom')}, "
              f"netlist {bench.netlist}")
        figures = run(bench)
        print_figures(figures)
        print(f"note: {cpu_note(bench)}")
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
