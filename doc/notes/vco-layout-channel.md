# vco layout: separating the ring nodes was not enough

## Seen

The second drawing (0.34 um strips, two-finger inverters, gate and drain stubs 2 um apart, ring
nodes three rows apart in the shared channel) carried 30.2, 25.1 and 23.3 fF on R1 to R3. Band 0
at the VSET high level at ss read 0.826 GHz on the extracted netlist (devices alone 1.470 GHz).

## Cause

The shared channel was as tall as the bias section needed, so each ring node still climbed about
10 um of metal 2 from each row and ran beside the long NB and PB tracks. Trials on this extraction
(band 0 at ss): more starving current (x1.5 on both starving devices) lifted band 0 by only 24% but
band 15 at the VSET low level at ff by 44%, so it narrows the range; wider inverters slowed it
(x1.5: 0.774 GHz, x0.75: 0.802 GHz), so their size was right for this load.

## Fix

The third drawing gives the ring its own short channel holding only the three nodes, runs NB,
ENB, PB and EN on metal 3 over the device rows, and joins each starving device to its inverter
by a metal 2 jog in the gap between them (`doc/notes/vco-layout-ring-channel.md`).
