# Output duty under mismatch

The stretch row `duty_stretch` asks for a CLKOUT duty of 47 to 53% at 1.0 GHz for every
mismatch seed at every corner. The `duty` bench (`esparl/benches/duty.py`) reads it from the
circuit of the chain duty run (`esparl/blocks/duty_chain.py`): the drawn oscillator as extracted
(Magic, capacitance only, fingers merged) driving out_buffer and div2, with div345 behind div2 at
N = 20, the top's wire loads between them and 100 fF on CLKOUT. The buffer and the dividers are
their schematics with junction areas.

## How the bench runs

We first find the corner's 1.0 GHz point without mismatch, with the chain run's own band search
and its two control probes (`duty_chain.tune`), and run the chain there. Each seed then gets the
same deck with `.option seed=K` ahead of the corner header and `.param MC_MM_SWITCH=1` after the
circuit, because ngspice keeps the first seed option and the last parameter. The seeds are 1 to
8, two runs at a time, each seed in its own folder.

Mismatch moves the ring's frequency far more than its duty. At tt seed 1 runs at 0.897 GHz at the
nominal control voltage, 10% slow. A seed whose frequency lands more than 3% from 1.0 GHz is
therefore retuned as the loop would retune it. The first step uses the slope of the nominal
probes, later ones the seed's own secant, and when the control voltage would leave the VSET span
(3/8 to 5/8 of VDDA) the band moves by one, as the trim would choose it. A seed gets at most five
runs. In the runs below up to half the seeds of a case needed a second run, and none a third.

Each run starts the ring with one node held low in the operating point, lets it settle for 6 ns
(the duty settles within five cycles), and then runs eight more cycles at a 20 ps maximum step.
The duty is read over an even number of periods, because div2 loads the oscillator's output
differently on alternate cycles.

The bench refuses to run when any transistor of vco, out_buffer, div2 or div345 in the netlist
carries an `m` without an equal `mult`, because the kit divides each device's mismatch sigma by
sqrt(l·w·mult). It also fails unless the seeds move CLKOUT away from the run without mismatch and
apart from each other, so a deck in which the draws never reached the devices cannot pass. It
prints one `duty_pct` a seed and notes with the count, the seeds, the mean and sigma, the duty
without mismatch, each seed's band, control voltage and frequency, and the ngspice CPU.

## Results

From `signoff sim signoff/esparl.toml duty --corner X` on commit 7809f8d, with `--at temp=-40`
for ss when cold and `--at temp=125 --at vdd=1.71` for ff when hot at the low supply. Extracted
oscillator, schematic out_buffer, div2 and div345. Every seed is inside 47 to 53% at every case.

| Seed | tt | ss | ff | ss, -40 C | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| 1 | 49.770 | 49.549 | 49.878 | 48.823 | 49.420 |
| 2 | 50.378 | 50.077 | 50.433 | 50.233 | 49.544 |
| 3 | 50.128 | 49.574 | 50.351 | 49.962 | 49.186 |
| 4 | 49.982 | 49.709 | 50.011 | 49.678 | 49.273 |
| 5 | 50.122 | 49.486 | 50.463 | 49.428 | 49.412 |
| 6 | 49.974 | 49.339 | 50.212 | 49.899 | 49.046 |
| 7 | 49.556 | 48.334 | 50.087 | 49.826 | 48.201 |
| 8 | 50.372 | 49.331 | 50.797 | 50.997 | 49.072 |
| Mean | 50.035 | 49.425 | 50.279 | 49.856 | 49.144 |
| Sigma (points) | 0.281 | 0.501 | 0.294 | 0.626 | 0.419 |
| Without mismatch | 50.017 | 49.286 | 50.365 | 49.721 | 49.149 |
| Band, VCTRL (V) | 3, 0.931 | 1, 0.942 | 6, 0.910 | 0, 0.879 | 6, 0.908 |
| ngspice CPU (s) | 85 | 64 | 89 | 75 | 57 |

The CPU is the sum over the bench's ngspice runs as the bench prints it. `/usr/bin/time` around
`signoff sim` gave 90, 68 and 93 CPU-seconds of user and system time at tt, ss and ff, against
the 2 minutes a corner that the sign-off plan allows this bench, and about a minute of wall time.
A dev run of the same bench at tt (`esparl.dev`) gave the same eight values to the last printed
digit.

The oscillator's own output and out_buffer both contribute. Over the eight seeds OUT has a
sigma of 0.29 to 0.78 points and the buffer's shift (CLKOUT less OUT) one of 0.32 to 0.70, but
the two move against each other (correlation -0.6 to -0.8), so CLKOUT spreads less than OUT at
tt, ff and ss when cold. At ss and at ff when hot the buffer's shift is the larger term, and
seed 7 gives the lowest CLKOUT at both, 2.1 and 1.5 points under its OUT. With 8 seeds a sigma
is known to about 25%. The mean less three sigma stays above 47.8% and the mean plus three
sigma under 51.8% at every case.

## Resolution

The 20 ps step reads slightly low. Runs of 40 cycles at a 4 ps step at the same points gave
49.616% for seed 7 and 49.856% for seed 1 at tt (bench 49.556 and 49.770), and 48.403% for seed 7
and 49.353% without mismatch at ss (bench 48.334 and 49.286), so the bench is 0.06 to 0.09
points under the finer run. The 3% frequency tolerance matters less. Moving the nominal point
by 3% either way changed CLKOUT by 0.015 points per percent at tt and 0.023 at ss.

## The seeds' own check

The bench refuses a run in which the seeds leave CLKOUT where the run without mismatch puts it,
or all at one value. It was run once on a copy whose seeds keep the seed preamble but drop
`MC_MM_SWITCH=1`, so that no seed draws mismatch (`signoff sim signoff/esparl.toml duty --corner
tt` on a copy of 5a67a2c): the command exited 1 with "mismatch did not move the duty (largest
change 0, spread 0 points)", and the row read as not measured.
