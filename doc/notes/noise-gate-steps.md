# Noise: fixed gate steps misread a repeated reference chain

## Seen

A trial of the reference chain repeated four times, on the schematic at ss, read the mirror at
9.02 ps against 11.01 ps for the present chain, where repeating the chain should take it to
about half. The VCTRL gain that the gate gains gave lay 15% off the band table's Kvco.

## Cause

The bench moved each mirror gate with a fixed 1 uA, into NB and out of PB. Four diodes in
parallel make each gate four times stiffer, so the steps moved NB and PB by only 0.21 and
0.89 mV and the ring by 1.4 and 2.6 MHz. Over a 20 ns window that is too little for the
two-by-two solve, which gave NB 5.86 GHz/V.

## Fix

The step is 1 uA for each 4 um of NB diode and each 8 um of PB diode, summed over the
diode-connected devices on each gate of the simulated netlist (W times m), so the present chain
keeps 1 uA and a chain repeated four times gets 4 uA. The bench fails where VCTRL's gain
through the gate gains lies more than 8% from the band table's Kvco at the lock point.

On a copy of the schematic with the chain repeated four times (`python3 scripts/noise_run.py ss
--vco COPY`, commit 4e12fa6) the 4 uA steps moved NB by 1.82 mV and PB by 3.36 mV, the gains
read 3.11 and -1.64 GHz/V, VCTRL's gain 613 MHz/V against the table's 605, and the mirror
5.83 ps (`noise.md`, A repeated reference chain). A copy of the project whose steps were held
at 1 uA, run the same way, stopped with "the gate gains give VCTRL 696 MHz/V through the
mirror, +15.2% from the band table's 605 MHz/V (bound 8%)".
