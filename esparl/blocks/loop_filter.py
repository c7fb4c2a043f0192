"""Loop filter bench: element values, forced levels, settling, ladder current and leakage."""

import numpy as np

from esparl import measure
from esparl.blocks import standalone
from esparl.spice import junction

SETTLE_TOLERANCE = 1e-3
# The drawn oscillator on VCTRL leaves a ripple of about 1.3 mV peak to peak at 1.4 GHz there
# (tt), more than the settling band allows, so each trace is averaged over 2 ns first.
RIPPLE_WINDOW = 2e-9
STEP_AT = 50e-9
STOP = 450e-9
FINAL_WINDOW = 40e-9
RAMP = (20e-9, 0.6, 220e-9, 1.2)
RAMP_WINDOW = (60e-9, 180e-9)
INJECTED = 10e-6
R_STEP = 0.05
LEVELS = {1: "low", 2: "mid", 3: "high"}

# NMOS at L 0.18: when cold, an on nfet_01v8 of the 0.15 bin that carries no current stalls
# Newton, and every point of the DC sweep fell back to gmin stepping
DRIVER = f"""
.subckt lf_driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 {junction(2)}
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 {junction(1)}
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 {junction(4)}
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 {junction(2)}
cw_mid mid vss 1f
.ends lf_driver
"""


def vset_drive(tag, code, step_to=None):
    """Sources and driver chains for VSET0 and VSET1 of one copy; a step code changes at STEP_AT."""
    lines = []
    for bit in (0, 1):
        before = (code >> bit) & 1
        after = before if step_to is None else (step_to >> bit) & 1
        if before == after:
            source = f"dc {{{before}*vdd}}"
        else:
            first, second = ("0", "{vdd}") if after else ("{vdd}", "0")
            source = f"pulse({first} {second} {STEP_AT} 80p 80p 1 2)"
        lines.append(f"vset{bit}_{tag} {tag}_src{bit} 0 {source}")
        lines.append(f"xdrv{bit}_{tag} {tag}_src{bit} {tag}_s{bit} vdd_drive 0 lf_driver")
    return lines


def vco_load(tag, node):
    """The oscillator on Vctrl, enabled in its slowest band, with the top level's wire load."""
    return [f"xvco_{tag} {node} vdd_vco vdd_vco vdd_vco vdd_vco vdd_vco {tag}_osc vdd_vco 0 vco",
            f"c_{tag}_osc {tag}_osc 0 5f",
            f"cw_{tag}_vctrl {node} 0 6f"]


def tran_circuit():
    lines = [DRIVER, "vdrive vdd_drive 0 {vdd}", "vvco vdd_vco 0 {vdd}"]

    # settling from the low to the high level
    lines += ["vdd_settle vdd_settle 0 {vdd}"]
    lines += vset_drive("st", 1, step_to=3)
    lines += ["xlf_st st_cp st_c1 st_ct st_s0 st_s1 vdd_settle 0 loop_filter",
              "cw_st_cp st_cp 0 4f", "cw_st_c1 st_c1 0 4f"]
    lines += vco_load("st", "st_ct")

    lines += ramp_copy("cb")
    return "\n".join(lines)


def ramp_copy(tag):
    """A copy with VSET = 0 whose three ports follow one common-mode ramp, so R1 and R3
    carry no current and each port source charges only its own node."""
    start, low, stop, high = RAMP
    ramp = f"pwl(0 {low} {start} {low} {stop} {high} {STOP} {high})"
    lines = [f"vdd_{tag} vdd_{tag} 0 {{vdd}}"]
    lines += vset_drive(tag, 0)
    lines += [f"vcp_{tag} {tag}_cp 0 {ramp}", f"vc1_{tag} {tag}_c1 0 {ramp}",
              f"vct_{tag} {tag}_ct 0 {ramp}",
              f"xlf_{tag} {tag}_cp {tag}_c1 {tag}_ct {tag}_s0 {tag}_s1 vdd_{tag} 0 loop_filter"]
    return lines


def vco_ramp_circuit():
    lines = [DRIVER, "vdrive vdd_drive 0 {vdd}", "vvco vdd_vco 0 {vdd}"]
    lines += ramp_copy("cv")
    lines += vco_load("cv", "cv_ct")
    return "\n".join(lines)


