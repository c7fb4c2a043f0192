# pd: lock-point spread over mismatch seeds

## Design of the loop

The static phase error row adds 3 sigma of the detector's lock-point offset to the settled error of the loop run. `esparl.blocks.pd_mismatch` takes it from the pd charge bench with its real bias DAC and ref_buffer, at the mid code (11). Each seed is one ngspice run in its own folder, with `.option seed=K` ahead of the corner header and `.param MC_MM_SWITCH=1` after it, because ngspice keeps the first seed option and the last parameter. A run holds REF 1.5 ns early for two cycles and 0.5 ns late for two cycles after one start cycle, and reads the second cycle of each pair. The lock point is where the net charge crosses zero between them. The offset of a seed is its lock point less that of the same deck without mismatch, which the loop run already holds.

Every kit device written with `m` now carries the same `mult`, because the kit scales the threshold mismatch by 1/sqrt(l w mult). Only the bias DAC's unit devices were written that way. Their nominal figures do not change (the bias bench at tt reads the same to the last printed digit).

## Results

Eight seeds (1 to 8) at each corner, schematic, against the plan's sigma of 0.8% of the 5 ns pulse (40 ps):

| Corner | Sigma (ps) | Mean offset (ps) |
|---|---|---|
| tt | 26.8 | -7.0 |
| ss | 29.3 | -10.5 |
| ff | 27.6 | -6.8 |

The draws change with the seed. At tt the offsets of seeds 1 to 8 were -41.5, -8.6, -27.8, 21.7, -36.2, 28.0, -6.4 and 15.0 ps, and the same seeds stand out at ss and ff (seed 6 is the most positive at every corner, and seeds 1, 3 and 5 the three most negative). The mean offset is within one standard error (sigma over sqrt 8, about 10 ps) of zero. Eight seeds give the sigma to about 25%, so 3 sigma is 80 to 88 ps here and may read up to about 110 ps with more seeds. A second run of the ff loop gave the same offsets to the last digit. The nine runs of a corner take 140 CPU-seconds at ff, the slowest corner, and about 75 s of wall time two at a time.
