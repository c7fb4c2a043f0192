#!/usr/bin/env python3
"""The pd converter's share of the jitter estimate, by device, white and flicker, for the
drawn design and for trial variants of the pd, bias and loop_filter.

    python3 scripts/converter_noise.py ss build/signoff/esparl.sim.noise/spec/noise/ss \
        [--variant base --variant nmos_l8 ...] [--scale 1.1 --scale 1.2]

Each variant is a copy of the blocks' files with a few devices changed (VARIANTS below). For
each, the noise bench's lock point runs again on that netlist in the set-up of esparl.dev,
so the filter, DAC currents and converter curves come from the variant itself, and the
converter's .noise runs at the trimmed code. The ring and mirror spectra are taken from the
noise bench's noise.json and reshaped by each variant's loop. A --scale k is the ideal larger
DAC unit: the base design's converter noise times k (every converter device repeated k times),
Icp times k, R1 over k and C1 times k, with no circuit run.
"""

import argparse
import copy
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esparl import dev  # noqa: E402
from esparl import noise as arithmetic  # noqa: E402
from esparl.benches import noise as bench_module  # noqa: E402
from esparl.blocks import pd as pd_bench  # noqa: E402
from esparl.spice import Bench, SimulationError, junction  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"
# the kit's cap_mim_m3_1, for the area of C1
MIM_FF_PER_UM2 = 2.0
# the filter's MIM besides C1 (C2 0.887 pF, C3 0.132 pF) and the plan's bound on the total
OTHER_MIM_PF = 1.019
MIM_LIMIT_PF = 40.0
# devices whose bias point is printed
MIRROR = ("xpd.xpu1", "xpd.xpc1", "xpd.xpr1", "xpd.xnr1", "xpd.xnd1")


# variants

def resize(text, device, width=None, length=None, fingers=None):
    """A device line of a subcircuit with a new W, L or finger count, and its junctions."""
    pattern = re.compile(rf"^{re.escape(device)} .*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise SimulationError(f"{device} appears {len(found)} times, not once")
    line = found[0]
    values = dict(re.findall(r"\b(w|l|nf)=([0-9.]+)", line))
    width = float(values["w"]) if width is None else width
    length = float(values["l"]) if length is None else length
    fingers = int(values.get("nf", 1)) if fingers is None else fingers
    head = re.split(r" w=", line)[0]
    size = f"w={width:g} l={length:g}" + (f" nf={fingers}" if fingers > 1 else "")
    return text.replace(line, f"{head} {size} {junction(width, fingers)}")


def drop_lines(text, *devices):
    for device in devices:
        lines = [line for line in text.splitlines() if line.split()[:1] == [device]]
        if len(lines) != 1:
            raise SimulationError(f"{device} appears {len(lines)} times, not once")
        text = text.replace(lines[0] + "\n", "")
    return text


def scale_filter(text, factor):
    """R1 over factor and every C1 unit's area times factor."""
    r1 = re.search(r"^xr1 .* l=([0-9.]+)$", text, re.MULTILINE)
    if not r1:
        raise SimulationError("no xr1 line in the loop_filter")
    text = text.replace(r1.group(0), r1.group(0).replace(f"l={r1.group(1)}",
                                                          f"l={float(r1.group(1)) / factor:.4g}"))
    side = math.sqrt(factor)
    return re.sub(r"^(xc1_\d+ VC1 VSS sky130_fd_pr__cap_mim_m3_1) w=([0-9.]+) l=([0-9.]+)$",
                  lambda m: f"{m.group(1)} w={float(m.group(2)) * side:.4g} l={float(m.group(3)) * side:.4g}",
                  text, flags=re.MULTILINE)


def nmos_mains(length=None, width=None, fingers=None):
    def edit(files):
        for device in ("xnr1", "xnd1"):
            files["pd"] = resize(files["pd"], device, width, length, fingers)
    return edit


def pmos_mains(length=None, width=None, fingers=None):
    def edit(files):
        for device in ("xpr1", "xpu1", "xpc1"):
            files["pd"] = resize(files["pd"], device, width, length, fingers)
    return edit


def unit_of_nine(files):
    """A DAC unit of 20/9 uA from nine reference units, with R1 and C1 scaled by 10/9."""
    files["bias"] = drop_lines(files["bias"], "xm_ref9")
    files["bias"] = resize(files["bias"], "xc_ref", width=13.5)
    files["loop_filter"] = scale_filter(files["loop_filter"], 10 / 9)


def both(*edits):
    def edit(files):
        for one in edits:
            one(files)
    return edit


VARIANTS = {
    "base": ("the design as it stands", lambda files: None),
    "unit9": ("DAC unit 20/9 uA (nine reference units), R1 x 0.9, C1 x 10/9", unit_of_nine),
    "nmos_l6": ("NMOS mirror mains L 4 to 6", nmos_mains(length=6)),
    "nmos_l8": ("NMOS mirror mains L 4 to 8", nmos_mains(length=8)),
    "nmos_w12": ("NMOS mirror mains W 24 to 12", nmos_mains(width=12)),
    "nmos_w16_l6": ("NMOS mirror mains W 24 to 16, L 4 to 6 (same gate area)", nmos_mains(width=16, length=6)),
    "nmos_w12_l8": ("NMOS mirror mains W 24 to 12, L 4 to 8", nmos_mains(width=12, length=8)),
    "pmos_l8": ("PMOS mirror mains L 4 to 8", pmos_mains(length=8)),
    "both_l8": ("NMOS and PMOS mirror mains L 4 to 8", both(nmos_mains(length=8), pmos_mains(length=8))),
}


def variant_netlist(name, folder):
    """The dev netlist with the variant's copies of pd, bias and loop_filter."""
    files = {block: (ANALOG / f"{block}.spice").read_text() for block in ("pd", "bias", "loop_filter")}
    originals = dict(files)
    VARIANTS[name][1](files)
    folder.mkdir(parents=True, exist_ok=True)
    text = dev.netlist_text()
    for block, content in files.items():
        if content == originals[block]:
            continue
        copy_path = folder / f"{block}.spice"
        copy_path.write_text(content)
        original = f".include {ANALOG / f'{block}.spice'}"
        if original not in text:
            raise SimulationError(f"the dev netlist does not include {block}.spice")
        text = text.replace(original, f".include {copy_path}")
    return text


# arithmetic

def device_split(waves, offsets, shape, duty=bench_module.CONVERTER_DUTY):
    """Each device's white and flicker jitter (s) through the converter's shape, and the
    converter's whole jitter, from a .noise plot with every device's share."""
    grid = np.asarray(waves["frequency"], dtype=float)
    shares = {}
    for name, values in waves.items():
        parts = name.split(".")
        if parts[0] != "onoise" or len(parts) < 4 or name.endswith(bench_module.SUFFIXES):
            continue
        device = ".".join(parts[2:-1])
        total = np.asarray(values, dtype=float) ** 2
        flicker = np.asarray(waves.get(name + ".1overf", np.zeros_like(total)), dtype=float) ** 2
        if not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker))):
            raise SimulationError(f"the noise of {device} holds a NaN or an infinity")
        white = np.maximum(total - flicker, 0.0)
        shares[device] = tuple(
            jitter_of(offsets, bench_module.log_interp(offsets, grid, np.maximum(part, 1e-300)) * weight * shape)
            for part, weight in ((white, duty), (flicker, duty ** 2)))
    if not shares:
        raise SimulationError("the noise plot holds no device's share")
    return shares


