# qdiv2: quadrature drifted with temperature

## What was seen

The first qdiv2 was a classic TSPC master-slave pair on CLK alone, a P-type master latch and an N-type slave latch, with I taken from the master and Q from the slave through an inverter and pass-gate splitter. Sized at tt, its falling-edge quadrature error (Q's fall against I's fall, less half a CLK period) was -34 ps at tt and -84 ps at ss with -40 C in the 100 MHz schematic run. After resizing the latch stacks over ss, ff and both crossings the spread stayed at +19 ps (ss, 125 C) to -47 ps (ss, -40 C).

## Cause

I's fall was launched by the P stack of the master and Q's fall by the N stack of the slave. The two stacks track differently with temperature and supply, so no single P to N ratio matches them everywhere. The same held for the rising edges, which run through two stages of opposite type. Because of the ring inversion, I also had to come from the splitter's pass-gate side and Q from its inverter side, which added the splitter's own skew.

## Fix

Both latches are now the same N-type TSPC latch, the slave on clk_slave (in phase with CLK) and the master on clk_master (in antiphase), from a local inverter and pass-gate splitter. I and Q come through identical latches and identical splitters, so the only difference between them is the rise of clk_slave against the rise of clk_master. Both of those rises go through an NMOS pull-down (inverter or pass gate) and then a PMOS pull-up, which track over temperature. The clock inverter's NMOS was widened from 0.42 to 0.6 um to line the rises up.

In the 100 MHz schematic run of the qdiv2 bench, with pd, fd and ref_buffer as loads, qdiv2_quad_error_ps is now 3.1 ps at tt, 16.5 ps at ss and 7.6 ps at ff, and 1.2 ps (ss, -40 C) and 4.2 ps (ff, 125 C, 1.71 V) at the crossings. About 8 ps of the ss figure comes from the bench's clock driver, whose CLK high phase is that much longer than 5 ns there.
