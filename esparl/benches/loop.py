"""The loop bench: Esparl closed around its transistor blocks at 1.0 GHz (N = 20).

The loop runs at the band and ICP code that esparl_ctrl's search and trim would set from the
model fitted at this corner. Three settling runs, with the oscillator and dividers behavioural
and fitted to this corner's oscillator bench, start from a preset band and VCTRL with REF 2 ns
late, 8 ns early and 8 ns late. Beside them a short run on transistors alone, started in lock,
checks the count and the sign of the correction and measures the ring's Kvco, and the
detector's mismatch seeds follow it. Each start's static error is read only where it has
settled (the asymptote of the slow mode, or a flat end), and the three must agree within
10 ps. The fitted model's loop at the trimmed code is compared with the start from REF 2 ns
late, and its tuning curve with the ring's Kvco."""

import json
import re
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from esparl import fit, measure
from esparl.benches import F_REF, block_bench, run_block
from esparl.blocks import pd
from esparl.blocks import vco as vco_block
from esparl.model import behavioural_vcodiv, drift_rate, settling_cycles
from esparl.spice import ROOT, SimulationError, cpu_note, log_times, read_raw
from esparl.stimulus import bits

RATIO = 20
NSEL = {12: 0, 16: 1, 20: 2}[RATIO]
T_REF = 1 / F_REF
STARTS = {"late2": 2e-9, "early8": -8e-9, "late8": 8e-9}
MODEL_START = "late2"
CHECK_LATE = 1e-9
PRERUN = 100e-9
FREE_RUNNING = 50e-9
# The transistor check's preruns: the ring settles within 15 ns of its operating point, and at
# ss its rate over 30 to 60 ns came within 1e-4 of the rate over 50 to 100 ns. A second prerun
# CHECK_SLOPE_STEP lower gives the retuning its Kvco on transistors: the table's slope at the
# lock point (502 MHz/V at ss, a central difference over points 0.25 V apart) retuned the ss
# check to 0.0999% and 0.1113% under 1.0 GHz with 100 and 60 ns preruns, against the 0.1%
# that the check allows; the ring there moved by 535 MHz/V.
CHECK_PRERUN = 60e-9
CHECK_FREE_RUNNING = 30e-9
CHECK_SLOPE_STEP = 0.03
# The transistor prerun's REF is low over its last 5 ns, so the check's own REF carries on
# from a low level at the hand-off. The check reads the tuned rate from 10 ns after the
# hand-off, and REF is late to an I fall at least 32.5 ns after it: a REF edge of the new
# timing and 12 oscillator cycles come before LOOP_EN.
CHECK_PRERUN_REF = 5e-9
CHECK_SETTLE = 10e-9
CHECK_FIRST_FALL = 32.5e-9
FILTER_NODES = ("xpll.vctrl", "xpll.vc1", "xpll.vcp", "xpll.vc1_fd")
FILTER_BODIES = ("xpll.xlf.xr1.", "xpll.xlf.xr3.")
RING_STATE = r"r\d|v[pn]\d|b\d_\d"
TAIL_CYCLES = 10
DRIFT = 2e-12
MODEL_CYCLES = 700
MAX_CYCLES = 600
TUNE_TOLERANCE = 3e-4
CHECK_TOLERANCE = 1e-3

# settled reading
FIT_WINDOW = 40
ONSET_STEP = 5
ONSET_RMS = 0.1e-12
ONSET_ERROR = 1e-12
TIME_CONSTANTS = np.geomspace(2, 200, 120)
FIT_RMS = 3e-12
FLAT_BAND = 1e-12
FLAT_DRIFT = 0.2e-12
SPREAD_LIMIT = 10e-12

# maximum steps and tolerance
SETTLE_STEP = "50p"
# At ngspice's default reltol the detector's charge was wrong by tens of picoseconds of lock
# point, and the starts of one corner disagreed by up to 105 ps; at 1e-4 they agree within 5 ps.
# KLU moved no cycle of a 30-cycle run at tt by more than 0.9 ps and took a tenth off its time.
# With trtol at its default of 7 the drawn ref_buffer's delay from REF to REFI and REFL
# scattered by 8 ps from cycle to cycle at 50 ps steps, as other edges of the run moved
# ngspice's time points about its clock line, and the three starts settled 17 ps apart; at
# trtol 1 it holds within 0.7 ps, as at 10 ps steps (doc/notes/loop-ref-buffer-step-scatter.md).
SETTLE_OPTIONS = "reltol=1e-4 trtol=1 klu"
# A start outside FINE_STARTS is cut in two (RANGE_STARTS says where). The acquisition runs at
# ngspice's default tolerance with 200 ps steps, about five times cheaper a cycle, and keeps
# every node on a 1 ns grid; the settling run proper carries on from its last point at reltol
# 1e-4 and 50 ps steps, and alone gives the lock, the static error and the FD charge.
COARSE_STEP = "200p"
COARSE_OPTIONS = "klu interp"
COARSE_GRID = 1e-9
# The hand-off's own transient is left out of the reading for FINE_ONSET cycles. At ff, with
# the loop at its narrowest (-3 dB 1.67 MHz) and every block but the oscillator and dividers
# drawn, the start from REF 8 ns early handed off at +72 ps, swung to -29 ps 23 cycles later
# and was still turning 25 cycles after the hand-off: fitted from there its asymptote read
# -4.3 ps, against -13.3 to -15.1 ps (RMS 0.09 ps) fitted from 45 cycles after it and -14.5
# and -15.8 ps for the other two starts (doc/notes/loop-handoff-onset.md).
FINE_CYCLES = 90
FINE_ONSET = 45
# the hand-off falls midway between feedback edges, which come every 2.5 ns (I, Q, DIVCLK)
HANDOFF_BEFORE_FALL = 6.25e-9
MIN_COARSE_CYCLES = 10
# The transistor loop settles more slowly than the model: at ss the runs planned from the
# model alone still drifted by 2.2 to 2.5 ps a cycle at their end. The margin goes on the
# drift rule's end; the fit window needs none, as the fit reads its own time constant.
EXTRA_CYCLES = 30
# A start cut FINE_CYCLES before its end (the start from REF 8 ns early) acquires for this many
# more cycles, at the coarse tolerance, so that the settling run proper begins nearer the end of
# the loop's transient: with the fifth drawing of the oscillator the ss start from REF 8 ns
# late, then cut in two, was still swinging by 60 ps a cycle at its hand-off, and its last 45
# cycles fitted no single mode.
ACQUIRE_EXTRA = 30
# The start that the model is compared with runs at the fine tolerance throughout.
FINE_STARTS = {MODEL_START}
# Starts that leave the detector's range hand off while the FD still acts, RANGE_MARGIN cycles
# before the model's last cycle with FD charge, and run at the fine tolerance to their planned
# end. While the FD's charge drives the loop the coarse run follows the fine one within a few
# picoseconds; once the detector takes over it does not: cut 70 cycles before its end, the ss
# start from REF 8 ns late with the sixth drawing of the oscillator left and re-entered the
# detector's range past the hand-off, and a hand-off 60 cycles later still settled 20 ps away
# from the other two starts. An acquisition at reltol 1e-4 with 200 ps steps settled 8 ps away.
RANGE_STARTS = {"late8"}
RANGE_MARGIN = 5
FD_ACTIVE = 1e-15
TRANSISTOR_STEP = "20p"

