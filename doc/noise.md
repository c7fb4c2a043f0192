# Jitter estimate

The jitter rows read `noise.jitter_ps`, the integrated jitter of CLKOUT from 10 kHz to 25 MHz at
1.0 GHz (N = 20). ngspice has no periodic noise analysis and its devices are silent in a
transient, so the figure is an estimate. We build it from sensitivities that transients measure
and from device noise that `.noise` gives at fixed bias points, and we shape every source with
the loop model fitted at the same corner. The jitter of a noiseless transient never enters it.

## Lock point

The bench first finds the loop's operating point at N = 20 the way the model's fit does. It
runs the pd's DC window, the loop_filter's elements and VSET levels, the bias codes, and a band
search for 1.0 GHz over the fit's tuning window. The band is the one whose count at VSET mid lies
nearest 64 (the search's rule), VCTRL is where that band runs at 1.0 GHz, and ICP is the trimmed
code, ICP + 1 = round(TRIM_K / chord), with TRIM_K read from `rtl/esparl_ctrl.sv`. The model's
`Loop` at that band, code and VCTRL (`esparl.fit.loop_for`) gives the open loop G, which includes
half a reference period of sampling delay.

`python3 scripts/noise_run.py CORNER --band B` runs the whole bench in the set-up of
`esparl.dev` with the lock point in another band that reaches 1.0 GHz, at VCTRL where it runs at
1.0 GHz and at its own trimmed code. The sign-off keeps the search's band. With `--vco PATH` the
same script runs the bench on another oscillator netlist, for a trial of the schematic.

## Sources

| Source | Figure | What is simulated | Netlist |
|---|---|---|---|
| ring devices | `jitter_oscillator_ps` | ISF of each ring node from 20 charge kicks, `.noise` of each node's short-circuit current at 24 bias points of the cycle | extracted ring, merged |
| ring mirror | `jitter_oscillator_bias_ps` | the ring's rate against NB and PB (two transients), `.noise` of that rate from the mirror chain, split by device | extracted ring, merged |
| pd converter | `jitter_converter_ps` | `.noise` of the VCP current with UP and DN both on, bias block included | schematic |
| R1, R3 | `jitter_r1_ps`, `jitter_r3_ps` | 4kTR of the fitted resistances at the corner's temperature | loop_filter runs, model |
| dividers, ref_buffer | `jitter_dividers_ps`, `jitter_ref_buffer_ps` | `.noise` of a minimum inverter at its switching point, the delay table's edge rate | schematic, counted gates |
| out_buffer | `jitter_out_buffer_ps` | the same gate jitter on every CLKOUT edge, outside the loop | schematic, counted gates |

The FD converter is off at lock (PHOK stays high), so it adds nothing. The REF source and the
IREF current are outside the IP and are taken as noiseless.

### Ring devices

Each ring node gets its own transient of the drawn ring at the lock band and VCTRL, loaded by
out_buffer and div2 as in the top. It carries 20 kicks of 1 fC (a 10 ps current pulse), four
cycles plus 1/20 of a cycle apart, so that they step once round the cycle. A fourth transient
carries no kick. The delay of the kicked node's crossings against the unkicked run is averaged
from two cycles after each kick to a quarter cycle before the next, and the change of that delay
across a kick is its phase step. The kick's phase is its time against the unkicked run's
previous R1 rise, moved by the delay already taken. Dividing the step by the charge gives the
impulse sensitivity h(phase) in rad/C, so no node capacitance or swing has to be assumed. The
transients run at 200 points a cycle and reltol 1e-5.

For the device noise, the ring is held at 24 bias points of one cycle of the unkicked run: R1,
R2, R3, PB and NB each sit on a voltage source at that phase's voltage, and the current noise
through each ring node's source is read at 1 V/A. One deck per node steps through the 24 points
with `alter`. PB and NB are held, so the mirror chain's noise goes into their sources and is not
counted twice. For each node, the white part (the non-flicker density at 1 GHz) goes through the
mean of h squared times the noise at each phase, and the flicker of each device goes through the
mean of h times that device's noise amplitude at each phase. The three nodes are then summed.

### Ring mirror

Noise on NB and PB moves every stage's starving current at once, so it is not a kick at one
node. Two short transients each add a DC current, into NB and out of PB, and the change in
the ring's rate and in both gate voltages over 20 to 40 ns (against the unkicked run over the
same cycles) gives the ring's rate in Hz/V against each gate. A `.noise` run of the oscillator at
its DC point then reads a behavioural sum of the two gate voltages weighted by those gains, which
is the frequency noise in Hz/rtHz with the correlation between the two gates kept.

