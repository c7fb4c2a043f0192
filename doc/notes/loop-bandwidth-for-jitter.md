# Loop: bandwidth raised for the jitter estimate

## Seen

With the trim aimed at 1.6 MHz (TRIM_K 193), `signoff sim signoff/esparl.toml noise --corner C`
at commit 40bae3a read `jitter_ps` = 15.61 at ss against the specification's 15 ps, 17.00 at
tt and 20.69 at ff. The model bench of the datasheet's run put the loop at 1.78 to 2.06 MHz at ss, 1.52 to 1.75 MHz at
tt and 1.34 to 1.39 MHz at ff.

## Cause

The ring's starving mirror (NB, PB) gives two thirds of the jitter variance, and it is shaped
by 1/(1 + G), so the loop keeps only the part below its bandwidth from reaching CLKOUT. A
1.78 MHz loop at ss leaves most of the mirror's noise between 1 and 25 MHz in the band
(`noise-jitter-ss.md`).

## Jitter against the converter code

`scripts/noise_trim.py C RUN --codes 6` keeps each corner's ring and mirror spectra from the
run above, runs the converter's `.noise` again at each code (schematic) and reshapes every
source with the model loop at N = 20. These are estimates.

| ICP | ss: -3 dB, margin, jitter | tt: -3 dB, margin, jitter | ff: -3 dB, margin, jitter |
|---|---|---|---|
| 3 | | | 1.34 MHz, 60.1 deg, 20.69 ps |
| 4 | | 1.52 MHz, 63.4 deg, 17.00 ps | 1.67 MHz, 61.5 deg, 18.01 ps |
| 5 | 1.78 MHz, 63.2 deg, 15.61 ps | 1.86 MHz, 63.2 deg, 15.38 ps | 2.02 MHz, 62.0 deg, 16.15 ps |
| 6 | 2.14 MHz, 61.9 deg, 14.58 ps | 2.23 MHz, 62.5 deg, 14.20 ps | 2.40 MHz, 61.9 deg, 14.79 ps |
| 7 | 2.50 MHz, 60.3 deg, 13.80 ps | 2.61 MHz, 61.4 deg, 13.29 ps | 2.81 MHz, 61.3 deg, 13.74 ps |
| 8 | 2.86 MHz, 58.6 deg, 13.19 ps | 3.01 MHz, 60.2 deg, 12.57 ps | 3.23 MHz, 60.5 deg, 12.92 ps |
| 9 | 3.21 MHz, 56.8 deg, 12.69 ps | 3.41 MHz, 58.8 deg, 12.00 ps | 3.68 MHz, 59.5 deg, 12.25 ps |
| 10 | 3.55 MHz, 55.0 deg, 12.29 ps | 3.80 MHz, 57.3 deg, 11.52 ps | |
| 11 | 3.86 MHz, 53.2 deg, 11.96 ps | | |

The estimate falls with every code up to 3.9 MHz, so it has no optimum inside the
specification's 1 to 3 MHz. The mirror goes down as the loop widens and the converter and
resistors change little. The bandwidth row therefore sets the choice, and the widest loop is
wanted that keeps every N at every corner under 3 MHz with one code of room for the trim's
rounding.

The widest case is ss. There N = 12 and 16 lock with a chord of about 34 counts and N = 20
with about 30 in band 0, and at one code N = 12 runs 15% wider than N = 20 (2.47 against
2.14 MHz at ICP 6). ICP 7 at ss N = 20 (2.50 MHz, 13.80 ps) with ICP 6 at N = 12 and 16 (2.45 to
2.47 MHz) leaves one code of room at every N, because one code more gives 2.86 to 2.87 MHz at
58.6 deg. ICP 8 at N = 20 (13.19 ps) would put N = 12 and 16 within one rounding of 3.27 MHz.
For ICP 7 at N = 20 the constant must reach 7.5 times a chord of 31 counts (233), and for ICP 6
at N = 12 and 16 it must stay under 7.5 times a chord of 33 counts (247.5). The tt fit
(`scripts/model_case.py`) gives TRIM_K 242.0 for a 2.1 MHz target, inside that range with
about one count of room on each side. The fit gave 232.1 for 2.0 MHz, which reaches ICP 7
at ss N = 20 only with a chord of 30 counts.

