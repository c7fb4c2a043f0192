# The drawn oscillator

The oscillator `vco` is the one drawn block. `layout/vco.py` draws it with gdstk from the
sizes of `analog/vco.spice`, `make layout` writes `build/layout/vco.gds` (never committed), and
signoff extracts it with Magic, capacitance only. The analog configuration
`signoff/vco.toml` holds it to drc (Magic's full rules and the kit's KLayout deck), lvs and pex,
and judges its one row, band 0 at the VSET high level, on the extracted netlist at every corner.
The models configuration `signoff/esparl.toml` names the same GDS for `vco`, so every one of its
benches simulates the extracted oscillator; every other block stays a schematic with wire loads.

![The drawn oscillator](plots/vco_layout.png)

## Floorplan

Bottom to top: the three band banks (MIM units on metal 3 and 4), four BAND tracks, the band
switches under the VSS rail, the NMOS row on the rail, the channel, the PMOS row under the VDDA
rail. The resistors (Rd, Rs and Ro in three series strips) stand upright at the left. The bias
section (converter, mirrors, enable) has a channel of ten rows; the ring section to its right
has a channel of its own that holds only the three ring nodes, three rows apart, with NB and ENB
on metal 3 over the NMOS row and PB and EN over the PMOS row. Each ring stage is one slice: its
starving devices, its inverter pair, the extra devices on its node (the output inverter in
slice 1, the hold devices in slice 2), its four band switches and its bank straight under them.
Each inverter's gate stub stands 2 um from its drain stub, and each starving device reaches its
inverter by a metal 2 jog in the gap between them. The three ring-node tracks are drawn to one
length, and each bank climbs to its node on a metal 4 riser from the same place in its slice.

Each switch's drain comes straight down the gap beside one column of its bank, so the switch
order (bits 3, 1, 2, 0) puts every drain stub inside its own plate. Bit 3's switch, two 1.5 um
instances in the schematic, is drawn as one device of two fingers. Plates of different bits
are 1.2 um apart and every MIM unit 1.34 um from a plate not its own (capm.2b and capm.11).

The three ring nodes do not carry equal wiring. Summing every extracted capacitor on each node
gives 27.0 fF on R1, 23.6 fF on R2 and 22.4 fF on R3. Most of R1's extra 4.6 fF over R3 is in
three terms: 1.3 fF to NB (under 0.3 fF on R2 and R3), 1.04 fF to OUT (0.55 fF on R3, none on
R2), and 2.2 and 6.3 fF to VDDA and VSS (1.4 and 5.3 fF on R3). Slice 1 holds the output
inverter, whose gate stubs on R1 and OUT stubs beside it account for the OUT term; the NB term
was not traced to a shape. Identical dummy loads on R2 and R3 cost 4.4% of band 0 at ss in a
trial (`notes/vco-output-duty.md`), which the top of the range cannot spare, so they were not
drawn.

## Checks

