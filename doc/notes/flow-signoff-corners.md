# flow: the logic was signed at the wrong slow corner

## Seen

The flow bench signed esparl_ctrl off at `ss_100C_1v60` and `ff_n40C_1v95` alone, both with the
nominal extraction that the flow writes. Timed outside the bench at `ss_n40C_1v60`, the same
routed design left the Gray counter's path 0.051 ns of setup slack against 0.625 ns at the
bench's slow corner (run of e14c881).

## Cause

At 1.60 V the kit's cold slow Liberty is slower than the hot one on this path, and the pair had
been taken as signoff's default for sky130hd. The extraction was OpenRCX's nominal one for both.

## Fix

`flow/run.sh` signs off at all four files that bound the range (`ss_n40C_1v60`, `ss_100C_1v60`,
`ff_n40C_1v95`, `ff_100C_1v95`), extracting the slow corners with the kit's maximum RC rules and
the fast ones with the minimum, each with its own DIVCLK bound (`doc/flow.md`). The flow repairs
at `ss_n40C_1v60` and `ff_n40C_1v95`, which bind setup and hold.
