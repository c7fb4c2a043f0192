# pd: lock point moved at 30% reference duty, ss at -40 C

## Seen

The pd bench at ss moved to -40 C (1.71 V) gave a lock point shift of 1347 ps at 30% reference duty, against 34 ps at 70% duty and under 12 ps for both duties at tt, ss, ff and ff at 125 C with 1.71 V.

## Cause

The transient, not the circuit. The shift came from two cycles of the 30% duty pair whose net charge read +96 and +97 fC where the neighbouring cycles at the same phases read +3 and -38 fC. In those cycles the falling edge of REF lands on the falling edge of Q (REF 1 ns early with 6 ns high time), and at ngspice's default relative tolerance (1e-3) with 100 ps steps the run lost about 100 fC there. The same bench, unchanged apart from `reltol=1e-4` on the transient, gives -0.6 ps and 3.1 ps at that crossing. The charge runs at the default tolerance were also off elsewhere (see the note on the charge tolerance).

## Fix

Every charge run of the pd bench now sets `reltol=1e-4`. The crossing run with the current bench (real bias block, ss, -40 C) reads the same net charge at 30%, 50% and 70% duty within 0.9 fC at both phases, so the shift is a few picoseconds (table of crossings).
