"""Jitter estimate at 1.0 GHz (N = 20): the drawn ring's impulse sensitivity and device noise,
the bias, converter, filter resistors and edge jitter, each shaped by the fitted loop model."""

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from esparl import fit, measure
from esparl import noise as arithmetic
from esparl.benches import F_REF, block_bench, run_block
from esparl.blocks import bias as bias_block
from esparl.blocks import vco as vco_block
from esparl.spice import ROOT, SimulationError, cpu_note, process_cpu_seconds
from esparl.stimulus import bits, inverter, subcircuit_text

RATIO = 20
CARRIER = RATIO * F_REF
BAND_LOW, BAND_HIGH = 10e3, 25e6
OFFSETS = np.logspace(np.log10(BAND_LOW), np.log10(BAND_HIGH), 161)
WORKERS = 3
SPOT_OFFSETS = (100e3, 1e6, 10e6)

# charge kicks into each ring node, one run a node
NODES = ("r1", "r2", "r3")
KICKS = 20
KICK_CHARGE = 1e-15
KICK_RISE = 2e-12
KICK_FLAT = 6e-12
KICK_START = 20e-9
KICK_CYCLES = 4
# edges read from two cycles after a kick to a quarter cycle before the next
SETTLE_CYCLES = 2.0
GUARD_CYCLES = 0.25
STEPS_PER_CYCLE = 200
ISF_OPTIONS = "reltol=1e-5"

# bias points of the cycle for the stages' .noise
PHASES = 24
NOISE_SWEEP = "dec 10 1e3 1e10"
RING_PORTS = ("R1", "R2", "R3", "PB", "NB")
SUFFIXES = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb",
            ".rd", ".rg", ".rs")

# mirror gates: a small DC current into each moves the ring's rate, read over whole cycles
# of a window that the unkicked run shares step for step
GATE_WINDOW = (20e-9, 40e-9)
GATES = ("nb", "pb")
# The step scales with its gate's diode (um of W·m), because a fixed 1 uA moved a four-times
# repeated chain's gates by under 1 mV and read gains 15% off the band table.
GATE_CURRENT = 1e-6
DIODE_WIDTHS = {"nb": 4.0, "pb": 8.0}
# VCTRL's gain through the gates lay 1.4 to 3.7% from the band table's Kvco in the search's
# bands and 6.4% in band 1 at ss, where the table's slope between its knots is off by as much;
# unscaled steps on a four-times chain read 15%
GAIN_BOUND = 0.08
SCHEMATIC = ROOT / "analog" / "vco.spice"

# both detector pulses last a quarter of the reference period at lock
CONVERTER_DUTY = 0.25

# Gate stages that time each stop edge of the detector, counted along the netlists: div2 3,
# div345 6, qdiv2 6 and the pd's UP gates 2 behind I's fall; ref_buffer 10 (four inverters,
# the delay line and the flip-flop's clock to Q) and the pd's DN gates 2 behind REF's rise.
FEEDBACK_GATES = 17
REFERENCE_GATES = 12
# out_buffer's four inverters and the ring's squaring inverter time every CLKOUT edge, outside
# the loop
OUTPUT_GATES = 5


# netlist

def read_record(rundir, corner):
    """The noise.json that a run of this bench left in rundir, which must be of that corner."""
    path = Path(rundir) / "noise.json"
    if not path.is_file():
        raise ValueError(f"{path} does not exist: run the noise bench first")
    record = json.loads(path.read_text())
    if record.get("corner") != corner:
        raise ValueError(f"{path} is from {record.get('corner')}, not {corner}")
    return record


def subcircuit(netlist, name):
    """The text of one .subckt in the netlist or a file that it includes."""
    text = subcircuit_text(netlist, name)
    if text is None:
        raise SimulationError(f"no subcircuit {name} in {netlist}")
    # the finder's match can open on the blank lines before .subckt in a schematic
    return text.strip()


def probed_vco(netlist):
    """The oscillator as vco_probe, with the ring nodes and the mirror gates as ports."""
    lines = subcircuit(netlist, "vco").splitlines()
    header = lines[0].split()
    if len(header) != 11:
        raise SimulationError(f"the vco subcircuit has {len(header) - 2} ports, not 9")
    nodes = {word.lower() for line in lines[1:] for word in line.split()[1:5]}
    absent = [port for port in RING_PORTS if port.lower() not in nodes]
    if absent:
        raise SimulationError(f"the vco netlist has no node {', '.join(absent)}")
    lines[0] = " ".join([".subckt", "vco_probe"] + header[2:] + list(RING_PORTS))
    lines[-1] = ".ends vco_probe"
    return "\n".join(lines) + "\n"


