#!/usr/bin/env python3
"""Duty of vco OUT and of CLKOUT on the extracted ring, loaded by div2 and out_buffer.

    make extract && python3 scripts/vco_duty.py [--workers 1]

One transient a case, VCTRL held, the vco block bench's circuit (div2, out_buffer, 100 fF on
CLKOUT); duty at VDD/2 over the last 20 cycles before EN falls. Written to doc/vco-extraction.md
by hand.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esparl import dev, measure  # noqa: E402
from esparl.blocks import vco  # noqa: E402
from esparl.spice import Bench, Corner, SimulationError  # noqa: E402

PERIOD = 1e-9
LEVELS = 4
CYCLES = 20
# name, corner, changes to it, band, VCTRL (V)
CASES = [
    ("tt", "tt", {}, 4, 0.90),
    ("ss", "ss", {}, 0, 1.0689),
    ("ff", "ff", {}, 8, 0.90),
    ("ss_cold", "ss", {"temp": -40}, 0, 1.0679),
    ("ff_hot_low", "ff", {"temp": 125, "vdd": 1.71}, 15, 0.6404),
    ("ss_high_supply", "ss", {"vdd": 1.89}, 0, 1.1811),
    ("ss_low_rc", "ss", {"res": "low", "cap": "low"}, 0, 1.065),
    ("ff_high_rc", "ff", {"res": "high", "cap": "high"}, 8, 0.90),
    ("tt_top", "tt", {}, 0, 1.1248),
    ("ff_top", "ff", {}, 0, 1.1809),
]


def run_case(root, name, corner_name, changes, band, vctrl):
    corner = dict(dev.corners()[corner_name])
    corner.update(changes)
    env = dev.run_folder(corner, (root / name).resolve())
    bench = Bench(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                  Corner.from_env(env), None)
    stop = vco.level_times(PERIOD, LEVELS)[-1][1] - 1e-9
    step = PERIOD / 200
    waves = bench.run("duty", vco.circuit(band, [vctrl] * LEVELS, bench.netlist, period=PERIOD),
                      f"tran {step:.3g} {stop:.4g} 0 {step:.3g}", ["v(out)", "v(clkout)"])
    time, level = waves["time"], bench.vdd / 2
    after = stop - CYCLES * PERIOD
    return (measure.frequency(time, waves["v(out)"], level, after),
            measure.duty(time, waves["v(out)"], level, after),
            measure.duty(time, waves["v(clkout)"], level, after))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--dir", default="build/vco_duty")
    args = parser.parse_args(argv)
    root = Path(args.dir)
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        jobs = [(case, pool.submit(run_case, root, *case)) for case in CASES]
        try:
            for (name, _, _, band, vctrl), job in jobs:
                freq, out, clkout = job.result()
                print(f"{name}: band {band}, VCTRL {vctrl} V, {freq / 1e9:.2f} GHz, "
                      f"OUT {out * 100:.2f}%, CLKOUT {clkout * 100:.2f}%")
        except (SimulationError, measure.MeasureError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