The step is 1 uA for each 4 um of NB diode and for each 8 um of PB diode, the widths (W times
m) summed over every diode-connected device on that gate in the simulated netlist. The present
chain gets 1 uA on both gates, and a chain repeated four times gets 4 uA, which moves its
four-times stiffer gates as far as 1 uA moves the present ones. A fixed 1 uA read gains 15% off
on such a chain (`notes/noise-gate-steps.md`).

The gains are checked against the band table before they are used. VCTRL moves both gates
through the chain, so the `.noise` run's own gain from VCTRL to the weighted sum is the ring's
Kvco as the two gate gains give it. The bench fails with an error where that gain lies more
than 6% from the band table's Kvco at the lock point. The present runs lie between -3.7% (ss)
and +2.1% (tt), and the runs of the gate steps at twice their size move the gains by 1 to 3%
(see the checks below), so 6% passes every corner with room for that scatter and still refuses
the 15% of a step that is too small for its gate.

Each device of the chain has its own share in the `.noise` run. The bench groups the extracted
devices by the schematic device they come from, matched on model, gate, drain and source,
bulk and length (Magic numbers its devices, and a resistor drawn in three strips is one
device). Repeated instances of one schematic device (`xnb_0` to `xnb_3`) count as one. For each
device the flicker part (`.1overf`) and the rest (white) go through the oscillator's shaping
and the band of the total, and the bench prints each one's jitter and share of the mirror's
variance. The shares sum to the mirror's total within the interpolation of the `.noise` grid
(0.1% at ss). `noise.json` keeps them under `mirror_devices`.

An older reading, through the starving current of a replica device referred to VCTRL and
multiplied by Kvco, is no longer run. It gives every device the gain of VCTRL, which moves both
gates, while `xnb` and `xpc` move NB alone, so it read those two 2.7 times too high in power and
15.65 ps for the mirror at ss (`notes/noise-mirror-cross-check.md`).

### Converter

`.noise` of the bias block and pd with I and Q high and REFL low, so that UP and DN are both on,
and VCP held at the lock VCTRL through a probe. At lock both pulses last 5 ns of every 20 ns. The
white part of the on-state noise folds in from every harmonic of the gating and keeps a quarter
of its density. Flicker is far slower than the gating and passes only through its mean, so it
keeps a sixteenth.

### Gates

A minimum inverter of the delay table (0.42/0.84 um), its input tied to its output and loaded
by a copy of itself, gives the rms noise at the switching point. Divided by the table's edge
rate at this corner (fan-out 1, 10 to 90%) it gives one gate's edge jitter. We count 17 gates
between the oscillator and I's fall at the pd (div2 3, div345 6, qdiv2 6, pd 2), 12 between REF
and the end of DN (ref_buffer 10, pd 2) and 5 between the ring and CLKOUT. Every gate's jitter
is white and independent from edge to edge. The detector's edges are sampled once a reference
period, CLKOUT's once an output period.

## Shaping and sum

With G the model's open loop and Kvco the band table's slope at the lock point:

| Source | Output phase per unit of the source |
|---|---|
| ring devices and mirror | 1/(1 + G) |
| converter current at VCP | Z(s) 2 pi Kvco / (s (1 + G)) |
| R1, R3 series voltage | T(s) 2 pi Kvco / (s (1 + G)), T from the filter's nodal equations |
| detector edges | N G/(1 + G) |
| CLKOUT edges | 1 |

The sources are independent, so their SSB densities L(f) add. The jitter is the square root of
twice the integral of L over 10 kHz to 25 MHz, divided by 2 pi times 1.0 GHz (`esparl.noise.rms_jitter`).
The bench prints `jitter_ps` once, one figure per source, the spot phase noise at 0.1, 1 and
10 MHz by source, and writes every spectrum to `noise.json` in its run folder.
`scripts/plot_noise.py` draws them.

## Checks of the method

