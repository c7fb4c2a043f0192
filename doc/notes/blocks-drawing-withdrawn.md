# Drawn detectors, bias, filter and reference buffer: the loop's starts spread on them

## Seen

pd, fd, bias, loop_filter and ref_buffer were each drawn by a gdstk script on `layout/kit.py`,
with an analog configuration of their own. fd, bias, loop_filter and ref_buffer gave SIGNOFF
PASS in the clean-clone run of 3a8eea7, and pd in that of 63a4958, once its lock-point reading
left out a step past Q's high phase (drc, lvs, pex and each row on the extraction):
`pd_lockpoint`, `fd_charge_error`, `icp_settle`, `lf_pole_shift` and `ref_skew`, all within
their limits at tt, ss and ff. The drawings dropped each schematic's estimated wire loads, and
bias and ref_buffer refolded some devices into fingers as drawn.

The models configuration then failed in two ways, and the drawings were taken out of the head
for a while:

| Run | Models configuration | Loop bench |
|---|---|---|
| clean clone of 3a8eea7 | all five merged extractions | three starts spread by 16.9 ps at tt and 19.9 ps at ss (at most 10 for lock); fits' RMS 2.6 to 2.9 ps at tt against 0.1 to 0.6 on schematics; the spur bench's pd lock point at ss read a step past Q's high phase |
| clean clone of 63a4958 | the five schematics as redrawn (no wire loads) | spread 12.8 ps at ff; at ss the pd mismatch seeds stopped with no lock point |

## Cause

One extraction at a time in the models configuration, the rest as schematics with their wire
loads, the loop bench at tt (`signoff sim` of a copy of the configuration for each block, on
8bfa6be) gave these spreads of the three starts:

| Extracted | pd | fd | bias | loop_filter | ref_buffer | all five |
|---|---|---|---|---|---|---|
| `static_spread_ps` | 3.13 | 1.78 | 2.28 | 3.19 | 16.56 | 16.90 |

The reference buffer alone moves the spread. Its extracted delay from REF to REFI and REFL
scattered by 8 ps from cycle to cycle at the settling runs' 50 ps step, a numerical effect of
the default truncation-error tolerance on its slower clock line
(`doc/notes/loop-ref-buffer-step-scatter.md`).

The mismatch seeds at ss read the lock point from a pair of REF phases, -1.5 and +0.5 ns, that
no longer bracket it once the buffer is slower (`doc/notes/ref_buffer-extracted-delay.md`).
The 12.8 ps spread at ff on the redrawn schematics was not run again: no bench simulates those
schematics now, only the extractions.

## Fix

The settling runs set trtol 1. With it the extracted buffer alone settled its three starts
within 1.83 ps at tt, and the schematics with their wire loads within 1.75 ps (against 2.36
before). The five drawings are back in the models configuration, and the detector's duty
steps and the mismatch seeds' pair sit at -2 and 0 ns, which bracket the lock point on the
extraction. On all five extractions the loop bench then read spreads of 1.87 and 5.24 ps at
tt and ss, but 11.49 ps at ff, where the fit of one start began inside the hand-off's own
transient (`doc/notes/loop-handoff-onset.md`). With the reading moved to 45 cycles after a
hand-off the spreads are 1.87, 1.47 and 1.25 ps at tt, ss and ff and the loop locks at each
(`signoff sim` of the loop bench at each corner, three at once on one idle 8-core machine,
on the tree of the commit that brings the drawings back).
