"""One start-up of esparl_ctrl around the plant, for esparl.cosim.run_lock."""

import json
import os

import cocotb

from harness import ADDR_STATUS, Harness, ctrl_word


@cocotb.test()
async def lock_from_reset(dut):
    with open(os.environ["ESPARL_COSIM_INPUT"]) as handle:
        given = json.load(handle)
    harness = Harness(dut, given["case"], start_phase=given["start_phase"])
    await harness.start()
    record = await harness.lock_from_release(ctrl_word(nsel=given["nsel"]), given["cycles"])
    status = await harness.read(ADDR_STATUS)
    result = {
        "locked": int(record is not None),
        "lock_us": harness.microseconds_since_release(record) if record else None,
        "band": record["band"] if record else harness.trace[-1]["band"],
        "icp": record["icp"] if record else harness.trace[-1]["icp"],
        "cal_fail": status >> 2 & 1,
        "search_fail": status >> 3 & 1,
        "unknown_cycles": harness.unknown_cycles,
    }
    with open(os.environ["ESPARL_COSIM_RESULT"], "w") as handle:
        json.dump(result, handle)
