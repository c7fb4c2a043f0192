# logic: band search never tried band 0

## Seen

The first closed-loop run of esparl_ctrl at N = 20, on a model case whose band 0 sat exactly on 1.0 GHz at VSET mid, locked in band 1. Band 1 still bracketed the target, so the trim accepted it, but the lock point sat half a band step away from mid.

## Cause

The search is a four-step binary search, which tries bands 8, 4, 2 and 1 when every trial is slower than the target. Band 0 is then never measured, and the closest count seen is band 1's. In every other outcome both neighbours of the final code have been measured.

## Fix

When every trial was slow, the sequencer gives band 0 a fifth step of its own (11 cycles of settling and a 32-cycle count) and then takes the closest count of the five. This costs 0.9 us in that one case. The same run then locked in band 0.
