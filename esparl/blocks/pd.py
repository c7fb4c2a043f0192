"""pd bench: converter window and matching, mirror settling, gain, lock point and ripple."""

import numpy as np

from esparl import measure
from esparl.blocks import bias, standalone
from esparl.spice import SimulationError
from esparl.stimulus import DRIVER, clock, supplies

PERIOD = 20e-9
I_FALL = 12e-9
CYCLE_START = 2e-9
REPEAT = 2
EDGE = 100e-12
WINDOW_LIMIT = 0.01
TARGET_WINDOW = (0.6, 1.2)
CODES = {"low": 3, "mid": 11, "high": 23}
PHASES_NS = (-4.0, -2.0, -1.0, 0.0, 1.0, 2.0, 4.0)
# the duty steps bracket the lock point, one ref_buffer delay ahead of I's fall: 0.4 to
# 0.8 ns on its schematic, 0.8 to 1.5 ns on its extraction
LOCK_PHASES_NS = (-2.0, 0.0)
VCP_HOLD = 0.9
# 100 ps edges and 5 ns pulses; with reltol 1e-4 the lock point holds within 1 ps of a
# run at 20 ps steps
TRAN_MAX_STEP = 100e-12
CHARGE_OPTIONS = "reltol=1e-4"
SETTLE_TOLERANCE = 0.01
SETTLE_STEP = 100e-9
SETTLE_STOP = 4e-6
SETTLE_TAIL = 200e-9
# the settling tail runs for microseconds and holds no fast edge after the code step
SETTLE_MAX_STEP = 5e-9
# (from code, to code): every code from the bias's mid code, and the mid code from both ends
SETTLE_STEPS = ((16, 0), (16, 4), (16, 11), (16, 31), (0, 16), (31, 16))

# the loop filter as next stage, VSET off; 55 fF on VCTRL stands for the oscillator's input
# and the top-level wire
FILTER = """
xlf {vcp} {n}_r1 {n}_out VSS VSS VDDA VSS loop_filter
cl_{n}_vco {n}_out VSS 55f
"""


def icp_amps(code, iref_ua):
    return 2e-6 * (code + 1) * iref_ua / 20.0


def pin_sink(name, ipd, amps):
    """A bench sink for IPD: an ideal reference into an NMOS mirror, with a probe on the pin.

    The DC window uses it in place of the bias block, because six bias copies add 11 s of
    netlist expansion to an 8 s sweep and move the window edges by 5 mV at the mid code
    and 10 mV at the top code (tt)."""
    return (f"i{name}_ref vdd_bench {name}_g {amps:.6g}\n"
            f"x{name}_m1 {name}_g {name}_g VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 "
            "ad=2.32 as=2.32 pd=16.58 ps=16.58\n"
            f"x{name}_m2 {name}_d {name}_g VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 "
            "ad=2.32 as=2.32 pd=16.58 ps=16.58\n"
            f"vp{name} {ipd} {name}_d 0\n")


def dac(name, ipd, code, iref_ua=None):
    """The bias block at one code with a probe on its IPD pin. It sits on the bench supply,
    with IFD returned there, so that VDDA carries the pd alone."""
    return (bias.instance(name, code, f"{name}_ipd", "vdd_bench", supply="vdd_bench",
                          iref_ua=iref_ua)
            + f"vp{name} {ipd} {name}_ipd 0\n")


# window measurements

