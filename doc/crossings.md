# Crossing runs

Each block's shortest bench was run once outside CI at four crossings that the
specification's ranges allow beyond the three signoff corners: slow and cold (ss, -40 C,
1.71 V), fast and hot at the low supply (ff, 125 C, 1.71 V), and passives against
transistors (ss transistors with low R and C, ff transistors with high R and C). Every
figure is from the schematic with wire loads. A case that failed was mended and kept as a
row here, or stands in `signoff/pending`.

## Detectors, converters, bias and reference buffer

Each block's own bench was run once outside CI at four crossings that the specification's ranges allow beyond the three signoff corners. Slow and cold is ss at -40 C (1.71 V, IREF 18 uA), and fast and hot is ff at 125 C with the low supply (1.71 V, IREF 22 uA), both set up with `esparl.dev` and `--temp` and `--vdd`. For passives against transistors we wrote the dev header by hand, as `esparl.dev` does, with the corner's own transistors, temperature and supply but the opposite resistor and capacitor corner: ss transistors with low R and C, and ff transistors with high R and C. Every figure is from the schematic with wire loads and junction areas, from the benches as they stand after the changes of this round (real bias block feeding the converters, real pd and fd inputs on ref_buffer, charge runs at `reltol=1e-4`).

### pd

Mid code (11) for the lock point and ripple, the bias block feeding IPD in the transients.

| Figure | ss, -40 C | ff, 125 C, 1.71 V | ss, low R and C | ff, high R and C | Outcome |
|---|---|---|---|---|---|
| vctrl_low_v / vctrl_high_v | 0.25 / 1.405 | 0.355 / 1.32 | 0.34 / 1.32 | 0.265 / 1.59 | met |
| pd_mismatch_pct | 0.82 | 0.66 | 0.67 | 0.44 | met (1) |
| pd_gain_ratio | 0.995 | 0.998 | 0.995 | 0.998 | met |
| pd_lockpoint_ps | -36 | 10 | -63 | 14 | within the plan's 100 ps for stop paths and converter mismatch together |
| pd_lockpoint_shift_ps (30%, 70%) | -2.9, -1.6 | -1.9, -2.1 | -1.3, -1.8 | -1.9, -2.9 | met; the 1347 ps seen before was the transient's tolerance (note on the cold duty case) |
| pd_mirror_settle_ns (codes 0, 4, 11, 16, 31) | 394, 102, 175, 394, 214 | 443, 134, 69, 91, 66 | 523, 152, 81, 105, 70 | 335, 105, 62, 73, 60 | over the 160 ns release at low codes, and at codes 11 to 31 when cold (note on mirror settling) |
| pd_ripple_uv | 793 | 2216 | 1812 | 1015 | no bound of its own; the spur row reads it at the signoff corners |

The ripple at ss and -40 C first read 7269 uV, with VCTRL jumping by 30 mV from one cycle to the next. That too was the transient's tolerance, and the ripple run now uses `reltol=1e-4` like the charge runs.

The drawn detector's lock point at the same four crossings, on its extraction, is in the
document on the drawn phase detector (section Crossings). It holds at every one, -71.4 ps at the
least (ss transistors with low R and C).

### bias

| Figure | ss, -40 C | ff, 125 C, 1.71 V | ss, low R and C | ff, high R and C | Outcome |
|---|---|---|---|---|---|
| bias_icp_error_pct | -0.37 | -0.13 | -0.82 | -0.13 | met |
| bias_fd_ratio_error_pct | 0.19 | 0.12 | 0.43 | 0.09 | met |
| bias_loaded_error_pct | -1.85 | -0.41 | -0.35 | -0.17 | met; IPD sits at 0.21 V at top code when cold |
| bias_off_na | 0.04 | 5.72 | 4.14 | 0.05 | 5.7 nA (10 nW) when hot, left as it is (note on the off current) |
| bias_power_mw | 0.031 | 0.038 | 0.031 | 0.042 | met (0.2) |

### fd

ICP code 7, the bias block feeding IFD.

| Figure | ss, -40 C | ff, 125 C, 1.71 V | ss, low R and C | ff, high R and C | Outcome |
|---|---|---|---|---|---|
| fd_sign | 1 | 1 | 1 | 1 | met |
| fd_lead_charge_fc / fd_lag_charge_fc | 213 / -203 | 271 / -273 | 223 / -230 | 266 / -251 | met |
| fd_charge_error_pct | 11.8 | 3.8 | 3.3 | 10.9 | met (30) |
| fd_locked_charge_fc | 0.005 | 0.003 | 0.004 | 0.003 | met |
| fd_phok_ok | 1 | 1 | 1 | 1 | met |
| fd_leak_pa | 0.0014 | 2.4 | 0.39 | 0.016 | met (10) |

