# loop_filter: forced levels low at tt

## Seen

In the first tt run the forced levels were 0.661, 0.881 and 1.101 V, about 2% under 3/8, 1/2 and 5/8 of 1.8 V.

## Cause

The ladder's enable switch at the top, then 200 um wide, dropped about 39 mV at 1.5 mA.

## Fix

The switch was widened to 400 um (about 13 ohm at tt), and the two strips of the top segment were shortened from 4.0 to 3.55 um to take out the rest. The tt levels are now 0.675, 0.900 and 1.125 V. At the other corners the ratio moves by under 0.5% as the switch resistance changes.
