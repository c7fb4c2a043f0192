# Converter noise: Icp and the mirrors' gm/ID

## How the converter's noise reaches CLKOUT

The pd copies IPD, the bias DAC's 2 uA x (ICP + 1), through its PMOS mirror into UP (`xpu1`)
and into the NMOS diode (`xpc1` into `xnr1`), whose copy `xnd1` sinks DN. At lock both pulses
are on for the same 5 ns of every 20 ns, so a noise current that UP and DN carry together
cancels at VCP. That is the whole bias block and the PMOS reference `xpr1`, and the noise
bench reads them at under 1% of the converter's power. What is left is the noise of the four
devices that only one path carries. In band the output phase per ampere at VCP is 2 pi N / Icp,
so the converter's phase noise goes as their current noise over Icp squared. Their white noise
grows as gm = (gm/ID) Icp, which leaves two handles: a larger Icp at the same gm/ID (the noise
power falls as 1/Icp, with R1 and C1 re-scaled to hold the bandwidth) or a lower gm/ID at the
same Icp.

## Split by device

At ss the lock is in band 0 at VCTRL 0.747 V with ICP 7 (Icp 14.4 uA). The converter's 5.30 ps
is 5.24 ps white and 0.78 ps flicker, because the bench keeps a quarter of the white density and
a sixteenth of the flicker.

| Device | White (ps) | Flicker (ps) | Share | gm/ID | abs(VGS) |
|---|---|---|---|---|---|
| `xnd1` (NMOS copy, DN) | 3.20 | 0.54 | 37.5% | 10.5 | 0.652 V |
| `xnr1` (NMOS diode) | 3.18 | 0.54 | 37.1% | 10.5 | 0.652 V |
| `xpu1` (PMOS, UP) | 1.86 | 0.11 | 12.4% | 8.2 | 1.093 V |
| `xpc1` (PMOS copy to the diode) | 1.84 | 0.11 | 12.2% | 8.2 | 1.093 V |
| bias DAC and `xpr1` together | | | under 1% | | |

The NMOS pair gives three quarters of the power, and the model gives it about three times the
PMOS pair's white density at only 1.3 times its gm. White noise sets the figure, so a change
of flicker alone (larger gate area at the same gm/ID) cannot move it.

## Options