TOP = ROOT / "analog" / "esparl_pll.spice"
SUPPLY_PINS = ("VDDA", "VDDD")
BEHAVIOURAL = ("xvco", "xout", "xdiv2", "xdiv345", "xqdiv", "cw_vco", "cw_ck2", "cw_ck2b")
WORKERS = 4


def bench_top(text=None, supplies=False):
    """The bench's own copy of the top, with a zero-volt probe between fd and VC1 for the FD
    charge figure, and with `supplies` a zero-volt probe in each block's VDDA and VDDD pins
    for the power by block."""
    lines = []
    found = 0
    for line in (TOP.read_text() if text is None else text).splitlines():
        words = line.split()
        probes = []
        if words and words[0].lower() == "xfd":
            if len(words) != 12 or words[7].upper() != "VC1":
                raise SimulationError(f"the top's fd instance does not drive VC1 on its seventh pin: {line}")
            words[7] = "VC1_FD"
            probes.append("vprobe_fd VC1_FD VC1 dc 0")
            found += 1
        if supplies and words and words[0].lower().startswith("x"):
            instance, block = words[0].lower(), words[-1].lower()
            for index, word in enumerate(words[1:-1], start=1):
                if word.upper() in SUPPLY_PINS:
                    words[index] = f"{word.upper()}_{instance}"
                    probes.append(f"vsupply_{block}_{word.lower()} {word.upper()} {words[index]} dc 0")
        lines += [" ".join(words)] + probes if probes else [line]
    if found != 1:
        raise SimulationError(f"the top holds {found} fd instances, not one")
    return "\n".join(lines) + "\n"


def block_power(run, start, stop):
    """Mean power of each block of the top (mW) from its supply probes, which carry the
    current from the rail into the block; their sum must be the supplies' own."""
    powers = defaultdict(float)
    for name in run.waves:
        found = re.fullmatch(r"i\(v\.xpll\.vsupply_(\w+)_vdd[ad]\)", name)
        if found:
            powers[found.group(1)] += run.vdd * measure.mean(run.time, run.waves[name], start, stop) * 1e3
    if not powers:
        raise SimulationError("the run holds no supply probe of a block")
    total = run.power(start, stop) * 1e3
    if abs(sum(powers.values()) - total) > 1e-3 * total:
        raise SimulationError(f"the blocks' supply probes give {sum(powers.values()):.4f} mW, "
                              f"the supplies {total:.4f} mW")
    return dict(powers)


def settle_top():
    """The bench's top with the oscillator and dividers replaced by the fitted model."""
    lines = []
    for line in bench_top().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word in BEHAVIOURAL:
            continue
        line = re.sub(r"\.subckt esparl_pll\b", ".subckt esparl_pll_settle", line)
        line = re.sub(r"\.ends esparl_pll\b", ".ends esparl_pll_settle", line)
        lines.append(line)
        if word == "xlf":
            lines.append("xbeh VCTRL I IB Q QB DIVCLK VDDD VSS vcodiv_fit")
    return "\n".join(lines) + "\n"


def deck(band, icp_code, vctrl, ref_delay, loop_enable, behavioural=None, state=None):
    """Bench around the top: supplies, IREF, REF through 50 ohm, static codes. A run that
    carries on from an earlier one takes every node from `state` (.ic lines) instead of the
    preset control voltage; LOOP_EN is high throughout where `loop_enable` is None."""
    vdd = "{vdd}"
    lines = []
    if behavioural is None:
        lines.append(bench_top(supplies=True))
        top = "esparl_pll"
    else:
        lines.append(behavioural)
        lines.append(settle_top())
        top = "esparl_pll_settle"
    lines += [
        f"vvdda VDDA 0 {vdd}",
        f"vvddd VDDD 0 {vdd}",
        f"vvdd_bench vdd_bench 0 {vdd}",
        "iiref vdd_bench IREF dc {iref_ua*1e-6}",
        f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.6g} 100p 100p 9.9n 20n)",
        "rref ref_src REF 50",
        # EN is high from the start, so the bias and converter mirrors begin at their operating
        # point; their gate nodes carry several pF and would otherwise take some 300 ns to settle.
        f"ven EN 0 {vdd}",
        f"vloop LOOP_EN 0 pwl(0 0 {loop_enable:.6g} 0 {loop_enable + 100e-12:.6g} {vdd})"
        if loop_enable is not None else f"vloop LOOP_EN 0 {vdd}",
    ]
    codes = {"BAND": bits(band, 4), "ICP": bits(icp_code, 5), "NSEL": bits(NSEL, 2), "VSET": [0, 0]}
    pins = []
    for name, values in codes.items():
        for index, value in enumerate(values):
            lines.append(f"v{name.lower()}{index} {name}{index} 0 {vdd if value else 0}")
            pins.append(f"{name}{index}")
    lines += [
        f"xpll VDDA VDDD 0 REF IREF EN {' '.join(pins)} LOOP_EN CLKOUT REFCLK DIVCLK PHOK {top}",
        "cl_clkout CLKOUT 0 100f",
        "cl_refclk REFCLK 0 50f",
        "cl_divclk DIVCLK 0 10f",
        "cl_phok PHOK 0 5f",
        "rl_clkout CLKOUT 0 100meg",
    ]
    if state is not None:
        lines += state
        return "\n".join(lines) + "\n"
    lines.append(f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.vc1)={vctrl:.5f} v(xpll.vcp)={vctrl:.5f}")
    if behavioural is not None:
        lines.append(".ic v(xpll.xbeh.ph)=0")
    else:
        # one ring node held low in the operating point starts the ring at once
        lines.append(".ic v(xpll.xvco.r1)=0")
    return "\n".join(lines) + "\n"


