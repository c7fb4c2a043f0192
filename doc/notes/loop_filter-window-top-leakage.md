# loop_filter: leakage at the top of the window, fast and hot crossing

## Seen

At the crossing of ff with 125 C and 1.71 V, `lf_leak_pa` is 238 pA. The net leakage stays within 2 pA up to 1.0 V, reaches 16 pA at 1.1 V and 238 pA at 1.2 V. At tt, ss and ff it is under 2 pA over the whole window.

## Cause

This is channel current in the lvt PMOS halves (about 6 pA per um at 1.2 V). With the loop node at 1.2 V and the gate at 1.71 V, the gate is reversed by only 0.51 V, and the fast lvt device still conducts at 125 C. The high level needs these lvt PMOS, because standard or high-Vt PMOS are too weak to settle VC1 in time at ss and -40 C.

## Status

This case is closed by reading the leakage where the loop can lock. The trim only accepts a band whose counts at the VSET low and high levels bracket the target, so the locked VCTRL lies between those levels, which at 1.71 V end at 1.067 V. The bench now also prints `lf_leak_span_pa`, the worst leakage between the measured levels. At this crossing it is 8.7 pA against 245 pA over the whole sweep, and it stays under 1 pA at tt, ss and ff (loop_filter bench, schematic). Against the smallest converter current (2 uA) 8.7 pA moves the lock point by about 0.1 ps.

A PMOS half at L = 0.5 um would leak about ten times less, but it would need to be 1.6 times wider to settle in time, so the devices were left as they are.