def vco_devices(netlist):
    """Each MOS and resistor instance of the vco subcircuit: name, nets, model and parameters
    (numbers where they are), names and nets in lower case."""
    devices = []
    for line in subcircuit(netlist, "vco").splitlines()[1:]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower() if positional else ""
        nets = [word.lower() for word in positional[:-1]]
        if "fet" in model and len(nets) == 4:
            kind = "mos"
        elif "__res_" in model and len(nets) == 3:
            kind = "res"
        else:
            continue
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                try:
                    params[key.lower()] = float(value)
                except ValueError:
                    params[key.lower()] = value
        devices.append({"name": words[0].lower(), "kind": kind, "nets": nets, "model": model,
                        "params": params})
    return devices


def diode_width(devices, gate):
    """Total W·m (um) of the diode-connected devices on a mirror gate."""
    width = 0.0
    for device in devices:
        drain, node, source, _ = device["nets"] if device["kind"] == "mos" else ("", "", "", "")
        if node == gate and gate in (drain, source):
            size = [device["params"].get("w"), device["params"].get("m", 1.0)]
            if not all(isinstance(value, float) and value > 0 for value in size):
                raise SimulationError(f"the {gate.upper()} diode {device['name']} has no numeric width")
            width += size[0] * size[1]
    if not width > 0:
        raise SimulationError(f"the vco netlist has no diode on {gate.upper()}")
    return width


def gate_currents(netlist):
    """The DC step into NB and out of PB, GATE_CURRENT for the diode widths of DIODE_WIDTHS
    and in proportion to each gate's own diode."""
    devices = vco_devices(netlist)
    return {gate: GATE_CURRENT * diode_width(devices, gate) / DIODE_WIDTHS[gate] for gate in GATES}


def repeat_stem(names):
    """One name for instances repeated as NAME_0, NAME_1, ...; the names joined otherwise."""
    stems = {re.sub(r"_\d+$", "", name) for name in names}
    if len(names) > 1 and len(stems) == 1:
        return stems.pop()
    return "/".join(sorted(names))


def schematic_names(netlist, schematic=SCHEMATIC):
    """The schematic device that each MOS and resistor of the simulated vco stands for, as
    {"xdut.NAME": schematic name}. Identical schematic lines are one device (a repeated
    instance). A simulated device keeps its schematic name where the schematic has it, and is
    otherwise matched by model, gate, drain and source pair, bulk and length, a net that the
    schematic does not name matching any. Resistor pieces joined by such nets are matched as
    one strip."""
    drawn = vco_devices(schematic)
    groups = {}
    for device in drawn:
        key = (device["kind"], device["model"], tuple(device["nets"]), tuple(sorted(device["params"].items())))
        groups.setdefault(key, []).append(device)
    group_of = {}
    for members in groups.values():
        label = repeat_stem([device["name"] for device in members])
        for device in members:
            group_of[device["name"]] = (label, device)
    known = {net for device in drawn for net in device["nets"]}

    def same_model(device, other):
        # Magic names a res_high_po by its width (res_high_po_0p69)
        if device["kind"] == "res":
            return device["model"].startswith(other["model"]) or other["model"].startswith(device["model"])
        return device["model"] == other["model"]

    def fits(device, other):
        if device["kind"] != other["kind"] or not same_model(device, other):
            return False
        nets, theirs = device["nets"], other["nets"]
        if device["kind"] == "mos":
            length, their_length = device["params"].get("l"), other["params"].get("l")
            if isinstance(length, float) and isinstance(their_length, float) and abs(length - their_length) > 1e-6:
                return False
            pairs = [(nets[1], theirs[1]), (nets[3], theirs[3])]
            if any(net in known and net != their for net, their in pairs):
                return False
            ends, their_ends = nets[0:3:2], theirs[0:3:2]
            # a device with no named drain, gate or source but the supplies matches nothing
            if not any(net in known and net not in ("vss", "vdda") for net in nets[:3]):
                return False
        else:
            ends, their_ends = nets[:2], theirs[:2]
        named = [net for net in ends if net in known]
        return all(net in their_ends for net in named) and len(set(named)) <= len(set(their_ends))

    simulated = vco_devices(netlist)
    candidates = {}
    for device in simulated:
        if device["name"] in group_of:
            candidates[device["name"]] = {group_of[device["name"]][0]}
        else:
            candidates[device["name"]] = {label for label, other in group_of.values() if fits(device, other)}

    # resistor pieces that share an unnamed net are one strip
    strips = {}
    for device in simulated:
        if device["kind"] == "res":
            for net in device["nets"][:2]:
                if net not in known:
                    strips.setdefault(net, []).append(device["name"])
    merged = True
    while merged:
        merged = False
        for members in strips.values():
            common = set.intersection(*(candidates[name] for name in members))
            if common and any(candidates[name] != common for name in members):
                for name in members:
                    candidates[name] = set(common)
                merged = True

    names = {}
    for device in simulated:
        found = candidates[device["name"]]
        names[f"xdut.{device['name']}"] = "/".join(sorted(found)) if found else device["name"]
    return names


def trim_constant():
    return fit.rtl_trim_constant()


# lock point

def trimmed_code(chord, constant):
    """ICP as esparl_ctrl trims it: ICP + 1 = round(TRIM_K / chord), halves up, within 0..31."""
    return fit.trimmed_code(constant, chord)


