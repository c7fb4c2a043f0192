#!/usr/bin/env python3
"""The oscillator's reference chain before and after it is repeated, by DC runs of the schematic.

    python3 scripts/vco_chain_dc.py --old REV compare ss ff
    python3 scripts/vco_chain_dc.py --old REV current 3 4

`compare` sweeps VCTRL over each corner's VSET span (the loop_filter's low to high level) on
the schematic at REV and on the work tree's, and prints the ring's starving currents and their
slopes against VCTRL with the largest differences between the two. Replicas of the stage 1
starving devices, their drains held 0.4 V from their rails, read the currents. `current` repeats
REV's chain k times and reads the extra VDDA current at each corner's 1.0 GHz lock point.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esparl import dev  # noqa: E402
from esparl.blocks import loop_filter  # noqa: E402
from esparl.spice import Bench, Corner, SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = "analog/vco.spice"
CHAIN = ("xvi", "xrd", "xsw_d", "xvs1", "xvs2", "xrs", "xro", "xsw_o",
         "xpb", "xpb_off", "xpc", "xnb", "xnb_off")
REPLICAS = {"n": "xns1", "p": "xps1"}
HOLD_V = 0.4
STEP_V = 0.005
LIMIT_PCT = 1.0
# each corner's 1.0 GHz lock point: band and VCTRL
LOCK = {"tt": (3, 0.947), "ss": (0, 0.747), "ff": (6, 0.917)}


def schematic_text(rev=None):
    if rev is None:
        return (ROOT / SCHEMATIC).read_text()
    return subprocess.run(["git", "-C", str(ROOT), "show", f"{rev}:{SCHEMATIC}"], check=True,
                          capture_output=True, text=True).stdout


def chain_count(text):
    """How many times the chain is repeated in a schematic; every device must agree."""
    counts = {}
    for name in CHAIN:
        pattern = re.compile(rf"{name}(_\d+)?")
        counts[name] = sum(1 for line in text.splitlines()
                           if line.split() and pattern.fullmatch(line.split()[0]))
    if len(set(counts.values())) != 1 or not counts[CHAIN[0]]:
        raise SimulationError(f"the chain's devices are repeated unevenly: {counts}")
    return counts[CHAIN[0]]


def repeated(text, k):
    """The schematic with every instance of its single chain written k times, name_0 to name_k-1."""
    if chain_count(text) != 1:
        raise SimulationError("the chain is already repeated")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in CHAIN:
            lines += [" ".join([f"{words[0]}_{index}"] + words[1:]) for index in range(k)]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def probed(text, name):
    """The vco subcircuit renamed, with ports PN and PP on the drains of starving replicas."""
    lines, replicas, inside = [], {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "vco"]:
            inside = True
            line = f".subckt {name} " + " ".join(words[2:]) + " PN PP"
        elif words[:2] == [".ends", "vco"]:
            missing = set(REPLICAS.values()) - set(replicas)
            if missing:
                raise SimulationError(f"no {', '.join(sorted(missing))} in the schematic")
            lines += [replicas["xns1"], replicas["xps1"]]
            line = f".ends {name}"
            inside = False
        elif inside and words and words[0] in REPLICAS.values():
            port = "PN" if words[0] == "xns1" else "PP"
            replicas[words[0]] = " ".join([f"{words[0]}_replica", port] + words[2:])
        lines.append(line)
    if not replicas:
        raise SimulationError("no vco subcircuit in the schematic")
    return "\n".join(lines) + "\n"


def instance(tag, subckt, band):
    bits = [f"vdd_{tag}" if band >> bit & 1 else "0" for bit in range(4)]
    return [f"vdd_{tag} vdd_{tag} 0 {{vdd}}",
            f"vhn_{tag} pn_{tag} 0 {HOLD_V}",
            f"vhp_{tag} pp_{tag} 0 {{vdd-{HOLD_V}}}",
            f"x{tag} vctrl vdd_{tag} {' '.join(bits)} out_{tag} vdd_{tag} 0 pn_{tag} pp_{tag} {subckt}",
            f"cout_{tag} out_{tag} 0 4f"]


def saves(tag):
    return [f"i(vdd_{tag})", f"i(vhn_{tag})", f"i(vhp_{tag})"]


def bench_for(corner_name, rundir, texts):
    corner = dev.corners()[corner_name]
    netlist = "".join(texts) + f".include {ROOT / 'analog' / 'loop_filter.spice'}\n"
    env = dev.run_folder(corner, Path(rundir), netlist)
    return Bench(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                 Corner(corner_name, corner["process"], float(corner["vdd"]), float(corner["temp"]),
                        float(corner["params"]["iref_ua"])))


def largest_difference_pct(volts, old, new, low, high):
    """Largest relative difference of new against old over low to high, in percent, and where."""
    volts, old, new = (np.asarray(x, dtype=float) for x in (volts, old, new))
    if volts.ndim != 1 or volts.size < 3 or old.shape != volts.shape or new.shape != volts.shape:
        raise SimulationError("a sweep needs three or more matching points")
    if np.any(np.diff(volts) <= 0):
        raise SimulationError("the swept voltage must rise")
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    if inside.sum() < 2:
        raise SimulationError(f"{low:.3f} to {high:.3f} V is not inside the sweep")
    if not (np.all(np.isfinite(old[inside])) and np.all(np.isfinite(new[inside]))):
        raise SimulationError("a swept value is not finite")
    if np.any(np.abs(old[inside]) == 0):
        raise SimulationError("the old value is zero inside the span")
    error = 100 * (new[inside] - old[inside]) / np.abs(old[inside])
    worst = int(np.argmax(np.abs(error)))
    return float(error[worst]), float(volts[inside][worst])


def compare(old_text, new_text, corner, rundir):
    bench = bench_for(corner, rundir, [probed(old_text, "vco_old"), probed(new_text, "vco_new")])
    levels, _ = loop_filter.forced_levels(bench)
    low, high = levels["low"], levels["high"]
    band = LOCK[corner][0]
    circuit = "\n".join(["vvctrl vctrl 0 0.9"] + instance("old", "vco_old", band)
                        + instance("new", "vco_new", band))
    start, stop = round(low - 0.05, 3), round(high + 0.05, 3)
    waves = bench.run(f"chain_dc_{corner}", circuit, f"dc vvctrl {start} {stop} {STEP_V}",
                      ["v(vctrl)"] + saves("old") + saves("new"))
    volts = waves["v(vctrl)"]
    results = {"low": low, "high": high, "k_old": chain_count(old_text), "k_new": chain_count(new_text)}
    for kind, source in (("n", "vhn"), ("p", "vhp")):
        # ngspice books a source's current from its + node through it, so the NMOS replica's
        # drain current enters vhn at its + node and reads positive; the PMOS one negative
        old = np.abs(waves[f"i({source}_old)"])
        new = np.abs(waves[f"i({source}_new)"])
        results[f"i{kind}"] = largest_difference_pct(volts, old, new, low, high)
        results[f"slope_{kind}"] = largest_difference_pct(
            volts, np.gradient(old, volts), np.gradient(new, volts), low, high)
        results[f"i{kind}_span_ua"] = tuple(float(np.interp(v, volts, new)) * 1e6 for v in (low, high))
    supply = np.abs(waves["i(vdd_new)"]) - np.abs(waves["i(vdd_old)"])
    results["extra_ua"] = tuple(float(np.interp(v, volts, supply)) * 1e6 for v in (low, high))
    print(f"note: {corner}: {bench.cpu_seconds}")
    return results


def extra_current(old_text, ks, corner, rundir):
    """Extra VDDA current of the chain repeated k times against REV's, at the lock point."""
    band, vctrl = LOCK[corner]
    texts = [probed(old_text, "vco_k1")] + [probed(repeated(old_text, k), f"vco_k{k}") for k in ks]
    bench = bench_for(corner, rundir, texts)
    circuit = [f"vvctrl vctrl 0 {vctrl}"]
    for k in [1] + list(ks):
        circuit += instance(f"k{k}", f"vco_k{k}", band)
    names = [f"i(vdd_k{k})" for k in [1] + list(ks)]
    waves = bench.run(f"chain_current_{corner}", "\n".join(circuit), "op", names)
    base = abs(float(waves["i(vdd_k1)"][0]))
    print(f"note: {corner}: {bench.cpu_seconds}")
    return base, {k: abs(float(waves[f"i(vdd_k{k})"][0])) - base for k in ks}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--old", required=True, help="git revision of the single chain")
    parser.add_argument("--dir", default=str(ROOT / "build" / "chain_dc"))
    sub = parser.add_subparsers(dest="mode", required=True)
    compare_parser = sub.add_parser("compare")
    compare_parser.add_argument("corners", nargs="+", choices=sorted(LOCK))
    current_parser = sub.add_parser("current")
    current_parser.add_argument("ks", nargs="+", type=int)
    args = parser.parse_args(argv)
    old_text = schematic_text(args.old)
    failed = False
    try:
        if args.mode == "current":
            for corner in ("tt", "ss", "ff"):
                base, extra = extra_current(old_text, args.ks, corner, Path(args.dir) / f"current_{corner}")
                vdd = float(dev.corners()[corner]["vdd"])
                print(f"{corner}: VDDA {base * 1e6:.1f} uA with one chain (DC, ring at rest); "
                      + ", ".join(f"k = {k}: +{value * 1e6:.1f} uA, +{value * vdd * 1e3:.3f} mW"
                                  for k, value in extra.items()))
            return 0
        new_text = schematic_text()
        for corner in args.corners:
            result = compare(old_text, new_text, corner, Path(args.dir) / f"compare_{corner}")
            print(f"{corner}: chain k = {result['k_old']} against k = {result['k_new']}, "
                  f"VSET span {result['low']:.4f} to {result['high']:.4f} V")
            for key, what in (("in", "NMOS starving current"), ("slope_n", "its slope"),
                              ("ip", "PMOS starving current"), ("slope_p", "its slope")):
                error, where = result[key]
                verdict = "within" if abs(error) <= LIMIT_PCT else "OUTSIDE"
                failed |= abs(error) > LIMIT_PCT
                print(f"  {what}: largest difference {error:+.1e}% at {where:.3f} V, "
                      f"{verdict} {LIMIT_PCT}%")
            for kind in "np":
                low_ua, high_ua = result[f"i{kind}_span_ua"]
                print(f"  {kind.upper()}MOS starving current {low_ua:.1f} to {high_ua:.1f} uA over the span")
            print(f"  extra VDDA current {result['extra_ua'][0]:.1f} to {result['extra_ua'][1]:.1f} uA "
                  "over the span")
    except (SimulationError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("chain DC check: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
