# logic: DIVCLK runs faster than the plan's 4 ns clock

## Seen

In the logic bench's band search at tt, band 0 at the VSET high level with N = 12 runs the
oscillator at 1.90 GHz, so DIVCLK (the oscillator over 6) reaches 317 MHz, a period of
3.2 ns. The plan constrains DIVCLK at 4 ns for the flow.

## Cause

The search and the trim visit every band at the VSET levels before the loop is closed, and
the fastest band at the fastest level runs well above the 1.0 GHz target.

## Fix

The flow keeps the plan's 4 ns on DIVCLK and bounds the Gray count's crossing into the REFCLK
domain to one DIVCLK period (`doc/flow.md`). The DIVCLK domain's own setup slack on the routed
design, with the 5% derate and 0.1 ns of uncertainty, is 0.625 ns at the slow corner
(`ss_100C_1v60`) and 2.869 ns at the fast one (`ff_n40C_1v95`), so the counter would close at
about 3.4 ns and 1.2 ns. Taken corner by corner, the extracted oscillator's fastest band at the
VSET high level over 6 gives 5.1 ns at ss (1.169 GHz) and 2.87 ns at ff (2.092 GHz), both inside
those periods. At tt the extracted oscillator gives 3.87 ns (1.550 GHz), and the routed design
timed with `flow/signoff.tcl` at `tt_025C_1v80` has 2.247 ns of worst setup slack, so it would close at about
1.8 ns, inside even the schematic oscillator's 3.2 ns above.
