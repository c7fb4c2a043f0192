# flow: PHOK and rst_n left untimed

## Seen

In the first routed run of esparl_ctrl, check_setup at both sign-off corners reported two input
ports without an input delay (`phok`, `rst_n`) and one unconstrained endpoint, the D pin of the
first PHOK synchroniser flop. The worst slacks still read as met, because a path that is not
timed has no slack.

## Cause

The SDC bounded both ports with `set_max_delay -ignore_clock_latency -from`, but a port without
an input delay starts no path in OpenSTA, so the exception matched nothing and the synchroniser
inputs were never checked. The reset reached only asynchronous pins, so it showed up as a
missing input delay and not as an endpoint.

## Fix

Both ports get a nominal input delay of 0 on REFCLK, so their paths exist, and the maximum delay
of one DIVCLK period and the hold false path then apply to them, as they do to the Gray count.
The flow bench fails on any check_setup warning, so an untimed path can no longer pass as met.

The bench was run once on a copy of 5a67a2c with the SDC's input delay on PHOK and rst_n
removed (`signoff sim signoff/esparl.toml flow`): it exited 1 with "slow: check_setup says:
Warning: There are 2 input ports missing set_input_delay", and the three flow rows read as not
measured.
