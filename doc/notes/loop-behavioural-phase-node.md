# Loop: settling run moved in 100 ps steps

## Seen

With every block but the oscillator and dividers on transistors, the settling run at tt
converged in steps: the phase error sat still for ten or twenty cycles (at -400, -313 and
-216 ps) while VC1 kept rising, and then jumped in a few cycles. The plateaus lay about
100 ps apart. Holding the fd's output on a fixed source changed nothing, and the bias
nodes, IPD and IFD stayed constant to 10 uV, so no block was disturbing the converter.

## Cause

The phase-domain oscillator drove I, Q and DIVCLK with edges about 40 ps wide, and the run
had a 100 ps step limit. ngspice stepped over those edges, so the detector saw its inputs
change only on the step grid and its charge moved in 100 ps quanta of phase.

## Fix

The model's edges now take about 120 ps and the settling run steps at 50 ps at most. A
1.6 us rerun of the same deck then settled smoothly from 2.07 ns through a -403 ps
overshoot. While looking for the cause, the model's phase node was also changed to integrate
only the deviation from N times the reference: a node counting whole cycles reaches about
115 by the end of a run, where ngspice's relative tolerance allows 0.1 of a cycle.
