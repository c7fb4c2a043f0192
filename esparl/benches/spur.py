"""Reference spur for each division ratio, from the pd ripple into the loop filter and the
oscillator gain at that ratio's lock point."""

import math

from esparl.benches import F_REF, RATIOS, band_for, kvco_at, run_block
from esparl.spice import SimulationError


def spur_dbc(ripple_v, kvco):
    """Narrow-band FM: a ripple of amplitude A at f_ref gives sidebands of Kvco A / (2 f_ref)."""
    if ripple_v <= 0 or kvco <= 0:
        raise SimulationError(f"spur needs a positive ripple and Kvco ({ripple_v}, {kvco})")
    return 20 * math.log10(kvco * ripple_v / (2 * F_REF))


def run(bench):
    # in series, because the vco bench spans the window that the pd bench measures
    detector = run_block(bench, "pd", settling=False, duty_steps=False)
    window = (detector["vctrl_low_v"], detector["vctrl_high_v"])
    oscillator = run_block(bench, "vco", window=window, targets=[ratio * F_REF for ratio in sorted(RATIOS)])

    ripple = detector["_ripple_v"]
    table = oscillator["_table"]
    figures = {"spur_dbc": [], "spur_kvco_mhz_per_v": []}
    for ratio in sorted(RATIOS):
        band, vctrl = band_for(table, ratio * F_REF, window)
        kvco = kvco_at(table, band, vctrl)
        figures["spur_dbc"].append(spur_dbc(ripple, kvco))
        figures["spur_kvco_mhz_per_v"].append(kvco / 1e6)
        print(f"note: N {ratio}: band {band}, VCTRL {vctrl:.3f} V, Kvco {kvco / 1e6:.0f} MHz/V")
    figures["spur_ripple_uv"] = ripple * 1e6
    cpu = {name: sum(result["_cpu_seconds"].values()) for name, result in (("pd", detector), ("vco", oscillator))}
    print(f"note: vco bands run {sorted(table)}")
    print(f"note: ngspice CPU {sum(cpu.values()):.0f} s (pd {cpu['pd']:.0f} s, vco {cpu['vco']:.0f} s)")
    return figures
