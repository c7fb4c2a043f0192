# vco: output duty off centre before any mismatch

## Seen

With the drawn ring driving out_buffer and div2, CLKOUT read 46.3, 46.8 and 46.3% at tt, ss and
ff. On the extraction with the widened band switches, vco OUT itself read 53.7% at tt (band 4,
VCTRL 0.9 V) and 56.1% at ss (band 0 at the VSET high level).

## Cause

The squaring inverter (standard threshold, 1.68/0.84 um at L = 0.15 um) switched on R1's slow
starved edge at a threshold well away from the ring inverters' own switching point, which is set
by lvt devices at other lengths, and that distance changes over the corners. The ring nodes were
also off centre by themselves: R1 was high for only 46.5 to 49% of the cycle at VDD/2, because
the starving PMOS gave less current than the starving NMOS (315 against 392 uA at ss and
VCTRL 0.95 V in a DC run), so every node rose more slowly than it fell.

## Attempts

Each was tried on the extracted netlist, editing the output devices only, with
`vco.circuit` of the vco block bench (div2, out_buffer and 100 fF as load) in one transient of
20 cycles a case. OUT duty in percent:

| Squaring | tt, band 4, 0.9 V | ss, band 0, VSET high | ff, band 8, 0.9 V |
|---|---|---|---|
| standard inverter 1.68/0.84 um (as drawn) | 53.7 | 56.1 | |
| lvt 2/1 um at L = 0.35/0.15 um | 52.3 | 52.5 (band 1) | 52.0 |
| R1 and R2 combined: two taps, a cross-coupled pair and an output inverter | 47.9 | 49.6 (band 1) | 45.7 |
| small lvt tap 1.2/0.6 um, then a standard inverter | 46.8 | 48.3 | 46.4 |
| lvt 1.2/0.6 um | 52.0 | 50.9 | 51.9 |
| lvt 1.6/0.9 um | 51.0 | 50.1 | 51.1 |
| lvt 1.6/0.96 um | 50.5 | 49.2 | 50.6 |
| lvt 1.6/0.79 um, with the 68 um starving PMOS | 50.6 | 50.1 | 50.5 |
| lvt 2/1.03 um, with the 68 um starving PMOS | 50.4 | 50.2 | 50.2 |

The last two rows were run at all ten cases of `scripts/vco_duty.py`, each on its own drawing:
1.6/0.79 um spread over 49.1 to 50.6%, and 2/1.03 um over 49.3 to 50.4%, at 0.9% less band 0 at
ss and -40 C. A second,
standard inverter after the lvt one (to sharpen OUT) spread the cases over 45.8 to 49.7%.

The lvt inverter at the ring's own lengths follows the ring's switching point over the corners,
while the two-phase combination and the two-stage squarer followed R1's own duty, which moves by
3.5 points from ff to ss. A PMOS under 1.2 um could not drive the load at band 0 at ss (1.0/0.7 um
gave 43% there). Identical dummy taps on R2 and R3 would equalize the three nodes' loads but
cost 4.4% of band 0 at ss, so they were not drawn.

## Fix

The squaring inverter is lvt, 2/1.03 um at L = 0.35/0.15 um. The starving PMOS went from 56 to
68 um (R1 high for 47.4% at tt instead of 46.5%), which also restores band 0 at ss and -40 C.
The figures of the drawing are in the duty table of the drawn oscillator's record
(`doc/vco-extraction.md`). The squarer is no sharper than before, so its sensitivity to
threshold mismatch was read from the duty bench: over eight seeds OUT has a sigma of 0.29 to
0.78 points at the corners and the two temperature crossings (`doc/duty.md`).

The whole chain with the four-stage out_buffer reads CLKOUT at 49.2 to 50.5% near 1.0 GHz at
every corner and crossing (chain duty run, out_buffer section of `doc/crossings.md`).
