#!/usr/bin/env python3
"""Linearity and symmetry of the ring's impulse sensitivity and linearity of its gate gains,
against the noise bench's own.

    python3 scripts/noise_isf_check.py ss --band 0 --vctrl 0.7473

runs the noise bench's unkicked ring at one corner with the band and VCTRL that its lock note
gives, then the bench's kicks into R1 at its kick size, at twice that size, and into R2, and
its NB and PB runs at its gate steps and at twice those, three runs at once. It prints the
ISF's rms and mean from each set of kicks and the ring's rate against NB and PB from each
gate current.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esparl import dev  # noqa: E402
from esparl import noise as arithmetic  # noqa: E402
from esparl.benches import noise as bench_module  # noqa: E402
from esparl.spice import Bench, SimulationError, cpu_note  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = (("R1", "r1", 1), ("R1, twice the charge", "r1", 2), ("R2", "r2", 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    corners = dev.corners()
    if args.corner not in corners:
        parser.error(f"corner {args.corner} is not one of {', '.join(corners)}")
    rundir = Path(args.dir or ROOT / "build" / "isf_check" / args.corner).resolve()
    env = dev.run_folder(corners[args.corner], rundir)
    os.environ["HOME"] = env["HOME"]
    bench = Bench.from_env(env)

    guess = 1 / bench_module.CARRIER
    kicks = bench_module.kick_times(guess)
    stop = kicks[-1] + (bench_module.KICK_CYCLES + 1) * guess
    charge = bench_module.KICK_CHARGE
    try:
        steps = bench_module.gate_currents(bench.netlist)
        reference = bench_module.ring_run(bench, "ring", args.band, args.vctrl, guess, stop)
        with ThreadPoolExecutor(max_workers=3) as pool:
            jobs = [pool.submit(bench_module.ring_run, bench, f"ring_{node}_{scale}", args.band,
                                args.vctrl, guess, stop, kicks, scale * charge, "", node)
                    for _, node, scale in CASES]
            runs = [job.result() for job in jobs]
            gate_jobs = {scale: [pool.submit(bench_module.ring_run, bench, f"ring_{gate}_{scale}", args.band,
                                             args.vctrl, guess, bench_module.GATE_WINDOW[1],
                                             extra=bench_module.gate_source(gate, scale * steps[gate]))
                                 for gate in bench_module.GATES]
                         for scale in (1, 2)}
            gate_runs = {scale: [job.result() for job in jobs] for scale, jobs in gate_jobs.items()}
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"extracted ring at {args.corner}, band {args.band}, VCTRL {args.vctrl} V, "
          f"{bench_module.KICKS} kicks of {charge * 1e15:g} fC unless stated")
    results = {}
    for (label, _, scale), waves in zip(CASES, runs):
        phases, isf, period = bench_module.isf_from_runs(reference, waves, kicks, bench.vdd, scale * charge)
        rms, mean = arithmetic.isf_moments(phases, isf)
        results[label] = (phases, isf)
        print(f"  {label:22s} rms {rms:.4g} rad/C, mean {mean:.4g} rad/C, period {period * 1e12:.2f} ps")
    single, double = results["R1"], results["R1, twice the charge"]
    spread = np.max(np.abs(double[1] - single[1])) / np.max(np.abs(single[1]))
    print(f"  twice the charge moves the ISF by at most {100 * spread:.2f}% of its peak")
    for scale, moved in gate_runs.items():
        gains, _, _ = bench_module.gate_sensitivities(reference, moved, bench.vdd)
        print(f"  gate currents {scale * steps['nb'] * 1e6:g} uA into NB, {scale * steps['pb'] * 1e6:g} uA out of PB: "
              f"NB {gains[0] / 1e9:.4f} GHz/V, PB {gains[1] / 1e9:.4f} GHz/V")
    print(cpu_note(bench))
    return 0


if __name__ == "__main__":
    sys.exit(main())
