# pd layout: the first drawing moved the lock point by 70 ps

## Seen

The first drawing (d2cf082) passed drc and lvs at 2853.7 um2. Its lock point read -78.7 ps at tt,
-131.6 ps at ss and -61.1 ps at ff (`signoff sim signoff/pd.toml pd --corner X`, Magic's
extraction), against -1.0, -27.0 and 5.6 ps on the schematic with its wire loads. The row missed
at ss.

## Cause

That drawing put the gate logic's NMOS on the VSS rail and its PMOS under a VDDD rail 16 um
higher, with eleven logic rows between them, and ran `dn` and `dn_b` about 30 um along the channel
to the DN switches. The pulse nets carried four to five times their estimated loads: `qe` 7.1 fF
(1.5 estimated), `qe_b` 13.0 (2), `up_b` 14.4 (3), `dn` 15.7 (3), `dn_b` 11.5 (2).

Trials on that extraction at tt, each with 5 fF added to one net, gave the lock point's
sensitivity to each net:

| Net | ps per fF |
|---|---|
| qe | -10.2 |
| dn | +7.5 |
| dn_b | -5.5 |
| up_b | -2.9 |
| up | +1.6 |
| nd_s, nd_c, pu_s | +1.5, -1.3, -1.3 |
| qe_b, nc, ng, pu_c | within 0.2 |

`qe` weighs most because UP starts one inverter after DN (qe_b turns DN on, and qe, its inverse,
turns UP on through the NAND), so any load on `qe` shortens UP alone. Removing every wiring
capacitor of the logic's nets put the lock point at 5.8 ps, and removing all of them at 15.0 ps.

## Fix

The second drawing (a316452) keeps the logic in one compact block beside the DN switches
(which move to the right end of the NMOS row) and under the UP switches. Its PMOS row stands 8.4 um
above the NMOS row, with three logic rows between them. Each column pairs an NMOS
with the PMOS of the same gate net, so the inputs need no track, and the `qe` inverter stands
next to the UP NAND. `qe` fell to 3.6 fF, `dn` to 6.5, `dn_b` to 3.0 and `up_b` to 9.0, and the lock
point reads -16.2, -58.1 and 3.8 ps at tt, ss and ff. The mirror gate `ng` also left the row beside
`nd_s`, which had coupled 3.8 fF into it.
