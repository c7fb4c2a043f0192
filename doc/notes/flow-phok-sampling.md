# flow: PHOK sampled on the edge that launches it

## Seen

PHOK is launched by the fd's flip-flop on REFI, which follows REF, and the controller sampled it
on the rising edge of REFCLK, which follows the same REF edge. The SDC treated PHOK as an
asynchronous input (input delay 0, one DIVCLK period as a bound), so no check said on which
side of the sampling edge PHOK changed. Whether the first synchroniser flop caught the new value
on the same edge or the next one depended on the delays of the ref_buffer, the fd and the
REFCLK tree at each corner, and near the crossover the flop would sit on the edge every cycle.

## Cause

PHOK is synchronous to REFCLK at a fixed offset, and that offset lies within about a nanosecond
of the rising edge that the first flop used.

## Fix

`esparl_ctrl` samples PHOK on the falling edge of REFCLK, half a period clear of the REF edge,
and feeds that flop's output to the old two-flop synchroniser, so the PHOK latency that the lock
rules count is unchanged. The SDC gives PHOK an input delay on REFCLK of 3 ns at most and 0 at
least, and models REF's 30 to 70% duty as 4.1 ns of uncertainty on paths between the two edges
of REFCLK. On the schematics of the ref_buffer and fd, PHOK changed 0.76 to 0.83 ns after
REFCLK rose at its port at ss and -40 C, and 0.41 to 0.44 ns at ff (`flow/phok_arrival.py`, 30,
50 and 70% duty), well inside the 3 ns. On the routed design PHOK keeps at least 3.13 ns of setup
and 4.68 ns of hold slack at the four sign-off corners (`doc/flow.md`).
