#!/usr/bin/env python3
"""The mirror's gate gains at 1 MHz, from the ring's frequency modulation, against the noise
bench's DC gains.

    python3 scripts/noise_fm_check.py ss --band 0 --vctrl 0.7473

runs the noise bench's ring at one corner with the band and VCTRL that its lock note gives,
once with a sinusoidal current at 1 MHz into NB and once out of PB, each of the bench's
gate step in amplitude (so it scales with the chain's diodes), and the bench's unkicked and
DC step runs beside them. It prints each run's 1 MHz swing of the ring's instantaneous
frequency and of both gates, the gain against the driven gate's own swing, the two gains
solved from both runs, and the DC gains of the same set-up.
"""

import argparse
import cmath
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esparl import dev, measure  # noqa: E402
from esparl import noise as arithmetic  # noqa: E402
from esparl.benches import noise as bench_module  # noqa: E402
from esparl.spice import Bench, SimulationError, cpu_note  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODULATION = 1e6
# the sine starts once the ring runs, and the mirror settles within a few ns of it
SINE_DELAY = 20e-9
SETTLE = 100e-9


def sine_source(gate, amplitude, delay=SINE_DELAY):
    ends = "0 nb" if gate == "nb" else "pb 0"
    return f"igate {ends} sin(0 {amplitude:.6g} {MODULATION:g} {delay:g})"


def tones(waves, vdd, start, driven):
    """The rate's and each gate's 1 MHz tone over the run from start, and the gain against
    the driven gate alone."""
    time = waves["time"]
    rises = measure.crossings(time, waves["v(r1)"], vdd / 2, "rise", start)
    middles, rates = arithmetic.cycle_rates(rises)
    gate_tones = {gate: arithmetic.tone(middles, arithmetic.cycle_means(time, waves[f"v({gate})"], rises),
                                        MODULATION)
                  for gate in bench_module.GATES}
    gain, rate_tone, _ = arithmetic.fm_gain(rises, time, waves[f"v({driven})"], MODULATION)
    return {"gain": gain, "rate": rate_tone, "gates": gate_tones, "edges": rises.size}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--periods", type=int, default=2, help="whole 1 MHz periods read")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    corners = dev.corners()
    if args.corner not in corners:
        parser.error(f"corner {args.corner} is not one of {', '.join(corners)}")
    if args.periods < 1:
        parser.error("at least one period")
    rundir = Path(args.dir or ROOT / "build" / "fm_check" / args.corner).resolve()
    env = dev.run_folder(corners[args.corner], rundir)
    os.environ["HOME"] = env["HOME"]
    bench = Bench.from_env(env)

    guess = 1 / bench_module.CARRIER
    start = SINE_DELAY + SETTLE
    stop = start + args.periods / MODULATION
    gates = bench_module.GATES
    try:
        amplitudes = bench_module.gate_currents(bench.netlist)
        with ThreadPoolExecutor(max_workers=2) as pool:
            modulated = [pool.submit(bench_module.ring_run, bench, f"fm_{gate}", args.band, args.vctrl, guess,
                                     stop, extra=sine_source(gate, amplitudes[gate]))
                         for gate in gates]
            reference = pool.submit(bench_module.ring_run, bench, "ring", args.band, args.vctrl, guess,
                                    bench_module.GATE_WINDOW[1])
            moved = [pool.submit(bench_module.ring_run, bench, f"ring_{gate}", args.band, args.vctrl, guess,
                                 bench_module.GATE_WINDOW[1],
                                 extra=bench_module.gate_source(gate, amplitudes[gate]))
                     for gate in gates]
            modulated = [job.result() for job in modulated]
            reference = reference.result()
            moved = [job.result() for job in moved]
        dc_gains, _, _ = bench_module.gate_sensitivities(reference, moved, bench.vdd)
        readings = [tones(waves, bench.vdd, start, gate) for gate, waves in zip(gates, modulated)]
        solved = arithmetic.tone_sensitivities([[reading["gates"][gate] for gate in gates] for reading in readings],
                                               [reading["rate"] for reading in readings])
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"extracted ring at {args.corner}, band {args.band}, VCTRL {args.vctrl} V, {MODULATION / 1e6:g} MHz "
          f"read over {args.periods} periods from {start * 1e9:g} ns")
    for gate, reading in zip(gates, readings):
        other = [name for name in gates if name != gate][0]
        gain = reading["gain"]
        print(f"  {amplitudes[gate] * 1e6:.3g} uA {'into NB' if gate == 'nb' else 'out of PB'} "
              f"({reading['edges']} edges): rate {abs(reading['rate']) / 1e6:.3f} MHz, "
              f"{gate.upper()} {abs(reading['gates'][gate]) * 1e3:.4f} mV, "
              f"{other.upper()} {abs(reading['gates'][other]) * 1e3:.4f} mV; against {gate.upper()} alone "
              f"{gain.real / 1e9:.3f} GHz/V (phase {math.degrees(cmath.phase(gain)):+.1f} deg)")
    print("  both gates solved at 1 MHz: "
          + ", ".join(f"{gate.upper()} {value.real / 1e9:.3f} GHz/V ({abs(value) / 1e9:.3f} in magnitude)"
                      for gate, value in zip(gates, solved)))
    print("  DC steps of the same size: "
          + ", ".join(f"{gate.upper()} {value / 1e9:.3f} GHz/V" for gate, value in zip(gates, dc_gains)))
    ratios = np.real(solved) / dc_gains
    print("  1 MHz over DC: " + ", ".join(f"{gate.upper()} {ratio:.3f}" for gate, ratio in zip(gates, ratios)))
    print(cpu_note(bench))
    return 0


if __name__ == "__main__":
    sys.exit(main())
