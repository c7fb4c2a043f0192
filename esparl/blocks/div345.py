"""div345 bench: count, duty, speed, start-up and power of the divide-by-3/4/5."""

import numpy as np

from esparl import measure
from esparl.blocks import standalone
from esparl.spice import ROOT, junction
from esparl.stimulus import DRIVER, clock

RATIOS = {0: 3, 1: 4, 2: 5, 3: 5}
NOMINAL_HZ = 0.5e9
STEPS_PER_CYCLE = 50
SETTLE_PERIODS = 1
MEASURE_PERIODS = 3
FMAX_PERIODS = 2
COUNT_TOLERANCE = 0.1
DUTY_TOLERANCE_PCT = 2.0

FMAX_START_HZ = 1.5e9
FMAX_FLOOR_HZ = 0.2e9
FMAX_CEILING_HZ = 8e9
FMAX_RESOLUTION = 1.08

# q0, q1, q2 and the retimed copy; 111, 010 and 101 are illegal counts at divide by 5,
# and q0 = q1 = 1 is one at divide by 3
STATE_NODES = ("q0", "q1", "q2", "late")
VALID_STATE = (0, 0, 0, 0)
NOMINAL_STATES = {0: (1, 1, 1, 1), 1: (1, 0, 1, 0), 2: (0, 1, 0, 1)}

# further starts: NSEL code and state, or None for a supply ramp from zero
START_CASES = ((2, (1, 1, 1, 1)), (3, (1, 0, 1, 0)), (0, None), (2, None))
START_HZ = 1e9
START_STEPS = 25
START_PERIODS = 1
CHECK_PERIODS = 2
RAMP = 5e-9


# measurements

def clock_period(time, clk, level, after):
    periods = measure.periods(time, clk, level, after)
    return float(np.median(periods))


def count_right(time, clk, divclk, ratio, level, after, count=MEASURE_PERIODS):
    """True when the first `count` DIVCLK periods after a time each last `ratio` clock
    periods, to within a tenth of a clock period."""
    period = clock_period(time, clk, level, after)
    edges = measure.crossings(time, divclk, level, "rise", after)
    if edges.size < count + 1:
        return False
    lengths = np.diff(edges[:count + 1]) / period
    return bool(np.all(np.abs(lengths - ratio) < COUNT_TOLERANCE))


def duty_pct(time, divclk, level, after, count=MEASURE_PERIODS):
    rises = measure.crossings(time, divclk, level, "rise", after)
    if rises.size < count + 1:
        raise measure.MeasureError(f"DIVCLK has {rises.size} rising edges, {count + 1} are needed")
    return 100 * measure.duty(time, divclk, level, rises[0])


def highest_passing(works, start, floor, ceiling, resolution):
    """Highest frequency that works: halve or double from start until the answer changes,
    then bisect to within a ratio of resolution. Assumes one pass/fail boundary."""
    good, bad = None, None
    if works(start):
        good = start
        while bad is None:
            if good >= ceiling:
                return good
            trial = min(2 * good, ceiling)
            if works(trial):
                good = trial
            else:
                bad = trial
    else:
        bad = start
        while good is None:
            trial = bad / 2
            if trial < floor:
                raise measure.MeasureError(f"the divider fails even at {trial:.3g} Hz")
            if works(trial):
                good = trial
            else:
                bad = trial
    while bad / good > resolution:
        middle = float(np.sqrt(good * bad))
        if works(middle):
            good = middle
        else:
            bad = middle
    return good


# circuits

def inverter(name, output, input_, supply, wn, wp):
    return (f"x{name}p {output} {input_} {supply} {supply} sky130_fd_pr__pfet_01v8 "
            f"w={wp} l=0.15 {junction(wp)}\n"
            f"x{name}n {output} {input_} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {junction(wn)}\n")


def next_stage(tag):
    """qdiv2 once it exists, else an inverter pair of about its clock load; 10 fF for the
    logic and the top-level wire either way."""
    node = f"div_{tag}"
    if (ROOT / "analog" / "qdiv2.spice").is_file():
        load = f"xq_{tag} {node} i_{tag} ib_{tag} q_{tag} qb_{tag} vdd_bench 0 qdiv2\n"
    else:
        load = (inverter(f"qa_{tag}", f"qa_{tag}", node, "vdd_bench", 1.0, 2.0)
                + inverter(f"qb_{tag}", f"qb_{tag}", node, "vdd_bench", 0.5, 1.0))
    return load + f"cl_{tag} {node} 0 10f\ncw_{tag} {node} 0 6f\n"


def pair_driver(tag, frequency):
    """CLK and CLKB from two bench drivers, half a period apart."""
    period = 1 / frequency
    edge = min(50e-12, period / 6)
    return (clock(f"ck_{tag}", f"clk_{tag}", period, period / 4, edge=edge)
            + clock(f"ckb_{tag}", f"clkb_{tag}", period, 3 * period / 4, edge=edge))


def div2_driver(tag, frequency):
    """CLK and CLKB from div2, clocked at twice the frequency."""
    period = 1 / (2 * frequency)
    return (clock(f"vco_{tag}", f"vco_{tag}", period, period / 4, edge=50e-12)
            + f"xd2_{tag} vco_{tag} clk_{tag} clkb_{tag} vdd_bench 0 div2\n"
            f"cw_vco_{tag} vco_{tag} 0 4f\n")


def divider(tag, nsel, supply):
    nsel0 = supply if nsel & 1 else "0"
    nsel1 = supply if nsel & 2 else "0"
    return (f"xdut_{tag} clk_{tag} clkb_{tag} {nsel0} {nsel1} div_{tag} {supply} 0 div345\n"
            f"cw_clk_{tag} clk_{tag} 0 3f\ncw_clkb_{tag} clkb_{tag} 0 3f\n")


