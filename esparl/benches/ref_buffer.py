"""The drawn reference buffer alone: REFI to REFL skew at 30, 50 and 70% reference duty, for
the analog configuration signoff/ref_buffer.toml. Its netlist holds the extracted buffer only,
so the fd on REFI and the pd on REFL are included beside it, each as the models configuration
simulates it, with the kit cells that they use."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from esparl import dev
from esparl.blocks import ref_buffer
from esparl.spice import Bench, SimulationError, cpu_note

ROOT = Path(__file__).resolve().parents[2]
LOADS = ("fd", "pd")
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


def subcircuits(text):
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


def kit_subcircuits(names, library_text):
    """The text of each named subcircuit of the kit's cell library, in the order asked."""
    parts = []
    for name in sorted(names):
        found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", library_text,
                          re.M | re.I | re.S)
        if not found:
            raise SimulationError(f"the kit's cell library has no subcircuit {name}")
        parts.append(found.group(0))
    return "\n".join(parts) + "\n"


def kit_library():
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / KIT_CELLS
    if not root or not path.is_file():
        raise SimulationError(f"the kit's cell library {path} is missing (PDK_ROOT={root!r})")
    return path.read_text(errors="replace")


def with_loads(bench, drawn=None, library=kit_library):
    """A copy of the bench whose netlist also holds the fd and pd (the merged extraction of
    each that the models configuration names, else its schematic) and every kit cell that
    they instantiate and the netlist does not define."""
    drawn = dev.drawn_netlists() if drawn is None else drawn
    texts = [expanded(bench.netlist)]
    files = [Path(bench.netlist)]
    for block in LOADS:
        if block in subcircuits(texts[0]):
            continue
        path = Path(drawn.get(block, ROOT / "analog" / f"{block}.spice"))
        if not path.is_file():
            raise SimulationError(f"{path} is missing; make merge writes the drawn blocks' netlists")
        files.append(path)
        texts.append(expanded(path))
    defined = set().union(*(subcircuits(text) for text in texts))
    missing = set().union(*(kit_cells_used(text) for text in texts)) - defined
    rundir = Path(bench.rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    if missing:
        cells = rundir / "kit_cells.spice"
        cells.write_text(kit_subcircuits(missing, library()))
        files.append(cells)
    combined = rundir / "netlist_with_loads.spice"
    combined.write_text("".join(f".include {path}\n" for path in files))
    return Bench(bench.header, combined, bench.rundir, bench.corner, bench.seed)


def run(bench):
    loaded = with_loads(bench)
    with ThreadPoolExecutor(max_workers=len(ref_buffer.DUTIES)) as pool:
        results = list(pool.map(lambda duty: ref_buffer.duty_run(loaded, duty), ref_buffer.DUTIES))
    for duty, result in zip(ref_buffer.DUTIES, results):
        print(f"note: {duty:.0%} duty: skew {result['skew_ps']:.2f} ps, "
              f"REF to REFL {result['refl_delay_ps']:.1f} ps, REF to REFCLK {result['refclk_delay_ps']:.1f} ps")
    print(f"note: {cpu_note(loaded)}")
    return {"ref_skew_ps": max(result["skew_ps"] for result in results)}
