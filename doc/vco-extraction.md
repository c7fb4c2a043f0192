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
order (bits 3, 1, 2, 0) puts every drain stub inside its own plate. Plates of different bits
are 1.2 um apart and every MIM unit 1.34 um from a plate not its own (capm.2b and capm.11).

## Checks

`signoff run signoff/vco.toml` on the fifth drawing, here and in the clean-clone run of 8629e59: drc
no violation, lvs 88 devices and 9 ports matched (the schematic's multi-finger devices against
one drawn device a finger), pex 398.1 fF of wiring, the row `range_high` met at every corner
(1.176 GHz at ss, the least, to 2.114 GHz at ff), and the layout fault `vco_switch_gate` (bit
3's switch gate in the second bank left unconnected) caught by lvs ("port BAND3 lacks 1
nfet_01v8 gate"). The drawn area is 5502 um2 (`vco.area_um2`, the layout's bounding box),
reported and not bound.

## Extracted against schematic

`make ratios` runs `scripts/vco_ratio.py`, which writes `doc/vco-ratios.md`: every band at tt,
and bands 0 and 15 at ss and ff, at the VSET low and high levels, extracted against the
schematic with no wire loads, both with every other block's schematic as load. Band 0 runs at
0.46 to 0.54 of its bare schematic and band 15 at 0.85: the fixed wiring weighs most where the
bank adds least. On the schematic alone, bands 1 and 2 at tt come out in the wrong
order (2.18 and 2.39 GHz at the low level), with bit 1's narrow switch at near 3 GHz; the
extracted bands are in order. The cause was not traced, since no bench reads the bare schematic.

## The five drawings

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

The trials that chose the fourth drawing's sizes edited the third drawing's extracted netlist
(device sizes only, the wiring as drawn) and are listed in its note. Then the sizes went into
the schematic and the drawing, and the fourth extraction was measured afresh.

## Crossings

The figures of the fourth drawing at the corners' crossings, on the extracted oscillator. The
tuning bench ran through `signoff sim ... --at` for the temperature and supply crossings, and
through `esparl.dev` with a header written for the opposite resistor and capacitor corner for
the other two.

| Case | range_low_ghz | range_high_ghz | Smallest overlap_pct | vco_kvco_spread_pct | VSET span (V) |
|---|---|---|---|---|---|
| ss, -40 C | 0.171 | 1.139 | 50.4 | 9.6 | 0.641 to 1.068 |
| ff, 125 C, 1.71 V | 0.526 | 1.733 | 44.6 | 9.0 | 0.640 to 1.067 |
| ss, low R and C | 0.382 | 1.289 | 39.9 | 10.1 | 0.639 to 1.065 |
| ff, high R and C | 0.297 | 1.853 | 46.8 | 8.8 | 0.710 to 1.184 |

Band 0 at the VSET high level keeps its 10% over 1.0 GHz at every crossing (1.139 GHz at ss and
-40 C is the least) and band 15 at the VSET low level its 10% under 0.6 GHz (0.526 GHz at ff,
125 C, 1.71 V is the most).

## Figures that come from the drawn oscillator

Every bench of `signoff/esparl.toml` simulates the extracted oscillator, so the range, overlap,
spur (with the extracted Kvco), bandwidth, phase margin, lock time, static phase error, lock
and power figures of the README and `doc/datasheet.md` are those of the drawn ring with every
other block's schematic, from the clean-clone run of 8629e59. The settling runs of the loop
bench replace the ring by a phase-domain oscillator fitted to the extracted ring's tuning
table; the transistor check runs the extracted ring itself. The oscillator's own VDDA power at
its tuning point nearest 1.0 GHz, from the tuning bench of that run, is 1.06 mW at tt, 0.88 mW
at ss and 1.31 mW at ff; the whole loop draws 1.87 mW at tt.