def lock_setup(bench, band=None):
    """The band, VCTRL and trimmed ICP at N = 20, and the model loop there, from this corner's
    pd, loop_filter, bias and vco runs as the model's fit reads them. The band is the search's
    unless one is given, and then must reach 1.0 GHz; the code is that band's trim."""
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {"pd": pool.submit(fit.pd_runs, bench),
                "loop_filter": pool.submit(run_block, bench, "loop_filter", model_inputs=True),
                "bias": pool.submit(run_block, bench, "bias", codes_only=True)}
        results = {name: job.result() for name, job in jobs.items()}
    window = fit.tuning_window(results["pd"], results["loop_filter"])
    oscillator = block_bench(bench, "vco")
    volts = list(np.linspace(window[0], window[1], vco_block.LEVELS))
    table, _ = vco_block.find_bands(oscillator, volts, [CARRIER], exact=True)
    if band is not None and band not in table:
        bands, period = vco_block.chain_prefix(table, band)
        table.update(vco_block.sweep_bands(oscillator, bands, volts, period, check_off=False)[0])

    ratio = float(results["pd"]["_up_dn_ratio"])
    ipd = np.asarray(results["bias"]["_ipd_a"], dtype=float)
    case = {
        "f_ref": F_REF,
        "bands": {str(band): [list(map(float, v)), list(map(float, f))] for band, (v, f) in table.items()},
        "filter": {key: float(results["loop_filter"]["_filter"][key]) for key in ("r1", "c1", "c2", "r3", "c3")},
        "vset_levels": fit.levels_of(results["loop_filter"]),
        "icp_up_a": fit.converter_split(ipd, ratio)[0].tolist(),
        "icp_dn_a": fit.converter_split(ipd, ratio)[1].tolist(),
        # the FD is off at lock, so its current only fills the case's slot
        "fd_a": np.asarray(results["bias"]["_ifd_a"], dtype=float).tolist(),
        "converter": results["pd"]["_converter"],
    }

    # the band that the search keeps: count at VSET mid nearest the target's
    mid = case["vset_levels"][1]
    target = 2 * fit.TRIM_CYCLES
    candidates = [band for band in table
                  if min(table[band][1]) <= CARRIER <= max(table[band][1])]
    if not candidates:
        raise SimulationError("no band that ran reaches 1.0 GHz")
    searched = min(candidates, key=lambda b: abs(fit.count(case, b, RATIO, mid) - target))
    if band is None:
        band = searched
    elif band not in candidates:
        raise SimulationError(f"band {band} does not reach 1.0 GHz here (bands that do: {sorted(candidates)})")
    vctrl = fit.lock_point(case, band, RATIO)
    side = 1 if vctrl > mid else -1
    chord = fit.chord(case, band, RATIO, side)
    code = trimmed_code(chord, trim_constant())
    loop = fit.loop_for(case, band, code, RATIO, vcp=vctrl)
    return {"band": band, "searched": searched, "vctrl": vctrl, "code": code, "chord": chord, "loop": loop,
            "filter": case["filter"], "bands_run": sorted(table), "window": window}


# impulse sensitivity

def kick_times(period, count=KICKS, start=KICK_START, cycles=KICK_CYCLES):
    """Kick centres spaced by whole cycles plus 1/count of a cycle, so that they step once
    round the cycle."""
    return start + np.arange(count) * (cycles + 1 / count) * period


def kick_source(times, charge, node="r1"):
    current = charge / (KICK_FLAT + KICK_RISE)
    points = ["0 0"]
    for centre in times:
        begin = centre - KICK_FLAT / 2 - KICK_RISE
        for time, value in ((begin, 0), (begin + KICK_RISE, current),
                            (begin + KICK_RISE + KICK_FLAT, current),
                            (begin + 2 * KICK_RISE + KICK_FLAT, 0)):
            points.append(f"{time:.9g} {value:.6g}")
    return f"ikick 0 {node} pwl({' '.join(points)})"


def ring_circuit(bench, band, vctrl, kicks=None, charge=KICK_CHARGE, extra="", node="r1"):
    """The drawn ring at one band and VCTRL, loaded by div2 and out_buffer as in the top."""
    lines = [
        probed_vco(bench.netlist),
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        f"ven en_source 0 pwl(0 0 0.5n 0 {0.5e-9 + vco_block.SOURCE_EDGE:.4g} {{vdd}})",
        "ren en_source en_in 100",
        inverter("en1", "en_mid", "en_in", "vddd", 0.42, 0.84),
        inverter("en2", "en", "en_mid", "vddd", 0.42, 0.84),
        f"vctrl_source ctrl_source 0 {vctrl:.6g}",
        "rctrl ctrl_source vctrl 1k",
        "cctrl vctrl 0 150f",
    ]
    lines += [f"rband{bit} band{bit} {'vddd' if value else '0'} 1k" for bit, value in enumerate(bits(band, 4))]
    lines += ["xdut vctrl en band0 band1 band2 band3 out vdda 0 r1 r2 r3 pb nb vco_probe",
              "cw_out out 0 4f", vco_block.next_stage(bench.netlist)]
    if kicks is not None:
        lines.append(kick_source(kicks, charge, node))
    lines.append(extra)
    return "\n".join(lines)


