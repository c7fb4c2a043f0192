"""Sign-off bench of esparl_ctrl's layout: OpenROAD-flow-scripts on sky130hd, then timing at the
four Liberty corners that bound the specification's range, routing violations, cell area and
power. With --divclk it refreshes DIVCLK's bound at each corner from the tuning bench."""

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
BOUNDS_FILE = ROOT / "flow" / "divclk_bounds.mk"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Liberty corner, its RC extraction, and the analog corner and temperature of its DIVCLK bound
CORNERS = {
    "ss_n40C_1v60": ("max", "ss", -40),
    "ss_100C_1v60": ("max", "ss", 100),
    "ff_n40C_1v95": ("min", "ff", -40),
    "ff_100C_1v95": ("min", "ff", 100),
}
# DIVCLK is the oscillator over 6 at N = 12
DIVCLK_RATIO = 6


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
    """Figures of one corner's timing log: Liberty name, RC extraction, DIVCLK period, worst
    setup and hold slack, and PHOK's setup and hold slack (ns). Every warning fails, because
    each leaves some path untimed or a constraint unread."""
    found = one_line(text, r"^corner (\S+) liberty (\S+) rc (\S+) divclk (\S+)$", "corner line")
    name, liberty, rc, divclk = found
    if name != corner:
        raise BenchError(f"the log is of corner {name}, not {corner}")
    # an SDC name that matches nothing is only a warning to OpenSTA
    problems = re.findall(r"^.*\[(?:ERROR|WARNING) [A-Z]+-\d+\].*$", text, re.MULTILINE)
    if problems:
        raise BenchError(f"{corner}: {problems[0]}")
    unchecked = re.findall(r"^Warning: There (?:is|are) .*$", text, re.MULTILINE)
    if unchecked:
        raise BenchError(f"{corner}: check_setup says: {unchecked[0]}")
    figures = {"liberty": liberty, "rc": rc,
               "divclk_ns": number(divclk, f"{corner} DIVCLK period")}
    for key, pattern in (("setup", r"^worst slack max (\S+)$"), ("hold", r"^worst slack min (\S+)$"),
                         ("phok_setup", r"^phok slack max (\S+)$"),
                         ("phok_hold", r"^phok slack min (\S+)$")):
        what = f"{corner} {key.replace('_', ' ')} slack"
        figures[key] = number(one_line(text, pattern, what), what)
    return figures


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


# DIVCLK bounds
def range_high_of(text):
    """Band 0's frequency at the VSET high level (GHz) from the tuning bench's figure line."""
    found = re.findall(rf"^tuning .*\brange_high_ghz=({NUMBER})(?:,|$)", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one range_high_ghz figure, found {len(found)}")
    value = number(found[0], "range_high_ghz")
    if value <= 0:
        raise BenchError(f"range_high_ghz is {value}")
    return value


def divclk_bound_ns(ghz):
    """DIVCLK's bound for the oscillator's fastest frequency, rounded towards the faster side:
    the frequency up to 10 MHz, then the period down to 10 ps."""
    if not ghz > 0:
        raise BenchError(f"no DIVCLK bound for {ghz} GHz")
    rounded = math.ceil(round(ghz * 100, 6)) / 100
    return math.floor(round(DIVCLK_RATIO / rounded * 100, 6)) / 100


def bounds_text(readings, commit):
    """The bounds file for readings of {corner: GHz}, generated from the tuning runs of commit."""
    missing = [corner for corner in CORNERS if corner not in readings]
    if missing:
        raise BenchError(f"no tuning figure for {', '.join(missing)}")
    lines = [
        "# DIVCLK's bound at each logic corner. Generated by `python3 -m esparl.benches.flow --divclk`,",
        f"# which ran the tuning bench on commit {commit} (extracted oscillator):",
    ]
    for corner, (_, analog, temp) in CORNERS.items():
        lines.append(f"#   signoff sim signoff/esparl.toml tuning --corner {analog} --at temp={temp}"
                     f"   range_high_ghz {readings[corner]}")
    lines += ["# Each bound is band 0 at the VSET high level over 6 (N = 12), rounded towards the",
              "# faster side. The flow repairs at the tighter of the two slow corners' bounds.", ""]
    bounds = {}
    for corner in CORNERS:
        bounds[corner] = divclk_bound_ns(readings[corner])
        lines.append(f"DIVCLK_NS_{corner} = {bounds[corner]:.2f}")
    repair = min(bounds[corner] for corner in CORNERS if CORNERS[corner][1] == "ss")
    lines.append(f"DIVCLK_NS_REPAIR = {repair:.2f}")
    return "\n".join(lines) + "\n"


def bounds_of(text):
    """{corner: DIVCLK bound in ns} from the bounds file; every corner once."""
    bounds = {}
    for corner in list(CORNERS) + ["REPAIR"]:
        value = one_line(text, rf"^DIVCLK_NS_{corner} = (\S+)$", f"DIVCLK bound of {corner}")
        bounds[corner] = number(value, f"DIVCLK bound of {corner}")
        if bounds[corner] <= 0:
            raise BenchError(f"DIVCLK bound of {corner} is {bounds[corner]}")
    return bounds


def refresh_bounds(path=BOUNDS_FILE):
    """Runs the tuning bench at the analog corner of each logic corner and rewrites the file."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, cwd=ROOT, check=True).stdout.strip()
    readings = {}
    for corner, (_, analog, temp) in CORNERS.items():
        command = ["signoff", "sim", "signoff/esparl.toml", "tuning", "--corner", analog,
                   "--at", f"temp={temp}"]
        done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
        if done.returncode != 0:
            raise BenchError(f"{' '.join(command)} exited {done.returncode}")
        readings[corner] = range_high_of(done.stdout)
        print(f"{corner}: band 0 at VSET high {readings[corner]} GHz")
    text = bounds_text(readings, commit)
    bounds_of(text)
    Path(path).write_text(text)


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
    parser.add_argument("--divclk", action="store_true",
                        help=f"rewrite {BOUNDS_FILE.relative_to(ROOT)} from the tuning bench")
    args = parser.parse_args(argv)
    started = time.process_time()
    wall = time.monotonic()
    try:
        if args.divclk:
            refresh_bounds()
            return 0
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
        bounds = bounds_of(read_text(BOUNDS_FILE))
    except (BenchError, OSError, subprocess.CalledProcessError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    corners = figures["corners"]
    for corner, found in corners.items():
        if abs(found["divclk_ns"] - bounds[corner]) > 1e-6:
            print(f"flow bench: {corner} was timed with DIVCLK at {found['divclk_ns']} ns, "
                  f"not its bound of {bounds[corner]} ns", file=sys.stderr)
            return 1
    for key, column in (("setup_slack_ns", "setup"), ("hold_slack_ns", "hold"),
                        ("phok_setup_slack_ns", "phok_setup"), ("phok_hold_slack_ns", "phok_hold")):
        for corner, found in corners.items():
            print(f"note: {key} at {found['liberty']}, {found['rc']} RC, DIVCLK "
                  f"{found['divclk_ns']:.2f} ns, routed, with a 5% derate")
            print(f"{key} = {found[column]:.4f}")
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