def resistor_copy(tag):
    """A copy with VSET = 0 and VCP a small step above VC1 and VCTRL, whose sources on VC1
    and VCTRL sink what flows through R1 and R3."""
    lines = [f"vdd_{tag} vdd_{tag} 0 {{vdd}}"]
    lines += vset_drive(tag, 0)
    lines += [f"vcp_{tag} {tag}_cp 0 {0.9 + R_STEP}", f"vc1_{tag} {tag}_c1 0 0.9", f"vct_{tag} {tag}_ct 0 0.9",
              f"xlf_{tag} {tag}_cp {tag}_c1 {tag}_ct {tag}_s0 {tag}_s1 vdd_{tag} 0 loop_filter"]
    return lines


def resistances(current_c1, current_ct):
    """R1 and R3 from the currents that the VC1 and VCTRL sources sink at the step."""
    currents = np.array([current_c1, current_ct], dtype=float)
    if not (np.all(np.isfinite(currents)) and np.all(currents > 0)):
        raise measure.MeasureError("no current from VCP into VC1 or VCTRL")
    r1, r3 = R_STEP / currents
    return float(r1), float(r3)


def elements(bench):
    """R1, C1, C2, R3 and C3 alone, for a bench that reads nothing else: one ramp of the
    copy loaded by the oscillator and one operating point of the resistor copy."""
    lines = [DRIVER, "vdrive vdd_drive 0 {vdd}", "vvco vdd_vco 0 {vdd}"] + ramp_copy("cv") + vco_load("cv", "cv_ct")
    ramp = bench.run("loop_filter_elements", "\n".join(lines), f"tran 20p {RAMP_WINDOW[1] * 1e9:g}n 0 20p",
                     ["i(vc1_cv)", "i(vcp_cv)", "i(vct_cv)"])
    start, low, stop, high = RAMP
    slope = (high - low) / (stop - start)
    c1, c2, c3 = (ramp_capacitance(ramp["time"], ramp[f"i({port}_cv)"], RAMP_WINDOW, slope)
                  for port in ("vc1", "vcp", "vct"))

    lines = [DRIVER, "vdrive vdd_drive 0 {vdd}"] + resistor_copy("rs")
    op = bench.run("loop_filter_resistors", "\n".join(lines), "op", ["i(vc1_rs)", "i(vct_rs)"],
                   options="gmin=1e-15")
    r1, r3 = resistances(op["i(vc1_rs)"][0], op["i(vct_rs)"][0])
    return {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3}


def dc_circuit():
    lines = [DRIVER, "vdrive vdd_drive 0 {vdd}", "vsweep sweep 0 0.9"]

    # leakage with VSET = 0, every port at the swept voltage
    lines += ["vdd_lk vdd_lk 0 {vdd}"]
    lines += vset_drive("lk", 0)
    lines += ["vam_c1 sweep lk_c1 0", "vam_ct sweep lk_ct 0",
              "xlf_lk sweep lk_c1 lk_ct lk_s0 lk_s1 vdd_lk 0 loop_filter"]

    # resistors from a small difference between VCP and the other two ports
    lines += resistor_copy("rs")

    lines += level_copies()
    return "\n".join(lines)


def level_copies():
    """One copy a VSET code, and a second one with a current pushed into VC1 for the
    source resistance."""
    lines = []
    for code in LEVELS:
        for tag, current in ((f"l{code}", 0), (f"i{code}", INJECTED)):
            lines += [f"vdd_{tag} vdd_{tag} 0 {{vdd}}"]
            lines += vset_drive(tag, code)
            lines += [f"xlf_{tag} {tag}_cp {tag}_c1 {tag}_ct {tag}_s0 {tag}_s1 vdd_{tag} 0 loop_filter"]
            if current:
                lines.append(f"iinj_{tag} 0 {tag}_c1 dc {current}")
    return lines


def level_saves():
    return [f"v({kind}{code}_{port})" for code in LEVELS for kind in "li" for port in ("c1", "ct")]


