# Loop: the transistor check's prerun may show one I fall

## Seen

With the drawn ref_buffer's extraction in the loop bench at tt, the bench stopped with "the
free-running prerun shows no divider or REF activity" after every settling start had run. The
check's 60 ns prerun showed REF and REFI rising three times each and I falling at 20.6 and
40.5 ns: one fall after the 30 ns of free running that the reading skips. With the schematic
buffer I fell at 18.6, 38.5 and 58.4 ns.

## Cause

The reading asked for two I falls after the free-running time, but the prerun holds only one
and a half I periods (20 ns each) past it, so one fall is all that it is sure to show. With the
extracted buffer I's falls came 2 ns later than with the schematic one; why the buffer moves
the dividers' start was not traced. The alignment uses the last fall alone.

## Fix

The alignment asks for one I fall after the free-running time, and still for two REF and
REFI rises.
