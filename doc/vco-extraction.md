# The drawn oscillator

The oscillator `vco` was the first drawn block. `layout/vco.py` draws it with gdstk from the
sizes of `analog/vco.spice`, on the kit's layers, rules and primitives in `layout/kit.py`, `make layout` writes `build/layout/vco.gds` (never committed), and
signoff extracts it with Magic, capacitance only. The analog configuration
`signoff/vco.toml` holds it to drc (Magic's full rules and the kit's KLayout deck), lvs and pex,
and judges its one row, band 0 at the VSET high level, on the extracted netlist at every corner.
The models configuration `signoff/esparl.toml` names the same GDS for `vco`, so every one of its
benches simulates the extracted oscillator, as it does every other drawn block.

When the primitives moved from `layout/vco.py` into `layout/kit.py` (b84540d), the GDS that the
script wrote before and after the move was compared in KLayout: the XOR of every layer's
shapes, flattened, is empty and the nine labels are the same. The same XOR was run on every
drawn block's GDS after each later change to the kit (the shared poly strip, the shared GDS
writer) and was empty for each but bias, whose resistor is now the kit's 0.35 um strip.

![The drawn oscillator](plots/vco_layout.png)

## Floorplan

Bottom to top: the three band banks (MIM units on metal 3 and 4), four BAND tracks, the band
switches under the VSS rail, the NMOS row on the rail, the channel, the PMOS row under the VDDA
rail. The resistors stand upright at the left, 2.2 um apart: the three copies of Ro (each in
three series strips of 30 um), then the three of Rs and the three of Rd. The bias section
(converter, mirrors, enable) has a channel of ten rows; the ring section to its right
has a channel of its own that holds only the three ring nodes, three rows apart, with NB and ENB
on metal 3 over the NMOS row and PB and EN over the PMOS row. Each ring stage is one slice: its
starving devices, its inverter pair, the extra devices on its node (the output inverter in
slice 1, the hold devices in slice 2), its four band switches and its bank straight under them.
Each inverter's gate stub stands 2 um from its drain stub, and each starving device reaches its
inverter by a metal 2 jog in the gap between them. The three ring-node tracks are drawn to one
length, and each bank climbs to its node on a metal 4 riser from the same place in its slice.

The reference chain is three copies in the schematic (`xvi_0` to `xvi_2` and so on), and each
of its devices is drawn as one device whose fingers are those of the copies: `xvi` is one device
of 24 fingers of 5 um, `xpb` one of three fingers of 8 um. Magic extracts one device a finger,
lvs merges the parallel fingers and copies on both sides, and the merged netlist writes each
group as one finger with `m` set to the count, so every finger keeps the model bin of one copy.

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

