# Loop: the fit began inside the hand-off's transient at ff

## Seen

With pd, fd, bias, loop_filter and ref_buffer extracted in the models configuration and the
settling runs at trtol 1, the loop bench at ff read the three starts' static errors as -14.5,
-4.3 and -15.8 ps (REF 2 ns late, 8 ns early and 8 ns late), a spread of 11.5 ps against the
10 ps that lock allows. Every fit passed its RMS bound. The start from REF 8 ns early was handed
from the coarse acquisition to the settling run at cycle 125 with its error at +72 ps, swung to
-29.5 ps by cycle 148 and then rose slowly, to -17.1 ps at its last cycle, 195.

## Cause

The reading fitted one exponential from 25 cycles after the hand-off, cycle 150, where the
response was still turning out of its trough. The best single mode over cycles 150 to 195 was
58 cycles long (the longest that the search allows), with an asymptote of -4.3 ps at an RMS of
0.34 ps. Fitted from cycle 170 the run reads -15.1 and -13.3 ps with modes of 18 and 26 cycles
(RMS 0.09 ps both). The other two starts, read from cycle 75 and 170, gave -14.5 and -15.8 ps.
At ff the loop is at its narrowest (-3 dB 1.67 MHz, ICP code 4) and the model's slow mode at
that start is 34 cycles, so the hand-off's kick had not died within 25 cycles. (Fits of the
same record offline with each mode length held fixed, `measure.exponential_tail`.)

## Fix

The reading starts 45 cycles after a hand-off, and a cut start runs its last 90 cycles at
the fine tolerance in place of 70, so the fit still has 45 cycles.
