# loop_filter extraction: the dummies' junctions counted twice

## Seen

The leakage dummies `xdum_ct` and `xdum_c1` have their source and drain on one net. Magic's
extraction gives one terminal of each the whole net's p+ diffusion over again: `xdum_ct` carries
as = 5.576 um2 and ps = 36.2 um, which is all the p+ on VCTRL (its own two strips are 3.2 um2),
and one of the eight fingers of `xdum_c1` carries as = 33.1 um2, all the p+ on VC1, with the
other seven at zero. Every other device's areas are its own strips, the shared ones halved. The
merge keeps Magic's sums, so the merged netlist has 9.55 um2 of p+ junction on VCTRL where
5.58 um2 is drawn, and about 58 um2 on VC1 against 33.1 um2.

## Effect

Both trials below edit only the two dummies' areas and perimeters back to their own strips.

| Figure | Schematic | Extracted | Extracted, dummies' own areas |
|---|---|---|---|
| upper pole at tt (MHz) | 56.25 | 53.08 | 53.88 |
| `lf_leak_pa` at ss (pA) | 171 | 1118 | 194 |

So 1.4 points of the -5.6% pole shift and about 920 pA of the leakage at ss come from the double
count. The schematic's 171 pA at ss is the start commit's own (b84540d).

## Status

Left as Magic extracts it, since the sign-off judges Magic's netlist. We did not trace it into
Magic. A layout cannot avoid it while the dummies' source and drain share a net, so a correction
would belong in the merge, which would then have to know each dummy's own strips.
