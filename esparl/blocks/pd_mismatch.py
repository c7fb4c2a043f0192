"""Detector lock-point spread over fixed mismatch seeds, on the pd bench with its bias DAC."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from esparl import measure
from esparl.blocks import pd, standalone
from esparl.spice import Bench

COUNT = 8
FIRST_SEED = 1
WORKERS = 4
# REF rise against I's fall, each held for two cycles with the second one read. The pair
# brackets the lock point, which sits one ref_buffer delay ahead of I's fall: 0.4 to 0.8 ns
# on its schematic, 0.8 to 1.5 ns on its extraction.
PHASES_NS = (-2.0, 0.0)
MISMATCH_ON = "\n.param MC_MM_SWITCH=1\n"


def schedule():
    steps = [(p * 1e-9, 0.5) for p in PHASES_NS]
    return [(0.0, 0.5)] + [step for step in steps for _ in range(pd.REPEAT)]


def seed_preamble(seed):
    return f".option seed={seed}"


def lock_point(bench, seed, iref_ua):
    """Charge-based lock point (REF rise after I's fall, s) of one run, and the run's CPU
    seconds; seed None is the run without mismatch."""
    name = "pd_mismatch" if seed is None else f"pd_mismatch_seed{seed}"
    folder = Bench(bench.header, bench.netlist, bench.rundir / name, bench.corner)
    extra, preamble = ("", "") if seed is None else (MISMATCH_ON, seed_preamble(seed))
    _, cycles = pd.charge_sweep(folder, schedule(), iref_ua, name=name, extra=extra,
                                preamble=preamble)
    used = cycles[pd.REPEAT::pd.REPEAT]
    point = pd.zero_crossing([c["phase"] for c in used], [c["charge"] for c in used])
    return point, folder.cpu_seconds[name]


def spread(offsets):
    """Sample standard deviation of the offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 3:
        raise measure.MeasureError("a spread needs at least three seeds")
    if not np.all(np.isfinite(offsets)):
        raise measure.MeasureError("a seed gave no finite lock point")
    return float(np.std(offsets, ddof=1))


def run(bench, count=COUNT, first_seed=FIRST_SEED, workers=WORKERS, **given):
    if count < 3:
        raise ValueError("the mismatch loop needs at least three seeds")
    iref_ua = bench.corner.iref_ua
    seeds = [None] + list(range(first_seed, first_seed + count))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        points, seconds = zip(*pool.map(lambda seed: lock_point(bench, seed, iref_ua), seeds))
    # offsets from the same deck without mismatch, since the loop run already holds the
    # systematic lock point
    nominal, drawn = points[0], np.array(points[1:])
    offsets = drawn - nominal
    return {
        "pd_offset_sigma_ps": spread(offsets) * 1e12,
        "_offset_mean_s": float(np.mean(offsets)),
        "pd_mismatch_count": count,
        "_offsets_s": [float(x) for x in offsets],
        "_seeds": seeds[1:],
        "_cpu_s": float(sum(seconds)),
    }


if __name__ == "__main__":
    standalone(run)