def saves(behavioural):
    names = ["v(xpll.refi)", "v(xpll.i)", "v(xpll.q)", "v(xpll.vctrl)", "v(xpll.vc1)",
             "i(vvdda)", "i(vvddd)", "i(v.xpll.vprobe_fd)", "v(ref)"]
    if behavioural:
        names.append("v(xpll.xbeh.ph)")
    else:
        names.append("v(xpll.vco)")
        names += [f"i(v.xpll.{line.split()[0]})" for line in bench_top(supplies=True).splitlines()
                  if line.startswith("vsupply_")]
    return names


def tran(stop, step):
    return f"tran {step} {stop:.6g} 0 {step}"


class Run:
    """Edges and per-cycle figures of one loop transient."""

    def __init__(self, waves, vdd, start, behavioural, offset=0.0):
        self.waves = waves
        # a run that carries on from another counts time from the first run's start
        self.time = waves["time"] + offset
        self.vdd = vdd
        level = vdd / 2
        self.refi = measure.crossings(self.time, waves["v(xpll.refi)"], level, "rise", start)
        self.i_fall = measure.crossings(self.time, waves["v(xpll.i)"], level, "fall")
        if self.refi.size < 2 or self.i_fall.size < 2:
            raise SimulationError("the loop run has too few REFI or I edges")
        offsets = measure.nearest_offsets(self.refi, self.i_fall)
        keep = np.abs(offsets) < T_REF / 2
        self.ref_edges = self.refi[keep]
        self.errors = -offsets[keep]
        # oscillator cycles in each feedback cycle, between the I falls that meet the REF
        # edges; counting between REF edges instead would read 19 or 21 whenever the loop's
        # correction slides an oscillator edge across a REF edge
        feedback = self.ref_edges - self.errors
        if behavioural:
            cycles = (self.time / T_REF + waves["v(xpll.xbeh.ph)"]) * RATIO
            self.counts = np.round(np.diff(np.interp(feedback, self.time, cycles)))
        else:
            vco = measure.crossings(self.time, waves["v(xpll.vco)"], level, "rise")
            self.counts = np.diff(np.searchsorted(vco, feedback))

    def tail(self, cycles=TAIL_CYCLES):
        if self.errors.size < cycles + 1:
            raise SimulationError(f"the run holds {self.errors.size} reference cycles, "
                                  f"fewer than {cycles + 1}")
        return self.ref_edges[-(cycles + 1)], self.ref_edges[-1]

    def locked(self, cycles=TAIL_CYCLES):
        errors = self.errors[-(cycles + 1):]
        counts = self.counts[-cycles:]
        drift = abs(drift_rate(errors))
        return int(np.all(counts == RATIO) and drift < DRIFT and abs(np.mean(errors)) < 1e-9), drift

    def charge(self, start, stop):
        return measure.charge(self.time, self.waves["i(v.xpll.vprobe_fd)"], start, stop)

    def power(self, start, stop):
        return measure.supply_power(self.time, self.vdd, [self.waves["i(vvdda)"], self.waves["i(vvddd)"]],
                                    start, stop)


def alignment(bench, waves, late, after=FREE_RUNNING):
    """REF pin delay that puts REFI `late` after the last I fall of a free-running run, the
    time to raise LOOP_EN, and that I fall; edges are read from `after` on."""
    time_axis = waves["time"]
    level = bench.vdd / 2
    ref_pin = measure.crossings(time_axis, waves["v(ref)"], level, "rise")
    refi = measure.crossings(time_axis, waves["v(xpll.refi)"], level, "rise")
    i_fall = measure.crossings(time_axis, waves["v(xpll.i)"], level, "fall", after)
    # The transistor check's prerun holds one and a half I periods after its free-running
    # time, so one I fall is all that it is sure to show there.
    if ref_pin.size < 2 or refi.size < 2 or i_fall.size < 1:
        raise SimulationError("the free-running prerun shows no divider or REF activity")
    ref_to_refi = float(np.median(measure.edge_delays(ref_pin, refi)))
    target = float(i_fall[-1])
    return ref_to_refi, target


def schedule(ref_to_refi, target, late):
    # LOOP_EN rises in Q's low phase, 10 ns ahead of I's fall
    enable = target - 10e-9
    delay = (target + late - ref_to_refi) % T_REF
    return delay, enable


def prepare(bench):
    """Block runs whose figures the loop reads (the pd window and converter curves, the
    loop_filter's elements and VSET levels, the bias DAC's currents and the tuning curves
    over that window), and the fitted case's loop at the band and ICP code that esparl_ctrl's
    search and trim set at N = 20 from the case's counts."""
    oscillator = block_bench(bench, "vco")
    with ThreadPoolExecutor(max_workers=3) as pool:
        window = pool.submit(pd.dc_window, bench, bench.corner.iref_ua)
        lf = pool.submit(run_block, bench, "loop_filter", model_inputs=True)
        bias = pool.submit(run_block, bench, "bias", codes_only=True)
        dc, lf, bias = window.result(), lf.result(), bias.result()
    (low, high), _, _, up_dn_ratio = dc["mid"]
    curves = fit.converter_curves(read_raw(Path(bench.rundir) / "pd_dc.raw"), dc, bench.vdd)
    window = fit.tuning_window({"vctrl_low_v": low, "vctrl_high_v": high}, lf)
    volts_window = list(np.linspace(window[0], window[1], vco_block.LEVELS))
    # The loop's band and its neighbour across 1.0 GHz, each run after the bands before it in
    # its chain and sized as the sweep of every band sizes it, so the settling runs'
    # behavioural oscillator takes the sweep's curve to the last digit. A search sized from
    # the nearest band run moved that curve slightly, and at ss the start from REF 8 ns early
    # then did not settle.
    table, _ = vco_block.find_bands(oscillator, volts_window, [RATIO * F_REF], exact=True)

    # the trim, with any band that it reads beyond the search's pair run the same way
    trim_k = fit.rtl_trim_constant()
    for _ in range(vco_block.BANDS):
        case = fit.lock_case(table, lf, bias, up_dn_ratio, curves)
        try:
            trimmed = fit.trim(case, RATIO, trim_k)
            break
        except fit.MissingBand as missing:
            bands, period = vco_block.chain_prefix(table, missing.band)
            table.update(vco_block.sweep_bands(oscillator, bands, volts_window, period, check_off=False)[0])
    else:
        raise SimulationError("the trim asked for more bands than there are")
    band, vctrl, code = trimmed["band"], trimmed["vctrl"], trimmed["code"]
    model = fit.loop_for(case, band, code, RATIO, vcp=vctrl)
    try:
        crossover, margin, bandwidth = model.margins(vctrl)
    except ValueError as error:
        raise SimulationError(f"the fitted loop at band {band}, ICP {code}: {error}") from None
    cpu = (sum(oscillator.cpu_seconds.values()) + sum(lf["_cpu_seconds"].values())
           + sum(bias["_cpu_seconds"].values()) + bench.cpu_seconds["pd_dc"])
    return {"band": band, "vctrl": vctrl, "code": code, "model": model, "table": fit.table(case, band),
            "case": case, "trim": {**trimmed, "trim_k": trim_k}, "crossover": crossover, "margin": margin,
            "bandwidth": bandwidth, "cpu": cpu, "bands_run": sorted(table)}