At ss N = 20 the loop locks in band 1 on six of the model bench's eight start phases. Over the
search's 32 cycles band 0 counts about 67.8 at VSET mid and band 1 about 60.2, equally far from
64, so the start phase decides between them. Band 1 has a chord of about 28 counts and
takes ICP 7 (2.25 MHz) or ICP 8 (2.59 MHz). One code more there gives 2.91 MHz at 58.4 deg, so
this case too keeps one code of room. The noise bench reads band 0, the search's band, and has
not been run on band 1.

Note that the same fit gives 190.2 for the old 1.6 MHz target, so the RTL's 193 was carried
over from an earlier drawing of the oscillator.

## Fix

`esparl.fit.BANDWIDTH_TARGET` is 2.1 MHz and TRIM_K is 242 in `esparl_ctrl` and `esparl_seq`.
The loop bench chooses its ICP code by the same target in its own model. The spur bench reads
the pd's ripple at code 11, which stays above every trimmed code (4 to 8), so its figure does
not depend on the trim.

## Attempts

| Target | TRIM_K | Outcome |
|---|---|---|
| 1.6 MHz | 193 | jitter estimate 15.61 ps at ss, a miss (runs of 40bae3a above) |
| 2.1 MHz | 242 | every row below met, jitter estimate 13.80 ps at ss |

The 2.1 MHz figures come from `signoff sim signoff/esparl.toml BENCH --corner C` at commit
853111a. The model rows are the fitted model (schematic blocks, extracted oscillator), the
noise rows estimates, the spur rows the schematic pd with the extracted oscillator's Kvco, and
the loop rows the settling runs with the oscillator and dividers behavioural plus the
transistor check. Ranges run over N = 12, 16 and 20 and eight start phases, or over the
loop's three starts.

| Figure | tt | ss | ff |
|---|---|---|---|
| model `bw_mhz` | 2.040 to 2.226 | 2.252 to 2.586 | 1.669 to 1.732 |
| model `pm_deg` | 62.49 to 62.88 | 59.94 to 61.43 | 61.54 to 61.69 |
| model `fll_pm_deg` | 44.67 to 44.98 | 46.41 to 46.74 | 39.38 to 39.75 |
| model `lock_us` | 11.91 to 12.99 | 11.93 to 13.31 | 11.89 to 13.55 |
| trimmed ICP (N = 12, 16, 20) | 5, 5, 6 | 6, 6, 7 or 8 | 4, 4, 4 |
| noise `jitter_ps` | 14.20 | 13.80 | 17.99 |
| spur `spur_dbc` | -43.71 to -40.29 | -45.26 to -42.70 | -41.42 to -37.31 |
| loop `locked` | 1 | 1 | 1 |
| loop `static_error_ps` | -23.02 to -20.31 | -38.50 to -36.38 | 8.88 to 11.00 |
| loop `static_spread_ps` | 2.72 | 2.12 | 2.13 |
| loop `phase_error_ps` | 144.3 | 144.3 | 154.2 |
| loop `fd_charge_fc` | 0.00008 to 0.00014 | 0.00015 to 0.00042 | 0.00010 to 0.00021 |
| loop `model_error_pct` | 7.38 | 8.74 | 6.08 |
| loop `power_mw` (transistor check) | 2.09 | 1.62 | 2.56 |
| loop ICP, its model's -3 dB | 6, 2.23 MHz | 6, 2.15 MHz | 5, 2.03 MHz |
| loop ngspice CPU, wall | 2318 s, 15.2 min | 2472 s, 18.5 min | 2598 s, 16.5 min |

The noise bench's figures agree with the what-if table above to 0.02 ps at the trimmed codes
(ICP 7 at ss, 6 at tt, 4 at ff). The spur figures equal those of the datasheet's run, as they
should with the ripple read at code 11.

The loop bench chooses its own ICP as the code whose model bandwidth lies nearest the target,
without the trim's chord, so at ss and ff it runs one code away from the trim's N = 20 code
(6 against 7 at ss, 5 against 4 at ff) and at tt on it. With the 1.6 MHz aim it ran at ss one
code under the trim as well (ICP 4 against 5, `../loop-cpu.md`). The loop ran at ss and ff at
the same time, from two copies of the tree, and at tt afterwards, on a machine shared with
other runs (load average 4 to 16). The logic bench around the regenerated tt case reads 0
failures in 63 cases and 0 reset unknowns, with ICP 5, 5 and 6 at N = 12, 16 and 20.
