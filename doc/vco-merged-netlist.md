# The merged oscillator netlist

Every bench of `signoff/esparl.toml` simulates the drawn oscillator from
`build/merged/vco.spice`, which is Magic's extraction with each device's fingers merged into one
device. `make merge` writes it after `make extract`:

    python3 -m esparl.merge build/extracted/vco.spice build/merged/vco.spice

`.ci/run` runs `make merge` after `make layout` and before signoff, and the file is never
committed. The models configuration names it by `extracted` on the vco cell, and `esparl.dev`
reads that key, so dev runs outside signoff simulate the same netlist. The analog configuration
`signoff/vco.toml` stays on Magic's own netlist.

Magic writes one MOS device a finger, so the extracted ring carries 95 MOS devices (145 devices
with the MIM units and resistor strips) where the schematic has 40 MOS devices, and every band run
cost about twice its schematic's CPU. The merge writes the same ring with 40 MOS devices, one for
each of the schematic's, and a band run takes 0.45 to 0.69 of the CPU that it took on Magic's
netlist (table below).

## Grouping

Two MOS devices of Magic's netlist are fingers of one device when they have the same model, W,
L, gate, bulk and pair of source and drain nets (either way round), and the same value of any
other parameter. Repeated parallel instances of one size, such as a band switch drawn as several
narrow devices, are grouped by the same rule. A device of another width on the same nets stays a
device of its own.

Each group is written as one device of the finger width with `m` and `mult` both equal to the
count. `mult` is needed because the kit scales each device's mismatch by 1/sqrt(l·w·mult), and
`m` alone would leave a merged device with one finger's sigma. A group of one is written exactly
as Magic wrote it.

`nf` is not used. We tried the merged ring written with `nf` (the total width and the total
areas, no `m`) in a dev run through `esparl.dev`: bands 0 and 15 at ss ran 5 to 7% faster than
with `m`, and at ff ngspice stopped on a parameter check of an inverter NMOS (Pclm not positive),
although the schematic's device of the same size simulates there. We did not trace either.

Junction area and perimeter are summed per net and divided by the count. Magic gives a shared
inner strip half to each of its two fingers and an outer strip wholly to its one finger, so the
fingers of one device carry unequal areas. For example, the eight 7 um fingers of stage 1's
starving PMOS carry 11.9 um2 on VDDA (five strips) and 9.52 um2 on vp1 (four strips), and the
merged device is written with w=7, m=8, 1.4875 um2 on VDDA and 1.19 um2 on vp1. Copying the line
of an outer finger with m=8 would have put 19.04 um2 on VDDA. Where both terminals of a device sit
on one net, that net's sum is split evenly between them.

Everything that is not a MOS device is kept as Magic wrote it: the wiring capacitors, the MIM
capacitors (one a unit), and the resistors with the nets between their series strips.

## Check

The merge reads its own output back and compares it with Magic's netlist before it keeps it. It
fails with a non-zero exit and a plain message, writes nothing and removes the previous output
when any rule below is broken. `python3 -m esparl.merge --check MAGIC MERGED` runs the same check
on a netlist that already exists.

| Rule | Tolerance |
|---|---|
| Subcircuit name and ports, in order | equal |
| Total wiring capacitance | 0.1% |
| Wiring capacitance on each net | 0.1% |
| Junction area and perimeter summed per net and model (m times each device's own) | equal (1e-6) |
| W·m summed per group of model, L, gate, bulk and source-drain pair | equal (1e-6) |
| MIM capacitors, resistors and every other element | unchanged |

Reading either netlist fails on any line that is not understood, a MOS device without w, l, ad,
as, pd or ps, a device written with `nf`, or an `m` without an equal `mult`.

The check is needed because signoff accepts a project's own netlist once it matches the
schematic and holds half of Magic's capacitance. A netlist with every wiring capacitor at 55% of
Magic's would pass that guard, and band 0 at ss would then read 1.48 GHz instead of 1.18 GHz.
The pytest cases (`tests/test_merge.py`, with the hand-written inputs
`tests/cases/merge_magic_small.spice` and `tests/cases/merge_magic_garbled.spice`) cover a known
answer for three unequal fingers with one of them reversed, the same fingers in the opposite
order, repeated instances, a netlist cut short and other garbled lines, and merged netlists
tampered with: wiring at 55% and at ±0.2% (refused) against ±0.05% (accepted), a capacitor moved
to another net, one finger's line times the count, a lost finger, `nf` in place of `m`, `m`
without `mult`, reordered ports and a lost MIM unit.

## Magic's netlist against the merged one

The tuning bench ran on each netlist at each corner, one after the other on the same machine,
with the fifth drawing of the oscillator (95 fingers, 398.1 fF of wiring) and every other block
as its schematic:

    signoff sim signoff/esparl.toml tuning --corner CORNER
    grep -v '^extracted = ' signoff/esparl.toml > build/esparl-magic.toml
    signoff sim build/esparl-magic.toml tuning --corner CORNER

The second pair of commands runs the same bench on Magic's netlist, from a copy of the
configuration without the `extracted` key.
Both runs of a corner read the same VSET levels from the loop_filter schematic. Frequencies come
from each run's `tuning.json`. CPU is ngspice's own analysis time from the band run's log (each
run also spends about 0.6 s reading its netlist).

