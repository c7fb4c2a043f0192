"""Esparl's sign-off benches at the corner that signoff's SIGNOFF_* variables set."""

import argparse
import importlib
import sys

from esparl.benches import print_figures
from esparl.spice import Bench, SimulationError

BENCHES = ["blocks", "tuning", "spur", "model", "noise", "duty", "loop", "vco",
           "pd", "fd", "bias", "loop_filter", "ref_buffer"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Esparl sign-off benches")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--mode", choices=["split", "full"], default=None,
                        help="loop only: the split run (default) or the whole transistor loop")
    args = parser.parse_args(argv)
    try:
        bench = Bench.from_env()
        print(f"note: corner {bench.corner.name}, schematic or extracted as the netlist gives")
        module = importlib.import_module(f"esparl.benches.{args.bench}")
        given = {"mode": args.mode} if args.mode else {}
        if given and args.bench != "loop":
            raise SimulationError("--mode applies to the loop bench alone")
        figures = module.run(bench, **given)
        if not isinstance(figures, dict) or not figures:
            raise SimulationError(f"the {args.bench} bench returned no figures")
        print_figures(figures)
    except (SimulationError, ValueError, ImportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