def jitter_of(offsets, ssb):
    return arithmetic.rms_jitter(offsets, ssb, bench_module.BAND_LOW, bench_module.BAND_HIGH,
                                 bench_module.CARRIER)


def free_spectra(record):
    return {name: 10 ** (np.asarray(record["free_running_dbc"][name]) / 10)
            for name in ("oscillator", "oscillator_bias")}


def estimate(loop, vctrl, offsets, converter_density, free, kelvin):
    """Jitter (s) by source through one loop; gates are left out (under 0.2 ps)."""
    shapes = arithmetic.loop_shapes(loop, offsets, vctrl)
    to_r1, to_r3 = arithmetic.resistor_transfers(loop.filt, offsets)
    sources = {
        "ring": free["oscillator"] * np.abs(shapes["oscillator"]) ** 2,
        "mirror": free["oscillator_bias"] * np.abs(shapes["oscillator"]) ** 2,
        "converter": converter_density * np.abs(shapes["converter"]) ** 2 / 2,
        "r1": arithmetic.thermal_density(loop.filt.r1, kelvin) * np.abs(to_r1 * shapes["vctrl"]) ** 2 / 2,
        "r3": arithmetic.thermal_density(loop.filt.r3, kelvin) * np.abs(to_r3 * shapes["vctrl"]) ** 2 / 2,
    }
    jitter = {name: jitter_of(offsets, values) for name, values in sources.items()}
    jitter["total"] = jitter_of(offsets, sum(sources.values()))
    return jitter, np.abs(shapes["converter"]) ** 2 / 2


def scaled_loop(loop, factor):
    """The loop with Icp times factor, R1 over factor and C1 times factor."""
    moved = copy.copy(loop)
    moved.icp_up = loop.icp_up * factor
    moved.icp_dn = loop.icp_dn * factor
    moved.filt = copy.copy(loop.filt)
    moved.filt.r1 = loop.filt.r1 / factor
    moved.filt.c1 = loop.filt.c1 * factor
    return moved