The drawn fd's own row, its charge against 2 Icp over the detector's pulse, was run on the
extraction at the same four crossings (The drawn frequency detector, section Crossings). It
reads -10.59% at ss and -40 C, the worst, against the specification's +-30%.

### ref_buffer

REFI into the fd and REFL into the pd, both with their converters off, plus the top's wires. These runs still had the bias block feeding the loads' converters. The bench now ties IPD and IFD to the loads' supply instead, which gives the same figures to the last digit at tt in 60% of the time.

| Figure | ss, -40 C | ff, 125 C, 1.71 V | ss, low R and C | ff, high R and C | Outcome |
|---|---|---|---|---|---|
| ref_skew_ps (30, 50, 70% duty) | 9.1, 9.1, 9.1 | 7.4, 7.4, 7.4 | 9.6, 9.6, 9.6 | 6.4, 6.4, 6.4 | met (20) |
| ref_clear_ok | 1 | 1 | 1 | 1 | met |
| ref_refclk_delay_ps | 288 | 216 | 293 | 177 | met |

The drawn buffer, on Magic's extraction at a354209 with the same loads, reads ref_skew_ps at
8.95 (ss, -40 C), 8.74 (ff, 125 C, 1.71 V), 11.12 (ss, low R and C) and 6.74 ps (ff, high R and
C), the worst of the three duties each, and delays REF to REFL by 0.77 to 1.43 ns (The drawn
reference buffer, Crossings).

### qdiv2

Loaded by the pd, fd and ref_buffer with the bias block feeding the converters at code 1.

| Figure | ss, -40 C | ff, 125 C, 1.71 V | ss, low R and C | ff, high R and C | Outcome |
|---|---|---|---|---|---|
| qdiv2_quad_error_ps | 1.2 | 4.2 | 16.5 | 7.6 | met |
| qdiv2_complement_skew_ps | 12.2 | 2.0 | 9.4 | 8.8 | met |
| qdiv2_duty_pct (I, Q) | 49.65, 49.66 | 49.86, 49.87 | 49.79, 49.76 | 49.76, 49.81 | met |
| qdiv2_fmin_mhz / qdiv2_fmax_mhz | 10 / 800 | 10 / 800 | 10 / 800 | 10 / 800 | met; both ends of the list tried |

qdiv2 holds no resistor or kit capacitor, so the passives crossings change only its loads and read as the plain corners do.

## Oscillator, loop filter, output buffer and dividers

Each block's shortest bench was run once outside CI at four crossings that the specification's ranges allow beyond the three signoff corners.

| Case | Transistors | Temperature | Supply | Resistors and capacitors | IREF |
|---|---|---|---|---|---|
| slow and cold | ss | -40 C | 1.71 V | high | 18 uA |
| fast and hot, low supply | ff | 125 C | 1.71 V | low | 22 uA |
| ss with low R and C | ss | 125 C | 1.71 V | low | 18 uA |
| ff with high R and C | ff | -40 C | 1.89 V | high | 22 uA |
| ss at the high supply | ss | 125 C | 1.89 V | high | 18 uA |

The last case was added for the band switches, whose on-resistance is highest when slow and hot
while a high supply speeds the ring. Only the oscillator's `tuning` bench has run there so far
(`--at vdd=1.89`), which also reads the loop_filter's levels and the pd's window. The first two ran through `signoff sim` with `--at` (the `tuning` bench) or through `esparl.dev` with `--temp` and `--vdd` (the block benches). For the last two we wrote the dev header by hand, as `esparl.dev` does, with the corner's own transistors, temperature and supply but the opposite resistor and capacitor corner. Every run used the ngspice start-up file that signoff uses, which selects HSPICE compatibility mode. Note that without it the ring runs 2 to 4% faster, so figures from `esparl.dev` alone do not match signoff's. Every figure is from the schematic with wire loads and junction areas, after the changes of this round.

### vco: range over the VSET span

