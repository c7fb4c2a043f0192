# Loop: converter mirrors still settling when the loop was released

## Seen

The first settling run at tt (behavioural oscillator and dividers, every other block on
transistors, ICP code 4) raised EN 1 ns into the run and LOOP_EN 120 ns later. With REF 2 ns
late the loop moved the wrong way for four cycles: the error grew from 2.1 ns to 3.2 ns before
it turned, and the run had not settled after 112 cycles. The detector's pulses were right
(UP 4.94 ns, DN 6.97 ns), but IPD was still falling from 0.93 V to 0.62 V.

## Cause

The pd's mirror gate (IPD) carries the gates of four W 48 um, L 4 um PMOS devices, about 6 pF.
At 10 uA it needs some 250 ns to settle after EN, and while it moves the UP source runs ahead
of the DN sink, which is copied through a second mirror. At code 0 (2 uA) the same settling
takes about five times as long, longer than the 25 reference cycles that the start-up
sequence gives the bias before it releases the loop.

## Fix

The loop bench holds EN high from the operating point, as the start-up sequence does long
before LOOP_EN rises, and one ring node is held low in the operating point so that the
oscillator starts at once. The settling time of the converter mirrors at the lowest code
against the sequencer's settle step stays open in signoff/pending.
