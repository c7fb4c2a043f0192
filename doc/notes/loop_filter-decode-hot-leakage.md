# loop_filter: decode leakage at the fast and hot crossing

## Seen

At the crossing of ff with 125 C and 1.71 V, `lf_ladder_off_na` read 937 nA with VSET = 0.

## Cause

The decode used standard-Vt PMOS at L = 0.15 um. At that crossing the model gives about 45 nA per um for such a device with its gate at its source. About 20 um of them sit in the decode, and half are off in any state.

## Fix

Every decode PMOS is now at L = 0.25 um. These gates switch only when VSET changes, so the slower edges cost nothing. The off current at the crossing is now 24 nA, mostly from the lvt select devices, and it stays under 11 nA at the three corners.
