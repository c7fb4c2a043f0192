"""Area estimate of the blocks that are not drawn yet, from their schematics."""

import os
import re
from pathlib import Path

from esparl.measure import MeasureError
from esparl.merge import logical_lines

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

# drawing overheads (um): contacted diffusion beside each finger, poly end caps and
# resistor heads, and MIM spacing to its neighbour
DIFFUSION = 0.5
END_CAP = 0.5
RESISTOR_HEADS = 2.2
MIM_SPACING = 1.2


def instances(text):
    """(model, parameters) of every subcircuit instance, continuation lines joined."""
    found = []
    for _, line in logical_lines(text, "schematic"):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        model = next((word for word in reversed(words) if "=" not in word), None)
        found.append((model, params))
    return found


def number(params, key, default=None):
    if key not in params:
        if default is None:
            raise MeasureError(f"a device has no {key}")
        return default
    try:
        return float(params[key])
    except ValueError:
        raise MeasureError(f"{key}={params[key]} is not a number") from None


def cell_sizes(lef_text):
    """Standard-cell width times height (um2) by name, from a LEF."""
    sizes = {}
    for name, width, height in re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", lef_text, re.S):
        sizes[name] = float(width) * float(height)
    return sizes


def footprints(text, cells=None):
    """Footprint (um2) of a schematic's devices by kind: transistors, resistors, MIM capacitors
    and standard cells."""
    areas = {"transistors": 0.0, "resistors": 0.0, "mim": 0.0, "cells": 0.0}
    for model, params in instances(text):
        if model is None:
            continue
        name = model.lower()
        if "fet_" in name:
            fingers = number(params, "nf", 1.0)
            width, length = number(params, "w"), number(params, "l")
            areas["transistors"] += (fingers * (length + DIFFUSION) + DIFFUSION) * (width / fingers + END_CAP)
        elif "res_" in name:
            areas["resistors"] += (number(params, "w") + END_CAP) * (number(params, "l") + RESISTOR_HEADS)
        elif "cap_mim" in name:
            areas["mim"] += (number(params, "w") + MIM_SPACING) * (number(params, "l") + MIM_SPACING)
        elif name.startswith("sky130_fd_sc_"):
            if cells is None or name not in cells:
                raise MeasureError(f"no size for the standard cell {model}")
            areas["cells"] += cells[name]
        else:
            raise MeasureError(f"no footprint rule for {model}")
    return areas


def drawn_ratio(drawn_um2, oscillator):
    """Drawn area per um2 of transistor, resistor and cell footprint, from the drawn
    oscillator; its MIM capacitors are taken at their own footprint."""
    devices = oscillator["transistors"] + oscillator["resistors"] + oscillator["cells"]
    rest = drawn_um2 - oscillator["mim"]
    if not (devices > 0 and rest > devices):
        raise MeasureError(f"the drawn oscillator ({drawn_um2} um2) is no larger than its own devices")
    return rest / devices


def estimate(areas, ratio):
    return ratio * (areas["transistors"] + areas["resistors"] + areas["cells"]) + areas["mim"]


def blocks_estimate(drawn_um2, drawn="vco", blocks=None):
    """Estimated area (um2) of each block but the drawn one, scaled as the drawn one is."""
    if not os.environ.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is unset: it names the folder that holds the kit")
    lef = Path(os.environ["PDK_ROOT"]) / STANDARD_CELLS
    if not lef.is_file():
        raise MeasureError(f"{lef} is missing")
    cells = cell_sizes(lef.read_text())
    names = blocks or sorted(path.stem for path in ANALOG.glob("*.spice") if path.stem != "esparl_pll")
    areas = {name: footprints((ANALOG / f"{name}.spice").read_text(), cells) for name in names}
    ratio = drawn_ratio(drawn_um2, areas[drawn])
    return ratio, {name: estimate(area, ratio) for name, area in areas.items() if name != drawn}
