"""ref_buffer bench: REFI to REFL skew and REFL clearing, at 30, 50 and 70% reference duty."""

import numpy as np

from esparl import measure
from esparl.blocks import standalone
from esparl.spice import SimulationError
from esparl.stimulus import DRIVER, clock, supplies

PERIOD = 20e-9
REF_DELAY = 10e-9
SETTLE = 40e-9


def circuit(duty):
    # Q rises 5 ns ahead of REF, as at lock
    return (DRIVER + supplies("VDDD")
            + clock("ref", "ref", PERIOD, REF_DELAY, high=duty * PERIOD)
            + clock("q", "q", PERIOD, REF_DELAY - 5e-9)
            + "xdut ref q refi refl refclk VDDD 0 ref_buffer\n"
            "* next stages: the fd on REFI and the pd on REFL, converters off, with the top's\n"
            "* wires, and the logic's clock tree on REFCLK\n"
            "vnext vnext 0 {vdd}\nvfilter filter 0 {vdd/2}\n"
            "xfd refi q q 0 ifd phok filter vnext vnext 0 fd\n"
            "xpd q q refl 0 ipd filter vnext vnext 0 pd\n"
            "* Bench ties: the converters are off, so IPD and IFD go to the loads' supply. With the\n"
            "* bias block feeding them the figures agree to the last digit and each run takes\n"
            "* 60% longer (tt).\n"
            "vipd ipd vnext 0\nvifd ifd vnext 0\n"
            "cw_refi refi 0 4f\ncw_refl refl 0 3f\ncl_refclk refclk 0 50f\n")


def run(bench, **given):
    vdd = bench.vdd
    skews, clear_ok, refclk_delays = [], 1, []
    power = None
    for duty in (0.3, 0.5, 0.7):
        tag = f"ref_buffer_duty{int(duty * 100)}"
        # 20 ps steps at most, for skews of a few picoseconds
        waves = bench.run(tag, circuit(duty), "tran 20p 140n 0 20p",
                          ["v(ref)", "v(q)", "v(refi)", "v(refl)", "v(refclk)", "i(vvddd)"])
        time = waves["time"]
        ref = measure.crossings(time, waves["v(ref)"], vdd / 2, "rise", SETTLE)
        refi = measure.crossings(time, waves["v(refi)"], vdd / 2, "rise", SETTLE)
        refl = measure.crossings(time, waves["v(refl)"], vdd / 2, "rise", SETTLE)
        if refi.size < 4 or refl.size != refi.size:
            raise SimulationError(f"{tag}: REFI gave {refi.size} and REFL {refl.size} rising edges")
        skews.append(float(np.max(np.abs(refl - refi))) * 1e12)
        refclk = measure.crossings(time, waves["v(refclk)"], vdd / 2, "rise", SETTLE)
        refclk_delays.append(float(np.mean(measure.edge_delays(ref, refclk))) * 1e12)

        # REFL must be low again at every Q rise
        q_rise = measure.crossings(time, waves["v(q)"], vdd / 2, "rise", SETTLE)
        levels = np.interp(q_rise, time, waves["v(refl)"])
        if np.any(levels > 0.1 * vdd):
            clear_ok = 0
        if duty == 0.5:
            power = measure.supply_power(time, vdd, [waves["i(vvddd)"]], SETTLE, SETTLE + 4 * PERIOD)
    return {
        "ref_skew_ps": skews,
        "ref_clear_ok": clear_ok,
        "ref_refclk_delay_ps": max(refclk_delays),
        "ref_power_uw": power * 1e6,
    }


if __name__ == "__main__":
    standalone(run)
