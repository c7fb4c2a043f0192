# logic: DIVCLK runs faster than the plan's 4 ns clock

## Seen

In the logic bench's band search at tt, band 0 at the VSET high level with N = 12 runs the
oscillator at 1.90 GHz, so DIVCLK (the oscillator over 6) reaches 317 MHz, a period of
3.2 ns. The plan constrains DIVCLK at 4 ns for the flow.

## Cause

The search and the trim visit every band at the VSET levels before the loop is closed, and
the fastest band at the fastest level runs well above the 1.0 GHz target.

## Fix

The flow first kept the plan's 4 ns on DIVCLK, which left 0.05 to 0.09 ns of setup slack on the
Gray counter at `ss_n40C_1v60` on earlier routed runs. It now times each Liberty corner with
DIVCLK at the extracted oscillator's fastest rate at the matching analog corner (band 0 at the
VSET high level over 6), from 5.30 ns at `ss_n40C_1v60` to 2.85 ns at `ff_n40C_1v95`, and bounds
the Gray count's crossing into the REFCLK domain to that period (`doc/flow.md`, DIVCLK bound).
The routed design met every corner at those periods, the counter path with 1.48 ns or more of
setup slack.
