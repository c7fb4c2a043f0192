# vco: band switches too resistive to switch their bits in

## Seen

With the fifth drawing the tuning bench at ss read bands 1 and 2 at 1.0847 and 1.0845 GHz at
the VSET high level (extracted), and the overlap figure scored that pair at 99.9%. Band 2 was
only 0.02% slower than band 1.

## Cause

Bit 1's 0.42 um switch is 3.97 kOhm at ss, 125 C and 1.71 V (DC run below). Against its two
2 x 2 um units (22.5 fF at ss with high C) that is an R·C of 89 ps, more than half a stage
delay, so the bit was only partly switched in. Bits 2 and 3 (0.84 and 1.68 um) stood at 75 and
68 ps. Bit 0 had been shrunk to a 1.6 um unit to make up for bit 1's missing step.

| W (um), nfet_01v8, L = 0.15 | 0.42 | 0.5 | 0.84 | 1.5 | 1.68 | 2.9 |
|---|---|---|---|---|---|---|
| Ron at ss, 125 C, 1.71 V (Ohm) | 3968 | 3210 | 1674 | 852 | 752 | 420 |

The table is one ngspice DC run (50 mV across the switch, gate at 1.71 V). A 2 x 2 um unit reads
11.24 fF in an AC run at the same corner.

## Fix

Bits 0 to 3 are 1, 2, 4 and 8 units of 2 x 2 um, and every switch is sized for an R·C of at most
40 ps with its own bit's capacitor at ss and 125 C: 0.5, 0.84 and 1.5 um for bits 0 to 2
(36, 38 and 38 ps) and two 1.5 um instances for bit 3 (38 ps), which keeps bit 3 out of the
3 to 5 um bin (`vco-switch-bin.md`). At a 20 ps rule the open switches' junctions pull band 0
down too far, so the switches are no wider than the rule needs.

On the re-extraction with only the switches changed, band 0 at the VSET high level at ss read
1.136 GHz and the least `band_step_pct` 4.0% (bands 14 and 15) in
`signoff sim signoff/esparl.toml tuning --corner ss`. Band 0 at ss and -40 C then read
1.09 GHz in a single transient at its VSET high level, so the starving PMOS went from 56 to
68 um, which also balances the ring's rising and falling edges (`vco-output-duty.md`). The
tuning bench now prints `band_step_pct` for each adjacent pair, and its overlap figure refuses a
pair whose higher code runs faster.
