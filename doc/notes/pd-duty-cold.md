# pd: lock point moves at 30% reference duty, ss at -40 C

## Seen

The pd bench at the ss corner moved to -40 C (1.71 V) gave a lock point shift of 1347 ps at 30% reference duty, against 34 ps at 70% duty and under 12 ps for both duties at tt, ss, ff and ff at 125 C with 1.71 V.

## Cause

Not yet found. Only the REF falling edge differs between the duty cases, and the detector sees REF only through REFL from ref_buffer, so the first suspect is REFL timing in ref_buffer at 6 ns of REF high time in the cold slow corner. The bench measures the shift from two phases (REF 1 ns early and 1 ns late), so one wrong cycle moves the interpolated point by a large amount.

## Fix

Left open. The next run should save REFI and REFL in the 30% cases at this crossing and compare the REFL rising edge with its 50% duty position.
