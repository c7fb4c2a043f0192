"""fd bench: converter charge by sign and size, hand-over at lock, PHOK and off-state leakage."""

import numpy as np

from esparl import measure
from esparl.blocks import bias, standalone
from esparl.spice import junction

PERIOD = 20e-9
START = 4e-9
EDGE = 80e-12
LOOP_EN_RISE = 1e-9
LEAD = 8e-9
ICP_CODE = 7
VC1_MID = 0.9
VC1_LEVELS = (0.6, 0.9, 1.2)
CHARGE_TOLERANCE = 0.3
LEAD_CYCLES = 3
LAG_CYCLES = 3
LOCKED_CYCLES = 10
LOCK_SETTLE_CYCLES = 2
SWEEP_STEP = 1.1e-9
SWEEP_CYCLES = 19
PHOK_GUARD = 0.2e-9
PHOK_DELAY = 2e-9
LEAK_CLOCK_CYCLES = 3
LEAK_HOLD = 30e-9
LEAK_RAMP = 2e-9
LEAK_AVERAGE = 10e-9


def icp_amps(code, iref_ua):
    """Icp of the bias DAC: 2 uA a step at 20 uA of IREF, scaled with IREF."""
    return 2e-6 * (code + 1) * iref_ua / 20


def pwl(name, node, points, supply):
    """A PWL source through two kit inverters onto node; points are (time, level 0 or 1)."""
    text = " ".join(f"{time:.6g} {level * supply:.4g}" for time, level in points)
    return "\n".join([
        f"v{name} {name}_src 0 pwl({text})",
        f"x{name}_p1 {name}_mid {name}_src vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 "
        f"{junction(2)}",
        f"x{name}_n1 {name}_mid {name}_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 {junction(1)}",
        f"x{name}_p2 {node} {name}_mid vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 "
        f"{junction(2)}",
        f"x{name}_n2 {node} {name}_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 {junction(1)}",
    ])


def pulses(rises, high):
    """Level points of a signal that starts low and is high for `high` after each rise."""
    points = [(0.0, 0)]
    for rise in rises:
        points += [(rise, 0), (rise + EDGE, 1), (rise + high, 1), (rise + high + EDGE, 0)]
    return points