def ring_run(bench, name, band, vctrl, period, stop, kicks=None, charge=KICK_CHARGE, extra="", node="r1"):
    step = period / STEPS_PER_CYCLE
    return bench.run(name, ring_circuit(bench, band, vctrl, kicks, charge, extra, node),
                     f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                     ["v(r1)", "v(r2)", "v(r3)", "v(pb)", "v(nb)"], options=ISF_OPTIONS)


def ring_edges(waves, vdd, after):
    time, node = waves["time"], waves["v(r1)"]
    rises = measure.crossings(time, node, vdd / 2, "rise", after)
    both = measure.crossings(time, node, vdd / 2, "both", after)
    return rises, both


def isf_from_runs(reference, kicked, kicks, vdd, charge):
    """Kick phases and the ISF at them in rad/C, with the unkicked period."""
    rises, both = ring_edges(reference, vdd, KICK_START / 2)
    _, kicked_both = ring_edges(kicked, vdd, KICK_START / 2)
    period = float(np.mean(np.diff(rises)))
    phases, steps = arithmetic.kick_response(both, kicked_both, kicks, period,
                                             SETTLE_CYCLES * period, GUARD_CYCLES * period, rises)
    return phases, steps / charge, period


def bias_points(waves, vdd, period, count=PHASES):
    """Ring node and mirror voltages at `count` phases of the last whole cycle, phase 0 at
    R1's rising crossing."""
    time = waves["time"]
    rises = measure.crossings(time, waves["v(r1)"], vdd / 2, "rise")
    if rises.size < 3:
        raise SimulationError("the unkicked ring has too few cycles for its bias points")
    start = rises[-2]
    points = []
    for index in range(count):
        at = start + index / count * period
        points.append({port: float(np.interp(at, time, waves[f"v({port.lower()})"])) for port in RING_PORTS})
    return points


def window_state(waves, vdd, window=GATE_WINDOW):
    """Rate of R1 and the mean of each mirror gate over the whole cycles inside a window."""
    time = waves["time"]
    edges = measure.crossings(time, waves["v(r1)"], vdd / 2, "rise", window[0])
    edges = edges[edges <= window[1]]
    if edges.size < 5:
        raise SimulationError(f"only {edges.size} rising edges of R1 inside the gate window")
    inside = (time >= edges[0]) & (time <= edges[-1])
    means = [float(np.trapezoid(waves[f"v({gate})"][inside], time[inside]) / (edges[-1] - edges[0]))
             for gate in GATES]
    return (edges.size - 1) / (edges[-1] - edges[0]), means


def gate_sensitivities(reference, moved, vdd):
    """Hz/V of the ring's rate to NB and PB, from the unkicked run and one run a gate."""
    rate, gates = window_state(reference, vdd)
    volt_steps, hertz_steps = [], []
    for waves in moved:
        moved_rate, moved_gates = window_state(waves, vdd)
        volt_steps.append(np.subtract(moved_gates, gates))
        hertz_steps.append(moved_rate - rate)
    return arithmetic.gate_sensitivities(volt_steps, hertz_steps), volt_steps, hertz_steps


# device noise

def dc_oscillator(bench, band, vctrl, source):
    """The probed oscillator at its DC point, VCTRL from `source`, the noise analyses' input."""
    lines = [probed_vco(bench.netlist),
             "vdda vdda 0 {vdd}", "ven en 0 {vdd}", f"{source} vctrl 0 dc {vctrl:.6g} ac 1"]
    lines += [f"vband{bit} band{bit} 0 {'{vdd}' if value else 0}" for bit, value in enumerate(bits(band, 4))]
    lines += ["xdut vctrl en band0 band1 band2 band3 out vdda 0 r1 r2 r3 pb nb vco_probe",
              "cout out 0 4f"]
    return lines


def stage_noise_circuit(bench, band, vctrl, point):
    """The ring held at one bias point, with each node's short-circuit current read at 1 V/A.
    PB and NB are held too, so that the mirror's noise, counted on its own, stays out."""
    lines = dc_oscillator(bench, band, vctrl, "vctrl")
    lines += [f"vhold_{port.lower()} {port.lower()} 0 {point[port]:.6g}" for port in RING_PORTS]
    lines += [f"hprobe_{node} noise_{node} 0 vhold_{node} 1" for node in NODES]
    return "\n".join(lines)


def stage_noise_steps(points, node):
    """One .noise of a node's probe a bias point, each after moving the held nodes there."""
    return [([f"alter vhold_{port.lower()} dc = {point[port]:.6g}" for port in RING_PORTS],
             f"noise v(noise_{node}) vctrl {NOISE_SWEEP} 1") for point in points]


