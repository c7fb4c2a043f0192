# CPU time of the loop bench

The loop bench closes Esparl at 1.0 GHz (N = 20) at one corner. It first makes the block
runs whose figures it reads: the pd's DC window (which also gives the converters' curves), the
loop_filter's five elements and VSET levels, the bias DAC's currents at every code, and the vco
bands that the search for its band runs across that window. It then starts four runs at once, each one
ngspice process with one thread in the bench's run folder:

| Run | What it is | Length at tt (run of d4e66f0) |
|---|---|---|
| settle_late2 | settling run from REF 2 ns late, at reltol 1e-4, trtol 1 and 50 ps steps throughout | 104 reference cycles |
| settle_early8_acquire, settle_early8 | from REF 8 ns early through the FD handover: acquisition at the default tolerance, then the settling run proper from its last point | 97 + 90 cycles |
| settle_late8_acquire, settle_late8 | from REF 8 ns late: acquisition at the default tolerance while the FD acts, then reltol 1e-4 to the planned end | 46 + 167 cycles |
| check chain | free-running transistor prerun, then ten cycles on transistors from REF 1 ns late carried on from the prerun's last point, then the detector's mismatch seeds | 60 ns, then about 250 ns, then 9 pd runs |

The settling runs have the oscillator and dividers behavioural, fitted to the corner's vco
bench, and every other block on transistors. One behavioural prerun with LOOP_EN low serves
all three, because the oscillator runs alone until LOOP_EN and each settling run repeats it
exactly up to there. The check chain tunes its own VCTRL from its prerun, so it never waits
for a settling run. We plan the settling runs while the preruns go.

Every deck of the bench holds its own copy of the top, with a zero-volt probe (`vprobe_fd`)
between the fd's output and VC1 for the FD charge figure, so the product's top carries no
bench element (`doc/notes/loop-fd-probe-in-top.md`).

Every transient sets its maximum step. The runner refuses a `tran` without one, records
each run's CPU from the operating system and puts ngspice's `rusage all` lines in the log.
The bench prints both as a note. Note that ngspice's "Total analysis time" is wall time, so
it reads above the CPU time on a loaded machine.

## Preparation

The loop runs in one band, the one whose tuning curve meets 1.0 GHz nearest the middle of the
pd's window. A search for that band (`find_bands` in `esparl/blocks/vco.py`, which the spur
bench uses) needs three or four band runs instead of sixteen: the bands slow down as the code
rises, so the band is one of the two whose frequencies at the middle of the window straddle
the target, and the period at the middle level grows about linearly with the code (0.731 ns
plus 0.119 ns a code at tt), so each guess comes from a line through the two bands already run
that lie nearest the target. A search run is sized from the band before only where that band
has run, so its step, and with it the curve, can differ slightly from the sweep's.

The loop's preparation searched that way once. With the search, the loop
at tt ran bands 2, 3 and 4, its band 3 curve came within 0.02% of the sweep's and every figure
held (below). At ss, though, the start from REF 8 ns early did not settle: its last cycles
fitted no single mode (RMS 8.2 ps), it read -140.4 ps against -121.6 and -118.7 ps for the
other two starts, and the corner missed its lock. The same start settled at -120.6 ps in the
clean-clone run with the swept table. Which difference in the curve tipped that start was
not traced, so the loop keeps the swept table until the ss starts settle with the searched one
(run of commit 6a15e2c at ss, `signoff sim signoff/esparl.toml loop --corner ss`). With the swept
table again (commit 0962b63) the ss run locked, with the three starts at -121.6,
-120.6 and -115.0 ps as in the clean-clone run, the transistor check passed (REF 1.10 ns late,
every count 20, VC1 -2.145 mV) and the bench took 2332 s of ngspice CPU on two cores.

