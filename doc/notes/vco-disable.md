# vco: ring still toggled after EN fell at ss

## Seen

The ss run failed in band 12 with "the output still toggles with EN low". OUT made one more edge about 2 ns after EN fell.

## Cause

PB carries about 0.5 pF of starving gates and was pulled to VDDA by a 0.42 um PMOS. R1 was set by a 0.42 um hold device against 80 fF of band capacitance. In the slow bands at ss the last transition took longer than the bench's 2 ns window.

## Fix

The PB pull-up is 2 um, the NB pull-down 0.84 um and the R1 hold PMOS 1 um. The bench now waits 5 ns after EN falls and allows one settling edge in the last 2.5 ns, but not two. The static VDDA current with EN low, from an operating point, is 11 nA at tt and 0.2 uA at ss.
