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
| `flow/run.sh` | the flow, then sign-off timing and power, at the Liberty that `config.mk` names |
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
so we use the pair that signoff takes for sky130hd by default: `ss_100C_1v60` (0.11 V below the
lowest supply, 25 C short of the hot end) and `ff_n40C_1v95` (0.06 V above the highest).
Synthesis still maps at the platform's typical Liberty. Setup and hold are repaired with 0.1 ns
of margin (`SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN`) on top of the SDC's 0.1 ns clock
uncertainty. The core is placed at 40%
utilisation and a placement density of 0.6. A sparser floorplan (30%, 0.45) left the router as
much to mend (666 violations after its first pass against 648), and ABC's area script gave a
larger netlist (16921 um2 after synthesis against 16016), so neither was kept.

Every OpenROAD step runs on one thread (`NUM_CORES = 1`) to share the machine with the other
benches. About half of the flow's CPU goes to pin access, which the router does once in global
routing and again in detailed routing, and which spends about half of its own time in malloc.
The script raises glibc's per-thread cache (`GLIBC_TUNABLES=glibc.malloc.tcache_count=4096`). Run
alone, one pin access then took 157 s of CPU instead of 254 s, and a whole run took 811 s
instead of 900 s (two runs, not back to back). The routed database came out bit for bit the same.

## Constraints

| Clock | Port | Period | Note |
|---|---|---|---|
| refclk | `refclk` | 20 ns | 50 MHz reference |
| divclk | `divclk` | 4 ns | 100 MHz at lock; 4 ns leaves margin for acquisition |

The APB inputs and every output are timed against REFCLK with 30% of its period outside the
block (`-max 6 ns`, `-min 0`). Outputs drive 20 fF, inputs are driven by a `buf_2`. The delays
count from the clock ports, so the REFCLK tree's insertion delay (1.2 to 1.3 ns at the slow
corner) falls inside those budgets. The derate (`set_timing_derate -early 0.95 -late 1.05`) is
in the SDC, so the flow repairs against the same figure that the sign-off reads.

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
unclocked register or a loop), because such a path has no slack to report, and on any OpenSTA
warning, such as an SDC name that matches nothing.

`flow/power.tcl` reports power at the typical corner (`tt_025C_1v80`) with REFCLK at 50 MHz and
DIVCLK at its lock rate of 100 MHz. No simulation drives it, so OpenSTA's default input
activity of 0.1 applies and the figure is an estimate. The area figure sums the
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

`signoff sim signoff/esparl.toml flow` on commit e14c881 printed the figures below, all from the
routed layout with the flow's extracted parasitics. The bench took 778 s of CPU (763 s user,
15 s system, `/usr/bin/time -v` around signoff; the bench's own `flow_cpu_s` read 772 s) and
12 min 57 s of wall time, against the 15 CPU-minutes that the plan gives it. Global routing
took 149 s of that and detailed routing 524 s, most of both in pin access. The runs of 6bbba64
through signoff and through `make flow` gave the same figures in 786 and 789 s of CPU.

| Figure | Slow (`ss_100C_1v60`) | Fast (`ff_n40C_1v95`) |
|---|---|---|
| worst setup slack (ns) | 0.6246 | 2.8686 |
| worst hold slack (ns) | 0.4836 | 0.1048 |

| Figure | Value |
|---|---|
| detailed router violations | 0 (648 after its first pass, four passes) |
| standard-cell area | 17617 um2 (1734 cells), 18265 um2 with taps |
| die | 202 um square, core 39097 um2, 47% used |
| power at typical, vectorless | 1.90 mW (1.32 mW of it sequential and clock) |

The worst setup path at the slow corner is the Gray counter's increment and conversion into
`gray[9]` in the DIVCLK domain. The crossing's bound has 2.88 ns to spare and the REFCLK domain
6.42 ns. At the fast corner the worst hold (0.105 ns) is a removal check of the REFCLK reset
tree, and every group's worst hold ends within 11 ps of the flow's 0.1 ns margin, which is
where its hold repair stops.

The power estimate is six times the plan's 0.3 mW for the logic. Most of it is the clock pins
of 277 flip-flops (254 of them on REFCLK at 50 MHz) and the tree that drives them, which no activity figure
removes. Added to the 2.05 mW of the analog blocks at 1.0 GHz (loop bench, transistor check),
it stays far below the specification's 10 mW (`notes/flow-logic-power.md`).

### Other Liberty corners

The flow repairs at the two corners above only. The same `flow/signoff.tcl` was run outside the bench on
the routed design of the e14c881 run at the kit's other sky130hd corners (same SDC, SPEF and
derate), with the Liberty named in `CORNER_LIB`:

| Liberty | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| `ss_n40C_1v60` | 0.0509 | 0.4661 |
| `ss_n40C_1v76` | 1.1441 | 0.3662 |
| `tt_025C_1v80` | 2.2467 | 0.2298 |
| `tt_100C_1v80` | 2.2753 | 0.2360 |
| `ff_100C_1v95` | 2.8698 | 0.1178 |
| `ff_n40C_1v76` | 2.6371 | 0.1440 |

At 1.60 V the cold slow corner is slower than the hot one, so `ss_n40C_1v60` leaves only 51 ps.
That is 0.11 V below the lowest supply that the specification allows. Between 1.60 and 1.76 V a
straight line puts the cold corner near 0.8 ns at 1.71 V, but no Liberty exists there, so this
is an interpolation and not a timing run. No Liberty exists at 125 C either, so the hot end of
the range is not timed.

## Not run

The flow stops after its final report. Its own `make lvs` fails as installed, so the routed
logic gets no LVS, and no DRC beyond the detailed router's own checks. The GDS that the flow
writes is not merged with the analog blocks.
