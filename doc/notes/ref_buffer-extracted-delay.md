# ref_buffer: the drawing nearly doubles the delay from REF to REFI and REFL

## Seen

On the first drawing's extraction the buffer delays REF to REFL by 1035 ps at tt, 1434 ps at ss
and 773 ps at ff, against 579, 805 and 434 ps on the schematic with its wire loads (block bench
at 30, 50 and 70% duty, `esparl.dev`). The skew between REFI and REFL stays small (8.1, 11.1 and
6.7 ps against 7.1, 9.7 and 6.3). With the extraction in the models configuration, the blocks
bench at tt stopped in the pd bench with "net charge changes sign 0 times, not once": the lock
point sits one buffer delay ahead of I's fall, at -1.03 ns, and the pd bench's duty steps at
-1 and +1 ns no longer bracketed it. The pd's mismatch seeds at ss, whose lock-point pair sits
at -1.5 and +0.5 ns, stopped the same way (`esparl.dev` run of `esparl.blocks.pd_mismatch`).

## Cause

Every stage is slower by about 1.8 times. Each node of the clock delay line carries about
4 fF of wiring (the schematic estimated 0.5 fF). Each inverter's input and output risers run
0.2 um apart across the channel and swing opposite ways (1.1 fF from d2 to each of d1 and d3). The line from rin to rck takes
520 ps at tt against 270 ps on the schematic. The flip-flops' own wiring, which the kit's
netlist of the cell leaves out and Magic extracts, slows CLK to Q from 229 to 381 ps at tt.

## Fix

The design is kept as drawn, because the row holds with a wide margin and the longer line only
adds reset recovery margin. The pd bench's duty steps now sit at -2 and 0 ns and the mismatch
seeds' pair as well, which brackets the lock point on the schematic (0.43 to 0.81 ns) and on the
extraction (0.77 to 1.43 ns) at every corner and crossing run. With the old schematic buffer the
new pair reads the seeds' sigma at ss as 35.5 ps, as the old pair did (35.3 ps in the loop
bench). With the extracted buffer it reads 48.9 ps at ss: the lock point is taken against REF,
so the buffer's own devices and their slower edges add their spread to it. Read against REFL's
rise in place of REF's, the same eight seeds give 25.1 ps at ss (a run of `pd.charge_sweep` over
the seeds outside the benches, at 7b45d59). The clock line's spread is common to REFI and REFL,
which the loop's static phase error is read against, so the REF-based sigma overstates that
row's share.

The line could lose two of its four stages on the drawing: rin to rck would then take about
210 ps at tt, near the schematic's 270 ps, and REF to REFL about 0.73 ns (estimates from the
stage delays of the extraction). That trade (four
fewer devices and less power against the recovery margin) was not taken here.