def device_densities(waves, total="onoise_spectrum"):
    """Frequency, total and each device's flicker density (A^2/Hz at 1 V/A) of a noise plot."""
    frequency = np.asarray(waves["frequency"], dtype=float)
    flicker = {}
    for name, values in waves.items():
        if name.startswith("onoise.") and name.endswith(".1overf"):
            flicker[name[len("onoise."):-len(".1overf")]] = np.asarray(values, dtype=float) ** 2
    if not flicker:
        raise SimulationError("the noise plot holds no device's flicker share")
    return frequency, np.asarray(waves[total], dtype=float) ** 2, flicker


MOS_PART = re.compile(r"onoise\.m\.(.+?)\.m[^.]+(\.1overf)?$")
RESISTOR_PART = re.compile(r"onoise_r\.(.+)\.(rbody|rhead)(_1overf)?$")


def device_parts(waves):
    """Each device's total and flicker density of a noise plot ({path: (total, flicker)}, the
    path as xdut.NAME, or deeper inside a kit resistor), and the total less the devices' sum. A
    MOS gives its whole share and its .1overf part, a resistor its body and heads."""
    parts = {}
    for name, values in waves.items():
        found = MOS_PART.fullmatch(name) or RESISTOR_PART.fullmatch(name)
        if not found:
            continue
        flicker = bool(found.group(found.re.groups))
        density = np.asarray(values, dtype=float) ** 2
        entry = parts.setdefault(found.group(1), [0.0, 0.0])
        entry[1 if flicker else 0] = entry[1 if flicker else 0] + density
    if not parts:
        raise SimulationError("the noise plot holds no device's share")
    total = np.asarray(waves["onoise_spectrum"], dtype=float) ** 2
    result = {device: (np.broadcast_to(whole, total.shape), np.broadcast_to(flicker, total.shape))
              for device, (whole, flicker) in parts.items()}
    rest = total - sum(whole for whole, _ in result.values())
    return result, rest


def mirror_split(waves, names, frequency, shape):
    """The mirror's frequency noise by schematic device, white and flicker apart, as jitter
    through the oscillator's shaping over the band; with the remainder that no device holds."""
    grid = np.asarray(waves["frequency"], dtype=float)
    devices, rest = device_parts(waves)
    grouped = {}
    for path, (whole, flicker) in devices.items():
        # the instance is the longest head of the path that the netlist names
        parts = path.split(".")
        heads = [".".join(parts[:count]) for count in range(len(parts), 0, -1)]
        label = next((names[head] for head in heads if head in names), path)
        white = np.maximum(whole - flicker, 0.0)
        entry = grouped.setdefault(label, [np.zeros(frequency.shape), np.zeros(frequency.shape)])
        entry[0] += log_interp(frequency, grid, white)
        entry[1] += log_interp(frequency, grid, flicker)
    total = log_interp(frequency, grid, np.asarray(waves["onoise_spectrum"], dtype=float) ** 2)
    split, whole = arithmetic.jitter_split(frequency, grouped, total, shape, BAND_LOW, BAND_HIGH, CARRIER)
    return split, whole, float(np.max(np.abs(rest) / np.asarray(waves["onoise_spectrum"], dtype=float) ** 2))


def log_interp(frequency, grid, values):
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(np.maximum(values, 1e-300))))


def stage_noise(runs, offsets, carrier):
    """White density at the carrier and each device's flicker over the offsets, a row a phase."""
    white, flicker = [], {}
    for index, waves in enumerate(runs):
        grid, total, devices = device_densities(waves)
        own = sum(log_interp(carrier, grid, values) for values in devices.values())
        white.append(max(float(log_interp(carrier, grid, total)) - float(own), 0.0))
        for device, values in devices.items():
            flicker.setdefault(device, np.zeros((len(runs), offsets.size)))[index] = \
                log_interp(offsets, grid, values)
    # devices that never reach a millionth of the largest flicker are left out
    peak = max(float(np.max(values)) for values in flicker.values())
    flicker = {device: values for device, values in flicker.items() if np.max(values) > 1e-6 * peak}
    return np.array(white), flicker


def mirror_circuit(bench, vctrl, band, sensitivity):
    """The oscillator at its DC point with the rate that NB and PB give, in Hz at 1 V/Hz, as
    the output. The ring's own devices add nothing to the gates, so they stay out."""
    lines = dc_oscillator(bench, band, vctrl, "vnoise")
    lines += ["bfm fm 0 v=" + "+".join(f"({value:.8g})*v({gate})" for gate, value in zip(GATES, sensitivity))]
    return "\n".join(lines)


def converter_circuit(code, vctrl):
    """bias and pd with UP and DN both on, as at lock, and VCP held at VCTRL through a probe.
    IREF is an ideal source, the reference current from outside the IP."""
    lines = [
        "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}",
        "iref vdda iref {iref_ua*1u}",
        "vin i 0 {vdd} ac 1", "vq q 0 {vdd}", "vrefl refl 0 0", "ven en 0 {vdd}",
        f"vifd ifd 0 {{vdd-{bias_block.PIN_DROP}}}",
    ]
    lines += [f"vicp{bit} icp{bit} 0 {'{vdd}' if value else 0}" for bit, value in enumerate(bits(code, 5))]
    lines += ["xbias iref en icp0 icp1 icp2 icp3 icp4 ipd ifd vdda 0 bias",
              "cw_ipd ipd 0 5f",
              "xpd i q refl en ipd vcp vdda vddd 0 pd",
              f"vhold vcp 0 {vctrl:.6g}", "hprobe noise 0 vhold 1"]
    return "\n".join(lines)