Each trial runs the noise bench's own lock point and converter `.noise` on a copy of the blocks,
holds band 0 (band 0 and band 1 lie equally far from the search's mid count at ss, and a change
of the pd's window can flip the choice), and reshapes the ring and mirror spectra of the bench's
run by the trial's own loop. The last column replaces the mirror's 11.02 ps by the 5.8 ps that
the repeated reference chain is expected to give.

| Trial | Converter (ps) | R1 (ps) | Estimate (ps) | Mirror at 5.8 ps | Cost |
|---|---|---|---|---|---|
| as drawn | 5.30 | 2.23 | 13.80 | 10.13 | |
| DAC unit 20/9 uA (nine reference units), R1 x 0.9, C1 x 10/9 | 4.95 | 2.12 | 13.50 | 9.88 | C1 35.2 pF drawn (+3.5 pF, +1760 um2), filter MIM 36.2 of 40 pF |
| Icp x 1.2, R1 / 1.2, C1 x 1.2, model only | 4.83 | 2.04 | 13.35 | 9.77 | C1 38.0 pF (+6.3 pF, +3170 um2), filter MIM 39.0 of 40 pF |
| NMOS mains L 4 to 6 | 4.99 | 2.24 | 13.67 | 9.97 | gm/ID 8.4, VGS +46 mV |
| NMOS mains L 4 to 8 | 4.76 | 2.23 | 13.61 | 9.86 | gm/ID 7.7, VGS +63 mV, twice the gate area on ng |
| NMOS mains W 16, L 6 | 4.68 | 2.23 | 13.58 | 9.82 | gm/ID 7.3, VGS +82 mV |
| NMOS mains W 12, L 8 | 4.20 | 2.22 | 13.48 | 9.61 | gm/ID 5.2, VGS +169 mV |
| PMOS mains L 4 to 8 | 5.11 | 2.23 | 13.73 | 10.04 | gm/ID 6.1, VSG +110 mV, twice the gate area on IPD |
| both pairs L 4 to 8 | 4.54 | 2.25 | 13.48 | 9.75 | both of the above |

A larger Icp scales every path, so it moves white and flicker alike. The best step that the
plan's 40 pF of MIM allows is about 1.2 (C2 and C3 take about 1 pF), and the 10/9 step of a
nine-unit reference gives two thirds of that. A lower gm/ID moves only the white part of the
devices it touches, and it costs the pd its headroom. On the NMOS pair, which carries the most,
the pd bench reads:

| pd bench at ss | as drawn | NMOS L 6 | NMOS W 16, L 6 | same, `xrn` L 3.6 | NMOS W 12, L 8 |
|---|---|---|---|---|---|
| window at the mid code (V) | 0.34 to 1.34 | 0.365 to 1.345 | 0.41 to 1.35 | 0.41 to 1.345 | 0.495 to 1.355 |
| window's low edge at codes 3, 11, 23 (V) | 0.24, 0.34, 0.48 | 0.25, 0.365, 0.53 | 0.275, 0.41, 0.615 | 0.275, 0.41, 0.605 | 0.315, 0.495, 1.295 |
| `pd_mismatch_pct` (at most 1) | 0.534 | 0.638 | 1.093 | 1.006 | 5.471 |
| `pd_lockpoint_ps` | -27.0 | -50.0 | -36.2 | -38.0 | -40.0 |
| `pd_mirror_settle_ns`, code 0 | 518.7 | 550.0 | 526.0 | 526.1 | 536.4 |

The window's low edge rises with the main devices' VDSAT, most at the top code (23), where it
enters the 0.6 to 1.2 V over which the mismatch is read. A shorter level-shift resistor `xrn`
does not bring it back, because the edge is set by the main device and the cascode, not by the
cascode's gate. The PMOS pair gives a quarter of the power, so its L 8 trial buys 0.19 ps for
110 mV off the window's top and twice the gate area on IPD, whose charge already sets the
mirror's 519 ns settling at code 0.

The larger Icp can't be taken in the bias alone for the same reason: the pd then carries the
step at every code. With the 2 uA pd fed a 20/9 uA unit (IREF 20 uA at ss), the window's low
edge at code 23 reads 0.52 V and `pd_mismatch_pct` 0.645.

## Choice

None of the options is taken. Icp stays 2 uA x (ICP + 1) (IREF / 10, ten reference units in
the bias), R1 stays 20 kOhm and C1 32 pF, and the pd keeps its sizes. These are the values
that the pd, the bias and the filter will be drawn with.

The reasons, in the order that they weigh:

- Every option buys little. The converter's power falls as 1/Icp, so even the largest step
  that the plan's 40 pF of MIM allows (x 1.2) moves the estimate by a few tenths of a
  picosecond. With the reference chain in three copies, the noise bench reads 9.16 ps at ss in
  the search's band 1 and 10.47 ps in band 0 (converter 5.20 ps, R1 2.19 ps there). The x 1.2
  step would bring band 0 to about 10.2 ps and the 20/9 uA unit to about 10.3 ps, by the same
  scaling, so neither reaches 10 ps in band 0 either.
- The 20/9 uA unit was built and checked on the schematic (commit a4e6dc6, kept in the
  history but not in the design). It kept the pd's window, mismatch and lock point, but it costs 4.0 pF of MIM
  (1980 um2, 12% more than C1 has), 11% more pd current while a pulse is on, about 0.9 dB of
  reference spur, and most of the filter's VSET settling margin: `lf_settle_ns` read 151.7 ns
  at ss and -40 C against the 160 ns of the release (136.1 ns now).
- A new unit has to be re-read by every bench and fault that counts in units of IREF / 10 (the
  bias and fd bench figures, the fit's stand-in and trim constant, the loop bench's own code,
  the reference-count fault), for the 0.27 ps above.
- A lower gm/ID on the NMOS pair, which carries three quarters of the power, costs the pd its
  headroom: at L 6 the lock point moves from -27 to -50 ps and the mismatch from 0.534 to
  0.638%, for 0.31 ps of converter, and every larger step passes the 1% mismatch bound.

## Results of the 20/9 uA trial

At ss the converter went from 5.30 to 5.03 ps and R1 from 2.23 to 2.12 ps, and the estimate from
13.80 to 13.53 ps (or from 10.13 to 9.92 ps with the mirror at 5.8 ps), on the oscillator with
its reference chain in one copy. The NMOS and PMOS pairs kept their gm/ID (10.5 and 8.2) and
their VGS within 1 mV (0.652 and 1.094 V), and the lock point stayed at band 0, VCTRL 0.7473 V
and ICP 7.

These figures were read with the pd's window at the new unit. The pd bench's own IPD sink
assumes IREF / 10, so the noise bench run on the trial read the window of a pd at 9/10 of its
density, which moved the tuning table's grid: it gave 13.36 ps (converter 5.13, R1 2.16,
ring 5.36, mirror 10.64), at a Kvco of 579 MHz/V against 557 and a bandwidth of 2.61 MHz
against 2.50 on the same ring. That difference came from the table, not from the converter.

The pd bench with its sink at the new unit (`scripts/pd_crossings.py --reference-units 9`) read
the pd as before, and the benches that the change could move read as below. The before column
is the blocks bench of 963fe6a unless it names another run.

