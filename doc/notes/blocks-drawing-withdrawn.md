# Drawn detectors, bias, filter and reference buffer: withdrawn from the head

## Seen

pd, fd, bias, loop_filter and ref_buffer were each drawn by a gdstk script on `layout/kit.py`,
with an analog configuration of their own. fd, bias, loop_filter and ref_buffer gave SIGNOFF
PASS in the clean-clone run of 3a8eea7, and pd in that of 63a4958, once its lock-point reading
left out a step past Q's high phase (drc, lvs, pex and each row on the extraction): `pd_lockpoint`, `fd_charge_error`,
`icp_settle`, `lf_pole_shift` and `ref_skew`, all within their limits at tt, ss and ff. The
drawings dropped each schematic's estimated wire loads, and bias and ref_buffer refolded some
devices into fingers as drawn.

The models configuration then failed in two ways:

| Run | Models configuration | Loop bench |
|---|---|---|
| clean clone of 3a8eea7 | all five merged extractions | three starts spread by 16.9 ps at tt and 19.9 ps at ss (at most 10 for lock); fits' RMS 2.6 to 2.9 ps at tt against 0.1 to 0.6 on schematics; the spur bench's pd lock point at ss read a step past Q's high phase |
| clean clone of 63a4958 | the five schematics as redrawn (no wire loads) | spread 12.8 ps at ff; at ss the pd mismatch seeds stopped with no lock point |

A run of `esparl.blocks.pd_mismatch` at ss through `esparl.dev` found seeds 2 and 8 with no sign
change of the net charge between -3 and +1 ns with the refolded ref_buffer schematic, and a
lock point for both with the earlier ref_buffer schematic (the refolded bias and the pd without
wire loads beside it in both cases).

## Fix

Not found within the work. The head keeps the schematics with their wire loads, which the loop
bench passes at every corner, and the five drawings stay in the history (the tree of 3a8eea7 holds them with their
configurations, benches, tests and pages) until the loop's spread on their extractions
and the refolded ref_buffer's mismatch seeds are traced. The kit's primitives that they added
(`poly_resistor`, `mim_rect`, `standard_cells`, `kit_cell`) and the shared netlist module stay.
