"""PHOK's arrival after REFCLK rises, on the ref_buffer and fd schematics, which bounds the
SDC's input delay on PHOK. Run it at one corner as esparl.dev sets up:

    eval "$(python3 -m esparl.dev ss --dir build/dev/phok)"
    python3 flow/phok_arrival.py
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from esparl import measure  # noqa: E402
from esparl.blocks import standalone  # noqa: E402
from esparl.stimulus import DRIVER, clock, supplies  # noqa: E402

PERIOD = 20e-9
REF_DELAY = 10e-9
SETTLE = 40e-9
PHOK_LOAD = "5f"


def circuit(duty):
    # Q at half the reference rate, so that PHOK changes on every REF rise
    return (DRIVER + supplies("VDDD")
            + clock("ref", "ref", PERIOD, REF_DELAY, high=duty * PERIOD)
            + clock("q", "q", 2 * PERIOD, REF_DELAY - 5e-9, high=PERIOD)
            + "xdut ref q refi refl refclk VDDD 0 ref_buffer\n"
            "* next stages as in the ref_buffer bench, and the logic's pin on PHOK\n"
            "vnext vnext 0 {vdd}\nvfilter filter 0 {vdd/2}\n"
            "xfd refi q q 0 ifd phok filter vnext vnext 0 fd\n"
            "xpd q q refl 0 ipd filter vnext vnext 0 pd\n"
            "vipd ipd vnext 0\nvifd ifd vnext 0\n"
            "cw_refi refi 0 4f\ncw_refl refl 0 3f\ncl_refclk refclk 0 50f\n"
            f"cl_phok phok 0 {PHOK_LOAD}\n")


def arrivals(refclk_rises, phok_edges, period=PERIOD):
    """For each REFCLK rise, the delay to the next PHOK edge of either sign. Every delay must
    fall inside the cycle, else PHOK missed an edge or REFCLK was not found."""
    rises = np.asarray(refclk_rises, dtype=float)
    delays = measure.edge_delays(rises, np.sort(np.asarray(phok_edges, dtype=float)))
    if delays.size != rises.size:
        raise measure.MeasureError(f"no PHOK edge after {rises.size - delays.size} REFCLK rises")
    if np.any(delays >= period / 2):
        raise measure.MeasureError(f"a PHOK edge came {delays.max() * 1e9:.2f} ns after REFCLK")
    return float(delays.min()), float(delays.max())


def run(bench):
    vdd = bench.vdd
    earliest, latest = [], []
    for duty in (0.3, 0.5, 0.7):
        tag = f"phok_arrival_duty{int(duty * 100)}"
        waves = bench.run(tag, circuit(duty), "tran 20p 200n 0 20p",
                          ["v(refclk)", "v(phok)"])
        time = waves["time"]
        refclk = measure.crossings(time, waves["v(refclk)"], vdd / 2, "rise", SETTLE)
        phok = measure.crossings(time, waves["v(phok)"], vdd / 2, "both", SETTLE)
        first, last = arrivals(refclk[:-1], phok)
        earliest.append(first * 1e9)
        latest.append(last * 1e9)
    return {"phok_after_refclk_min_ns": min(earliest), "phok_after_refclk_max_ns": max(latest)}


if __name__ == "__main__":
    standalone(run)