| Figure | Before | After | Run |
|---|---|---|---|
| window at ss, mid code (V) | 0.34 to 1.34 | 0.34 to 1.34 | pd bench, new unit |
| `pd_mismatch_pct` at ss | 0.534 | 0.527 | pd bench, new unit |
| `pd_lockpoint_ps` at ss | -27.0 | -24.9 | pd bench, new unit |
| `pd_mirror_settle_ns` at ss (codes 0, 4, 11, 16, 31) | 519, 151, 84, 105, 78 | 518, 151, 85, 105, 79 | pd bench, new unit |
| `pd_ripple_uv` at ss | 1459 | 1617 | blocks bench |
| `pd_power_uw` at ss | 145 | 161 | blocks bench |
| `lf_settle_ns` at ss (at most 160) | 134.1 | 149.5 | blocks bench |
| `spur_dbc` at ss (at most -32) | -45.26 to -42.70 (853111a) | -43.82 to -41.66 | spur bench |
| `spur_dbc` at ff (at most -32) | -41.42 to -37.31 (853111a) | -40.58 to -36.47 | spur bench |
| `lf_settle_ns` at ss, -40 C (at most 160) | 136.1 (crossings record) | 151.7 | loop_filter bench |

At the crossings the pd bench at the new unit, against the pd and bias of 963fe6a at the old one:

| Case | Window (V) | `pd_mismatch_pct` | `pd_lockpoint_ps` | `pd_mirror_settle_ns` (codes 0, 4, 11, 16, 31) |
|---|---|---|---|---|
| ss, -40 C | 0.25 to 1.415, as before | 0.685 (0.684) | -13.3 (-13.9) | 393, 99, 191, 434, 245 (394, 102, 172, 388, 211) |
| ff, 125 C, 1.71 V | 0.355 to 1.32, as before | 0.687 (0.705) | 6.5 (5.8) | 440, 132, 71, 90, 65 (441, 133, 69, 90, 65) |
| ss, low R and C | 0.34 to 1.33 (1.325) | 0.632 (0.640) | -36.9 (-37.8) | 520, 151, 83, 104, 71 (521, 152, 81, 104, 71) |
| ff, high R and C | 0.265 to 1.585, as before | 0.528 (0.522) | 4.3 (4.2) | 333, 104, 63, 73, 59 (333, 104, 62, 73, 59) |
| tt | 0.285 to 1.465 | 0.466 | -0.1 | 412, 124, 71, 86, 66 |
| ff | 0.255 to 1.58 | 0.439 | 6.4 | 333, 104, 61, 71, 51 |

The tt and ff rows are the signoff corners, with no run of 963fe6a beside them. The blocks bench
of the new design (with its sink at the old unit) puts the VSET span at tt (0.675 to 1.125 V)
inside a window of 0.275 to 1.48 V, and at ff (0.709 to 1.181 V) inside 0.245 to 1.59 V.
`lf_settle_ns` reads 108.7 at tt and 76.4 at ff.

The mismatch moves by at most 0.02 points, in both directions, and the lock point by at most
2.1 ps, and by at most 0.7 ps away from zero. Every window holds the crossing's VSET span (0.64 to 1.07 V, and 0.71 to 1.18 V with high R
and C). When cold the mirror settles up to 46 ns later at codes 11 to 31, because IPD sits
near the DAC's compliance there and each DAC unit now carries 11% more, but the slowest code
is still code 0 at ss (518 ns).


The blocks bench read the bias against IREF / 10 and the FD charge against 2 uA a code, so at
ss the trial printed `bias_icp_error_pct` 11.13 (-0.32 before), `bias_loaded_error_pct` 11.05,
`bias_swing_error_pct` 11.21 and `fd_charge_error_pct` 11.3 (3.5 before): the new unit read
against the old one.

## Runs

Every figure is from the schematic of the converter, bias and filter, with the ring and mirror
from the extracted oscillator (merged netlist), on core 5 of this machine. The trials ran on
the circuits of commit 963fe6a with `scripts/converter_noise.py` of 0bc26d6, and the design on
those of a4e6dc6 with the scripts of e0364be and 2a3bed3.

| Run | Command |
|---|---|
| noise bench at ss | `taskset -c 5 signoff sim signoff/esparl.toml noise --corner ss` |
| blocks bench at a corner | `taskset -c 5 signoff sim signoff/esparl.toml blocks --corner C` |
| spur bench at a corner | `taskset -c 5 signoff sim signoff/esparl.toml spur --corner C` |
| trials | `taskset -c 5 python3 scripts/converter_noise.py ss build/signoff/esparl.sim.noise/spec/noise/ss --band 0 --variant NAME --scale 1.111 --scale 1.2 --mirror-ps 5.8` |
| the design with the pd's window at the new unit | the same with `--variant base --reference-units 9`, on the ss run of 963fe6a |
| pd bench of a trial | `taskset -c 5 python3 scripts/pd_crossings.py --pd FILE --case ss` |
| pd bench at the corners and crossings | `taskset -c 5 python3 scripts/pd_crossings.py --reference-units 9 --case CASE` |

The noise bench of 963fe6a read 13.80 ps at ss in 153 CPU-seconds, and
`scripts/converter_noise.py` gives the same figures from its own lock point.

The figures with the reference chain in three copies come from `signoff sim
signoff/esparl.toml noise --corner ss` at 2a7852f (band 1, the search's) and `python3
scripts/noise_run.py ss --band 0` at 1831729, both estimates on the extracted oscillator.
