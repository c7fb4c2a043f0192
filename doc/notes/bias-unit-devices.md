# bias: mirror ratios need identical unit devices

## Seen

While the mirror unit was being chosen, an operating-point comparison at tt, ss and ff set 16 separate nfet_01v8 devices of W = 1.5 um, L = 2 um against one device of W = 24 um at the same VGS (0.7 V) and VDS (0.3 V). The single wide device carried 20 to 23% more current at every corner, and a 16-finger device (nf = 16) still carried 9 to 13% more.

## Cause

The SKY130 models are not width-scalable at this accuracy. Narrow-width terms and the corner threshold shift both depend on the drawn width, so a ratio set by width alone is off by far more than the 3% the DAC is allowed.

## Fix

Every mirror device in the reference and in both DACs is made of identical W = 1.5 um, L = 2 um units (10 for the reference, 32 for IPD and 64 for IFD), so every ratio is a count of identical devices. The units of one branch are written as one kit device with m equal to their count. The first version wrote each unit as its own instance; both versions give the same bench figures at tt to the last digit printed, and the m form takes 84 fewer devices into every loop transient. The cascodes are single scaled devices, because they only set the mirror drain voltage. The bench then gives a worst code error of -0.25% at tt and -0.37% at ss, -40 C.
