# Planted faults

Each `[[fault]]` entry is a slip that a designer could make, kept as a patch in `tests/faults/`. Signoff applies the patch to a copy of the project and its build, reruns the named check, and counts the fault as caught when a check that passes on the clean copy fails on the patched one. A patch is only ever applied to such a copy.

| Fault | Configuration | File patched | Slip | Check that must fail |
|---|---|---|---|---|
| `logic_trim_side` | `signoff/esparl.toml` | `rtl/esparl_seq.sv` | the trim's side count taken at the VSET level away from the target | `spec:logic_failures` |
| `vco_switch_gate` | `signoff/vco.toml` | `layout/vco.py` | the gate stub of one band switch left out of the drawing | `lvs` |
| `bias_reference_count` | `signoff/esparl.toml` | `analog/bias.spice` | the bias reference branch with six mirror units where it needs ten | `spec:bandwidth` |
| `filter_c2_width` | `signoff/esparl.toml` | `analog/loop_filter.spice` | C2's width written 2.091 um for 20.91 um | `spec:reference_spur` |
| `fd_up_drop` | `signoff/fd.toml` | `layout/fd.py` | UP's metal 4 connection stopped short of the VDDA channel | `lvs` |
| `filter_vctrl_head` | `signoff/loop_filter.toml` | `layout/loop_filter.py` | the via from R3's VCTRL head to the spine left out of the drawing | `lvs` |

A row's fault reruns that row's bench at each of the row's corners, so the two circuit faults are aimed at the short benches (model and spur) and never at the loop bench.

## Bias reference count

The bias and the loop filter are drawn, and the models configuration simulates their
extraction, so these two faults carry a `build` that redraws the patched block from its
schematic, extracts it with `signoff extract` and merges it. The bias drawing lays its mirror
units in one array whose ends are source strips, so the patch now takes four of the ten
reference units away (five would leave the array's parity unbalanced in the drawing's
ordering). With six units each carries about 1.7 times its current: on the drawn bias,
`signoff sim signoff/esparl.toml model --corner tt` on a patched copy of the head after the
bias was drawn read a bandwidth of 3.65 to 4.01 MHz and a phase margin of 56.5 to 57.9 deg,
so the bandwidth row fails at tt. The five-unit figures below are those of the schematic bias.

With five units in the reference branch, each unit runs at about 4 uA and every unit of the converter DACs copies it, so the pd and FD currents are about twice their codes' values (1.98 and 1.92 times at ss in the fitted model's case). The trim cannot absorb this. It sets ICP + 1 = round(TRIM_K / chord) from DIVCLK counts alone, with TRIM_K fixed in `esparl_ctrl`, so in every case it picks the same band and ICP as on the clean copy (ICP 5 or 6 at tt, 6 to 8 at ss, 4 at ff) and the bandwidth doubles with the current.

| Corner | bw_mhz, clean | bw_mhz, patched | pm_deg, clean | pm_deg, patched |
|---|---|---|---|---|
| tt | 2.04 to 2.23 | 4.52 to 4.86 | 62.5 to 62.9 | 52.8 to 54.4 |
| ss | 2.25 to 2.59 | 4.57 to 5.03 | 59.9 to 61.4 | 45.8 to 48.9 |
| ff | 1.67 to 1.73 | 3.66 to 3.83 | 61.5 to 61.7 | 59.1 to 59.5 |

The bandwidth row (1 to 3 MHz) fails at every corner, where every N is outside it, and the phase margin row fails at ss as well. Every case locked in both copies (lock_us 11.9 to 13.6 us). The figures come from the model fitted to the block benches (schematic blocks, extracted oscillator), each range over N = 12, 16 and 20 and eight start phases, from `signoff sim signoff/esparl.toml model --corner C` at tt, ss and ff on commit 853111a (TRIM_K 242) and on a copy of it with the patch applied. On commit fd590e7, with TRIM_K 193, the clean loop sat at 1.34 to 1.39 MHz at ff and the patched one at 2.78 to 2.91 MHz, so the row held there and failed at tt and ss alone.

## C2 width

C2 holds the detector's pulses at VCP. At a tenth of its area the ripple that reaches VCTRL at the reference frequency grows by 2.7 to 3.5 times, and the spur rises with it, since the spur bench reads it against the extracted oscillator's Kvco at each N's lock point. The model bench was not run with this patch, because the spur row is its target.

| Corner | spur_ripple_uv, clean | spur_ripple_uv, patched | spur_dbc, clean (N = 12, 16, 20) | spur_dbc, patched (N = 12, 16, 20) |
|---|---|---|---|---|
| tt | 1480 | 4493 | -43.7, -41.5, -40.3 | -34.1, -31.8, -30.7 |
| ss | 1459 | 5045 | -45.3, -42.9, -42.7 | -34.5, -32.1, -31.9 |
| ff | 1842 | 4899 | -41.4, -39.0, -37.3 | -32.9, -30.5, -28.8 |

The reference spur row (at most -32 dBc) fails at every corner with the patch, by 3.2 dB at ff. The figures come from the schematic pd and loop_filter with the extracted oscillator's Kvco, from `signoff sim signoff/esparl.toml spur --corner C` at tt, ss and ff on commit fd590e7 and on a patched copy.

## CPU

Each fault reruns its bench at three corners. In the runs above, measured with `/usr/bin/time -v` around `signoff sim`, the model bench took 157 to 232 CPU-seconds a corner on fd590e7 (tt 229, ss 157, ff 209 with the patch) and 185 to 213 on 853111a with the patch (tt 193, ss 185, ff 213) and the spur bench 92 to 130 (tt 95, ss 100, ff 130 with the patch). The two circuit faults therefore add about 15 CPU-minutes to the sign-off.