def read_levels(values):
    """Forced levels on VCTRL by name, and the source resistance at VC1 for each code, from
    a mapping of saved vector to value."""
    levels, sources = {}, {}
    for code, name in LEVELS.items():
        levels[name] = float(values[f"v(l{code}_ct)"])
        rise = float(values[f"v(i{code}_c1)"]) - float(values[f"v(l{code}_c1)"])
        if not (np.isfinite(rise) and rise > 0):
            raise measure.MeasureError(f"VC1 did not move with current pushed in at VSET = {code}")
        sources[name] = rise / INJECTED
    if not levels["low"] < levels["mid"] < levels["high"]:
        raise measure.MeasureError(f"the forced levels do not rise with the code: {levels}")
    return levels, sources


def forced_levels(bench):
    """The three forced levels and the largest source resistance, from one operating point."""
    lines = [DRIVER, "vdrive vdd_drive 0 {vdd}"] + level_copies()
    op = bench.run("loop_filter_levels", "\n".join(lines), "op", level_saves())
    levels, sources = read_levels({name: op[name][0] for name in level_saves()})
    return levels, max(sources.values())


def settling_time(time, traces, start, tolerance, final_window):
    """Time from start until every trace stays within tolerance of its final value, which is
    its mean over the last final_window of the run."""
    time = np.asarray(time, dtype=float)
    if len(traces) == 0:
        raise measure.MeasureError("no traces to settle")
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise measure.MeasureError("the time vector is not a rising run of finite values")
    if not (time[0] <= start < time[-1] - final_window):
        raise measure.MeasureError("the step is not inside the run, ahead of the final window")
    latest = None
    for trace in traces:
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape or not np.all(np.isfinite(trace)):
            raise measure.MeasureError("a trace does not match the time vector or is not finite")
        final = measure.mean(time, trace, time[-1] - final_window, time[-1])
        error = np.abs(trace - final)
        if np.max(error[time >= time[-1] - final_window]) > tolerance / 2:
            raise measure.MeasureError("a trace is still moving at the end of the run")
        outside = np.nonzero((error > tolerance) & (time >= start))[0]
        if outside.size == 0:
            continue

        # the last exit from the band, interpolated onto its edge
        index = outside[-1]
        share = (error[index] - tolerance) / (error[index] - error[index + 1])
        settled = time[index] + share * (time[index + 1] - time[index]) - start
        latest = settled if latest is None else max(latest, settled)
    if latest is None:
        raise measure.MeasureError("no trace leaves the settling band after the step")
    return latest


def ripple_averaged(time, trace, window):
    """A trace averaged over a centred window, on a uniform grid of a hundredth of the window:
    the grid and the averaged trace, which starts and ends half a window inside the run."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    if time.ndim != 1 or trace.shape != time.shape or time.size < 2:
        raise measure.MeasureError("a trace does not match its time vector")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(trace))) or np.any(np.diff(time) < 0):
        raise measure.MeasureError("the time vector is not a rising run of finite values")
    if not 0 < window < (time[-1] - time[0]) / 2:
        raise measure.MeasureError(f"a {window * 1e9:g} ns average does not fit the run")
    step = window / 100
    grid = np.arange(time[0], time[-1], step)
    averaged = np.convolve(np.interp(grid, time, trace), np.ones(100) / 100, "valid")
    return grid[:averaged.size] + (window - step) / 2, averaged


def ramp_capacitance(time, current, window, slope):
    """Capacitance from the mean current drawn from a source that ramps at a known slope."""
    if slope == 0:
        raise measure.MeasureError("the ramp has no slope")
    charge_rate = -measure.mean(time, current, *window)
    value = charge_rate / slope
    if not np.isfinite(value) or value <= 0:
        raise measure.MeasureError("the port draws no charge on the ramp: is it connected?")
    return value


def worst_magnitude(values):
    """The entry of largest magnitude, sign kept."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values))])


