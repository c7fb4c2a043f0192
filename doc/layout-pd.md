# The drawn phase detector

The phase detector `pd` (the AND gates and their steered, cascoded converter) is drawn by
`layout/pd.py` from the sizes of `analog/pd.spice`, which has lost its estimated wire loads.
`python3 layout/pd.py build/layout/pd.gds` writes the GDS (never committed), and `make layout`,
`make extract` and `make merge` handle it with the oscillator. The analog configuration
`signoff/pd.toml` holds it to drc, lvs and pex and judges its one row, the lock point
`pd_lockpoint`, on Magic's extraction at every corner. The models configuration names the merged
extraction `build/merged/pd.spice`, so every bench there simulates the drawn detector.

![The drawn blocks side by side](plots/blocks_layout.png)

`make layout-plot` draws this plot of every drawn block from its GDS with `scripts/plot_layout.py`.

## Floorplan

The converter's PMOS row hangs from the VDDA rail along the top. Its three mirror devices
(`xpr1`, `xpc1`, `xpu1`, each 48/4 um in four fingers) stand side by side in the middle, the
reference and copy branches' switches and cascodes at the left, and the UP branch's at the
right. The NMOS row stands on the VSS rail along the bottom: the 0.35 um poly resistor `xrn`,
the two mirror devices `xnr1` and `xnd1` side by side, the NMOS cascodes, and the DN switches
`xnd2` and `xnd4` last. The gate logic follows them under the right end of the PMOS row, nine
columns of one NMOS under one PMOS that share a gate net, with the PMOS under a VDDD rail and
well of their own. Every device is drawn with the kit primitives in `layout/kit.py`, fingers
upright and at its schematic size.

Nets that stay in one row (the mirror gate IPD, the branch nodes `pr_s` to `pu_d`, `ng`,
`nr_s` to `nd_d`) run on metal 3 over their row's devices. The mirror gates `ng` and IPD keep
clear of the rows that carry switched nodes. A channel of four rows between the converter's rows
carries VSS, `nc`, VDDA, VCP, `up_b` and `up`. The logic's own three rows carry `dn`, `qe`,
`up`, `qe_b`, `dn_b` and `up_b`, and each input (I, Q, REFL, LOOP_EN) joins its two gates
straight up its column on metal 2, where it is labelled. IPD is labelled on metal 3 at the left
edge, VCP at the right, and the supplies on their metal 1 rails.

The logic sits beside the DN switches and under the UP switches because the lock point depends
strongly on the wiring of the pulse nets. On the first drawing a trial added 5 fF to one net at a
time at tt. Each fF on `qe` moved the lock point by -10.2 ps, on `dn` by +7.5 ps, on `dn_b` by
-5.5 ps and on `up_b` by -2.9 ps, while the mirror gates and the switched source nodes moved it
by at most 1.5 ps a fF. The first drawing missed the row at ss (note on the first drawing).

| Figure | Value | Run |
|---|---|---|
| Area, layout's bounding box | 2793.8 um2 | `signoff run signoff/pd.toml` at 228212b (`pd.area_um2`) |
| Extracted wiring, capacitance only | 387.9 fF | the same run (`pd.wiring_fF`) |
| Devices | 63 MOS fingers as 37 devices, one resistor | `make merge` at 228212b |

The same run gave SIGNOFF PASS: drc, lvs, pex and the row at tt, ss and ff.

## The row

`esparl/benches/pd.py` runs the block bench's charge sweep alone (seven REF phases, each held for
two cycles, VCP held at 0.9 V, mid code 11) on the extracted detector, with the bias block and
ref_buffer beside it from their own netlists and the kit cells that ref_buffer uses. It took
10.8 s of ngspice CPU at tt. The limit is the plan's 100 ps for converter mismatch and stop
paths.

| Corner | pd_lockpoint_ps, extracted | Run |
|---|---|---|
| tt | -16.19 | `signoff run signoff/pd.toml` at 228212b |
| ss | -58.11 | the same |
| ff | 3.82 | the same |

## Block figures, schematic and extracted

Each column is the pd block bench (`esparl/blocks/pd.py`, every figure) in a run folder that
`esparl.dev` set up for the corner, at 228212b. "Schematic" is `analog/pd.spice` of b84540d, with
its wire loads; "extracted" is `build/merged/pd.spice` of the second drawing. Every other block is
its schematic in both.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| vctrl_low_v / vctrl_high_v | 0.285 / 1.465 | 0.285 / 1.465 | 0.34 / 1.34 | 0.34 / 1.34 | 0.255 / 1.58 | 0.255 / 1.58 |
| pd_mismatch_pct | 0.464 | 0.464 | 0.534 | 0.535 | 0.436 | 0.435 |
| pd_gain_ratio | 0.998 | 0.995 | 0.997 | 0.993 | 0.997 | 0.996 |
| pd_lockpoint_ps | -1.0 | -16.0 | -27.0 | -57.1 | 5.6 | 3.3 |
| pd_lockpoint_shift_ps (30%, 70%) | -1.2, -0.8 | -4.5, -2.5 | -0.3, -0.6 | -1.9, -2.0 | -1.5, -1.0 | -0.7, -0.6 |
| pd_mirror_settle_ns (codes 0, 4, 11, 16, 31) | 412, 125, 70, 86, 65 | 423, 128, 70, 88, 66 | 519, 151, 84, 105, 78 | 532, 155, 84, 107, 80 | 333, 104, 59, 71, 51 | 341, 107, 60, 72, 52 |
| pd_power_uw | 169.3 | 174.8 | 145.1 | 150.2 | 195.2 | 201.3 |
| pd_ripple_uv | 2175 | 1644 | 2410 | 1921 | 2466 | 1941 |

The window, the DC mismatch and the mirror settling barely move, since the extraction adds
little to the static nodes' own load. The lock point moves by -15 ps at tt and -30 ps at ss, as
the gate logic's nets carry more than their estimated loads. The mirror settling at code 0 was
already over the 160 ns release hold on the schematic (note on mirror settling).

`signoff sim signoff/esparl.toml blocks --corner X` stopped in the loop_filter bench ("a trace is
still moving at the end of the run") with pd drawn at tt, ss and ff, and equally at tt at b84540d
before any of this work. At tt VCTRL still moved by 1.27 mV over the run's last 40 ns, where the
bench allows 0.5 mV.
A run of the loop_filter bench alone at tt through `esparl.dev` fails in the same way with the
oscillator's schematic or its extraction, so the blocks bench printed no pd figures, and the
table above comes from the pd bench alone.

## Crossings

The row's bench ran once at each crossing of the crossing runs document, on Magic's extraction,
at 228212b. The first two came from `signoff sim signoff/pd.toml pd --corner ss --at temp=-40`
and `--corner ff --at temp=125 --at vdd=1.71`, and all four from an `esparl.dev` header with the
crossing's transistors, temperature, supply, resistor and capacitor corner. Both gave the same
figures where they overlap. The schematic column is the same bench on `analog/pd.spice` of
b84540d.

| Crossing | Schematic (ps) | Extracted (ps) | Outcome |
|---|---|---|---|
| ss, -40 C, 1.71 V | -13.9 | -35.3 | met |
| ff, 125 C, 1.71 V | 5.8 | -10.2 | met |
| ss, 125 C, 1.71 V, low R and C | -37.8 | -71.4 | met, the least margin (29 ps) |
| ff, -40 C, 1.89 V, high R and C | 4.2 | 3.8 | met |
