# Loop: static error depended on the start

## Seen

The three settling runs of one corner met the drift rule but ended on different static
errors: at tt -76 ps from REF 2 ns late against +0.9 and +1.0 ps from 8 ns early and late,
at ff +57 against -9.5 ps.

## Cause

The slowest closed-loop mode sits near the filter zero (about 20 cycles in the model at tt
with the trimmed ICP code, 32 cycles in the first loop). A tail of 40 ps on a 20-cycle mode
drifts by 2 ps a cycle, so a run that stops as soon as the drift rule holds still carries
tens of picoseconds of the step, and how much depends on where it started.

## Fix

We now read the static error as the asymptote of one exponential fitted to the run's own
errors, from the cycle where the model shows that only the slow mode is left. The fit must
follow the run within 1.5 ps RMS, and the three starts must agree within 10 ps for the
corner to count as locked. Each run lasts at least 40 cycles past that cycle and never less
than the model's settling time plus the ten judged cycles.
