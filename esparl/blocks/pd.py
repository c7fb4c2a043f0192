"""pd bench: converter window and matching, stop-path skew, gain, lock point and ripple."""

import numpy as np

from esparl import measure
from esparl.blocks import standalone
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
LOCK_PHASES_NS = (-1.0, 1.0)
VCP_HOLD = 0.9

# the loop filter as next stage, VSET off; 55 fF on VCTRL stands for the oscillator's input
# and the top-level wire
FILTER = """
xlf {vcp} {n}_r1 {n}_out VSS VSS VDDA VSS loop_filter
cl_{n}_vco {n}_out VSS 55f
"""


def icp_amps(code, iref_ua):
    return 2e-6 * (code + 1) * iref_ua / 20.0


def pin_sink(name, ipd, amps):
    """The bias block's NMOS output, fed from an ideal reference, with a probe on the pin."""
    return (f"i{name}_ref vdd_bench {name}_g {amps:.6g}\n"
            f"x{name}_m1 {name}_g {name}_g VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 "
            "ad=2.32 as=2.32 pd=16.58 ps=16.58\n"
            f"x{name}_m2 {name}_d {name}_g VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 "
            "ad=2.32 as=2.32 pd=16.58 ps=16.58\n"
            f"vp{name} {ipd} {name}_d 0\n")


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


def stop_delays(time, current, icp, i_fall, refl_rise, after, refl_late=True):
    """Delays from I falling to the UP current stopping and from REFL rising to DN stopping.

    UP current counts positive. With REFL late the net current steps from 0 to -Icp when
    UP stops and back to 0 when DN stops, so both are taken at -Icp/2; with REFL early the
    steps go through +Icp instead."""
    level = -0.5 * icp if refl_late else 0.5 * icp
    up_stop = measure.crossings(time, current, level, "fall", after)
    down_stop = measure.crossings(time, current, level, "rise", after)
    i_fall = np.asarray(i_fall, dtype=float)
    refl_rise = np.asarray(refl_rise, dtype=float)
    up_delay = measure.edge_delays(i_fall[i_fall >= after], up_stop)
    down_delay = measure.edge_delays(refl_rise[refl_rise >= after], down_stop)
    if np.any(up_delay > 2e-9) or np.any(down_delay > 2e-9):
        raise measure.MeasureError("a stop came over 2 ns after its edge: the pulses are not apart")
    return float(np.mean(up_delay)), float(np.mean(down_delay))


# benches

def dc_circuit(iref_ua):
    lines = [supplies("VDDA", "VDDD"), "vvcp vcp_set 0 0.9\n"]
    for label, code in CODES.items():
        amps = icp_amps(code, iref_ua)
        for state, pins in (("up", "VDDD VDDD VDDD VDDD"), ("dn", "0 VDDD 0 VDDD")):
            name = f"{label}_{state}"
            lines.append(f"xpd_{name} {pins} ipd_{name} vcp_{name} VDDA VDDD VSS pd\n")
            lines.append(f"vo_{name} vcp_{name} vcp_set 0\n")
            lines.append(pin_sink(f"s_{name}", f"ipd_{name}", amps))
    lines.append("vvss VSS 0 0\n")
    return "".join(lines)


def dc_window(bench, iref_ua):
    save = [f"i(vo_{label}_{state})" for label in CODES for state in ("up", "dn")]
    save += [f"i(vps_{label}_up)" for label in CODES]
    waves = bench.run("pd_dc", dc_circuit(iref_ua), "dc vvcp 0.2 1.7 0.005", save)
    vcp = waves["v(v-sweep)"] if "v(v-sweep)" in waves else waves["v(vcp_set)"]
    result = {}
    for label in CODES:
        # source current is positive into the pd's VCP: UP pushes it negative
        up = -waves[f"i(vo_{label}_up)"]
        down = waves[f"i(vo_{label}_dn)"]
        result[label] = (window(vcp, up, down), mismatch(vcp, up, down, TARGET_WINDOW),
                         float(np.median(np.abs(waves[f"i(vps_{label}_up)"]))))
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
    """One detector with its clocks, ref_buffer and pin sink."""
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
        pin_sink("s", "ipd", icp_amps(CODES["mid"], iref_ua)),
    ]
    if load == "hold":
        lines.append(f"vo vcp VSS {VCP_HOLD}\n")
    else:
        lines.append(FILTER.format(vcp="vcp", n="lf"))
        lines.append(f".ic v(vcp)={VCP_HOLD} v(lf_r1)={VCP_HOLD} v(lf_out)={VCP_HOLD}\n")
    return "".join(lines)