def window(vcp, up, down, limit=WINDOW_LIMIT):
    """The VCP interval around the best match where |UP - DN| stays within limit of the mean."""
    vcp = np.asarray(vcp, dtype=float)
    up = np.abs(np.asarray(up, dtype=float))
    down = np.abs(np.asarray(down, dtype=float))
    if vcp.ndim != 1 or up.shape != vcp.shape or down.shape != vcp.shape or vcp.size < 3:
        raise measure.MeasureError("window needs three equal vectors of at least three points")
    if np.any(np.diff(vcp) <= 0):
        raise measure.MeasureError("VCP must rise monotonically")
    mean = 0.5 * (up + down)
    if np.any(mean <= 0) or not np.all(np.isfinite(mean)):
        raise measure.MeasureError("the converter currents are zero or not finite")
    error = np.abs(up - down) / mean
    best = int(np.argmin(error))
    if error[best] > limit:
        raise measure.MeasureError(f"UP and DN never match within {limit:.1%} (best {error[best]:.2%})")
    low = best
    while low > 0 and error[low - 1] <= limit:
        low -= 1
    high = best
    while high < vcp.size - 1 and error[high + 1] <= limit:
        high += 1
    return float(vcp[low]), float(vcp[high])


def mismatch(vcp, up, down, span):
    """Worst |UP - DN| over their mean inside span, as a fraction."""
    vcp = np.asarray(vcp, dtype=float)
    inside = (vcp >= span[0]) & (vcp <= span[1])
    if not np.any(inside):
        raise measure.MeasureError(f"no sweep point inside {span}")
    up = np.abs(np.asarray(up, dtype=float)[inside])
    down = np.abs(np.asarray(down, dtype=float)[inside])
    return float(np.max(np.abs(up - down) / (0.5 * (up + down))))


# charge, lock point and ripple

def zero_crossing(phases, charges):
    """Phase where net charge changes sign, interpolated between the two cases that bracket it."""
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phases.size < 2 or charges.shape != phases.shape:
        raise measure.MeasureError("need at least two phases with one charge each")
    order = np.argsort(phases)
    phases, charges = phases[order], charges[order]
    flips = np.nonzero(np.sign(charges[:-1]) != np.sign(charges[1:]))[0]
    if flips.size != 1:
        raise measure.MeasureError(f"net charge changes sign {flips.size} times, not once")
    k = flips[0]
    share = charges[k] / (charges[k] - charges[k + 1])
    return float(phases[k] + share * (phases[k + 1] - phases[k]))


def gain_ratio(phases, charges, icp):
    """Least-squares slope of net charge against phase, as a multiple of -Icp.

    A late reference lengthens DN, so the slope is negative in a working detector."""
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phases.size < 3 or charges.shape != phases.shape:
        raise measure.MeasureError("need at least three phases with one charge each")
    if icp <= 0:
        raise measure.MeasureError("Icp must be positive")
    slope = np.polyfit(phases, charges, 1)[0]
    return float(-slope / icp)


