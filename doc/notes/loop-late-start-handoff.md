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

## Second fix: hand-off while the FD acts

Fine throughout, the start cost about twice the cut run. Scratch runs of the start at ss with
the loop bench's own functions (the preparation of the clean-clone run of f766e4e, one folder a
run, eight at once on this 8-core machine) showed where the coarse run goes wrong. While the
FD's charge drives the loop, for some 70 cycles from REF 8 ns late at ss, the coarse run's
per-cycle errors lie within a few picoseconds of the fine run's; from the first cycle after
PHOK rises they part by hundreds of picoseconds, VCTRL jumps by 10 to 40 mV within a few
cycles, as in the pd bench's charge runs at the default tolerance (`pd-charge-tolerance.md`),
and the phase error leaves the detector's range again. So the start now hands off five
cycles before the model's last cycle with FD charge and runs at reltol 1e-4 to the model's
planned end, with no cycles added. Static errors of the start from REF 8 ns late, each from
one scratch run:

| Corner | Fine throughout | Hand-off at the FD's end (cycle) | Cut 70 cycles before the end, acquisition at |
|---|---|---|---|
| ss | -86.5 ps (323 cycles, head's loop bench) | -86.2 ps (64) | reltol 1e-3, 200 ps: -66.8 ps (clean-clone run of f766e4e, acquiring 60 cycles longer); 3e-4, 200 ps: -94.5 ps; 3e-4, 100 ps: -96.2 ps; 1e-4, 200 ps: -94.7 ps; 1e-4, 50 ps: -91.4 ps |
| tt | | -63.9 ps (52) | reltol 3e-4, 200 ps: -63.4 ps |
| ff | | -3.4 ps (41) | |

The other two starts of the clean-clone run of f766e4e read -87.0 and -85.3 ps at ss, -61.1 and -64.4 ps at tt
and -2.1 and -4.0 ps at ff. Even an acquisition at the fine tolerance, handed off 70 cycles
before the end, settled 5 ps away at ss, on a 40-cycle mode: the hand-off itself moves the
run by a few picoseconds, which the long settling run after an early hand-off leaves behind.
Truncating the fine runs at the model's plan without the 30 extra cycles read 3.5 ps (ss) and
4.3 ps (tt) off the full runs, at a drift of about 2 ps a cycle, so the extra cycles stay.

In the clean-clone run of 0d93bb8 the start from REF 8 ns late handed off at cycles 52, 64 and
41 at tt, ss and ff, and the three starts of each corner agreed within 2.9, 2.5 and 0.1 ps, with
every loop row met. The start then costs 939 to 1,000 CPU seconds a corner in the sign-off,
against 605 to 725 s cut 70 cycles before its end in the run of 70b5475 (`doc/signoff-time.md`).
In the clean-clone run of 425367f (fd's junction areas mended) they agreed within 3.3, 3.0 and
0.4 ps.
