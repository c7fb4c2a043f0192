# The drawn loop filter

The loop filter `loop_filter` is the second drawn block. `layout/loop_filter.py` draws it with
gdstk from the sizes of `analog/loop_filter.spice` on the primitives of `layout/kit.py`, and
`make layout` writes `build/layout/loop_filter.gds` (never committed). Signoff extracts it with
Magic, capacitance only. The analog configuration `signoff/loop_filter.toml` holds it to drc,
lvs and pex and judges its one row, the shift of the filter's two upper poles, on Magic's
netlist at every corner. The models configuration `signoff/esparl.toml` names the same GDS and
simulates the merged extraction `build/merged/loop_filter.spice` that `make merge` writes, as it
does for the oscillator. The schematic has lost its estimated wire loads, since the extraction
replaces them.

![The drawn blocks side by side](plots/blocks_layout.png)

`make layout-plot` draws this plot of every drawn block from its GDS with `scripts/plot_layout.py`.

## Floorplan

Bottom to top: the VSET ladder, the NMOS row on the VSS rail, a channel of 17 metal 3 rows, the
PMOS row under the VDDA rail, a band holding R3 and R1, and the capacitors. The ladder is sixteen
upright 5.73 um strips at 7.2 um pitch, two in parallel for each segment, joined head to head by
metal 1 bars that snake from the VSS end at the left to lad8 at the right. Its three taps climb
into the channel through gaps left in the NMOS row, and lad8 climbs to the 400 um ladder switch
(40 fingers of 10 um) at the right end of the PMOS row on three 1 um metal 2 straps.

The devices on VCTRL (`xdum_ct`, `xp_ct_l`, `xp_ct_m`, `xp_ct_h` and `xn_ct`) sit at the left end
of both rows, as far from the ladder switch as the block allows. VCTRL never enters the channel.
Their source bars meet a metal 2 spine that drops from R3's head past the left end of both rows,
which cut VCTRL's wiring from 13.9 to 10.2 fF (note "loop_filter layout: VCTRL's wiring in
the channel"). The devices on VC1 come next, then the select devices, the keeper and the decode.

R3 and R1 lie along the band, R3 from the spine and R1 ending at VCP beside C2. The sixteen C1
units of 31.47 um stand in a 4 x 4 array 0.84 um apart (capm spacing) on one metal 3 plate at
VSS, which also holds C2 (one 20.91 um unit) under the array's right half. Metal 4 straps join
the C1 top plates and drop to VC1's channel row at R1's VC1 head. A metal 3 strap down the right
edge joins the plate to the VSS rail.

The MIM units take 16,280 um2 of the block's 24,640 um2. The band is as tall as C2, so about
90 x 16 um above R1 and R3 stays empty. We kept it because R3 must run 81 um from VCTRL's devices
to VCP, and C2 can only sit at R1's VCP end.

| Port | Layer | Where |
|---|---|---|
| VCP | metal 1 | R1's VCP head in the band; metal 4 from there to C2 |
| VC1 | metal 3 | its channel row; metal 4 to the C1 top plates |
| VCTRL | metal 1 | R3's head at the top of the spine |
| VSET0, VSET1 | metal 3 | their channel rows |
| VDDA | metal 1 | the PMOS rail |
| VSS | metal 1 | the NMOS rail, which the capacitor plate joins |

## Checks

