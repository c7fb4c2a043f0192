# vco: four copies of the reference chain would pass the power budget

## Seen

At ss the jitter estimate was 13.80 ps against the specification's 15 ps, and the starving
mirror gave 11.02 ps of it. Repeating the whole reference chain k times at its own sizes divides
the mirror's noise power by k, and four copies were the first choice. DC runs of the oscillator
schematic at each corner's 1.0 GHz lock point gave the extra supply current below
(`python3 scripts/vco_chain_dc.py --old 963fe6a current 3 4`, schematic, commit 325be73).

| Corner | Lock point | k = 3 | k = 4 |
|---|---|---|---|
| tt | band 3, 0.947 V | 259.1 uA, 0.466 mW | 388.6 uA, 0.699 mW |
| ss | band 0, 0.747 V | 180.9 uA, 0.309 mW | 271.4 uA, 0.464 mW |
| ff | band 6, 0.917 V | 307.7 uA, 0.581 mW | 461.5 uA, 0.872 mW |

## Cause

The whole loop drew 2.09 mW at tt in the datasheet's power table (the loop bench's transistor
check, locked at 1.0 GHz), so four copies would have taken it to about 2.79 mW, over the 2.7 mW
that it must stay within. Each copy carries its own offset and control currents (about 130 uA
at the tt lock point), which no copy can share without moving a reference voltage.

## Fix

Three copies, for about 2.56 mW at tt (estimated from the datasheet's power table and the DC
run, not run as a loop). The mirror's share of the jitter at ss should fall to about
11.02 / sqrt(3) = 6.4 ps, which leaves the whole estimate near 10.5 ps rather than 10 ps; the
noise bench has not run on it. The starving current's noise at 10 kHz at the ss lock point fell
from 2.84e-10 to 1.78e-10 A/rtHz (`scripts/vco_bias_noise.py --vctrl 0.730`, schematic, commit
bb83010). The starving currents and their slopes are unchanged to the solver's rounding over the
VSET span at ss and ff (the drawn oscillator's record, on the reference chain in three copies).
The oscillator's input on VCTRL grew enough to fill the filter's C3 alone, so the filter's own
capacitor there was removed.