def converter_density(waves, offsets):
    grid, total, devices = bench_module.device_densities(waves)
    return arithmetic.gated_density(bench_module.log_interp(offsets, grid, total),
                                    bench_module.log_interp(offsets, grid, sum(devices.values())),
                                    bench_module.CONVERTER_DUTY)


def mirror_points(bench, name, circuit):
    """gm/ID, VGS and VDS less VDSAT of the pd's mirror devices at the noise run's bias."""
    fields = ("gm", "id", "vgs", "vds", "vdsat")
    saves = [f"@m.{device}.msky130_fd_pr__{'pfet' if '.xp' in device else 'nfet'}_01v8[{field}]"
             for device in MIRROR for field in fields]
    text, raw = bench.deck(f"{name}_op", circuit, "op", saves)
    waves = bench.execute(f"{name}_op", text, [raw], 600)[0]
    # ngspice writes a device's current as i(@...) and its voltages as v(@...)
    plain = {re.sub(r"^[iv]\((.*)\)$", r"\1", key): values for key, values in waves.items()}
    points = {}
    for device in MIRROR:
        kind = "pfet" if ".xp" in device else "nfet"
        value = {field: float(plain[f"@m.{device}.msky130_fd_pr__{kind}_01v8[{field}]"][0])
                 for field in fields}
        if value["id"] == 0:
            raise SimulationError(f"{device} carries no current at the noise run's bias")
        points[device] = (value["gm"] / abs(value["id"]), abs(value["vgs"]),
                          abs(value["vds"]) - abs(value["vdsat"]), abs(value["id"]))
    return points


# runs

def drawn_c1_pf(text):
    """C1 as drawn: the MIM area of its units at the kit's nominal density."""
    units = re.findall(r"^xc1_\d+ VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=([0-9.]+) l=([0-9.]+)$", text,
                       re.MULTILINE)
    if not units:
        raise SimulationError("no C1 unit in the loop_filter")
    return sum(float(w) * float(l) for w, l in units) * MIM_FF_PER_UM2 * 1e-3


def held_band(band):
    """lock_setup with its band search held to one band: band 0 and band 1 lie about equally far
    from the mid count at ss, and a variant that moves the pd's window moves the tuning table's
    grid and can flip the choice, which would hide the converter's change."""
    found = bench_module.vco_block.find_bands

    def only(*args, **keywords):
        table, powers = found(*args, **keywords)
        if band not in table:
            raise SimulationError(f"band {band} did not run in the lock point's search")
        return {band: table[band]}, powers
    return only


def run_variant(name, corner, folder, record, free, band=None):
    netlist = variant_netlist(name, folder)
    filter_file = folder / "loop_filter.spice"
    drawn = drawn_c1_pf((filter_file if filter_file.is_file() else ANALOG / "loop_filter.spice").read_text())
    env = dev.run_folder(corner, folder, netlist)
    os.environ["HOME"] = env["HOME"]
    bench = Bench.from_env(env)
    search = bench_module.vco_block.find_bands
    if band is not None:
        bench_module.vco_block.find_bands = held_band(band)
    try:
        setup = bench_module.lock_setup(bench)
    finally:
        bench_module.vco_block.find_bands = search
    loop, vctrl, code = setup["loop"], setup["vctrl"], setup["code"]
    circuit = bench_module.converter_circuit(code, vctrl)
    waves = bench.run("converter_noise", circuit, f"noise v(noise) vin {bench_module.NOISE_SWEEP} 1",
                      ["onoise_spectrum"])
    offsets = np.asarray(record["offset_hz"], dtype=float)
    kelvin = bench.corner.temp + 273.15
    density = converter_density(waves, offsets)
    jitter, shape = estimate(loop, vctrl, offsets, density, free, kelvin)
    _, margin, bandwidth = loop.margins(vctrl)
    return {"setup": setup, "jitter": jitter, "margin": margin, "bandwidth": bandwidth,
            "split": device_split(waves, offsets, shape), "points": mirror_points(bench, "converter", circuit),
            "waves": waves, "density": density, "offsets": offsets, "kelvin": kelvin,
            "c1_pf": loop.filt.c1 * 1e12, "drawn_c1_pf": drawn, "r1_kohm": loop.filt.r1 * 1e-3,
            "icp_ua": 0.5 * (loop.icp_up + loop.icp_dn) * 1e6}


