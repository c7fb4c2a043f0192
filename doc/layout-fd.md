# The drawn frequency detector

`layout/fd.py` draws the frequency detector `fd` with gdstk from the sizes of `analog/fd.spice`,
and `make layout` writes `build/layout/fd.gds` (never committed). Its 49 transistors are drawn on
the kit primitives of `layout/kit.py`, one finger per schematic finger. Its three flip-flops are
the kit's own cells (`sky130_fd_sc_hd__dfrtp_1` for UP and DN, `sky130_fd_sc_hd__dfxtp_1` for
PHOK), placed from the kit's GDS. The analog configuration `signoff/fd.toml` holds the block to
drc (Magic's full rules and the kit's KLayout deck), lvs and pex, and judges its row
`fd_charge_error` on the extraction at tt, ss and ff. In the models configuration `fd` names the
same GDS and its merged extraction, so every bench there now simulates the drawn detector.
The schematic has lost its estimated wire loads.

![The drawn blocks side by side](plots/blocks_layout.png)

`make layout-plot` draws this plot of every drawn block from its GDS with `scripts/plot_layout.py`.

## Floorplan

The block is 34.4 by 33.0 um, 1133.5 um2 (`fd.area_um2`, the layout's bounding box, from
`signoff run signoff/fd.toml` at 81b6411). The estimate of the datasheet's area table was 1078 um2.

From the top down: a metal 3 row with the ports REFI, IB and Q over the flip-flops' VGND rail,
the flip-flop row upside down with its VPWR on the VDDD rail, the VDDD section, the VSS rail that
both sections share, and the VDDA section upside down, ending on the VDDA rail. The VDDD section
holds the reset path, the PHOK inverter and the converter's hold gate. Its PMOS row hangs under
the VDDD rail, its NMOS row stands on the VSS rail, and a channel of five metal 3 rows lies
between them. The VDDA section holds the enable drivers, the switch drives, the mirrors and the
switches in an NMOS row under the VSS rail, a channel of nine rows and a PMOS row on the VDDA
rail. In both sections the devices stand in columns, PMOS over NMOS, ordered so that the
devices of a column share their gate or drain wherever they can. Where a PMOS stub and an NMOS
stub of two nets fall in one place, the PMOS net takes the row nearer the PMOS devices, which the
script's row lists keep by hand.

The flip-flops are ordered PHOK (mirrored left to right), UP, DN, with a tap cell at each end
and between them. The taps tie the VDDD well, which the flip-flops share with the PMOS row
beneath them, so the VDDD rail carries no tap strip of its own. UP and DN drop from the
flip-flops' outputs on metal 4 through the VDDD channel into the VDDA channel, reset_b and PHOK
drop into the VDDD channel, and hold drops from the VDDD channel to the VDDA one. VSS climbs to
the flip-flops' VGND on metal 2 over the first tap. A source that is not on a rail (the
switches, the stacked gates and the mirror's transmission gate) is reached 0.5 um left of its
strip, clear of its own drain stub.

| Port | Labelled on | Place |
|---|---|---|
| REFI, IB, Q | metal 3 | port row over the flip-flops |
| LOOP_EN, PHOK | metal 3 | VDDD channel |
| IFD, VC1 | metal 3 | VDDA channel |
| VDDD | metal 1 | rail under the flip-flops |
| VSS | metal 1 | rail between the sections |
| VDDA | metal 1 | bottom rail |

