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


DUTIES = (0.3, 0.5, 0.7)


def skew_ps(time, refi, refl, level, after):
    """Largest gap between REFI's and REFL's rising edges after a time, in ps. Each cycle must
    give one edge of each, and four cycles at least."""
    first = measure.crossings(time, refi, level, "rise", after)
    second = measure.crossings(time, refl, level, "rise", after)
    if first.size < 4 or second.size != first.size:
        raise measure.MeasureError(f"REFI gave {first.size} and REFL {second.size} rising edges")
    return float(np.max(np.abs(second - first))) * 1e12


def duty_run(bench, duty):
    """One duty's run: the worst REFI to REFL skew, whether REFL was low at every Q rise, the
    mean REF to REFCLK and REF to REFL delays and, at 50% duty, the supply power."""
    vdd = bench.vdd
    tag = f"ref_buffer_duty{int(round(duty * 100))}"
    # 20 ps steps at most, for skews of a few picoseconds
    waves = bench.run(tag, circuit(duty), "tran 20p 140n 0 20p",
                      ["v(ref)", "v(q)", "v(refi)", "v(refl)", "v(refclk)", "i(vvddd)"])
    time = waves["time"]
    try:
        skew = skew_ps(time, waves["v(refi)"], waves["v(refl)"], vdd / 2, SETTLE)
    except measure.MeasureError as error:
        raise SimulationError(f"{tag}: {error}") from None
    ref = measure.crossings(time, waves["v(ref)"], vdd / 2, "rise", SETTLE)
    refclk = measure.crossings(time, waves["v(refclk)"], vdd / 2, "rise", SETTLE)
    refl = measure.crossings(time, waves["v(refl)"], vdd / 2, "rise", SETTLE)

    # REFL must be low again at every Q rise
    q_rise = measure.crossings(time, waves["v(q)"], vdd / 2, "rise", SETTLE)
    levels = np.interp(q_rise, time, waves["v(refl)"])
    power = None
    if duty == 0.5:
        power = measure.supply_power(time, vdd, [waves["i(vvddd)"]], SETTLE, SETTLE + 4 * PERIOD)
    return {
        "skew_ps": skew,
        "clear_ok": int(not np.any(levels > 0.1 * vdd)),
        "refclk_delay_ps": float(np.mean(measure.edge_delays(ref, refclk))) * 1e12,
        "refl_delay_ps": float(np.mean(measure.edge_delays(ref, refl))) * 1e12,
        "power": power,
    }


def run(bench, **given):
    results = {duty: duty_run(bench, duty) for duty in DUTIES}
    return {
        "ref_skew_ps": [results[duty]["skew_ps"] for duty in DUTIES],
        "ref_clear_ok": min(results[duty]["clear_ok"] for duty in DUTIES),
        "ref_refclk_delay_ps": max(results[duty]["refclk_delay_ps"] for duty in DUTIES),
        "ref_power_uw": results[0.5]["power"] * 1e6,
    }


if __name__ == "__main__":
    standalone(run)
