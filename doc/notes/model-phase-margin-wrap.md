# model: phase margin read past -180 degrees

## Seen

With the slow corner's filter and a high converter current, the open-loop phase of the model reaches -182.7 degrees near 8 MHz. The margin was computed as 180 plus the wrapped angle of the gain at crossover, so such a loop would have read about 357 degrees and passed.

## Cause

`numpy.angle` returns values between -180 and +180 degrees, and a type-II loop with half a reference period of delay runs past -180 above a few megahertz.

## Fix

`Loop.margins` now unwraps the phase along its frequency grid from 10 kHz, where the loop sits near -180 degrees, and reads the margin from the unwrapped phase. A test in `tests/test_model.py` sets up a loop with its crossover near 40 MHz, whose margin must come out negative and equal to the sum of the filter, integrator and delay phases.
