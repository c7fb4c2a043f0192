# ref_buffer layout: rules the first drawing missed

## Seen

The first run of `signoff run signoff/ref_buffer.toml --only drc,lvs` passed lvs and failed two
KLayout rules: nsdm.1 at the tap cell between the flip-flops (0.35 um of nsdm spacing against
0.38) and via.2 at the VSS strap (its two via 1 cuts 0.09 um apart against 0.17).

## Cause

The flip-flops' row sat 0.185 um above the PMOS row's VDDD rail, so the n-well tap strip's nsdm
under that rail came within 0.35 um of the tap cell's own nsdm strip across the VPWR rail.
The strap's cuts were placed by hand 0.24 um apart, centre to centre.

## Fix

The row stands 0.225 um above the rail (0.39 um of nsdm spacing, the flip-flops' psdm still
clear of the strip's nsdm) and the strap's cuts are 0.32 um apart. The second drawing passed both
decks.
