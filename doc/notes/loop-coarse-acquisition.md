# Loop: a coarse acquisition spoilt the model comparison

## Seen

With every settling run cut in two (acquisition at ngspice's default tolerance and 200 ps
steps, then the settling run proper at reltol 1e-4 from the acquisition's last point), the
loop bench at ss read a model error of 58.8% against 8.2% in the uncut run, the row's bar
being 20%. The lock, the three static errors (spread 3.7 ps) and the FD charge were unchanged.

## Cause

The model is compared with the start from REF 2 ns late over its whole response, and at ss
the coarse acquisition does not follow that response: its phase node jumped by about 0.3 ns
every 15 cycles or so, and over the first 50 cycles it departed from the reltol 1e-4 run by up
to 0.8 ns. The same tolerance moves the detector's charge by tens of picoseconds of lock point
(`loop-static-error-start.md`), and within the pull-in the errors add up cycle after cycle.

## Fix

The start from REF 2 ns late runs at reltol 1e-4 and 50 ps throughout, as before; only the
starts from REF 8 ns early and late, whose acquisition decides no figure, are cut in two. The
three corners then read model errors of 7.7, 8.2 and 6.6% (`signoff sim ... loop`, schematic).
The acquisition's per-cycle errors are kept for the record and the plot only.
