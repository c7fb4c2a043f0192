# Loop: the hand-off dropped the kit flip-flops' own nodes

## Seen

In the clean-clone run with the drawn oscillator, the ss start from REF 8 ns late did not lock
(`loop.locked` 0 at ss): its phase error rose from 207 to 983 ps in the first 15 cycles after
the hand-off, and its last 45 cycles fitted no single mode (RMS 6.9 ps). The start from 8 ns
early at ss rose from 69 to 600 ps at its hand-off, in that run and in the run before, where
it still settled in time. VC1 fell by 0.38 mV in the first cycle after the hand-off, against
some 0.02 mV a cycle before it.

## Cause

`carried_state` held every node of the acquisition's last point by `.ic` except the nodes
with a `#` in their name, meant for the devices' internal body nodes (`m.X...#body`). The kit's
flip-flop cells name their own storage nodes `a_27_47#` and the like, so the FD's and the
detector's flip-flops started the settling run from an operating point that could set them the
other way; VC1's first-cycle step is one such spurious charge.

## Fix

Only the devices' internal nodes (vectors `v(m....)`) are left out; the flip-flops' nodes are
carried. The cut starts also acquire for 30 more cycles at the coarse tolerance, so that the
settling run begins nearer the end of the transient. With both, `signoff sim ... loop` read the
three starts within 0.8 ps of each other at tt and 6.6 ps at ss, and every start settled.