def plan(model, vctrl, late):
    """From the model's response to a start with REF `late`: the cycle where its drift stays
    under 2 ps a cycle, the first cycle from which a single exponential describes it (the
    slow mode alone is left), that mode's time constant, and the run's length. The run
    covers the fit window after the single-mode onset and never ends before the model's
    settling plus the ten judged cycles and the transistor loop's margin."""
    response = model.simulate(vctrl, late, MODEL_CYCLES)
    predicted = response["phase_error"]
    settle = settling_cycles(predicted, DRIFT, TAIL_CYCLES)
    if settle is None:
        raise SimulationError(f"the model does not settle within {MODEL_CYCLES} cycles from REF "
                              f"{late * 1e9:+.0f} ns; the transistor run would not either")
    final = float(np.mean(predicted[-TAIL_CYCLES:]))
    for first in range(0, predicted.size - FIT_WINDOW, ONSET_STEP):
        fit = measure.exponential_tail(predicted[first:first + FIT_WINDOW], TIME_CONSTANTS)
        if fit["rms"] < ONSET_RMS and abs(fit["final"] - final) < ONSET_ERROR:
            break
    else:
        raise SimulationError(f"the model's response from REF {late * 1e9:+.0f} ns never narrows "
                              "to one slow mode")
    cycles = max(first + FIT_WINDOW, settle + TAIL_CYCLES + EXTRA_CYCLES)
    if cycles > MAX_CYCLES:
        raise SimulationError(f"the model needs {cycles} cycles from REF {late * 1e9:+.0f} ns, "
                              f"over the bench's {MAX_CYCLES}")
    acting = np.flatnonzero(np.abs(response["fd_charge"]) > FD_ACTIVE)
    fd_end = int(acting[-1]) if acting.size else None
    return {"settle": settle, "first": first, "tau": fit["tau"], "cycles": cycles, "predicted": predicted,
            "fd_end": fd_end}


def settled_error(errors, first, tau):
    """Static error of one run, read where it has settled. Where one exponential fitted from
    cycle `first` follows the run within 3 ps RMS (its time constant searched between half
    and twice the model's), the static error is its asymptote. REFI's edges alone scatter by
    about 2 ps from cycle to cycle, so a tighter bound would refuse clean runs. A run that
    stops short of the exponential is read as the mean of its last ten cycles if they lie
    within 1 ps of it and drift by under 0.2 ps a cycle. Any other run has not settled."""
    if errors.size < first + FIT_WINDOW // 2:
        raise SimulationError(f"the run holds {errors.size} cycles, too few to fit from cycle {first}")
    fit = measure.exponential_tail(errors[first:], tau * np.geomspace(0.5, 2.0, 49))
    last = errors[-TAIL_CYCLES:]
    flat = bool(np.max(np.abs(last - np.mean(last))) < FLAT_BAND and abs(drift_rate(last)) < FLAT_DRIFT)
    if fit["rms"] < FIT_RMS:
        fit.update(static=fit["final"], settled=1, reading="fit")
    elif flat:
        fit.update(static=float(np.mean(last)), settled=1, reading="flat")
    else:
        fit.update(static=float(np.mean(last)), settled=0, reading="not settled")
    return fit


def model_error(model_errors, run_errors, static):
    """RMS difference of the phase-error responses about their final values, as a share of
    the transistor response's RMS. The model has no static offset, so the run's settled
    static error is taken off first."""
    count = min(model_errors.size, run_errors.size)
    if count < 2 * TAIL_CYCLES:
        raise SimulationError(f"only {count} cycles to compare the model with the loop")
    response = run_errors[:count] - static
    difference = model_errors[:count] - response
    return 100 * float(np.sqrt(np.mean(difference ** 2)) / np.sqrt(np.mean(response ** 2)))


def refi_edges(delay, lag, enable, cycles):
    """REFI's edges from LOOP_EN on, `lag` after those of a REF source delayed by `delay`."""
    first = np.ceil((enable - lag - delay) / T_REF)
    return delay + lag + (first + np.asarray(cycles)) * T_REF


def handoff_time(delay, enable, ref_to_refi, predicted, cycle):
    """A time midway between feedback edges ahead of the I fall that meets REFI edge `cycle`
    (counted from LOOP_EN), placed from the model's phase error there."""
    return float(refi_edges(delay, ref_to_refi, enable, cycle) - predicted[cycle] - HANDOFF_BEFORE_FALL)


def carried_state(waves, text, oscillator="v(xpll.xbeh.ph)"):
    """.ic lines for every node of a run's last point, bar the nodes that the bench's own
    sources drive and the devices' internal body nodes (m.INSTANCE...#body), which the
    operating point of the next run solves from the rest. The kit's flip-flops name their
    own storage nodes with a '#' too (a_27_47#); those are carried, or the operating point
    could set a detector's flip-flop the other way. The oscillator's node must be among
    them."""
    driven = set(re.findall(r"^v\S*\s+(\S+)\s+0\s", text.lower(), re.M))
    lines = []
    for vector, values in waves.items():
        if not vector.startswith("v(") or vector.startswith("v(m.") or vector[2:-1] in driven:
            continue
        lines.append(f".ic {vector}={values[-1]:.9g}")
    if not any(line.startswith(f".ic {oscillator}=") for line in lines):
        raise SimulationError(f"the run kept no {oscillator} to carry on from")
    return lines


