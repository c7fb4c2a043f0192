"""The drawn fd alone, for the analog configuration signoff/fd.toml: converter charge for a
lead and a lag with PHOK low against 2 Icp over the detector's own pulse. Its netlist holds
the fd only, so the bias block that feeds IFD comes from its own netlist, included beside it."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from esparl import measure, netlists
from esparl.blocks import fd
from esparl.blocks.fd import (ICP_CODE, LEAD, LOOP_EN_RISE, PERIOD, START, VC1_MID, cycle_starts,
                              held, icp_amps, logic_level)
from esparl.spice import SimulationError, cpu_note

CYCLES = 4                 # the last one is read; the mirror and PHOK settle over the others
SHORTEST_NET_PULSE = 1e-9


def with_bias(bench, drawn=None):
    """A copy of the bench whose netlist also holds the bias block, unless it has it."""
    return netlists.with_blocks(bench, ("bias",), drawn, name="netlist_with_bias.spice")


def pulse_width(time, value, level, start, stop):
    """Length of the one pulse above level inside [start, stop]; the signal must be low at
    both ends of the window."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or not np.all(np.isfinite(value)):
        raise measure.MeasureError("the pulse waveform is malformed or holds a NaN")
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"window {start}..{stop} is not inside the run")
    if np.interp(start, time, value) >= level or np.interp(stop, time, value) >= level:
        raise measure.MeasureError("the pulse is not low at both ends of its window")
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    rises = rises[(rises > start) & (rises < stop)]
    falls = falls[(falls > start) & (falls < stop)]
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise measure.MeasureError(f"expected one pulse, found {rises.size} rises and "
                                   f"{falls.size} falls")
    return float(falls[0] - rises[0])


def charge_error_pct(charge, up_width, dn_width, current):
    """Charge against current times the net pulse (UP's width less DN's), in percent; the
    expected charge takes the pulse's sign, so a lag compares negative with negative."""
    values = [charge, up_width, dn_width, current]
    if not all(math.isfinite(value) for value in values):
        raise measure.MeasureError("a charge, width or current is not finite")
    if current <= 0 or up_width < 0 or dn_width < 0:
        raise measure.MeasureError("the current must be positive and the widths not negative")
    net = up_width - dn_width
    if abs(net) < SHORTEST_NET_PULSE:
        raise measure.MeasureError(f"the net pulse of {net * 1e12:.1f} ps is too short to judge")
    return (charge / (current * net) - 1) * 100


def worse(errors):
    """The error of larger magnitude, with its sign."""
    return float(measure.worst(errors, key=lambda values: max(values, key=abs)))


def circuit(vdd, offset, icp_code):
    """The fd with REFI offset from IB in every cycle, LOOP_EN rising early, the bias block
    sinking 2 Icp from IFD, and VC1 held by a source."""
    cycles = cycle_starts(START, CYCLES)
    ref_rises = [start + PERIOD / 2 + offset for start in cycles]
    return fd.circuit(vdd, held(VC1_MID), cycles, ref_rises, [(0.0, 0), (LOOP_EN_RISE, 1)],
                      icp_code, sync=False)


def run_case(bench, name, offset, icp_code):
    """Charge, UP and DN widths over one period of the last cycle, from a quarter period
    before its first edge (REFI's for a lead, IB's for a lag)."""
    start = START + (CYCLES - 1) * PERIOD + PERIOD / 4 + min(offset, 0.0)
    end = start + PERIOD
    waves = bench.run(name, circuit(bench.vdd, offset, icp_code),
                      f"tran 10p {end + 1e-9:.6g} 0 20p",
                      ["i(vprobe_fd)", "v(xdut.up)", "v(xdut.dn)", "v(phok)"])
    time = waves["time"]
    for moment in (start, end):
        if logic_level(np.interp(moment, time, waves["v(phok)"]), bench.vdd):
            raise SimulationError(f"{name}: PHOK is high, so the converter is off")
    charge = measure.charge(time, waves["i(vprobe_fd)"], start, end)
    up = pulse_width(time, waves["v(xdut.up)"], bench.vdd / 2, start, end)
    dn = pulse_width(time, waves["v(xdut.dn)"], bench.vdd / 2, start, end)
    return charge, up, dn


def run(bench, icp=ICP_CODE):
    own = with_bias(bench)
    current = 2 * icp_amps(icp, bench.corner.iref_ua)
    cases = {"fd_lead": -LEAD, "fd_lag": LEAD}
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        jobs = {name: pool.submit(run_case, own, name, offset, icp)
                for name, offset in cases.items()}
        results = {name: job.result() for name, job in jobs.items()}
    errors = []
    for name, (charge, up, dn) in results.items():
        error = charge_error_pct(charge, up, dn, current)
        errors.append(error)
        print(f"note: {name} {charge * 1e15:.2f} fC over UP {up * 1e9:.4f} ns, DN {dn * 1e9:.4f} ns, "
              f"against {current * (up - dn) * 1e15:.2f} fC at 2 Icp {current * 1e6:.2f} uA: "
              f"{error:+.2f}%")
    print(f"note: {cpu_note(own)}")
    return {"fd_charge_error_pct": worse(errors)}