def switching_circuit(vdd):
    """A minimum inverter of the delay table at its switching point (input tied to output),
    loaded by a copy of itself."""
    return "\n".join([
        "vddd vddd 0 dc {vdd} ac 1",
        inverter("gate", "node", "node", "vddd", 0.42, 0.84),
        inverter("load", "load", "node", "vddd", 0.42, 0.84),
    ])


def gate_jitter(waves, corner):
    """One gate's edge jitter: rms noise at its switching point over its edge rate from the
    delay table at this corner (fan-out of one)."""
    frequency = np.asarray(waves["frequency"], dtype=float)
    density = np.asarray(waves["onoise_spectrum"], dtype=float) ** 2
    sigma_v = math.sqrt(np.trapezoid(density * frequency, np.log(frequency)))
    rise, fall = delay_table_edges(corner.name)
    slope = 0.8 * corner.vdd * 0.5 * (1 / rise + 1 / fall)
    return sigma_v / slope, sigma_v, slope


def delay_table_edges(corner, path=ROOT / "doc" / "sizing" / "inverter_delay.csv"):
    for line in Path(path).read_text().splitlines():
        fields = line.split(",")
        if fields[:4] == [corner, "0.42", "0.84", "1"]:
            return float(fields[7]) * 1e-12, float(fields[8]) * 1e-12
    raise SimulationError(f"the inverter delay table has no fan-out 1 row at {corner}")


# the bench

def gate_source(gate, current):
    """A DC current into NB, or out of PB, which speeds the PMOS as the first speeds the NMOS."""
    return f"igate {'0 nb' if gate == 'nb' else 'pb 0'} dc {current:.6g}"


