# pd: DC sweep started with gmin stepping

## Seen

The pd DC sweep (six detectors, UP or DN held on at three codes, VCP swept from 0.2 to 1.7 V) started dynamic gmin stepping at its first three points at every corner. At ff (-40 C) the sweep took 1992 Newton iterations for its 301 points, and the operating point alone took 326. Raising the iteration limits to 1000 did not help, so Newton was failing, not running short.

## Cause

From a cold start Newton does not find the held state of the detector's logic and of the nodes behind its off switches (pu_c and pu_d, nd_c and nd_d, which only leakage defines). A `.nodeset` on every node of the detectors from a converged point made the operating point converge in 11 iterations. Removing nodes one at a time showed that the logic outputs (qe_b, up_b, dn) and the four nodes behind the switches each matter, and no smaller set was enough. As with the loop_filter decode, the minimum-length NMOS of static gates that carry no current are the likely trigger when cold.

## Fix

The bench puts a `.nodeset` on each detector's own nodes, taken from its tt operating point with one pulse held on. Logic nodes and the PMOS side are written from the rail they hang from, so the values follow the supply. The sweep now runs with no gmin stepping at tt, ss and ff, in 989 iterations at ff, and the window edges are unchanged to the 5 mV step.
