# out_buffer: duty under 47% at ss and -40 C

## Seen

At the slow and cold crossing (ss, -40 C, 1.71 V) the out_buffer bench gave `out_duty_pct` = 46.2%, outside the 47 to 53% of the specification's stretch row. The other corners read 47.8 (ff) to 50.8% (ss).

## Cause

CLKOUT is the inverse of the oscillator output, so each rising edge of CLKOUT is pulled up by the PMOS of stages 1 and 3 and each falling edge by their NMOS. With the PMOS at twice the NMOS, the pull-ups are the slower side when cold, and the high phase of CLKOUT lost about 38 ps of its 500 ps at 1 GHz. The duty moves with temperature by about 4 points between ss hot and ss cold, whatever the sizing, so the sizing can only centre that spread.

## Fix

The stage 1 PMOS went from 0.84 to 0.94 um and the stage 3 PMOS from 10 to 10.8 um, with the NMOS kept. The first stage still loads the ring node lightly. Results of the out_buffer bench (schematic, bench driver included) are in the table below.

| Case | Before (%) | After (%) |
|---|---|---|
| tt | 48.6 | 49.9 |
| ss | 50.8 | 52.5 |
| ff | 47.8 | 48.5 |
| ss, -40 C | 46.2 | 48.2 |
| ff, 125 C, 1.71 V | 50.0 | 51.1 |

Note that this is the buffer alone, driven by a bench inverter pair. The stretch row is read on the oscillator and buffer together under mismatch, where the ring's own duty adds to this.

The chain has since become four stages, balanced over every corner and crossing with the oscillator's edges (note on the duty over the corners).
