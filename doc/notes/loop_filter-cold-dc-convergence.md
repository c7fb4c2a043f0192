# loop_filter: DC sweeps fell back to gmin stepping when cold

## Seen

At ff (-40 C) every one of the 13 points of the loop_filter DC sweep fell back to dynamic gmin stepping, for 4033 Newton iterations and 13.1 s of analysis, in ngspice's HSPICE compatibility mode as signoff runs it. Without that mode the sweep took 1260 iterations and three gmin steppings, where an operating point at tt or ss takes about 25. A copy of the block alone, with VSET = 0 and every port held by a source, did the same, and so did tt moved to -40 C. The bench's `gmin=1e-15` was not the cause, because the default gmin behaved the same.

## Cause

With every internal node shunted to ground through 1 MOhm, removing devices group by group showed that only the decode mattered. Within it no single gate did, but moving all its NMOS from L = 0.15 to 0.18 um cured the block, while moving its PMOS from 0.25 to 0.35 um cured tt at -40 C but not ff. The bench's own VSET drivers then showed the same trouble until their NMOS moved to 0.18 um too. So an on nfet_01v8 of the 0.15 um bin that carries no current (every on device of a static gate in DC) stalls Newton when cold. Model swaps (lvt to standard Vt, kit resistors and MIM capacitors to ideal ones) and looser tolerances changed nothing. We did not trace it further into the model.

## Fix

The 14 decode NMOS are now at L = 0.18 um, and so are the NMOS of the bench's VSET drivers. These gates switch only when VSET changes, so the longer devices cost nothing. The DC sweep at ff now takes 599 iterations and 1.8 s of analysis with no gmin stepping (136 iterations outside the compatibility mode), and the bench's figures are unchanged within their noise. Other blocks with L = 0.15 um gates in a DC analysis (the pd sweep) may show the same thing when cold.
