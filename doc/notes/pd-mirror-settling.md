# pd: mirror settling after an ICP change

## Seen

The first settling run of the loop released the loop while the pd's mirror gate (IPD) was still moving after EN, and the converter settled in 210 to 420 ns at the codes the trim picks, against the 8 reference cycles (160 ns) between the trim and the loop's release.

## Cause

IPD carries the gates of four 48 um by 4 um PMOS devices, about 6 pF, and the DAC current charges it. The DN current goes through a second mirror (the NMOS diode at ng), so it settles last. At low codes the current is small and the settling long.

## Figures

The pd bench now steps the real bias block's code under a pd with DN held on (VCP at 0.9 V) and reads when the DN current stays within 1% of its final value (`_mirror_settle_s`, printed as `pd_mirror_settle_ns`). Each code is reached from the bias's mid code 16, and code 16 from codes 0 and 31, the slower of the two. Schematic, pd bench:

| ICP code | tt (ns) | ss (ns) | ff (ns) | ss, -40 C (ns) |
|---|---|---|---|---|
| 0 | 414 | 521 | 335 | 394 |
| 4 | 125 | 152 | 105 | 102 |
| 11 | 70 | 84 | 60 | 175 |
| 16 | 87 | 105 | 72 | 394 |
| 31 | 65 | 78 | 52 | 214 |

At code 4, which the trim picks at tt, the mirror settles within the 160 ns release step at every corner, with little margin at ss. Lower codes take longer, up to 521 ns at code 0 at ss, so the sequencer must wait for the mirror after every ICP change. A wait of 27 reference cycles (540 ns) covers code 0 at ss. At ss and -40 C the high codes are slow as well, because IPD sits at 0.31 V at code 16 and 0.21 V at code 31 there, near the DAC's compliance.
