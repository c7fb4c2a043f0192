# qdiv2: keeper across the splitter fought the latch

## What was seen

In an early version of qdiv2 the complementary outputs were aligned by a cross-coupled inverter pair placed between the splitter's inner nodes, one behind an inverter and one behind an always-on pass gate. In the 100 MHz schematic run at tt the quadrature error went from 12 ps to 179 ps on the rising edges and from 34 ps to 576 ps on the falling edges.

## Cause

The pass gate connects its inner node straight back to the latch output. A TSPC latch output floats for half of every CLK period, so the keeper pair could drive it through the pass gate. Every new latch value then had to overpower the keeper before the splitter would follow.

## Fix

The keeper pairs now sit across the buffered outputs (I with IB, Q with QB), where both nodes are always driven and nothing reaches back into a latch. A latch output may drive gates and the splitter pass gate only, never a node that something else drives.