def worst_between(volts, values, low, high):
    """Entry of largest magnitude, sign kept, of a swept quantity between two voltages, with
    both ends interpolated."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if volts.ndim != 1 or values.shape != volts.shape or volts.size < 2:
        raise measure.MeasureError("a sweep needs two or more matching points")
    if np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the swept voltage must rise")
    if not (volts[0] <= low < high <= volts[-1]):
        raise measure.MeasureError(f"{low:.3g} to {high:.3g} V is not inside the sweep")
    inside = (volts > low) & (volts < high)
    ends = np.interp([low, high], volts, values)
    return worst_magnitude(np.concatenate([ends, values[inside]]))


def run(bench, **given):
    if given.get("elements_only"):
        return {"_filter": elements(bench)}
    if given.get("model_inputs"):
        # what the model reads: the five elements, the forced levels and the largest source
        # resistance behind them, from one ramp and two operating points
        levels, source = forced_levels(bench)
        return {"_filter": elements(bench), "_levels": levels, "_vset_ohms": source}

    # 20 ps gives about 50 points a cycle of the loading oscillator
    tran = bench.run(
        "loop_filter_tran", tran_circuit(), f"tran 20p {STOP * 1e9:g}n 0 20p",
        ["v(st_c1)", "v(st_ct)", "v(st_s1)", "i(vc1_cb)", "i(vcp_cb)", "i(vct_cb)"])
    time = tran["time"]

    # settling
    step = measure.crossings(time, tran["v(st_s1)"], bench.vdd / 2, "rise")
    if step.size != 1:
        raise measure.MeasureError(f"VSET1 should rise once in the settling run, not {step.size} times")
    averaged = [ripple_averaged(time, tran[name], RIPPLE_WINDOW) for name in ("v(st_c1)", "v(st_ct)")]
    settle = settling_time(averaged[0][0], [trace for _, trace in averaged], step[0],
                           SETTLE_TOLERANCE, FINAL_WINDOW)

    # capacitors
    start, low, stop, high = RAMP
    slope = (high - low) / (stop - start)
    c1 = ramp_capacitance(time, tran["i(vc1_cb)"], RAMP_WINDOW, slope)
    c2 = ramp_capacitance(time, tran["i(vcp_cb)"], RAMP_WINDOW, slope)
    c3_bare = ramp_capacitance(time, tran["i(vct_cb)"], RAMP_WINDOW, slope)

    # the oscillator's input in a run of its own, so its edges set the time step only here
    ramp = bench.run("loop_filter_vco_ramp", vco_ramp_circuit(),
                     f"tran 20p {RAMP_WINDOW[1] * 1e9:g}n 0 20p", ["i(vct_cv)"])
    c3 = ramp_capacitance(ramp["time"], ramp["i(vct_cv)"], RAMP_WINDOW, slope)

    dc = bench.run(
        "loop_filter_dc", dc_circuit(), "dc vsweep 0.6 1.2 0.05",
        ["v(sweep)", "i(vam_c1)", "i(vam_ct)", "i(vdd_lk)", "i(vc1_rs)", "i(vct_rs)", "i(vdd_l2)"]
        + level_saves(),
        options="gmin=1e-15")
    middle = int(np.argmin(np.abs(dc["v(sweep)"] - 0.9)))

    # resistors: the sources on VC1 and VCTRL sink what flows from VCP
    r1, r3 = resistances(dc["i(vc1_rs)"][middle], dc["i(vct_rs)"][middle])

    levels, sources = read_levels({name: dc[name][middle] for name in level_saves()})
    source = max(sources.values())

    # leakage: the ammeters carry current from the sweep into the block
    leak = -(dc["i(vam_c1)"] + dc["i(vam_ct)"])
    ladder_off = -dc["i(vdd_lk)"]
    ladder_on = -dc["i(vdd_l2)"][middle]

    return {
        "lf_settle_ns": settle * 1e9,
        "lf_level_low_v": levels["low"],
        "lf_level_mid_v": levels["mid"],
        "lf_level_high_v": levels["high"],
        "lf_ladder_off_na": float(np.max(ladder_off)) * 1e9,
        "lf_ladder_on_ua": ladder_on * 1e6,
        "lf_leak_pa": abs(worst_magnitude(leak)) * 1e12,
        "lf_leak_span_pa": abs(worst_between(dc["v(sweep)"], leak, levels["low"],
                                             levels["high"])) * 1e12,
        "lf_c1_pf": c1 * 1e12,
        "lf_r1_kohm": r1 * 1e-3,
        "_filter": {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3, "c3_bare": c3_bare,
                    "r_source": source},
        "_levels": levels,
        "_vset_ohms": source,
    }


if __name__ == "__main__":
    standalone(run)