def feedback_falls(time, phase):
    """I's falls of the behavioural divider, where REF cycles plus the phase node pass k + 1/2."""
    cycles = time / T_REF + phase
    halves = np.arange(np.ceil(cycles[0] - 0.5), np.floor(cycles[-1] - 0.5) + 1) + 0.5
    index = np.clip(np.searchsorted(cycles, halves), 1, cycles.size - 1)
    share = (halves - cycles[index - 1]) / (cycles[index] - cycles[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def acquisition_cycles(waves, refi, node_delay):
    """Per-cycle errors and feedback edges of the acquisition run, from its phase node on the
    1 ns grid (I's falls found that way sit within 0.1 ps of those of a 50 ps run) and the
    REF source's own edges, for the REFI edges in `refi`."""
    falls = feedback_falls(waves["time"], waves["v(xpll.xbeh.ph)"]) + node_delay
    errors = -measure.nearest_offsets(refi, falls)
    return errors, refi - errors


def divided_cycles(time, phase, at):
    """Oscillator cycles counted by the behavioural divider up to the times `at`."""
    return np.interp(at, time, (time / T_REF + phase) * RATIO)


def range_handoff(plan_item):
    """The hand-off cycle of a start that leaves the detector's range: RANGE_MARGIN cycles
    before the model's last cycle with FD charge."""
    if plan_item["fd_end"] is None:
        raise SimulationError("the model's response turns the FD on in no cycle, so the start "
                              "has no acquisition to hand off from")
    return max(MIN_COARSE_CYCLES, plan_item["fd_end"] - RANGE_MARGIN)


def settling_run(bench, name, setup, behavioural, timing, late, plan_item, handoff=None):
    """Acquisition at the coarse tolerance, then the settling run proper from its last point;
    their cycles are joined into one record. The hand-off comes FINE_CYCLES before the
    planned end lengthened by ACQUIRE_EXTRA, or at cycle `handoff` with the run ending at
    the planned end."""
    ref_to_refi, target = timing
    delay, enable = schedule(ref_to_refi, target, late)
    if handoff is None:
        cycles = plan_item["cycles"] + ACQUIRE_EXTRA
        handoff = max(MIN_COARSE_CYCLES, cycles - FINE_CYCLES)
    else:
        cycles = plan_item["cycles"]
        if not MIN_COARSE_CYCLES <= handoff < cycles - FINE_ONSET:
            raise SimulationError(f"{name}: hand-off at cycle {handoff} leaves no settling run "
                                  f"in {cycles} cycles")
    t_hand = handoff_time(delay, enable, ref_to_refi, plan_item["predicted"], handoff)
    grid = t_hand / round(t_hand / COARSE_GRID)
    text = deck(setup["band"], setup["code"], setup["vctrl"], delay, enable, behavioural)
    coarse = bench.run(f"{name}_acquire", text, f"tran {grid:.9g} {t_hand:.9g} 0 {COARSE_STEP}", ["all"],
                       options=COARSE_OPTIONS, timeout=3 * 3600)
    if abs(coarse["time"][-1] - t_hand) > 1e-12:
        raise SimulationError(f"{name}_acquire ends at {coarse['time'][-1]:.6g} s, "
                              f"not at the hand-off {t_hand:.6g} s")
    volts, freqs = setup["table"]
    carried = behavioural_vcodiv("vcodiv_fit", volts, freqs, RATIO, time_offset=t_hand)
    fine_text = deck(setup["band"], setup["code"], setup["vctrl"], (delay - t_hand) % T_REF, None, carried,
                     state=carried_state(coarse, text))
    waves = bench.run(name, fine_text, tran((cycles - handoff) * T_REF, SETTLE_STEP), saves(True),
                      options=SETTLE_OPTIONS, timeout=3 * 3600)
    run = Run(waves, bench.vdd, t_hand, True, offset=t_hand)
    phase = waves["v(xpll.xbeh.ph)"]
    # I's pin lags the phase node's own fall by its 300 ohm and load; the settling run measures it
    feedback = run.ref_edges - run.errors
    node_delay = -float(np.median(measure.nearest_offsets(feedback, feedback_falls(run.time, phase))))
    # REFI follows the REF source's own edges by the 50 ohm, the edge's half rise and the
    # buffer; the settling run gives that lag too
    lag = float((run.ref_edges[0] - t_hand - (delay - t_hand) % T_REF) % T_REF)
    refi = refi_edges(delay, lag, enable, np.arange(handoff))
    errors, coarse_feedback = acquisition_cycles(coarse, refi, node_delay)
    counted = np.concatenate([divided_cycles(coarse["time"], coarse["v(xpll.xbeh.ph)"], coarse_feedback),
                              divided_cycles(run.time, phase, feedback)])
    run.handoff = handoff
    run.node_delay = node_delay
    run.ref_edges = np.concatenate([refi, run.ref_edges])
    run.errors = np.concatenate([errors, run.errors])
    run.counts = np.round(np.diff(counted))
    # VCTRL through both runs, for the record
    run.vctrl_trace = (np.concatenate([coarse["time"], run.time[1:]]),
                       np.concatenate([coarse["v(xpll.vctrl)"], waves["v(xpll.vctrl)"][1:]]))
    run.enable = enable
    return run


def continuous_run(bench, name, setup, behavioural, timing, late, cycles):
    """One settling run at reltol 1e-4 and 50 ps steps from LOOP_EN to its end."""
    ref_to_refi, target = timing
    delay, enable = schedule(ref_to_refi, target, late)
    stop = enable + cycles * T_REF
    waves = bench.run(name, deck(setup["band"], setup["code"], setup["vctrl"], delay, enable, behavioural),
                      tran(stop, SETTLE_STEP), saves(True), options=SETTLE_OPTIONS, timeout=3 * 3600)
    run = Run(waves, bench.vdd, enable, True)
    run.enable = enable
    return run


def settle(bench, name, setup, behavioural, late, cycles):
    """Prerun and settling run of one start, for a script that closes the loop once."""
    prerun = bench.run(f"{name}_prerun", deck(setup["band"], setup["code"], setup["vctrl"], 10e-9, 1.0,
                                              behavioural), tran(PRERUN, SETTLE_STEP), saves(True),
                       options=SETTLE_OPTIONS)
    return continuous_run(bench, name, setup, behavioural, alignment(bench, prerun, 0.0), late, cycles)


def transistor_run(bench, name, setup, late, cycles):
    """The loop on transistors alone from REF `late`. A free-running prerun tunes VCTRL to
    1.0 GHz, and the run carries on from the prerun's last point with REF retimed and
    LOOP_EN raised 10 ns ahead of the I fall that REF is late to."""
    band, code, vctrl = setup["band"], setup["code"], setup["vctrl"]
    text = deck(band, code, vctrl, CHECK_PRERUN_REF, 1.0)
    with ThreadPoolExecutor(max_workers=2) as pool:
        slope_run = pool.submit(bench.run, f"{name}_slope", deck(band, code, vctrl - CHECK_SLOPE_STEP,
                                                                 CHECK_PRERUN_REF, 1.0),
                                tran(CHECK_PRERUN, TRANSISTOR_STEP), ["v(xpll.vco)"])
        prerun = bench.run(f"{name}_prerun", text, tran(CHECK_PRERUN, TRANSISTOR_STEP), ["all"])
        slope_run = slope_run.result()
    level = bench.vdd / 2
    aim = RATIO * F_REF
    frequency = measure.frequency(prerun["time"], prerun["v(xpll.vco)"], level, after=CHECK_FREE_RUNNING)
    lower = measure.frequency(slope_run["time"], slope_run["v(xpll.vco)"], level, after=CHECK_FREE_RUNNING)
    kvco = (frequency - lower) / CHECK_SLOPE_STEP
    if not kvco > 0:
        raise SimulationError(f"{name}: the ring runs no faster {CHECK_SLOPE_STEP * 1e3:.0f} mV higher "
                              f"({lower / 1e9:.5f} and {frequency / 1e9:.5f} GHz)")
    ref_to_refi, last_fall = alignment(bench, prerun, late, CHECK_FREE_RUNNING)
    state = carried_state(prerun, text, "v(xpll.vco)")
    rate = frequency
    if abs(frequency - aim) > TUNE_TOLERANCE * aim:
        # The tuning table is interpolated between points 0.25 V apart and can be 0.5% off,
        # so the filter nodes move by the error over the Kvco that the two preruns measure.
        vctrl -= (frequency - aim) / kvco
        state = retuned(state, vctrl)
        rate = aim
    target = next_fall(last_fall, float(prerun["time"][-1]), frequency, rate, CHECK_FIRST_FALL)
    delay, enable = schedule(ref_to_refi, target, late)
    stop = enable + cycles * T_REF
    waves = bench.run(name, deck(band, code, vctrl, delay, enable, state=state), tran(stop, TRANSISTOR_STEP),
                      saves(False), timeout=4 * 3600)
    run = Run(waves, bench.vdd, enable, False)
    try:
        # an even count of periods, since div2 loads alternate cycles differently
        tuned = vco_block.window_frequency(run.time, waves["v(xpll.vco)"], level, CHECK_SETTLE, enable,
                                           minimum_periods=10)
    except measure.MeasureError as error:
        raise SimulationError(f"{name}: {error} before LOOP_EN") from None
    if abs(tuned / aim - 1) > CHECK_TOLERANCE:
        raise SimulationError(f"{name}: the oscillator runs free at {tuned / 1e9:.5f} GHz before LOOP_EN, "
                              f"over {CHECK_TOLERANCE:.1%} off 1 GHz")
    run.enable = enable
    run.vctrl = vctrl
    run.tuning = (frequency, tuned)
    run.kvco = kvco
    run.kvco_volts = (setup["vctrl"] - CHECK_SLOPE_STEP, setup["vctrl"])
    return run


def retuned(state, vctrl):
    """Carried .ic lines with every node of the filter's own level moved to `vctrl` (VCTRL,
    VC1, VCP, the FD probe's VC1_FD and the bodies of R1 and R3) and the oscillator's bias
    chain left to the operating point. A filter node left at the old level would pull the
    rest back (VC1_FD through the zero-volt probe). The bias chain follows VCTRL, and carried
    at the old level it kicked VCTRL by 1.1 mV through the converter's gate capacitance when
    released; the ring, its starved rails and the bank nodes keep their state."""
    moved = 0
    lines = []
    for line in state:
        node = line[len(".ic v("):line.index(")=")]
        if node.startswith("xpll.xvco.") and not re.fullmatch(RING_STATE, node[len("xpll.xvco."):]):
            continue
        if node in FILTER_NODES or node.startswith(FILTER_BODIES):
            line = f".ic v({node})={vctrl:.6f}"
            moved += node in FILTER_NODES
        lines.append(line)
    if moved != len(FILTER_NODES):
        raise SimulationError(f"the carried state holds {moved} of the filter's {len(FILTER_NODES)} nodes")
    return lines


def next_fall(last_fall, handoff, frequency, rate, earliest):
    """The first I fall at least `earliest` after a hand-off, in the carried-on run's time.
    The prerun's last I fall came at `last_fall` with the oscillator at `frequency`; from
    the hand-off it runs at `rate`."""
    if not (last_fall < handoff and frequency > 0 and rate > 0):
        raise SimulationError("the prerun gives no I fall ahead of its hand-off")
    left = (last_fall + RATIO / frequency - handoff) * frequency
    if left <= 0:
        raise SimulationError("the prerun missed an I fall ahead of its hand-off")
    first = left / rate
    period = RATIO / rate
    return first + period * max(0, int(np.ceil((earliest - first) / period)))


def check_chain(bench, setup):
    """Ten reference cycles on transistors alone, started in lock with REF 1 ns late, from
    the VCTRL that its own prerun tunes to 1.0 GHz; then the detector's mismatch seeds, one
    at a time, so the bench keeps to four ngspice runs at once."""
    check = transistor_run(bench, "check", setup, CHECK_LATE, TAIL_CYCLES + 1.5)
    mismatch = run_block(bench, "pd_mismatch", workers=1)
    return check, mismatch


def read_start(name, item, plan_item):
    """Lock, settled static error and FD charge of one settling run."""
    locked, drift = item.locked()
    # only the settling run proper is read, from where the hand-off's own transient has passed
    start = max(plan_item["first"], getattr(item, "handoff", 0) + FINE_ONSET)
    fit = settled_error(item.errors, start, plan_item["tau"])
    first, last = item.tail()
    item.fit = fit
    item.start_locked = int(locked and fit["settled"])
    item.fd_charge = abs(item.charge(first, last))
    if hasattr(item, "handoff"):
        print(f"note: {name}: acquisition at the default tolerance to cycle {item.handoff}, then {item.errors.size - item.handoff} "
              f"cycles at reltol 1e-4; I's pin lags the phase node by {item.node_delay * 1e12:.1f} ps")
    print(f"note: {name}: locked {locked}, drift {drift * 1e12:.2f} ps a cycle, static {fit['static'] * 1e12:+.1f} ps "
          f"({fit['reading']}; last ten cycles {np.mean(item.errors[-TAIL_CYCLES:]) * 1e12:+.1f} ps, fit from cycle "
          f"{start}: asymptote {fit['final'] * 1e12:+.1f} ps, mode {fit['tau']:.0f} cycles, "
          f"RMS {fit['rms'] * 1e12:.2f} ps)")


def check_rules(counts, errors, begin, end):
    """The transistor check's count and sign over its last ten reference cycles. Every count
    must be RATIO, and with REF late at every edge VC1 must end below its level at LOOP_EN
    (`begin`, `end`)."""
    try:
        counts = np.asarray(counts, dtype=float)
        errors = np.asarray(errors, dtype=float)
        begin, end = float(begin), float(end)
    except (TypeError, ValueError) as error:
        raise SimulationError(f"the transistor check's counts or errors are not numbers: {error}") from None
    if errors.size < TAIL_CYCLES:
        raise SimulationError(f"the transistor check holds {errors.size} errors, fewer than {TAIL_CYCLES}")
    if not (np.all(np.isfinite(counts)) and np.all(np.isfinite(errors)) and np.isfinite(begin) and np.isfinite(end)):
        raise SimulationError("the transistor check's counts, errors or VC1 are not finite")
    counts = counts[-TAIL_CYCLES:]
    right_sign = bool(end < begin and np.all(errors[-TAIL_CYCLES:] > 0))
    count_ok = bool(counts.size == TAIL_CYCLES and np.all(counts == RATIO))
    return {"check_count_ok": int(count_ok), "check_sign_ok": int(right_sign)}


def phase_error_ps(statics, sigma_ps):
    """The static phase error row (ps): the largest settled static error of the starts (s)
    in magnitude, plus 3 sigma of the detector's lock-point offset (ps)."""
    try:
        values = np.asarray(statics, dtype=float)
        sigma = float(sigma_ps)
    except (TypeError, ValueError) as error:
        raise SimulationError(f"the static errors or the offset sigma are not numbers: {error}") from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise SimulationError(f"no finite static errors to read the phase error from: {statics!r}")
    if not (np.isfinite(sigma) and sigma >= 0):
        raise SimulationError(f"the detector's offset sigma is {sigma_ps!r} ps")
    return max(abs(value) for value in statics) * 1e12 + 3 * sigma_ps


def kvco_error(ring, model):
    """The ring's Kvco chord against the model's chord over the same two voltages: the
    difference in percent of the model's, as a magnitude and signed."""
    try:
        ring, model = float(ring), float(model)
    except (TypeError, ValueError):
        raise SimulationError(f"the Kvco chords {ring!r} and {model!r} are not numbers") from None
    if not (np.isfinite(ring) and np.isfinite(model) and ring > 0 and model > 0):
        raise SimulationError(f"the Kvco chords must be positive, not {ring} and {model} Hz/V")
    signed = 100 * (ring / model - 1)
    return abs(signed), signed


def kvco_figures(check, model):
    """kvco_error_pct: the transistor check's chord between its two preruns against the
    chord of the model's f(V) between the same two voltages. A slope of the table at one
    point would not do, because two readings of one table differ by the row's size."""
    low, high = check.kvco_volts
    try:
        chord = model.chord(low, high)
    except ValueError as error:
        raise SimulationError(f"the model's Kvco chord: {error}") from None
    magnitude, signed = kvco_error(check.kvco, chord)
    print(f"note: Kvco chord over {low:.4f} to {high:.4f} V: ring {check.kvco / 1e6:.1f} MHz/V on transistors, "
          f"model {chord / 1e6:.1f} MHz/V, {signed:+.2f}%")
    return {"kvco_ring_mhz_v": check.kvco / 1e6, "kvco_model_mhz_v": chord / 1e6,
            "kvco_signed_pct": signed, "kvco_error_pct": magnitude}


def check_figures(check):
    counts = check.counts[-TAIL_CYCLES:]
    vc1 = check.waves["v(xpll.vc1)"]
    begin = np.interp(check.enable, check.time, vc1)
    end = vc1[-1]
    rules = check_rules(check.counts, check.errors, begin, end)
    print(f"note: transistor check: prerun {check.tuning[0] / 1e9:.5f} GHz, Kvco {check.kvco / 1e6:.1f} MHz/V, "
          f"tuned {check.tuning[1] / 1e9:.5f} GHz "
          f"at VCTRL {check.vctrl:.4f} V, REF {check.errors[0] * 1e9:+.2f} ns late at the first edge, "
          f"counts {counts.astype(int).tolist()}, VC1 moved {1e3 * (end - begin):.3f} mV")
    first, last = check.ref_edges[-(TAIL_CYCLES + 1)], check.ref_edges[-1]
    figures = {**rules, "power_mw": check.power(first, last) * 1e3}
    for block, power in sorted(block_power(check, first, last).items()):
        figures[f"power_{block}_mw"] = power
    return figures


def write_record(bench, main, what, setup, compared, runs):
    static = main.fit["static"]
    time, vctrl = getattr(main, "vctrl_trace", (main.time, main.waves["v(xpll.vctrl)"]))
    vctrl_cycle = [measure.mean(time, vctrl, first, last)
                   for first, last in zip(main.ref_edges[:-1], main.ref_edges[1:])]
    record = {"corner": bench.corner.name, "run": what, "band": setup["band"], "icp_code": setup["code"],
              "trim": setup["trim"], "static": static, "ref_edges": (main.ref_edges - main.enable).tolist(),
              "errors": main.errors.tolist(), "model_errors": (compared["phase_error"] + static).tolist(),
              "time": (main.ref_edges[1:] - main.enable).tolist(), "vctrl": vctrl_cycle,
              "starts": {name: {"ref_edges": (item.ref_edges - item.enable).tolist(),
                                "errors": item.errors.tolist(), "static": item.fit["static"],
                                "handoff": getattr(item, "handoff", None)}
                         for name, item in runs.items()}}
    (Path(bench.rundir) / "lock.json").write_text(json.dumps(record))


def run(bench, mode=None):
    mode = mode or "split"
    setup = prepare(bench)
    model = setup["model"]
    trim = setup["trim"]
    print(f"note: trim at N = {RATIO}: band {setup['band']}, counts {trim['mid_count']:.2f} at VSET mid and "
          f"{trim['side_count']:.2f} on the {'low' if trim['side'] < 0 else 'high'} side, chord {trim['chord']:.2f}, "
          f"TRIM_K {trim['trim_k']} / chord = {trim['trim_k'] / trim['chord']:.3f}, ICP code {setup['code']}")
    print(f"note: fitted loop at VCTRL {setup['vctrl']:.4f} V: Icp {model.icp_up * 1e6:.2f} uA, "
          f"crossover {setup['crossover'] / 1e6:.2f} MHz, margin {setup['margin']:.1f} deg, "
          f"-3 dB {setup['bandwidth'] / 1e6:.2f} MHz; preparation CPU {setup['cpu']:.0f} s, "
          f"bands run {setup['bands_run']}")

    def planned(starts):
        plans = {name: plan(model, setup["vctrl"], late) for name, late in starts.items()}
        for name, item in plans.items():
            print(f"note: {name}: in the model the drift settles at cycle {item['settle']} and one slow mode "
                  f"of {item['tau']:.1f} cycles is left from cycle {item['first']}; run of {item['cycles']} cycles")
        return plans

    if mode == "full":
        plans = planned({MODEL_START: STARTS[MODEL_START]})
        with ThreadPoolExecutor(max_workers=2) as pool:
            mismatch = pool.submit(run_block, bench, "pd_mismatch", workers=1)
            item = transistor_run(bench, f"full_{MODEL_START}", setup, STARTS[MODEL_START],
                                  plans[MODEL_START]["cycles"])
            mismatch = mismatch.result()
        runs = {MODEL_START: item}
        check = item
        what = "whole transistor loop from REF 2 ns late"
    else:
        volts, freqs = setup["table"]
        behavioural = behavioural_vcodiv("vcodiv_fit", volts, freqs, RATIO)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            check = pool.submit(check_chain, bench, setup)
            # One free-running prerun serves every start: the oscillator runs alone until
            # LOOP_EN, so each settling run repeats it exactly up to there.
            prerun = pool.submit(bench.run, "settle_prerun",
                                 deck(setup["band"], setup["code"], setup["vctrl"], 10e-9, 1.0, behavioural),
                                 tran(PRERUN, SETTLE_STEP), saves(True), options=SETTLE_OPTIONS)
            plans = planned(STARTS)
            timing = alignment(bench, prerun.result(), 0.0)
            jobs = {name: pool.submit(continuous_run, bench, f"settle_{name}", setup, behavioural, timing,
                                      STARTS[name], plans[name]["cycles"])
                    if name in FINE_STARTS else
                    pool.submit(settling_run, bench, f"settle_{name}", setup, behavioural, timing,
                                STARTS[name], plans[name],
                                range_handoff(plans[name]) if name in RANGE_STARTS else None)
                    for name in STARTS}
            runs = {name: job.result() for name, job in jobs.items()}
            check, mismatch = check.result()
        what = "settling run from REF 2 ns late, behavioural oscillator and dividers"

    for name, item in runs.items():
        read_start(name, item, plans[name])
    statics = [item.fit["static"] for item in runs.values()]
    spread = max(statics) - min(statics)
    figures = {
        "static_error_ps": [value * 1e12 for value in statics],
        "static_spread_ps": spread * 1e12,
        "static_settled": [item.fit["settled"] for item in runs.values()],
        "start_locked": [item.start_locked for item in runs.values()],
        "fd_charge_fc": [item.fd_charge * 1e15 for item in runs.values()],
    }
    # the row adds 3 sigma of the detector's mismatch offset to the magnitude, never a signed sum
    sigma = mismatch["pd_offset_sigma_ps"]
    figures["pd_offset_sigma_ps"] = sigma
    figures["pd_mismatch_count"] = mismatch["pd_mismatch_count"]
    figures["phase_error_ps"] = phase_error_ps(statics, sigma)

    main = runs[MODEL_START]
    compared = model.simulate(setup["vctrl"], float(main.errors[0]) - main.fit["static"], main.errors.size + 2)
    figures["model_error_pct"] = model_error(compared["phase_error"], main.errors, main.fit["static"])
    figures.update(kvco_figures(check, model))
    if mode == "full":
        first, last = main.tail()
        figures["power_mw"] = main.power(first, last) * 1e3
        figures["locked"] = main.start_locked
    else:
        figures.update(check_figures(check))
        figures["locked"] = int(all(item.start_locked for item in runs.values()) and spread < SPREAD_LIMIT
                                and figures["check_count_ok"] and figures["check_sign_ok"])
        print("note: static errors, fd_charge_fc and model_error_pct come from the settling runs with the "
              "oscillator and dividers behavioural; counts, sign, power_mw and the ring's Kvco from the "
              "transistor check")
    print(f"note: {cpu_note(bench)}")
    mismatch_cpu = [log_times(path.read_text(errors="replace")).get("analysis", 0.0)
                    for path in sorted((Path(bench.rundir) / "pd_mismatch").rglob("*.log"))]
    print(f"note: pd mismatch seeds: {len(mismatch_cpu)} runs, ngspice analysis {sum(mismatch_cpu):.0f} s, "
          f"mean offset {np.mean(mismatch['_offsets_s']) * 1e12:+.1f} ps")
    parts = {"preparation": setup["cpu"],
             "settling starts": sum(value for key, value in bench.cpu_seconds.items() if key.startswith("settle")),
             "transistor check": sum(value for key, value in bench.cpu_seconds.items()
                                     if key.startswith(("check", "full"))),
             "seeds": mismatch["_cpu_s"]}
    print("note: ngspice CPU by part: " + ", ".join(f"{key} {value:.0f} s" for key, value in parts.items())
          + f", all {sum(parts.values()):.0f} s")
    write_record(bench, main, what, setup, compared, runs)
    return figures
