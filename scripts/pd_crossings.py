#!/usr/bin/env python3
"""The pd bench at the four crossings of doc/crossings.md, for the drawn pd or a copy.

    python3 scripts/pd_crossings.py [--pd FILE] [--bias FILE] [--reference-units 9] [--case ss_cold ...]

Each case gets its own esparl.dev run folder. Slow and cold and fast and hot move the
temperature and supply as `esparl.dev --temp --vdd` does; the passives cases keep the corner's
transistors, temperature and supply and take the opposite resistor and capacitor corner. With
--pd the netlist includes that file in place of analog/pd.spice (to run the pd as it stood
before a change, from `git show`), and likewise with --bias.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esparl import dev  # noqa: E402
from esparl.blocks import pd as pd_bench  # noqa: E402
from esparl.spice import Bench, SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = {
    "tt": ("tt", {}),
    "ss": ("ss", {}),
    "ff": ("ff", {}),
    "ss_cold": ("ss", {"temp": -40}),
    "ff_hot_low": ("ff", {"temp": 125, "vdd": 1.71}),
    "ss_low_rc": ("ss", {"res": "low", "cap": "low"}),
    "ff_high_rc": ("ff", {"res": "high", "cap": "high"}),
    # IREF 20 uA at ss gives the converter the 20/9 uA unit of a nine-unit reference at 18 uA
    "ss_unit9": ("ss", {"params": {"iref_ua": 20}}),
}
SHOWN = ("vctrl_low_v", "vctrl_high_v", "pd_window_low_v", "pd_window_high_v", "pd_mismatch_pct",
         "pd_gain_ratio", "pd_lockpoint_ps", "pd_lockpoint_shift_ps", "pd_mirror_settle_ns",
         "pd_ripple_uv")


def netlist(copies):
    """The dev netlist with each block given in copies (name: file) in place of its own."""
    text = dev.netlist_text()
    for block, path in copies.items():
        original = f".include {ROOT / 'analog' / f'{block}.spice'}"
        if original not in text:
            raise SimulationError(f"the dev netlist does not include analog/{block}.spice")
        text = text.replace(original, f".include {Path(path).resolve()}")
    return text


def figure_text(value):
    if isinstance(value, (list, tuple)):
        return ", ".join(f"{item:.4g}" for item in value)
    return f"{value:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--pd", help="a pd subcircuit file to use in place of analog/pd.spice")
    parser.add_argument("--bias", help="a bias subcircuit file to use in place of analog/bias.spice")
    parser.add_argument("--case", action="append", choices=sorted(CASES))
    parser.add_argument("--reference-units", type=int,
                        help="give the bench's IPD sink a unit of IREF over this count")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    if args.reference_units:
        # the pd bench's own sink assumes a unit of IREF / 10
        units = args.reference_units
        pd_bench.icp_amps = lambda code, iref_ua: iref_ua * 1e-6 * (code + 1) / units
    copies = {block: path for block, path in (("pd", args.pd), ("bias", args.bias)) if path}
    for path in copies.values():
        if not Path(path).is_file():
            parser.error(f"{path} does not exist")
    top = Path(args.dir or ROOT / "build" / "pd_crossings").resolve()
    failed = False
    for case in args.case or [case for case in CASES if case not in ("tt", "ss", "ff", "ss_unit9")]:
        name, moves = CASES[case]
        corner = dict(dev.corners()[name]) | moves
        try:
            env = dev.run_folder(corner, top / case, netlist(copies))
            os.environ["HOME"] = env["HOME"]
            figures = pd_bench.run(Bench.from_env(env))
        except (SimulationError, ValueError) as error:
            print(f"{case}: error: {error}")
            failed = True
            continue
        print(f"{case}: " + "; ".join(f"{key} {figure_text(figures[key])}" for key in SHOWN))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
