# vco: the bias chain's flicker noise could not be cut by 6 dB

## Seen

At ss, 125 C and 1.71 V with VCTRL at 0.95 V, stage 1's starving NMOS current (392 uA) carries
3.36e-10 A/rtHz at 10 kHz in `scripts/vco_bias_noise.py` (schematic). Of its power, 55% comes
from the NB diode `xnb` (4/0.3 um), 23% from `xpc` and 12% from `xpb` (both 8/0.35 um), each
multiplied by the 1:7 mirror, and 9% from the starving device itself. The aim was a drop of at
least 6 dB from longer reference devices and, if the power allows, a lower mirror ratio.

## Cause

Two properties of the kit's lvt devices, both measured with the same script at the same point.

The flicker of `xnb` hardly falls with length once its width is set to keep NB, and so the ring's
current, where it is. With `xpb` and `xpc` as they are, `xnb` gives 2.50, 2.48, 2.30, 1.90 and
1.51e-10 A/rtHz at L = 0.3, 0.5, 0.7, 1.0 and 1.5 um (W = 4, 4.94, 5.89, 7.74 and 10.53 um), a
gate area 13 times larger for 4.4 dB. The long lvt NMOS has a lower threshold than the 0.3 um
starving devices, so at the same NB it runs at a larger overdrive and a lower gm, which raises
the gain from NB noise to the ring current and from `xpc` into NB (its share rose from 1.6 to
2.1e-10 at L = 1 um). The same threshold difference makes the mirror nonlinear: with `xnb` at
1 um the starving current's slope against VCTRL rose from 339 to 447 uA/V, which would move Kvco
by about a third.

The long lvt PMOS has the opposite shift. To keep PB, `xpb` and `xpc` at L = 1 um must be
57.4 um wide, which triples the gate area on PB and lowers the VCTRL to starving-current pole
from 108 to 75 MHz.

The 1:7 gain from NB applies to `xpb` whatever the NB branch carries, so a lower NMOS ratio alone
leaves `xpb` and the starving device (1.03e-10 A/rtHz together with it) as a floor near 1.3e-10.

## Attempts

Each line is one run of `scripts/vco_bias_noise.py --vctrl 0.95 --rev efc32fc` with the sizes
given by `--size` (widths found by DC runs that hold both starving currents at 392 and 315 uA at
this point).

| Attempt | xpb, xpc, xnb (W/L, um) | NMOS ratio | Noise at 10 kHz (A/rtHz) | Change |
|---|---|---|---|---|
| today | 8/0.35, 8/0.35, 4/0.3 | 1:7 | 3.36e-10 | |
| 1 | 57.4/1, 57.4/1, 6.7/1 | 1:7 | 2.62e-10 | -2.2 dB |
| 2 | 57.4/1, 114.7/1, 23.2/2 | 1:3.5 | 1.77e-10 | -5.6 dB |
| 3 | 57.4/1, 172.1/1, 34.8/2 | 1:2.3 | 1.63e-10 | -6.3 dB |
| 4 | 8/0.35, 24/0.35, 11.07/0.3 | 1:2.3 | 2.42e-10 | -2.9 dB |

Only the third reaches 6 dB, with 230 um of PMOS gate at L = 1 um on PB (four and a half times
today's PB gate area), a 2 um reference NMOS that changes Kvco, an NB branch of three times the
converter current (about 0.23 mW more at tt, estimated and not run) and a VCTRL pole near 60 MHz.
The second already lowers that pole to 64 MHz. The fourth keeps today's lengths, so the mirror
stays linear (the current's slope against VCTRL 324 against 339 uA/V, the pole at 93 MHz), and
shows what a lower ratio alone is worth for about 0.23 mW (estimated, not run): 2.9 dB, with `xpb` left as the
largest share. None of these was taken into the oscillator: the
Kvco change alone would move every tuning table, the loop model fitted to it and the range rows,
and the PB pole would eat into the tuning bench's 4 ns settling at each level.

## Fix

Not fixed. The bias sizes stay as they were, and the figure stands at 3.36e-10 A/rtHz at
VCTRL 0.95 V and 2.84e-10 A/rtHz at the final lock point (band 0 at VCTRL 0.730 V,
`doc/vco-bias-noise.md`). A real
cut needs the starving devices and their reference at one length, so that the mirror stays
linear, at a cost in ring speed at the top band, or NB and PB taken from separate converter
branches.

The reference chain was later repeated three times at these same sizes, which keeps the mirror
linear and Kvco where it was (note on four copies and the power budget). The starving current's
noise at 10 kHz then reads 2.11e-10 A/rtHz at VCTRL 0.95 V and 1.78e-10 A/rtHz at 0.730 V
(`scripts/vco_bias_noise.py --vctrl 0.95` and `--vctrl 0.730`, schematic, commit bb83010), 4.0
and 4.1 dB under the single chain. The starving device's own share (1.03e-10 and 8.4e-11 A/rtHz)
does not fall with the copies, so three copies cannot give the 6 dB asked.
