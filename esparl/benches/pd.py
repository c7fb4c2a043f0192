"""The drawn phase detector alone: its lock point at the mid code, for the analog configuration
signoff/pd.toml. Its netlist holds the extracted detector only, so the bias block and ref_buffer
come from their own netlists, included beside it with the kit cells that ref_buffer uses."""

import re
from pathlib import Path

from esparl import dev
from esparl.blocks import pd
from esparl.spice import Bench, SimulationError, cpu_note

ROOT = Path(__file__).resolve().parents[2]
NEIGHBOURS = ("bias", "ref_buffer")
KIT_CELLS = Path("libs.ref") / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def defined(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def used_kit_cells(text):
    return {name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", text, re.I)}


def block_file(block):
    """A block's merged extraction where one is built, else its schematic."""
    merged = ROOT / "build" / "merged" / f"{block}.spice"
    return merged if merged.is_file() else ROOT / "analog" / f"{block}.spice"


def subcircuits(text, names):
    """The .subckt ... .ends text of each named subcircuit, in the order found."""
    found, inside, keep, wanted = [], False, False, {name.lower() for name in names}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            if inside:
                raise SimulationError(f"line {number}: a .subckt inside another")
            inside = True
            keep = len(words) > 1 and words[1] in wanted
            wanted.discard(words[1] if keep else None)
        if keep:
            found.append(line)
        if words[:1] == [".ends"]:
            if not inside:
                raise SimulationError(f"line {number}: an .ends with no .subckt")
            inside = keep = False
    if inside:
        raise SimulationError("the last subcircuit has no .ends")
    if wanted:
        raise SimulationError(f"subcircuits {', '.join(sorted(wanted))} not found")
    return "\n".join(found) + "\n"


def with_neighbours(bench, blocks=NEIGHBOURS):
    """A copy of the bench whose netlist also holds each block that it lacks, and the kit cells
    that those blocks use."""
    netlist = Path(bench.netlist).read_text()
    have = defined(netlist)
    lines = [f".include {bench.netlist}"]
    cells = set()
    for block in blocks:
        if block in have:
            continue
        path = block_file(block)
        text = path.read_text()
        lines.append(f".include {path}")
        have |= defined(text)
        cells |= used_kit_cells(text)
    cells -= have
    if len(lines) == 1:
        return bench
    combined = Path(bench.rundir) / "netlist_with_neighbours.spice"
    combined.parent.mkdir(parents=True, exist_ok=True)
    if cells:
        kit = (dev.kit() / KIT_CELLS).read_text()
        (Path(bench.rundir) / "kit_cells.spice").write_text(subcircuits(kit, cells))
        lines.append(f".include {Path(bench.rundir) / 'kit_cells.spice'}")
    combined.write_text("\n".join(lines) + "\n")
    return Bench(bench.header, combined, bench.rundir, bench.corner, bench.seed)


def run(bench):
    own = with_neighbours(bench)
    schedule = pd.phase_schedule(duty_steps=False)
    _, cycles = pd.charge_sweep(own, schedule, bench.corner.iref_ua)
    print(f"note: {cpu_note(own)}")
    return {"pd_lockpoint_ps": pd.lock_point_ps(cycles)}
