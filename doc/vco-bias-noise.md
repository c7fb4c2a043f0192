# Starving current noise of the oscillator's bias chain

The ring's frequency follows its starving currents, so flicker noise on NB and PB becomes
close-in phase noise. We read it as the noise density of one starving NMOS current at 10 kHz,
from the schematic, at the slow corner (ss, 125 C, 1.71 V) with VCTRL at the loop's 1.0 GHz lock
point there.

## How it is run

    python3 scripts/vco_bias_noise.py --vctrl 0.730 --band 0

The script copies `analog/vco.spice` (or the file at a git revision with `--rev`), adds a replica
of stage 1's starving NMOS with its drain held at 0.4 V through a 0 V probe, and converts the
probe current to the output with a unit transresistance. One `.noise` run from 1 kHz to 1 MHz
then gives the total at 10 kHz and each device's share. The ring itself sits at its DC
operating point, which does not disturb the replica. KLU is left off, since it breaks `.noise`,
and the deck has no `.save` line, which would stop ngspice from storing the noise plot; the run
takes under a second of CPU and logs it.

The lock point comes from `signoff sim signoff/esparl.toml tuning --corner ss` on the drawn
oscillator: band 0 reaches 1.0 GHz at VCTRL 0.730 V, the band nearest the middle of the
converter's window (the same choice as the loop bench). Before the band switches were widened it
was band 1 at 0.901 V. The band does not change the bias, so `--band` only fixes the ring's state.
We also give VCTRL 0.951 V, the point of the earlier figure of 3.4e-10 A/rtHz.

## Results

| Run | VCTRL (V) | Starving current (uA) | Noise at 10 kHz (A/rtHz) | xnb | xpc | xpb | starving device |
|---|---|---|---|---|---|---|---|
| `--rev efc32fc --vctrl 0.901 --band 1` (old lock point) | 0.901 | 375.8 | 3.24e-10 | 55% | 23% | 12% | 9% |
| `--rev efc32fc --vctrl 0.951` | 0.951 | 392.6 | 3.36e-10 | 55% | 23% | 12% | 9% |
| work tree, `--vctrl 0.951` | 0.951 | 392.6 | 3.36e-10 | 55% | 23% | 12% | 9% |
| `--rev efc32fc --vctrl 0.730` | 0.730 | 321.9 | 2.84e-10 | 52% | 26% | 13% | 9% |
| work tree, `--vctrl 0.730` (lock point) | 0.730 | 321.9 | 2.84e-10 | 52% | 26% | 13% | 9% |

The shares are of the noise power. The bias devices are unchanged, so at any one VCTRL the
noise is the same as before, and the target of a 6 dB drop is not met. The 1.1 dB between the two
lock points comes only from the lower starving current at the new one. The trials with longer reference
devices and lower mirror ratios, and why none was taken, are in `notes/vco-bias-noise.md`. The
best of them reached -6.3 dB with 230 um of PMOS gate at L = 1 um on PB and a Kvco change of
about a third.
