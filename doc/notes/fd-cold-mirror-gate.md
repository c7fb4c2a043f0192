# fd: DN current too high at ss and -40 C

## What was seen

The fd bench (`python3 -m esparl.blocks.fd`, schematic) was run at the crossing of the ss corner with -40 C (1.71 V, IREF 18 uA, ICP 7). The lag charge came out at -376 fC against an expected -230 fC, an error of 63%, so `fd_sign` was 0. The lead charge was 190 fC. Every figure passed at tt, ss and ff.

## Cause

The converter was cut off at both mirror gates. The NMOS sink's gate was connected to its diode through a minimum transmission gate and pulled to VSS while the converter was off. That gate sits near 0.85 V, and at ss and -40 C both halves of the transmission gate are at or below threshold there, so the sink gate was left almost floating while enabled. Each DN pulse lifted src_dn from 0 to about 0.65 V, the sink's gate-drain capacitance kicked its gate up to 0.92 V, and the sink ran at about 45 uA instead of 29 uA.

## Fix

Only the PMOS gate is cut now. The PMOS that feeds the NMOS diode hangs on the cut gate too, so the NMOS branch loses its current while the converter is off, and a small NMOS pulls the diode node to VSS. The sink's gate is tied straight to its diode and has a low impedance at every corner. IFD sits between 0.2 and 0.95 V over the corners and ICP codes, low enough for the transmission gate's NMOS to conduct, and its PMOS helps at the top of that range. That transmission gate was widened to twice minimum. The NMOS branch no longer draws Icp while the converter is off.

After the fix the same crossing gives 207 fC and -197 fC (14% low), and the charges stay within 30% over VC1 from 0.6 to 1.2 V.
