# Loop: static error depended on the start

## Seen

The three settling runs of one corner met the drift rule but ended on different static
errors: at tt -76 ps from REF 2 ns late against +0.9 and +1.0 ps from 8 ns early and late,
at ff +57 against -9.5 ps.

With longer runs and the settled reading below, tt still disagrees: the 8 ns starts end on
+1.0 and +1.3 ps, while the start from REF 2 ns late holds at -122 ps for 30 cycles and then
moves off again. During that plateau VCTRL stands still and VC1 keeps rising, so the
detector's net charge hardly follows the phase error between about -125 and +1 ps.

## Cause

Two effects add up. The slowest closed-loop mode sits near the filter zero (about 22 cycles
in the model at tt with the trimmed ICP code), and a tail of 40 ps on such a mode still
drifts by only 2 ps a cycle, so the drift rule alone stops runs early. The plateau is the
detector's: the whole transistor loop stopped at about -105 ps from the same start, with
the real dividers driving the pd.

## Fix

The bench now reads the static error only where it has settled (the asymptote of one
exponential fitted from the cycle where the model has only the slow mode left, or a flat end
of the run) and requires the three starts to agree within 10 ps. At ss the three fitted
asymptotes agree within 3 ps (-133 to -136 ps). At tt the corner reads as not locked,
because the band in the detector's response is not mended here.