The oscillator's shortest bench is `tuning`. It reads the forced VSET levels from the
loop_filter, the converter's 1% window from the pd, and each band at four levels between the
VSET low and high levels. The figures below are of the drawn oscillator (seventh drawing, with
the reference chain in three copies, extracted by Magic, capacitance only, fingers merged) with
every other block's schematic, from `signoff sim signoff/esparl.toml tuning --corner X` with
`--at` for the temperature and supply crossings, and from `python3 -m esparl.bench tuning` in an
`esparl.dev` run folder whose header takes the opposite resistor and capacitor corner for the
last two. They ran on commits 325be73 to bb83010, whose oscillator and filter are the same.

| Case | range_low_ghz | range_high_ghz | Least overlap_pct | Least band_step_pct | vco_kvco_spread_pct | VSET span (V) | 1% window (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.337 | 1.555 | 53.8 (bands 1 and 2) | 3.69 (bands 14 and 15) | 5.5 | 0.675 to 1.125 | 0.285 to 1.465 |
| ss | 0.245 | 1.175 | 42.5 (bands 1 and 2) | 4.06 (bands 14 and 15) | 6.1 | 0.641 to 1.069 | 0.340 to 1.340 |
| ff | 0.496 | 2.095 | 61.5 (bands 1 and 2) | 3.34 (bands 14 and 15) | 6.4 | 0.709 to 1.181 | 0.255 to 1.580 |
| ss, -40 C | 0.175 | 1.128 | 51.8 (bands 0 and 1) | 4.15 (bands 14 and 15) | 6.8 | 0.641 to 1.068 | 0.250 to 1.415 |
| ff, 125 C, 1.71 V | 0.517 | 1.726 | 48.9 (bands 3 and 4) | 3.24 (bands 14 and 15) | 8.2 | 0.640 to 1.067 | 0.355 to 1.320 |
| ss, 125 C, 1.89 V | 0.280 | 1.351 | 44.3 (bands 1 and 2) | 4.07 (bands 14 and 15) | 5.1 | 0.710 to 1.183 | 0.335 to 1.515 |
| ss, low R and C | 0.379 | 1.285 | 49.6 (bands 3 and 4) | 3.17 (bands 14 and 15) | 10.9 | 0.639 to 1.065 | 0.340 to 1.325 |
| ff, high R and C | 0.303 | 1.833 | 47.7 (bands 0 and 1) | 4.10 (bands 14 and 15) | 6.2 | 0.710 to 1.184 | 0.265 to 1.585 |

The limits are the specification's (range_low_ghz at most 0.6, range_high_ghz at least 1.0, every
overlap at least 15%) and the locked row's 1% for every band step. Every row holds at every
case. The layout's own targets, 10% inside the range limits because capacitance-only
extraction reads fast, hold too: band 0 at the VSET high level keeps at least 1.1 GHz (1.1276 GHz
at ss and -40 C is the least, 1.1749 GHz at ss) and the slowest band at the VSET low level stays
under 0.54 GHz (0.5166 GHz at ff, 125 C, 1.71 V is the most, 0.4962 GHz at ff). The ranges moved
by under 0.6% from the sixth drawing's. The Kvco spread over the span fell at every slow case (at
ss from 12.4% to 6.1%, at ss and -40 C from 11.5% to 6.8%), and it stays under the plan's 15%
everywhere. We did not trace why. PB and NB are three times stiffer now, and the note on Kvco
compression once found PB's settling in this reading.

Before it was drawn, the schematic oscillator with wire loads gave the figures below over the
same span (band 0 at ss had to reach 1.35 GHz on the schematic).

| Case | range_low_ghz | range_high_ghz | Smallest overlap_pct | vco_kvco_spread_pct | VSET span (V) | 1% window (V) |
|---|---|---|---|---|---|---|
| tt | 0.371 | 1.858 | 47.7 (bands 0 and 1) | 4.5 | 0.675 to 1.125 | 0.285 to 1.465 |
| ss | 0.276 | 1.417 | 31.2 (bands 0 and 1) | 5.1 | 0.641 to 1.069 | 0.340 to 1.340 |
| ff | 0.530 | 2.407 | 50.9 (bands 1 and 2) | 5.5 | 0.709 to 1.181 | 0.255 to 1.580 |
| ss, -40 C | 0.204 | 1.562 | 27.7 (bands 0 and 1) | 12.2 | 0.641 to 1.068 | 0.250 to 1.415 |
| ff, 125 C, 1.71 V | 0.534 | 1.784 | 44.5 (bands 1 and 2) | 7.9 | 0.640 to 1.067 | 0.355 to 1.320 |
| ss, low R and C | 0.438 | 1.528 | 42.5 (bands 3 and 4) | 9.7 | 0.639 to 1.065 | 0.340 to 1.325 |
| ff, high R and C | 0.315 | 2.144 | 40.7 (bands 0 and 1) | 7.8 | 0.710 to 1.184 | 0.265 to 1.585 |

