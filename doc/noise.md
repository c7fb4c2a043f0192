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

## Sources

| Source | Figure | What is simulated | Netlist |
|---|---|---|---|
| ring devices | `jitter_oscillator_ps` | ISF of each ring node from 20 charge kicks, `.noise` of each node's short-circuit current at 24 bias points of the cycle | extracted ring, merged |
| ring mirror | `jitter_oscillator_bias_ps` | the ring's rate against NB and PB (two transients), `.noise` of that rate from the mirror chain | extracted ring, merged |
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
node. Two short transients each add 1 uA of DC current, into NB and out of PB, and the change in
the ring's rate and in both gate voltages over 20 to 40 ns (against the unkicked run over the
same cycles) gives the ring's rate in Hz/V against each gate. A `.noise` run of the oscillator at
its DC point then reads a behavioural sum of the two gate voltages weighted by those gains, which
is the frequency noise in Hz/rtHz with the correlation between the two gates kept. At ss the
diode `xnb` gives about half of it at 10 kHz, the diode `xpb` and the copy `xpc` the rest (the
bench prints them by their extracted names, `x25`, `x103` and `x11`, with drain and gate).

The bench also prints the older reading of `scripts/vco_bias_noise.py` as a cross-check: the
starving current's noise through a replica, referred to VCTRL and multiplied by Kvco. That
reading treats `xnb` and `xpc` as if they moved both gates, as VCTRL does, and gives a larger
figure (see the results).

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

The same script repeats the mirror's gate runs at the bench's 1 uA and at 2 uA. The ring's rate
read 3.244 and 3.212 GHz/V against NB and -1.108 and -1.145 GHz/V against PB, so the gains
move by 1% and 3% with twice the step, a few percent of the mirror's noise power. The script's
run, with VCTRL rounded to 0.7473 V, reads NB 1.6% below the bench's (3.297 GHz/V). Each step
moves the rate by only 6 to 11 MHz, so an error of 1e-4 in a rate measured over 20 ns reads as
1 to 2% in a gain, which is the size of all these differences.

## Results

The figures below come from `signoff sim signoff/esparl.toml noise --corner C` at commit
853111a (TRIM_K 242), one corner after the other on this 8-core machine. They are estimates.
The ring's ISF, stage noise and mirror come from the extracted ring (Magic's netlist with its
fingers merged), the converter and gates from their schematics, and the shaping from the loop
model fitted to that corner's pd, loop_filter, bias and vco runs. The share is of the total
variance.

| | tt | ss | ff |
|---|---|---|---|
| lock: band, VCTRL, trimmed ICP | 3, 0.947 V, 6 | 0, 0.747 V, 7 | 6, 0.917 V, 4 |
| model loop: -3 dB, margin | 2.23 MHz, 62.5 deg | 2.50 MHz, 60.3 deg | 1.67 MHz, 61.5 deg |
| `jitter_ps` (limit 15 at ss, stretch 12) | 14.20 | 13.80 | 17.99 |
| ring mirror (NB, PB) | 12.21 ps, 74% | 11.02 ps, 64% | 16.48 ps, 84% |
| ring devices | 4.29 ps, 9% | 5.53 ps, 16% | 4.02 ps, 5% |
| pd converter | 5.04 ps, 13% | 5.30 ps, 15% | 5.11 ps, 8% |
| R1 | 2.07 ps, 2% | 2.23 ps, 3% | 2.20 ps, 2% |
| R3 | 2.11 ps, 2% | 2.33 ps, 3% | 2.20 ps, 1% |
| dividers, ref_buffer, out_buffer | 0.09, 0.07, 0.03 ps | 0.16, 0.14, 0.06 ps | 0.05, 0.04, 0.02 ps |
| ring's rate against NB, PB (GHz/V) | 4.51, -1.30 | 3.30, -1.12 | 6.54, -1.00 |
| VCTRL gain through the gates, band table's Kvco (MHz/V) | 644, 631 | 537, 557 | 731, 742 |
| mirror through the starving current and Kvco (cross-check) | 15.74 ps | 15.65 ps | 19.80 ps |
| CPU of the bench (its own note) | 201 s | 159 s | 260 s |

The estimate meets the specification's 15 ps at ss with 1.2 ps to spare, and misses the 12 ps
stretch bound. It comes from a loop aimed at 2.1 MHz. With the earlier 1.6 MHz aim (TRIM_K 193,
commit 40bae3a) the same bench read 15.61 ps at ss, 17.00 ps at tt and 20.69 ps at ff, and
`notes/loop-bandwidth-for-jitter.md` gives the estimate against the converter code at every
corner and why the aim stops at 2.1 MHz. The mirror still dominates at every corner, and most
at ff, where the loop is narrowest and the ring moves twice as fast with NB as at ss. The ring's
ISF, the gate gains and the free-running spectra do not depend on the trim, so only the loop's
shaping and the converter's code moved.

At ss N = 20 the loop can also lock in band 1 (the model bench's start phases pick band 0 or
band 1), at ICP 7 or 8 and 2.25 or 2.59 MHz. The bench estimates band 0 alone. The VCTRL gain
through the gates lies within 4% of the band table's Kvco at every corner, and at ss it is close
to the 535.9 MHz/V that the loop bench's transistor check read on the ring at the same commit.

The bench's CPU stays within its 5 CPU-minutes at every corner in these runs. Note that ff
has the least room, and its run at commit 40bae3a on the same machine under a heavier load
took 317 s by the bench's own note (the band search for the lock point alone took 121 s over
seven band runs).

![Phase noise by source at ss](plots/phase_noise_ss.png)

The plot is drawn from the ss run's `noise.json` by
`python3 scripts/plot_noise.py build/signoff/esparl.sim.noise/spec/noise/ss doc/plots/phase_noise_ss.png`.

## Limits of the estimate

The gate counts are fixed in the bench, counted from the netlists, and every gate takes the delay table's
minimum inverter, so the divider and ref_buffer figures are an order of magnitude only. They
are two orders under the ring's. The kit's res_high_po model is a plain resistor with no
flicker term, so R1 and R3 give thermal noise alone. The ring's white
noise is read at 1 GHz and its flicker at each offset. The mirror's gate gains are DC gains.
The ring's rate follows its gates within a cycle, so they hold over the whole band, while the
gates' own noise spectra come from `.noise` with every capacitance on them.
