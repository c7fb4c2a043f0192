# esparl_ctrl registers

The controller has nine byte-wide registers on an APB-style port clocked by REFCLK (`psel`,
`penable`, `pwrite`, `paddr[3:0]`, `pwdata[7:0]`, `prdata[7:0]`). A transfer takes a setup
cycle and an access cycle with no wait states. Writes take effect at the end of the access
cycle, and read data is captured at the end of the setup cycle and held through the access
cycle. Addresses 0x9 to 0xF read 0 and ignore writes.

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | RW | 0 | enable: starts the sequence, and 0 holds EN low |
| | | 2:1 | RW | 0 | nsel: 0, 1, 2 select N = 12, 16, 20 (3 is reserved) |
| | | 3 | RW | 0 | manual: BAND and ICP come from their registers, with no search or trim |
| | | 4 | W | 0 | restart: reads 0, because every write to CTRL restarts anyway |
| 0x1 | STATUS | 0 | R | 0 | lock, as on the LOCK pin |
| | | 1 | R, W1C | 0 | loss: set by every loss of lock, cleared by writing 1 |
| | | 2 | R | 0 | cal_fail |
| | | 3 | R | 0 | search_fail |
| | | 6:4 | R | 0 | sequencer state (see below) |
| 0x2 | BAND | 3:0 | RW | 8 | writes the manual band; reads the band on the BAND pins |
| 0x3 | ICP | 4:0 | RW | 15 | writes the manual converter code; reads the code on the ICP pins |
| 0x4 | COUNT | 7:0 | R | 0 | last window count, 255 when larger |
| 0x5 | MID_LOW | 7:0 | R | 0 | trim count at VSET mid, bits 7:0 |
| 0x6 | MID_HIGH | 2:0 | R | 0 | trim count at VSET mid, bits 10:8 |
| 0x7 | SIDE_LOW | 7:0 | R | 0 | trim count at the VSET level on the target's side, bits 7:0 |
| 0x8 | SIDE_HIGH | 2:0 | R | 0 | trim count on the target's side, bits 10:8 |

Every write to CTRL, BAND or ICP restarts the sequence from settle, even with the same value,
and clears cal_fail and search_fail. A restart is no loss of lock, so it leaves the loss bit
alone. Writing CTRL with enable at 0 stops the sequencer in idle.

| State | Code | EN | VSET | LOOP_EN |
|---|---|---|---|---|
| idle | 0 | 0 | 0 | 0 |
| settle | 1 | 1 | mid | 0 |
| search | 2 | 1 | mid | 0 |
| trim | 3 | 1 | mid, then low or high | 0 |
| release | 4 | 1 | mid | 0 |
| acquire | 5 | 1 | 0 | 1 |
| locked | 6 | 1 | 0 | 1 |
| failed | 7 | 1 | 0 | 1 |

## Counts

COUNT holds the last window of DIVCLK rising edges, 32 reference cycles long in the search and
while locked and 128 in the trim. DIVCLK runs at 100 MHz at lock for every N, so COUNT reads
64 in lock (63 to 65 is accepted). The trim counts read 256 when the oscillator is exactly on
target. For example, MID 243 and SIDE 274 mean that the band reaches the target between VSET
mid and VSET high, with a chord of 31 counts, so ICP + 1 = round(193 / 31) = 6 and ICP reads 5.

## Flags

cal_fail is set when no band brackets the target, when the chord is under 4 counts, or when
the ICP code would leave 0 to 31. The nearest band and the nearest code are kept in each case,
and the loop is still released. search_fail is set after two acquires in a row time out after
250 cycles each. The sequencer then stays in the failed state with the loop closed on the last
codes until the next restart.