def report(name, result, mirror_target=None):
    setup, jitter = result["setup"], result["jitter"]
    print(f"{name}: {VARIANTS[name][0]}")
    print(f"  lock: band {setup['band']}, VCTRL {setup['vctrl']:.4f} V, ICP {setup['code']}, "
          f"Icp {result['icp_ua']:.2f} uA, R1 {result['r1_kohm']:.2f} kOhm, C1 {result['c1_pf']:.2f} pF "
          f"(drawn {result['drawn_c1_pf']:.2f} pF, {result['drawn_c1_pf'] * 1e3 / MIM_FF_PER_UM2:.0f} um2), -3 dB {result['bandwidth'] / 1e6:.2f} MHz, "
          f"margin {result['margin']:.1f} deg")
    print("  jitter (ps): " + ", ".join(f"{key} {value * 1e12:.2f}" for key, value in jitter.items()))
    if mirror_target is not None:
        rest = jitter["total"] ** 2 - jitter["mirror"] ** 2
        print(f"  with the mirror at {mirror_target:.2f} ps: {math.sqrt(rest * 1e24 + mirror_target ** 2):.2f} ps")
    split = result["split"]
    white = math.sqrt(sum(w ** 2 for w, _ in split.values()))
    flicker = math.sqrt(sum(f ** 2 for _, f in split.values()))
    print(f"  converter white {white * 1e12:.2f} ps, flicker {flicker * 1e12:.2f} ps")
    ranked = sorted(split.items(), key=lambda item: -(item[1][0] ** 2 + item[1][1] ** 2))
    whole = white ** 2 + flicker ** 2
    for device, (w, f) in ranked[:6]:
        print(f"    {device:44s} white {w * 1e12:.2f} ps, flicker {f * 1e12:.2f} ps, "
              f"{100 * (w ** 2 + f ** 2) / whole:.1f}%")
    for device, (gm_id, vgs, margin, amps) in result["points"].items():
        print(f"    {device:12s} ID {amps * 1e6:.2f} uA, gm/ID {gm_id:.1f} /V, |VGS| {vgs:.3f} V, "
              f"|VDS| - VDSAT {margin:.3f} V")


def report_scales(base, factors, free, mirror_target=None):
    loop, vctrl = base["setup"]["loop"], base["setup"]["vctrl"]
    for factor in factors:
        moved = scaled_loop(loop, factor)
        jitter, _ = estimate(moved, vctrl, base["offsets"], base["density"] * factor, free, base["kelvin"])
        _, margin, bandwidth = moved.margins(vctrl)
        c1 = base["drawn_c1_pf"] * factor
        line = (f"scale {factor:g}: Icp x {factor:g}, R1 {moved.filt.r1 * 1e-3:.2f} kOhm, C1 {moved.filt.c1 * 1e12:.2f} pF "
                f"(drawn {c1:.2f} pF, {c1 * 1e3 / MIM_FF_PER_UM2:.0f} um2, filter MIM {c1 + OTHER_MIM_PF:.1f} of "
                f"{MIM_LIMIT_PF:g} pF), -3 dB {bandwidth / 1e6:.2f} MHz, margin {margin:.1f} deg; jitter (ps): "
                + ", ".join(f"{key} {value * 1e12:.2f}" for key, value in jitter.items()))
        if mirror_target is not None:
            rest = jitter["total"] ** 2 - jitter["mirror"] ** 2
            line += f"; with the mirror at {mirror_target:.2f} ps: {math.sqrt(rest * 1e24 + mirror_target ** 2):.2f}"
        print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("rundir", help="the noise bench's run folder at that corner")
    parser.add_argument("--variant", action="append", choices=sorted(VARIANTS))
    parser.add_argument("--scale", action="append", type=float, default=[])
    parser.add_argument("--mirror-ps", type=float, help="also give the total with the mirror at this jitter")
    parser.add_argument("--band", type=int, help="hold the lock point to this band")
    parser.add_argument("--reference-units", type=int,
                        help="give the pd bench's IPD sink a unit of IREF over this count")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    try:
        record = bench_module.read_record(args.rundir, args.corner)
    except ValueError as error:
        parser.error(str(error))
    if args.band is not None and args.band != record.get("band"):
        parser.error(f"the ring and mirror spectra of {args.rundir} are of band {record.get('band')}")
    variants = args.variant or ["base"]
    if args.scale and "base" not in variants:
        variants = ["base"] + variants
    if args.reference_units:
        # the pd bench's own sink, which sets the window and so the tuning table's grid,
        # assumes a unit of IREF / 10
        units = args.reference_units
        pd_bench.icp_amps = lambda code, iref_ua: iref_ua * 1e-6 * (code + 1) / units
    corner = dev.corners()[args.corner]
    top = Path(args.dir or ROOT / "build" / "converter_noise" / args.corner).resolve()
    free = free_spectra(record)
    try:
        results = {}
        for name in variants:
            results[name] = run_variant(name, corner, top / name, record, free, args.band)
            report(name, results[name], args.mirror_ps)
        if args.scale:
            report_scales(results["base"], args.scale, free, args.mirror_ps)
    except (SimulationError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
