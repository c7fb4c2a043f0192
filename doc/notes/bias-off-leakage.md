# bias: off current at the slow corner

## Seen

With EN low and mid code, the bias bench (`bias_supply` run) at ss, 125 C and 1.71 V gave `bias_off_na` = 7.8 nA against the few nA we aimed at. Almost all of it (4.7 nA) came in through VDDA, while tt and ff stayed below 0.3 nA.

## Cause

The ICP and EN inverters were drawn at L = 0.15 um. With ICP4 high, the PMOS of that bit's inverter is off with the full supply across it, and a 0.84 um wide, 0.15 um long PMOS leaks about 5 nA at 125 C. The gm/ID table shows the effect at VGS = 0 (about 530 pA/um at L = 0.15 against 8 pA/um at L = 0.3 and longer, at half the supply).

## Fix

Every static logic device in the block (the EN and ICP inverters, the cascode gate switches and the pull-downs) now uses L = 0.5 um. Speed does not matter there because the codes change only during calibration. What is left is leakage of the output cascodes into IPD and IFD, which the pd's and fd's diodes supply from VDDA. It reads 4.1 nA at ss (125 C), 5.7 nA at ff with 125 C and 1.71 V, and under 0.06 nA at 27 C and below (bias bench, schematic). That is 10 nW with EN low. No row or budget bounds the off current, so we leave the devices as they are. Cutting the outputs with a series switch would cost the DAC its compliance at the cold corner, where IPD already sits at 0.21 V at the top code.
