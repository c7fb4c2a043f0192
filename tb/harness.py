"""Closed loop of esparl_ctrl around esparl.model.Plant, for the cocotb benches."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from esparl.model import Plant

REF_PERIOD_PS = 20000
RATIOS = {0: 12, 1: 16, 2: 20}

ADDR_CTRL = 0x0
ADDR_STATUS = 0x1
ADDR_BAND = 0x2
ADDR_ICP = 0x3
ADDR_COUNT = 0x4
ADDR_MID_LOW = 0x5
ADDR_MID_HIGH = 0x6
ADDR_SIDE_LOW = 0x7
ADDR_SIDE_HIGH = 0x8

STATES = ("idle", "settle", "search", "trim", "release", "acquire", "locked", "failed")
OUTPUTS = ("en", "band", "icp", "nsel", "vset", "loop_en", "lock")
COUNT_WINDOW = 32
# While the pulse count is changed, DIVCLK runs a quarter period late, so that its locked
# rises sit at 5 and 15 ns and an added pulse fits between them.
DIVCLK_DELAY_PS = REF_PERIOD_PS // 4
ADDED_PULSE_PS = 11000
ADDED_WIDTH_PS = 2000


def ctrl_word(enable=1, nsel=2, manual=0):
    return (enable & 1) | (nsel & 3) << 1 | (manual & 1) << 3


def changed_rises(rises, cycle, change, first, period):
    """One cycle's DIVCLK rises (seconds after the REF edge) with `change` pulses added, or
    removed if negative, in every 32-cycle window from cycle `first` on. One pulse goes in or
    out every 32 / |change| cycles, so that every window holds exactly |change| of them.
    Returns the rises kept and the times of the pulses added."""
    if change == 0 or cycle < first:
        return list(rises), []
    if COUNT_WINDOW % abs(change):
        raise ValueError(f"{change} pulses do not divide a {COUNT_WINDOW}-cycle window")
    if (cycle - first) % (COUNT_WINDOW // abs(change)):
        return list(rises), []
    if change > 0:
        return list(rises), [ADDED_PULSE_PS * 1e-12]
    if not rises:
        raise ValueError(f"cycle {cycle} has no DIVCLK rise to remove")
    # the rise nearest the middle of the cycle, well clear of the REFCLK edge
    middle = min(rises, key=lambda r: abs(r - period / 2))
    kept = list(rises)
    kept.remove(middle)
    return kept, []


class Harness:
    """Drives REFCLK, the register port and the plant's DIVCLK and PHOK, one reference
    period a step. Every cycle's controls are kept in `trace` for the checks."""

    def __init__(self, dut, case, start_phase=0.0, probe=False):
        self.dut = dut
        self.plant = Plant(case, start_phase=start_phase)
        self.cycle = 0
        self.release_ps = None
        self.trace = []
        self.phok_forced = {}
        self.phok_held = None
        self.phok_next = 0
        self.unknown_cycles = 0
        self.waiters = []
        self.outputs = {name: getattr(dut, name) for name in OUTPUTS}
        self.divclk_delay_ps = 0
        self.divclk_change = 0
        self.divclk_from = 0
        self.probes = None
        if probe:
            self.probes = {"state": dut.state_code, "window_start": dut.window_start,
                           "window_done": dut.window_done, "window_count": dut.window_count,
                           "measuring": dut.seq.measuring, "running": dut.window.running,
                           "remaining": dut.window.remaining}

    # start-up
    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.divclk.value = 0
        dut.phok.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        Clock(dut.refclk, REF_PERIOD_PS, unit="ps").start()
        cocotb.start_soon(self.run_plant())
        await self.cycles(5)
        await FallingEdge(dut.refclk)
        await Timer(3000, unit="ps")
        dut.rst_n.value = 1
        self.release_ps = get_sim_time("ps")
        self.release_cycle = self.cycle

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.refclk)

    async def until(self, predicate, limit):
        """Waits up to `limit` cycles for predicate(record) on a new record; returns that
        record, or None."""
        waiter = {"predicate": predicate, "deadline": self.cycle + limit, "found": None,
                  "event": Event()}
        self.waiters.append(waiter)
        await waiter["event"].wait()
        return waiter["found"]

    def wake(self, record):
        for waiter in list(self.waiters):
            if waiter["predicate"](record):
                waiter["found"] = record
            elif record["cycle"] + 1 < waiter["deadline"]:
                continue
            self.waiters.remove(waiter)
            waiter["event"].set()

    def microseconds_since_release(self, record):
        return (record["time_ps"] - self.release_ps) * 1e-6

    def change_divclk(self, change):
        """Adds (or removes) `change` DIVCLK pulses in every 32-cycle window, from one window
        on; returns the first cycle changed.

        At lock a DIVCLK rise sits on the REFCLK edge, so the plant's own count can read 63
        or 65 whenever its phase crosses the edge. DIVCLK is therefore delayed at once and the
        pulses change a window later, after the one window that the delay may shorten."""
        self.divclk_delay_ps = DIVCLK_DELAY_PS
        self.divclk_change = change
        self.divclk_from = self.cycle + COUNT_WINDOW
        return self.divclk_from

    # plant coupling
    def read_outputs(self):
        values = {}
        for name, handle in self.outputs.items():
            value = handle.value
            if not value.is_resolvable:
                self.unknown_cycles += 1
                values[name] = 0
            else:
                values[name] = int(value)
        return values

    def read_probes(self):
        """Internal window and sequencer signals of this cycle, and the count that the
        sequencer takes on the next edge (None when it takes none)."""
        values = {}
        for name, handle in self.probes.items():
            value = handle.value
            if not value.is_resolvable:
                raise ValueError(f"{name} is unknown in cycle {self.cycle} ({value})")
            values[name] = int(value)
        taken = values["measuring"] and values["window_done"]
        values["taken"] = values["window_count"] if taken else None
        return values

    async def pulse(self, delays_ps, width_ps):
        waited = 0
        for delay in delays_ps:
            await Timer(max(delay - waited, 1), unit="ps")
            self.dut.divclk.value = 1
            await Timer(width_ps, unit="ps")
            self.dut.divclk.value = 0
            waited = delay + width_ps

    async def run_plant(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.refclk)
            edge_ps = get_sim_time("ps")
            await Timer(1, unit="ps")
            controls = self.read_outputs()

            # PHOK launched on this edge, as the FD's flop samples it
            phok = self.phok_next
            if self.phok_held is not None:
                phok = self.phok_held
            phok = self.phok_forced.pop(self.cycle, phok)
            dut.phok.value = phok

            # NSEL 3 selects no ratio, which only matters with the oscillator running
            nsel = controls["nsel"]
            if nsel not in RATIOS:
                if controls["en"]:
                    raise ValueError(f"NSEL {nsel} with EN high")
                nsel = 2
            rises, self.phok_next = self.plant.step(
                controls["en"], controls["band"], controls["icp"], nsel,
                controls["vset"], controls["loop_en"])
            rises, added = changed_rises(rises, self.cycle, self.divclk_change,
                                         self.divclk_from, self.plant.period)
            record = dict(controls, cycle=self.cycle, time_ps=edge_ps, phok=phok,
                          rises=len(rises) + len(added), frequency=self.plant.frequency,
                          vctrl=self.plant.vctrl)
            if self.probes is not None:
                record.update(self.read_probes())
            self.trace.append(record)
            self.cycle += 1
            self.wake(record)

            if rises:
                period = self.plant.ratio / 2 / max(self.plant.frequency, 1e6)
                width = int(min(0.4 * period, 4e-9) * 1e12)
                delays = [int(round(r * 1e12)) - 1 + self.divclk_delay_ps for r in rises]
                cocotb.start_soon(self.pulse(delays, max(width, 100)))
            if added:
                delays = [int(round(r * 1e12)) - 1 for r in added]
                cocotb.start_soon(self.pulse(delays, ADDED_WIDTH_PS))

    # register port
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.refclk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.refclk)
        dut.penable.value = 1
        await FallingEdge(dut.refclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.refclk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await FallingEdge(dut.refclk)
        dut.penable.value = 1
        value = dut.prdata.value
        await FallingEdge(dut.refclk)
        dut.psel.value = 0
        dut.penable.value = 0
        if not value.is_resolvable:
            raise ValueError(f"register {address:#x} reads unknown ({value})")
        return int(value)

    async def status(self):
        value = await self.read(ADDR_STATUS)
        return {"lock": value & 1, "loss": value >> 1 & 1, "cal_fail": value >> 2 & 1,
                "search_fail": value >> 3 & 1, "state": STATES[value >> 4 & 7]}

    async def trim_counts(self):
        mid = await self.read(ADDR_MID_LOW) | await self.read(ADDR_MID_HIGH) << 8
        side = await self.read(ADDR_SIDE_LOW) | await self.read(ADDR_SIDE_HIGH) << 8
        return mid, side

    async def lock_from_release(self, ctrl, limit):
        """Writes CTRL and waits for LOCK; returns the record of the first locked cycle."""
        await self.write(ADDR_CTRL, ctrl)
        return await self.until(lambda record: record["lock"], limit)
