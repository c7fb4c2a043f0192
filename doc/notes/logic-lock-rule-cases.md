# logic: the bench could not fail on its own lock rules

## Seen

Copies of the controller with the locked count tolerance widened from 64 ± 1 to ± 6, or
with LOCK asserted after 16 consecutive PHOK instead of 64, passed every case of the logic
bench as it stood.

## Cause

The count rule was reached only by a +20% frequency step, whose first window counts about 77,
outside ± 6 as much as ± 1. No case counted the PHOK run before LOCK.

## Fix

The harness can add or remove DIVCLK pulses while PHOK is held high at the pin, one pulse in
or out every 32 / |change| cycles, so that every 32-cycle window holds exactly 64 + change.
`count_rule_65` and `count_rule_63` must hold LOCK for 8 windows with COUNT reading 65 or 63,
and `count_rule_66` and `count_rule_62` must drop it within two windows plus the count
pipeline (30 cycles on the fixed RTL). `phok_run_63` forces 63 PHOK in acquire between misses
and must not assert LOCK, and `phok_run_64` must assert it exactly 67 cycles after its first
PHOK (64, then the synchroniser and the output register).

At lock a DIVCLK rise sits on the REFCLK edge, where the plant's phase can still cross it for
a few hundred cycles, and a crossing moves one count into the next window. The first version
of `count_rule_63` read 62 in one window and lost lock for that reason. The harness therefore
delays DIVCLK by a quarter of the reference period one window before it changes the pulse
count, and an added pulse goes at 11 ns, between the delayed rises at 5 and 15 ns.

The bench then failed on both copies, each run once on a copy of the tree outside the
repository:

| Copy | Failed checks | Cases that failed |
|---|---|---|
| tolerance ± 6 in `esparl_lock_monitor` | 4 | `count_rule_66`, `count_rule_62` (LOCK never fell, no sticky loss) |
| `LOCK_RUN` 16 in `esparl_seq` | 2 | `phok_run_63` (LOCK 19 cycles into the run), `phok_run_64` (19 cycles, not 67) |
