# loop_filter: junction leakage on VC1 and VCTRL

## Seen

The first full bench run at ss (125 C, 1.71 V) gave `lf_leak_pa` = 763 pA with VSET = 0, flat over 0.6 to 1.2 V. Almost all of it (683 pA) left VC1, and 78 pA left VCTRL.

## Cause

The forcing devices were already off with reversed gates, so this was not channel current. The n+ drains of the NMOS halves leak about 15 pA per um of width into the substrate at 125 C, and the model gives the same value at every process corner. The p+ drains of the lvt PMOS halves return only about 1.3 pA/um, so the NMOS side was left uncovered.

## Fix

We added an off standard-Vt PMOS on each node, with source and drain both tied to it and the gate at VDDA (`xdum_c1` at 42.15 um and `xdum_ct` at 4.7 um). Its p+ junctions return the NMOS junction current. After the fix the net leakage is under 2 pA at ss and at tt moved to 125 C, and 2.5 pA at 85 C.

Note that the balance relies on the kit model's junction currents. The gross current on VC1 is still about 1 nA of each polarity at 125 C. In silicon the n+ and p+ leakages will not track this closely, but even 1 nA against the smallest converter current (2 uA) moves the lock point by about 10 ps.
