# Esparl

Esparl is a clock multiplier for the cores of a many-core accelerator, built on SKY130 at
1.8 V. It multiplies a 50 MHz reference by 12, 16 or 20 to give 0.6, 0.8 or 1.0 GHz. The loop
is a dual-loop type-II PLL: a tri-state frequency detector pulls the oscillator in and hands
over to an AND-based phase detector once the reference rises inside the quadrature divider's
high phase, after which nothing in the frequency path switches. Every analog block is a
hand-written SPICE subcircuit of kit devices.

```
 REF ─► ref_buffer ─► REFI, REFL ──────────────────────────────┬──────────────────┐
                                                               ▼                  ▼
   ┌─► div2 ─► div345 ─► qdiv2 ─► I, IB, Q, QB ──────────► pd: UP = I·Q        fd: PFD(REFI, IB),
   │   TSPC    ÷3/4/5    TSPC                                  DN = Q·¬REFL     PHOK = Q at REFI
   │           50% duty    └─ DIVCLK (100 MHz)                 │ Icp (into VCP)  │ 2 Icp while PHOK low
   │                                                           ▼                 ▼ (into C1)
   │                                     loop_filter: C2 ║ R1-C1, R3-C3; VSET forcing ladder
   │                                                           │ VCTRL
   └─────────────── vco: 3-stage starved ring, 4-bit band bank ◄┘ ──► out_buffer ──► CLKOUT
 IREF ─► bias: 5-bit DAC, Icp = IREF/10 × (ICP + 1) to pd, 2 Icp to fd
```

## Results

The clean-clone `.ci/run` of 9a3b0dc met every row of the specification with its bench at every
corner and ended SIGNOFF PASS on all seven configurations; `doc/datasheet.md` comes from that run.
Every bench simulates the six drawn blocks from their merged extractions; the dividers and
out_buffer are schematics with estimated wire loads.

| Figure | Limit | tt | ss | ff | Run, source |
|---|---|---|---|---|---|
| Slowest band at the VSET low level (GHz) | <= 0.6 | 0.337 | 0.245 | 0.496 | tuning, extracted oscillator and loop_filter |
| Fastest band at the VSET high level (GHz) | >= 1.0 | 1.555 | 1.175 | 2.095 | tuning, extracted oscillator and loop_filter |
| Smallest adjacent-band overlap (%) | >= 15 | 53.8 | 42.5 | 61.4 | tuning, extracted oscillator |
| Smallest step between adjacent bands (%) | >= 1 | 3.69 | 4.05 | 3.35 | tuning, extracted oscillator |
| Closed-loop bandwidth after trim (MHz) | 1 to 3 | 2.01 to 2.21 | 2.37 to 2.44 | 1.67 to 1.73 | model fitted to the extracted blocks, 3 N x 8 start phases |
| Phase margin after trim (deg) | >= 50 | 62.6 to 63.0 | 60.9 to 61.3 | 61.4 to 61.5 | model |
| Lock from reset release (us) | <= 20 | 11.9 to 12.9 | 11.9 to 13.2 | 11.9 to 13.5 | model with esparl_ctrl |
| Integrated jitter, 10 kHz to 25 MHz at 1.0 GHz (ps) | <= 15, stretch 12 | 9.87 | 9.18 | 11.63 | noise, estimate (model with simulated block noise) |
| FoMj (dB) | reported | -216.0 | -217.4 | -213.7 | noise and loop |
| Reference spur, worst N (dBc) | <= -32 | -39.9 | -40.8 | -37.5 | spur, extracted blocks |
| Output duty at 1.0 GHz, 8 mismatch seeds (%) | 47 to 53, stretch | 49.01 to 50.68 | 48.15 to 50.31 | 49.45 to 50.77 | duty, extracted oscillator, schematic out_buffer and dividers |
| Loop locked, three starts and the transistor check | 1 | 1 | 1 | 1 | loop, settling runs and the check |
| Static error of the three starts (ps) | | -49.9 to -48.0 | -94.8 to -93.4 | -15.8 to -14.5 | loop, settling runs (oscillator and dividers behavioural, other blocks extracted) |
| Detector lock-point sigma, 8 seeds (ps) | | 36.3 | 44.4 | 38.1 | loop, pd mismatch seeds (extracted pd and ref_buffer) |
| Static phase error, settled plus 3 sigma (ps) | <= 300 at ss | 158.9 | 227.9 | 129.9 | loop |
| FD net charge, last ten cycles, worst start (fC) | <= 5 | 0.0004 | 0.0012 | 0.0000 | loop, settling runs |
| Model against the loop on the phase step (%) | <= 20 | 6.45 | 6.41 | 5.78 | loop, settling run from REF 2 ns late against the fitted loop at the trimmed code |
| Ring's Kvco chord against the model's (%) | <= 10 | 4.24 | 4.61 | 0.35 | loop, transistor check (extracted blocks) |
| Power at 1.0 GHz, locked (mW) | <= 10 at tt | 2.58 | 2.18 | 3.15 | loop, transistor check (extracted blocks) |
| Logic bench failures, cases, reset unknowns | 0, >= 6, 0 | 0, 65, 0 | | | logic, RTL |
| Worst setup slack, four Liberty corners (ns) | >= 0 | 1.50 | | | flow, routed esparl_ctrl |
| Worst hold slack, four Liberty corners (ns) | >= 0 | 0.088 | | | flow |
| Detailed router violations | 0 | 0 | | | flow |
| Drawn area, six blocks (um2) | reported | 39774 | | | each block's configuration, layouts' bounding boxes |