def tone_amplitude(time, value, frequency, start, cycles):
    """Amplitude of one tone over whole cycles, after removing the drift between the ends.

    The line through the two ends is pure drift for a periodic wave over whole cycles;
    a least-squares line would take part of the tone with it."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    stop = start + cycles / frequency
    if cycles < 1 or start < time[0] or stop > time[-1] + 1e-15:
        raise measure.MeasureError("the tone window is not inside the run")
    grid = np.linspace(start, stop, 64 * cycles, endpoint=False)
    sample = np.interp(grid, time, value)
    ends = np.interp([start, stop], time, value)
    sample = sample - (ends[0] + (ends[1] - ends[0]) * (grid - start) / (stop - start))
    phase = 2 * np.pi * frequency * grid
    return float(2 * np.abs(np.mean(sample * np.exp(-1j * phase))))


def settle_time(time, current, start, tolerance=SETTLE_TOLERANCE, tail=SETTLE_TAIL):
    """Time after start until the current stays within tolerance of its final value.

    The final value is the mean over the last `tail` of the run, which must itself hold
    within a tenth of the tolerance, and the current must leave the band after start."""
    time, current = measure._check(time, current)
    if not time[0] <= start < time[-1] - 2 * tail:
        raise measure.MeasureError("the step is not followed by twice the averaging tail")
    last = time >= time[-1] - tail
    final = float(np.mean(current[last]))
    if final == 0:
        raise measure.MeasureError("the final current is zero")
    band = tolerance * abs(final)
    if np.ptp(current[last]) > 0.1 * band:
        raise measure.MeasureError("the current still moves at the end of the run")
    after = time >= start
    outside = np.nonzero(after & (np.abs(current - final) > band))[0]
    if outside.size == 0:
        raise measure.MeasureError("the current never left its final band: no step seen")
    k = outside[-1]
    if k + 1 >= time.size or time[k + 1] >= time[-1] - tail:
        raise measure.MeasureError("the current settles inside the averaging tail")
    # interpolate the last exit from the band
    level = final + np.sign(current[k] - final) * band
    share = (current[k] - level) / (current[k] - current[k + 1])
    return float(time[k] + share * (time[k + 1] - time[k]) - start)


# benches

# Operating point of the pd's own nodes with one pulse held on, as (volts, rail they hang
# from), taken at tt with VCP at 0.9 V
HELD_NODES = {
    "common": {"qe": (0, "vdd"), "qe_b": (0, "vss"), "gq_x": (0, "vss"), "dn_x": (0, "vdd"),
               "pr_s": (-0.29, "vdd"), "pr_c": (-0.31, "vdd"), "pu_s": (-0.28, "vdd"),
               "pc_s": (-0.28, "vdd"), "pc_c": (-0.31, "vdd"), "ng": (0.72, "vss"),
               "nc": (0.83, "vss"), "nr_s": (0.24, "vss"), "nr_c": (0.25, "vss"),
               "nd_s": (0.24, "vss")},
    "up": {"up": (0, "vdd"), "up_b": (0, "vss"), "up_x": (0, "vss"), "dn": (0, "vss"),
           "dn_b": (0, "vdd"), "pu_c": (-0.3, "vdd"), "pu_d": (0.92, "vss"),
           "nd_c": (0.75, "vss"), "nd_d": (0.26, "vss")},
    "dn": {"up": (0, "vss"), "up_b": (0, "vdd"), "up_x": (-0.37, "vdd"), "dn": (0, "vdd"),
           "dn_b": (0, "vss"), "pu_c": (0.94, "vss"), "pu_d": (-0.32, "vdd"),
           "nd_c": (0.25, "vss"), "nd_d": (0.75, "vss")},
}


def held_nodeset(instance, state, vdd):
    """A .nodeset for one pd with UP or DN held on.

    From a cold start Newton fails on the logic and the nodes behind the off switches, and
    the sweep falls back to gmin stepping at its first points (at every corner, longest at
    ff and -40 C)."""
    table = {**HELD_NODES["common"], **HELD_NODES[state]}
    values = [f"v({instance}.{node})={volts + (vdd if rail == 'vdd' else 0):.3g}"
              for node, (volts, rail) in table.items()]
    return ".nodeset " + " ".join(values) + "\n"


def dc_circuit(iref_ua, source="sink", vdd=1.8):
    """Both pulses of the pd at each code, fed from the bench sink or from the bias block."""
    lines = [supplies("VDDA", "VDDD"), "vvcp vcp_set 0 0.9\n"]
    for label, code in CODES.items():
        for state, pins in (("up", "VDDD VDDD VDDD VDDD"), ("dn", "0 VDDD 0 VDDD")):
            name = f"{label}_{state}"
            lines.append(f"xpd_{name} {pins} ipd_{name} vcp_{name} VDDA VDDD VSS pd\n")
            lines.append(held_nodeset(f"xpd_{name}", state, vdd))
            lines.append(f"vo_{name} vcp_{name} vcp_set 0\n")
            if source == "bias":
                lines.append(dac(f"s_{name}", f"ipd_{name}", code, iref_ua))
            else:
                lines.append(pin_sink(f"s_{name}", f"ipd_{name}", icp_amps(code, iref_ua)))
    lines.append("vvss VSS 0 0\n")
    return "".join(lines)


def dc_window(bench, iref_ua, source="sink"):
    save = [f"i(vo_{label}_{state})" for label in CODES for state in ("up", "dn")]
    save += [f"i(vps_{label}_up)" for label in CODES]
    waves = bench.run(f"pd_dc_{source}" if source != "sink" else "pd_dc",
                      dc_circuit(iref_ua, source, bench.vdd), "dc vvcp 0.2 1.7 0.005", save)
    vcp = waves["v(v-sweep)"] if "v(v-sweep)" in waves else waves["v(vcp_set)"]
    result = {}
    for label in CODES:
        # source current is positive into the pd's VCP: UP pushes it negative
        up = -waves[f"i(vo_{label}_up)"]
        down = waves[f"i(vo_{label}_dn)"]
        span = window(vcp, up, down)
        middle = 0.5 * (span[0] + span[1])
        ratio = float(np.interp(middle, vcp, up) / np.interp(middle, vcp, down))
        result[label] = (span, mismatch(vcp, up, down, TARGET_WINDOW),
                         float(np.median(np.abs(waves[f"i(vps_{label}_up)"]))), ratio)
    return result


def ref_wave(schedule):
    """PWL for REF: one rising edge a cycle at I's fall plus that cycle's phase, high for duty."""
    points = [(0.0, 0.0)]
    for k, (phase, duty) in enumerate(schedule):
        rise = k * PERIOD + I_FALL + phase
        fall = rise + duty * PERIOD
        points += [(rise, 0.0), (rise + EDGE, 1.0), (fall, 1.0), (fall + EDGE, 0.0)]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("REF edges overlap: reorder the schedule")
    return " ".join(f"{t:.6g} {{vdd*{v:g}}}" for t, v in points)


def tran_circuit(schedule, load, iref_ua):
    """One detector with its clocks, ref_buffer and bias block."""
    lines = [
        DRIVER, supplies("VDDA", "VDDD"), "vvss VSS 0 0\n",
        clock("i", "i", PERIOD, I_FALL - PERIOD / 2),
        clock("q", "q", PERIOD, I_FALL - PERIOD / 4),
        f"vref ref_src 0 pwl({ref_wave(schedule)})\n",
        "xref ref_src ref vdd_bench 0 bench_driver\n",
        "* ref_buffer on the bench supply so that VDDD carries the detector alone\n",
        "xrb ref q refi refl refclk vdd_bench VSS ref_buffer\n",
        "cl_refi refi VSS 8f\ncl_refclk refclk VSS 50f\n",
        "xpd i q refl VDDD ipd vcp VDDA VDDD VSS pd\n",
        dac("s", "ipd", CODES["mid"], iref_ua),
    ]
    if load == "hold":
        lines.append(f"vo vcp VSS {VCP_HOLD}\n")
    else:
        lines.append(FILTER.format(vcp="vcp", n="lf"))
        lines.append(f".ic v(vcp)={VCP_HOLD} v(lf_r1)={VCP_HOLD} v(lf_out)={VCP_HOLD}\n")
    return "".join(lines)


def settle_circuit(steps):
    """One pd and bias pair for each code step, with DN held on into a held VCP.

    DN is copied through both mirrors, so it settles after UP. The code pins that change are
    driven through bench inverters at SETTLE_STEP."""
    lines = [DRIVER, supplies("VDDA", "VDDD"), "vvss VSS 0 0\n", f"vvcp vcp_set 0 {VCP_HOLD}\n"]
    for index, (first, code) in enumerate(steps):
        name = f"step{index}"
        bits = []
        for bit in range(5):
            before, after = first >> bit & 1, code >> bit & 1
            if before == after:
                bits.append("vdd_bench" if before else "VSS")
                continue
            node = f"{name}_b{bit}"
            lines.append(f"v{node} {node}_src 0 pwl(0 {{vdd*{before}}} {SETTLE_STEP:.6g} "
                         f"{{vdd*{before}}} {SETTLE_STEP + 100e-12:.6g} {{vdd*{after}}})\n")
            lines.append(f"x{node} {node}_src {node} vdd_bench 0 bench_driver\n")
            bits.append(node)
        lines.append(bias.instance(f"s_{name}", None, f"s_{name}_ipd", "vdd_bench",
                                   supply="vdd_bench", pins=bits))
        lines.append(f"xpd_{name} 0 VDDD 0 VDDD s_{name}_ipd vcp_{name} VDDA VDDD VSS pd\n")
        lines.append(f"vo_{name} vcp_{name} vcp_set 0\n")
    return "".join(lines)


def mirror_settling(bench, steps=SETTLE_STEPS):
    """Seconds for the DN current to settle within 1% after each code step; for a code
    reached twice, the later step."""
    save = [f"i(vo_step{index})" for index in range(len(steps))]
    # Gear, because trap rings by 0.2% on the held VCP source once the steps grow
    waves = bench.run("pd_settle", settle_circuit(steps),
                      f"tran 1n {SETTLE_STOP:.6g} 0 {SETTLE_MAX_STEP:.3g}", save,
                      options="method=gear")
    result = {}
    for index, (_, code) in enumerate(steps):
        seconds = settle_time(waves["time"], waves[f"i(vo_step{index})"], SETTLE_STEP)
        result[code] = max(seconds, result.get(code, 0.0))
    return result


def edges(waves, node, vdd, edge):
    return measure.crossings(waves["time"], waves[node], vdd / 2, edge)


def charge_sweep(bench, schedule, iref_ua, name="pd_charge", extra="", preamble="",
                 max_step=TRAN_MAX_STEP):
    """Net charge into VCP in each cycle of the schedule, with that cycle's measured phase."""
    save = ["v(i)", "v(ref)", "v(refl)", "i(vo)", "i(vps)", "i(vvdda)", "i(vvddd)"]
    stop = len(schedule) * PERIOD + CYCLE_START
    # reltol 1e-4: at the default 1e-3 the net charge is off by about 1.7 fC a cycle, which
    # moved the lock point by 70 ps against a run at 20 ps steps (tt)
    waves = bench.run(name, tran_circuit(schedule, "hold", iref_ua) + extra,
                      f"tran 100p {stop:.6g} 0 {max_step:.3g}", save, options=CHARGE_OPTIONS,
                      preamble=preamble)
    time = waves["time"]
    i_fall = edges(waves, "v(i)", bench.vdd, "fall")
    ref_rise = edges(waves, "v(ref)", bench.vdd, "rise")
    refl_rise = edges(waves, "v(refl)", bench.vdd, "rise")
    cycles = []
    for k in range(len(schedule)):
        start = k * PERIOD + CYCLE_START
        end = min(start + PERIOD, time[-1])
        fall = i_fall[(i_fall > start) & (i_fall < end)]
        if fall.size != 1:
            raise SimulationError(f"{name}: cycle {k} holds {fall.size} falling edges of I")
        cycles.append({
            "phase": float(measure.nearest_offsets(fall, ref_rise)[0]),
            "refl_phase": float(measure.nearest_offsets(fall, refl_rise)[0]),
            "charge": measure.charge(time, waves["i(vo)"], start, end),
            "icp": measure.mean(time, waves["i(vps)"], start, end),
            "start": start, "end": end,
        })
    return waves, cycles