def edges(waves, node, vdd, edge):
    return measure.crossings(waves["time"], waves[node], vdd / 2, edge)


def charge_sweep(bench, schedule, iref_ua):
    """Net charge into VCP in each cycle of the schedule, with that cycle's measured phase."""
    save = ["v(i)", "v(ref)", "v(refl)", "i(vo)", "i(vps)", "i(vvdda)", "i(vvddd)"]
    stop = len(schedule) * PERIOD + CYCLE_START
    waves = bench.run("pd_charge", tran_circuit(schedule, "hold", iref_ua),
                      f"tran 100p {stop:.6g}", save)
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
            raise SimulationError(f"pd_charge: cycle {k} holds {fall.size} falling edges of I")
        cycles.append({
            "phase": float(measure.nearest_offsets(fall, ref_rise)[0]),
            "refl_phase": float(measure.nearest_offsets(fall, refl_rise)[0]),
            "charge": measure.charge(time, waves["i(vo)"], start, end),
            "icp": measure.mean(time, waves["i(vps)"], start, end),
            "start": start, "end": end,
        })
    return waves, cycles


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
    }

    # one transient, each REF phase and duty held for two cycles
    # A change of phase leaves up to 3 fC in the next cycle from the cascode sources, so
    # only the second cycle of each pair is used.
    steps = [(p * 1e-9, 0.5) for p in PHASES_NS]
    steps += [(p * 1e-9, duty) for duty in (0.3, 0.7) for p in LOCK_PHASES_NS]
    schedule = [(0.0, 0.5)] + [step for step in steps for _ in range(REPEAT)]
    waves, cycles = charge_sweep(bench, schedule, iref_ua)
    used = cycles[REPEAT::REPEAT]
    gain = used[:len(PHASES_NS)]
    phases = [c["phase"] for c in gain]
    charges = [c["charge"] for c in gain]
    icp = float(np.mean([c["icp"] for c in gain]))
    figures["pd_gain_ratio"] = gain_ratio(phases, charges, icp)
    lock = zero_crossing(phases, charges)
    figures["pd_lockpoint_ps"] = zero_crossing([c["refl_phase"] for c in gain], charges) * 1e12

    # stop skew with REF 2 ns late and 2 ns early
    i_fall = edges(waves, "v(i)", vdd, "fall")
    refl_rise = edges(waves, "v(refl)", vdd, "rise")
    skews = []
    for (phase, _), cycle in zip(steps, used):
        if abs(abs(phase) - 2e-9) > 1e-12:
            continue
        inside = (waves["time"] >= cycle["start"]) & (waves["time"] <= cycle["end"])
        up_delay, down_delay = stop_delays(
            waves["time"][inside], waves["i(vo)"][inside], icp, i_fall, refl_rise,
            cycle["start"], refl_late=phase > 0)
        skews.append((up_delay - down_delay) * 1e12)
    if len(skews) != 2:
        raise SimulationError("pd: the stop skew cases are missing")
    figures["pd_stop_skew_ps"] = skews

    # lock point at 30% and 70% duty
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
                      f"tran 100p {cycles_total * PERIOD:.6g}", ["v(lf_out)"])
    ripple = tone_amplitude(waves["time"], waves["v(lf_out)"], 1 / PERIOD, 3 * PERIOD, 4)
    figures["_ripple_v"] = ripple
    figures["pd_ripple_uv"] = ripple * 1e6
    return figures


if __name__ == "__main__":
    standalone(run)
