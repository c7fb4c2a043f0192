"""One start-up of esparl_ctrl around the plant, for esparl.cosim.run_lock."""

import json
import os

import cocotb

from harness import ADDR_CTRL, ADDR_STATUS, Harness, ctrl_word

COUNT_WINDOW = 32
COUNT_AT_LOCK = 64


def window_counts(records):
    """DIVCLK rises in each whole 32-cycle window of the records."""
    return [sum(record["rises"] for record in records[start:start + COUNT_WINDOW])
            for start in range(0, len(records) - COUNT_WINDOW + 1, COUNT_WINDOW)]


async def held_lock(harness, limit, hold):
    """The first LOCK rise within limit cycles that then holds for hold cycles, with every
    window of the hold at 64 +- 1 rises. Returns (record, rises seen, reason for none)."""
    deadline = harness.cycle + limit
    rises = 0
    while harness.cycle < deadline:
        record = await harness.until(lambda r: r["lock"], deadline - harness.cycle)
        if record is None:
            break
        rises += 1
        first = record["cycle"]

        # a drop during the hold refuses this lock, and the next rise is tried
        dropped = await harness.until(lambda r: not r["lock"], hold - 1)
        if dropped is not None:
            continue
        counts = window_counts(harness.trace[first:first + hold])
        if not all(abs(count - COUNT_AT_LOCK) <= 1 for count in counts):
            return None, rises, f"LOCK held at window counts {counts}"
        return record, rises, None
    return None, rises, f"no LOCK that held {hold} cycles" if rises else "LOCK never rose"


def lock_test(index, start, given):
    async def lock_from_reset(dut):
        harness = Harness(dut, given["case"], start_phase=start["start_phase"])
        await harness.start()
        await harness.write(ADDR_CTRL, ctrl_word(nsel=start["nsel"]))
        record, rises, reason = await held_lock(harness, given["cycles"], given["hold_cycles"])
        status = await harness.read(ADDR_STATUS)
        cal_fail = status >> 2 & 1
        if record is not None and cal_fail:
            record, reason = None, "LOCK held with cal_fail set"
        last = record or harness.trace[-1]
        result = {
            "locked": int(record is not None),
            "lock_us": harness.microseconds_since_release(record) if record else None,
            "band": last["band"],
            "icp": last["icp"],
            "cal_fail": cal_fail,
            "search_fail": status >> 3 & 1,
            "lock_rises": rises,
            "refused": reason,
            "vctrl_max_v": max(r["vctrl"] for r in harness.trace),
            "unknown_cycles": harness.unknown_cycles,
        }
        path = os.path.join(os.environ["ESPARL_COSIM_RESULT"], f"start{index}.json")
        with open(path, "w") as handle:
            json.dump(result, handle)

    lock_from_reset.__name__ = lock_from_reset.__qualname__ = f"lock_start{index}"
    return lock_from_reset


# Every start of the input gets its own test, so each begins from a fresh reset, clock and
# plant, while the session pays for the simulator and Python start-up once.
if "ESPARL_COSIM_INPUT" in os.environ:
    with open(os.environ["ESPARL_COSIM_INPUT"]) as handle:
        GIVEN = json.load(handle)
    for number, entry in enumerate(GIVEN["starts"]):
        globals()[f"lock_start{number}"] = cocotb.test()(lock_test(number, entry, GIVEN))