Every range row held at every crossing then too. At ss and -40 C band 0 gained 12.2% less over
the lowest third of the span than at its middle (15.2% over the lowest fifth in a five-level run).

### loop_filter

The levels track the supply (3/8, 1/2 and 5/8 of VDDA). `lf_leak_pa` is the worst net leakage into VC1 and VCTRL over 0.6 to 1.2 V with VSET = 0, and `lf_leak_span_pa` the worst between the measured VSET low and high levels, where the loop locks after trim.

| Figure | ss, -40 C | ff, 125 C, 1.71 V | ss, low R and C | ff, high R and C | Outcome |
|---|---|---|---|---|---|
| lf_settle_ns | 136.1 | 80.9 | 91.2 | 104.8 | met (160, 8 reference cycles) |
| lf_level_low_v / lf_level_high_v | 0.641 / 1.068 | 0.640 / 1.067 | 0.639 / 1.065 | 0.710 / 1.184 | met, inside the window |
| lf_leak_pa | 0.019 | 245 | 2.63 | 0.28 | 245 pA at 1.2 V when hot, outside the span |
| lf_leak_span_pa | 0.014 | 8.7 | 0.57 | 0.077 | met, about 0.1 ps of lock point at the smallest Icp |
| lf_ladder_off_na | 0.002 | 20.8 | 10.2 | 0.009 | no limit; mostly the lvt select devices when hot |
| lf_c1_pf / lf_r1_kohm | 36.0 / 21.9 | 28.4 / 18.2 | 28.4 / 17.9 | 36.0 / 22.3 | as the R and C corners give |

At the corners `lf_settle_ns` is 97.2 (tt), 134.4 (ss) and 69.4 (ff), and `lf_leak_span_pa` stays under 0.6 pA. The DC sweep no longer falls back to gmin stepping when cold (note on the cold DC convergence).

The drawn filter's own row, the shift of its two upper poles from the schematic to the
extraction, ran at the same four crossings on its merged extraction (commit 4271973) and read
-5.17 to -5.67%, inside the row's 10% (the drawn loop filter, section Crossings).

### out_buffer

The block bench drives IN from a copy of the oscillator's squaring inverter (lvt, 2/0.35 and 1.03/0.15 um) fed with R1-like ramps, with div2, the top's 4 fF and the drawn oscillator's own OUT wiring on IN and 100 fF on CLKOUT. It trims its source until IN reads 50.0 +/- 0.1%, so `out_duty_pct` is what a 50% input leaves at CLKOUT. Each case was run alone through `esparl.dev`, for example

    eval "$(python3 -m esparl.dev ss --dir build/dev/ob_ss_cold --temp -40)" && python3 -m esparl.blocks.out_buffer

Every figure is from the schematic buffer with wire loads and junction areas, with the output devices' inner strips shared.

| Figure | tt | ss | ff | ss, -40 C | ff, 125 C, 1.71 V | ss, 125 C, 1.89 V | Outcome |
|---|---|---|---|---|---|---|---|
| out_duty_pct | 49.88 | 48.91 | 50.36 | 49.81 | 49.29 | 49.39 | within 1.1 points of the input |
| out_in_rise_ps / out_in_fall_ps | 130 / 102 | 157 / 116 | 109 / 95 | 130 / 96 | 140 / 115 | 149 / 115 | IN's edges, 20 to 80% |
| out_rise_ps | 81.0 | 96.1 | 67.6 | 105.4 | 77.2 | 85.1 | about 80 ps at tt |
| out_power_mw | 0.503 | 0.460 | 0.551 | 0.448 | 0.469 | 0.566 | 0.6 mW budget at tt |

