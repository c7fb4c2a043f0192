"""Esparl's signoff benches.

    python3 -m esparl.bench blocks     every block bench at the corner, then the model
    python3 -m esparl.bench loop       the loop on transistors, and the model beside it

Both read the corner from signoff's SIGNOFF_* variables and print 'name = value' lines.
"""

import argparse
import importlib
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from esparl.spice import Bench, SimulationError

BLOCKS = ["bias", "pd", "vco", "loop_filter", "fd", "div2", "div345", "qdiv2", "ref_buffer", "out_buffer"]
RATIOS = {12: 0, 16: 1, 20: 2}
F_REF = 50e6


def block_bench(bench, block):
    return Bench(bench.header, bench.netlist, Path(bench.rundir) / block, bench.corner, bench.seed)


def run_block(bench, block, **given):
    module = importlib.import_module(f"esparl.blocks.{block}")
    started = time.time()
    figures = module.run(block_bench(bench, block), **given)
    if not isinstance(figures, dict) or not figures:
        raise SimulationError(f"the {block} bench returned no figures")
    figures["_seconds"] = time.time() - started
    return figures


def print_figures(figures, out=sys.stdout):
    for name, value in figures.items():
        if name.startswith("_"):
            continue
        for item in (value if isinstance(value, (list, tuple)) else [value]):
            if item is None or not math.isfinite(float(item)):
                raise SimulationError(f"figure {name} has no finite value ({item})")
            print(f"{name} = {float(item):.6g}", file=out)


def window_of(pd_figures):
    return pd_figures["vctrl_low_v"], pd_figures["vctrl_high_v"]


def band_for(table, target, window):
    """The band whose tuning curve reaches target nearest the middle of the window,
    and the control voltage there."""
    middle = 0.5 * (window[0] + window[1])
    best = None
    for band, (volts, freqs) in table.items():
        volts, freqs = np.asarray(volts), np.asarray(freqs)
        if not (freqs.min() <= target <= freqs.max()):
            continue
        order = np.argsort(freqs)
        vctrl = float(np.interp(target, freqs[order], volts[order]))
        if best is None or abs(vctrl - middle) < abs(best[1] - middle):
            best = (int(band), vctrl)
    if best is None:
        raise SimulationError(f"no band reaches {target / 1e9:.3f} GHz inside the window")
    return best


def kvco_at(table, band, vctrl):
    volts, freqs = (np.asarray(x) for x in table[band])
    slope = np.gradient(freqs, volts)
    return float(np.interp(vctrl, volts, slope))


def spur_dbc(ripple_v, kvco):
    """Narrow-band FM: a ripple of amplitude A at f_ref gives sidebands of Kvco A / (2 f_ref)."""
    if ripple_v <= 0 or kvco <= 0:
        raise SimulationError(f"spur needs a positive ripple and Kvco ({ripple_v}, {kvco})")
    return 20 * math.log10(kvco * ripple_v / (2 * F_REF))


def blocks(bench):
    results = {}

    def chain():
        results["pd"] = run_block(bench, "pd")
        results["vco"] = run_block(bench, "vco", window=window_of(results["pd"]))

    def rest():
        for block in BLOCKS:
            if block not in ("pd", "vco"):
                results[block] = run_block(bench, block)

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(chain), pool.submit(rest)]
        for job in jobs:
            job.result()

    figures = {}
    for block in BLOCKS:
        figures.update(results[block])
    table = results["vco"]["_table"]
    record = {"corner": bench.corner.name, "window": list(window_of(results["pd"])),
              "table": {str(band): [list(map(float, v)), list(map(float, f))] for band, (v, f) in table.items()}}
    (Path(bench.rundir) / "tuning.json").write_text(json.dumps(record))
    window = window_of(results["pd"])
    spurs = []
    for ratio in sorted(RATIOS):
        band, vctrl = band_for(table, ratio * F_REF, window)
        spurs.append(spur_dbc(results["pd"]["_ripple_v"], kvco_at(table, band, vctrl)))
    figures["spur_dbc"] = spurs
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Esparl signoff benches")
    parser.add_argument("bench", choices=["blocks", "loop"])
    parser.add_argument("--mode", choices=["split", "full"], default=None,
                        help="loop only: force the full transistor loop or the split run")
    args = parser.parse_args(argv)
    bench = Bench.from_env()
    print(f"note: corner {bench.corner.name}, schematic or extracted as the netlist gives")
    try:
        if args.bench == "blocks":
            figures = blocks(bench)
        else:
            from esparl import loopbench
            figures = loopbench.loop(bench, args.mode)
        print_figures(figures)
    except (SimulationError, ValueError, ImportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
