# logic: a restart handed the old window's count to the new search

## Seen

The logic bench writes CTRL during each 128-cycle trim window and forces a second loss of lock
during the 32-cycle lock window, at N = 20 on the fixed tt model case. With the controller as
it stood before this fix, the three cases at offset 0 failed and the other 59 passed
(logic bench on a copy of the tree with that RTL, 62 cases, 5 failed checks):

| Case | First search count (band 8) | Model | Relock |
|---|---|---|---|
| `restart_in_mid_window_0` | 265 | 38.2 | none within 1000 cycles (20 us) |
| `restart_in_side_window_0` | 233 | 38.2 | none within 1000 cycles (20 us) |
| `second_loss_0` | 58 | 38.2 | 11.16 us, in band 3 |

The offset counts the cycles from the new search's first window start to the end of the window
that was running when the sequence left it. At offset 0 the old window ends on the very edge
that starts the new one.

## Cause

A restart or a loss clears the sequencer's `measuring`, but the window counter runs on. The
search raises `window_start` and `measuring` on the same edge, and the counter registers the
old window's `done` on that edge too, so in the next cycle the sequencer takes the old count as
its first search count. A 128-cycle count of about 256 makes band 8 look far too fast, and the
search ends on band 9, from which the trim walks down one band at a time. The same two trim
cases, run on that RTL with a wait of 3000 cycles for LOCK, trimmed bands 9 to 4 and locked in
band 4 at 40.34 us (mid window) and 40.38 us (side window) after the write, where a clean
search trims band 3 alone. The lock
window's count is under 64 by then, because band 8 runs at VSET mid for its last 11 cycles.
With 58 the search still ended on band 3, so only the count check caught that case.

## Fix

`esparl_window_count` drops a `done` in any cycle in which `start` is high
(`done = finished && !start`). Any window that finishes on the edge that raises start belongs
to the measurement before it. On the fixed RTL every one of the 62 cases passes. The three
offset-0 cases read 39, 38 and 38 for band 8 and relock in 12.30, 12.58 and 11.98 us, and
all 42 cases of restart and second loss relock in 11.98 to 12.80 us.
