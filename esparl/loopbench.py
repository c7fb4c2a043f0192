"""The loop bench: Esparl closed around its transistor blocks at 1.0 GHz (N = 20).

Each run starts from a preset band and control voltage that this run derives from its
own oscillator bench, with REF 2 ns late on I's falling edge, and ends once the phase
error has drifted by less than 2 ps a cycle for ten cycles, never before the model's
settling time. REF is aligned by a short free-running run first (LOOP_EN low), which
finds I's edges; the loop run repeats it exactly up to LOOP_EN.

In split mode the settling run uses the phase-domain oscillator and dividers of
esparl.model, fitted to this corner's oscillator bench, and ten reference cycles on
transistors alone, started in lock, show the count and the sign of the correction.
"""

import json
import re
import time
from pathlib import Path

import numpy as np

from esparl import measure
from esparl.bench import F_REF, band_for, kvco_at, run_block, window_of
from esparl.model import Filter, Loop, behavioural_vcodiv, drift_rate, settling_cycles
from esparl.spice import ROOT, SimulationError

# Full transistor loop at tt took over 30 minutes of CPU; see doc/loop-cpu.md.
DEFAULT_MODE = "split"
RATIO = 20
NSEL = {12: 0, 16: 1, 20: 2}[RATIO]
T_REF = 1 / F_REF
REF_LATE = 2e-9
LOCK_TEST_LATE = 1e-9
HANDOVER_STARTS = (-8e-9, 8e-9)
PRERUN = 150e-9
TAIL_CYCLES = 10
DRIFT = 2e-12
MAX_CYCLES = 400
MODEL_CYCLES = 1500
TUNE_ATTEMPTS = 2
TUNE_TOLERANCE = 3e-4
TOP = ROOT / "analog" / "esparl_pll.spice"
BEHAVIOURAL = ("xvco", "xout", "xdiv2", "xdiv345", "xqdiv", "cw_vco", "cw_ck2", "cw_ck2b")


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def settle_top():
    """The top netlist with the oscillator and dividers replaced by the fitted model."""
    lines = []
    for line in TOP.read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word in BEHAVIOURAL:
            continue
        line = re.sub(r"\.subckt esparl_pll\b", ".subckt esparl_pll_settle", line)
        line = re.sub(r"\.ends esparl_pll\b", ".ends esparl_pll_settle", line)
        lines.append(line)
        if word == "xlf":
            lines.append("xbeh VCTRL I IB Q QB DIVCLK VDDD VSS vcodiv_fit")
    return "\n".join(lines) + "\n"


def deck(band, icp_code, vctrl, ref_delay, loop_enable, behavioural=None):
    """Bench around the top: supplies, IREF, REF through 50 ohm, static codes."""
    vdd = "{vdd}"
    lines = []
    if behavioural is None:
        lines.append(f".include {TOP}")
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
        f"vloop LOOP_EN 0 pwl(0 0 {loop_enable:.6g} 0 {loop_enable + 100e-12:.6g} {vdd})",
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
        f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.vc1)={vctrl:.5f} v(xpll.vcp)={vctrl:.5f}",
    ]
    if behavioural is not None:
        lines.append(".ic v(xpll.xbeh.ph)=0")
    else:
        # one ring node held low in the operating point starts the ring at once
        lines.append(".ic v(xpll.xvco.r1)=0")
    return "\n".join(lines) + "\n"


def saves(behavioural):
    names = ["v(xpll.refi)", "v(xpll.i)", "v(xpll.q)", "v(xpll.vctrl)", "v(xpll.vc1)",
             "i(vvdda)", "i(vvddd)", "i(v.xpll.vprobe_fd)", "v(ref)"]
    names.append("v(xpll.xbeh.ph)" if behavioural else "v(xpll.vco)")
    return names


class Run:
    """Edges and per-cycle figures of one loop transient."""

    def __init__(self, waves, vdd, start, behavioural):
        self.waves = waves
        self.time = waves["time"]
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


