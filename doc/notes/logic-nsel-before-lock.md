# logic: NSEL moved before LOCK fell on a ratio change

## Seen

A CTRL write with a new NSEL while locked moved the NSEL pin one cycle before LOCK and LOOP_EN
fell, so the dividers changed ratio for one reference cycle with the loop still closed and LOCK
still asserted.

## Cause

The register block latches NSEL on the write's edge and raises the restart for the next one.
NSEL went straight to the output register, while LOCK and LOOP_EN come from the sequencer's
state and only change on the edge after it sees the restart.

## Fix

`esparl_ctrl` holds the written NSEL in a register that follows the register block only while
the sequencer's LOOP_EN is low. After a write while locked, NSEL now reaches its pin one cycle
after LOCK and LOOP_EN fall. From idle, where the loop is already open, it moves on the same
edge as EN, one cycle later than before. The lock times of the bench's three start-ups read the
same on both RTL versions (11.907, 11.947 and 11.927 us at N = 12, 16 and 20).

The logic bench's `nsel_waits_for_open_loop` locks at N = 20, writes N = 12 and checks that NSEL
moves no earlier than LOCK and LOOP_EN fall, and that NSEL never moves in any cycle with the
loop closed or LOCK high.

The bench was run on a copy of the tree at commit e7171e6 outside the repository, with the RTL
of commit 963fe6a (before the fix) in place of its own. `signoff sim signoff/esparl.toml logic`
in that copy ended with 3 failed checks in 65 cases, all in `nsel_waits_for_open_loop`: after the
write on cycle 651, NSEL moved on cycle 654 and LOCK and LOOP_EN fell on cycle 655. Every other
case passed. On the fixed RTL NSEL moves one cycle after LOOP_EN falls.
