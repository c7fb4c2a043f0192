# Loop: lock criterion read numerical edge noise as drift

## Seen

In the swap sequence at tt, the stage that swapped in the transistor ref_buffer reported no
lock: the largest cycle-to-cycle step of the phase error over the last ten cycles was
2.31 ps, against 2 ps. The error itself had settled near -34 ps.

## Cause

REFI comes from a kit flip-flop. With the settling run's 100 ps step limit its rising edge
lands within about +/-2 ps of its true time from cycle to cycle (the REFI period itself
read 20 ns +/- 2.4 ps). Taking the largest single step turned that noise into drift.

## Fix

Drift is now the least-squares slope of the phase error over the ten cycles
(`esparl.model.drift_rate`), which is what "drifts by less than 2 ps a cycle over ten
cycles" asks, and the model's settling time uses the same definition.
