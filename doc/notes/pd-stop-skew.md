# pd: UP and DN stop paths out of balance

## Seen

The tt run of the pd bench gave a stop skew of 64 ps with REF 2 ns late and 92 ps with REF 2 ns early (the UP current stops later than the DN current), against a target of 50 ps. The gain, window and duty figures were within their targets in the same run.

## Cause

The stop edge of each pulse passes one gate (the NAND pull-up for UP, the NOR pull-down for DN), but the UP current then has to leave the source node of a 48 um PMOS cascode, which holds more charge than the 24 um LVT NMOS cascode on the DN side. The first tuning runs also read the skew on a schedule that changed the REF phase every cycle, and up to 3 fC left over from the previous cycle moved the crossings by tens of picoseconds.

## Fix

The bench now holds each phase for two cycles and reads only the second one, which agrees with a third cycle within 0.01 fC. Widening the DN stop device (xdn3) from 0.5 to 0.84 um moved the skew by under 20 ps. Speeding up the UP gate and its inverter swung the two cases apart (-207 ps and +25 ps), so that change was taken back. The skew is left open: the next step is to size the UP cascode source node down (or split the cascode) and to read the skew at the switch gates as well as in the current, to separate gate delay from cascode tail.
