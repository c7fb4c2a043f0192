# Loop: the FD current probe sat in the product's top

## Seen

The top netlist (`analog/esparl_pll.spice`) carried a zero-volt source, `vprobe_fd`, between
the fd's output and VC1. Only the loop bench reads it, for the FD charge figure, so the
product's netlist held a bench element that a layout or a user of the top would have to
remove.

## Cause

The loop bench included the top file as it is and needed a branch current for the FD's
charge, so the probe was put into the top rather than into the bench.

## Fix

The fd drives VC1 directly in the top. The loop bench writes its own copy of the top
(`bench_top` in `esparl/benches/loop.py`) with the fd's output renamed VC1_FD and the probe
between VC1_FD and VC1, and both its transistor and its behavioural decks use that copy. The
copy fails unless the top holds exactly one fd instance with VC1 on its seventh pin. The fd
block bench already had its own probe. The FD charge figure is read from the same vector
(`i(v.xpll.vprobe_fd)`) as before.
