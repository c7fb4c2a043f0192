"""Self-checking bench of esparl_ctrl closed around the loop model's fixed case."""

import copy
import json
import logging
import os
from pathlib import Path

import cocotb
import numpy as np

from esparl.cosim import trim_code
from harness import (ADDR_BAND, ADDR_COUNT, ADDR_CTRL, ADDR_ICP, ADDR_STATUS, COUNT_WINDOW,
                     RATIOS, Harness, ctrl_word)

LOCK_LIMIT_US = 20.0
LOCK_CYCLES = 1000
MIRROR_CYCLES = 32
SETTLE_CYCLES = 25
ACQUIRE_TIMEOUT = 250
# synchroniser, count register, sequencer and output register between DIVCLK and the LOCK pin
PIPELINE_CYCLES = 5
TRIM_TARGET = 256
TRIM_CYCLES = 128
LOCK_RUN = 64
# PHOK synchroniser and the LOCK output register
PHOK_PIPELINE_CYCLES = 3


class Checks:
    """Collects every check of one case, so that a case reports all its misses at once."""

    def __init__(self, name):
        self.name = name
        self.items = []
        self.figures = {}
        self.harnesses = []

    def watch(self, harness):
        """Registers a harness whose unknown outputs fail the case."""
        self.harnesses.append(harness)
        return harness

    def expect(self, label, passed, detail=""):
        self.items.append({"check": label, "passed": bool(passed), "detail": str(detail)})
        if not passed:
            logging.getLogger("cocotb.ctrl_bench").warning("%s: %s failed (%s)", self.name,
                                                           label, detail)

    def finish(self):
        for harness in self.harnesses:
            self.expect("no unknown output", harness.unknown_cycles == 0,
                        f"{harness.unknown_cycles} unknown output reads")
        folder = Path(os.environ["ESPARL_BENCH_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        record = {"case": self.name, "checks": self.items, "figures": self.figures}
        (folder / f"{self.name}.json").write_text(json.dumps(record, indent=1))
        failed = [item["check"] for item in self.items if not item["passed"]]
        assert not failed, f"{self.name}: {', '.join(failed)}"


def fixed_case():
    with open(os.environ["ESPARL_BENCH_CASE"]) as handle:
        return json.load(handle)


def trim_k(dut):
    return int(dut.TRIM_K.value)


def frequency_at(case, band, volts):
    table, freqs = case["bands"][str(band)]
    return float(np.interp(volts, table, freqs))


async def start_locked(harness, checks, nsel, label="lock"):
    """Enables the loop at nsel and waits for LOCK, checking the lock time."""
    await harness.start()
    record = await harness.lock_from_release(ctrl_word(nsel=nsel), LOCK_CYCLES)
    checks.expect(f"{label}: LOCK within {LOCK_CYCLES} cycles", record is not None)
    if record is None:
        return None
    lock_us = harness.microseconds_since_release(record)
    checks.expect(f"{label}: lock within {LOCK_LIMIT_US} us of reset release",
                  lock_us <= LOCK_LIMIT_US, f"{lock_us:.2f} us")
    return record


async def write_and_watch(harness, address, value, cycles=8):
    """Writes a register and returns the records from the write to `cycles` after it."""
    first = len(harness.trace)
    await harness.write(address, value)
    await harness.cycles(cycles)
    return harness.trace[first:]


def cycles_of(trace, first, predicate):
    return [record["cycle"] for record in trace[first:] if predicate(record)]


async def hold(harness, cycles):
    start = len(harness.trace)
    await harness.cycles(cycles)
    return all(record["lock"] for record in harness.trace[start:])


async def drop_cycle(harness, limit):
    """Cycle index at which LOCK fell, waiting up to limit cycles."""
    record = await harness.until(lambda record: not record["lock"], limit)
    return None if record is None else record["cycle"]


def register(case):
    globals()[case.__name__] = cocotb.test()(case)


def lock_case(nsel):
    async def case(dut):
        checks = Checks(f"lock_n{RATIOS[nsel]}")
        model = fixed_case()
        harness = checks.watch(Harness(dut, model, start_phase=0.3))
        record = await start_locked(harness, checks, nsel)
        if record is None:
            checks.finish()
            return
        trace = harness.trace
        ratio = RATIOS[nsel]

        # lock figures
        checks.figures = {"lock_us": harness.microseconds_since_release(record),
                          "band": record["band"], "icp": record["icp"]}

        # status and trim arithmetic
        status = await harness.status()
        checks.expect("cal_fail and search_fail clear",
                      not status["cal_fail"] and not status["search_fail"], status)
        mid, side = await harness.trim_counts()
        k = trim_k(dut)
        checks.expect("ICP + 1 = round(TRIM_K / chord)",
                      record["icp"] == trim_code(k, mid, side),
                      f"icp {record['icp']}, mid {mid}, side {side}, TRIM_K {k}")
        checks.expect("the band brackets the target",
                      min(mid, side) <= TRIM_TARGET <= max(mid, side), f"mid {mid}, side {side}")
        side_level = 1 if mid > TRIM_TARGET else 3
        side_cycles = cycles_of(trace, 0, lambda r: r["vset"] in (1, 3))
        checks.expect("side count on the target's side",
                      side_cycles and all(trace[c]["vset"] == side_level for c in side_cycles),
                      f"mid {mid}, VSET {sorted({trace[c]['vset'] for c in side_cycles})}")

        # 128-cycle counts against the model's own tuning curve
        levels = model["vset_levels"]
        for label, count, level in (("mid", mid, 2), ("side", side, side_level)):
            expected = TRIM_CYCLES * 20e-9 * frequency_at(model, record["band"], levels[level - 1]) \
                / (ratio / 2)
            checks.expect(f"{label} count over 128 cycles matches the model",
                          abs(count - expected) <= 1.5, f"{count} against {expected:.1f}")

        # search result: the band whose 32-cycle count at mid is closest to 64
        searched = trace[side_cycles[0]]["band"] if side_cycles else None
        errors = {band: abs(COUNT_WINDOW * 20e-9 * frequency_at(model, band, levels[1])
                            / (ratio / 2) - 64) for band in range(16)}
        best = min(errors.values())
        checks.expect("search ends on the band closest to 64 counts",
                      searched is not None and errors[searched] <= best + 1.0,
                      f"band {searched}, {errors.get(searched, 0):.1f} counts off, best {best:.1f}")

        # settle, then release after the mirror wait
        enabled = cycles_of(trace, 0, lambda r: r["en"])
        first = enabled[0]
        settle = trace[first:first + SETTLE_CYCLES]
        checks.expect("settle holds VSET mid with the loop open",
                      all(r["vset"] == 2 and not r["loop_en"] for r in settle))
        closed = cycles_of(trace, first, lambda r: r["loop_en"])[0]
        changes = [c for c in range(first + 1, closed) if trace[c]["icp"] != trace[c - 1]["icp"]]
        icp_set = changes[-1] if changes else first
        checks.expect(f"loop released at least {MIRROR_CYCLES} cycles after the ICP change",
                      closed - icp_set >= MIRROR_CYCLES, f"{closed - icp_set} cycles")
        checks.expect("VSET mid until the release",
                      all(r["vset"] == 2 for r in trace[icp_set:closed]))

        # held lock at the right frequency and count
        checks.expect("LOCK holds for 300 cycles", await hold(harness, 300))
        count = await harness.read(ADDR_COUNT)
        checks.expect("32-cycle count at lock is 64 +- 1", abs(count - 64) <= 1, count)
        frequency = harness.plant.frequency
        target = ratio * 50e6
        checks.expect("oscillator at N times the reference",
                      abs(frequency / target - 1) < 2e-3, f"{frequency / 1e6:.2f} MHz")
        checks.expect("VSET off and loop closed while locked",
                      harness.trace[-1]["vset"] == 0 and harness.trace[-1]["loop_en"] == 1)
        checks.finish()

    case.__name__ = case.__qualname__ = f"lock_n{RATIOS[nsel]}"
    return case


lock_n12 = cocotb.test()(lock_case(0))
lock_n16 = cocotb.test()(lock_case(1))
lock_n20 = cocotb.test()(lock_case(2))


def gap_case(model, nsel):
    """The fixed case with the bands around the target pulled apart, so that the faster band
    stays 2% above the target at VSET low and the slower one 5% below it at VSET high.
    Returns the case and the faster band, the nearer of the two."""
    levels = model["vset_levels"]
    target = RATIOS[nsel] * 50e6
    slow = next(band for band in range(1, 16) if frequency_at(model, band, levels[1]) <= target)
    fast = slow - 1
    raise_fast = 1.02 * target / frequency_at(model, fast, levels[0])
    lower_slow = 0.95 * target / frequency_at(model, slow, levels[2])
    changed = copy.deepcopy(model)
    for band in range(16):
        table, freqs = changed["bands"][str(band)]
        scale = raise_fast if band <= fast else lower_slow
        changed["bands"][str(band)] = [table, [f * scale for f in freqs]]
    return changed, fast


def flat_band_case(model, nsel):
    """The fixed case with the band just above the target flattened to 2% of its slope and
    lifted to 1% over the target, so that it wins the search but stays above the target at
    VSET low. Returns the case and the next slower band, which brackets the target."""
    levels = model["vset_levels"]
    target = RATIOS[nsel] * 50e6
    fast = max(band for band in range(16) if frequency_at(model, band, levels[1]) >= target)
    slow = fast + 1
    if slow > 15 or not frequency_at(model, slow, levels[2]) >= target:
        raise ValueError(f"band {slow} does not bracket {target / 1e9} GHz in the fixed case")
    changed = copy.deepcopy(model)
    table, freqs = changed["bands"][str(fast)]
    middle = frequency_at(model, fast, levels[1])
    changed["bands"][str(fast)] = [table, [1.01 * target + 0.02 * (f - middle) for f in freqs]]
    return changed, fast, slow


@cocotb.test()
async def trim_moves_band(dut):
    checks = Checks("trim_moves_band")
    model, searched, bracketing = flat_band_case(fixed_case(), 1)
    harness = checks.watch(Harness(dut, model, start_phase=0.3))
    await harness.start()
    record = await harness.lock_from_release(ctrl_word(nsel=1), LOCK_CYCLES)
    checks.expect("locks", record is not None)
    if record is not None:
        lock_us = harness.microseconds_since_release(record)
        checks.expect(f"lock within {LOCK_LIMIT_US} us of reset release",
                      lock_us <= LOCK_LIMIT_US, f"{lock_us:.2f} us")
        checks.expect("the trim moved to the next slower band", record["band"] == bracketing,
                      f"band {record['band']}, expected {bracketing}")
    trims = [r["band"] for r in harness.trace if r["vset"] in (1, 3)]
    checks.expect("the searched band was trimmed first", trims and trims[0] == searched,
                  sorted(set(trims)))
    status = await harness.status()
    checks.expect("cal_fail clear", not status["cal_fail"], status)
    mid, side = await harness.trim_counts()
    icp = await harness.read(ADDR_ICP)
    checks.expect("ICP from the new band's chord", icp == trim_code(trim_k(dut), mid, side),
                  f"icp {icp}, mid {mid}, side {side}")
    checks.finish()


@cocotb.test()
async def cal_fail_gap(dut):
    checks = Checks("cal_fail_gap")
    model, nearest = gap_case(fixed_case(), 1)
    harness = checks.watch(Harness(dut, model, start_phase=0.3))
    await harness.start()
    await harness.write(ADDR_CTRL, ctrl_word(nsel=1))
    record = await harness.until(lambda r: r["loop_en"], LOCK_CYCLES)
    checks.expect("the loop is released after the trim", record is not None)
    status = await harness.status()
    checks.expect("cal_fail set", status["cal_fail"], status)
    checks.expect("search_fail clear", not status["search_fail"], status)
    band = await harness.read(ADDR_BAND)
    checks.expect("nearest band kept", band == nearest, f"band {band}, nearest {nearest}")
    trims = {r["band"] for r in harness.trace if r["vset"] in (1, 3)}
    checks.expect("both bands around the gap were trimmed", {nearest, nearest + 1} <= trims, trims)
    checks.finish()


@cocotb.test()
async def cal_fail_edge(dut):
    checks = Checks("cal_fail_edge")
    model = fixed_case()
    harness = checks.watch(Harness(dut, model, start_phase=0.3))
    # every band 20% too slow for 1.0 GHz, even band 0 at VSET high
    fastest = frequency_at(model, 0, model["vset_levels"][2])
    harness.plant.frequency_scale = 0.8 * RATIOS[2] * 50e6 / fastest
    await harness.start()
    await harness.write(ADDR_CTRL, ctrl_word(nsel=2))
    record = await harness.until(lambda r: r["loop_en"], LOCK_CYCLES)
    checks.expect("the loop is released after the trim", record is not None)
    status = await harness.status()
    checks.expect("cal_fail set", status["cal_fail"], status)
    band = await harness.read(ADDR_BAND)
    checks.expect("band 0 kept as the nearest", band == 0, band)
    mid, side = await harness.trim_counts()
    icp = await harness.read(ADDR_ICP)
    k = trim_k(dut)
    checks.expect("ICP from the kept band's chord", icp == trim_code(k, mid, side),
                  f"icp {icp}, mid {mid}, side {side}")
    checks.finish()


@cocotb.test()
async def restart_ratio_change(dut):
    checks = Checks("restart_ratio_change")
    harness = checks.watch(Harness(dut, fixed_case(), start_phase=0.3))
    if await start_locked(harness, checks, 2, "N = 20") is None:
        checks.finish()
        return
    await harness.cycles(50)
    written = len(harness.trace)
    after = await write_and_watch(harness, ADDR_CTRL, ctrl_word(nsel=0))
    checks.expect("LOCK falls on the CTRL write", any(not r["lock"] for r in after))
    checks.expect("the sequence restarts with VSET mid and the loop open",
                  any(r["vset"] == 2 and not r["loop_en"] and r["nsel"] == 0 for r in after))
    record = await harness.until(lambda r: r["lock"], LOCK_CYCLES)
    checks.expect("relocks at N = 12", record is not None)
    if record is not None:
        us = (record["time_ps"] - harness.trace[written]["time_ps"]) * 1e-6
        checks.expect(f"relock within {LOCK_LIMIT_US} us of the write", us <= LOCK_LIMIT_US,
                      f"{us:.2f} us")
        await harness.cycles(100)
        frequency = harness.plant.frequency
        checks.expect("oscillator at 0.6 GHz", abs(frequency / 600e6 - 1) < 2e-3,
                      f"{frequency / 1e6:.2f} MHz")
    status = await harness.status()
    checks.expect("a restart is no loss of lock", not status["loss"], status)
    checks.finish()


@cocotb.test()
async def nsel_waits_for_open_loop(dut):
    # a ratio change while locked: NSEL may move only once LOCK and LOOP_EN are low
    checks = Checks("nsel_waits_for_open_loop")
    harness = checks.watch(Harness(dut, fixed_case(), start_phase=0.3))
    if await start_locked(harness, checks, 2, "N = 20") is None:
        checks.finish()
        return
    await harness.cycles(50)
    written = len(harness.trace)
    after = await write_and_watch(harness, ADDR_CTRL, ctrl_word(nsel=0))
    moved = next((r["cycle"] for r in after if r["nsel"] != 2), None)
    fell = {name: next((r["cycle"] for r in after if not r[name]), None)
            for name in ("lock", "loop_en")}
    checks.expect("NSEL moves to the new ratio", moved is not None)
    for name, cycle in fell.items():
        checks.expect(f"{name.upper()} falls on the write", cycle is not None)
        checks.expect(f"NSEL moves no earlier than {name.upper()} falls",
                      None not in (moved, cycle) and moved >= cycle,
                      f"NSEL at {moved}, {name.upper()} at {cycle}, write at {written}")
    closed = [record["cycle"] for previous, record in zip(harness.trace, harness.trace[1:])
              if record["nsel"] != previous["nsel"] and (record["loop_en"] or record["lock"])]
    checks.expect("NSEL never moves with the loop closed", not closed,
                  f"moved with the loop closed in cycles {closed}")
    checks.figures = {"nsel_after_open": None if None in (moved, fell["loop_en"])
                      else moved - fell["loop_en"]}
    checks.finish()


async def frequency_step(dut, name, phok_high):
    checks = Checks(name)
    harness = checks.watch(Harness(dut, fixed_case(), start_phase=0.3))
    if await start_locked(harness, checks, 2) is None:
        checks.finish()
        return
    await harness.cycles(100)
    if phok_high:
        harness.phok_held = 1
    step = harness.cycle
    harness.plant.frequency_scale = 1.2
    limit = COUNT_WINDOW + PIPELINE_CYCLES
    dropped = await drop_cycle(harness, limit + 20)
    checks.expect(f"LOCK falls within {limit} cycles of a +20% step",
                  dropped is not None and dropped - step <= limit,
                  "never" if dropped is None else f"{dropped - step} cycles")
    status = await harness.status()
    checks.expect("sticky loss set", status["loss"], status)
    checks.figures = {"drop_cycles": None if dropped is None else dropped - step}
    checks.finish()


@cocotb.test()
async def frequency_step_plus_20(dut):
    await frequency_step(dut, "frequency_step_plus_20", phok_high=False)


@cocotb.test()
async def frequency_step_count_rule(dut):
    # PHOK is held high at the pin, so only the 64 +- 1 count rule can drop LOCK
    await frequency_step(dut, "frequency_step_count_rule", phok_high=True)


@cocotb.test()
async def phok_three_misses(dut):
    checks = Checks("phok_three_misses")
    harness = checks.watch(Harness(dut, fixed_case(), start_phase=0.3))
    if await start_locked(harness, checks, 1) is None:
        checks.finish()
        return
    await harness.cycles(20)
    start = harness.cycle + 2
    for offset in (0, 1, 2):
        harness.phok_forced[start + offset] = 0
    checks.expect("LOCK holds through a run of 3 misses", await hold(harness, 40))
    start = harness.cycle + 2
    for offset in (0, 7, 15):
        harness.phok_forced[start + offset] = 0
    checks.expect("LOCK holds through 3 misses spread over 16 cycles", await hold(harness, 40))
    start = harness.cycle + 2
    for offset in (0, 1, 2, 19, 20, 21):
        harness.phok_forced[start + offset] = 0
    checks.expect("LOCK holds through two runs of 3 misses 19 cycles apart", await hold(harness, 60))
    missed = sum(1 for r in harness.trace if r["lock"] and not r["phok"])
    checks.expect("the misses reached the PHOK pin", missed == 12, missed)
    status = await harness.status()
    checks.expect("no sticky loss", not status["loss"], status)
    checks.finish()


@cocotb.test()
async def phok_four_misses(dut):
    checks = Checks("phok_four_misses")
    harness = checks.watch(Harness(dut, fixed_case(), start_phase=0.3))
    record = await start_locked(harness, checks, 1)
    if record is None:
        checks.finish()
        return
    band = record["band"]
    await harness.cycles(20)

    # first loss: acquire again with the same codes
    start = harness.cycle + 2
    for offset in (0, 1, 2, 3):
        harness.phok_forced[start + offset] = 0
    dropped = await drop_cycle(harness, 30)
    checks.expect("LOCK falls on a run of 4 misses",
                  dropped is not None and dropped - (start + 3) <= PIPELINE_CYCLES,
                  "never" if dropped is None else f"{dropped - start - 3} cycles after the 4th")
    status = await harness.status()
    checks.expect("sticky loss set", status["loss"], status)
    relock = await harness.until(lambda r: r["lock"], LOCK_CYCLES)
    checks.expect("relocks after the first loss", relock is not None)
    between = harness.trace[dropped or 0:harness.cycle]
    checks.expect("the first loss only re-acquires",
                  all(r["vset"] == 0 and r["loop_en"] and r["band"] == band for r in between))
    await harness.write(ADDR_STATUS, 0x02)
    status = await harness.status()
    checks.expect("sticky loss clears on a write of 1", not status["loss"], status)

    # second loss: search again
    await harness.cycles(20)
    start = harness.cycle + 2
    for offset in (0, 5, 10, 15):
        harness.phok_forced[start + offset] = 0
    dropped = await drop_cycle(harness, 40)
    checks.expect("LOCK falls on 4 misses spread over 16 cycles",
                  dropped is not None and dropped - (start + 15) <= PIPELINE_CYCLES,
                  "never" if dropped is None else f"{dropped - start - 15} cycles after the 4th")
    await harness.cycles(5)
    checks.expect("the second loss searches again",
                  any(r["vset"] == 2 and not r["loop_en"] for r in harness.trace[-5:]))
    relock = await harness.until(lambda r: r["lock"], LOCK_CYCLES)
    checks.expect("relocks after the second search", relock is not None)
    checks.finish()


def count_rule_case(change):
    """PHOK held high at the pin, so that only the count rule can drop LOCK, and DIVCLK
    carrying `change` pulses more (or fewer) than 64 in every 32-cycle window."""
    count = 64 + change
    drops = abs(change) > 1
    name = f"count_rule_{count}"

    async def case(dut):
        checks = Checks(name)
        harness = checks.watch(Harness(dut, fixed_case(), start_phase=0.3))
        if await start_locked(harness, checks, 1) is None:
            checks.finish()
            return
        await harness.cycles(100)
        harness.phok_held = 1
        changed = harness.change_divclk(change)
        await harness.until(lambda r: r["cycle"] >= changed - 1, COUNT_WINDOW + 1)
        checks.expect("LOCK holds while DIVCLK is delayed",
                      all(r["lock"] for r in harness.trace[changed - COUNT_WINDOW:changed]))

        if drops:
            limit = 2 * COUNT_WINDOW + PIPELINE_CYCLES
            dropped = await drop_cycle(harness, limit + 20)
            checks.expect(f"LOCK falls within two windows on {count} counts",
                          dropped is not None and dropped - changed <= limit,
                          "never" if dropped is None else f"{dropped - changed} cycles")
            read = await harness.read(ADDR_COUNT)
            checks.expect(f"the window that dropped LOCK counted {count}", read == count, read)
            status = await harness.status()
            checks.expect("sticky loss set", status["loss"], status)
            checks.figures = {"drop_cycles": None if dropped is None else dropped - changed}
        else:
            reads = []
            for _ in range(8):
                await harness.cycles(COUNT_WINDOW)
                reads.append(await harness.read(ADDR_COUNT))
            held = all(r["lock"] for r in harness.trace[changed:])
            checks.expect(f"LOCK holds for 8 windows of {count} counts", held)
            checks.expect(f"every window after the first counts {count}",
                          all(read == count for read in reads[1:]), reads)
            status = await harness.status()
            checks.expect("no sticky loss", not status["loss"], status)
        checks.finish()

    case.__name__ = case.__qualname__ = name
    return case


for change in (1, -1, 2, -2):
    register(count_rule_case(change))


def phok_run_case(length):
    """A run of `length` PHOK in acquire, with PHOK held low before it and after it."""
    name = f"phok_run_{length}"

    async def case(dut):
        checks = Checks(name)
        harness = checks.watch(Harness(dut, fixed_case(), start_phase=0.3))
        harness.phok_held = 0
        await harness.start()
        await harness.write(ADDR_CTRL, ctrl_word(nsel=1))
        released = await harness.until(lambda r: r["loop_en"], LOCK_CYCLES)
        checks.expect("the loop is released", released is not None)
        if released is None:
            checks.finish()
            return
        begin = harness.cycle + 20
        for offset in range(length):
            harness.phok_forced[begin + offset] = 1
        record = await harness.until(lambda r: r["lock"], LOCK_RUN + PHOK_PIPELINE_CYCLES + 40)
        if harness.cycle <= begin + length:
            await harness.until(lambda r: r["cycle"] >= begin + length, length + 2)
        run = [r["phok"] for r in harness.trace[begin - 1:begin + length + 1]]
        checks.expect(f"the pin saw exactly {length} PHOK in a row",
                      run == [0] + [1] * length + [0], f"{sum(run)} high")
        if length < LOCK_RUN:
            checks.expect(f"{length} PHOK in a row do not assert LOCK", record is None,
                          "" if record is None else f"LOCK {record['cycle'] - begin} cycles in")
        else:
            expected = LOCK_RUN + PHOK_PIPELINE_CYCLES
            checks.expect(f"LOCK exactly {expected} cycles after the run began",
                          record is not None and record["cycle"] - begin == expected,
                          "never" if record is None else f"{record['cycle'] - begin} cycles")
        checks.finish()

    case.__name__ = case.__qualname__ = name
    return case


register(phok_run_case(63))
register(phok_run_case(64))


@cocotb.test()
async def phok_run_after_miss(dut):
    # 63 PHOK, one miss, then PHOK held: the miss must start the run again
    checks = Checks("phok_run_after_miss")
    harness = checks.watch(Harness(dut, fixed_case(), start_phase=0.3))
    harness.phok_held = 0
    await harness.start()
    await harness.write(ADDR_CTRL, ctrl_word(nsel=1))
    released = await harness.until(lambda r: r["loop_en"], LOCK_CYCLES)
    checks.expect("the loop is released", released is not None)
    if released is None:
        checks.finish()
        return
    begin = harness.cycle + 20
    missed = begin + LOCK_RUN - 1
    for offset in range(LOCK_RUN - 1):
        harness.phok_forced[begin + offset] = 1
    await harness.until(lambda r: r["cycle"] >= missed, LOCK_RUN + 20)
    harness.phok_held = 1
    resumed = missed + 1
    record = await harness.until(lambda r: r["lock"], LOCK_RUN + PHOK_PIPELINE_CYCLES + 20)
    if harness.cycle <= resumed + LOCK_RUN:
        await harness.until(lambda r: r["cycle"] >= resumed + LOCK_RUN, LOCK_RUN + 2)
    pins = [r["phok"] for r in harness.trace[begin - 1:resumed + LOCK_RUN]]
    checks.expect(f"the pin saw {LOCK_RUN - 1} PHOK, one miss, then PHOK",
                  pins == [0] + [1] * (LOCK_RUN - 1) + [0] + [1] * LOCK_RUN,
                  f"{pins.count(0)} misses in {len(pins)} cycles")
    expected = LOCK_RUN + PHOK_PIPELINE_CYCLES
    checks.expect(f"LOCK exactly {expected} cycles after PHOK resumed",
                  record is not None and record["cycle"] - resumed == expected,
                  "never" if record is None else f"{record['cycle'] - resumed} cycles")
    checks.figures = {"lock_cycles": None if record is None else record["cycle"] - resumed}
    checks.finish()


@cocotb.test()
async def search_fail_twice(dut):
    checks = Checks("search_fail_twice")
    harness = checks.watch(Harness(dut, fixed_case(), start_phase=0.3))
    # PHOK stuck low at the pin: no acquire can finish
    harness.phok_held = 0
    await harness.start()
    await harness.write(ADDR_CTRL, ctrl_word(nsel=2))
    await harness.until(lambda r: r["loop_en"], LOCK_CYCLES)
    first = harness.cycle
    reopened = await harness.until(lambda r: not r["loop_en"], ACQUIRE_TIMEOUT + 20)
    checks.expect(f"acquire times out after {ACQUIRE_TIMEOUT} cycles into a search",
                  reopened is not None and abs(reopened["cycle"] - first - ACQUIRE_TIMEOUT) <= 3,
                  "never" if reopened is None else f"{reopened['cycle'] - first} cycles")
    checks.expect("the search runs again with VSET mid",
                  reopened is not None and reopened["vset"] == 2)
    status = await harness.status()
    checks.expect("search_fail clear after one failed search", not status["search_fail"], status)
    await harness.until(lambda r: r["loop_en"], LOCK_CYCLES)
    second = harness.cycle
    await harness.cycles(ACQUIRE_TIMEOUT + 20)
    status = await harness.status()
    checks.expect("search_fail set after two failed searches", status["search_fail"], status)
    checks.expect("the sequencer stops in the failed state", status["state"] == "failed", status)
    checks.expect("LOCK never rose", not any(r["lock"] for r in harness.trace))
    quiet = harness.trace[second + ACQUIRE_TIMEOUT + 5:]
    checks.expect("no third search", all(r["vset"] == 0 for r in quiet))
    checks.finish()


@cocotb.test()
async def manual_mode(dut):
    checks = Checks("manual_mode")
    model = fixed_case()
    nsel = 1
    target = RATIOS[nsel] * 50e6
    mid_level = model["vset_levels"][1]
    band = int(np.argmin([abs(frequency_at(model, b, mid_level) - target) for b in range(16)]))
    icp = 9
    harness = checks.watch(Harness(dut, model, start_phase=0.3))
    await harness.start()
    await harness.write(ADDR_BAND, band)
    await harness.write(ADDR_ICP, icp)
    written = len(harness.trace)
    await harness.write(ADDR_CTRL, ctrl_word(nsel=nsel, manual=1))
    record = await harness.until(lambda r: r["lock"], LOCK_CYCLES)
    checks.expect("locks in manual mode", record is not None)
    trace = harness.trace[written + 3:]
    checks.expect("BAND and ICP from the registers throughout",
                  all(r["band"] == band and r["icp"] == icp for r in trace))
    checks.expect("no search or trim", all(r["vset"] in (0, 2) for r in trace))
    closed = cycles_of(harness.trace, written, lambda r: r["loop_en"])
    enabled = cycles_of(harness.trace, written, lambda r: r["en"])
    checks.expect(f"released after settle and the {MIRROR_CYCLES}-cycle mirror wait",
                  closed and enabled and closed[0] - enabled[0] >= SETTLE_CYCLES + MIRROR_CYCLES,
                  closed[0] - enabled[0] if closed and enabled else None)
    status = await harness.status()
    checks.expect("no calibration flags", not status["cal_fail"] and not status["search_fail"],
                  status)
    checks.finish()


# Stale window counts. A restart or a second loss of lock must never hand the count of the
# window that was running to the new search. A case is named by its offset, the cycles from
# the new search's first window start to the end of that old window, so that at offset 0 the
# old window's done lands on the start. The offsets are dense around 0 and sparse elsewhere.
SEARCH_STATE = 2
TRIM_STATE = 3
# from the call of a CTRL write to the new search's first window start: two APB cycles, the
# restart flop, settle and the search's own 11 cycles
RESTART_LEAD = 39
# from the first of four forced PHOK misses to the loss (synchroniser, miss history, the
# three misses after it) and then to the new search's first window start
LOSS_DELAY = 7
LOSS_LEAD = 18


def window_offsets(earliest, latest, near=4, stride=16):
    """Every offset within `near` of 0 and every `stride`-th one elsewhere, from earliest to
    latest."""
    return [offset for offset in range(earliest, latest + 1)
            if abs(offset) <= near or offset % stride == 0]


def offset_label(offset):
    return f"minus_{-offset}" if offset < 0 else f"plus_{offset}" if offset > 0 else "0"


def search_count(model, band, ratio):
    """The model's 32-cycle count of a band at VSET mid."""
    return COUNT_WINDOW * 20e-9 * frequency_at(model, band, model["vset_levels"][1]) / (ratio / 2)


def force_misses(harness, first):
    for offset in range(4):
        harness.phok_forced[first + offset] = 0


async def check_new_search(harness, checks, model, ratio, left, end, offset, since):
    """Checks the search that follows the restart or loss at record `left`, against the old
    window that ends at record `end`, and the relock within 20 us of record `since`."""
    relock = await harness.until(lambda r: r["lock"], LOCK_CYCLES)
    checks.expect(f"relocks within {LOCK_CYCLES} cycles", relock is not None)
    relock_us = None
    if relock is not None:
        relock_us = (relock["time_ps"] - harness.trace[since]["time_ps"]) * 1e-6
        checks.expect(f"relock within {LOCK_LIMIT_US} us", relock_us <= LOCK_LIMIT_US,
                      f"{relock_us:.2f} us")

    # the case landed where it aimed
    trace = harness.trace
    started = next((r["cycle"] for r in trace[left:]
                    if r["window_start"] and r["state"] == SEARCH_STATE), None)
    landed = started is not None and end - started == offset
    if landed:
        before = trace[min(end, started) - 1]
        landed = before["running"] and before["cycle"] + before["remaining"] == end
    checks.expect(f"the old window ends {offset} cycles after the new search's first start",
                  landed, "no search" if started is None else f"{end - started} cycles")

    # the first count that the search takes
    taken = next((r for r in trace[left:]
                  if r["state"] == SEARCH_STATE and r["taken"] is not None), None)
    expected = None if taken is None else search_count(model, taken["band"], ratio)
    checks.expect("the first search count is within 1 of the model's",
                  taken is not None and abs(taken["taken"] - expected) <= 1,
                  "none" if taken is None else
                  f"{taken['taken']} in band {taken['band']}, model {expected:.1f}")
    checks.figures = {"offset": offset, "relock_us": relock_us,
                      "first_count": None if taken is None else taken["taken"]}


def restart_in_trim_case(window, offset):
    """A CTRL write during the trim's window at VSET mid or on the target's side."""
    name = f"restart_in_{window}_window_{offset_label(offset)}"
    side = window == "side"
    nsel = 2

    async def case(dut):
        checks = Checks(name)
        model = fixed_case()
        harness = checks.watch(Harness(dut, model, start_phase=0.3, probe=True))
        await harness.start()
        await harness.write(ADDR_CTRL, ctrl_word(nsel=nsel))
        opened = await harness.until(lambda r: r["window_start"] and r["state"] == TRIM_STATE
                                     and (r["vset"] != 2) == side, LOCK_CYCLES)
        checks.expect(f"the trim opens its {window} window", opened is not None)
        if opened is None:
            checks.finish()
            return

        # the window's done is registered on the edge after its last counted cycle
        end = opened["cycle"] + TRIM_CYCLES + 1
        written = end - offset - RESTART_LEAD
        await harness.until(lambda r: r["cycle"] >= written, TRIM_CYCLES + 1)
        await harness.write(ADDR_CTRL, ctrl_word(nsel=nsel))
        await check_new_search(harness, checks, model, RATIOS[nsel], written, end, offset,
                               written)
        checks.finish()

    case.__name__ = case.__qualname__ = name
    return case


def second_loss_case(offset):
    """A second loss of lock, which searches again, placed against the 32-cycle lock window."""
    name = f"second_loss_{offset_label(offset)}"
    nsel = 2

    async def case(dut):
        checks = Checks(name)
        model = fixed_case()
        harness = checks.watch(Harness(dut, model, start_phase=0.3, probe=True))
        if await start_locked(harness, checks, nsel) is None:
            checks.finish()
            return

        # first loss: acquire again
        await harness.cycles(20)
        force_misses(harness, harness.cycle + 2)
        dropped = await drop_cycle(harness, 30)
        relock = await harness.until(lambda r: r["lock"], LOCK_CYCLES)
        checks.expect("relocks after the first loss", dropped is not None and relock is not None)
        if relock is None:
            checks.finish()
            return

        # second loss
        await harness.cycles(2)
        now = harness.trace[-1]
        end = now["cycle"] + now["remaining"]
        first = end - offset - LOSS_LEAD
        while first <= harness.cycle + 1:
            end += COUNT_WINDOW
            first += COUNT_WINDOW
        force_misses(harness, first)
        dropped = await drop_cycle(harness, first - harness.cycle + 30)
        checks.expect("LOCK falls on the second loss", dropped is not None)
        if dropped is None:
            checks.finish()
            return
        await check_new_search(harness, checks, model, RATIOS[nsel], first, end, offset, dropped)
        checks.finish()

    case.__name__ = case.__qualname__ = name
    return case


# A write on the window's last cycle lands its end RESTART_LEAD - 1 cycles before the new
# start, and one on its first cycle TRIM_CYCLES - RESTART_LEAD cycles after it.
for window in ("mid", "side"):
    for offset in window_offsets(1 - RESTART_LEAD, TRIM_CYCLES - RESTART_LEAD):
        register(restart_in_trim_case(window, offset))

for offset in window_offsets(LOSS_DELAY - LOSS_LEAD, LOSS_DELAY - LOSS_LEAD + COUNT_WINDOW - 1):
    register(second_loss_case(offset))


@cocotb.test()
async def registers(dut):
    checks = Checks("registers")
    harness = checks.watch(Harness(dut, fixed_case(), start_phase=0.3))
    await harness.start()

    # reset values
    expected = {0x0: 0x00, 0x1: 0x00, 0x2: 0x08, 0x3: 0x0F, 0x4: 0, 0x5: 0, 0x6: 0, 0x7: 0,
                0x8: 0, 0x9: 0, 0xF: 0}
    for address, value in expected.items():
        read = await harness.read(address)
        checks.expect(f"reset value of {address:#x}", read == value, f"{read:#x}")

    # CTRL fields and the pins they drive, with the sequencer disabled
    await harness.write(ADDR_CTRL, 0xFE)
    read = await harness.read(ADDR_CTRL)
    checks.expect("CTRL keeps nsel and manual, restart reads 0", read == 0x0E, f"{read:#x}")
    await harness.cycles(3)
    last = harness.trace[-1]
    checks.expect("disabled: EN low, VSET off, loop open",
                  not last["en"] and last["vset"] == 0 and not last["loop_en"], last)
    checks.expect("NSEL pin follows CTRL", last["nsel"] == 3, last["nsel"])
    await harness.write(ADDR_CTRL, 0x00)

    # STATUS is read-only
    await harness.write(ADDR_STATUS, 0xFF)
    read = await harness.read(ADDR_STATUS)
    checks.expect("STATUS ignores writes", read == 0x00, f"{read:#x}")

    # writes to BAND and ICP restart a locked loop
    record = await harness.lock_from_release(ctrl_word(nsel=2), LOCK_CYCLES)
    checks.expect("locks at N = 20", record is not None)
    for address, value, name in ((ADDR_BAND, 3, "BAND"), (ADDR_ICP, 7, "ICP")):
        after = await write_and_watch(harness, address, value)
        checks.expect(f"a {name} write restarts", any(not r["lock"] for r in after) and
                      any(r["vset"] == 2 and not r["loop_en"] for r in after))
        record = await harness.until(lambda r: r["lock"], LOCK_CYCLES)
        checks.expect(f"relocks after the {name} write", record is not None)
    read = await harness.read(ADDR_STATUS)
    checks.expect("STATUS reads lock in the locked state", read & 0x71 == 0x61, f"{read:#x}")
    checks.finish()


@cocotb.test()
async def unreachable_target(dut):
    checks = Checks("unreachable_target")
    model = copy.deepcopy(fixed_case())
    # every band scaled so that band 0 tops out at 0.8 GHz anywhere on its table
    scale = 0.8e9 / max(model["bands"]["0"][1])
    for band, (table, freqs) in model["bands"].items():
        model["bands"][band] = [table, [f * scale for f in freqs]]
    harness = checks.watch(Harness(dut, model, start_phase=0.3))
    await harness.start()
    await harness.write(ADDR_CTRL, ctrl_word(nsel=2))

    # first search: band 0 trimmed, cal_fail, released with PHOK left to the model
    released = await harness.until(lambda r: r["loop_en"], LOCK_CYCLES)
    checks.expect("the loop is released after the first trim", released is not None)
    status = await harness.status()
    checks.expect("cal_fail set", status["cal_fail"], status)
    checks.expect("search_fail clear after the first search", not status["search_fail"], status)
    band = await harness.read(ADDR_BAND)
    checks.expect("band 0 kept as the nearest", band == 0, band)
    first = released["cycle"] if released else harness.cycle
    reopened = await harness.until(lambda r: not r["loop_en"], ACQUIRE_TIMEOUT + 20)
    checks.expect(f"acquire times out after {ACQUIRE_TIMEOUT} cycles into a search",
                  reopened is not None and abs(reopened["cycle"] - first - ACQUIRE_TIMEOUT) <= 3,
                  "never" if reopened is None else f"{reopened['cycle'] - first} cycles")

    # second search ends in the failed state
    released = await harness.until(lambda r: r["loop_en"], LOCK_CYCLES)
    checks.expect("the loop is released after the second trim", released is not None)
    await harness.cycles(ACQUIRE_TIMEOUT + 20)
    status = await harness.status()
    checks.expect("search_fail set after two failed searches", status["search_fail"], status)
    checks.expect("the sequencer stops in the failed state", status["state"] == "failed", status)
    checks.expect("LOCK never rose", not any(r["lock"] for r in harness.trace))

    # the model stays inside what the circuit can do
    vdda = model["converter"]["vdda_v"]
    closed = [r for r in harness.trace if r["loop_en"]]
    highest = max((r["vctrl"] for r in closed), default=None)
    fastest = max((r["frequency"] for r in closed), default=None)
    checks.expect("VCTRL stays inside the supply", highest is not None and 0 <= highest <= vdda,
                  highest)
    checks.expect("the oscillator stays at or under band 0's top",
                  fastest is not None and fastest <= 0.8e9 * (1 + 1e-9), fastest)
    phoks = "".join(str(r["phok"]) for r in closed)
    checks.figures = {"vctrl_max_v": highest, "frequency_max_hz": fastest,
                      "longest_phok_run": max(len(run) for run in phoks.split("0"))}
    checks.finish()