The loop now searches with every band sized as the sweep sizes it (`find_bands(..., exact=True)`):
the sweep runs four chains of four bands, each run sized from the band before it in its chain,
so a band searched for runs after the bands before it in its chain that have not run yet, and
its curve is the sweep's to the last digit. At ss the loop runs bands 0, 1 and 2 instead of
sixteen, and band 0, VCTRL 0.7473 V, ICP code 4 and Kvco 502.3 MHz/V came out as with the sweep
(loop bench at ss of this change, preparation CPU 57 s against 101 s). The pytest case
`test_exact_search_sizes_every_band_as_the_sweep` failed, as it should, on a copy whose exact
search sized each band from the nearest band run (it ran bands 2, 3 and 4 only); the case
`test_a_start_that_leaves_the_range_hands_off_while_the_fd_acts` failed on a copy that handed
off five cycles after the model's last cycle with FD charge instead of before it.

The loop reads R1, C1, C2, R3 and C3 and the three VSET levels from the loop_filter and
nothing else, so it does not run the whole loop_filter bench (the settling run with its
oscillator load, the DC sweep of every copy). One ramp of the copy loaded by the oscillator
gives the three capacitors, and one operating point of the resistor copy gives R1 and R3. At tt
the five values agreed with those of the whole bench to a relative 2e-12. The levels come from
one more operating point and the DAC's currents from one DC sweep over its 32 codes, the runs
that the model bench makes for them, because the loop runs at the code that the trim would set (The loop
model against the ring).

## The transistor check

The check's prerun runs the ring free for 60 ns on transistors and keeps every node, and a
second prerun at once with it runs the ring 30 mV lower. From their frequencies after 30 ns
the check moves VCTRL by the error over the Kvco that the two give, because the table is
interpolated between points 0.25 V apart and can be 0.5% off, and its slope at the lock point
was 6% under the ring's on transistors at ss (`doc/notes/loop-check-kvco.md`). The ring settles within 15 ns
of its operating point: in a 100 ns prerun at ss its rate over 20 to 40, 30 to 60 and 50 to
100 ns agreed within 2e-4. With the prerun cut from 100 to 60 ns, scratch checks at tt and ff
from the preparation of the clean-clone run of f766e4e read the prerun at 1.00991 and
1.00527 GHz (1.00986 and 1.00525 GHz in that run), every count 20 and the power at 2.0514 and
2.5360 mW (2.0516 and 2.5357 mW), with 89 and 95 s of prerun CPU; those scratch checks still
retuned from the table's slope. The check itself carries on from
the prerun's last point instead of starting again from time zero:

1. Every node is held by `.ic` at its last value, except the filter's level (VCTRL, VC1, VCP,
   the FD probe's VC1_FD and the nodes inside R1 and R3), which moves to the retuned VCTRL,
   and the oscillator's bias chain, which the operating point solves again at that VCTRL.
   The ring nodes, the starved rails and the bank nodes keep their state.
2. The prerun's REF is low over its last 5 ns, so the check's own REF starts low.
3. REF is 1 ns late to the first I fall at least 32.5 ns after the hand-off, so one REF edge of
   the new timing comes before LOOP_EN, which rises 10 ns ahead of that fall.
4. The tuned rate is read from 10 ns after the hand-off to LOOP_EN, over an even count of
   periods, and must lie within 0.1% of 1.0 GHz as before.

The check thus runs free for 22.5 to 42.5 ns where it repeated 70 to 90 ns before. The
retuning has to move the whole filter level and free the bias chain, or the check starts off
its tuned VCTRL (`doc/notes/loop-check-retune.md`).

## The cuts measured

The before and after runs are `signoff sim signoff/esparl.toml loop --corner tt` (and `spur`)
of commit efc32fc, in an untouched clone, and of commit 6a15e2c, one after the other on this
8-core machine while other jobs shared it. Commit 6a15e2c still searched the loop's band, so
its preparation row below holds the search; the loop now sweeps every band again (above),
which puts the sixteen band runs (some 65 s of the 146 s) back into the preparation. Each run was held to two cores (`taskset -c 6,7`),
so the loop bench's four runs at once shared them. The oscillator is the extracted one in
every run. In the transistor check it is on transistors; in the settling runs it is
behavioural, fitted to the extracted oscillator's band at that corner.

