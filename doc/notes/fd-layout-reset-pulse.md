# fd layout: the extracted reset pulse ran past the bench's window

## Seen

The first version of the fd bench read the charge and the UP and DN pulses over the last whole
reference cycle of each run. On the extracted fd at ss (`signoff sim signoff/fd.toml fd --corner
ss`) the lag run stopped with "the pulse is not low at both ends of its window". REFI rises 18 ns
into that cycle, and UP was still high at its end. The schematic passed at every corner.

## Cause

The drawing lengthens the reset pulse, the time for which UP and DN are both high. In the lead
run DN lasts 1.12 ns on the extraction at tt against 0.48 ns on the schematic, and 1.53 ns at ss
against 0.67 ns. We removed capacitors from Magic's netlist of the first drawing (f58858c) by
group and ran the bench at tt:
with no wiring at all DN lasts 0.50 ns, without the flip-flops' inner wiring 1.04 ns, and without
the wiring of the reset loop's own nets (up, dn, reset_b, reset_mid, loop_en_b, both_b,
both_mid, both_1 to both_3) 0.53 ns. So the loop's routing sets it. reset_b carries 11.5 fF and
up 11.0 fF, where the schematic estimated 2 and 1.5 fF. Both run the length of the VDDD channel
from the flip-flops' pins to the reset gates and the switch drives.

## Fix

The bench's window now starts a quarter period before the first edge of the pair (REFI's for a
lead, IB's for a lag), so a pulse that ends up to 5 ns after the later edge is read whole. The
routing was left as it is. The longer overlap costs no row, because the converter is off
whenever PHOK is high, and in a lead or a lag both currents flow during the overlap. The lead's
error moved from -4.61% on the schematic to -6.54% on that drawing's extraction at tt.