def phase_schedule(duty_steps=True):
    """(phase, duty) of each cycle: a lead-in, then each step of PHASES_NS (and of the duty
    cases) held for REPEAT cycles.

    A change of phase leaves up to 3 fC in the next cycle from the cascode sources, so only
    the last cycle of each step is read."""
    steps = [(p * 1e-9, 0.5) for p in PHASES_NS]
    if duty_steps:
        steps += [(p * 1e-9, duty) for duty in (0.3, 0.7) for p in LOCK_PHASES_NS]
    return [(0.0, 0.5)] + [step for step in steps for _ in range(REPEAT)]


def lock_point_ps(cycles):
    """REFL's phase against I's fall where the net charge of a cycle is zero, from the phase
    steps of phase_schedule, in ps."""
    if len(cycles) < 1 + REPEAT * len(PHASES_NS):
        raise measure.MeasureError(f"{len(cycles)} cycles hold fewer than the {len(PHASES_NS)} phase steps")
    gain = cycles[REPEAT::REPEAT][:len(PHASES_NS)]
    # REFL lags REF by the buffer's delay (1.4 ns at ss when drawn), which can carry the
    # latest step past Q's high phase, where the nearest I fall is a cycle away
    inside = [c for c in gain if abs(c["refl_phase"]) < PERIOD / 4]
    return zero_crossing([c["refl_phase"] for c in inside], [c["charge"] for c in inside]) * 1e12


