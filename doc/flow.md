# esparl_ctrl through OpenROAD-flow-scripts

The controller `esparl_ctrl` is taken from its SystemVerilog to a routed sky130hd layout by the
kit's stock OpenROAD-flow-scripts (`$FLOW_HOME`), driven by `flow/run.sh`. The script runs the
flow's `finish` target (synthesis, floorplan, placement, clock trees, global and detailed
routing, extraction, GDS) into the folder that it is given, then signs the routed design off
with OpenSTA at the four sky130hd Liberty corners that bound the specification's range, one
corner per session. Every run starts from an empty folder and reads the RTL afresh, so nothing is
reused from an earlier run.

| File | Holds |
|---|---|
| `flow/config.mk` | the flow's design configuration and the sign-off corners |
| `flow/divclk_bounds.mk` | DIVCLK's bound at each corner, generated from the tuning bench |
| `flow/esparl_ctrl.sdc` | clocks, port delays, derate and the crossing's bounds |
| `flow/run.sh` | the flow, then sign-off timing at each corner and power |
| `flow/signoff.tcl` | extraction and timing of the routed design at one corner |
| `flow/phok_arrival.py` | PHOK's arrival after REFCLK on the ref_buffer and fd schematics |
| `flow/power.tcl` | power and cell area at the typical corner |
| `esparl/benches/flow.py` | the sign-off bench: runs `flow/run.sh`, reads and prints the figures |

`make flow` runs it into `build/flow` and prints the figures, and `signoff sim
signoff/esparl.toml flow` does the same inside signoff, into the bench's own folder.

## Settings

Yosys reads the RTL with its built-in `read_slang` (`SYNTH_HDL_FRONTEND = slang`), so no
plain-Verilog copy of the RTL exists anywhere. Generic synthesis runs with `-noabc` and the flow's
own ABC mapping does the rest.

The stock flow repairs only the corners that it is given. It gets the slow and fast files that
bind this design (`CORNERS = slow fast` with `ss_n40C_1v60` and `ff_n40C_1v95`), and synthesis
still maps at the platform's typical Liberty. Setup and hold are repaired with 0.1 ns of margin
(`SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN`) on top of the SDC's 0.1 ns clock uncertainty. The
core is placed at 40% utilisation and a placement density of 0.6. A sparser floorplan (30%,
0.45) left the router as much to mend (666 violations after its first pass against 648), and
ABC's area script gave a larger netlist (16921 um2 after synthesis against 16016), so neither
was kept.

Every OpenROAD step runs on one thread (`NUM_CORES = 1`) to share the machine with the other
benches. About half of the flow's CPU goes to pin access, which the router does once in global
routing and again in detailed routing, and which spends about half of its own time in malloc.
The script raises glibc's per-thread cache (`GLIBC_TUNABLES=glibc.malloc.tcache_count=4096`). Run
alone, one pin access then took 157 s of CPU instead of 254 s, and a whole run took 811 s
instead of 900 s (two runs, not back to back). The routed database came out bit for bit the same.

## Constraints

| Clock | Port | Period | Note |
|---|---|---|---|
| refclk | `refclk` | 20 ns | 50 MHz reference, any duty from 30 to 70% |
| divclk | `divclk` | the corner's bound (below) | 100 MHz at lock, faster during the band search |

The APB inputs and every output are timed against REFCLK with 30% of its period outside the
block (`-max 6 ns`, `-min 0`). Outputs drive 20 fF, inputs are driven by a `buf_2`. The delays
count from the clock ports, so the REFCLK tree's insertion delay (1.2 to 1.5 ns at
`ss_n40C_1v60`) falls inside those budgets. The derate (`set_timing_derate -early 0.95 -late 1.05`) is
in the SDC, so the flow repairs against the same figure that the sign-off reads.

### DIVCLK bound

The band search and the trim run every band at the VSET levels with the loop open, so DIVCLK
runs fastest in band 0 at the VSET high level with N = 12, where it is the oscillator over 6.
Each logic corner is timed with DIVCLK at that rate, taken from the tuning bench on the
extracted oscillator at the analog corner and temperature that match it. The frequency is
rounded up to 10 MHz and the period down to 10 ps. The flow repairs at the tighter of the two
slow corners' bounds.

