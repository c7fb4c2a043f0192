# vco: top band too slow and narrow at ss

## Seen

With 2 and 4 um inverters, 24 um starving PMOS and a 3.1 fF unit capacitor, the blocks bench at ss gave band 0 from 1.16 to 1.36 GHz, and bands 0 and 1 overlapped by only 8%. At ff, band 15 started at 0.607 GHz, above the specification's 0.6 GHz.

## Cause

Band 0 at ss ran at over 80% of the ring's unstarved speed (1.66 GHz with the bank and wire loads), so more current gave little more frequency and the band's tuning ratio fell to 1.17. The bank's span was also too small to reach 0.55 GHz at ff.

## Fix

The inverters went to 4 and 8 um, the starving devices to 48 and 24 um at the same 1:6 ratio, and the unit capacitor to 5.1 fF (1.6 x 1.6 um). The wide starving devices have a lower Vdsat and more drain charge, which lifted band 0 at ss by about 15%. The results are in the table below (schematic, blocks bench).

| Corner | Band 0 top (GHz) | Band 15 bottom (GHz) | Smallest overlap (%) |
|---|---|---|---|
| tt | 1.95 | 0.39 | 50 |
| ss | 1.50 | 0.29 | 41 |
| ff | 2.50 | 0.54 | 61 |
