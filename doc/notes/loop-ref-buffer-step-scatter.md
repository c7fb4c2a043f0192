# Loop: the drawn ref_buffer's delay scatters with ngspice's time points

## Seen

With the drawn ref_buffer's merged extraction in the settling runs, the three starts at tt
settled 16.6 ps apart (-39.3, -22.7 and -23.6 ps; REF 2 ns late not settled, its fit's RMS
3.21 ps), against 1.8 to 3.2 ps with any one of the other four drawn blocks extracted and the
rest as schematics (`signoff sim` of the loop bench at tt, one configuration a block, on the
head of that day). Each start's per-cycle phase error jumped by up to 6 ps between cycles.
REFI's delay behind REF in the REF 2 ns late run took two values, 1049.9 and 1057.2 ps,
switching between them as the loop moved; on the schematic buffer it stayed within 596.2 to
598.2 ps.

## Cause

Numerical, not the circuit. The extracted clock line's edges are slower than the schematic's
(about 4 fF of wiring on each node), and at the settling runs' 50 ps maximum step and ngspice's
default truncation-error tolerance (trtol 7) the time points that fall on them depend on the
other edges of the run. A deck of the extracted buffer alone, REF at 50 MHz and Q drifting
against it by 0.02% a cycle, reltol 1e-4, gave REFI's delay over 100 cycles as:

| Maximum step, options | Delay range (ps) | Sigma (ps) | Time points |
|---|---|---|---|
| 50 ps | 1041.5 to 1049.6 | 2.62 | 45,070 |
| 50 ps, trtol 4 | 1041.7 to 1044.3 | 0.58 | 48,213 |
| 50 ps, trtol 2 | 1040.6 to 1043.3 | 0.49 | 53,552 |
| 50 ps, trtol 1 | 1040.6 to 1041.3 | 0.15 | 60,037 |
| 50 ps, Gear | 1045.8 to 1048.0 | 0.51 | 50,396 |
| 25 ps | 1042.5 | 0.00 | 82,279 |
| 10 ps | 1040.4 | 0.00 | 201,202 |

The schematic buffer gave 589.4 to 591.1 ps at 50 ps (sigma 0.48) and 588.7 ps at 10 ps.
REFL scatters with REFI, as both flip-flops share the clock line, so the detector's charge
each cycle took the same error and the loop integrated it.

## Fix

The settling runs set trtol 1 (`SETTLE_OPTIONS` in the loop bench), which held the buffer's
delay within 0.7 ps at the 50 ps step, at fewer time points than a 25 ps step.
