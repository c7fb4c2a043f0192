"""out_buffer bench: CLKOUT into 100 fF at 1.0 GHz."""

import numpy as np

from esparl import measure
from esparl.blocks import standalone
from esparl.stimulus import DRIVER, clock, supplies

PERIOD = 1e-9
SETTLE = 5e-9


def run(bench, **given):
    vdd = bench.vdd
    circuit = (DRIVER + supplies("VDDD")
               + clock("in", "in", PERIOD, 1e-9, edge=60e-12)
               + "xdut in clkout VDDD 0 out_buffer\n"
               "cl_out clkout 0 100f\n")
    # 2 ps resolves the 20 to 80% rise of CLKOUT
    waves = bench.run("out_buffer", circuit, "tran 2p 20n 0 2p", ["v(in)", "v(clkout)", "i(vvddd)"])
    time = waves["time"]
    clkout = waves["v(clkout)"]
    rises = measure.crossings(time, clkout, 0.2 * vdd, "rise", SETTLE)
    tops = measure.crossings(time, clkout, 0.8 * vdd, "rise", SETTLE)
    in_rise = measure.crossings(time, waves["v(in)"], vdd / 2, "rise", SETTLE)
    out_fall = measure.crossings(time, clkout, vdd / 2, "fall", SETTLE)
    return {
        "out_duty_pct": measure.duty(time, clkout, vdd / 2, SETTLE) * 100,
        "out_rise_ps": float(np.mean(measure.edge_delays(rises, tops))) * 1e12,
        "out_delay_ps": float(np.mean(measure.edge_delays(in_rise, out_fall))) * 1e12,
        "out_power_mw": measure.supply_power(time, vdd, [waves["i(vvddd)"]], SETTLE, SETTLE + 10 * PERIOD) * 1e3,
    }


if __name__ == "__main__":
    standalone(run)
