# Loop: settling run accuracy against its maximum step

## Seen

A 60-cycle settling run at tt from REF 2 ns late with a 100 ps or 200 ps maximum step
differed from the same run at 50 ps by up to 80 and 85 ps in the per-cycle phase error.
Runs with `trtol=1` at 50, 200 and 500 ps agreed with each other within 8 ps, but each
differed from the 50 ps run at the default `trtol` by up to 39 ps. Device bypass
(`bypass=1`) at 50 ps saved 14% of the CPU and moved the errors by up to 42 ps.

## Cause

ngspice's truncation-error control at the default `trtol=7` lets the detector's and the
phase-domain model's edges land a few tens of picoseconds off when the step is long, and the
loop integrates the resulting charge errors. The per-cycle error during the transient is
therefore good to some tens of picoseconds at any of these settings.

## Fix

None within the CPU budget. The settling runs keep the 50 ps maximum step, because no longer
step came within 1 ps of it, and `trtol=1` costs more CPU than it saves in points.
