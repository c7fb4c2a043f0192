"""Bench stimulus: clocks through a kit-transistor driver, so every edge has a real source."""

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
