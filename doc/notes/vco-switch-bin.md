# vco: band switch failed the model check at ss

## Seen

The first ss run stopped in ngspice with "Fatal: Pclm = -0.151203 is not positive" for the bit 3 band switch (nfet_01v8, W = 4 um in four fingers, L = 0.15 um).

## Cause

The kit picks the model bin from the total width, not the width of one finger. W = 4 um at L = 0.15 um falls in nshort_model.24 (W from 3 to 5 um), whose ss parameters are out of range. Bits 0 to 2 were in other bins and passed.

## Fix

The switches are 0.42, 0.42, 0.84 and 1.68 um wide, all outside that bin. The narrower switches also take less junction capacitance off the ring nodes while open, and Ron x C stays under 15 ps for every bit.
