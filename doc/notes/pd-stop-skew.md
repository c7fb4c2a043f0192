# pd: stop paths judged by the lock point

## Seen

The tt run of the pd bench gave a stop skew (`pd_stop_skew_ps`) of 64 ps with REF 2 ns late and 92 ps with REF 2 ns early, against the plan's 50 ps for the delay mismatch of the UP and DN stop paths. Sizing the DN stop device and the UP gate moved it by tens of picoseconds either way without closing it.

## Cause

That figure was the delay from each stop edge (I falling, REFL rising) to the point where the net current crossed half of Icp. The UP current has to drain the source node of the 48 um PMOS cascode, so its tail is longer than the DN tail, but the tail carries little charge, and the loop responds to charge only. The crossing also depended on the transient tolerance: at `reltol=1e-4` it read 252 and 295 ps at tt, with the charge unchanged.

## Fix

The balance of the stop paths is now read from the charge-based lock point, the REFL phase against I's fall at which the net charge of a cycle is zero (`pd_lockpoint_ps`, VCP held at 0.9 V, mid code). It holds the stop-path skew and the converter mismatch at 0.9 V together, and reads -7 ps at tt, -51 ps at ss and +15 ps at ff (schematic, pd bench), inside the 100 ps that the plan gives those two terms. The current-tail figure is no longer printed.
