# Loop: the acquisition's errors sat 49 ps off

## Seen

In the first loop bench runs with the two-part settling runs (`signoff sim ... loop` at tt, ss
and ff, schematic), every start's first cycle read about 49 ps below the same cycle of the
uncut run of the clean-clone sign-off before, at all three corners, although both runs start
from the same state.

## Cause

The acquisition keeps its nodes on a 1 ns grid only, so its REFI edges are not measured but
placed from the REF source's own edges. They were placed with the prerun's REF-pin-to-REFI
delay, which counts from the pin's mid-level crossing: that leaves out half the source's
100 ps rise and the 50 ohm into the pin, about 50 ps in all.

## Fix

The REF-source-to-REFI lag is measured in the settling run proper, where REFI's edges are
resolved, and the acquisition's REFI edges are placed with it (`refi_edges` in
`esparl/benches/loop.py`). The record's acquisition cycles are for the plot only; no figure
reads them, and none changed.
