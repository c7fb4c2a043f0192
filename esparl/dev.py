"""Set-up for running one bench outside signoff while designing.

    eval "$(python3 -m esparl.dev tt --dir build/dev/vco)"
    python3 -m esparl.blocks.vco

writes a header like the one signoff gives for that corner and a netlist of every
leaf block in analog/ (each drawn block as extracted from its layout, with its fingers merged as
signoff/esparl.toml names it) plus the kit's standard cells, then prints the SIGNOFF_* variables.
Figures made this way are for design work only; signoff runs are the record.

HOME moves to the run folder, which gets the same .spiceinit as signoff's runs: without its
HSPICE compatibility mode the ring runs 2 to 4% faster than it does under signoff.
"""

import argparse
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "esparl.limits.toml"
CONFIG = ROOT / "signoff" / "esparl.toml"
TOP_FILES = {"esparl_pll.spice"}
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]


def drawn_netlists(config=CONFIG):
    """The netlist that signoff simulates for each drawn cell of the models configuration:
    its `extracted` file where one is named, else Magic's own from `signoff extract`."""
    netlists = {}
    for cell in tomllib.loads(Path(config).read_text()).get("cell", []):
        if cell.get("extracted"):
            netlists[cell["name"]] = ROOT / cell["extracted"]
        elif cell.get("layout"):
            netlists[cell["name"]] = ROOT / "build" / "extracted" / f"{cell['name']}.spice"
    return netlists


DRAWN = drawn_netlists()


def kit():
    """The kit's sky130A folder under $PDK_ROOT, which alone says where the kit is."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SystemExit("esparl.dev: PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise SystemExit(f"esparl.dev: {path} is missing; PDK_ROOT must name the folder that holds sky130A")
    return path


def __getattr__(name):
    # dev.KIT is read when it is used, so that importing this module needs no kit
    if name == "KIT":
        return kit()
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def header_text(corner):
    combined = kit() / "libs.tech" / "combined"
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = f"res_{res}__cap_{cap}" if res != "nom" else "res_typical__cap_typical"
    lines = [
        f"* {corner['name']} (dev copy)",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
    ]
    lines += [f".include {combined}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def netlist_text():
    """Every leaf block's schematic, but a drawn block's extracted netlist (DRAWN, which
    `make merge` writes), so that dev runs see the same blocks as signoff's benches."""
    lines = ["* leaf blocks (dev copy)"]
    for path in sorted((ROOT / "analog").glob("*.spice")):
        if path.name in TOP_FILES:
            continue
        drawn = DRAWN.get(path.stem)
        if drawn is not None and not drawn.is_file():
            raise SystemExit(f"esparl.dev: {drawn} is missing; run make merge first")
        lines.append(f".include {drawn or path}")
    lines.append(f".include {kit()}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("--dir", default=None, help="run folder (default build/dev/CORNER)")
    parser.add_argument("--temp", type=float, help="move the temperature, for the crossings")
    parser.add_argument("--vdd", type=float, help="move the supply, for the crossings")
    args = parser.parse_args()
    table = corners()
    if args.corner not in table:
        parser.error(f"corner {args.corner} is not one of {', '.join(table)}")
    corner = dict(table[args.corner])
    if args.temp is not None:
        corner["temp"] = args.temp
    if args.vdd is not None:
        corner["vdd"] = args.vdd
    rundir = Path(args.dir or ROOT / "build" / "dev" / args.corner).resolve()
    for key, value in run_folder(corner, rundir).items():
        print(f"export {key}={value}")


def run_folder(corner, rundir, netlist=None):
    """Header, netlist (netlist_text() unless given) and .spiceinit of one corner in rundir;
    the SIGNOFF_* variables, and HOME, that a bench reads, as strings."""
    rundir.mkdir(parents=True, exist_ok=True)
    header = rundir / "header.spice"
    cells = rundir / "cells.spice"
    header.write_text(header_text(corner))
    cells.write_text(netlist_text() if netlist is None else netlist)
    (rundir / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    exports = {
        "HOME": rundir,
        "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": cells, "SIGNOFF_DIR": rundir,
        "SIGNOFF_CORNER": corner["name"], "SIGNOFF_PROCESS": corner["process"],
        "SIGNOFF_VDD": corner["vdd"], "SIGNOFF_TEMP": corner["temp"],
        "SIGNOFF_RES": corner.get("res", "nom"), "SIGNOFF_CAP": corner.get("cap", "nom"),
    }
    exports.update({f"SIGNOFF_{key.upper()}": value for key, value in corner.get("params", {}).items()})
    return {key: str(value) for key, value in exports.items()}


if __name__ == "__main__":
    main()