def align(bench, name, band, icp_code, vctrl, behavioural, late, kvco=None):
    """Free-running prerun: returns the REF pin delay that puts REFI `late` after an I fall
    near the end of the prerun, the time to raise LOOP_EN, and the control voltage. On the
    transistor oscillator the prerun also measures the frequency and moves VCTRL by the
    error over Kvco (up to two more preruns), because the tuning table is interpolated
    between points 0.3 V apart and can be 0.5% off."""
    for attempt in range(TUNE_ATTEMPTS + 1):
        waves = bench.run(f"{name}_align{attempt}", deck(band, icp_code, vctrl, 10e-9, 1.0, behavioural),
                          f"tran 20p {PRERUN:.6g}", saves(behavioural))
        time_axis = waves["time"]
        level = bench.vdd / 2
        if behavioural is not None or kvco is None:
            break
        frequency = measure.frequency(time_axis, waves["v(xpll.vco)"], level, after=60e-9)
        error = frequency - RATIO * F_REF
        if abs(error) < TUNE_TOLERANCE * RATIO * F_REF:
            break
        if attempt == TUNE_ATTEMPTS:
            raise SimulationError(f"{name}: the oscillator stays {error / 1e6:+.2f} MHz off 1 GHz "
                                  f"after {TUNE_ATTEMPTS} corrections of VCTRL")
        vctrl -= error / kvco
    ref_pin = measure.crossings(time_axis, waves["v(ref)"], level, "rise")
    refi = measure.crossings(time_axis, waves["v(xpll.refi)"], level, "rise")
    i_fall = measure.crossings(time_axis, waves["v(xpll.i)"], level, "fall", 60e-9)
    if ref_pin.size < 2 or refi.size < 2 or i_fall.size < 2:
        raise SimulationError(f"{name}: the free-running prerun shows no divider or REF activity")
    ref_to_refi = float(np.median(measure.edge_delays(ref_pin, refi)))
    target = i_fall[-1]
    # LOOP_EN rises in Q's low phase, 10 ns ahead of I's fall
    enable = target - 10e-9
    delay = (target + late - ref_to_refi) % T_REF
    return delay, enable, target, vctrl


def transient(bench, name, band, icp_code, vctrl, behavioural, late, stop, kvco=None):
    delay, enable, target, vctrl = align(bench, name, band, icp_code, vctrl, behavioural, late, kvco)
    started = time.process_time()
    step = "50p" if behavioural else "20p"
    waves = bench.run(name, deck(band, icp_code, vctrl, delay, enable, behavioural),
                      f"tran {step} {enable + stop:.6g}", saves(behavioural), timeout=4 * 3600)
    run = Run(waves, bench.vdd, enable, behavioural is not None)
    run.vctrl = vctrl
    return run, enable, target, bench.cpu_seconds.get(name, time.process_time() - started)


def prepare(bench):
    """Block runs that the loop needs, made again here: window, tuning curves, filter."""
    pd = run_block(bench, "pd")
    window = window_of(pd)
    vco = run_block(bench, "vco", window=window)
    lf = run_block(bench, "loop_filter")
    table = vco["_table"]
    band, vctrl = band_for(table, RATIO * F_REF, window)
    volts, freqs = (np.asarray(x, dtype=float) for x in table[band])
    filt = Filter(**{key: lf["_filter"][key] for key in ("r1", "c1", "c2", "r3", "c3")})
    unit = bench.corner.iref_ua * 1e-6 / 10
    # pick the ICP code whose model bandwidth is nearest 1.6 MHz (the trim's job, once built)
    best = None
    for code in range(32):
        icp = unit * (code + 1)
        model = Loop(volts, freqs, RATIO, icp, icp, filt=filt)
        try:
            crossover, margin, bandwidth = model.margins(vctrl)
        except ValueError:
            continue
        if best is None or abs(bandwidth - 1.6e6) < abs(best[1][2] - 1.6e6):
            best = (code, (crossover, margin, bandwidth), model)
    if best is None:
        raise SimulationError("no ICP code gives the model a unity-gain crossing")
    code, (crossover, margin, bandwidth), model = best
    return {"band": band, "vctrl": vctrl, "code": code, "model": model, "table": (volts, freqs),
            "kvco": kvco_at(table, band, vctrl), "crossover": crossover, "margin": margin,
            "bandwidth": bandwidth}


def model_error(model_errors, run_errors, cycles=TAIL_CYCLES):
    """RMS difference of the phase-error responses about their final values, as a share of
    the transistor response's RMS. The model has no static offset, so the transistor run's
    final error (its mean over the last cycles) is taken off first."""
    count = min(model_errors.size, run_errors.size)
    if count < 2 * cycles:
        raise SimulationError(f"only {count} cycles to compare the model with the loop")
    response = run_errors[:count] - np.mean(run_errors[count - cycles:count])
    difference = model_errors[:count] - response
    return 100 * float(np.sqrt(np.mean(difference ** 2)) / np.sqrt(np.mean(response ** 2)))


def planned_cycles(model, vctrl, late):
    """The model's settling cycle from a start with REF `late`, and the transistor run's
    length: settling, the ten judged cycles and 20 more, at most MAX_CYCLES."""
    predicted = model.simulate(vctrl, late, MODEL_CYCLES)
    settle = settling_cycles(predicted["phase_error"], DRIFT, TAIL_CYCLES)
    if settle is None:
        raise SimulationError(f"the model does not settle within {MODEL_CYCLES} cycles from REF "
                              f"{late * 1e9:+.0f} ns; the transistor run would not either")
    return settle, min(MAX_CYCLES, settle + TAIL_CYCLES + 20)


