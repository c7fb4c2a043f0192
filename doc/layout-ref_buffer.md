# The drawn reference buffer

The reference buffer `ref_buffer` is drawn by `layout/ref_buffer.py` with gdstk from the sizes of
`analog/ref_buffer.spice`, on the primitives of `layout/kit.py`. `make layout` writes
`build/layout/ref_buffer.gds` (never committed), signoff extracts it with Magic (capacitance
only), and `make merge` writes the merged netlist that the models configuration
`signoff/esparl.toml` simulates in every bench. The analog configuration
`signoff/ref_buffer.toml` holds the drawing to drc (Magic's full rules and the kit's KLayout
deck), lvs and pex, and judges its one row, the skew between REFI and REFL rising at 30, 50 and
70% reference duty, on Magic's extraction at tt, ss and ff.

![The drawn blocks side by side](plots/blocks_layout.png)

`make layout-plot` draws this plot of every drawn block from its GDS with `scripts/plot_layout.py`.

## Floorplan

Bottom to top, the block holds the VSS rail, the NMOS row, a channel of three metal 3 rows, the
PMOS row under the VDDD rail, and a row of the two flip-flops (kit cells
`sky130_fd_sc_hd__dfrtp_2`) with a tap cell between them. Each column of the device rows is one
inverter, NMOS under PMOS with their gate and drain stubs in line, so the two stubs of a net meet
on its track. From left to right the columns are the input pair, the REFCLK buffer, the three
L = 0.3 um stages of the clock delay line and its last stage, the Q inverter, the three stages of
the clear pulse and the clear NAND, whose inner node jogs from one NMOS to the next on metal 2.
Devices wider than 1 um are folded into fingers of at most 1 um, so both rows are as tall as a
1 um finger.

The clock riser goes straight up on metal 2 from the last delay stage's drains to a metal 1 bar
across both CLK pins. REFI's flip-flop (left) is REFL's (right) turned about that riser, and each
output leaves its Q pin on a metal 2 stub to the top edge, the two stubs mirror images of each
other. rin rises between the REFCLK buffer and the delay line and turns along REFI's flip-flop
to its RESET_B pin, clr_b rises on the upper NAND PMOS's drain strip and turns along REFL's.
Each D pin is tied to the VPWR rail in the cell's local interconnect. The flip-flops' VGND rail
reaches VSS through a metal 2 strap at the right end.