`scripts/noise_isf_check.py` runs the bench's kicks at twice the charge and on a second node,
against the same unkicked run, in the set-up of `esparl.dev` (the same header and merged netlist
as signoff's). We ran it once at ss with the bench's lock point there
(`python3 scripts/noise_isf_check.py ss --band 0 --vctrl 0.7473`, the kicks at commit
a7ba979 and the gate runs at the next commit that adds them to the script):

| Kicks | ISF rms (rad/C) | ISF mean (rad/C) |
|---|---|---|
| 20 into R1, 1 fC | 1.441e13 | 3.0e10 |
| 20 into R1, 2 fC | 1.440e13 | -0.5e10 |
| 20 into R2, 1 fC | 1.528e13 | 21.1e10 |

Doubling the charge moves the rms by 0.1% and no single kick's value by more than 3.8% of the
peak, so 1 fC lies inside the linear range. The mean is under 1.5% of the rms in every case and
moves by as much between the two charges, so it is no better than the scatter of single kicks.
That is one reason why the ring's flicker is read through each device's own product with the
ISF, which weights the phases where that device is on, and not through the ISF's mean alone.
R2 reads 6% above R1, which carries the squaring inverter and the hold device, so the bench
kicks and probes all three nodes rather than scaling R1 by three. An earlier version that did
scale R1 gave a ring figure 0.1% lower at tt and 2% lower at ss.

The same script repeats the mirror's gate runs at the bench's step (1 uA on the present chain)
and at twice that. The ring's rate read 3.244 and 3.212 GHz/V against NB and -1.108 and -1.145
GHz/V against PB, so the gains move by 1% and 3% with twice the step, a few percent of the
mirror's noise power. The script's
run, with VCTRL rounded to 0.7473 V, reads NB 1.6% below the bench's (3.297 GHz/V). Each step
moves the rate by only 6 to 11 MHz, so an error of 1e-4 in a rate measured over 20 ns reads as
1 to 2% in a gain, which is the size of all these differences.

`scripts/noise_fm_check.py` checks the gate gains where the loop's shaping weighs most. It
runs the bench's ring at its lock point for 2.12 us with a sinusoidal current at 1 MHz into NB,
and again out of PB, each of the bench's step in amplitude (so it scales with the chain as the
step does), and reads from 120 ns on. The ring's instantaneous frequency is one over each
period and each gate's value its mean over that period, and a least-squares fit of an offset,
a drift and the 1 MHz tone to each gives their complex amplitudes. The gain against the driven
gate alone is the ratio of the two tones, and the two runs together give both gains at 1 MHz
by the same two-by-two solve as the bench's DC steps. The script runs those DC steps beside
them. We ran it once at ss with the bench's lock point
(`python3 scripts/noise_fm_check.py ss --band 0 --vctrl 0.7473`, commit 1a3c2f1, the extracted
ring, 1 uA steps and amplitude):

| Gain (GHz/V) | NB | PB |
|---|---|---|
| 1 MHz, against the driven gate alone | 3.236 (phase -0.7 deg) | -3.042 |
| 1 MHz, both gates solved | 3.236 | -1.153 |
| DC steps, same set-up | 3.244 | -1.108 |
| DC steps, the bench's ss run | 3.297 | -1.118 |

At 1 MHz the NB run moved NB by 2.05 mV and PB by only 1.2 uV, and the ring by 6.63 MHz. The
PB run moved PB by 3.53 mV, NB by 2.06 mV (through `xpc`) and the ring by 10.74 MHz, so the
gain against PB alone is no gain of PB's and only the solved one compares with the bench.
Solved, NB reads 0.2% below the DC steps of the same set-up and PB 4% above. NB's 3.236 GHz/V
against the bench's 3.297 is the 1.6% that the rounded VCTRL already gives at DC. An earlier
reading of 3.04 GHz/V for NB at 1 MHz came from a different set-up and was not repeated here.
The mirror's `.noise` was not rerun with the 1 MHz gains. The two modulated runs took 492 and
501 s of CPU.

On the seventh drawing, with the reference chain in three copies, we ran it again at the ss
lock point that the bench now finds (`python3 scripts/noise_fm_check.py ss --band 1 --vctrl
0.9567`, commit 1831729, the extracted ring, 3 uA steps and amplitude):

| Gain (GHz/V) | NB | PB |
|---|---|---|
| 1 MHz, against the driven gate alone | 2.745 (phase -0.7 deg) | -2.726 |
| 1 MHz, both gates solved | 2.745 | -1.119 |
| DC steps, same set-up | 2.783 | -1.171 |

The NB run moved NB by 1.85 mV and the ring by 5.07 MHz, the PB run PB by 3.10 mV, NB by 1.82
mV and the ring by 8.46 MHz. At 1 MHz NB reads 1.4% and PB 4.4% below the DC steps, so the DC
gains that the bench uses hold where the loop's shaping weighs most, on the tripled chain as on
the single one. The two modulated runs took 611 and 606 s of CPU.

## Results

