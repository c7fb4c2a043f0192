#!/usr/bin/env python3
"""Build the gm/ID and inverter delay tables in doc/sizing/ from ngspice sweeps."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from esparl import dev, measure  # noqa: E402
from esparl.spice import Bench, Corner, SimulationError, junction, read_raw  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LENGTHS = (0.15, 0.3, 0.5, 1.0, 2.0)
SWEEP_WIDTH = 5.0
VGS_STEP = 0.01
VDS_STEP = 0.02
INVERTER_WIDTHS = (0.42, 1.0, 2.0)
FANOUTS = (1, 2, 4, 8)
LOADS_FF = (5, 10, 20, 50)
PERIOD = 6e-9


# measurements

def gm_id(vgs, current):
    """gm/ID in 1/V from a drain current sampled against VGS (central differences)."""
    vgs, current = _pair(vgs, current)
    if np.any(np.diff(vgs) <= 0):
        raise measure.MeasureError("VGS must rise monotonically")
    if np.any(current <= 0):
        raise measure.MeasureError("the drain current must be positive everywhere")
    return np.gradient(current, vgs, edge_order=2) / current


def gds_id(vds, currents):
    """gds/ID in 1/V at the middle of three VDS sweeps, from a central difference."""
    vds = np.asarray(vds, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if vds.shape != (3,) or currents.ndim != 2 or currents.shape[0] != 3:
        raise measure.MeasureError("expected three VDS values, each with one current sweep")
    if not (vds[0] < vds[1] < vds[2]):
        raise measure.MeasureError("VDS values must rise")
    if np.any(currents[1] <= 0) or not np.all(np.isfinite(currents)):
        raise measure.MeasureError("the middle sweep needs a finite positive current")
    return (currents[2] - currents[0]) / (vds[2] - vds[0]) / currents[1]


def transition(time, value, low, high, edge):
    """10 to 90% transition time of the first edge of the given sense."""
    span = high - low
    start_level, stop_level = (low + 0.1 * span, low + 0.9 * span) if edge == "rise" else \
        (low + 0.9 * span, low + 0.1 * span)
    starts = measure.crossings(time, value, start_level, edge)
    if starts.size == 0:
        raise measure.MeasureError(f"no {edge} edge")
    stops = measure.crossings(time, value, stop_level, edge, after=starts[0])
    if stops.size == 0:
        raise measure.MeasureError(f"the {edge} edge never completes")
    return stops[0] - starts[0]


def propagation(time, source, target, level, source_edge):
    """Delay from the first source edge of the given sense to the next opposite target edge."""
    target_edge = "fall" if source_edge == "rise" else "rise"
    starts = measure.crossings(time, source, level, source_edge)
    stops = measure.crossings(time, target, level, target_edge)
    if starts.size == 0 or stops.size == 0:
        raise measure.MeasureError("the input or the output does not switch")
    return float(measure.edge_delays(starts[:1], stops)[0])


def _pair(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise measure.MeasureError("need matching 1-D sweeps of at least three points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise measure.MeasureError("the sweep holds a NaN or an infinity")
    return x, y


# benches

def bench_for(name, workdir):
    corner = dev.corners()[name]
    rundir = workdir / name
    rundir.mkdir(parents=True, exist_ok=True)
    header = rundir / "header.spice"
    netlist = rundir / "cells.spice"
    header.write_text(dev.header_text(corner))
    # kit primitives only, so a block file that is being edited cannot break the tables
    netlist.write_text("* no leaf blocks for the sizing sweeps\n")
    params = corner.get("params", {})
    return Bench(header, netlist, rundir,
                 Corner(name, corner["process"], float(corner["vdd"]), float(corner["temp"]),
                        float(params.get("iref_ua", 20))))


def device_path(kind, length):
    tag = f"{kind[0]}{int(round(length * 100))}"
    return tag, f"m.x{tag}.msky130_fd_pr__{kind}_01v8"


def sweep_gm_id(bench):
    vdd = bench.vdd
    lines = [
        "vdd vdd 0 {vdd}",
        "vgs gn 0 0",
        "vdn dn 0 {vdd/2}",
        "* PMOS gate follows VDD minus the swept VGS",
        "egp gp vdd gn 0 -1",
    ]
    probes = []
    for kind in ("nfet", "pfet"):
        for length in LENGTHS:
            tag, path = device_path(kind, length)
            if kind == "nfet":
                lines.append(f"v{tag} dn d{tag} 0")
                lines.append(f"x{tag} d{tag} gn 0 0 sky130_fd_pr__nfet_01v8 w={SWEEP_WIDTH} l={length} "
                             f"{junction(SWEEP_WIDTH)}")
            else:
                lines.append(f"v{tag} d{tag} dn 0")
                lines.append(f"x{tag} d{tag} gp vdd vdd sky130_fd_pr__pfet_01v8 w={SWEEP_WIDTH} l={length} "
                             f"{junction(SWEEP_WIDTH)}")
            probes.append((kind, length, tag, path))
    currents = [f"i(v{tag})" for _, _, tag, _ in probes]
    internals = [f"@{path}[{item}]" for _, _, _, path in probes for item in ("vth", "cgg", "cgso", "cgdo")]
    lines.append(".save v(gn) " + " ".join(currents + internals))
    extra = bench.rundir / "sizing_gmid_device.raw"
    # The runner checks only v() and i() vectors, so the device quantities go to a second rawfile.
    analysis = (f"dc vgs 0 {vdd + VGS_STEP / 2:.4f} {VGS_STEP} "
                f"vdn {vdd / 2 - VDS_STEP:.4f} {vdd / 2 + VDS_STEP * 1.5:.4f} {VDS_STEP}\n"
                f"write {extra} " + " ".join(internals))
    waves = bench.run("sizing_gmid", "\n".join(lines), analysis, ["v(gn)"] + currents,
                      options="gmin=1e-15")
    device = read_raw(extra)
    vgs_all = waves["v(gn)"]
    points = vgs_all.size // 3
    if points * 3 != vgs_all.size or points < 10:
        raise SimulationError(f"sizing_gmid: {vgs_all.size} points do not make three VDS sweeps")
    vgs = vgs_all[:points]
    vds = np.array([vdd / 2 - VDS_STEP, vdd / 2, vdd / 2 + VDS_STEP])
    rows = []
    for kind, length, tag, path in probes:
        current = np.abs(waves[f"i(v{tag})"]).reshape(3, points)
        if kind == "pfet":
            # a higher drain node lowers the PMOS VDS
            current = current[::-1]
        mid = current[1]
        ratio = gm_id(vgs, mid)
        output = gds_id(vds, current)
        vth = np.abs(device[f"@{path}[vth]"].reshape(3, points)[1])
        cgg = sum(np.abs(device[f"@{path}[{item}]"].reshape(3, points)[1]) for item in ("cgg", "cgso", "cgdo"))
        ft = ratio * mid / (2 * np.pi * cgg) / 1e9
        for index in range(points):
            rows.append([bench.corner.name, kind, length, round(vgs[index], 4),
                         f"{mid[index] / SWEEP_WIDTH * 1e6:.5g}", f"{ratio[index]:.4g}",
                         f"{output[index]:.4g}", f"{ratio[index] / output[index]:.4g}",
                         f"{ft[index]:.4g}", f"{vth[index]:.4f}"])
    return rows


def inverter(name, node_in, node_out, wn):
    wp = 2 * wn
    return [f"x{name}n {node_out} {node_in} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {junction(wn)}",
            f"x{name}p {node_out} {node_in} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 {junction(wp)}"]


def sweep_inverters(bench):
    vdd = bench.vdd
    half = PERIOD / 2
    lines = ["vdd vdd 0 {vdd}",
             f"vin src 0 pulse(0 {{vdd}} 0.2n 50p 50p {half - 50e-12:.4g} {PERIOD:.4g})",
             "rsrc src drive 100"]
    lines += inverter("buf", "drive", "drv", 0.42)
    cases = []
    for wn in INVERTER_WIDTHS:
        loads = [("fanout", fanout) for fanout in FANOUTS] + [("cap", cap) for cap in LOADS_FF]
        for kind, value in loads:
            tag = f"w{int(round(wn * 100))}_{kind[0]}{value}"
            # each device under test sees the edge of an inverter of its own size
            lines += inverter(f"pre_{tag}", "drv", f"a_{tag}", wn)
            lines += inverter(f"dut_{tag}", f"a_{tag}", f"y_{tag}", wn)
            if kind == "fanout":
                for copy in range(value):
                    lines += inverter(f"ld{copy}_{tag}", f"y_{tag}", f"z{copy}_{tag}", wn)
            else:
                lines.append(f"cl_{tag} y_{tag} 0 {value}f")
            cases.append((wn, kind, value, tag))
    save = [f"v(a_{tag})" for *_, tag in cases] + [f"v(y_{tag})" for *_, tag in cases]
    waves = bench.run("sizing_inverter", "\n".join(lines), f"tran 1p {PERIOD * 2:.4g} 0 1p", save)
    time = waves["time"]
    rows = []
    # second cycle, after the chain has settled from the operating point
    window = time >= PERIOD
    for wn, kind, value, tag in cases:
        t = time[window]
        a = waves[f"v(a_{tag})"][window]
        y = waves[f"v(y_{tag})"][window]
        tplh = propagation(t, a, y, vdd / 2, "fall")
        tphl = propagation(t, a, y, vdd / 2, "rise")
        rise = transition(t, y, 0.0, vdd, "rise")
        fall = transition(t, y, 0.0, vdd, "fall")
        rows.append([bench.corner.name, wn, 2 * wn, value if kind == "fanout" else "",
                     value if kind == "cap" else "", f"{tplh * 1e12:.4g}", f"{tphl * 1e12:.4g}",
                     f"{rise * 1e12:.4g}", f"{fall * 1e12:.4g}"])
    return rows


def write_table(path, note, columns, rows):
    with path.open("w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "sizing")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    args = parser.parse_args()

    gm_rows, inverter_rows = [], []
    for name in args.corners:
        bench = bench_for(name, args.work.resolve())
        gm_rows += sweep_gm_id(bench)
        inverter_rows += sweep_inverters(bench)
        print(f"{name}: done in {sum(bench.cpu_seconds.values()):.1f} s", file=sys.stderr)

    conditions = ", ".join(f"{name} ({dev.corners()[name]['temp']} C, {dev.corners()[name]['vdd']} V)"
                           for name in args.corners)
    args.out.mkdir(parents=True, exist_ok=True)
    gm_columns = ["corner", "device", "l_um", "vgs_v", "id_per_w_ua_um", "gm_id", "gds_id", "gm_gds",
                  "ft_ghz", "vth_v"]
    for kind in ("nfet", "pfet"):
        write_table(args.out / f"gm_id_{kind}_01v8.csv",
                    f"Generated by scripts/sizing_tables.py from ngspice DC sweeps at {conditions}",
                    gm_columns, [row for row in gm_rows if row[1] == kind])
    write_table(args.out / "inverter_delay.csv",
                f"Generated by scripts/sizing_tables.py from ngspice transients at {conditions}",
                ["corner", "wn_um", "wp_um", "fanout", "load_ff", "tplh_ps", "tphl_ps",
                 "rise_ps", "fall_ps"], inverter_rows)


if __name__ == "__main__":
    main()
