"""Datasheet table from a signoff run: every row at every corner, and the drawn oscillator.

    python3 scripts/datasheet.py build/signoff/esparl/spec/values.csv doc/datasheet.md ["RUN"]

RUN, where given, names the run that the values come from (for example "the clean-clone
.ci/run of commit 0d93bb8"); the page says it under its first paragraph.

Beside the models run's values it reads the same run's tuning logs (the oscillator's own
power), loop logs (power by block, and the power of FoMj), noise logs (the jitter of FoMj),
flow log (the logic's area and power) and the analog run of signoff/vco.toml in
build/signoff/vco (area, wiring, its row).
"""

import csv
import json
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from esparl import area  # noqa: E402
LIMITS = ROOT / "signoff" / "esparl.limits.toml"
CONFIG = ROOT / "signoff" / "esparl.toml"
CORNERS = ["tt", "ss", "ff"]
# where a bench's figures come from, beyond the netlist that signoff records
SOURCES = {"model": "model fitted to the blocks ({netlist})", "logic": "RTL in Icarus",
           "loop": "{netlist}, split run", "noise": "estimate: model fitted to the blocks with their simulated noise ({netlist})",
           "duty": "{netlist}, mismatch seeds",
           "flow": "routed logic, OpenROAD on sky130hd; the slow and the fast Liberty, both in the tt column"}
# The loop bench's settling runs put a behavioural oscillator and dividers in place of the
# transistor ones, so their figures are labelled apart from the transistor check's; the other
# blocks of those runs are extracted where drawn.
SETTLING_BLOCKS = ("bias", "ref_buffer", "pd", "fd", "loop_filter")
FIGURE_SOURCES = {
    "loop.locked": "settling runs {behavioural} and the transistor check ({netlist})",
    "loop.phase_error_ps": "settling runs {behavioural} and pd mismatch seeds ({pd})",
    "loop.fd_charge_fc": "settling runs {behavioural}",
    "loop.model_error_pct": "settling run from REF 2 ns late {behavioural} against the model",
    "loop.power_mw": "transistor check ({netlist})",
    "loop.kvco_error_pct": "transistor check ({netlist}) against the settling runs' tuning table",
}


def behavioural(drawn):
    """How the settling runs hold each block: the oscillator and dividers behavioural, the
    rest extracted where drawn, else schematic."""
    extracted = [block for block in SETTLING_BLOCKS if block in drawn]
    schematic = [block for block in SETTLING_BLOCKS if block not in drawn]
    parts = ["oscillator and dividers behavioural"]
    if extracted:
        parts.append(("other blocks" if not schematic else ", ".join(extracted)) + " extracted")
    if schematic:
        parts.append(("other blocks" if not extracted else ", ".join(schematic)) + " schematic")
    return "(" + ", ".join(parts) + ")"


LOOP_NOTE = ("The loop bench closes the loop in two ways. Its three settling runs put a phase-domain "
             "model in place of the oscillator and the dividers, on the tuning curve that the oscillator "
             "bench measures at that corner on the extracted oscillator, with every other block on "
             "transistors (extracted where drawn). The static error, the FD charge and the model agreement come from "
             "these runs, so they are not transistor figures of the oscillator or the dividers. The "
             "transistor check runs ten reference cycles on transistors alone, started in lock, and gives "
             "the count and sign of the lock rows, the power and the oscillator gain.")


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']}")
    if "max" in row:
        parts.append(f"<= {row['max']}")
    return ", ".join(parts)


def cell(values):
    if not values:
        return "-"
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def analog_blocks():
    """The drawn blocks, each signed off by an analog configuration of its own."""
    return sorted(path.stem for path in (ROOT / "signoff").glob("*.toml")
                  if not path.name.endswith(".limits.toml") and path.stem != "esparl")


def drawn_cells():
    """The blocks that the models configuration simulates from their layout."""
    config = tomllib.loads(CONFIG.read_text())
    return sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))


