# Noise: the mirror's cross-check through Kvco read high

## Seen

Beside its 11.02 ps for the starving mirror at ss, the noise bench printed 15.65 ps for the
same mirror read through the starving current and Kvco (`signoff sim signoff/esparl.toml noise
--corner ss` at commit 853111a). That figure alone would miss the specification's 15 ps.

## Cause

The cross-check referred the noise of a replica starving device to VCTRL and multiplied it by
the band table's Kvco (557 MHz/V at the ss lock point). VCTRL moves both mirror gates, NB by
0.103 V a volt, so every device's noise got the gain of 5.41 GHz/V for each volt of NB. The
ring moves by 3.30 GHz/V with NB alone (the bench's DC steps), and `xnb` and `xpc` move NB
alone, so the cross-check counted those two devices 2.7 times in power.

## Fix

The cross-check and its replica run are gone from the bench. The gate gains that the bench uses
are checked twice instead: at DC, the VCTRL gain that they give through the mirror must lie
within 6% of the band table's Kvco or the bench fails, and at 1 MHz
`scripts/noise_fm_check.py` reads them from the ring's frequency modulation (`noise.md`,
Checks of the method).
