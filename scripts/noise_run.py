#!/usr/bin/env python3
"""The noise bench outside signoff, in a chosen band or on another oscillator netlist.

    python3 scripts/noise_run.py ss --band 1
    python3 scripts/noise_run.py ss --vco /tmp/trial/vco.spice

sets up one corner as esparl.dev does (the same header and merged netlist as signoff's) and
runs the whole noise bench. With --band the lock point moves to that band: VCTRL where the
band runs at 1.0 GHz and ICP as esparl_ctrl trims it there, while the sign-off keeps the
search's band. With --vco the oscillator is that netlist (a schematic trial) in place of the
drawn one. It prints the bench's notes and figures, and the run folder keeps noise.json.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esparl import dev  # noqa: E402
from esparl.benches import noise as bench_module  # noqa: E402
from esparl.benches import print_figures  # noqa: E402
from esparl.spice import Bench, SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("--band", type=int, default=None, help="the search's band when not given")
    parser.add_argument("--vco", type=Path, default=None, help="an oscillator netlist for a trial")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    corners = dev.corners()
    if args.corner not in corners:
        parser.error(f"corner {args.corner} is not one of {', '.join(corners)}")
    if args.band is not None and not 0 <= args.band < 16:
        parser.error(f"band {args.band} is not one of 0 to 15")
    netlist = None
    if args.vco is not None:
        if not args.vco.is_file():
            parser.error(f"no oscillator netlist {args.vco}")
        drawn = str(dev.DRAWN["vco"])
        netlist = dev.netlist_text()
        if drawn not in netlist:
            parser.error(f"the dev netlist does not include {drawn}")
        netlist = netlist.replace(drawn, str(args.vco.resolve()))
    name = f"{args.corner}_band{'' if args.band is None else args.band}" + ("_trial" if args.vco else "")
    rundir = Path(args.dir or ROOT / "build" / "noise_run" / name).resolve()
    env = dev.run_folder(corners[args.corner], rundir, netlist)
    os.environ["HOME"] = env["HOME"]
    if args.vco is not None:
        print(f"note: the oscillator is {args.vco.resolve()}, not the drawn ring, so the bench's notes "
              "that name the extracted ring do not hold for this run")
    try:
        figures = bench_module.run(Bench.from_env(env), band=args.band)
        print_figures(figures)
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
