# bias: cascode gates slow to settle at ss and -40 C

## Seen

The drawing of 677b69c passed its row at the three corners (worst 531 ns at ss), but at the slow
and cold crossing (`signoff sim signoff/bias.toml bias --corner ss --at temp=-40`) the extracted
block read 788 ns for the step from ICP 15 to 16, against 462 ns for the schematic of the same
commit (`--schematic`). The step from 15 to 8 took 378 ns extracted and 77 ns on the schematic.

## Cause

A probe of the extracted run showed the cascode gates. From 15 to 8, bit 2 turning off pulled
cg3 down by 107 mV through the coupling between their tracks (9.3 fF between cg2 and cg3, 13.2 fF
between cg3 and cg4), and cg3 came back with a time constant near 500 ns. From 15 to 16, cg4 was
still 216 mV short of IREF 20 ns after the step and 46 mV short after 800 ns. The transmission
gate that joins each cascode gate to IREF was nearly off. IREF sits at 1.03 V, so its NMOS had
0.68 V of VGS against a threshold of about the same at ss and -40 C, and the PMOS, with about 1 V
of VSG, charged the gate alone in weak inversion. The schematic had the same weakness, with
6 fF of estimated wiring on cg4 where the extraction gives 61 fF.

## Trials

Each was run on the extraction at the same crossing.

| Trial | 15 to 8 (ns) | 15 to 16 (ns) |
|---|---|---|
| drawing of 677b69c | 378 | 788 |
| quiet or empty rows between the cascode gates of bits 1 to 4 (one row more, 3319 um2) | 67 | 731 |
| that drawing with 70% of cg4's wiring removed from its netlist | | 565 |
| that drawing with lvt NMOS in the transmission gates | | 94 |

## Fix

The NMOS of every transmission gate is now nfet_01v8_lvt at the same size (16cdada), and the
drawing of 677b69c stays, without the extra row. At the crossing the upward steps then settle
in 94 to 98 ns and the slowest step is ICP 31 to 0 at 404 ns, which the pd's mirror sets at the
lowest code, as on the schematic.
