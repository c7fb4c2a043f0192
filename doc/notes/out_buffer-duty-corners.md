# out_buffer: duty off centre over the corners

## Seen

Driven at 50% by a bench inverter pair with 60 ps edges, the three-stage buffer gave CLKOUT 52.3% at ss, 48.6% at ff and 48.2% at ss and -40 C. Driven as the drawn ring drives it (edges of 105 to 140 ps from the squaring inverter, div2 beside it), the same chain moved a 50% input to 49.1% at ff and 53.2% at ss, a spread of 4.2 points.

## Cause

Each inverter's rise and fall delays drift apart over the corners, mostly with temperature. The PMOS threshold falls further than the NMOS threshold when hot (0.585 against 0.646 V at ss and 125 C, 0.763 against 0.746 V at ff and -40 C in the gm/ID tables), so the pull-ups gain on the pull-downs. In a three-stage chain the rising edge of CLKOUT passes two pull-ups and one pull-down, so that drift adds up and no choice of widths cancelled it. The first stage adds a second term. It switches on IN's slow edges at a threshold that moves with process, because the ratio of NMOS to PMOS current near VDD/2 ranges from 2.2 (ss) to 12 (ff) in the tables.

## Fix

The chain has four stages, and CLKOUT now follows IN. A rising CLKOUT edge goes through the NMOS of stages 1 and 3 and the PMOS of stages 2 and 4, a falling one through the others, so the temperature drift cancels in pairs. The widths were then set on the block bench at all six corners and crossings at once, using the first stage's widths against process and the output NMOS for the remaining offset (sizes and reasons in `analog/out_buffer.spice`). The bench now drives IN from a copy of the oscillator's squaring inverter, fed with R1-like edges and loaded by div2 and the top's wire, and trims its source until IN reads 50.0 +/- 0.1%. IN then has 20 to 80% edges of 128/117 ps at tt, against 138/133 ps on the drawn ring's OUT in the chain duty run.

| Case | Three stages, CLKOUT (%) | Four stages, CLKOUT (%) |
|---|---|---|
| tt | 50.56 | 50.37 |
| ss | 53.24 | 50.12 |
| ff | 49.08 | 50.51 |
| ss, -40 C | 50.45 | 49.95 |
| ff, 125 C, 1.71 V | 51.90 | 49.54 |
| ss, 125 C, 1.89 V | 53.01 | 50.05 |

Both columns come from the out_buffer block bench (schematic, with IN at 50%) through `esparl.dev`. The cost is 0.51 mW at tt against 0.47 mW, and 83 ps of rise time against 81 ps.

The balance still depends on IN's edges, and most on their asymmetry. In the design sweep (schematic, source ramps moved), edges 25 ps faster than these kept every case within 0.45 points, while 140/141 ps edges at tt moved CLKOUT up by about a point. A chain duty run on a trial extraction with an lvt squaring inverter (1.6/0.79 um), whose OUT rose in 164 ps and fell in 117 ps at ss, left CLKOUT 1.2 points under OUT there. The bench's copy of the squaring inverter, and then the first stage and the output NMOS, must therefore follow any change to the oscillator's output. The first stage's input is also 0.6 um wider than before (about 0.9 fF more on the oscillator output), which moved OUT's duty by at most 0.09 points and its frequency by under 0.05% over the eight cases of the chain duty run. The chain duty run (`make duty-chain`, out_buffer section of `doc/crossings.md`) reads both on the drawn ring.
