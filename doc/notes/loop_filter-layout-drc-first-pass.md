# loop_filter layout: rules the first drawing missed

## Seen

The first run of `signoff run signoff/loop_filter.toml --only drc,lvs` passed lvs and failed four
groups of drc rules: psdm.1 (KLayout, 16 places: the ladder strips' psdm 0.245 um from the psdm of
the VSS rail's tap strip), capm.2b (KLayout, two places at the corners where the C2 plate meets
the C1 array's plate), m2.2 with Magic's met2.2 (metal 2 of one net 0.12 um apart beside the two
dummies), and m2.4_a with Magic's met2.5 (the dummies' gate ties to the VDDA rail ended short of
their via 1).

## Cause

The ladder strips' tops were drawn 0.5 um below the rail, which leaves their psdm 0.245 um from
the tap's. The KLayout deck grows every capm by 0.14 um into a bottom plate and wants plates 1.2
um apart unless metal 3 covers the space between them, and the metal 3 joining C2's plate to the
array's did not reach the corners of that space. Each dummy sent its source and its drain down
to the same channel row on two stubs 0.49 um apart, which leaves 0.12 um between them. The gate
tie was cut at the rail's near edge.

## Fix

The strips' heads sit 0.7 um below the rail (psdm 0.445 um apart), metal 3 covers the whole gap
between C2 and the array and 2 um beyond C2 on each side, a metal 2 fill joins the dummy's two
stubs below its drain bar, and the gate tie runs to the rail's far edge. The second run passed
both decks. The VCTRL dummy has no stubs since VCTRL left the channel (note "loop_filter
layout: VCTRL's wiring in the channel").