def printed(log, name):
    """The value a bench printed under a name, from its command log."""
    for line in Path(log).read_text().splitlines():
        key, _, value = line.partition(" = ")
        if key.strip() == name:
            return float(value)
    raise SystemExit(f"{log}: no figure {name}")


def printed_all(log, pattern):
    """Every figure of a command log whose name matches `pattern`, by its first group."""
    found = {}
    for line in Path(log).read_text().splitlines():
        key, _, value = line.partition(" = ")
        match = re.fullmatch(pattern, key.strip())
        if match:
            found[match.group(1)] = float(value)
    return found


def fom_jitter_db(jitter_ps, power_mw):
    """FoMj (dB): 10 log10 of the jitter in seconds, squared, times the power in mW."""
    try:
        jitter, power = float(jitter_ps), float(power_mw)
    except (TypeError, ValueError):
        raise SystemExit(f"FoMj: {jitter_ps!r} ps and {power_mw!r} mW are not numbers") from None
    if not (math.isfinite(jitter) and math.isfinite(power) and jitter > 0 and power > 0):
        raise SystemExit(f"FoMj needs a positive jitter and power, not {jitter} ps and {power} mW")
    return 10 * math.log10((jitter * 1e-12) ** 2 * power)


def fom_figures(spec):
    """Jitter (noise bench), power (the loop bench's transistor check) and FoMj at each corner
    that ran the noise bench."""
    figures = {}
    for corner in CORNERS:
        noise = spec / "noise" / corner / "command.log"
        if not noise.is_file():
            continue
        jitter = printed(noise, "jitter_ps")
        power = printed(spec / "loop" / corner / "command.log", "power_mw")
        figures[corner] = (jitter, power, fom_jitter_db(jitter, power))
    if not figures:
        raise SystemExit(f"{spec / 'noise'}: the run has no noise bench at any corner")
    return figures


def fom_row(figures):
    cells = [f"{figures[c][2]:.1f}" if c in figures else "-" for c in CORNERS]
    return ("| FoMj (reported) | | dB | " + " | ".join(cells)
            + " | jitter_ps of the noise bench and power_mw of the loop bench's transistor check, each at that corner |")


def fom_lines(figures):
    missing = [c for c in CORNERS if c not in figures]
    lines = ["", "FoMj is 10 log10 of the jitter in seconds, squared, times the power in mW. The jitter "
             "is the noise bench's estimate at 1.0 GHz and the power is the loop bench's transistor check "
             "locked at 1.0 GHz at the same corner, VDDA and VDDD of every block with the IREF input "
             "and the logic left out (see Power by block). No row of the specification binds it. "
             + "It reads " + ", ".join(f"{f:.1f} dB at {c} ({j:.4g} ps, {p:.3g} mW)" for c, (j, p, f) in figures.items())
             + "."]
    if missing:
        lines += ["", f"The run has no noise bench at {' and '.join(missing)}, so neither the jitter nor "
                  "FoMj is given there; `make noise` gives the estimate at every corner (`doc/noise.md`)."]
    return lines


