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

The plateau was the solver, not the detector. At ngspice's default relative tolerance
(1e-3) the converter's charge in each cycle was wrong by tens of picoseconds of lock point,
the same error that the pd bench showed in its charge runs. The slowest closed-loop mode sits
near the filter zero (about 22 cycles at tt), and a tail of 40 ps on such a mode still
drifts by only 2 ps a cycle, so the drift rule alone also stopped runs early.

## Fix

The settling runs use `reltol=1e-4`, and the static error is read only where it has settled
(the asymptote of one exponential fitted from the cycle where the model has only the slow
mode left, or a flat end of the run). The three starts must agree within 10 ps. At tt the
starts from REF 2 ns late and 8 ns early now read -65.0 and -69.6 ps, against -104 and +1.0
ps before. The runs are planned 30 cycles longer than the model's settling, because the
transistor loop drifted just over 2 ps a cycle at the end of the planned length.
