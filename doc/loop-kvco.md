# The loop model against the ring

The loop bench closes Esparl at N = 20 and runs it at the band and ICP code that esparl_ctrl
would set there. Its preparation fits the model's lock case from the same block runs that the
model bench reads (the pd's DC window and converter curves, the loop_filter's elements and VSET
levels, the bias DAC's 32 codes and the vco bands across the window) and then trims on that
case as the controller does: the search keeps the band whose count at VSET mid is nearest 256
(128 reference cycles), the trim moves the band by one until the counts at mid and at the level
on the target's side bracket 256, and ICP + 1 = round(TRIM_K / chord) with TRIM_K read from
`rtl/esparl_ctrl.sv` (243). The counts are the model's mean counts, so a start-up's own chord can
differ from them by one count. The band table spans the model bench's tuning window, the pd
window widened where it does not hold every VSET level with 50 mV to spare. At tt, ss and ff it
is the pd window itself, so the band runs are the previous head's to the last digit.

The settling runs and the transistor check run at that band and code. The model that
`model_error_pct` compares with the start from REF 2 ns late is the fitted case's own loop at
the same code (`esparl.fit.loop_for`), with the DAC's measured currents split by the pd's UP/DN
ratio and scaled by the converter curves at the lock point, which is the loop whose bandwidth and
margin the model bench signs. Before this change the bench chose the code whose bandwidth in a
model of its own (nominal currents, IREF/10 a code) lay nearest 2.1 MHz, and ran in the band
whose curve met 1.0 GHz nearest the middle of the pd window.

## Oscillator gain

The settling runs' behavioural oscillator and the model take their tuning curve from one band
table, so an error in that table cannot show in `model_error_pct`. The transistor check measures
the ring itself: two 60 ns preruns on transistors, at the lock point's VCTRL and 30 mV lower,
give the ring's chord, and the bench prints the chord of the model's f(V) over the same two
voltages beside it. `kvco_error_pct` is the magnitude of their difference in percent of the
model's chord, and `kvco_signed_pct` the same with its sign. The plan's row `kvco_agreement`
bounds the magnitude at 10%.

A chord is compared with a chord because the table's knots lie 0.25 V apart. Its slope at one
point reads differently depending on how it is taken (at the ss lock point of an earlier
drawing, 502 MHz/V from the knot gradients and 557 MHz/V from the interpolated segment, against
535 MHz/V on the ring), and the two readings differ by about the row's limit. A chord of 30 mV
inside one segment is that segment's slope, which is what the model and the behavioural
oscillator actually use.

## Figures

`taskset -c 4-7 signoff sim signoff/esparl.toml loop --corner C` at commit fa24166, one corner
at a time on this 8-core machine, against the previous head b84540d run the same way from a
clean copy straight after. The settling runs have the oscillator and dividers behavioural
(fitted to the extracted oscillator's band) and the other blocks on their schematics; the
transistor check has the extracted oscillator and the other schematics. The runs of b84540d
print the datasheet's loop figures to the last digit.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, fa24166 (b84540d) | 3 (3) | 1 (0) | 6 (6) |
| VCTRL at lock (V) | 0.9397 (0.9397) | 0.9567 (0.7295) | 0.9125 (0.9125) |
| trim counts at mid and on the target's side | 249.60, 285.73 | 243.43, 269.88 | 262.00, 216.85 |
| chord, TRIM_K / chord | 36.13, 6.725 | 26.45, 9.188 | 45.15, 5.382 |
| ICP code | 6 (6) | 8 (6) | 4 (5) |
| fitted loop -3 dB (MHz), margin (deg) | 2.20, 62.8 | 2.42, 61.4 | 1.67, 61.5 |
| `kvco_ring_mhz_v` (transistor check, extracted oscillator) | 654.07 | 505.54 | 747.15 |
| `kvco_model_mhz_v` (model, extracted oscillator's band table) | 627.44 | 483.26 | 749.78 |
| `kvco_error_pct` (limit 10) | 4.24 | 4.61 | 0.35 |
| `kvco_signed_pct` | +4.24 | +4.61 | -0.35 |
| `model_error_pct` (limit 20) | 5.90 (5.96) | 6.14 (7.19) | 5.17 (4.82) |
| `static_error_ps` | -20.93 to -18.57 (-20.93 to -18.57) | -51.74 to -46.13 (-40.37 to -31.40) | -2.75 to 0.91 (9.86 to 12.80) |
| `static_spread_ps` | 2.36 (2.36) | 5.61 (8.96) | 3.66 (2.94) |
| `phase_error_ps` (limit 300 at ss) | 142.24 (142.24) | 157.59 (146.21) | 145.91 (155.97) |
| `fd_charge_fc` (limit 5) | 0.000136 to 0.000270 (0.000136 to 0.000269) | 0.000154 to 0.000367 (0.000194 to 0.000409) | 0.000025 to 0.000047 (0.000031 to 0.000279) |
| `locked`, `start_locked`, `static_settled` | 1, 1, 1 (1, 1, 1) | 1, 1, 1 (1, 1, 1) | 1, 1, 1 (1, 1, 1) |
| `check_count_ok`, `check_sign_ok` | 1, 1 (1, 1) | 1, 1 (1, 1) | 1, 1 (1, 1) |
| `pd_offset_sigma_ps` | 40.44 (40.44) | 35.28 (35.28) | 47.72 (47.72) |
| `power_mw` (limit 10 at tt) | 2.5426 (2.5426) | 2.1398 (1.9137) | 3.1031 (3.1259) |
| `power_vco_mw` | 1.6196 (1.6196) | 1.2662 (1.0738) | 2.1329 (2.1320) |
| `power_pd_mw`, `power_fd_mw` | 0.1021, 0.0637 (the same) | 0.1110, 0.0675 (0.0879, 0.0552) | 0.0864, 0.0563 (0.1019, 0.0646) |

The other blocks' power moved by under 0.5%, except the bias block and the loop_filter, which
draw under 12 nW and moved by up to 5%. Every row that the loop bench feeds is met at every
corner, `kvco_agreement` included.

At tt the trim sets the code that the bench chose before. The settling runs then differ only
where the fitted model plans their hand-offs, and every figure but the model comparison agrees
within 0.01 ps and 0.6% of the FD charge. At ss the search keeps band 1, whose count at VSET mid
(243.43, or 60.86 over the search's 32 cycles) lies nearer the target than band 0's (273.14, or
68.29), and the trim sets ICP 8 there (`scripts/loop_trim.py` under `esparl.dev` at ss, commit
e186466, gives each band's counts). Band 1 over 32 cycles counts 60 or 61 and band 0 68 or
69, so band 1 is at least as near at every start phase and the search keeps it, having tried it
first. The old bench ran band 0 at 0.7295 V with ICP 6. The loop now locks 0.227 V higher, where
the ring draws 0.19 mW more, and the three starts settle at -46.1, -47.9 and -51.7 ps against
-31.4, -40.4 and -34.7 ps (REF 2 ns late, 8 ns early and 8 ns late), with a spread of 5.6 ps
against 9.0. At ff the trim sets ICP 4 in the same band, one code under the old choice, and the narrower loop
settles the three starts within 4 ps of zero (9.9 to 12.8 ps before) with less FD charge.

## CPU

From the bench's own notes (ngspice CPU by part) and `/usr/bin/time` around each `signoff sim`:

| Corner | Preparation (s) | Settling starts (s) | Transistor check (s) | Seeds (s) | All ngspice (s) | User + system (s) | Wall |
|---|---|---|---|---|---|---|---|
| tt, fa24166 | 33 | 636 | 104 | 32 | 806 | 818.5 | 5 min 14 s |
| tt, b84540d | 22 | 710 | 117 | 35 | 884 | 901.4 | 7 min 11 s |
| ss, fa24166 | 21 | 654 | 96 | 30 | 800 | 813.2 | 5 min 54 s |
| ss, b84540d | 20 | 711 | 107 | 32 | 870 | 884.7 | 6 min 9 s |
| ff, fa24166 | 50 | 781 | 130 | 33 | 994 | 1,004.7 | 6 min 22 s |
| ff, b84540d | 38 | 707 | 128 | 35 | 908 | 923.7 | 5 min 34 s |
| ff again, e186466 | 50 | 760 | 120 | 34 | 964 | 976.6 | 6 min 6 s |
| ff again, b84540d | 34 | 783 | 155 | 43 | 1,015 | 1,027.4 | 6 min 0 s |
| three corners, fa24166 | 104 | 2,071 | 330 | 95 | 2,600 | 2,636.4 | |
| three corners, b84540d | 80 | 2,128 | 352 | 102 | 2,662 | 2,709.8 | |

The three corners together took 0.977 of the previous head's ngspice CPU, and 0.969 with the
second ff pair (e186466, whose decks are fa24166's, then b84540d, straight after the first
pair). At tt both commits ran the same band, code and run lengths and the pair still differs by
9%, and the two ff pairs read 1.09 and 0.95, so one pair resolves the bench's CPU to about 10%. The preparation costs 1 to 16 s more a corner (the VSET
levels and the DAC's codes). At ff the settling starts plan longer runs (120, 165 and 205 cycles
against 103, 133 and 172, 354 cycles at reltol 1e-4 against 307), because ICP 4 leaves a slow
mode of 28 to 32 cycles in the model's response where ICP 5 left 14. At ss band 1 with ICP 8
plans 97, 182 and 253 cycles against 105, 184 and 255. Counted in cycles at reltol 1e-4 the three
corners run 4% more than before, which the pairs above cannot resolve.

## A tuning table too steep

To show that the row catches a wrong table, a copy of the project outside the repository was
given a band table 1.3 times steeper about 1.0 GHz, so that every band's lock voltage stays
where it was. The patch scales the table where the loop bench builds its lock case, so the
settling runs, the trim and the model all read the steeper curve while the transistor check
reads the ring:

```diff
--- a/esparl/fit.py
+++ b/esparl/fit.py
@@ -364,6 +364,7 @@ def lock_case(table, lf, bias, up_dn_ratio, converter, f_ref=F_REF):
     bands = {}
     for band, (volts, freqs) in table.items():
         volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
+        freqs = 1.0e9 + 1.3 * (freqs - 1.0e9)
         order = np.argsort(volts)
         bands[str(int(band))] = [volts[order].tolist(), freqs[order].tolist()]
     if not bands:
```

The copy was made and run as follows (the built oscillator's GDS and merged netlist copied
from the worktree, after `make merge` there):

    mkdir -p /tmp/kvco13/esparl && git archive fa24166 | tar -x -C /tmp/kvco13/esparl
    mkdir -p /tmp/kvco13/esparl/build && cp -r build/layout build/merged /tmp/kvco13/esparl/build/
    cd /tmp/kvco13/esparl && patch -p1 < kvco13.patch    # the diff above
    taskset -c 4-7 signoff sim signoff/esparl.toml loop --corner tt

It ended "row kvco_agreement, missed on the schematic: 19.8108 % (at most 10) at tt", with every
other row met:

| Figure at tt | Clean | Table 1.3 times steeper |
|---|---|---|
| VCTRL at lock (V) | 0.9397 | 0.9397 |
| chord, ICP code | 36.13, 6 | 46.97, 4 |
| `kvco_ring_mhz_v`, `kvco_model_mhz_v` | 654.07, 627.44 | 654.08, 815.67 |
| `kvco_error_pct` | 4.24, met | 19.81, missed |
| `model_error_pct` | 5.90, met | 7.84, met |
| `static_error_ps` | -20.93 to -18.57 | -62.49 to -60.43 |
| `locked` | 1 | 1 |

The model comparison stays well inside its 20% with the wrong table, because the settling runs'
oscillator carries the same error as the model, so only the ring's own chord finds it.