| Figure | Before | After | Run |
|---|---|---|---|
| lock (`locked`) | 1 | 1 | settling runs and transistor check |
| static error, late2 / early8 / late8 (ps) | -82.1 / -82.8 / -83.0 | -81.8 / -82.5 / -82.7 | settling runs |
| spread of the three starts (ps) | 0.80 | 0.87 | settling runs |
| static phase error, settled plus 3 sigma (ps) | 205.9 | 205.7 | settling runs, pd mismatch seeds (schematic) |
| FD charge, worst start (fC) | 0.00023 | 0.00020 | settling runs |
| power at 1.0 GHz (mW) | 1.870 | 1.870 | transistor check |
| model against the loop (%) | 8.78 | 8.76 | settling run from REF 2 ns late |
| band, VCTRL at lock, ICP code, Kvco | 3, 0.8134 V, 3, 728.4 MHz/V | 3, 0.8133 V, 3, 728.4 MHz/V | preparation |

The transistor check, against the check that repeats the free-running part:

| | Before | After |
|---|---|---|
| prerun, then tuned rate before LOOP_EN (GHz) | 1.00809, 0.99949 | 1.00803, 0.99944 |
| REF late at the first edge (ns) | 1.01 | 1.05 |
| oscillator cycles in each of the ten cycles | 20 | 20 |
| phase error at the first and the last of the eleven REF edges (ps) | 1006, 129 | 1054, 141 |
| VC1 over the ten cycles (mV) | -1.444 | -1.519 |
| power over the ten cycles (mW) | 1.8699 | 1.8697 |
| free running before LOOP_EN, simulated length (ns) | 84.7, 315 | 23.9, 254 |

The correction has the same sign and, for the 4.7% larger first error, a 5.2% larger move of
VC1. A second run of the carried-on check (the run that failed the tuned rate, see the note)
started 1.02 ns late and moved VC1 by -1.482 mV.

