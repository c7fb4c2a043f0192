# vco: band switch failed the model check at ss

## Seen

The first ss run stopped in ngspice with "Fatal: Pclm = -0.151203 is not positive" for the bit 3 band switch (nfet_01v8, W = 4 um in four fingers, L = 0.15 um).

## Cause

The kit picks the model bin from the total width, not the width of one finger. W = 4 um at L = 0.15 um falls in nshort_model.24 (W from 3 to 5 um), whose ss parameters are out of range. The bins at L = 0.15 um are 0.42 to 0.55, 0.55 to 1, 1 to 3, 3 to 5, 5 to 7 and over 7 um.

## Fix

No switch is drawn in the 3 to 5 um bin. A switch that needs more width is repeated: bit 3 is two 1.5 um instances, which the drawing lays out as one device of two fingers and Magic extracts as two 1.5 um devices. The switch sizes themselves follow the R·C rule in `vco-band-switches.md`.
