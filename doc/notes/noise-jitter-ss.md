# Noise: the jitter estimate misses 15 ps at ss

## Seen

`signoff sim signoff/esparl.toml noise --corner ss` reads `jitter_ps = 15.61` against the
specification's 15 ps (and 12 ps stretch). Of the variance, the ring's mirror (NB and PB) gives
12.75 ps, the ring's own devices 6.16 ps, the pd converter 5.49 ps and R1 and R3 2.5 ps each
(`doc/noise.md` has the run and the other corners).

## Cause

The starving mirror's noise moves every stage at once. At ss the ring's rate moves by
3.30 GHz/V with NB and by -1.12 GHz/V with PB, and the diodes `xnb` (4/0.3 um lvt) and `xpb`
(8/0.35 um lvt) and the copy `xpc` carry flicker with a corner near 1 MHz and white noise above
it. Free-running, the mirror's phase noise lies 6 dB over the ring devices' at 1 MHz and 4.5 dB
at 10 MHz, so the loop's 1.78 MHz bandwidth leaves most of it in the band. The earlier reading
through the starving current and Kvco (`doc/vco-bias-noise.md`) gives 18.1 ps for the same
source, because it moves both gates for the noise of `xnb` and `xpc`, which move NB alone.

## What it would take

With the other sources as they are, the mirror must fall from 12.75 to 12.0 ps (0.5 dB of its
noise power) for 15 ps, and to 8.2 ps (3.8 dB) for the 12 ps stretch. The trials in
`vco-bias-noise.md` give the size of such a change: a threefold NB branch at today's lengths
cut the starving current's noise by 2.9 dB for about 0.23 mW (estimated, not run), and a 1 um
reference with a 1:2.3 NMOS ratio by 6.3 dB at a Kvco change of about a third. Neither is in
the oscillator, and the noise bench has not been run on either.

A wider loop suppresses the mirror too. `python3 scripts/noise_trim.py ss
build/signoff/esparl.sim.noise/spec/noise/ss` keeps the ss run's ring and mirror spectra, runs
the converter's `.noise` again at each code and reshapes every source with the model:

| ICP at ss | -3 dB (MHz) | Margin (deg) | Estimate (ps) |
|---|---|---|---|
| 5 (trimmed) | 1.78 | 63.2 | 15.61 |
| 6 | 2.14 | 61.9 | 14.58 |
| 7 | 2.50 | 60.3 | 13.80 |
| 9 | 3.21 | 56.8 | 12.69 |

One code more at ss meets 15 ps. The trim reads ICP + 1 = round(193 / 30.3) = round(6.37) there,
so a TRIM_K of 197 or more gives code 6 and one of 212 or more code 7, which leaves room for the
chord's spread. Either raises the bandwidth at every corner, so the bandwidth row's 3 MHz and the
margins have to be checked in the model bench, and the spur bench sees a larger Icp. The
stretch bound needs more than 3 MHz at ss by this route alone, so it needs the mirror cut as well.
At ff the same script reads 18.01 ps at one code more (1.67 MHz) and 14.79 ps at three (2.40 MHz).

## Fix

The trim now aims the loop at 2.1 MHz (TRIM_K 242), which puts ss N = 20 at ICP 7 and the
estimate at 13.80 ps (`loop-bandwidth-for-jitter.md`). The mirror is unchanged, so the 12 ps
stretch bound is still missed.