The figures below come from `signoff sim signoff/esparl.toml noise --corner C` at commit
4e12fa6 (TRIM_K 242), one corner after the other on this 8-core machine while other work
shared it. They are estimates. The ring's ISF, stage noise and mirror come from the extracted
ring (Magic's netlist with its fingers merged), the converter and gates from their schematics,
and the shaping from the loop model fitted to that corner's pd, loop_filter, bias and vco runs.
The share is of the total variance.

| | tt | ss | ff |
|---|---|---|---|
| lock: band, VCTRL, trimmed ICP | 3, 0.947 V, 6 | 0, 0.747 V, 7 | 6, 0.917 V, 4 |
| model loop: -3 dB, margin | 2.23 MHz, 62.5 deg | 2.50 MHz, 60.3 deg | 1.67 MHz, 61.5 deg |
| `jitter_ps` (limit 15, stretch 12 at ss) | 14.20 | 13.80 | 17.99 |
| ring mirror (NB, PB) | 12.21 ps, 74% | 11.02 ps, 64% | 16.48 ps, 84% |
| ring devices | 4.29 ps, 9% | 5.53 ps, 16% | 4.02 ps, 5% |
| pd converter | 5.04 ps, 13% | 5.30 ps, 15% | 5.11 ps, 8% |
| R1 | 2.07 ps, 2% | 2.23 ps, 3% | 2.20 ps, 2% |
| R3 | 2.11 ps, 2% | 2.33 ps, 3% | 2.20 ps, 1% |
| dividers, ref_buffer, out_buffer | 0.09, 0.07, 0.03 ps | 0.16, 0.14, 0.06 ps | 0.05, 0.04, 0.02 ps |
| gate steps into NB, out of PB | 1 uA, 1 uA | 1 uA, 1 uA | 1 uA, 1 uA |
| ring's rate against NB, PB (GHz/V) | 4.51, -1.30 | 3.30, -1.12 | 6.54, -1.00 |
| VCTRL gain through the gates, band table's Kvco (MHz/V) | 644, 631 (+2.0%) | 537, 557 (-3.7%) | 731, 742 (-1.4%) |
| CPU of the bench (its own note) | 244 s | 165 s | 240 s |

The row `jitter_corners` holds 15 ps at every corner, so ff misses it by 3 ps, and the 12 ps
stretch is missed everywhere. The estimate comes from a loop aimed at 2.1 MHz. With the earlier
1.6 MHz aim (TRIM_K 193, commit 40bae3a) the same bench read 15.61 ps at ss, 17.00 ps at tt and
20.69 ps at ff, and `notes/loop-bandwidth-for-jitter.md` gives the estimate against the
converter code at every corner and why the aim stops at 2.1 MHz. The mirror dominates at every
corner, and most at ff, where the loop is narrowest and the ring moves twice as fast with NB
as at ss. Every figure equals the run of commit 853111a, before the gate steps scaled and the
mirror was split, as this table rounds them.

The bench's CPU stays within its 5 CPU-minutes at every corner in these runs, with the least
room at tt and ff, where the band search for the lock point runs four and seven bands. The
figure moves with the load on the shared machine: the ff runs of commits c157322 and d2b0607,
with the same simulations, took 306 s and 246 s by their own notes, the first over the 5
CPU-minutes.

### The mirror by device

Each device's part of the mirror's jitter in the same runs, white and flicker apart, as shares
of the mirror's variance (not of the total):

| Device | tt | ss | ff |
|---|---|---|---|
| `xnb` (NB diode) | 6.70 ps, 30.1% (white 20.6, flicker 9.6) | 6.63 ps, 36.2% (white 29.1, flicker 7.1) | 8.55 ps, 26.9% (white 15.4, flicker 11.6) |
| `xpb` (PB diode) | 7.50 ps, 37.7% (white 12.6, flicker 25.1) | 6.57 ps, 35.5% (white 18.8, flicker 16.7) | 9.40 ps, 32.5% (white 7.1, flicker 25.4) |
| `xpc` (copy to NB) | 6.44 ps, 27.8% (white 6.1, flicker 21.7) | 5.12 ps, 21.5% (white 8.5, flicker 13.0) | 10.18 ps, 38.1% (white 4.5, flicker 33.6) |
| `xrd` (Rd) | 2.00 ps, 2.7% | 2.17 ps, 3.9% | 2.06 ps, 1.6% |
| `xro` (Ro, three strips) | 1.18 ps, 0.9% | 1.39 ps, 1.6% | 1.21 ps, 0.5% |
| `xvi` | 0.76 ps, 0.4% | 1.08 ps, 1.0% | 0.74 ps, 0.2% |
| every other device | 0.3% | 0.4% | 0.1% |
| mirror | 12.21 ps | 11.02 ps | 16.48 ps |

At ss the mirror is 63% white and 37% flicker. The resistors are white alone (the kit's
res_high_po has no flicker term), and `xvi` and the switches nearly so. Flicker grows toward
ff, where `xpc` and `xpb` carry most of it.

### Band 1 at ss

At ss N = 20 the loop can also lock in band 1 (the model bench's start phases pick band 0 or
band 1). The sign-off estimates the search's band 0. `python3 scripts/noise_run.py ss --band 1`
(commit 2135ac7, the set-up of `esparl.dev`) runs the whole bench at band 1 with that band's
trimmed code:

| Band 1 at ss | |
|---|---|
| lock: VCTRL, trimmed ICP, Kvco | 0.973 V, 8, 509 MHz/V |
| model loop: -3 dB, margin | 2.59 MHz, 59.9 deg |
| `jitter_ps` | 11.59 |
| ring mirror, ring devices, converter | 8.91, 4.65, 4.99 ps |
| R1, R3 | 2.01, 2.10 ps |
| ring's rate against NB, PB (GHz/V) | 2.68, -1.09 |
| VCTRL gain through the gates, band table's Kvco | 476, 509 MHz/V (-6.4%) |
| CPU of the bench (its own note) | 218 s |

Band 1 is quieter than band 0. Its gates move the ring less (2.68 against 3.30 GHz/V on NB)
and its loop is a little wider (2.59 against 2.50 MHz). Its gain check reads -6.4%, the largest of every run
so far. The band table's slope between its knots is off by that much at some points (the
loop's transistor check read 535 MHz/V at the band 0 lock point, where the table gives 502 or
557 by two readings), which is why the bound is 8% and not 6%.

