# vco layout: the ring's own channel, and the sizes that re-centre the range

## Seen

The third drawing (the ring's own three-row channel, quiet nets over the rows) carried 24.7,
21.6 and 20.4 fF on R1 to R3. Band 0 at the VSET high level at ss read 0.883 GHz and band 15 at
the VSET low level at ff 0.451 GHz on the extracted netlist: the top still missed the 1.1 GHz
that the extracted ring must keep, and the ratio of the two ends (1.96) was under the 2.04
that 1.1 and 0.54 GHz need, so no current alone could place both.

## Cause

Trials on this extraction, removing capacitors by group: the bank's switch nodes to ground
(plates, stubs and the BAND tracks they cross) cost 17% of band 0, since with every switch open
each MIM unit sits in series with its switch node; the couplings between ring nodes cost 9.5%.
These are the price of a drawn bank. Of the ring's own sizes, the NMOS inverter's gate at
L = 0.3 um was the largest part of each node that a size could change.

## Fix

Sizes, tried on the netlist and then drawn: the NMOS inverters at L = 0.15 um (band 0 at ss
+23%, band 15 at ff +14%), bank units of 1.95 um and bit 0 of 1.6 um (band 15 at ff -10%, band 0
unchanged), and starving mirrors of 1:7 instead of 1:6 (both ends up by about 8%). The fourth
drawing carries 26.2, 23.0 and 21.8 fF on R1 to R3 and reads 1.178 GHz for band 0 at ss and
0.507 GHz for band 15 at ff, both with their 10% (`doc/vco-extraction.md`); its crossing at ff,
125 C and 1.71 V missed by a little (`doc/notes/vco-layout-crossing-bottom.md`).