def power_lines(spec):
    """Power by block in the transistor check at each corner, and the logic's from the flow."""
    powers = {}
    for corner in CORNERS:
        log = spec / "loop" / corner / "command.log"
        powers[corner] = printed_all(log, r"power_(\w+)_mw")
        if not powers[corner]:
            raise SystemExit(f"{log}: no power by block")
        powers[corner]["all blocks"] = printed(log, "power_mw")
    logic = printed(spec / "flow" / "tt" / "command.log", "logic_power_mw")
    blocks = sorted(powers["tt"], key=lambda name: (name == "all blocks", name))
    lines = ["", "## Power by block", "",
             "Each block's supply power in mW, from zero-volt probes in its VDDA and VDDD pins during "
             "the loop bench's transistor check, ten reference cycles locked at 1.0 GHz (N = 20) "
             "with each drawn block extracted and the other blocks' schematics. The power row "
             "reads the sum at tt. The bias block runs on the IREF input (20 uA at tt), which comes "
             "from outside the IP and is not in the sum. The logic's power comes from OpenROAD's report on the routed "
             "logic at the typical Liberty with REFCLK at 50 MHz and DIVCLK at 100 MHz and the tool's default "
             f"activity, with no simulation: {logic:.3g} mW, not in the sum.", "",
             "| Block | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for block in blocks:
        lines.append(f"| {block} | " + " | ".join(f"{powers[c].get(block, float('nan')):.3g}" for c in CORNERS) + " |")
    return lines


def analog_run(spec, block):
    """Figures and row values of a drawn block's own analog configuration in the same build."""
    analog = spec.parent.parent / block
    report = analog / "report.json"
    if not report.is_file():
        raise SystemExit(f"{report} is missing: run signoff run signoff/{block}.toml first")
    figures = json.loads(report.read_text())["figures"]
    rows = defaultdict(dict)
    with open(analog / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            rows[record["row"]][record["where"].split()[0]] = float(record["value"])
    return figures, rows


def block_lines(spec, drawn):
    """Each drawn block's own row on its extraction, its area and its wiring."""
    lines = ["", "## Drawn blocks", "",
             "Each drawn block is held to DRC, LVS and its own row by its analog configuration "
             "(signoff/NAME.toml, build/signoff/NAME), on Magic's extraction, capacitance only. The "
             "area is the layout's bounding box, reported and not bound.", "",
             "| Block | Row | Limit | Unit | " + " | ".join(CORNERS) + " | Area (um2) | Wiring (fF) |",
             "|---|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for block in drawn:
        figures, rows = analog_run(spec, block)
        limits = tomllib.loads((ROOT / "signoff" / f"{block}.limits.toml").read_text())
        for row in limits["spec"]:
            values = rows.get(row["name"], {})
            cells = [f"{values[c]:.4g}" if c in values else "-" for c in CORNERS]
            lines.append(f"| {block} | {row['name']} | {bound(row)} | {row.get('unit', '')} | "
                         + " | ".join(cells)
                         + f" | {figures[block + '.area_um2']:.0f} | {figures[block + '.wiring_fF']:.1f} |")
    return lines


def area_lines(spec, drawn):
    areas = {block: analog_run(spec, block)[0][f"{block}.area_um2"] for block in drawn}
    ratio, estimates = area.blocks_estimate(areas["vco"])
    logic = printed(spec / "flow" / "tt" / "command.log", "logic_area_um2")
    lines = ["", "## Area", "",
             f"{', '.join(drawn)} are drawn, each at its layout's bounding box. The other blocks are "
             "estimated by esparl/area.py from their schematics: the footprint of each transistor, "
             f"resistor and standard cell times {ratio:.2f}, the drawn oscillator's own ratio of drawn "
             "area to that footprint, plus the MIM capacitors at their own footprint. The logic's "
             "standard-cell area comes from the flow. None of these areas is bound, and the sum "
             "leaves out the wiring between blocks.", "",
             "| Block | Area (um2) | Source |", "|---|---|---|"]
    for name in sorted(set(areas) | set(estimates)):
        if name in areas:
            lines.append(f"| {name} | {areas[name]:.0f} | drawn |")
        else:
            lines.append(f"| {name} | {estimates[name]:.0f} | estimate |")
    lines.append(f"| esparl_ctrl | {logic:.0f} | flow, cell area |")
    total = sum(areas.values()) + sum(v for k, v in estimates.items() if k not in areas) + logic
    lines.append(f"| all | {total:.0f} | |")
    return lines


def oscillator_lines(values_path):
    spec = Path(values_path).resolve().parent
    analog = spec.parent.parent / "vco"
    report = analog / "report.json"
    if not report.is_file():
        raise SystemExit(f"{report} is missing: run signoff run signoff/vco.toml first")
    figures = json.loads(report.read_text())["figures"]
    rows = {}
    with open(analog / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            rows[record["where"].split()[0]] = float(record["value"])
    powers = [printed(spec / "tuning" / corner / "command.log", "vco_power_mw") for corner in CORNERS]
    at = [printed(spec / "tuning" / corner / "command.log", "vco_power_ghz") for corner in CORNERS]
    return [
        "",
        "## Drawn oscillator",
        "",
        f"From the same run of signoff/vco.toml (build/signoff/vco): {figures['vco.area_um2']:.0f} um2 "
        f"drawn (the layout's bounding box, reported and not bound) and {figures['vco.wiring_fF']:.1f} fF "
        "of extracted wiring, capacitance only. Band 0 at the VSET high level on the extracted "
        "oscillator alone: " + ", ".join(f"{rows[c]:.4g} GHz at {c}" for c in CORNERS if c in rows) + ".",
        "",
        "The oscillator's own VDDA power at its tuning point nearest 1.0 GHz (tuning bench, extracted): "
        + ", ".join(f"{p:.3g} mW at {f:.3g} GHz at {c}" for p, f, c in zip(powers, at, CORNERS)) + ".",
    ] + power_lines(spec) + block_lines(spec, analog_blocks()) + area_lines(spec, analog_blocks())


def main(values_path, out_path, run=None):
    limits = tomllib.loads(LIMITS.read_text())
    drawn = drawn_cells()
    table = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise SystemExit(f"{values_path}: not a signoff values table")
        for record in reader:
            corner = record["where"].split()[0]
            table[record["row"]][corner].append(float(record["value"]))
            netlists[record["row"]].add(record["netlist"])
    lines = [
        "# Esparl datasheet",
        "",
        f"Generated by scripts/datasheet.py from {values_path}. Each cell gives the range of the "
        "values that the run printed for that row at that corner (one per division ratio, band "
        "pair or start case where there are several); a dash is a row that the run did not "
        "measure there, which signoff/pending explains. The last column says whether the "
        "figures come from the model, the RTL, the schematic or the extracted layout; "
        + (f"{' and '.join([', '.join(drawn[:-1]), drawn[-1]] if len(drawn) > 1 else drawn)} "
           f"{'is' if len(drawn) == 1 else 'are'} drawn and every analog "
           "figure uses the extraction of each, with the other blocks' schematics, except where the "
           "loop's settling runs stand in a behavioural oscillator." if drawn else "no block is drawn."),
        "",
    ]
    if run:
        lines += [f"The run is {run}.", ""]
    lines += [
        "| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source |",
        "|---|---|---|" + "---|" * len(CORNERS) + "---|",
    ]
    spec = Path(values_path).resolve().parent
    fom = fom_figures(spec)
    rows = limits["spec"]
    for index, row in enumerate(rows):
        name = row["name"]
        stretch = " (stretch)" if row.get("stretch") else ""
        cells = [cell(table[name].get(corner, [])) for corner in CORNERS]
        netlist = ", ".join(sorted(netlists[name]))
        if netlist == "schematic" and drawn:
            netlist = f"schematic, {', '.join(drawn)} extracted"
        source = FIGURE_SOURCES.get(row["figure"], SOURCES.get(row["figure"].split(".")[0], "{netlist}"))
        source = (source.format(netlist=netlist, behavioural=behavioural(drawn),
                                pd="extracted" if "pd" in drawn else "schematic") if netlist else "-")
        lines.append(f"| {name}{stretch} | {bound(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {source} |")
        following = rows[index + 1]["figure"] if index + 1 < len(rows) else None
        if row["figure"] == "noise.jitter_ps" and following != "noise.jitter_ps":
            lines.append(fom_row(fom))
    lines += ["", LOOP_NOTE] + fom_lines(fom)
    lines += oscillator_lines(values_path)
    Path(out_path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
