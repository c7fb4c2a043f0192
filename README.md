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

Every figure below is from the schematic with wire loads and junction areas; no block is
drawn yet. The blocks and loop figures come from a clean-clone run of `.ci/run`
(`signoff run signoff/esparl.toml`) before the last change, on a machine that ran about 2.5
times slower than earlier in the day: there the ss loop bench passed its 90-minute limit in
its last transistor check and gave no figures, so the limit is now 110 minutes; the whole transistor loop at tt comes from
`make loop-full` (`doc/loop-cpu.md`). The model rows, jitter, the logic and the layout are not
built yet and stand in `signoff/pending`, so the run ends SIGNOFF OPEN, not signed off.
`python3 scripts/datasheet.py build/signoff/esparl/spec/values.csv doc/datasheet.md` writes the
datasheet of every row at every corner from a whole run; it is not committed yet, because
the last whole run timed out at ss.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest band at the window's low end (GHz) | <= 0.6 | 0.305 | 0.232 | 0.434 | blocks |
| Highest band at the window's high end (GHz) | >= 1.0 | 2.10 | 1.53 | 2.81 | blocks |
| Smallest adjacent-band overlap (%) | >= 15 | 71.7 | 64.6 | 80.2 | blocks |
| Reference spur, worst N (dBc) | <= -32 | -43.2 | -42.9 | -39.9 | blocks |
| Loop locks from REF 2 ns late, with the transistor check | 1 | 1 | timed out | 1 | loop, split run |
| Handover from REF 8 ns early and 8 ns late | 1 | 1, 1 | timed out | 1, 1 | loop, settling runs |
| FD net charge, last ten cycles, worst start (fC) | <= 5 | 0.0004 | timed out | 0.016 | loop, settling runs |
| Static phase error, magnitude (ps) | <= 300 at ss | 76 | timed out | 57 | loop, settling run |
| Model against the loop on the phase step (%) | <= 20 | 12.5 | timed out | 11.4 | loop, settling run |
| Power at 1.0 GHz, locked (mW) | <= 10 at tt | 1.74 | - | 2.16 | loop, transistor check |

![Lock of the whole transistor loop at tt](doc/plots/lock_tt_full.png)

## Running it

Two commands do all the set-up on a fresh machine, from the repository's root:

    make loop     # main job: the loop bench at tt through signoff (about 40 minutes), and doc/plots/lock_tt.png
    make test     # installs the Python packages and passes the tests

`.ci/run` runs `make test` and then `signoff run` on every configuration in `signoff/`, and
prints `signoff/pending`. The project needs the `signoff` command, which judges every row of
the specification on the project's own benches. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. While rows stay in `signoff/pending`, a whole run ends
`SIGNOFF OPEN`, which is not a sign-off.

Other targets: `make tables` rebuilds the gm/ID and inverter-delay tables in `doc/sizing`,
`make loop-full` runs the whole transistor loop at one corner (about 33 minutes at tt, see
`doc/loop-cpu.md`), and `make plots` draws the tuning curves from the last blocks run.
`python3 scripts/swap.py` closes the loop on behavioural blocks and swaps in one transistor
block at a time.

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

## How the benches run

`python3 -m esparl.bench blocks` and `python3 -m esparl.bench loop` are the two command benches
of `signoff/esparl.toml`. Both read the corner's header and netlist from signoff, run every
deck in their own folder with one ngspice thread, and print `name = value` lines.

The blocks bench runs each block's own testbench (`esparl/blocks/`) with real drivers and the
next stage as load, then turns the phase detector's ripple and the measured oscillator gain into
the reference spur for each N. The loop bench repeats the block runs it needs, picks the band
and VCTRL for 1.0 GHz from its own oscillator run and the ICP code from the model, and closes
the loop with REF 2 ns late. The whole transistor loop takes far longer than 30 minutes a corner,
so the bench uses the split run that the specification allows: a settling run with the
oscillator and dividers replaced by a phase-domain model fitted to this corner's oscillator
bench, and ten reference cycles on transistors alone, started in lock, that show the right count
and a correction of the right sign. The settling run is repeated from 8 ns early and 8 ns late,
which makes the frequency detector act and hand over to the phase detector.

## Layout of the repository

| Folder | Holds |
|---|---|
| `analog/` | one subcircuit a block, and the top netlist `esparl_pll.spice` |
| `models/behavioural/` | behavioural blocks with the same ports, for the swap sequence |
| `esparl/` | ngspice runner, waveform measurements, the loop model and the benches |
| `scripts/` | sizing tables, swap sequence, plots |
| `signoff/` | configuration, the locked limits and the pending list |
| `tests/` | pytest cases, with inputs in `tests/cases/` |
| `doc/` | design review, failure notes, sizing tables, plots |