### A repeated reference chain

The bench reads a chain repeated k times as it reads the present one: its steps grow with the
diodes, and the split names each repeated device once. We ran it at ss on two copies of the
schematic outside the project, the present `analog/vco.spice` and the same file with every
instance of the reference chain (`xvi`, `xrd`, `xsw_d`, `xvs1`, `xvs2`, `xrs`, `xro`, `xsw_o`,
`xpb`, `xpb_off`, `xpc`, `xnb`, `xnb_off`) repeated four times as `NAME_0` to `NAME_3`, by
`python3 scripts/noise_run.py ss --vco COPY` at commits a02419d and 4e12fa6. Both are the
schematic oscillator, so they compare with each other and not with the drawn ring above.

| Schematic at ss | present chain | chain repeated four times |
|---|---|---|
| lock: band, VCTRL | 4, 0.968 V | 4, 0.957 V |
| gate steps into NB, out of PB | 1 uA, 1 uA | 4 uA, 4 uA |
| gate moves in the NB and PB runs | NB +2.00, PB -3.03 mV | NB +1.82, PB -3.36 mV |
| ring's rate against NB, PB (GHz/V) | 3.02, -1.63 | 3.11, -1.64 |
| VCTRL gain through the gates, band table's Kvco (MHz/V) | 604, 611 (-1.1%) | 613, 605 (+1.3%) |
| ring mirror | 11.01 ps | 5.83 ps |
| `jitter_ps` | 14.14 | 10.78 |
| CPU of the bench (its own note) | 190 s | 206 s |

With the steps scaled, the gates move by as much in both chains and the gains agree within 3%,
and the mirror falls to 28% of its power (5.5 dB), near the quarter (6 dB) that four times
every device predicts. The split keeps its order: `xpb` 44%, `xnb` 30%, `xpc` 19% and `xrd`
4% of the mirror's variance in the repeated chain, against 44%, 30%, 18% and the resistors'
6% in the present one.

![Phase noise by source at ss](plots/phase_noise_ss.png)

The plot is drawn from the ss run's `noise.json` by
`python3 scripts/plot_noise.py build/signoff/esparl.sim.noise/spec/noise/ss doc/plots/phase_noise_ss.png`.

## Limits of the estimate

The gate counts are fixed in the bench, counted from the netlists, and every gate takes the delay table's
minimum inverter, so the divider and ref_buffer figures are an order of magnitude only. They
are two orders under the ring's. The kit's res_high_po model is a plain resistor with no
flicker term, so R1 and R3 give thermal noise alone. The ring's white
noise is read at 1 GHz and its flicker at each offset. The mirror's gate gains are DC gains, checked at 1 MHz once at ss (see the checks above), while the
gates' own noise spectra come from `.noise` with every capacitance on them.
