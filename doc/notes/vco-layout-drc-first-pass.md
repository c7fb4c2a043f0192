# vco layout: rules the first drawing missed

## Seen

The first run of `signoff run signoff/vco.toml --only drc` on the first drawing failed seven
rules: capm.2b and capm.2b_a (KLayout: bank plates of different bits, and the BAND tracks, under
1.2 um from a plate), capm.11 (Magic: a MIM unit under 1.34 um from a plate not its own),
via2.4a and via2.5 (metal 2 around via 2 under 0.085 um on two adjacent edges), licon.9 with
psdm.5a (a PMOS gate contact under 0.235 um from its diffusion) and via2.1a_b (two stubs' vias
of one net overlapping into one 0.35 um via). A later drawing failed met3.6 once (a track with
one pin, 0.16 um2).

## Cause

The drawing's spacings came from the kit's device generators, which draw one MIM unit on its
own plate and one device at a time; a bank of plates side by side, metal 2 stubs on via 2, a
gate bar near a PMOS diffusion and tracks with a single pin have rules of their own.

## Fix

Plates of different bits 1.2 um apart (units 1.6 um apart across plates) and 1.2 um from the
BAND tracks; 0.37 um stubs with 0.185 um ends; the gate bar 0.16 um beyond the diffusion; one
via where two stubs of a net meet a track side by side; every track at least 1 um long. Every
drawing since has passed both decks.