`signoff run signoff/vco.toml` on the sixth drawing: drc no violation (both decks), lvs 91
devices and 9 ports matched (the schematic's multi-finger devices and repeated switches against
one drawn device a finger), pex 417.4 fF of wiring, the row `range_high` met at every corner
(1.552 GHz at tt, 1.174 GHz at ss, the least, and 2.089 GHz at ff), and the layout fault
`vco_switch_gate` (bit 3's switch gate in the second bank left unconnected) caught by lvs ("port
BAND3 lacks 1 nfet_01v8 gate"). SIGNOFF PASS. The tuning bench reads band 0 at ss 0.5% lower
(1.168 GHz), as it did on the fifth drawing (1.171 against 1.176 GHz). Both run Magic's netlist;
the tuning bench steps up to the top level after three lower ones while the vco bench starts
there, and the difference was not traced further. The drawn area is
5557 um2 (`vco.area_um2`, the layout's bounding box), reported and not bound.

## Extracted against schematic

`make ratios` runs `scripts/vco_ratio.py`, which writes `doc/vco-ratios.md`: every band at tt,
and bands 0 and 15 at ss and ff, at the VSET low and high levels, extracted against the
schematic with no wire loads, both with every other block's schematic as load. On the sixth
drawing band 0 runs at 0.50 to 0.57 of its bare schematic and band 15 at 0.86: the fixed wiring
weighs most where the bank adds least. With the fifth drawing's narrow switches the bare
schematic had bands 1 and 2 at tt in the wrong order (2.180 and 2.512 GHz at the VSET low
level in that run of `make ratios`, not 2.39 GHz as this page said). With the switches sized for
40 ps every band of the bare schematic is in order (1.931 and 1.550 GHz for bands 1 and 2 at the
VSET low level), so the reversal came from the narrow switches.

## The six drawings

Each drawing passed drc and lvs; the figures are band 0 at the VSET high level at ss and band 15
at the VSET low level at ff, both on the extracted netlist (ngspice on the netlist that pex
wrote, except the first top figure, from `signoff sim ... tuning --corner ss`). The targets are
1.1 GHz and 0.54 GHz, 10% inside the specification's limits, since capacitance-only extraction
reads 9 to 14% faster than an extraction with resistance.

| Drawing | Change | R1, R2, R3 wiring (fF) | Band 0, ss (GHz) | Band 15, ff (GHz) | Note |
|---|---|---|---|---|---|
| 1 | one shared channel, 0.44 um strips | 34.6, 29.7, 27.1 | 0.737 | | `notes/vco-layout-first-drawing.md` |
| 2 | 0.34 um strips, two-finger inverters, stubs 2 um apart | 30.2, 25.1, 23.3 | 0.826 | 0.437 | `notes/vco-layout-channel.md` |
| 3 | the ring's own channel, quiet nets over the rows | 24.7, 21.6, 20.4 | 0.883 | 0.451 | `notes/vco-layout-ring-channel.md` |
| 4 | NMOS inverters at L = 0.15 um, 1:7 starving mirrors, 1.95 um units | 26.2, 23.0, 21.8 | 1.178 | 0.507 | met at the corners; 0.5425 GHz at ff, 125 C, 1.71 V: `notes/vco-layout-crossing-bottom.md` |
| 5 | 2.0 um units | 26.4, 23.2, 22.0 | 1.175 | 0.490 | met at the corners and crossings |
| 6 | switches for 40 ps, bit 0 a full unit, 68 um starving PMOS, lvt squaring inverter | 27.0, 23.6, 22.4 | 1.168 | 0.496 | met at the corners and crossings: `notes/vco-band-switches.md`, `notes/vco-output-duty.md` |

The trials that chose the fourth drawing's sizes edited the third drawing's extracted netlist
(device sizes only, the wiring as drawn) and are listed in its note. Then the sizes went into
the schematic and the drawing, and the fourth extraction was measured afresh. The sixth
drawing's figures come from `signoff sim signoff/esparl.toml tuning` at ss and ff, and its
squaring inverter and starving PMOS were chosen by trials on the extraction of the same drawing
with the old squarer, listed in its notes.

## Crossings

The sixth drawing's tuning figures at the corners and at the five crossings (slow and cold, fast
and hot at the low supply, ss at 125 C and 1.89 V, and passives against transistors both ways)
are in the oscillator's section of `doc/crossings.md`. Every range, overlap and band-step row
holds at every case. Band 0 at the VSET high level keeps its 1.1 GHz (1.127 GHz at ss and -40 C
is the least) and the slowest band at the VSET low level stays under 0.54 GHz (0.517 GHz at ff,
125 C, 1.71 V is the most).

## Output duty

vco OUT and CLKOUT on the extracted ring, loaded by div2 and out_buffer (with 100 fF on
CLKOUT) as in the vco block bench's `circuit`, one transient a case with VCTRL held, duty at
VDD/2 over the last 20 cycles. The cases are the band nearest 1 GHz at mid-window where the top
of the range is not at stake, and band 0 at the VSET high level where it is.

| Case | Band, VCTRL (V) | Frequency (GHz) | OUT (%) | CLKOUT (%) |
|---|---|---|---|---|
| tt | 4, 0.90 | 0.85 | 50.39 | 50.82 |
| ss | 0, 1.069 | 1.18 | 50.15 | 56.28 |
| ff | 8, 0.90 | 0.83 | 50.21 | 49.23 |
| ss, -40 C | 0, 1.068 | 1.13 | 49.88 | 51.37 |
| ff, 125 C, 1.71 V | 15, 0.640 | 0.52 | 49.93 | 51.29 |
| ss, 125 C, 1.89 V | 0, 1.181 | 1.36 | 49.82 | 56.41 |
| ss, low R and C | 0, 1.065 | 1.29 | 50.01 | 57.14 |
| ff, high R and C | 8, 0.90 | 0.55 | 50.27 | 49.11 |
| tt, top of band 0 | 0, 1.125 | 1.56 | 49.53 | 53.12 |
| ff, top of band 0 | 0, 1.181 | 2.10 | 49.32 | 50.28 |

The table is `python3 scripts/vco_duty.py` after `make extract`. OUT stays within 49.8 to 50.4%
at the corners and crossings and 49.3% at the top of band 0 at ff, against 53.7 to 56.1% with the
old squarer. The CLKOUT column was read with the three-stage out_buffer of that time, which adds
up to 7.1 points at ss, where OUT's 20 to 80% edges at band 0 take about 150 ps rising and 105 ps
falling (133 ps both ways with the old squarer). With the four-stage out_buffer the chain duty
run reads CLKOUT at 49.2 to 50.5% near 1.0 GHz at every corner and crossing (out_buffer section
of `doc/crossings.md`). None of this includes mismatch.

## Figures that come from the drawn oscillator

Every bench of `signoff/esparl.toml` simulates the extracted oscillator, so the range, overlap,
spur (with the extracted Kvco), bandwidth, phase margin, lock time, static phase error, lock
and power figures of the README and `doc/datasheet.md` are those of the drawn ring with every
other block's schematic, from the clean-clone run of 8629e59. The settling runs of the loop
bench replace the ring by a phase-domain oscillator fitted to the extracted ring's tuning
table; the transistor check runs the extracted ring itself. The oscillator's own VDDA power at
its tuning point nearest 1.0 GHz was 1.06 mW at tt, 0.88 mW at ss and 1.31 mW at ff in that
run; the whole loop drew 1.87 mW at tt. The sixth drawing draws 1.31 mW at tt (0.980 GHz), within
the plan's 1.5 mW, 0.89 mW at ss (0.981 GHz) and 1.85 mW at ff (1.008 GHz) in the tuning bench
(`signoff sim`). The wider starving PMOS adds most of the rise at tt.