| Corner | Band | VSET (V) | Magic (GHz) | Merged (GHz) | Difference (%) | CPU, Magic (s) | CPU, merged (s) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.6749 | 1.2216 | 1.2216 | 0.000 | 4.13 | 2.23 |
| tt | 0 | 1.1248 | 1.5612 | 1.5612 | +0.004 | | |
| tt | 15 | 0.6749 | 0.3325 | 0.3325 | 0.000 | 2.42 | 1.19 |
| tt | 15 | 1.1248 | 0.4803 | 0.4802 | -0.027 | | |
| ss | 0 | 0.6413 | 0.9524 | 0.9524 | 0.000 | 3.68 | 1.90 |
| ss | 0 | 1.0689 | 1.1710 | 1.1710 | 0.000 | | |
| ss | 15 | 0.6413 | 0.2441 | 0.2441 | 0.000 | 1.90 | 1.14 |
| ss | 15 | 1.0689 | 0.3401 | 0.3401 | 0.000 | | |
| ff | 0 | 0.7085 | 1.6243 | 1.6243 | 0.000 | 5.86 | 2.63 |
| ff | 0 | 1.1809 | 2.1162 | 2.1162 | 0.000 | | |
| ff | 15 | 0.7085 | 0.4896 | 0.4896 | 0.000 | 4.70 | 3.23 |
| ff | 15 | 1.1809 | 0.7182 | 0.7182 | 0.000 | | |

One band run covers all four VSET levels of its corner, so its CPU is given once. Over every band
and all four levels the two netlists differ by at most 0.048% (tt, band 13; ff, band 7), against
the 0.3% allowed. In principle the merge changes no figure at all, because the fingers of a group
are identical devices on the same nets and the junction charge is linear in area and perimeter,
so each net keeps its junctions. What is left is ngspice's time-step control, which takes slightly
different steps on the two netlists. The spur bench at tt (`signoff sim signoff/esparl.toml spur
--corner tt`) printed the same spur, Kvco and ripple figures to six digits on both netlists, and
its ngspice CPU fell from 158 to 118 s. The oscillator's share of the tuning bench fell from 53, 51 and 96 CPU seconds
at tt, ss and ff to 35, 30 and 56 seconds (the bench's own CPU note), and the pd and loop_filter
runs of the bench did not change.

## The analog configuration against the tuning bench

`signoff/vco.toml` judges band 0 at the VSET high level on Magic's netlist, from a run of that
one level (`signoff sim signoff/vco.toml vco --corner CORNER`). It read 1.5619, 1.1758 and
2.1143 GHz at tt, ss and ff, against 1.5612, 1.1710 and 2.1162 GHz from the tuning bench on the
merged netlist. The tt and ff figures agree within 0.1%, but at ss the tuning bench reads 0.41%
lower, and it reads the same 1.1710 GHz on Magic's netlist, so the merge is not the cause.

The cause is the tuning bench's staircase. Each level is read from 4 ns after its step over three
periods, and at ss the ring is still speeding up then. A run through `esparl.dev` at ss on the
merged netlist, band 0 at the same four levels with each level held for 16 ns (design figures,
not signoff's), gave these frequencies over pairs of cycles after the step to 1.0689 V:

| Time after the step (ns) | 0 | 5.3 | 10.4 | 13.8 |
|---|---|---|---|---|
| Band 0 (GHz) | 1.1203 | 1.1744 | 1.1760 | 1.1761 |

The same staircase with the bench's own timing read 1.1706 GHz at that level. A run of that
level alone read 1.1771 GHz with the real div2 and out_buffer as loads, so the inverters that
load the ring in `signoff/vco.toml` account for about 0.1% at most. The tuning bench therefore
reads band 0 at the VSET high level at ss about 0.45% under the settled frequency, which is on
the safe side of the range row. Its first level is read while the ring is still slowing after EN
rises (band 0 at 0.6413 V fell from 1.0185 GHz 8 ns into the level to 0.9506 GHz at 27 ns), so
the low end of each band reads slightly high. A longer hold at each level would remove both
errors at the cost of CPU in every band run.