ngspice CPU of each part, from the runner (the child's user and system time), and the sum of
each part's iterations times its equations, which does not depend on the load. The seeds' CPU
was not printed before the change, and their runs are the same.

| Part | CPU before (s) | CPU after (s) | Iterations x equations, before and after (millions) | Ratio of the work |
|---|---|---|---|---|
| preparation | 146 | 83 | 196.3, 49.8 | 0.25 |
| settling starts | 1735 | 1637 | 1727.5, 1727.9 | 1.00 |
| transistor check | 485 | 377 | 309.3, 263.6 | 0.85 |
| seeds | | 83 | 85.6, 85.6 | 1.00 |
| loop bench | 2449 with the seeds' 83 | 2180 | 2318.7, 2126.9 | 0.92 |

The CPU of identical work moved a lot with the load: the after-preparation took 49, 59 and
83 s in three runs, and the check's prerun (the same 21,470 iterations) 96 s before and 120 to
127 s after, with its device evaluation alone 133 s before and 158 to 174 s after. The CPU
ratio of the whole loop bench reads 0.89 and the work ratio 0.92. Its wall time was 21.5 min
before and 22.0 min after, both on two cores, because settle_late2 is the longest path and
did not change.

The spur bench reads Kvco at each N's lock point, so it searches for the band at 0.6, 0.8
and 1.0 GHz the same way, one run at a time and with no check of the disabled ring, which no
figure of it reads. The pd bench that it runs first is unchanged. At each corner:

| Corner | Bands run | Worst spur before, after (dBc) | CPU before, after (s) | Iterations x equations, before and after (millions) |
|---|---|---|---|---|
| tt | 16 and two disabled checks, then 6 | -41.117, -41.095 | 172, 124 | 162.7, 104.7 |
| ss | 16 and two, then 8 | -43.171, -43.256 | 168, 126 | 145.2, 107.3 |
| ff | 16 and two, then 8 | -38.348, -38.354 | 281, 154 | 259.9, 164.6 |

Every N kept its band at every corner. A band run in the search is not always sized from the
band before as in the chains, so its step can differ and Kvco moved by up to 1.1% (N = 16 at
ss), which moved that spur by 0.09 dB.

## Figures at tt

From `signoff sim signoff/esparl.toml loop --corner tt` on the schematic (split run), while
other benches kept the machine at a load of 5 to 8:

| Run | CPU (s) | ngspice analysis (s) |
|---|---|---|
| pd DC window, vco bands, loop_filter (preparation) | 184 | |
| settle_prerun | 25 | 23 |
| settle_late2, 110 cycles | 600 | 660 |
| settle_early8, 130 cycles | 706 | 781 |
| settle_late8, 183 cycles | 901 | 979 |
| check_prerun | 141 | 145 |
| check | 431 | 488 |
| pd mismatch, nominal and 8 seeds | | 123 |

The whole bench took 19 min 25 s of wall time and 52.8 min of CPU (`/usr/bin/time -v`), and
the late8 run was its longest path. At ss it took 18 min 38 s and 51.1 min of CPU, with the
228-cycle run from REF 8 ns late (960 s) as the longest path. At ff, on a lightly loaded
machine, it took 22 min 45 s and 66.3 min of CPU, because the model's response there holds
two modes of 13 and 27 cycles and the single-mode cycle comes late (runs of 155, 175 and
215 cycles). A settling run costs about 5 s
of CPU a reference cycle at 50 ps steps, because its top has 2027 equations and device
evaluation takes four fifths of the time.

## Acquisition and settling in two runs

The starts from REF 8 ns early and late spend most of their cycles in acquisition: the FD
pulls in, and from 8 ns late the phase slips for some 60 cycles. None of that decides a figure,
so each of these starts now runs in two parts:

1. `settle_NAME_acquire` runs from time zero at ngspice's default tolerance (reltol 1e-3), KLU,
   200 ps steps, and keeps every node on a 1 ns output grid. It stops midway between feedback
   edges (I, Q and DIVCLK move every 2.5 ns), 90 cycles before the planned end, which for these
   starts lies 30 cycles beyond the model's plan.
2. `settle_NAME` carries on from that last point at reltol 1e-4 and 50 ps steps: every node but
   the bench's sources and the devices' internal body nodes is held by `.ic` at its last value
   (the kit flip-flops' own nodes, named with a `#`, included), the operating point solves the
   body nodes from them, the behavioural oscillator keeps the
   first run's clock, LOOP_EN is high and REF keeps its phase. Only this part is read for lock,
   drift, static error (fitted from 45 cycles after the hand-off on, `doc/notes/loop-handoff-onset.md`)
   and FD charge. Every settling run sets trtol 1 with reltol 1e-4: at the default trtol the
   drawn ref_buffer's delay scattered by 8 ps from cycle to cycle at the 50 ps step
   (`doc/notes/loop-ref-buffer-step-scatter.md`).

The acquisition's per-cycle errors come from the oscillator's phase node on the 1 ns grid (I's
falls found that way lie within 0.1 ps of those of the 50 ps run) and the REF source's edges,
with the REF-to-REFI lag and I's pin lag (2.0 ps) measured in the second part.

The start from REF 2 ns late, which the model is compared with, stays one run at reltol 1e-4
throughout. With it cut the same way at ss, the acquisition's phase node jumped by about
0.3 ns every 15 cycles, the first 50 cycles departed from the fine run by up to 0.8 ns, and the
model comparison read 58.8% against 8.2%.

Checks of the hand-off, one-off runs made from the tt and ff settling decks of the last
clean-clone sign-off (schematic, split run; scratch folders, not a make target):

| Case | Result |
|---|---|
| tt, REF 2 ns late, cut at 225 ns, both parts at reltol 1e-4 and 50 ps | the 23 cycles after the cut within 0.7 ps of the uncut run |
| tt, REF 2 ns late, acquisition to cycle 104, then 60 cycles at reltol 1e-4 | starts 22.6 ps off the uncut fine run and ends 2.9 ps off it, within 0.3 ps of that run's fitted asymptote (-66.8 ps) |
| ff, REF 2 ns late, the same | moves up to 43 ps away and returns by 0.4 ps a cycle; with the acquisition also at reltol 1e-4 and KLU it moves the same way (up to 43 ps) |
| acquisition cost, tt, 104 cycles | 120 s of ngspice analysis, against about 6 s a cycle at reltol 1e-4 on the same machine |

At ff the trajectory after the cut therefore depended on the run's history by some tens of
picoseconds even at the fine tolerance. These checks were made while the hand-off still left
out every node named with a `#`, which drops the kit flip-flops' storage nodes as well as the
devices' body nodes; with the drawn oscillator that cost an ss start its lock, and the hand-off
now carries the flip-flops' nodes (`doc/notes/loop-handoff-flip-flop-state.md`). The checks
above were not repeated since.

`signoff sim signoff/esparl.toml loop --corner C` at tt, ss and ff, run together on this
8-core machine (load 10 to 12), schematic:

| Corner | Wall (min) | CPU (min) | Static errors, late2 / early8 / late8 (ps) | Spread (ps) | Model (%) |
|---|---|---|---|---|---|
| tt | 18.9 | 46.9 | -66.3 / -67.4 / -67.3 | 1.1 | 7.7 |
| ss | 19.4 | 45.6 | -135.3 / -133.7 / -130.1 | 5.2 | 8.2 |
| ff | 22.1 | 55.9 | -34.3 / -30.8 / -30.7 | 3.6 | 6.6 |

In the clean-clone sign-off before this change the loop bench took 47.8 to 53.1 minutes a
corner. Every corner's three starts locked and the transistor check passed in both.

## Maximum step of the settling runs

We kept the settling runs at a 50 ps maximum step. A 60-cycle settling run at tt from REF
2 ns late was run at each setting below, each with its own prerun, and its per-cycle phase
error compared with the 50 ps run:

| Maximum step | Options | Time points | CPU (s) | Largest difference (ps) |
|---|---|---|---|---|
| 50 ps | | 26,735 | 273 | |
| 100 ps | | 14,606 | 165 | 80 |
| 200 ps | | 9,052 | 117 | 85 |
| 50 ps | trtol=1 | 32,717 | 429 | 38 |
| 200 ps | trtol=1 | 17,858 | 300 | 35 |
| 500 ps | trtol=1 | 15,085 | 287 | 39 |
| 50 ps | bypass=1 | 26,730 | 235 | 42 |

No setting came within 1 ps of the 50 ps run. The three `trtol=1` runs agree with each other
within 8 ps, so the transient of the 50 ps run itself is good to some tens of picoseconds
(see the failure note on the settling step).

The error was the solver's relative tolerance. At ngspice's default `reltol` of 1e-3 the pd
bench's charge runs placed the lock point 40 to 70 ps away from a run at 20 ps steps, and
at 1e-4 within 1 ps, so the settling runs now use `reltol=1e-4`. We compared steps again at
that tolerance, with the loop bench's own functions run at tt under `esparl.dev` (schematic,
split run, the starts from REF 2 ns late and 8 ns early):

| Maximum step | late2 static (ps) | early8 static (ps) | Largest difference from 50 ps (ps) | ngspice time, late2 and early8 (s) |
|---|---|---|---|---|
| 50 ps | -65.0 | -69.6 | | 839, 919 |
| 100 ps | -68.4 | -68.4 | 2.5 | 705, 784 |
| 200 ps | -68.5 | -69.8 | 3.0 | 639, 722 |

The two starts now agree within 5 ps at every step, against 105 ps at the default tolerance.
Neither longer step came within 1 ps of the 50 ps run on every cycle, so the settling runs
keep 50 ps. Both 8 ns early runs ended drifting by 2.0 to 2.1 ps a cycle, on the edge of the
drift rule, so every run is now planned 30 cycles longer than the model asks for.

## Reading the static error

The static error of each start is read only where the run has settled, in one of two ways:

1. The model gives the cycle from which one exponential describes its own response (the
   slow mode near the filter zero, about 22 cycles at tt and 34 at ss). If one exponential
   fitted to the run from that cycle follows it within 3 ps RMS, the static error is its
   asymptote. REFI's edges alone scatter by about 2 ps from cycle to cycle.
2. If the run stops short of the exponential, its last ten cycles must lie within 1 ps of
   their mean and drift by under 0.2 ps a cycle, and the static error is that mean.

Any other run has not settled. A run lasts 40 cycles past the model's single-mode cycle and
never less than the model's settling time plus the ten judged cycles. A start counts as
locked when the drift rule holds and its error has settled, and the corner counts as
locked when all three starts have, their spread (`static_spread_ps`) is under 10 ps and the
transistor check passes.

The settling runs gave these static errors on the schematic (split run). A dash marks a
start that has not settled, with the mean of its last ten cycles in parentheses.

| Corner | REF 2 ns late (ps) | 8 ns early (ps) | 8 ns late (ps) | Spread (ps) | Drift rule |
|---|---|---|---|---|---|
| tt | - (-104) | +1.0 (flat end) | - (+1.3) | 105 | held for the 8 ns starts |
| ss | -133.1 (fit) | -136.1 (fit) | -134.8 (fit) | 3.0 | 2.2 to 2.5 ps a cycle at the end |
| ff | -57.6 (fit) | -57.6 (fit) | -35.0 (fit) | 22.6 | held |

At ss the fitted asymptotes agree within 3 ps although the runs end 45 to 75 ps short of
them, which is what the reading is for. The transistor loop's slow mode there is 34 to 37
cycles, as in the model, but the runs still drift by just over 2 ps a cycle at the end, so
they miss the drift rule and the corner reads as not locked. Runs long enough for the rule
would need some 30 more cycles each, about 2.5 minutes of CPU a run.

At ff the starts from REF 2 ns late and 8 ns early both freeze on -57.6 ps, the same to
0.1 ps, with no cycle-to-cycle change at all, while the start from 8 ns late settles on
-35.0 ps.

At tt the two 8 ns starts stop on +1.0 and +1.3 ps, while the start from REF 2 ns late
holds at -122 ps for 30 cycles and then moves off again, reaching -75 ps when the run ends. During that
plateau VCTRL stood still and VC1 kept rising, so the detector's net charge did not follow
the phase error. The whole transistor loop also stopped at about -105 ps from the same
start (below), which points to the detector rather than to the behavioural oscillator.

## The whole transistor loop

The whole loop on transistors was run once at tt, on the schematic with wire loads, by
`make loop-full CORNER=tt` (`python3 -m esparl.bench loop --mode full` under `esparl.dev`),
one ngspice thread, on this project's 8-core build machine while other jobs shared it.

| Run | Simulated | Time points | ngspice CPU |
|---|---|---|---|
| first run: free-running prerun (LOOP_EN low), finds I's edges | 150 ns | 7,614 | 130 s |
| first run: loop from REF 2 ns late, 110 reference cycles | 2.33 us | 118,053 | 1,461 s |
| first run: whole bench, block runs included | | | 29 min 21 s wall |
| second run: two preruns, the second after the VCTRL correction | 2 x 150 ns | 7,614 and 7,604 | about 260 s |
| second run: loop from REF 2 ns late, 110 reference cycles | 2.33 us | 118,088 | 1,598 s |
| second run: whole bench, block runs included | | | 32 min 51 s wall |

Both runs locked: every one of the last ten cycles held 20 oscillator cycles and the phase
error drifted by under 0.5 ps a cycle. The second run, which started on 1.0 GHz, settled at
105 ps with REF early, drew 1.82 mW, and differed from the sampled model by 9.3% RMS on the
phase-step response (`doc/plots/lock_tt_full.png`). These runs read the static error as the
mean of the last ten cycles, before the settled reading above. The whole transistor loop
stays a make target because three such runs a corner would take over 70 minutes of CPU.
