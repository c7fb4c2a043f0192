# vco: slowest band at the edge of 0.6 GHz over the VSET span at ff

## Seen

The range rows are now read between the forced VSET levels, because the trim only accepts a band whose counts at the low and high levels bracket the target. In the first `tuning` run at ff (levels 0.709 and 1.181 V) band 15 started at 0.600 GHz at the low level, so the slowest band reached 0.6 GHz with no margin. At ss (levels 0.641 and 1.069 V) band 0 ran from 1.220 to 1.437 GHz and bands 0 and 1 overlapped by only 18.6%, the smallest overlap of the bank.

## Cause

Over the narrower span each band covers about 1.18 to 1.4 to one, so the bank must reach further down than it did over the converter's whole window. The step from band 0 to band 1 was the largest of the bank. Bit 1's 0.42 um switch hides part of its 10 fF pair, so at ss bit 1 added only about 1.4 times what bit 0 added, and a larger unit everywhere would have pushed the 0 to 1 overlap under 15%.

## Attempts

| Attempt | Change | ff bottom (GHz) | ss band 0 top (GHz) | Smallest overlap, ss (%) |
|---|---|---|---|---|
| before | every capacitor 1.6 x 1.6 um | 0.600 | 1.437 | 18.6 |
| 1 | bit 0 at 1.4 x 1.4 um, bits 1 to 3 at 1.7 x 1.7 um | 0.561 | 1.437 | 29.8 |

The figures above come from the schematic with wire loads, in the `tuning` bench with five levels over the span, run through `esparl.dev`. Attempt 1 meets every corner and crossing, so no second attempt was made. Run through `signoff sim` (which starts ngspice in HSPICE compatibility mode, where the ring runs 2 to 4% slower), the final design gives the figures below (four levels over the span).

| Corner | range_low_ghz | range_high_ghz | Smallest overlap (%) |
|---|---|---|---|
| tt | 0.371 | 1.858 | 47.7 |
| ss | 0.276 | 1.417 | 31.2 |
| ff | 0.530 | 2.407 | 50.9 |

Band 0 at the VSET high level at ss (1.417 GHz) keeps 5% over the 1.35 GHz that the schematic must hold for extraction.
