"""Bench stimulus: clocks through a kit-transistor driver, so every edge has a real source."""

import re
from pathlib import Path

from esparl.spice import junction

DRIVER = """
.subckt bench_driver IN OUT VDD VSS
xm1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_driver
"""


def clock(name, node, period, delay=0.0, high=None, edge=100e-12, supply="vdd_bench"):
    """A PULSE with real edges through two kit inverters onto node (same polarity)."""
    high = period / 2 if high is None else high
    width = high - edge
    if width <= 0 or high >= period:
        raise ValueError(f"clock {name}: high time {high} does not fit period {period}")
    return (f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.6g} {edge:.3g} {edge:.3g} "
            f"{width:.6g} {period:.6g})\n"
            f"x{name} {name}_src {node} {supply} 0 bench_driver\n")


def supplies(*names):
    """Supply sources at {vdd}; the first is also the bench drivers' supply."""
    lines = ["vvdd_bench vdd_bench 0 {vdd}"]
    lines += [f"v{name.lower()} {name} 0 {{vdd}}" for name in names]
    return "\n".join(lines) + "\n"


def inverter(name, output, input_, supply, wn, wp):
    return "\n".join([
        f"x{name}p {output} {input_} {supply} {supply} sky130_fd_pr__pfet_01v8 "
        f"w={wp} l=0.15 {junction(wp)}",
        f"x{name}n {output} {input_} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {junction(wn)}",
    ])


def subcircuit_text(netlist, subcircuit, depth=3):
    """The text of the subcircuit's .subckt to its .ends, in the netlist or a file that it
    includes; None where neither defines it."""
    path = Path(netlist)
    text = path.read_text(errors="replace")
    found = re.search(rf"^[ \t]*\.subckt\s+{subcircuit}\s.*?^[ \t]*\.ends\b[^\n]*", text, re.I | re.M | re.S)
    if found:
        return found.group(0)
    if depth == 0:
        return None
    for include in re.findall(r"^\s*\.include\s+\"?([^\s\"]+)", text, re.I | re.M):
        child = path.parent / include
        if child.suffix != ".spice" or "sky130_fd_sc" in child.name or not child.is_file():
            continue
        found = subcircuit_text(child, subcircuit, depth - 1)
        if found is not None:
            return found
    return None


def defines(netlist, subcircuit, depth=3):
    """Whether the netlist, or a file it includes, defines the subcircuit."""
    return subcircuit_text(netlist, subcircuit, depth) is not None


def bits(value, count):
    """The low `count` bits of a code, least significant first."""
    return [(value >> index) & 1 for index in range(count)]