The widths were fitted with the older squaring inverter in front (1.68/0.84 um, standard threshold), whose edges were nearly equal. There the buffer stayed within 0.51 points of its input at every case (49.54 to 50.51%). The lvt squaring inverter rises 30 to 40 ps slower than it falls, which moves the buffer's own contribution down by up to 1.1 points at ss. Neither the buffer nor its bench holds a kit resistor or capacitor, so the two passive crossings give the ss and ff figures and were not run. The three-stage chain that this one replaced read 49.08% (ff) to 53.24% (ss) on the bench with the older driver (note on the duty over the corners).

#### Chain duty run

The chain duty run puts the drawn oscillator's extraction (Magic, capacitance only, with its fingers merged) in front of out_buffer and div2, with div345 behind div2 at N = 20, the top's wire loads between them and 100 fF on CLKOUT. It picks the band by bisection at VCTRL = VDDA/2, then VCTRL from two probes, and reads 40 cycles of one final run, which must land within 3% of 1.0 GHz. A missing edge, a band out of order or a frequency off target fails the run. One case takes about a minute of CPU:

    make duty-chain CORNER=ss TEMP=-40
    make duty-chain CORNER=ff RES=high CAP=high

`VDD` moves the supply in the same way. The make target builds the merged netlist first and then runs `python3 -m esparl.blocks.duty_chain`. The table below is from the sixth drawing of the oscillator (the ring with the 40 ps band switches and the lvt squaring inverter) and the four-stage out_buffer (schematic), all eight cases run at once on one machine. CLKOUT follows OUT, so the last duty column is what the buffer adds. There is no mismatch in these runs. The duty bench runs the same circuit under the kit's mismatch (`doc/duty.md`).

| Case | Band | VCTRL (V) | f (GHz) | OUT duty (%) | CLKOUT duty (%) | CLKOUT - OUT | OUT rise / fall (ps) | CLKOUT rise (ps) | out_buffer power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 0.931 | 1.0009 | 50.26 | 50.07 | -0.19 | 134 / 99 | 81.0 | 0.504 |
| ss | 1 | 0.942 | 1.0010 | 50.51 | 49.35 | -1.15 | 164 / 117 | 96.1 | 0.460 |
| ff | 6 | 0.910 | 1.0016 | 50.13 | 50.39 | +0.27 | 109 / 89 | 67.6 | 0.552 |
| ss, -40 C | 0 | 0.879 | 1.0015 | 50.18 | 49.78 | -0.40 | 142 / 97 | 105.4 | 0.449 |
| ff, 125 C, 1.71 V | 6 | 0.908 | 1.0013 | 50.00 | 49.21 | -0.79 | 144 / 109 | 77.2 | 0.470 |
| ss, 125 C, 1.89 V | 2 | 1.016 | 1.0012 | 50.48 | 49.81 | -0.66 | 156 / 116 | 85.1 | 0.567 |
| ss, low R and C | 2 | 0.854 | 1.0013 | 50.57 | 49.40 | -1.16 | 161 / 114 | 96.1 | 0.460 |
| ff, high R and C | 3 | 0.940 | 1.0012 | 50.14 | 50.50 | +0.36 | 112 / 93 | 67.6 | 0.551 |

CLKOUT reads 49.21 to 50.50% at every corner and crossing, inside 48.5 to 51.5%, and OUT itself 50.00 to 50.57%. On the fifth drawing (commit efc32fc, the standard-threshold squaring inverter on R1's slow edge) the same run with the same buffer gave OUT 52.2 to 56.8% and CLKOUT 52.7 to 57.0%, and the three-stage buffer before it gave CLKOUT 45.0 to 47.6%. Under the kit's mismatch, eight seeds at tt, ss, ff and the two temperature crossings read CLKOUT at 48.20 to 51.00% (`doc/duty.md`).

### div2 and div345

Neither divider holds a kit resistor or capacitor, so the passive crossings are the ss and ff corners and were not run again.

| Figure | ss, -40 C | ff, 125 C, 1.71 V | Outcome |
|---|---|---|---|
| div2_fmax_ghz | 2.5 | 4.0 | met, above 1.2 times band 0 at the VSET high level (1.88 and 2.14 GHz) |
| div2_duty_pct / div2_skew_ps | 50.3 / 5.5 | 50.0 / 4.2 | met |
| div345_duty_pct (3, 4, 5) | 50.43, 50.35, 50.24 | 49.49, 50.05, 49.69 | met (50 +/- 2) |
| div345_fmax_ghz | 1.38 | 2.12 | met, above half of band 0 at the VSET high level |
| div345_count_ok / div345_start_ok | 1 / 1 | 1 / 1 | met |