The block is 28.6 um by 13.45 um, 384.67 um2 (`ref_buffer.area_um2`, the layout's bounding box
in signoff's report), with 81.5 fF of extracted wiring (`ref_buffer.wiring_fF`).

| Port | Metal | Place |
|---|---|---|
| REF | metal 2 | the input pair's gate riser, left |
| Q | metal 2 | the Q inverter's gate riser, right of the clock riser |
| REFCLK | metal 2 | the REFCLK driver's drain riser |
| REFI, REFL | metal 2 | stubs at the top edge, mirror images about the clock riser |
| VSS | metal 1 | bottom rail, and the flip-flops' top rail through the strap |
| VDDD | metal 1 | rail between the PMOS row and the flip-flops |

The two outputs carry 0.64 fF (REFI) and 0.66 fF (REFL) of wiring in the extraction, and each
internal node of one flip-flop is within 0.1 fF of its mirror in the other.

## Figures

The block bench (`esparl.blocks.ref_buffer`) drives REF and Q, loads REFI with the fd and REFL
with the pd (both schematics, converters off) plus the top's wires, and REFCLK with 50 fF. The
schematic column is the schematic with its wire loads at b84540d, the extracted column the
merged extraction at 8b0f15d, both through `esparl.dev`. REF to REFL is read from the same
runs' waveforms for the schematic and from the row bench's notes for the extraction.

    eval "$(python3 -m esparl.dev tt --dir build/dev/rb_ext_tt)" && python3 -m esparl.blocks.ref_buffer

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| ref_skew_ps at 30% | 7.15 | 8.04 | 9.66 | 11.12 | 6.27 | 6.74 |
| ref_skew_ps at 50% | 7.13 | 8.04 | 9.63 | 11.04 | 6.26 | 6.74 |
| ref_skew_ps at 70% | 7.12 | 8.06 | 9.59 | 10.93 | 6.25 | 6.74 |
| ref_clear_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| ref_refclk_delay_ps | 226.1 | 339.0 | 292.9 | 439.1 | 176.5 | 274.0 |
| ref_power_uw | 30.4 | 48.1 | 27.9 | 44.1 | 33.3 | 52.6 |
| REF to REFL (ps) | 579 | 1035 | 805 | 1434 | 434 | 773 |

The row's own bench, `signoff run signoff/ref_buffer.toml` at 8b0f15d on Magic's netlist, reads
the worst skew over the three duties as 8.06 ps at tt, 11.12 ps at ss and 6.74 ps at ff, against
the plan's 20 ps, and signs the block off (SIGNOFF PASS). Magic's netlist and the merged one
agree within 0.001 ps.

The same row bench on the schematic as it now stands, without wire loads and with its wide
devices in fingers (`signoff sim signoff/ref_buffer.toml ref_buffer --corner tt --schematic` at
02b783b, and likewise at ss and ff), reads:

| Corner | ref_skew_ps, worst of three duties | REF to REFL (ps) | REF to REFCLK (ps) |
|---|---|---|---|
| tt | 7.24 | 528 | 205 |
| ss | 9.58 | 735 | 263 |
| ff | 6.07 | 396 | 170 |

The skew grows by 1 to 1.5 ps and every delay by about 1.8 times on the drawing. The delay line's
nodes carry about 4 fF of wiring each against the schematic's 0.5 fF, and the flip-flops' own
wiring slows CLK to Q from 229 to 381 ps at tt (note on the extracted delay). The pd's lock point
sits one REF to REFL delay ahead of I's fall, so the pd benches' lock-point pairs moved to
-2 and 0 ns.

The models configuration's blocks bench, `signoff sim signoff/esparl.toml blocks --corner tt`,
stops at the loop_filter's settling check ("a trace is still moving at the end of the run")
both at b84540d with the schematic buffer and at 8b0f15d with the extracted one, and so does
`--corner ss` at 8b0f15d, so it prints no block figures. The loop_filter's bench holds no
ref_buffer. At 8b0f15d the pd and oscillator benches ran through before it stopped, and the
ref_buffer runs of the ss run had finished: their waveforms give the skews of the table above.
The qdiv2 bench, whose Q output drives the buffer, passes at tt on the extraction through
`esparl.dev` at 8b0f15d (quadrature error 6.4 ps).

## Crossings

The row's bench was run once at each crossing of the Crossing runs document on Magic's extraction at
a354209 (the layout of 8b0f15d), the first two through `signoff sim signoff/ref_buffer.toml
ref_buffer --corner ss --at temp=-40` and `--corner ff --at temp=125 --at vdd=1.71`, the last
two through an `esparl.dev` header with the opposite resistor and capacitor corner and
`python3 -m esparl.bench ref_buffer`.

| Case | ref_skew_ps (30, 50, 70%) | REF to REFL (ps) | REF to REFCLK (ps) | Outcome |
|---|---|---|---|---|
| ss, -40 C, 1.71 V | 8.95, 8.85, 8.92 | 1417 | 446 | met |
| ff, 125 C, 1.71 V | 8.74, 8.67, 8.56 | 951 | 315 | met |
| ss, 125 C, 1.71 V, low R and C | 11.12, 11.04, 10.93 | 1434 | 439 | met |
| ff, -40 C, 1.89 V, high R and C | 6.74, 6.74, 6.74 | 773 | 274 | met |

The buffer holds no kit resistor or capacitor, and the two passive crossings read as the ss and
ff corners do.