`signoff run signoff/vco.toml` on the seventh drawing (commit bb83010): drc no violation (both
decks), lvs 117 devices and 9 ports matched (the schematic's multi-finger devices, repeated
switches and chain copies against one drawn device a finger), pex 522.7 fF of wiring, the row
`range_high` met at every corner (1.553 GHz at tt, 1.174 GHz at ss, the least, and 2.090 GHz
at ff), and the layout fault `vco_switch_gate` (bit 3's switch gate in the second bank left
unconnected) caught by lvs ("port BAND3 lacks 1 nfet_01v8 gate"). SIGNOFF PASS. The tuning bench
reads band 0 at ss at 1.1749 GHz, 0.1% over the vco bench, where on the sixth drawing it read
0.5% under (1.168 against 1.174 GHz). The tuning bench runs the merged netlist and steps up to
the top level after three lower ones, while the vco bench runs Magic's own and starts there; the
difference was not traced further. The drawn area is
7717 um2 (`vco.area_um2`, the layout's bounding box, 5557 um2 on the sixth drawing), reported
and not bound. The three copies of the chain widen the bias section by 21 um and add ten resistor
strips to the five, which now stand 2.2 um apart instead of 3.0 um (drc passes either way).

## The reference chain in three copies

The starving mirror gave 11.02 ps of the 13.80 ps jitter estimate at ss. Its noise power falls
as 1/k when every instance of the reference chain (`xvi`, `xvs1`, `xvs2`, `xpb`, `xpc`, `xnb`,
the enable switches `xsw_d` and `xsw_o`, the off pulls `xpb_off` and `xnb_off`, and the strips
of Rd, Rs and Ro) is repeated k times at its own size. Every reference voltage then stays where
it was, and so does Kvco. The cost is supply current, which we read at each corner's 1.0 GHz
lock point with DC runs of the schematic:

    python3 scripts/vco_chain_dc.py --old 963fe6a current 3 4     # schematic, commit 325be73

| Corner | Lock point | VDDA, one copy | Extra, k = 3 | Extra, k = 4 |
|---|---|---|---|---|
| tt | band 3, 0.947 V | 1145.4 uA | 259.1 uA (0.466 mW) | 388.6 uA (0.699 mW) |
| ss | band 0, 0.747 V | 820.2 uA | 180.9 uA (0.309 mW) | 271.4 uA (0.464 mW) |
| ff | band 6, 0.917 V | 1497.0 uA | 307.7 uA (0.581 mW) | 461.5 uA (0.872 mW) |

The VDDA column holds the ring at its DC rest point and means nothing alone; the differences
are the chain's own current. The whole loop drew 2.09 mW at tt in the datasheet's power table
(the loop bench's transistor check, locked at 1.0 GHz), so four copies would take it to about
2.79 mW, over its 2.7 mW, and we took three: about 2.56 mW at tt (an estimate from those two
figures, not a loop run). The mirror's share at ss should fall to
about 11.02 / sqrt(3) = 6.4 ps and the whole estimate to about 10.5 ps; the noise bench has not
been run on this drawing (note on four copies and the power budget).

The copies change no DC figure of the ring. The same script sweeps VCTRL over the VSET span of
ss and ff on the single chain (963fe6a) and on the three copies (work tree at bb83010), with
replicas of stage 1's starving devices whose drains sit 0.4 V from their rails:

    python3 scripts/vco_chain_dc.py --old 963fe6a compare ss ff

| Corner | VSET span (V) | NMOS current (uA) | NMOS current, slope | PMOS current (uA) | PMOS current, slope | Extra VDDA (uA) |
|---|---|---|---|---|---|---|
| ss | 0.6413 to 1.0689 | 295.8 to 434.1, within 8e-10% | within 6e-8% | 278.1 to 429.2, within 9e-10% | within 6e-8% | 161.7 to 248.4 |
| ff | 0.7085 to 1.1809 | 444.7 to 679.4, within 5e-10% | within 5e-8% | 373.0 to 611.3, within 6e-10% | within 5e-8% | 247.6 to 393.7 |

The script fails a difference over 1%. Parallel copies of one size are exactly the single chain
in the schematic, so the differences are the solver's rounding.

The oscillator's input on VCTRL grew with the three `xvi` and `xvs1` copies, past the filter's
C3 of 0.2 pF that was to include it. The loop_filter bench measures C3 as the filter's own
capacitance on VCTRL with the extracted oscillator and the top wire as load. With the filter's
capacitor `xc3` (0.132 pF) removed it reads 198.0 fF at tt, 199.0 fF at ss and 197.5 fF at ff
(seventh drawing, commit bb83010), so the filter now holds no capacitor of its own there:

    eval "$(python3 -m esparl.dev tt --dir build/dev/c3_tt)"
    python3 -c "from esparl.spice import Bench; from esparl.blocks import loop_filter; \
        print(loop_filter.elements(Bench.from_env())['c3'])"

## Extracted against schematic

`make ratios` runs `scripts/vco_ratio.py`, which writes `doc/vco-ratios.md`: every band at tt,
and bands 0 and 15 at ss and ff, at the VSET low and high levels, extracted against the
schematic with no wire loads, both with every other block's schematic as load. On the seventh
drawing (commit 15fa065) band 0 runs at 0.52 to 0.56 of its bare schematic and band 15 at 0.86
to 0.87: the fixed wiring weighs most where the bank adds least. The three chain copies moved
band 0 of the bare schematic by up to 5% (3.222 to 3.054 GHz at ff and the VSET low level) but
the extracted ring by under 1% (1.5413 to 1.5547 GHz at tt and the VSET high level, the most),
although every DC current is the same; we did not trace the bare schematic's change. With the fifth drawing's narrow switches the bare
schematic had bands 1 and 2 at tt in the wrong order (2.180 and 2.512 GHz at the VSET low
level in that run of `make ratios`, not 2.39 GHz as this page said). With the switches sized for
40 ps every band of the bare schematic is in order (1.931 and 1.550 GHz for bands 1 and 2 at the
VSET low level), so the reversal came from the narrow switches.

## The seven drawings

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
| 7 | the reference chain in three copies, resistor strips 2.2 um apart | 27.0, 23.6, 22.4 | 1.175 | 0.496 | met at the corners and crossings; note on four copies and the power budget |

The trials that chose the fourth drawing's sizes edited the third drawing's extracted netlist
(device sizes only, the wiring as drawn) and are listed in its note. Then the sizes went into
the schematic and the drawing, and the fourth extraction was measured afresh. The sixth
drawing's figures come from `signoff sim signoff/esparl.toml tuning` at ss and ff, and its
squaring inverter and starving PMOS were chosen by trials on the extraction of the same drawing
with the old squarer, listed in its notes. The seventh drawing's figures come from the same
bench, and its ring nodes carry the sixth's wiring to 0.05 fF.

## Crossings

The seventh drawing's tuning figures at the corners and at the five crossings (slow and cold,
fast and hot at the low supply, ss at 125 C and 1.89 V, and passives against transistors both
ways) are in the oscillator's section of the crossing runs. Every range, overlap and band-step
row holds at every case.

| Case | Band 0 at the VSET high level (GHz) | Slowest band at the VSET low level (GHz) |
|---|---|---|
| tt | 1.5551 | 0.3370 |
| ss | 1.1749 | 0.2446 |
| ff | 2.0946 | 0.4962 |
| ss, -40 C | 1.1276 | 0.1748 |
| ff, 125 C, 1.71 V | 1.7261 | 0.5166 |
| ss, 125 C, 1.89 V | 1.3512 | 0.2799 |
| ss, low R and C | 1.2852 | 0.3793 |
| ff, high R and C | 1.8332 | 0.3030 |

Band 0 at the VSET high level keeps its 1.1 GHz (1.1276 GHz at ss and -40 C is the least) and
the slowest band at the VSET low level stays under 0.54 GHz (0.5166 GHz at ff, 125 C, 1.71 V is
the most). The commands are `signoff sim signoff/esparl.toml tuning --corner ss` (and tt, ff),
with `--at temp=-40` at ss, `--at temp=125 --at vdd=1.71` at ff and `--at vdd=1.89` at ss for
three crossings; the two passive crossings ran `python3 -m esparl.bench tuning` in `esparl.dev`
run folders with the resistor and capacitor corner swapped by hand.

The blocks bench reads `vco_kvco_spread_pct` over the converter's whole 1% window instead, with
five levels, so it is far larger than the span's figure and no row bounds it; the plan's 15% applies to the VSET span, where the loop locks. On
the vco block bench alone, given the pd's window of each corner (0.285 to 1.465 V at tt, 0.340
to 1.340 V at ss, 0.255 to 1.580 V at ff), it fell with the three copies at every corner: 51.5 to
44.6% at tt, 40.7 to 17.7% at ss and 61.7 to 59.4% at ff (sixth drawing at 963fe6a against the
seventh at bb83010, each run through `esparl.dev` and `esparl.blocks.vco.run` with that window).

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
of `doc/crossings.md`). None of this includes mismatch. On the seventh drawing (commit cc5bf3f)
`make duty-chain` reads OUT at 50.17, 50.44 and 50.01% and CLKOUT at 49.97, 49.28 and 50.27%
at tt, ss and ff, within 0.12 point of the sixth drawing's; the crossings were not run again.

