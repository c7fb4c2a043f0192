"""Sign-off benches: each module's run(bench) returns the figures of one bench at one corner."""

import importlib
import math
import sys
import time
from pathlib import Path

import numpy as np

from esparl.spice import Bench, SimulationError

F_REF = 50e6
RATIOS = {12: 0, 16: 1, 20: 2}


def block_bench(bench, block):
    return Bench(bench.header, bench.netlist, Path(bench.rundir) / block, bench.corner, bench.seed)


def run_block(bench, block, **given):
    """One block's own testbench in a subfolder of the bench's run folder."""
    module = importlib.import_module(f"esparl.blocks.{block}")
    own = block_bench(bench, block)
    started = time.time()
    figures = module.run(own, **given)
    if not isinstance(figures, dict) or not figures:
        raise SimulationError(f"the {block} bench returned no figures")
    figures["_seconds"] = time.time() - started
    figures["_cpu_seconds"] = dict(own.cpu_seconds)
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
