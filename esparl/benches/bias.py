"""The drawn bias alone: the converter current after each ICP step of the trim, with the pd's
converter as load, for the analog configuration signoff/bias.toml. Its netlist holds the
extracted bias only, so the pd comes from its merged extraction where one is built, else from
its schematic, included beside it."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from esparl import measure
from esparl.blocks import pd
from esparl.spice import Bench, SimulationError, cpu_note

ROOT = Path(__file__).resolve().parents[2]
PD_FILES = [ROOT / "build" / "merged" / "pd.spice", ROOT / "analog" / "pd.spice"]
CTRL = ROOT / "rtl" / "esparl_ctrl.sv"
REF_PERIOD = 20e-9
# steps in each deck; the decks run at once
DECK_STEPS = 5
WORKERS = 5


# the trim's codes, read from the RTL

def rtl_trim(text):
    """TRIM_K, the release hold in reference cycles, the count width and the ICP code out of
    reset, from esparl_ctrl's source."""
    found = {}
    for key, pattern in (("trim_k", r"parameter\s+int\s+TRIM_K\s*=\s*(\d+)"),
                         ("hold", r"parameter\s+int\s+MIRROR_CYCLES\s*=\s*(\d+)"),
                         ("width", r"localparam\s+int\s+WIDTH\s*=\s*(\d+)"),
                         ("start", r"\bicp\s*<=\s*5'd(\d+)\s*;")):
        match = re.findall(pattern, text)
        if len(match) != 1:
            raise SimulationError(f"esparl_ctrl: expected one match of {pattern!r}, found {len(match)}")
        found[key] = int(match[0])
    return found


def trim_code(chord, trim_k):
    """ICP as the trim's division loop leaves it: the count of q with (2q - 1) chord <= 2 TRIM_K,
    stopped at 33, less one, within 0..31."""
    quotient, accumulator = 0, chord
    while accumulator <= 2 * trim_k and quotient != 33:
        quotient += 1
        accumulator += 2 * chord
    return 0 if quotient == 0 else 31 if quotient > 32 else quotient - 1


def trim_steps(trim_k, width, start):
    """(from, to) for every code that some chord of the count's width gives, from the code out of
    reset; then the widest steps between those codes, which a second search after a loss of
    lock can make."""
    codes = sorted({trim_code(chord, trim_k) for chord in range(2 ** width)})
    steps = [(start, code) for code in codes if code != start]
    steps += [(codes[0], codes[-1]), (codes[-1], codes[0])]
    return steps


# settling

def step_settling(time, currents, start):
    """Seconds for each step's converter current to stay within 1% of its final value."""
    if not currents:
        raise measure.MeasureError("no step currents to read")
    return [pd.settle_time(time, current, start) for current in currents]


def worst_step(steps, seconds):
    """The slowest step and its time."""
    if len(steps) != len(seconds) or not steps:
        raise measure.MeasureError("each step needs one settling time")
    index = int(np.argmax(seconds))
    return steps[index], float(seconds[index])


def with_pd(bench):
    """A copy of the bench whose netlist also holds the pd, unless it has it."""
    text = Path(bench.netlist).read_text()
    if ".subckt pd " in text.lower():
        return bench
    source = next((path for path in PD_FILES if path.is_file()), None)
    if source is None:
        raise SimulationError("no pd netlist: neither build/merged/pd.spice nor analog/pd.spice")
    combined = Path(bench.rundir) / "netlist_with_pd.spice"
    combined.parent.mkdir(parents=True, exist_ok=True)
    combined.write_text(f".include {bench.netlist}\n.include {source}\n")
    print(f"note: the pd from {source.relative_to(ROOT)}")
    return Bench(bench.header, combined, bench.rundir, bench.corner, bench.seed)


def settle_deck(bench, name, steps):
    save = [f"i(vo_step{index})" for index in range(len(steps))]
    # Gear, as in the pd bench: trap rings by 0.2% on the held VCP source
    waves = bench.run(name, pd.settle_circuit(steps),
                      f"tran 1n {pd.SETTLE_STOP:.6g} 0 {pd.SETTLE_MAX_STEP:.3g}", save,
                      options="method=gear")
    return step_settling(waves["time"], [waves[vector] for vector in save], pd.SETTLE_STEP)


def run(bench):
    constants = rtl_trim(CTRL.read_text())
    steps = trim_steps(constants["trim_k"], constants["width"], constants["start"])
    loaded = with_pd(bench)
    groups = [steps[k:k + DECK_STEPS] for k in range(0, len(steps), DECK_STEPS)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(settle_deck, loaded, f"icp_settle_{index}", group)
                for index, group in enumerate(groups)]
        seconds = [value for job in jobs for value in job.result()]
    for (first, code), value in zip(steps, seconds):
        print(f"note: ICP {first} to {code}: {value * 1e9:.1f} ns")
    (first, code), slowest = worst_step(steps, seconds)
    hold = constants["hold"] * REF_PERIOD
    print(f"note: slowest step ICP {first} to {code}, against the release hold of "
          f"{constants['hold']} cycles ({hold * 1e9:.0f} ns)")
    print(f"note: {cpu_note(loaded)}")
    return {"icp_settle_ns": slowest * 1e9, "_steps": steps, "_settle_s": seconds}
