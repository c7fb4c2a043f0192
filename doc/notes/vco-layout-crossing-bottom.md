# vco layout: the bottom of the range at the fast, hot, low-supply crossing

## Seen

The fourth drawing (1.95 um bank units) met both targets at the three corners, but the tuning
bench at ff, 125 C and 1.71 V (`signoff sim signoff/esparl.toml tuning --corner ff --at
temp=125 --at vdd=1.71`) read band 15 at the VSET low level at 0.5425 GHz, over the 0.54 GHz
that keeps 10% under the specification's 0.6 GHz.

## Cause

The VSET low level falls with VDDA (3/8 of it, 0.640 V against 0.709 V at the ff corner), yet
band 15 runs faster there than at the cold ff corner: the converter gives more current when
hot. How much of that is the thresholds and how much the poly resistors was not separated. The
bank alone sets how far below that current band 15 sits.

## Fix

Bank units of 2.0 um (5% more capacitance): band 15 at the VSET low level reads 0.526 GHz at that
crossing and 0.490 GHz at ff, and band 0 at ss stays at 1.17 GHz (fifth drawing,
`doc/vco-extraction.md`).
