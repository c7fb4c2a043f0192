"""Netlist text for the benches: the subcircuits that a netlist defines and uses, the blocks
that a one-block configuration lacks, and the kit's standard cells that come with them."""

import os
import re
from pathlib import Path

from esparl.spice import Bench, SimulationError

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def expanded(path, depth=0):
    """A netlist's text with the text of every file that it includes after it."""
    path = Path(path)
    if depth > 4:
        raise SimulationError(f"{path}: includes nest deeper than four files")
    text = path.read_text(errors="replace")
    parts = [text]
    for name in re.findall(r"^\s*\.include\s+[\"']?([^\"'\s]+)", text, re.M | re.I):
        child = Path(name) if Path(name).is_absolute() else path.parent / name
        if not child.is_file():
            raise SimulationError(f"{path} includes {child}, which does not exist")
        parts.append(expanded(child, depth + 1))
    return "\n".join(parts)


def defined(text):
    """Names of the subcircuits that a netlist defines, lower case."""
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def kit_cells_used(text):
    """Kit standard cells that a netlist instantiates, lower case."""
    used = set()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if positional and positional[-1].lower().startswith("sky130_fd_sc_"):
            used.add(positional[-1].lower())
    return used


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
        raise SimulationError(f"the cell library has no subcircuit {', '.join(sorted(wanted))}")
    return "\n".join(found) + "\n"


def kit_library():
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / KIT_CELLS
    if not root or not path.is_file():
        raise SimulationError(f"the kit's cell library {path} is missing (PDK_ROOT={root!r})")
    return path.read_text(errors="replace")


def drawn_netlists():
    # esparl.dev imports the runner, so it is read here when a bench asks
    from esparl import dev
    return dev.drawn_netlists()


def with_blocks(bench, blocks, drawn=None, library=kit_library, name="netlist_with_blocks.spice"):
    """A copy of the bench whose netlist also holds each named block that it lacks (the merged
    extraction that the models configuration names, else the schematic) and every kit cell
    that they instantiate and nothing defines."""
    drawn = drawn_netlists() if drawn is None else drawn
    texts = [expanded(bench.netlist)]
    files = [Path(bench.netlist)]
    for block in blocks:
        if block in defined(texts[0]):
            continue
        path = Path(drawn.get(block, ROOT / "analog" / f"{block}.spice"))
        if not path.is_file():
            raise SimulationError(f"{path} is missing; make merge writes the drawn blocks' netlists")
        files.append(path)
        texts.append(expanded(path))
    have = set().union(*(defined(text) for text in texts))
    missing = set().union(*(kit_cells_used(text) for text in texts)) - have
    if len(files) == 1 and not missing:
        return bench
    rundir = Path(bench.rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    if missing:
        cells = rundir / "kit_cells.spice"
        cells.write_text(subcircuits(library(), missing))
        files.append(cells)
    combined = rundir / name
    combined.write_text("".join(f".include {path}\n" for path in files))
    return Bench(bench.header, combined, bench.rundir, bench.corner, bench.seed)