## Figures that come from the drawn oscillator

Every bench of `signoff/esparl.toml` simulates the extracted oscillator, so the range, overlap,
spur (with the extracted Kvco), bandwidth, phase margin, lock time, static phase error, lock
and power figures of the README and `doc/datasheet.md` are those of the drawn ring with every
other block's schematic, from the clean-clone run of 8629e59. The settling runs of the loop
bench replace the ring by a phase-domain oscillator fitted to the extracted ring's tuning
table; the transistor check runs the extracted ring itself. The oscillator's own VDDA power at
its tuning point nearest 1.0 GHz was 1.06 mW at tt, 0.88 mW at ss and 1.31 mW at ff in that
run; the whole loop drew 1.87 mW at tt. The sixth drawing drew 1.31 mW at tt (0.980 GHz), within
the plan's 1.5 mW, 0.89 mW at ss (0.981 GHz) and 1.85 mW at ff (1.008 GHz) in the tuning bench
(`signoff sim`). The wider starving PMOS added most of that rise at tt. The seventh drawing draws
1.86 mW at tt (0.982 GHz, at the top of the VSET span, where the chain carries the most), 1.26 mW
at ss (0.987 GHz) and 1.84 mW at ff (0.994 GHz) in the same bench, over the plan's 1.5 mW at tt.
At the tt lock point (band 3, 0.947 V) the DC run adds 0.466 mW to the oscillator's 1.17 mW in
the datasheet's power table, about 1.64 mW, and the whole loop should draw about 2.56 mW at tt. Neither
figure comes from a loop run, and the README and datasheet figures above are still those of
8629e59.
