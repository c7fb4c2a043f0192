"""Sign-off bench of esparl_ctrl's layout: OpenROAD-flow-scripts on sky130hd, then timing at the
slow and fast corners, routing violations, cell area and power."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from esparl.benches.logic import BenchError, netlist_present

ROOT = Path(__file__).resolve().parents[2]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is {text}")
    return value


def one_line(text, pattern, what):
    """The groups of the one line that matches; none or several is an error."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def slacks_of(text, corner):
    """(Liberty name, worst setup slack, worst hold slack) in ns from one corner's timing log.
    Every warning fails, because each leaves some path untimed or a constraint unread."""
    name, liberty = one_line(text, r"^corner (\S+) liberty (\S+)$", "corner line")
    if name != corner:
        raise BenchError(f"the log is of corner {name}, not {corner}")
    # an SDC name that matches nothing is only a warning to OpenSTA
    problems = re.findall(r"^.*\[(?:ERROR|WARNING) [A-Z]+-\d+\].*$", text, re.MULTILINE)
    if problems:
        raise BenchError(f"{corner}: {problems[0]}")
    unchecked = re.findall(r"^Warning: There (?:is|are) .*$", text, re.MULTILINE)
    if unchecked:
        raise BenchError(f"{corner}: check_setup says: {unchecked[0]}")
    setup = one_line(text, r"^worst slack max (\S+)$", f"{corner} setup slack")
    hold = one_line(text, r"^worst slack min (\S+)$", f"{corner} hold slack")
    return (liberty, number(setup, f"{corner} setup slack"),
            number(hold, f"{corner} hold slack"))


def route_violations_of(text):
    """The detailed router's count after its last iteration."""
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.$", text, re.MULTILINE):
        raise BenchError("the detailed router did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)$", text,
                        re.MULTILINE)
    if not counts:
        raise BenchError("the router's log gives no violation count")
    last = counts[-1].rstrip(".")
    if not last.isdigit():
        raise BenchError(f"violation count '{counts[-1]}' is not a whole number")
    return int(last)


def power_of(text):
    """(corner, total power in mW) from report_power, which reports watts."""
    corner = one_line(text, r"^corner (\S+) liberty \S+$", "corner line")
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.MULTILINE):
        raise BenchError("no report_power table")
    total = one_line(text, rf"^Total((?:\s+\S+){{4}})\s+100\.0%$", "power total")
    watts = number(total.split()[3], "total power")
    return corner, watts * 1e3


def area_of(text):
    """Standard-cell area in um2, taps, fill and decaps left out."""
    value = one_line(text, rf"^logic area (\S+) um2$", "logic area")
    return number(value, "logic area")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def figures_of(work):
    """Every figure of a finished run in folder work."""
    work = Path(work)
    logs = work / "logs" / "sky130hd" / "esparl_ctrl" / "base"
    figures = {"corners": {}}
    for corner in CORNERS:
        figures["corners"][corner] = slacks_of(read_text(work / f"signoff_{corner}.log"), corner)
    figures["route_violations"] = route_violations_of(read_text(logs / "5_2_route.log"))
    power_log = read_text(work / "power.log")
    figures["power_corner"], figures["power_mw"] = power_of(power_log)
    figures["area_um2"] = area_of(power_log)
    return figures


def run_flow(work, log):
    with open(log, "w") as output:
        done = subprocess.run([str(RUN_SCRIPT), str(work)], stdout=output,
                              stderr=subprocess.STDOUT, cwd=ROOT)
    if done.returncode != 0:
        tail = Path(log).read_text().strip().splitlines()[-1:]
        raise BenchError(f"flow/run.sh exited {done.returncode}: {' '.join(tail)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", metavar="DIR",
                        help="read the figures of a finished flow/run.sh DIR, and run nothing")
    args = parser.parse_args(argv)
    started = time.process_time()
    wall = time.monotonic()
    try:
        if args.read:
            work = Path(args.read)
        else:
            netlist_present(os.environ)
            if "SIGNOFF_DIR" not in os.environ:
                raise BenchError("SIGNOFF_DIR is not set")
            rundir = Path(os.environ["SIGNOFF_DIR"]).resolve()
            rundir.mkdir(parents=True, exist_ok=True)
            work = rundir / "flow"
            run_flow(work, rundir / "run.log")
        figures = figures_of(work)
    except (BenchError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    corners = figures["corners"]
    for key, column in (("setup_slack_ns", 1), ("hold_slack_ns", 2)):
        for corner in CORNERS:
            liberty = corners[corner][0]
            print(f"note: {key} at the {corner} corner ({liberty}), routed, with the flow's "
                  "extracted parasitics and a 5% derate")
            print(f"{key} = {corners[corner][column]:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"logic_area_um2 = {figures['area_um2']:.1f}")
    print(f"note: logic_power_mw at the {figures['power_corner']} corner, REFCLK 50 MHz and "
          "DIVCLK 100 MHz, default switching activity (no simulation)")
    print(f"logic_power_mw = {figures['power_mw']:.4f}")
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"note: the flow took {time.monotonic() - wall:.0f} s of wall time")
    print(f"flow_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