`signoff run signoff/loop_filter.toml` at commit ceaf02e: drc no violation (Magic and KLayout),
lvs matched uniquely (58 devices and 26 nets on each side after merging), pex 742.3 fF of wiring
(`loop_filter.wiring_fF`), the row `lf_pole_shift` met at tt, ss and ff, and the layout fault
`filter_vctrl_head` (R3's VCTRL head left off the spine) caught by lvs ("port VCTRL lacks 1
nfet_01v8_lvt source/drain, 2 pfet_01v8 source/drain, 3 pfet_01v8_lvt source/drain"). SIGNOFF
PASS. The area is 24,640 um2 (`loop_filter.area_um2`, the layout's bounding box of 128.9 x 191.1
um), reported and not bound. Since 4271973, where the runs below were made, the drawing changed
only in how C2 is drawn (from the schematic's width and length apart), and its GDS is the same
shape for shape. The first drawing's drc failures are in the note "loop_filter layout: rules the
first drawing missed".

## Upper poles

The loop_filter bench (`esparl/benches/loop_filter.py`) drives a unit AC current into VCP with
VSET = 0 and reads VCTRL from 1 kHz to 300 MHz, once with the schematic and once with the
netlist that signoff gives, in two runs at once. VCTRL is held at half the supply through 10
MOhm from VCP, whose pole sits near 0.5 kHz, and each run checks that VCTRL's operating point is
within 20 mV of that. The load on VCTRL is the drawn oscillator's merged extraction, enabled in
band 3 (where the chain duty run locks at tt), with the top level's 6 fF on VCTRL and 5 fF on
OUT. Bands 0 and 15 gave the same poles to five digits at tt. A rational function of one zero
over three poles is fitted between 10 kHz and 300 MHz (0.15% rms error), and the two largest
poles are compared. Each corner takes two AC runs of under 1 s of CPU.

| Corner | Schematic poles (MHz) | Extracted poles (MHz) | Lower pole shift (%) | `lf_pole_shift_pct` |
|---|---|---|---|---|
| tt | 7.287, 56.246 | 7.108, 53.077 | -2.46 | -5.63 |
| ss | 5.523, 45.237 | 5.402, 42.728 | -2.18 | -5.55 |
| ff | 9.631, 69.954 | 9.373, 66.216 | -2.68 | -5.34 |

These are from the `signoff run` above, on Magic's netlist. The upper pole moves most because
every fF on VCTRL is about half a percent of C3. In trials on the tt extraction, removing
VCTRL's 10.2 fF of wiring moved that pole to 55.06 MHz, and giving the two leakage dummies their
own junction areas back (note "loop_filter extraction: the dummies' junctions counted twice")
moved it to 53.88 MHz. VCP carries 8.6 fF of wiring and VC1 158 fF, about 1% of C2 and 0.5% of
C1.

### Crossings

Each crossing ran the same bench once on the merged extraction, in an `esparl.dev` run folder at
commit 4271973, for example

    eval "$(python3 -m esparl.dev ss --dir build/dev/lf_ss_cold --temp -40)" && python3 -m esparl.bench loop_filter

For the passives against transistors we wrote the dev header as `esparl.dev` does, with the
corner's transistors, temperature and supply and the opposite resistor and capacitor corner.

| Case | Schematic poles (MHz) | Extracted poles (MHz) | `lf_pole_shift_pct` |
|---|---|---|---|
| ss, -40 C | 6.018, 48.135 | 5.885, 45.433 | -5.61 |
| ff, 125 C, 1.71 V | 8.750, 63.704 | 8.521, 60.413 | -5.17 |
| ss, low R and C | 8.878, 63.881 | 8.637, 60.528 | -5.25 |
| ff, high R and C | 5.976, 49.662 | 5.847, 46.847 | -5.67 |

The same runs at the three corners read -5.63, -5.60 and -5.34%, so the merged netlist and
Magic's differ by at most 0.06 points (at ss). Every case holds the row's 10% with at least
4.3 points to spare.

## Block figures, schematic and extracted

The loop_filter figures of the project's blocks bench, `signoff sim signoff/esparl.toml blocks
--corner X`, with the drawn oscillator's merged extraction in both columns. The extracted column
ran at 4271973, with the filter's merged extraction. The schematic column ran in an export of the
start commit b84540d, whose filter is the schematic with its wire loads. Its loop_filter bench
stopped at tt on the oscillator's ripple, so it ran with the settling fix of 4271973 copied in
(note "loop_filter bench: the drawn oscillator's ripple failed the settling check").

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| lf_settle_ns | 96.03 | 96.93 | 134.03 | 135.33 | 67.42 | 68.07 |
| lf_level_low_v | 0.6749 | 0.6749 | 0.6413 | 0.6413 | 0.7085 | 0.7085 |
| lf_level_mid_v | 0.8998 | 0.8998 | 0.8551 | 0.8551 | 0.9447 | 0.9447 |
| lf_level_high_v | 1.1248 | 1.1248 | 1.0689 | 1.0689 | 1.1809 | 1.1809 |
| lf_ladder_off_na | 0.061 | 0.062 | 5.47 | 6.87 | 0.0090 | 0.0091 |
| lf_ladder_on_ua | 1503.1 | 1503.1 | 1200.5 | 1200.5 | 1881.2 | 1881.3 |
| lf_leak_pa | 0.048 | 0.167 | 171.1 | 1117.9 | 0.28 | 0.31 |
| lf_leak_span_pa | 0.015 | 0.127 | 169.1 | 1117.9 | 0.079 | 0.099 |
| lf_c1_pf | 32.09 | 32.28 | 35.99 | 36.18 | 28.39 | 28.57 |
| lf_r1_kohm | 19.97 | 19.97 | 23.93 | 23.92 | 16.67 | 16.67 |

The forced levels, the ladder current and R1 are unchanged. Settling is about 1% slower and C1
0.19 pF larger with the plate's wiring. The leakage at ss is the outlier. Most of the
extraction's 1118 pA comes from Magic counting the dummies' junctions twice (194 pA with their
own areas), and the schematic's 171 pA was already there at the start commit, against the 2 pA
once recorded in the note "loop_filter: junction leakage on VC1 and VCTRL". No row bounds it.

Outside the filter's own figures, the pd bench's ripple on VCTRL, which the spur bench reads,
fell with the extraction from 2175 to 2068 uV at tt, from 2410 to 2270 uV at ss and from 2466 to
2360 uV at ff. The fd bench's figures moved in the fifth digit, and no other block's changed.
