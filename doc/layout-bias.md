# Bias layout

The bias block is drawn by `layout/bias.py` on the kit's primitives of `layout/kit.py`. Every
mirror unit (W 1.5 um, L 2 um) of the reference, the pd DAC and the fd DAC stands in one row on
the VSS rail, 106 units and a dummy at each end, with each branch's units side by side and
sharing their source strips. The single units of pu and p0 sit either side of the one break in
the diffusion. Each branch's cascode is drawn in fingers of the unit's 1.5 um in a second row
over its own units, and its source bar joins the units' drain bar on a short metal 2 jumper. One
channel of nine metal 3 rows over the two rows carries every net along the block. The switches
and the enable stand at the left: their NMOS on the rail and their PMOS hanging from a short
VDDA rail under the channel, each PMOS over the NMOS whose drain it shares, so that the two
climb to their rows in the same column. The 13 um reference resistor (0.35 um wide, drawn as
Magic draws that strip) lies along the channel over the reference units.

## Ports

Every port is labelled in the top cell.

| Port | Metal | Where |
|---|---|---|
| VSS, VDDA | metal 1 | the rails, at the left end |
| EN, ICP0 to ICP4 | metal 3 | channel row 0, over the switches |
| IREF | metal 3 | channel row 7 |
| IPD | metal 3 | channel row 1, from the pu cascode rightwards |
| IFD | metal 3 | channel row 8, from the fu cascode rightwards |

## Area and wiring

`signoff run signoff/bias.toml` at 16cdada reports `bias.area_um2` = 3106.4 (303.2 by 10.2 um,
the bounding box) and `bias.wiring_fF` = 391.9. The mirror gate MIR carries 141.8 fF of it, since
its bar runs the length of the array, and cg4 carries 60.6 fF against the schematic's estimate of
6 fF. An earlier drawing (ae7c018) stacked the PMOS above the channel and the resistor above
that, and measured 4428.5 um2.

## Settling after the trim's ICP steps

The row reads the time for the pd's DN current into VCP held at 0.9 V to stay within 1% after
an ICP step, with the pd's schematic as load and IFD returned to the bench supply. The steps are
the ones that esparl_ctrl can make: from its code out of reset, 15, to each of the 23 other
codes that some chord gives (TRIM_K 243, 11-bit counts), and between the lowest and highest of
those codes (0 and 31), which a second search after a loss of lock can make. The bench reads
TRIM_K, the count width and the reset code from `rtl/esparl_ctrl.sv`. The limit is the
specification's 640 ns, the 32 reference cycles that the sequencer holds before it releases the
loop.

At every corner and crossing the slowest step is ICP 31 to 0, which the pd's mirror sets at the
lowest code. Steps up settle in under 120 ns.

| Case | Schematic (ns) | Extracted (ns) |
|---|---|---|
| tt | 420.0 | 423.1 |
| ss | 526.2 | 531.4 |
| ff | 340.7 | 342.2 |
| ss, -40 C | 402.0 | 404.0 |
| ff, 125 C, 1.71 V | 448.3 | 453.0 |
| ss, low R and C | 526.4 | 531.3 |
| ff, high R and C | 340.7 | 342.5 |

All figures are from 16cdada. The extracted ones at tt, ss and ff come from
`signoff run signoff/bias.toml` (SIGNOFF PASS), and the schematic ones from
`signoff sim signoff/bias.toml bias --schematic`. The two temperature crossings come from
`signoff sim signoff/bias.toml bias --corner ss --at temp=-40` and `--corner ff --at temp=125
--at vdd=1.71`, with and without `--schematic`. For the passive crossings we wrote the dev
header of `esparl.dev` with the corner's own transistors, temperature, supply and IREF but the
opposite resistor and capacitor corner, with the bias from `build/extracted/bias.spice` (Magic's
netlist, as signoff judges it) or `analog/bias.spice`, and ran `python3 -m esparl.bench bias`.
Each corner takes about 70 s of CPU in five decks of five steps.

The slow and cold crossing missed at first, at 788 ns extracted, until the transmission gates'
NMOS became lvt (note on the cold cascode gates).

## The block's own figures

`python3 -m esparl.blocks.bias`, the bias part of the blocks bench, in an `esparl.dev` run folder
at each corner. The extracted bias is `build/merged/bias.spice` (which `signoff/esparl.toml`
now names), the schematic is `analog/bias.spice` at 16cdada, and the first column is the
schematic of b84540d, with its estimated wire loads and its cascodes written as single devices.

| Figure | tt b84540d | tt schematic | tt extracted | ss b84540d | ss schematic | ss extracted | ff b84540d | ff schematic | ff extracted |
|---|---|---|---|---|---|---|---|---|---|
| bias_icp_error_pct | -0.253 | 0.032 | 0.033 | -0.324 | 0.028 | 0.068 | -0.207 | 0.106 | 0.040 |
| bias_fd_ratio_error_pct | 0.149 | -0.000 | -0.000 | 0.176 | 0.042 | -0.002 | 0.145 | -0.037 | -0.000 |
| bias_compliance_pct | 0.113 | 0.119 | 0.119 | 0.121 | 0.131 | 0.135 | 0.124 | 0.130 | 0.126 |
| bias_swing_error_pct | 0.077 | 0.096 | 0.096 | 0.087 | 0.108 | 0.113 | 0.085 | 0.106 | 0.102 |
| bias_loaded_error_pct | -0.198 | -0.168 | -0.489 | -0.273 | -0.234 | -0.232 | -0.131 | -0.100 | -0.099 |
| bias_off_na | 0.058 | 0.058 | 0.166 | 4.14 | 2.89 | 2.76 | 0.052 | 0.052 | 0.153 |
| bias_power_mw | 0.036 | 0.036 | 0.036 | 0.031 | 0.031 | 0.031 | 0.042 | 0.042 | 0.042 |
| bias_sunk_ua | 101.9 | 101.9 | 101.9 | 91.8 | 91.8 | 91.8 | 112.1 | 112.1 | 112.1 |

The schematic's code error moved from -0.25 to +0.03% at tt when the cascodes were written in
fingers of 1.5 um (nf), since the wire loads that it lost carry no DC current. The extracted off
current at tt and ff is about 0.1 nA higher than the schematic's, which we did not trace.

The extracted `bias_loaded_error_pct` at tt is a solver artefact, not the drawing. Its DC sweep
between the pd and the fd fell back to source stepping under KLU, which every run of
`esparl/spice.py` uses, and read -0.489% for the pd output at code 31. The same deck without KLU
converged with no stepping and read -0.156% for the pd and -0.168% for the fd, as the schematic
does.

The blocks bench itself (`signoff sim signoff/esparl.toml blocks --corner tt`) stopped at 677b69c
and again at 16cdada in the loop_filter bench ("a trace is still moving at the end of the run") before it printed any
figure. It stopped there with `--schematic` too, so the failure does not come from the bias.