The extraction carries 198.3 fF of wiring (`fd.wiring_fF` of the same run). The largest nets
are enable (22.8 fF, which runs the width of the VDDA section), reset_b (11.5 fF), pgate
(11.3 fF) and up (11.1 fF), against the 0.5 to 2 fF a net that the schematic estimated. VC1
carries 3.6 fF. The extra wiring on the reset loop doubles the reset pulse (design note "fd
layout: the extracted reset pulse ran past the bench's window").

## Checks

`signoff run signoff/fd.toml` at 81b6411: drc no violation (both decks), lvs matched (the three
kit flip-flops extracted flat against their kit subcircuits), pex, the row met at every corner,
and the layout fault `fd_up_drop` caught by lvs, SIGNOFF PASS. That fault stops UP's metal 4
drop in the VDDD channel, and lvs reports the net up split in two. The row's bench took
12.6 to 13.4 s of ngspice CPU a corner, in two runs at once, and the whole run 72 s of wall
time on one core, the fault included.

## The row

The bench `esparl/benches/fd.py` drives REFI, IB and Q through kit inverters, raises LOOP_EN
early, feeds IFD from the bias block's own netlist at ICP 7, and holds VC1 at 0.9 V by a source.
One run leads REFI by 8 ns in each of four cycles and a second lags it by 8 ns, so PHOK stays
low. It reads one period of the last cycle, from a quarter period before its first edge. There
it integrates the converter's current into VC1 and measures UP and DN at VDDD/2 on the
detector's own nodes (`xdut.up` and `xdut.dn`, which the extraction keeps). The charge is
compared with 2 Icp times UP's width less DN's, with 2 Icp at its nominal 4 uA x (ICP + 1) x
IREF/20 uA. The figure is the worse of the lead and the lag, in percent, against the
specification's +-30%.

| Corner | Schematic with wire loads | Schematic | Extraction | Reset pulse, schematic / extraction (ns) |
|---|---|---|---|---|
| tt | -4.65 | -4.61 | -6.57 | 0.48 / 1.12 |
| ss | -3.64 | -3.56 | -5.38 | 0.67 / 1.53 |
| ff | -5.18 | -5.03 | -7.02 | 0.36 / 0.83 |

The extraction column is `signoff run signoff/fd.toml` at 81b6411, the schematic column
`signoff sim signoff/fd.toml fd --corner X --schematic` at ba09741 (whose schematic and bench are
those of 81b6411), and the first column the bench of ba09741 run on b84540d's schematic, wire
loads included, through `esparl.dev` (`python3 -m esparl.bench fd` in a run folder whose netlist
holds that `analog/fd.spice` and the kit's cells). The reset pulse is DN's width in the lead
run. On the extraction the lead reads 5.4 to 7.0% low at every corner and the lag within 0.8%,
which suggests that the UP source runs about 6% under 2 Icp at 0.9 V while the DN sink runs
close to it. The lag's short UP pulse hides most of the difference.

## The block bench

The project's own fd bench (`esparl/blocks/fd.py`) on b84540d's schematic with its wire loads
and on the merged extraction of c16fc32 (the drawing of 81b6411), each run alone through
`eval "$(python3 -m esparl.dev X --dir DIR)" && python3 -m esparl.blocks.fd`. Its
`fd_charge_error_pct` compares with 2 Icp over the 8 ns offset, not over the detector's pulse.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| fd_lead_charge_fc | 244.8 | 238.9 | 222.3 | 216.6 | 263.9 | 261.2 |
| fd_lag_charge_fc | -253.4 | -258.6 | -231.9 | -232.9 | -278.7 | -283.1 |
| fd_charge_error_pct | 4.37 | 6.68 | 3.52 | 6.00 | 6.29 | 7.25 |
| fd_sign, fd_phok_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| fd_locked_charge_fc | 0.0008 | -0.0022 | 0.0042 | -0.0084 | 0.0017 | -0.0148 |
| fd_leak_pa (PHOK high, low) | 0.0045, 0.0045 | 0.0044, 0.0043 | 0.386, 0.386 | 0.887, 0.887 | 0.0163, 0.0163 | 0.0162, 0.0162 |
| fd_ifd_ua | 31.97 | 31.97 | 28.78 | 28.77 | 35.17 | 35.16 |

The off-state leakage at ss (125 C) rises from 0.39 to 0.89 pA, still far under the plan's
10 pA. Magic's drain areas of the two switches differ from the schematic's, and the cancelling
of their junctions depends on them.

`signoff sim signoff/esparl.toml blocks --corner tt` printed no figures at b84540d or at ba09741:
the loop_filter's bench stops with "a trace is still moving at the end of the run", since
v(st_ct) moves by 0.74 mV over its last 40 ns against the 0.5 mV it allows. The loop_filter's
bench does not include the fd.

## Crossings

The row's bench was run once on the extraction at the four crossings of the crossing runs
page (Crossing runs, section "Detectors, converters, bias and reference buffer"), at c16fc32.
The first two ran through `signoff sim signoff/fd.toml fd --corner X --at temp=T`, with
`--at vdd=1.71` for the hot one. For the last two we wrote the run folder with `esparl.dev`'s
header and the opposite resistor and capacitor corner, and Magic's extraction as the netlist.
The fd holds no kit resistor or capacitor, so those two move only the bias block's resistors.

| Case | fd_charge_error_pct | Lead, lag (%) | Reset pulse (ns) |
|---|---|---|---|
| ss, -40 C, 1.71 V | -10.59 | -10.59, -1.73 | 1.55 |
| ff, 125 C, 1.71 V | -4.72 | -4.72, +0.47 | 1.03 |
| ss, low R and C | -5.46 | -5.46, +0.67 | 1.53 |
| ff, high R and C | -7.00 | -7.00, +0.71 | 0.83 |

Every case holds the specification's +-30%. The cold slow case reads lowest, since its lead
charge falls furthest under 2 Icp (205 fC against 229 fC) while its lag stays within 2%.