def run(bench, **given):
    vdd = bench.vdd
    iref_ua = bench.corner.iref_ua

    # DC window at three codes
    dc = dc_window(bench, iref_ua)
    figures = {
        "vctrl_low_v": dc["mid"][0][0],
        "vctrl_high_v": dc["mid"][0][1],
        "pd_window_low_v": [dc[label][0][0] for label in CODES],
        "pd_window_high_v": [dc[label][0][1] for label in CODES],
        "pd_mismatch_pct": 100 * measure.worst(dc[label][1] for label in CODES),
        "_up_dn_ratio": dc["mid"][3],
    }

    # converter current after an ICP change; the spur bench reads no settling
    if given.get("settling", True):
        settle = mirror_settling(bench)
        figures["_mirror_settle_s"] = settle
        figures["pd_mirror_settle_ns"] = [settle[code] * 1e9 for code in sorted(settle)]

    # one transient, each REF phase and duty held for two cycles; the spur bench reads no
    # duty steps
    duty_steps = given.get("duty_steps", True)
    waves, cycles = charge_sweep(bench, phase_schedule(duty_steps), iref_ua)
    used = cycles[REPEAT::REPEAT]
    gain = used[:len(PHASES_NS)]
    phases = [c["phase"] for c in gain]
    charges = [c["charge"] for c in gain]
    icp = float(np.mean([c["icp"] for c in gain]))
    figures["pd_gain_ratio"] = gain_ratio(phases, charges, icp)
    lock = zero_crossing(phases, charges)
    figures["pd_lockpoint_ps"] = lock_point_ps(cycles)

    # lock point at 30% and 70% duty
    if duty_steps:
        shifts = []
        for index in range(2):
            pair = used[len(PHASES_NS) + 2 * index:len(PHASES_NS) + 2 * index + 2]
            point = zero_crossing([c["phase"] for c in pair], [c["charge"] for c in pair])
            shifts.append((point - lock) * 1e12)
        figures["pd_lockpoint_shift_ps"] = shifts
    start, end = cycles[1]["start"], cycles[-1]["end"]
    power = measure.supply_power(waves["time"], vdd, [waves["i(vvdda)"], waves["i(vvddd)"]], start, end)
    figures["pd_power_uw"] = power * 1e6

    # ripple into the loop filter at the lock point
    cycles_total = 8
    waves = bench.run("pd_ripple", tran_circuit([(lock, 0.5)] * cycles_total, "filter", iref_ua),
                      f"tran 100p {cycles_total * PERIOD:.6g} 0 {TRAN_MAX_STEP:.3g}", ["v(lf_out)"],
                      options=CHARGE_OPTIONS)
    ripple = tone_amplitude(waves["time"], waves["v(lf_out)"], 1 / PERIOD, 3 * PERIOD, 4)
    figures["_ripple_v"] = ripple
    figures["pd_ripple_uv"] = ripple * 1e6
    return figures


if __name__ == "__main__":
    standalone(run)