| Logic corner | Tuning run | Band 0 at VSET high | DIVCLK bound |
|---|---|---|---|
| `ss_n40C_1v60` | `--corner ss --at temp=-40` | 1.1272 GHz | 5.30 ns |
| `ss_100C_1v60` | `--corner ss --at temp=100` | 1.172 GHz | 5.08 ns |
| `ff_n40C_1v95` | `--corner ff --at temp=-40` | 2.0916 GHz | 2.85 ns |
| `ff_100C_1v95` | `--corner ff --at temp=100` | 1.9741 GHz | 3.03 ns |

These come from `signoff sim signoff/esparl.toml tuning` on the drawing of commit 3f92717 (the
same figures as on 963fe6a) and are kept, with the runs that gave them, in
`flow/divclk_bounds.mk`, the one place that the flow, the sign-off and the bench read them from.
The oscillator is still being redrawn, so after each new drawing `make merge` and then
`python3 -m esparl.benches.flow --divclk` rerun the four tuning runs and rewrite that file
(4.7 CPU-minutes on 3f92717). The bench fails if a corner was timed at any other
period than the file gives.

### Crossings and asynchronous inputs

The only data that crosses between the clocks is the Gray count of DIVCLK cycles, which
`esparl_sync` takes into the REFCLK domain through two flops. It is bounded to one DIVCLK period
with `set_max_delay -ignore_clock_latency` and has no hold check, because only the skew between
its bits matters. `rst_n` is asynchronous to both clocks and passes its own synchroniser. It
gets a nominal input delay of 0 on REFCLK, so that its paths exist at all, and the same bound
(`notes/flow-async-inputs-untimed.md`).

### PHOK

PHOK is not asynchronous. The fd's flip-flop launches it on REFI, which follows REF through the
ref_buffer's delay line and flip-flop, while REFCLK follows the same REF edge through one buffer,
so PHOK changes a fixed time after REFCLK rises. `esparl_ctrl` samples it on the falling edge of
REFCLK, then passes it through the two-flop synchroniser as before, so the latency that the lock
rules count is unchanged (`notes/flow-phok-sampling.md`).

The SDC gives PHOK an input delay on REFCLK of 3 ns at most and 0 at least. `flow/phok_arrival.py`
simulates the ref_buffer and fd schematics with 50 fF on REFCLK and 5 fF on PHOK at 30, 50 and
70% duty, and measures each PHOK edge from the REFCLK rise at the port:

| Run | PHOK after REFCLK |
|---|---|
| `python3 -m esparl.dev ss --temp -40`, commit b98c2d3 | 0.76 to 0.83 ns |
| `python3 -m esparl.dev ff` (-40 C, 1.89 V), commit c83cde6 | 0.41 to 0.44 ns |

The two commits hold the same script and schematics. REF's duty may be anything from 30 to
70%, so the falling edge may sit 4 ns either side of the 50% point. The SDC carries that as
4.1 ns of clock uncertainty on paths between the two edges of REFCLK, which gives the setup check
the 30% case and the hold check the 70% one.

## Sign-off