def initial_state(tag, state, vdd):
    return "".join(f".ic v(xdut_{tag}.{node})={vdd if bit else 0}\n"
                   for node, bit in zip(STATE_NODES, state))


# runs

def simulate(bench, name, nsel, frequency, periods, driver="pair", state=None, ramp=False,
             steps=STEPS_PER_CYCLE):
    """One divider at one NSEL code on its own supply, for `periods` DIVCLK periods.
    Decks hold a single divider because ngspice's subcircuit expansion of the kit devices
    grows with the square of the device count."""
    vdd = bench.vdd
    supply = "pwl(0 0 {ramp} {{vdd}})".format(ramp=f"{RAMP:.3g}") if ramp else "{vdd}"
    make_clock = div2_driver if driver == "div2" else pair_driver
    text = (DRIVER + "vvdd_bench vdd_bench 0 {vdd}\n" + f"vdd_dut vddd 0 {supply}\n"
            + make_clock("d", frequency) + divider("d", nsel, "vddd") + next_stage("d"))
    if state is not None:
        text += initial_state("d", state, vdd)
    cycles = RATIOS[nsel] * (periods + 1) + 1 + (RAMP * frequency if ramp else 0)
    period = 1 / frequency
    step = period / steps
    return bench.run(name, text, f"tran {step:.4g} {cycles * period:.4g} 0 {step:.4g}",
                     ["v(clk_d)", "v(div_d)", "i(vdd_dut)"])


def nominal(bench):
    """Each ratio behind div2 at the nominal frequency, started from an illegal or odd
    state: duty, count and power."""
    vdd = bench.vdd
    duty, count_ok, power = [], 1, None
    for nsel in (0, 1, 2):
        ratio = RATIOS[nsel]
        waves = simulate(bench, f"div345_nominal_n{ratio}", nsel, NOMINAL_HZ,
                         SETTLE_PERIODS + MEASURE_PERIODS, "div2", NOMINAL_STATES[nsel])
        time, div = waves["time"], waves["v(div_d)"]
        after = ratio * SETTLE_PERIODS / NOMINAL_HZ
        if not count_right(time, waves["v(clk_d)"], div, ratio, vdd / 2, after):
            count_ok = 0
        duty.append(duty_pct(time, div, vdd / 2, after))
        if ratio == 5:
            rises = measure.crossings(time, div, vdd / 2, "rise", after)
            power = measure.supply_power(time, vdd, [waves["i(vdd_dut)"]], rises[0],
                                         rises[MEASURE_PERIODS])
    return duty, count_ok, power


def ratio_works(bench, nsel, frequency):
    """One ratio counts right and holds its duty at one frequency, from the bench drivers."""
    vdd = bench.vdd
    ratio = RATIOS[nsel]
    waves = simulate(bench, f"div345_at_{frequency / 1e6:.0f}mhz_n{ratio}", nsel, frequency,
                     SETTLE_PERIODS + FMAX_PERIODS, state=VALID_STATE)
    time, div = waves["time"], waves["v(div_d)"]
    after = ratio * SETTLE_PERIODS / frequency
    if not count_right(time, waves["v(clk_d)"], div, ratio, vdd / 2, after, FMAX_PERIODS):
        return False
    try:
        duty = duty_pct(time, div, vdd / 2, after, FMAX_PERIODS)
    except measure.MeasureError:
        return False
    return abs(duty - 50) <= DUTY_TOLERANCE_PCT


def common_fmax(works, nsels=(0, 1, 2)):
    """Search on the first NSEL code alone, then confirm the others there, stepping down by
    the search resolution until all of them hold; works(nsel, frequency) -> bool."""
    frequency = highest_passing(lambda trial: works(nsels[0], trial), FMAX_START_HZ,
                                FMAX_FLOOR_HZ, FMAX_CEILING_HZ, FMAX_RESOLUTION)
    while not all(works(nsel, frequency) for nsel in nsels):
        frequency /= FMAX_RESOLUTION
        if frequency < FMAX_FLOOR_HZ:
            raise measure.MeasureError(f"some ratio fails even at {frequency:.3g} Hz")
    return frequency


def fmax(bench):
    results = {}

    def works(nsel, frequency):
        key = (nsel, round(frequency / 1e6))
        if key not in results:
            results[key] = ratio_works(bench, nsel, frequency)
        return results[key]

    return common_fmax(works)


def start_up(bench):
    """1 when every further start settles into the right count within START_PERIODS
    output periods."""
    vdd = bench.vdd
    ok = 1
    for nsel, state in START_CASES:
        ramp = state is None
        label = "ramp" if ramp else "s" + "".join(str(bit) for bit in state)
        waves = simulate(bench, f"div345_start_nsel{nsel}_{label}", nsel, START_HZ,
                         START_PERIODS + CHECK_PERIODS, state=state, ramp=ramp,
                         steps=START_STEPS)
        after = (RAMP if ramp else 0) + RATIOS[nsel] * START_PERIODS / START_HZ
        if not count_right(waves["time"], waves["v(clk_d)"], waves["v(div_d)"], RATIOS[nsel],
                           vdd / 2, after, CHECK_PERIODS):
            ok = 0
    return ok


def run(bench, **given):
    duty, count_ok, power = nominal(bench)
    return {
        "div345_duty_pct": duty,
        "div345_count_ok": count_ok,
        "div345_fmax_ghz": fmax(bench) / 1e9,
        "div345_start_ok": start_up(bench) & count_ok,
        "div345_power_uw": power * 1e6,
    }


if __name__ == "__main__":
    standalone(run)
