#!/usr/bin/env python3
"""The noise bench's estimate with the converter code moved above its trim, at one corner.

    python3 scripts/noise_trim.py ss build/signoff/esparl.sim.noise/spec/noise/ss [--codes 8]

repeats the bench's lock point runs in the set-up of esparl.dev, takes the free-running ring
and mirror spectra from that run folder's noise.json, and for each code from the trimmed one
upwards runs the converter's .noise again and reshapes every source with the model loop at
that code's current (the bias DAC scaled from the trimmed code). It prints the model's
bandwidth and margin and the jitter by source. Gates are left out, as they are under 0.2 ps.
"""

import argparse
import copy
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esparl import dev  # noqa: E402
from esparl import noise as arithmetic  # noqa: E402
from esparl.benches import noise as bench_module  # noqa: E402
from esparl.spice import Bench, SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("rundir", help="the noise bench's run folder at that corner")
    parser.add_argument("--codes", type=int, default=8, help="how many codes above the trim")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    try:
        record = bench_module.read_record(args.rundir, args.corner)
    except ValueError as error:
        parser.error(str(error))
    env = dev.run_folder(dev.corners()[args.corner],
                         Path(args.dir or ROOT / "build" / "noise_trim" / args.corner).resolve())
    os.environ["HOME"] = env["HOME"]
    bench = Bench.from_env(env)

    offsets = np.asarray(record["offset_hz"], dtype=float)
    ring = 10 ** (np.asarray(record["free_running_dbc"]["oscillator"]) / 10)
    mirror = 10 ** (np.asarray(record["free_running_dbc"]["oscillator_bias"]) / 10)
    kelvin = bench.corner.temp + 273.15
    try:
        setup = bench_module.lock_setup(bench)
        base, trimmed, vctrl = setup["loop"], setup["code"], setup["vctrl"]
        print(f"{args.corner}: band {setup['band']}, VCTRL {vctrl:.4f} V, trimmed ICP {trimmed}; "
              "ring and mirror from the run's noise.json, converter .noise at each code (schematic), "
              "loop model")
        for code in range(trimmed, min(trimmed + args.codes + 1, 32)):
            loop = copy.copy(base)
            loop.icp_up = base.icp_up * (code + 1) / (trimmed + 1)
            loop.icp_dn = base.icp_dn * (code + 1) / (trimmed + 1)
            _, margin, bandwidth = loop.margins(vctrl)
            shapes = arithmetic.loop_shapes(loop, offsets, vctrl)
            waves = bench.run(f"converter_noise{code:02d}", bench_module.converter_circuit(code, vctrl),
                              f"noise v(noise) vin {bench_module.NOISE_SWEEP} 1", ["onoise_spectrum"])
            grid, total, devices = bench_module.device_densities(waves)
            converter = arithmetic.gated_density(
                bench_module.log_interp(offsets, grid, total),
                bench_module.log_interp(offsets, grid, sum(devices.values())), bench_module.CONVERTER_DUTY)
            to_r1, to_r3 = arithmetic.resistor_transfers(loop.filt, offsets)
            sources = {
                "ring": ring * np.abs(shapes["oscillator"]) ** 2,
                "mirror": mirror * np.abs(shapes["oscillator"]) ** 2,
                "converter": converter * np.abs(shapes["converter"]) ** 2 / 2,
                "r1": arithmetic.thermal_density(loop.filt.r1, kelvin) * np.abs(to_r1 * shapes["vctrl"]) ** 2 / 2,
                "r3": arithmetic.thermal_density(loop.filt.r3, kelvin) * np.abs(to_r3 * shapes["vctrl"]) ** 2 / 2,
            }
            jitter = {name: arithmetic.rms_jitter(offsets, values, bench_module.BAND_LOW,
                                                  bench_module.BAND_HIGH, bench_module.CARRIER)
                      for name, values in sources.items()}
            total_jitter = arithmetic.rms_jitter(offsets, sum(sources.values()), bench_module.BAND_LOW,
                                                 bench_module.BAND_HIGH, bench_module.CARRIER)
            print(f"  ICP {code:2d}: -3 dB {bandwidth / 1e6:.2f} MHz, margin {margin:.1f} deg, "
                  f"{total_jitter * 1e12:.2f} ps ("
                  + ", ".join(f"{name} {value * 1e12:.2f}" for name, value in jitter.items()) + ")")
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
