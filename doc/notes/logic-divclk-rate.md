# logic: DIVCLK runs faster than the plan's 4 ns clock

## Seen

In the logic bench's band search at tt, band 0 at the VSET high level with N = 12 runs the
oscillator at 1.90 GHz, so DIVCLK (the oscillator over 6) reaches 317 MHz, a period of
3.2 ns. The plan constrains DIVCLK at 4 ns for the flow.

## Cause

The search and the trim visit every band at the VSET levels before the loop is closed, and
the fastest band at the fastest level runs well above the 1.0 GHz target.

## Fix

None yet, because the flow is not built. Its DIVCLK constraint must be 3 ns or tighter, and
the Gray counter's crossing into the REFCLK domain needs its own bound there.