def run(bench, band=None):
    """The estimate at the search's band, or at `band` with that band's trimmed code."""
    corner = bench.corner
    setup = lock_setup(bench, band)
    setup_cpu = process_cpu_seconds()
    band, vctrl, loop = setup["band"], setup["vctrl"], setup["loop"]
    chosen = "the search's" if band == setup["searched"] else f"chosen, the search's is {setup['searched']}"
    print(f"note: lock at N = 20: band {band} ({chosen}) at VCTRL {vctrl:.4f} V, trimmed ICP {setup['code']} "
          f"(chord {setup['chord']:.1f} counts), Kvco {loop.kvco(vctrl) / 1e6:.0f} MHz/V, "
          f"bands run {setup['bands_run']}")
    _, margin, bandwidth = loop.margins(vctrl)
    print(f"note: model loop there: -3 dB {bandwidth / 1e6:.2f} MHz, margin {margin:.1f} deg")

    own = block_bench(bench, "noise")
    steps = gate_currents(own.netlist)
    names = schematic_names(own.netlist)
    guess = 1 / CARRIER
    kicks = kick_times(guess)
    stop = kicks[-1] + (KICK_CYCLES + 1) * guess
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        reference = pool.submit(ring_run, own, "ring", band, vctrl, guess, stop)
        kicked = [pool.submit(ring_run, own, f"ring_kicked_{node}", band, vctrl, guess, stop, kicks,
                              KICK_CHARGE, "", node) for node in NODES]
        moved = [pool.submit(ring_run, own, f"ring_{gate}", band, vctrl, guess, GATE_WINDOW[1],
                             extra=gate_source(gate, steps[gate]))
                 for gate in GATES]
        reference = reference.result()
        kicked = [job.result() for job in kicked]
        moved = [job.result() for job in moved]
    isf = {}
    for node, waves in zip(NODES, kicked):
        phases, values, period = isf_from_runs(reference, waves, kicks, corner.vdd, KICK_CHARGE)
        isf[node] = (phases, values)
    points = bias_points(reference, corner.vdd, period)
    sensitivity, volt_steps, hertz_steps = gate_sensitivities(reference, moved, corner.vdd)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        circuit = stage_noise_circuit(own, band, vctrl, points[0])
        stage_jobs = {node: pool.submit(own.run_noise, f"stage_noise_{node}", circuit,
                                        stage_noise_steps(points, node), ["onoise_spectrum"])
                      for node in NODES}
        converter = pool.submit(own.run, "converter_noise", converter_circuit(setup["code"], vctrl),
                                f"noise v(noise) vin {NOISE_SWEEP} 1", ["onoise_spectrum"])
        gate = pool.submit(own.run, "gate_noise", switching_circuit(corner.vdd),
                           "noise v(node) vddd dec 10 1e3 1e11 1", ["onoise_spectrum"])
        mirror = pool.submit(own.run, "mirror_noise", mirror_circuit(own, vctrl, band, sensitivity),
                             "noise v(fm) vnoise dec 10 1e3 1e8 1", ["onoise_spectrum"])
        stage_runs = {node: job.result() for node, job in stage_jobs.items()}
        converter, gate, mirror = converter.result(), gate.result(), mirror.result()

    # the gate gains must give VCTRL's own gain through the mirror, else their steps are off
    kvco = loop.kvco(vctrl)
    through = float(np.asarray(mirror["onoise_spectrum"])[0] / np.asarray(mirror["inoise_spectrum"])[0])
    departure = arithmetic.gain_departure(through, kvco, GAIN_BOUND)

    frequency = OFFSETS
    shapes = arithmetic.loop_shapes(loop, frequency, vctrl)
    noise_phases = np.arange(PHASES) / PHASES

    # oscillator: ring devices through the ISF, mirror through the gate gains
    ring_free = np.zeros(frequency.shape)
    white_range, flicker_devices = [], 0
    for node in NODES:
        white, flicker = stage_noise(stage_runs[node], frequency, CARRIER)
        ring_free += arithmetic.ring_phase_noise(
            frequency, isf[node], (noise_phases, white),
            {device: (noise_phases, values) for device, values in flicker.items()}, stages=1)
        white_range += [float(np.min(white)), float(np.max(white))]
        flicker_devices += len(flicker)
    grid, mirror_hz2, _ = device_densities(mirror)
    bias_free = arithmetic.frequency_noise_ssb(frequency, log_interp(frequency, grid, mirror_hz2))
    split, split_total, unassigned = mirror_split(mirror, names, frequency, np.abs(shapes["oscillator"]) ** 2)

    # converter, gated by the pulses
    grid, on_density, devices = device_densities(converter)
    converter_density = arithmetic.gated_density(log_interp(frequency, grid, on_density),
                                                 log_interp(frequency, grid, sum(devices.values())),
                                                 CONVERTER_DUTY)

    # filter resistors
    kelvin = corner.temp + 273.15
    filt = loop.filt
    to_r1, to_r3 = arithmetic.resistor_transfers(filt, frequency)

    # gate edges
    sigma_gate, sigma_v, slope = gate_jitter(gate, corner)

    sources = {
        "oscillator": ring_free * np.abs(shapes["oscillator"]) ** 2,
        "oscillator_bias": bias_free * np.abs(shapes["oscillator"]) ** 2,
        "converter": converter_density * np.abs(shapes["converter"]) ** 2 / 2,
        "r1": arithmetic.thermal_density(filt.r1, kelvin) * np.abs(to_r1 * shapes["vctrl"]) ** 2 / 2,
        "r3": arithmetic.thermal_density(filt.r3, kelvin) * np.abs(to_r3 * shapes["vctrl"]) ** 2 / 2,
        "dividers": arithmetic.edge_jitter_ssb(frequency, sigma_gate * math.sqrt(FEEDBACK_GATES), F_REF,
                                               CARRIER, shapes["reference"]),
        "ref_buffer": arithmetic.edge_jitter_ssb(frequency, sigma_gate * math.sqrt(REFERENCE_GATES), F_REF,
                                                 CARRIER, shapes["reference"]),
        "out_buffer": arithmetic.edge_jitter_ssb(frequency, sigma_gate * math.sqrt(OUTPUT_GATES), CARRIER,
                                                 CARRIER, np.ones(frequency.shape)),
    }
    total = sum(sources.values())
    jitter = {name: arithmetic.rms_jitter(frequency, values, BAND_LOW, BAND_HIGH, CARRIER)
              for name, values in sources.items()}
    jitter_total = arithmetic.rms_jitter(frequency, total, BAND_LOW, BAND_HIGH, CARRIER)

    for node in NODES:
        rms, mean = arithmetic.isf_moments(*isf[node])
        print(f"note: ISF of {node.upper()} from {KICKS} kicks of {KICK_CHARGE * 1e15:g} fC, period "
              f"{period * 1e12:.1f} ps: rms {rms:.4g} rad/C, mean {mean:.4g} rad/C, largest step "
              f"{np.max(np.abs(isf[node][1])) * KICK_CHARGE * 1e3:.2f} mrad")
    print(f"note: stage noise at {PHASES} bias points a node: white {min(white_range):.3g} to "
          f"{max(white_range):.3g} A^2/Hz at {CARRIER / 1e9:g} GHz; {flicker_devices} device shares carry flicker")
    print(f"note: mirror gates: the ring moves {sensitivity[0] / 1e9:.3f} GHz/V with NB and "
          f"{sensitivity[1] / 1e9:.3f} GHz/V with PB (steps of {steps['nb'] * 1e6:.3g} uA into NB and "
          f"{steps['pb'] * 1e6:.3g} uA out of PB for diodes of "
          + ", ".join(f"{diode_width(vco_devices(own.netlist), gate):g}" for gate in GATES) + " um; "
          + "; ".join(f"{gate.upper()} run: NB {v[0] * 1e3:+.2f} mV, PB {v[1] * 1e3:+.2f} mV, {f / 1e6:+.2f} MHz"
                      for gate, v, f in zip(GATES, volt_steps, hertz_steps)) + ")")
    print(f"note: the gate gains put VCTRL's own gain at {through / 1e6:.0f} MHz/V through the mirror, "
          f"{100 * departure:+.1f}% from the band table's {kvco / 1e6:.0f} MHz/V (bound {100 * GAIN_BOUND:g}%)")
    ranked = sorted(split.items(), key=lambda item: -item[1]["share"])
    instances = {}
    for instance, label in names.items():
        instances.setdefault(label, []).append(instance.split(".", 1)[1])
    print(f"note: mirror by schematic device, {BAND_LOW / 1e3:g} kHz to {BAND_HIGH / 1e6:g} MHz through 1/(1 + G): "
          f"{split_total * 1e12:.2f} ps, the devices' shares summing to "
          f"{100 * sum(entry['share'] for entry in split.values()):.1f}% "
          f"(at most {100 * unassigned:.2g}% of the density held by no device)")
    for label, entry in ranked:
        if entry["share"] < 1e-3:
            continue
        print(f"note: mirror device {label} ({', '.join(sorted(instances.get(label, ['bench'])))}): "
              f"{entry['total'] * 1e12:.2f} ps, {100 * entry['share']:.1f}%; white {entry['white'] * 1e12:.2f} ps, "
              f"{100 * entry['white_share']:.1f}%; flicker {entry['flicker'] * 1e12:.2f} ps, "
              f"{100 * entry['flicker_share']:.1f}%")
    minor = [label for label, entry in ranked if entry["share"] < 1e-3]
    print(f"note: mirror devices under 0.1% each: {', '.join(minor) or 'none'}, "
          f"{100 * sum(split[label]['share'] for label in minor):.2f}% together")
    print(f"note: gate edge jitter {sigma_gate * 1e15:.1f} fs ({sigma_v * 1e3:.2f} mV rms over "
          f"{slope / 1e9:.2f} V/ns), {FEEDBACK_GATES} gates behind I, {REFERENCE_GATES} behind REF, "
          f"{OUTPUT_GATES} from the ring to CLKOUT")
    print("note: the FD converter is off at lock (PHOK high), so it adds no noise; "
          "the REF source outside the IP is taken as noiseless")
    for offset in SPOT_OFFSETS:
        parts = ", ".join(f"{name} {arithmetic.dbc(np.interp(offset, frequency, values)):.1f}"
                          for name, values in sources.items())
        print(f"note: L({offset / 1e6:g} MHz) {arithmetic.dbc(np.interp(offset, frequency, total)):.1f} dBc/Hz "
              f"({parts})")
    print("note: jitter_ps is an estimate, not a simulation of random jitter: the ISF and stage "
          "noise from the extracted ring (merged netlist), the mirror chain from the same netlist, "
          "the converter, dividers and ref_buffer from their schematics, shaped by the model "
          "fitted to this corner's block runs")

    record = {
        "corner": corner.name, "carrier_hz": CARRIER, "band": band, "searched_band": setup["searched"],
        "vctrl_v": vctrl,
        "icp_code": setup["code"], "bandwidth_hz": bandwidth, "margin_deg": margin,
        "offset_hz": frequency.tolist(),
        "free_running_dbc": {"oscillator": arithmetic.dbc(ring_free).tolist(),
                             "oscillator_bias": arithmetic.dbc(bias_free).tolist()},
        "closed_loop_dbc": {name: arithmetic.dbc(values).tolist() for name, values in sources.items()},
        "total_dbc": arithmetic.dbc(total).tolist(),
        "jitter_ps": {name: value * 1e12 for name, value in jitter.items()} | {"total": jitter_total * 1e12},
        "gate_steps_a": steps, "gate_gains_hz_per_v": dict(zip(GATES, map(float, sensitivity))),
        "vctrl_gain_through_gates_hz_per_v": through, "kvco_hz_per_v": kvco,
        "mirror_devices": {label: {(f"{key}_ps" if key in ("white", "flicker", "total") else key):
                                   (value * 1e12 if key in ("white", "flicker", "total") else value)
                                   for key, value in entry.items()}
                           | {"instances": sorted(instances.get(label, []))}
                           for label, entry in ranked},
        "isf": {node: {"phase": phases.tolist(), "rad_per_coulomb": values.tolist()}
                for node, (phases, values) in isf.items()},
    }
    (Path(bench.rundir) / "noise.json").write_text(json.dumps(record, indent=1) + "\n")

    used = process_cpu_seconds()
    print(f"note: ngspice {cpu_note(own)}")
    print(f"note: noise bench CPU {used:.0f} s: lock point {setup_cpu:.0f} s, "
          f"noise runs {sum(own.cpu_seconds.values()):.0f} s")

    figures = {"jitter_ps": jitter_total * 1e12}
    figures.update({f"jitter_{name}_ps": value * 1e12 for name, value in jitter.items()})
    return figures
