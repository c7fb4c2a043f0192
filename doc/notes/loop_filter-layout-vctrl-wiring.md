# loop_filter layout: VCTRL's wiring in the channel

## Seen

The first drawing to pass drc and lvs ran VCTRL through the channel like every other net, on the
top row, with a stub from each of the five devices on it and one down from R3's head. Magic's
extraction put 13.9 fF of wiring on VCTRL (every extracted capacitor on the net summed): 3.5 fF
to VSS, 3.4 fF to VDDA, 2.9 fF to the three taps, 1.6 fF to bus_n and 1.1 fF to VC1. C3 is about
0.2 pF, so each fF there moves the upper pole by about half a percent.

## Cause

The VCTRL row lay under the PMOS halves' drain bars, which are the taps, and the stub from
xn_ct's source climbed the whole channel past every row.

## Fix

VCTRL left the channel. The four PMOS on VCTRL join their source bars, and the dummy its drain
bar, on metal 1 to a metal 2 spine that drops from R3's head past the left end of both rows to
xn_ct's source bar. The extraction puts 10.2 fF on VCTRL now (3.6 fF to VSS, 3.1 fF to VDDA,
1.5 fF to bus_n, 1.0 fF to the taps, 0.4 fF to VC1), and the loop_filter bench reads
`lf_pole_shift_pct` = -5.63 at tt. In a trial on that extraction at tt, removing every wiring
capacitor on VCTRL moved the upper pole from 53.08 to 55.06 MHz (56.25 MHz on the schematic), so
the wiring left on VCTRL accounts for about 3.5 points of the shift.