def steps(levels):
    """Level points of a signal that takes each (time, level) from that time on."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return points


def cycle_starts(first, count):
    return [first + index * PERIOD for index in range(count)]


def circuit(vdd, vc1_source, cycles, ref_rises, loop_en, icp_code=ICP_CODE, sync=True):
    """The fd with REFI, IB, Q and LOOP_EN driven, a bias-like IFD sink, the given VC1 load
    and PHOK loaded (by the logic's synchroniser flop unless sync is false). Each divided cycle
    starts with I rising, so IB rises half a period in and Q a quarter. The lock point is REFI
    rising with IB."""
    ib = pulses([start + PERIOD / 2 for start in cycles], PERIOD / 2)
    q = pulses([start + PERIOD / 4 for start in cycles], PERIOD / 2)
    ref = pulses(ref_rises, PERIOD / 2)
    return "\n".join([
        "* supplies",
        "vvdda vdda 0 {vdd}",
        "vvddd vddd 0 {vdd}",
        "vdrive vdrive 0 {vdd}",
        "",
        "* inputs through kit inverters",
        pwl("refi", "refi", ref, vdd),
        pwl("ib", "ib", ib, vdd),
        pwl("q", "q", q, vdd),
        pwl("loop_en", "loop_en", steps(loop_en), vdd),
        "",
        "* bias block sinking 2 Icp, IPD returned to VDDA",
        bias.instance("bias", icp_code, "vdda", "ifd_bias", supply="vdda", ground="0").strip(),
        "vprobe_ifd ifd ifd_bias dc 0",
        "",
        "* block with its top-level wires",
        "xdut refi ib q loop_en ifd phok vc1_fd vdda vddd 0 fd",
        "vprobe_fd vc1_fd vc1 dc 0",
        "cw_ifd ifd 0 5f",
        "cw_refi refi 0 4f",
        "cw_ib ib 0 3f",
        "cw_q q 0 5f",
        "cw_vc1 vc1 0 4f",
        "cw_phok phok 0 3f",
        "",
        vc1_source,
    ] + (["", "* PHOK synchroniser flop of the logic",
          "xsync refi phok vddd 0 0 vddd vddd phok_sync sky130_fd_sc_hd__dfrtp_1"] if sync else []))


def held(level):
    """VC1 held by a source, for the leakage levels."""
    return f"vvc1 vc1 0 dc {level}"


def loop_filter(level):
    """The loop filter in loop mode (VSET = 0) with C1 starting at the given level."""
    return "\n".join([
        "xlf vcp vc1 vctrl 0 0 vdda 0 loop_filter",
        "cw_vcp vcp 0 4f",
        "cw_vctrl vctrl 0 6f",
        f".ic v(vc1)={level} v(vcp)={level} v(vctrl)={level}",
    ])


def vc1_steps(segments):
    """VC1 source that sits at the mid level and, in each (start, levels) segment, ramps to
    each level in turn and holds it for LEAK_HOLD. Returns the source and one averaging
    window per level, segment by segment."""
    points, windows = [(0.0, VC1_MID)], []
    for start, levels in segments:
        points.append((start, points[-1][1]))
        for index, level in enumerate(levels):
            begin = start + index * LEAK_HOLD
            points += [(begin + LEAK_RAMP, level), (begin + LEAK_HOLD, level)]
            windows.append((begin + LEAK_HOLD - LEAK_AVERAGE, begin + LEAK_HOLD))
    text = " ".join(f"{time:.6g} {level:.4g}" for time, level in points)
    return f"vvc1 vc1 0 pwl({text})", windows


def charge_checks(lead_fc, lag_fc, expected_fc, tolerance=CHARGE_TOLERANCE):
    """1 when the lead charge is positive, the lag charge negative, and each magnitude is
    within the tolerance of the expected 2 Icp times the lead, else 0; and the worst
    magnitude error in percent."""
    if not expected_fc > 0:
        raise measure.MeasureError(f"expected charge {expected_fc} fC must be positive")
    values = np.array([lead_fc, lag_fc], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a charge is not a finite number")
    errors = np.abs(np.abs(values) - expected_fc) / expected_fc
    worst = float(measure.worst(errors))
    good = lead_fc > 0 and lag_fc < 0 and worst <= tolerance
    return int(good), worst * 100


def charge_ratio(lead_fc, lag_fc, full_fc):
    """Mean of the lead charge and the negated lag charge over the charge of the whole IFD
    current for the lead time. Positive when an early REF pumps VC1 up."""
    values = np.array([lead_fc, lag_fc, full_fc], dtype=float)
    if not np.all(np.isfinite(values)) or not full_fc > 0:
        raise measure.MeasureError("the charges must be finite and the full charge positive")
    return float(0.5 * (lead_fc - lag_fc) / full_fc)


def logic_level(value, vdd):
    """True or False for a settled logic level; a level between 20 and 80% of the supply
    raises."""
    if value > 0.8 * vdd:
        return True
    if value < 0.2 * vdd:
        return False
    raise measure.MeasureError(f"{value:.3g} V is not a settled logic level")


def phok_errors(time, refi, q, phok, vdd, guard=PHOK_GUARD, delay=PHOK_DELAY):
    """Check PHOK `delay` after every REFI rising edge against the level of Q at that edge,
    skipping edges within `guard` of a Q edge. Returns (highs checked, lows checked, wrong);
    PHOK at a mid level counts as wrong."""
    waves = [np.asarray(value, dtype=float) for value in (time, refi, q, phok)]
    if any(wave.shape != waves[0].shape for wave in waves) or not np.all(np.isfinite(waves)):
        raise measure.MeasureError("the PHOK waveforms differ in length or hold a NaN")
    time, refi, q, phok = waves
    ref_rises = measure.crossings(time, refi, vdd / 2, "rise")
    q_edges = measure.crossings(time, q, vdd / 2, "both")
    if ref_rises.size < 2 or q_edges.size < 2:
        raise measure.MeasureError("REFI or Q does not toggle")
    ref_rises = ref_rises[ref_rises + delay <= time[-1]]
    highs = lows = wrong = 0
    for edge in ref_rises:
        if np.min(np.abs(q_edges - edge)) < guard:
            continue
        expected = np.interp(edge, time, q) > vdd / 2
        try:
            wrong += logic_level(np.interp(edge + delay, time, phok), vdd) != expected
        except measure.MeasureError:
            wrong += 1
        highs += expected
        lows += not expected
    return int(highs), int(lows), int(wrong)


def window_means(time, current, windows):
    """Mean current over each window."""
    if not windows:
        raise measure.MeasureError("no windows to average")
    return [measure.mean(time, current, start, stop) for start, stop in windows]


def worst_magnitude(values):
    return float(measure.worst(np.abs(np.asarray(values, dtype=float))))


def run_charge(bench, icp_code):
    """Lead, lag and locked in one run. Returns the lead and lag charge of one steady cycle,
    the locked charge over LOCKED_CYCLES, and PHOK at the end of each part, in fC."""
    parts = (LEAD_CYCLES, LAG_CYCLES, LOCK_SETTLE_CYCLES + LOCKED_CYCLES)
    offsets = (-LEAD, LEAD, 0.0)
    cycles = cycle_starts(START, sum(parts))
    ref_rises, ends = [], []
    for count, offset in zip(parts, offsets):
        first = len(ref_rises)
        ref_rises += [start + PERIOD / 2 + offset for start in cycles[first:first + count]]
        ends.append(START + len(ref_rises) * PERIOD)
    stop = ends[-1] + 1e-9
    waves = bench.run("fd_charge",
                      circuit(bench.vdd, loop_filter(VC1_MID), cycles, ref_rises,
                              [(0.0, 0), (LOOP_EN_RISE, 1)], icp_code),
                      f"tran 20p {stop:.6g} 0 100p",
                      ["v(phok)", "v(vc1)", "i(vprobe_fd)", "i(vprobe_ifd)"])
    time, current = waves["time"], waves["i(vprobe_fd)"]
    counts = (1, 1, LOCKED_CYCLES)
    charges = [measure.charge(time, current, end - count * PERIOD, end) * 1e15
               for end, count in zip(ends, counts)]
    phok = [logic_level(np.interp(end, time, waves["v(phok)"]), bench.vdd) for end in ends]
    ifd = measure.mean(time, waves["i(vprobe_ifd)"], START, ends[-1])
    return charges, phok, ifd


def run_sweep(bench, icp_code):
    """REFI slides by SWEEP_STEP a cycle over the whole divided period."""
    cycles = cycle_starts(START, SWEEP_CYCLES + 1)
    ref_rises = [START + index * (PERIOD + SWEEP_STEP) for index in range(SWEEP_CYCLES)]
    stop = ref_rises[-1] + PHOK_DELAY + 1e-9
    # VC1 is held because the sweep pumps for most of its cycles
    waves = bench.run("fd_phok",
                      circuit(bench.vdd, held(VC1_MID), cycles, ref_rises,
                              [(0.0, 0), (LOOP_EN_RISE, 1)], icp_code),
                      f"tran 20p {stop:.6g} 0 200p", ["v(refi)", "v(q)", "v(phok)"])
    highs, lows, wrong = phok_errors(waves["time"], waves["v(refi)"], waves["v(q)"],
                                     waves["v(phok)"], bench.vdd)
    if highs < 5 or lows < 5:
        raise measure.MeasureError(f"the REF sweep checked {highs} high and {lows} low cases")
    return wrong


def run_leak(bench, icp_code):
    """Clocks run with REF at lock (PHOK high), stop, and VC1 steps through its levels; then
    LOOP_EN falls, clocks run with REF leading (PHOK low), stop, and VC1 steps again.
    Returns the worst leakage magnitude of each part in pA and PHOK in each part."""
    first = cycle_starts(START, LEAK_CLOCK_CYCLES)
    quiet = first[-1] + PERIOD + 5e-9
    span = len(VC1_LEVELS) * LEAK_HOLD
    loop_en_fall = quiet + span
    second = cycle_starts(loop_en_fall + START, LEAK_CLOCK_CYCLES)
    second_quiet = second[-1] + PERIOD + 5e-9
    ref_rises = [start + PERIOD / 2 for start in first] + \
                [start + PERIOD / 2 - LEAD for start in second]
    source, windows = vc1_steps([(quiet, VC1_LEVELS), (second_quiet, VC1_LEVELS)])
    stop = windows[-1][1]
    # gmin sits across every junction and alone adds about 1 pA a volt at VC1, so it is cut
    # with abstol here. Gear is used because trap rings by a nanoampere on the held source.
    waves = bench.run("fd_leak",
                      circuit(bench.vdd, source, first + second, ref_rises,
                              [(0.0, 0), (LOOP_EN_RISE, 1), (loop_en_fall, 0)], icp_code),
                      f"tran 20p {stop:.6g} 0 100p", ["v(phok)", "i(vprobe_fd)"],
                      options="gmin=1e-15 abstol=1e-15 method=gear")
    time = waves["time"]
    leaks = window_means(time, waves["i(vprobe_fd)"], windows)
    count = len(VC1_LEVELS)
    phok = [logic_level(np.interp(windows[index][1], time, waves["v(phok)"]), bench.vdd)
            for index in (0, count)]
    return [worst_magnitude(leaks[:count]) * 1e12, worst_magnitude(leaks[count:]) * 1e12], phok


def run(bench, **given):
    icp_code = int(given.get("icp", ICP_CODE))
    expected_fc = 2 * icp_amps(icp_code, bench.corner.iref_ua) * LEAD * 1e15

    # sign, size and hand-over
    (lead_fc, lag_fc, locked_fc), (lead_phok, lag_phok, locked_phok), ifd = \
        run_charge(bench, icp_code)
    sign, error_pct = charge_checks(lead_fc, lag_fc, expected_fc)
    ratio = charge_ratio(lead_fc, lag_fc, ifd * LEAD * 1e15)
    if lead_phok or lag_phok:
        sign = 0

    # PHOK over a sweep of REF phase
    wrong = run_sweep(bench, icp_code)

    # off-state leakage
    leaks, (leak_phok_high, leak_phok_low) = run_leak(bench, icp_code)

    phok_ok = wrong == 0 and locked_phok and leak_phok_high and not leak_phok_low
    return {
        "fd_lead_charge_fc": lead_fc,
        "fd_lag_charge_fc": lag_fc,
        "fd_expected_charge_fc": expected_fc,
        "fd_charge_error_pct": error_pct,
        "fd_sign": sign,
        "fd_locked_charge_fc": locked_fc,
        "fd_phok_ok": int(phok_ok),
        "fd_leak_pa": leaks,
        "fd_ifd_ua": ifd * 1e6,
        "_fd_ratio": ratio,
    }


if __name__ == "__main__":
    standalone(run)