The loop bench runs at the band and ICP that esparl_ctrl's trim sets at N = 20 on the fitted
model: band 3 and ICP 6 at tt, band 1 and ICP 8 at ss, band 6 and ICP 4 at ff. The drawn blocks'
own rows on their extractions (`pd_lockpoint`, `fd_charge_error`, `icp_settle`, `lf_pole_shift`,
`ref_skew`, and the oscillator's `range_high`) are in the datasheet's "Drawn blocks" table.

Run one after the other on this 8-core AMD EPYC machine, the whole `.ci/run` of d4e66f0 (the
drawn blocks' return) took 25 min 21 s and the sign-off 155.6 CPU-minutes, against 19 min 28 s
and 119.5 for 8bfa6be, within the 40 minutes and 200 CPU-minutes here; on the slower machine
recorded the head would take more than either (an estimate, `doc/signoff-time.md`, `signoff/pending`).

![Tuning curves over the VSET span](doc/plots/tuning.png)

Six blocks are drawn, each by its own gdstk script in `layout/` on the kit's primitives of
`layout/kit.py`, and each has an analog configuration that holds it to drc, lvs and pex and
judges one row that its wiring can move on its extraction at every corner. The models
configuration simulates every drawn block's merged extraction in every bench. The dividers and
out_buffer are still schematics with estimated wire loads.

| Block | Configuration | Row on the extraction | Notes |
|---|---|---|---|
| vco | `signoff/vco.toml` | range_high, band 0 at the VSET high level | `doc/vco-extraction.md` |
| pd | `signoff/pd.toml` | pd_lockpoint, the detector's lock point with its converter and the bias DAC | `doc/layout-pd.md` |
| fd | `signoff/fd.toml` | fd_charge_error, lead and lag charge against 2 Icp over the pulse | `doc/layout-fd.md` |
| bias | `signoff/bias.toml` | icp_settle, converter current within 1% after each ICP step of the trim | `doc/layout-bias.md` |
| loop_filter | `signoff/loop_filter.toml` | lf_pole_shift, the two upper poles of VCP to VCTRL against the schematic | `doc/layout-loop_filter.md` |
| ref_buffer | `signoff/ref_buffer.toml` | ref_skew, REFI to REFL at 30, 50 and 70% duty | `doc/layout-ref_buffer.md` |

![The drawn blocks, left to right: bias, fd, loop_filter, pd, ref_buffer and vco](doc/plots/blocks_layout.png)

![Settling runs of the loop at tt, from the same run](doc/plots/lock_tt.png)

## Running it

Two commands do all the set-up on a fresh machine, from the repository's root:

    make loop     # main job: the loop bench at tt through signoff, and doc/plots/lock_tt.png
    make test     # installs the Python packages and passes the tests

`.ci/run` runs `make test`, builds esparl_ctrl from source (`make rtl`: Verilator lint,
Yosys synthesis with no latch, an Icarus build), every drawn block's GDS (`make layout`) and
merged netlist (`make merge`), then `signoff run` on every configuration in `signoff/`, the
short analog ones alongside the models configuration, and prints `signoff/pending`. The project needs the `signoff` command, which
judges every row of the specification on the project's own benches. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. A run with failures ends `SIGNOFF OPEN` (still
no sign-off) in place of `SIGNOFF FAIL` only when every failure lies under a row of
`signoff/pending` whose key names the configuration, `NAME:CHECK` or `NAME:CHECK:ITEM` as
`signoff help` gives it (for example `esparl:spec:lock_corners`). The rows in `signoff/pending`
today all carry keys of the project's own (`vco_bias_noise`, `ci_minutes` and the like), which
signoff never matches with a failure, so they never change the verdict.

Other targets: `make layout` draws every block of `layout/` into `build/layout/NAME.gds`,
`make extract` writes Magic's extraction of each, `make merge` writes the merged netlists that
the models configuration and `esparl.dev` simulate (below), `make duty-chain CORNER=ss TEMP=-40` runs the
drawn oscillator with out_buffer and div2 near 1.0 GHz and reads the output duty, `make ratios` writes
`doc/vco-ratios.md` (extracted against schematic frequency), `make layout-plot` draws
`doc/plots/vco_layout.png` and `doc/plots/blocks_layout.png` with KLayout through `$PYTHON_EXE`, `make logic` runs the logic bench, `make flow` takes esparl_ctrl through the OpenROAD flow into `build/flow`, `make tables` rebuilds the gm/ID and
inverter-delay tables in `doc/sizing`, `make loop-full` runs the whole transistor loop at one
corner (`doc/loop-cpu.md`), and `make plots` draws the tuning curves from the last tuning runs.
`python3 scripts/swap.py` closes the loop on behavioural blocks and swaps in one transistor
block at a time. The logic bench's fixed model case is written again by
`eval "$(python3 -m esparl.dev tt --dir build/model_case/tt)" && python3 scripts/model_case.py`.

## Ports

| Port | Dir | Description |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.8 V analog (vco, converters, bias, filter) and digital (dividers, detectors, buffers); one ground |
| REF | in | 50 MHz reference |
| IREF | in | 20 uA bias current into the pin |
| EN | in | enables bias and oscillator |
| BAND[3:0] | in | band code; a higher code adds capacitance and lowers frequency |
| ICP[4:0] | in | converter current code, Icp = IREF/10 × (ICP + 1) |
| NSEL[1:0] | in | 0, 1, 2 select divide-by-3, 4, 5 (N = 12, 16, 20) |
| VSET[1:0] | in | 0 leaves VCTRL to the loop; 1, 2, 3 force 3/8, 1/2, 5/8 of VDDA |
| LOOP_EN | in | 0 turns both converters off |
| CLKOUT | out | 0.6 to 1.0 GHz, into 100 fF |
| REFCLK | out | buffered reference for the logic |
| DIVCLK | out | divide-by-3/4/5 output, 100 MHz at lock for every N |
| PHOK | out | reference inside the phase detector's range, launched on REF |

## Logic

esparl_ctrl (`rtl/`) runs on REFCLK. After reset it settles the bias for 25 cycles with VSET
at mid, searches the band whose DIVCLK count over 32 cycles is nearest 64, trims the converter
current from the counts at VSET mid and on the target's side over 128 cycles each
(ICP + 1 = round(243 / chord)), holds VSET mid for 32 cycles while the pd mirror settles,
releases the loop and asserts LOCK after 64 consecutive PHOK. While locked every 32-cycle count
must be 64 ± 1 and PHOK may miss at most 3 times in 16 cycles, else LOCK drops and the loop
acquires again. A second loss searches again, and two failed acquires set search_fail.
PHOK is taken on the falling edge of REFCLK, half a reference period after REF launched it,
then passes a two-flop synchroniser. NSEL reaches its pins only while LOOP_EN is low, so after
a CTRL write it changes one cycle after LOCK and LOOP_EN fall.

The controller has nine byte-wide registers on an APB-style port clocked by REFCLK (`psel`,
`penable`, `pwrite`, `paddr[3:0]`, `pwdata[7:0]`, `prdata[7:0]`). A transfer takes a setup
cycle and an access cycle with no wait states. Writes take effect at the end of the access
cycle, and read data is captured at the end of the setup cycle and held through the access
cycle. Addresses 0x9 to 0xF read 0 and ignore writes.

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | RW | 0 | enable: starts the sequence, and 0 holds EN low |
| | | 2:1 | RW | 0 | nsel: 0, 1, 2 select N = 12, 16, 20 (3 is reserved) |
| | | 3 | RW | 0 | manual: BAND and ICP come from their registers, with no search or trim |
| | | 4 | W | 0 | restart: reads 0, because every write to CTRL restarts anyway |
| 0x1 | STATUS | 0 | R | 0 | lock, as on the LOCK pin |
| | | 1 | R, W1C | 0 | loss: set by every loss of lock, cleared by writing 1 |
| | | 2 | R | 0 | cal_fail |
| | | 3 | R | 0 | search_fail |
| | | 6:4 | R | 0 | sequencer state (see below) |
| 0x2 | BAND | 3:0 | RW | 8 | writes the manual band; reads the band on the BAND pins |
| 0x3 | ICP | 4:0 | RW | 15 | writes the manual converter code; reads the code on the ICP pins |
| 0x4 | COUNT | 7:0 | R | 0 | last window count, 255 when larger |
| 0x5 | MID_LOW | 7:0 | R | 0 | trim count at VSET mid, bits 7:0 |
| 0x6 | MID_HIGH | 2:0 | R | 0 | trim count at VSET mid, bits 10:8 |
| 0x7 | SIDE_LOW | 7:0 | R | 0 | trim count at the VSET level on the target's side, bits 7:0 |
| 0x8 | SIDE_HIGH | 2:0 | R | 0 | trim count on the target's side, bits 10:8 |

Every write to CTRL, BAND or ICP restarts the sequence from settle, even with the same value,
and clears cal_fail and search_fail. A restart is no loss of lock, so it leaves the loss bit
alone. Writing CTRL with enable at 0 stops the sequencer in idle.

| State | Code | EN | VSET | LOOP_EN |
|---|---|---|---|---|
| idle | 0 | 0 | 0 | 0 |
| settle | 1 | 1 | mid | 0 |
| search | 2 | 1 | mid | 0 |
| trim | 3 | 1 | mid, then low or high | 0 |
| release | 4 | 1 | mid | 0 |
| acquire | 5 | 1 | 0 | 1 |
| locked | 6 | 1 | 0 | 1 |
| failed | 7 | 1 | 0 | 1 |

### Counts

COUNT holds the last window of DIVCLK rising edges, 32 reference cycles long in the search and
while locked and 128 in the trim. DIVCLK runs at 100 MHz at lock for every N, so COUNT reads
64 in lock (63 to 65 is accepted). The trim counts read 256 when the oscillator is exactly on
target. For example, MID 243 and SIDE 274 mean that the band reaches the target between VSET
mid and VSET high, with a chord of 31 counts, so ICP + 1 = round(243 / 31) = 8 and ICP reads 7.

### Flags

cal_fail is set when no band brackets the target, when the chord is under 4 counts, or when
the ICP code would leave 0 to 31. The nearest band and the nearest code are kept in each case,
and the loop is still released. search_fail is set after two acquires in a row time out after
250 cycles each. The sequencer then stays in the failed state with the loop closed on the last
codes until the next restart.

## How the benches run

Every bench of `signoff/esparl.toml` is `python3 -m esparl.bench NAME` at each corner, except
the logic bench, which runs once. Each bench repeats the block runs it needs, shares no results
and keeps no cache. Every ngspice run has its own folder, one thread and an explicit maximum
step, and its log carries its CPU time.

Every drawn block is simulated from the project's own extraction (`extracted` in
`signoff/esparl.toml`): Magic's netlist with each device's fingers written as one device of
the finger width, with `m` and `mult` equal to the count and each terminal's junction the
fingers' mean (`esparl/merge.py`, `doc/vco-merged-netlist.md`). It halves a band run's CPU and
moves no band by more than 0.05%. The merge refuses its own output unless its ports, its wiring
in total and on each net (within 0.1%), its junctions on each net and its W·m per device group
match Magic's netlist, on which `signoff/vco.toml` stays.