After routing, `flow/signoff.tcl` loads the final ODB with one corner's Liberty, reads the SDC
with that corner's DIVCLK bound, extracts the routed wires with OpenRCX from the kit's rules
(`rules.openrcx.sky130A.max.calibre` at the slow corners, `min` at the fast ones), propagates
the clocks, sets the 5% derate again and reports the worst setup and hold slack over every path
group (both clocks, the crossing's bound and the recovery and removal checks of the reset) and
PHOK's own setup and hold slack. Each corner runs in its own session, so a corner's clock
latency is never mixed with another's:

| Liberty | Supply, temperature | Extraction |
|---|---|---|
| `ss_n40C_1v60` | 1.60 V, -40 C | maximum RC |
| `ss_100C_1v60` | 1.60 V, 100 C | maximum RC |
| `ff_n40C_1v95` | 1.95 V, -40 C | minimum RC |
| `ff_100C_1v95` | 1.95 V, 100 C | minimum RC |

sky130hd has no Liberty at the supply's ends (1.71 and 1.89 V), so the 1.60 V slow files and the
1.95 V fast files are the nearest that lie outside the range. The kit has no Liberty at 125 C
either, so the hot end of the range from 100 to 125 C is not timed. At 1.60 V the cold slow file
is the slower one on the counter path, so hot slow timing is not the binding case here, but
nothing checks it above 100 C. The bench fails if check_setup reports anything (a port without
a delay, an unconstrained endpoint, an unclocked register or a loop), because such a path has no
slack to report, and on any OpenSTA warning, such as an SDC name that matches nothing.

`flow/power.tcl` reports power at the typical corner (`tt_025C_1v80`) with REFCLK at 50 MHz and
DIVCLK at its lock rate of 100 MHz. No simulation drives it, so OpenSTA's default input
activity of 0.1 applies and the figure is an estimate. The area figure sums the
standard cells without taps and fill.

The bench prints, once per corner where there is one:

| Figure | Meaning | Bound |
|---|---|---|
| `setup_slack_ns` | worst setup slack at each of the four corners | >= 0 |
| `hold_slack_ns` | worst hold slack at each of the four corners | >= 0 |
| `phok_setup_slack_ns`, `phok_hold_slack_ns` | PHOK's own slack at each corner | reported |
| `route_violations` | the detailed router's count after its last iteration | 0 |
| `logic_area_um2` | standard-cell area | reported |
| `logic_power_mw` | total power at typical, vectorless | reported |
| `flow_cpu_s` | CPU of the whole bench, every child included | reported |

## Results

`signoff sim signoff/esparl.toml flow` on commit 3f92717 (under `taskset -c 6`, the core not
shared) printed the figures below, all from the routed layout with the kit's RC extraction for
each corner. The bench took 844 s of CPU (831 s user, 13 s system, `/usr/bin/time -v` around
signoff; the bench's own `flow_cpu_s` read 839.8 s) and 14 min 5 s of wall time, against the
15 CPU-minutes that the plan gives it. Global routing took 198 s of that and detailed routing
519 s. The same flow run by `flow/run.sh build/flow` on the same code, with the core shared with
the logic bench, gave the same figures to the last digit in 944 s of CPU. The bench of e14c881,
which timed two corners at nominal extraction, took 778 s (not run back to back with this one).

| Liberty | RC | DIVCLK (ns) | Setup slack (ns) | Hold slack (ns) | PHOK setup (ns) | PHOK hold (ns) |
|---|---|---|---|---|---|---|
| `ss_n40C_1v60` | max | 5.30 | 1.4822 | 0.5610 | 3.2981 | 4.6826 |
| `ss_100C_1v60` | max | 5.08 | 1.6088 | 0.5770 | 3.3261 | 4.8051 |
| `ff_n40C_1v95` | min | 2.85 | 1.7080 | 0.1072 | 3.1350 | 5.4772 |
| `ff_100C_1v95` | min | 3.03 | 1.8739 | 0.1207 | 3.1467 | 5.4739 |

| Figure | Value |
|---|---|
| detailed router violations | 0 (657 after its first pass, five passes) |
| standard-cell area | 18374 um2 (1832 cells, 280 flip-flops) |
| die | core at 48% utilisation (19031 um2 of cells with taps) |
| power at typical, vectorless | 2.08 mW (1.36 mW of it sequential and clock) |

At every corner the worst setup path is the Gray counter's increment and conversion into
`gray[7]` in the DIVCLK domain, with 1.48 ns to spare at `ss_n40C_1v60`, which binds. The worst
hold is 0.107 ns at `ff_n40C_1v95`, in the REFCLK domain (the Gray count's second synchroniser
stage), where the flow's hold repair stops at its 0.1 ns margin.

PHOK's setup slack is counted from the 3 ns input delay, with REFCLK falling at 30% duty. The
least is 3.135 ns at `ff_n40C_1v95`, so PHOK could arrive up to 6.1 ns after REFCLK rises at the
port and still be sampled, where the schematics put it at 0.83 ns at ss and -40 C. The least
hold slack is 4.68 ns at `ss_n40C_1v60`, with REFCLK falling at 70% duty. The falling-edge flop
feeds the synchroniser with 5.03 ns or more of setup slack.

The power estimate is seven times the plan's 0.3 mW for the logic. Most of it is the clock pins
of the 280 flip-flops (257 of them on REFCLK at 50 MHz) and the tree that drives them, which no
activity figure removes. Added to the 2.05 mW of the analog blocks at 1.0 GHz (loop bench,
transistor check), it stays far below the specification's 10 mW (`notes/flow-logic-power.md`).

## Not run

The flow stops after its final report. Its own `make lvs` fails as installed, so the routed
logic gets no LVS, and no DRC beyond the detailed router's own checks. The GDS that the flow
writes is not merged with the analog blocks. No Liberty exists at 125 C or at 1.71 and 1.89 V,
so those ends of the range are not timed. PHOK's arrival after REFCLK was simulated at ss and
-40 C and at ff only, and on the schematics only.