def loop(bench, mode=None):
    mode = mode or DEFAULT_MODE
    setup = prepare(bench)
    band, vctrl, code, model = setup["band"], setup["vctrl"], setup["code"], setup["model"]
    settle, cycles = planned_cycles(model, vctrl, REF_LATE)
    print(f"note: band {band}, VCTRL {vctrl:.4f} V, ICP code {code}, Kvco {setup['kvco'] / 1e6:.1f} MHz/V, "
          f"model crossover {setup['crossover'] / 1e6:.2f} MHz, margin {setup['margin']:.1f} deg, "
          f"-3 dB {setup['bandwidth'] / 1e6:.2f} MHz, settles in {settle} cycles")
    figures = {}
    volts, freqs = setup["table"]
    behavioural = behavioural_vcodiv("vcodiv_fit", volts, freqs, RATIO) if mode == "split" else None
    run, enable, target, cpu = transient(bench, f"loop_{mode}", band, code, vctrl, behavioural,
                                         REF_LATE, cycles * T_REF, setup["kvco"])
    locked, drift = run.locked()
    start, stop = run.tail()
    figures["loop_cpu_s"] = cpu
    what = "settling run, behavioural oscillator and dividers" if behavioural else "transistor loop"
    print(f"note: locked, phase_error_ps, fd_charge_fc and model_error_pct come from the {what}")
    static = float(np.mean(run.errors[-(TAIL_CYCLES + 1):]))
    figures["phase_error_ps"] = abs(static) * 1e12
    figures["fd_charge_fc"] = abs(run.charge(start, stop)) * 1e15
    figures["loop_drift_ps"] = drift * 1e12
    # the model restarts from the error that the run really began with
    compared = model.simulate(vctrl, float(run.errors[0]) - static, run.errors.size + 2)
    figures["model_error_pct"] = model_error(compared["phase_error"], run.errors)
    vctrl_cycle = [measure.mean(run.time, run.waves["v(xpll.vctrl)"], first, last)
                   for first, last in zip(run.ref_edges[:-1], run.ref_edges[1:])]
    record = {"corner": bench.corner.name, "mode": mode, "run": what, "band": band, "icp_code": code,
              "ref_edges": (run.ref_edges - enable).tolist(), "errors": run.errors.tolist(),
              "model_errors": (compared["phase_error"] + static).tolist(),
              "time": (run.ref_edges[1:] - enable).tolist(), "vctrl": vctrl_cycle}
    (Path(bench.rundir) / "lock.json").write_text(json.dumps(record))

    if behavioural is None:
        figures["locked"] = locked
        figures["power_mw"] = run.power(start, stop) * 1e3
        return figures

    # FD handover: starts outside the phase detector's range, either side
    handover, charges = [], [figures["fd_charge_fc"]]
    for late in HANDOVER_STARTS:
        _, case_cycles = planned_cycles(model, vctrl, late)
        tag = f"loop_handover_{'late' if late > 0 else 'early'}"
        case, _, _, _ = transient(bench, tag, band, code, vctrl, behavioural, late, case_cycles * T_REF)
        case_locked, _ = case.locked()
        handover.append(case_locked)
        first, last = case.tail()
        charges.append(abs(case.charge(first, last)) * 1e15)
        print(f"note: {tag}: locked {case_locked}, error {np.mean(case.errors[-TAIL_CYCLES:]) * 1e12:.1f} ps")
    figures["handover_locked"] = handover
    figures["fd_charge_fc"] = charges

    # ten cycles on transistors, started in lock with REF 1 ns late
    lock_v = float(np.mean(run.waves["v(xpll.vctrl)"][run.time >= start]))
    check, enable, target, cpu_check = transient(bench, "loop_check", band, code, lock_v, None,
                                                 LOCK_TEST_LATE, (TAIL_CYCLES + 1.5) * T_REF, setup["kvco"])
    if check.ref_edges.size < TAIL_CYCLES + 1:
        raise SimulationError(f"the transistor check holds {check.ref_edges.size} REF edges, "
                              f"fewer than {TAIL_CYCLES + 1}")
    counts = check.counts[-TAIL_CYCLES:]
    vc1 = check.waves["v(xpll.vc1)"]
    begin = np.interp(enable, check.time, vc1)
    end = vc1[-1]
    right_sign = end < begin and np.all(check.errors[-TAIL_CYCLES:] > 0)
    count_ok = counts.size == TAIL_CYCLES and np.all(counts == RATIO)
    print(f"note: transistor check: counts {counts.tolist()}, VC1 moved {1e3 * (end - begin):.3f} mV "
          f"with REF late, power from this run")
    figures["locked"] = int(locked and count_ok and right_sign)
    figures["check_count_ok"] = int(count_ok)
    figures["check_sign_ok"] = int(right_sign)
    figures["check_cpu_s"] = cpu_check
    first, last = check.ref_edges[-(TAIL_CYCLES + 1)], check.ref_edges[-1]
    figures["power_mw"] = check.power(first, last) * 1e3
    return figures
