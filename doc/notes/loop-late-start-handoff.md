# Loop: the ss start from REF 8 ns late ended unsettled

## Seen

In the clean-clone run of the sixth drawing of the oscillator (commit f8ba848), the loop bench
at ss read `start_locked = 0` for the start from REF 8 ns late, so `lock_corners` failed there.
Its settling run proper drifted by 1.83 ps a cycle over its last ten cycles, and the fit of its
tail found a 64-cycle mode with 10 ps RMS, against the model's single mode of 32 cycles. The
starts from REF 2 ns late and 8 ns early settled at -87.0 and -85.3 ps.

## Cause

The coarse acquisition left the detector's range again and again, with excursions of 1.3 to
2.4 ns, and the last of them ended at cycle 236, 13 cycles after the hand-off that the model's
plan had set at cycle 223. The settling run proper therefore began inside the transient, with
an overshoot to -202 ps at cycle 256, and 70 cycles were too few to leave one slow mode. The
fifth drawing's run of the same start had its last excursion near cycle 200. The excursions
are at least partly the coarse tolerance's own (`loop-coarse-acquisition.md`); they were not
traced further.

## Fix

A first repair let the start acquire 60 cycles longer at the coarse tolerance (hand-off at cycle
283, clean-clone run of f766e4e). It then settled, but at -66.8 ps on a 64-cycle mode, 20 ps from
the other two starts (-87.0 and -85.3 ps), against the 10 ps that the three must agree within.
The coarse tolerance moves the detector's lock point by tens of picoseconds, and 70 cycles at
the fine tolerance did not wash that out on this start. The start from REF 8 ns late now runs
at reltol 1e-4 throughout, like the start from REF 2 ns late, for 60 cycles past the model's
plan. It costs about 1,000 CPU seconds more a corner than the cut run, and sets the loop bench's
wall time.

A loop bench at ss of commit e423115 (`signoff sim signoff/esparl.toml loop --corner ss`, on an
otherwise idle machine) then read the three starts at -87.0, -85.3 and -86.5 ps (spread 1.7 ps),
the start from REF 8 ns late settled on a 32-cycle mode like the model's, and every loop row was
met at ss. The bench's ngspice CPU was 3,402 s there, against 2,593 s with the start cut in two.
