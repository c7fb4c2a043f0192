# esparl_ctrl through OpenROAD-flow-scripts

The controller `esparl_ctrl` is taken from its SystemVerilog to a routed sky130hd layout by the
kit's stock OpenROAD-flow-scripts (`$FLOW_HOME`), driven by `flow/run.sh`. The script runs the
flow's `finish` target (synthesis, floorplan, placement, clock trees, global and detailed
routing, extraction, GDS) into the folder that it is given, then signs the routed design off
with OpenSTA, one corner per session. Every run starts from an empty folder and reads the RTL
afresh, so nothing is reused from an earlier run.

| File | Holds |
|---|---|
| `flow/config.mk` | the flow's design configuration |
| `flow/esparl_ctrl.sdc` | clocks, port delays, derate and the crossing's bounds |
| `flow/run.sh` | the flow, then sign-off timing and power |
| `flow/signoff.tcl` | timing of the routed design at one corner |
| `flow/power.tcl` | power and cell area at the typical corner |
| `esparl/benches/flow.py` | the sign-off bench: runs `flow/run.sh`, reads and prints the figures |

`make flow` runs it into `build/flow` and prints the figures, and `signoff sim
signoff/esparl.toml flow` does the same inside signoff, into the bench's own folder.

## Settings

Yosys reads the RTL with its built-in `read_slang` (`SYNTH_HDL_FRONTEND = slang`), so no
plain-Verilog copy of the RTL exists anywhere. Generic synthesis runs with `-noabc` and the flow's
own ABC mapping does the rest.

The stock flow repairs only the corners that it is given, so it gets both sign-off corners
(`CORNERS = slow fast`). sky130hd has no Liberty at 125 C or at the 1.71 and 1.89 V supply ends,
so we take the nearest outside ones: the slow corner is `ss_100C_1v60` (0.11 V below the supply's
lower end) and the fast one `ff_n40C_1v95`. Synthesis still maps at the platform's typical
Liberty. Setup and hold are repaired with 0.1 ns of margin (`SETUP_SLACK_MARGIN`,
`HOLD_SLACK_MARGIN`) on top of the SDC's 0.1 ns clock uncertainty. The core is placed at 40%
utilisation and a placement density of 0.6. A sparser floorplan (30%, 0.45) left the router as
much to mend (666 violations after its first pass against 648), and ABC's area script gave a
larger netlist (16921 um2 after synthesis against 16016), so neither was kept.

Every OpenROAD step runs on one thread (`NUM_CORES = 1`) to share the machine with the other
benches. Most of the flow's CPU goes to the detailed router's pin access, which is done once in
global routing and again in detailed routing and spends about half its time in malloc. The
script raises glibc's per-thread cache (`GLIBC_TUNABLES=glibc.malloc.tcache_count=4096`). Run
alone, one pin access then took 157 s of CPU instead of 254 s, and a whole run took 811 s
instead of 900 s (two runs, not back to back). The routed database came out bit for bit the same.

## Constraints

| Clock | Port | Period | Note |
|---|---|---|---|
| refclk | `refclk` | 20 ns | 50 MHz reference |
| divclk | `divclk` | 4 ns | 100 MHz at lock; 4 ns leaves margin for acquisition |

The APB inputs and every output are timed against REFCLK with 30% of its period outside the
block (`-max 6 ns`, `-min 0`). Outputs drive 20 fF, inputs are driven by a `buf_2`. The derate
(`set_timing_derate -early 0.95 -late 1.05`) is in the SDC, so the flow repairs against the same
figure that the sign-off reads.

The only data that crosses between the clocks is the Gray count of DIVCLK cycles, which
`esparl_sync` takes into the REFCLK domain through two flops. It is bounded to one DIVCLK period
with `set_max_delay -ignore_clock_latency` and has no hold check, because only the skew between
its bits matters. PHOK (from the analog PFD) and `rst_n` are asynchronous to both clocks and
each passes its own synchroniser. They get a nominal input delay of 0 on REFCLK, so that their
paths exist at all, and the same bound (`notes/flow-async-inputs-untimed.md`).

## Sign-off

After routing, `flow/signoff.tcl` loads the final ODB with one corner's Liberty, reads the SDC
and the SPEF that the flow extracted with OpenRCX, propagates the clocks, sets the 5% derate
again and reports the worst setup and hold slack over every path group (both clocks, the
crossing's bound and the recovery and removal checks of the reset). It runs once at the slow and
once at the fast corner, so a corner's clock latency is never mixed with the other's. The bench
fails if check_setup reports anything (a port without a delay, an unconstrained endpoint, an
unclocked register or a loop), because such a path has no slack to report.

`flow/power.tcl` reports power at the typical corner (`tt_025C_1v80`) with REFCLK at 50 MHz and
DIVCLK at its lock rate of 100 MHz. No simulation drives it: OpenSTA's default activity applies
(inputs toggling in 10% of cycles), so the figure is an estimate. The area figure sums the
standard cells without taps and fill.

The bench prints, once per corner where there is one:

| Figure | Meaning | Bound |
|---|---|---|
| `setup_slack_ns` | worst setup slack, slow then fast | >= 0 |
| `hold_slack_ns` | worst hold slack, slow then fast | >= 0 |
| `route_violations` | the detailed router's count after its last iteration | 0 |
| `logic_area_um2` | standard-cell area | reported |
| `logic_power_mw` | total power at typical, vectorless | reported |
| `flow_cpu_s` | CPU of the whole bench, every child included | reported |

## Results

RESULTS

## Not run

The flow stops after its final report. Its own `make lvs` fails as installed, so the routed
logic gets no LVS, and no DRC beyond the detailed router's own checks. The GDS that the flow
writes is not merged with the analog blocks.
