"""Wall and ngspice time of each bench and corner of a whole signoff run, as a Markdown table.

    python3 scripts/signoff_time.py build/signoff/esparl

Wall time runs from the bench's command file to the last line of its log. The ngspice column
adds the "Total elapsed time" of every ngspice log below the bench's folder, so it counts runs
that went at once in full, and it reads above their CPU time on a loaded machine.
"""

import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"Total elapsed time \(seconds\) = *([0-9.eE+-]+)")


def ngspice_seconds(folder):
    total, runs = 0.0, 0
    for log in folder.rglob("*.log"):
        if log.name.startswith("command.log"):
            continue
        found = ELAPSED.findall(log.read_text(errors="replace"))
        if found:
            total += float(found[-1])
            runs += 1
    return total, runs


def bench_rows(run):
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec} does not exist: give the folder of a whole signoff run")
    rows = []
    for command in sorted(spec.glob("*/*/command.log.cmd")):
        folder = command.parent
        log = folder / "command.log"
        if not log.is_file():
            raise SystemExit(f"{log} is missing: the bench did not finish")
        wall = log.stat().st_mtime - command.stat().st_mtime
        seconds, runs = ngspice_seconds(folder)
        rows.append((folder.parent.name, folder.name, wall, seconds, runs))
    if not rows:
        raise SystemExit(f"no bench folders under {spec}")
    return rows


def main(run):
    rows = bench_rows(run)
    print("| Bench | Corner | Wall (min) | ngspice runs | ngspice elapsed (min) |")
    print("|---|---|---|---|---|")
    for bench, corner, wall, seconds, runs in rows:
        print(f"| {bench} | {corner} | {wall / 60:.1f} | {runs} | {seconds / 60:.1f} |")
    print(f"| all | | | {sum(row[4] for row in rows)} | {sum(row[3] for row in rows) / 60:.1f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