| Bench | Rows | What it runs |
|---|---|---|
| blocks | the project's own block figures | every block's own testbench, with real drivers and the next stage as load |
| tuning | range_low, range_high, band_overlap, band_step | loop_filter VSET levels, the pd's 1% window, every band at four levels across the VSET span |
| spur | reference_spur | pd ripple into the loop filter, a band search and Kvco at each N's lock point |
| model | bandwidth, phase_margin, lock_time | the model fitted to this corner's bias, pd, fd, loop_filter and vco runs, then esparl_ctrl in Icarus under cocotb around it, for each N and 8 DIVCLK start phases |
| loop | lock_typical, lock_corners, static_phase_error, fd_charge, power, model_agreement, kvco_agreement | three settling runs and the transistor check at the band and ICP that the trim sets at N = 20, and the pd mismatch seeds, at once |
| logic | logic_failures, logic_cases, reset_unknowns | the Icarus reset test and 65 cocotb cases around the fixed tt model case |
| noise | jitter, jitter_corners, jitter_stretch | the model's lock point at N = 20, charge kicks and `.noise` at 24 bias points on the drawn ring, the mirror's gate gains (checked against the band table's Kvco) and its split by device, the converter, R1 and R3 and the gates' edges, shaped by the fitted loop (`doc/noise.md`) |
| duty | duty_stretch | the drawn ring with out_buffer and the dividers at 1.0 GHz over 8 fixed mismatch seeds, each retuned to 1.0 GHz (`doc/duty.md`) |
| flow (no corners) | setup_slack, hold_slack, route_violations | esparl_ctrl through OpenROAD-flow-scripts on sky130hd, then OpenSTA at ss_n40C_1v60 and ss_100C_1v60 (maximum RC) and ff_n40C_1v95 and ff_100C_1v95 (minimum RC) with a 5% derate, DIVCLK bounded at each by the extracted oscillator (`doc/flow.md`) |
| vco (`signoff/vco.toml`) | range_high, on the oscillator alone | band 0 at the loop_filter schematic's VSET high level, on the extracted oscillator |

The whole transistor loop takes far longer than 30 minutes a corner, so the loop bench uses the
split run that the specification allows. Three settling runs, with the oscillator and dividers
replaced by a phase-domain model fitted to this corner's oscillator bench, start with REF 2 ns
late, 8 ns early and 8 ns late, the last two so that the frequency detector acts and hands over.
The start from REF 8 ns early acquires at ngspice's default tolerance and hands every node to
the settling run proper at reltol 1e-4 for the last 90 cycles, of which only those from 45
cycles after the hand-off are read (`doc/notes/loop-handoff-onset.md`). The start from REF
8 ns late acquires at the default tolerance only while the frequency detector acts, and runs at
reltol 1e-4 from five cycles before the model's last cycle with FD charge to its planned end:
cut later, it settled 20 ps away from the others (`doc/notes/loop-late-start-handoff.md`). The
start from REF 2 ns late, which the model is compared with, runs at reltol 1e-4 throughout
(`doc/loop-cpu.md`). Every settling run sets trtol 1, without which the drawn ref_buffer's delay
scattered by 8 ps from cycle to cycle at the 50 ps step (`doc/notes/loop-ref-buffer-step-scatter.md`). The loop searches for its one band, running each band after the bands
before it in its sweep chain so that its curve is the sweep's.
The loop model is fitted to the corner's block runs and trimmed as esparl_ctrl trims it (band
search, then ICP + 1 = round(TRIM_K / chord) at N = 20), and the settling runs and the check run
at that band and code; `model_error_pct` compares the settling run from REF 2 ns late with that
fitted loop, and `kvco_error_pct` compares the check's Kvco chord with the model's chord over the
same two voltages (`doc/loop-kvco.md`). Ten reference cycles on transistors alone, started in lock, must show the right count and a
correction of the right sign; two free-running transistor preruns 30 mV apart give the Kvco that
retunes them to 1.0 GHz. The static phase error is read only where a run has settled, the
three starts must agree within 10 ps, and the row adds 3 sigma of the detector's lock-point
offset from eight fixed mismatch seeds of the pd bench with its bias DAC.

## Layout of the repository

| Folder | Holds |
|---|---|
| `analog/` | one subcircuit a block, and the top netlist `esparl_pll.spice` |
| `layout/` | the oscillator's gdstk script, and the kit's layers, rules and primitives (`kit.py`) |
| `rtl/` | esparl_ctrl, one module a file |
| `tb/` | the Icarus reset test and the cocotb bench of esparl_ctrl |
| `models/behavioural/` | behavioural blocks with the same ports, for the swap sequence |
| `esparl/` | ngspice runner, waveform measurements, the loop model and its fit, block benches (`blocks/`) and sign-off benches (`benches/`) |
| `scripts/` | sizing tables, swap sequence, extraction ratios, plots (the layout's through KLayout) |
| `signoff/` | configuration, the locked limits and the pending list |
| `tests/` | pytest cases, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, failure notes, sizing tables, plots |
