# Sign-off time

## The five drawn blocks against 8bfa6be

Clean clones of 8bfa6be and d4e66f0 ran `.ci/run` one after the other on this idle 8-core AMD
EPYC machine, with an empty HOME, CI=true and `/usr/bin/time -v` around each `signoff run` and
the whole `.ci/run`, nothing else running.
d4e66f0 adds the five drawn blocks' extractions to every bench of the models configuration,
their five analog configurations alongside it, trtol 1 in the loop's settling runs and 20 more
fine cycles in the start from REF 8 ns early.

| Run | Whole `.ci/run` | `signoff/esparl.toml` user + system (s) | `signoff/vco.toml` (s) | Five block configurations (s) | Sign-off (CPU-min) | Verdict |
|---|---|---|---|---|---|---|
| 8bfa6be | 19 min 28 s | 7,054.4 + 97.0 | 17.4 + 2.3 | | 119.5 | SIGNOFF PASS, both |
| d4e66f0 | 25 min 21 s | 8,565.5 + 100.0 | 17.9 + 2.8 | 650.7 | 155.6 | SIGNOFF PASS, all seven |

The five block configurations took bias 276.5 + 33.5 s (1 min 49 s of wall), fd 62.1 + 2.6 s,
loop_filter 13.4 + 2.5 s, pd 56.7 + 2.1 s and ref_buffer 197.9 + 3.5 s, each done within 1 min
51 s while the models configuration ran. The sign-off of d4e66f0 costs 1.30 times that of
8bfa6be: the models configuration 1.21 times and the five configurations 10.8 CPU-minutes. The
same code as 8bfa6be read 103.7 and 84.5 CPU-minutes in earlier runs on this machine (above),
so the ratio is good to some 20%. In both runs the duty bench at ff stopped at its 10 minutes,
on two seeds whose operating point never converged (`doc/notes/duty-ff-operating-point.md`);
091c99a mends it.

A clean clone of 091c99a (the duty bench's gmin) ran next, with the test suite run beside it
for two minutes: `signoff/esparl.toml` passed every row (duty now measured at ff) in 22 min 1 s of
wall with 7,728.3 + 95.0 s, but the kernel's out-of-memory killer ended one ngspice run of the
bias configuration's bench (1.1 GB resident) and that configuration failed. The run is not
counted. A clean clone of 9a3b0dc (091c99a with the kit's shared jog and boxes, which change
no shape, and documents) then ran on the idle machine: exit 0 in 23 min 6 s, SIGNOFF PASS on all seven
configurations, `signoff/esparl.toml` 8,137.6 + 100.8 s, the vco 20.5 + 2.3 s and the five block
configurations 709.6 s, 149.5 CPU-minutes in all. README and `doc/datasheet.md` come from it.

Where the wall time went (`scripts/signoff_time.py build/signoff/esparl`), 8bfa6be against
d4e66f0:

| Bench | Corner | Wall (min) | ngspice elapsed (min) |
|---|---|---|---|
| loop | tt, ss, ff | 13.5, 13.9, 14.3 against 17.4, 18.1, 18.4 | 43.5, 43.3, 46.3 against 52.6, 52.6, 55.7 |
| model | tt, ss, ff | 2.0, 1.6, 2.1 against 3.2, 2.9, 3.2 | 2.7, 2.4, 3.7 against 4.2, 3.7, 4.9 |
| noise | tt, ss, ff | 1.8, 1.6, 2.4 against 2.9, 2.8, 2.6 | 3.8, 3.4, 5.3 against 6.4, 5.5, 5.5 |
| tuning | tt, ss, ff | 0.8, 0.6, 1.2 against 1.7, 1.6, 1.7 | 1.0, 0.9, 1.9 against 2.1, 1.9, 2.6 |
| spur | tt, ss, ff | 1.6, 1.3, 1.6 against 1.8, 1.6, 1.6 | 1.5, 1.2, 1.6 against 1.7, 1.5, 1.6 |
| flow, logic | once | 13.5, 1.6 against 13.0, 1.5 | |

In the loop bench the settling starts took 1,797, 1,696 and 1,628 ngspice CPU-seconds at tt,
ss and ff in d4e66f0. The loop bench alone, three corners at once on the same tree before the
fine cycles were added, took 913 s of settling at tt with trtol 1 on the schematics against
661 to 708 s with one block extracted at the default trtol: trtol 1 alone added about 30% to the
settling runs' CPU in those runs (`doc/notes/blocks-drawing-withdrawn.md`).

## The quieter oscillator and the fitted loop against 916acb7

Clean clones ran `.ci/run` on this 8-core AMD EPYC machine with an empty HOME, CI=true and
`/usr/bin/time -v` around each `signoff run` and the whole `.ci/run`, nothing else running. 916acb7
and 06b4de1 ran one after the other; fe176f8 ran about fifty minutes later on the same idle machine, after
three other runs of the work between (below).

| Run | Whole `.ci/run` | `signoff/esparl.toml` user + system (s) | `signoff/vco.toml` (s) | Sign-off (CPU-min) | Verdict |
|---|---|---|---|---|---|
| 916acb7 | 13 min 13 s | 4,685.4 + 67.9 | 18.7 + 2.3 | 79.6 | SIGNOFF FAIL on the lock check alone: its locked limits predate the present lock |
| 06b4de1 | 17 min 48 s | 6,128.8 + 86.6 | 24.4 + 2.8 | 104.0 | SIGNOFF OPEN (`kvco_agreement` pending), vco PASS |
| fe176f8 | 17 min 22 s | 6,124.2 + 80.8 | 17.4 + 2.0 | 103.7 | SIGNOFF PASS, both |

The sign-off of 06b4de1 costs 1.31 times that of 916acb7, because the noise bench now runs at tt
and ff as well as ss (about 9 CPU-minutes) and the oscillator's reference chain is three times
larger in every bench that simulates it. fe176f8 adds the fitted loop at the trimmed code and the
Kvco chord to the loop bench and costs 0.997 of 06b4de1. Both stay within the 40 minutes and the
200 CPU-minutes. The same code of 916acb7 read 66.2 CPU-minutes in a run earlier the same day
while other jobs ran at the lowest priority beside it, so a single pair resolves the CPU to no
better than about 10 to 20% on this machine.

A clean clone of b161e18, which changes no bench's runs against fe176f8 (the noise bench takes
TRIM_K and the trim's division from the fit module), ran straight after on the same idle machine:
exit 0 in 14 min 21 s, SIGNOFF PASS on both configurations, 4,973.4 + 76.1 s and 18.8 + 2.1 s,
84.5 CPU-minutes, 0.81 of fe176f8's. The same benches thus read 20% apart from one run to the
next here, which is the size of the changes this page compares.

Between 06b4de1 and fe176f8, three clean clones of the work were run in turn: 12b5313 stopped in
`make test` (a test read the build folder), 3a8eea7 (the five drawn blocks' extractions in the
models configuration) took 18 min 30 s for `signoff/esparl.toml` with 6,142.1 + 91.2 s and
failed `lock_typical` and `lock_corners` at tt, its five short configurations all passing
beside it in 48 s to 1 min 49 s each, and 63a4958 failed the loop at ss
(`doc/notes/blocks-drawing-withdrawn.md`).

Where the wall time went in the run of fe176f8 (`scripts/signoff_time.py build/signoff/esparl`);
the duty bench at ff stopped at its 10 minutes (`signoff/pending`, `duty_ff_minutes`):

| Bench | Corner | Wall (min) | ngspice runs | ngspice elapsed (min) |
|---|---|---|---|---|
| flow | once | 11.9 | 0 | 0.0 |
| logic | once | 1.4 | 0 | 0.0 |
| loop | tt, ss, ff | 12.1, 12.3, 12.6 | 27, 26, 30 | 37.9, 37.5, 40.1 |
| model | tt, ss, ff | 1.8, 1.6, 2.0 | 23 each | 2.6, 2.3, 3.4 |
| noise | tt, ss, ff | 1.7, 1.6, 1.9 | 22, 21, 25 | 3.7, 3.2, 4.1 |
| spur | tt, ss, ff | 1.4, 1.2, 1.2 | 10 each | 1.3, 1.0, 1.1 |
| tuning | tt, ss, ff | 0.7, 0.6, 1.0 | 18 each | 1.1, 0.9, 1.7 |
| duty | tt, ss | 0.5, 0.5 | 14, 14 | 0.6, 0.7 |

## The quieter oscillator against 916acb7, on the earlier machine

Clean clones of 916acb7 and of 2c10044 ran `.ci/run` one after the other on this 8-core AMD EPYC
machine, with an empty HOME, CI=true and `/usr/bin/time -v` around each `signoff run` and the
whole `.ci/run`, and nothing else running.

| Run | Whole `.ci/run` | `signoff/esparl.toml` user + system (s) | `signoff/vco.toml` (s) | Sign-off (CPU-min) | Verdict |
|---|---|---|---|---|---|
| 916acb7 | 31 min 59 s | 12,090.8 + 93.9 | 21.3 + 1.6 | 203.5 | SIGNOFF PASS, both |
| 2c10044 | 29 min 7 s | 10,446.1 + 82.2 | 23.8 + 1.8 | 175.9 | SIGNOFF FAIL (C2 fault patch did not apply), vco PASS |

The ratio is 0.86, but 2c10044's C2 fault errored before it reran the spur bench at three
corners (about 6 CPU-minutes in earlier runs), so it is not a fair pair. Its spec rows all met
but `kvco_agreement`, which stands open. 916acb7 itself took more than 200 CPU-minutes on this
machine, against 102.7 on the machine that reviewed it. The patch was mended in 7f7f94d, whose
clean-clone run did not finish within the session, so no pair of it is recorded.

## The whole specification

With the noise, duty and flow benches, the two circuit faults and the loop trimmed to 2.1 MHz,
a clean clone of commit 1088f2f ran `.ci/run` on this project's 8-core build machine with
nothing else running but a sampler of the load average and `/usr/bin/time -v` around each
`signoff run` and around the whole `.ci/run`. It exited 0 in 30 min 49 s, with SIGNOFF PASS for
both configurations. `signoff/esparl.toml` took 11,489.3 + 110.2 s and `signoff/vco.toml`
27.8 + 2.7 s, 193.8 CPU-minutes in all, against the 200 set for the sign-off and its 40 minutes.
The spec check took 1,544 s of wall time and the three faults' reruns 230 s. This run was not
paired with another, so it gives no ratio.

A second clean-clone run, of bac7445 (the same code; only documents, plots and the pending
list's own rows changed), followed straight after on the same machine and also exited 0 with
SIGNOFF PASS for both configurations, in 31 min 55 s. Its sign-off took 11,832.8 + 114.4 s and
31.2 + 2.8 s, 199.7 CPU-minutes, with every bench 3 to 15% dearer than in the first run (load
median 11.5 and peak 14.0, against 11.0 and 14.5). Both runs are under the 200 CPU-minutes,
but the second by 0.3 of a minute, so the sign-off has no room left on this machine.

After a clean-up of the benches' code that leaves every deck and figure as it was, a clean
clone of 5a67a2c ran `.ci/run` again, exit 0 with SIGNOFF PASS on both configurations. Two other
benches ran beside it on copies of the project (the duty bench for one corner and the flow), so
its 36 min 49 s and 13,049.8 s of user time measure nothing.

Where the CPU went, by the benches' own CPU notes (seconds, all corners that the bench runs):

| Bench | Corners | CPU (s) | Note |
|---|---|---|---|
| loop | tt, ss, ff | 8,062 | ngspice; settling starts 2,126 to 2,180 s a corner, transistor check 362 to 440 s |
| flow | once | 787 | OpenROAD on one thread, mostly the router's pin access (`doc/flow.md`) |
| model | tt, ss, ff | 597 | and again for the bias reference fault |
| duty | tt, ss, ff | 220 | ngspice, 8 seeds a corner |
| spur | tt, ss, ff | 255 | ngspice, and again for the C2 fault |
| tuning | tt, ss, ff | 253 | ngspice |
| noise | ss | 192 | the jitter rows bind at ss alone |
| logic | once | 104 | and again for the logic fault |

Against the run of 0d93bb8 below, the loop bench fell from 8,466 to 8,062 s, because the wider
loop settles in fewer cycles. The sign-off as a whole rose from 161.1 CPU-minutes in the run of
425367f to 193.8, with the flow, noise and duty benches and the two circuit faults' reruns of
the model and spur benches.

| Bench | Corner | Wall (min) | ngspice runs | ngspice elapsed (min) |
|---|---|---|---|---|
| duty | ff | 1.6 | 18 | 2.3 |
| duty | ss | 0.9 | 15 | 1.4 |
| duty | tt | 1.1 | 18 | 1.4 |
| flow | tt | 18.7 | 0 | 0.0 |
| logic | tt | 3.0 | 0 | 0.0 |
| loop | ff | 21.3 | 28 | 67.2 |
| loop | ss | 23.0 | 24 | 64.9 |
| loop | tt | 22.3 | 25 | 65.4 |
| model | ff | 3.5 | 23 | 5.1 |
| model | ss | 2.4 | 23 | 3.2 |
| model | tt | 3.0 | 23 | 3.9 |
| noise | ss | 2.4 | 22 | 5.0 |
| spur | ff | 2.5 | 10 | 2.5 |
| spur | ss | 2.2 | 10 | 1.9 |
| spur | tt | 2.2 | 10 | 2.2 |
| tuning | ff | 1.6 | 18 | 2.7 |
| tuning | ss | 1.2 | 18 | 1.6 |
| tuning | tt | 1.1 | 18 | 1.9 |
| all | | | 303 | 232.7 |

The flow's wall time (18.7 minutes for 13 minutes of CPU) shows how busy the machine is while
the loop bench runs, so the loop bench, at 21.3 to 23.0 minutes a corner, still sets the
sign-off's wall time.

## The repairs against the drawn oscillator's sign-off, second pair

Two more clean-clone runs of `.ci/run` were made one after the other on this project's 8-core
build machine, with nothing else running but a sampler of the load average, `/usr/bin/time -v`
around each `signoff run` (as `.ci/run` itself puts it) and around the whole `.ci/run`. The
first is commit 70b5475 against its own locked limits, as in the pair below; the second is
commit 0d93bb8, with every case that the repairs add (63 logic cases, the band step figure),
the merged netlist, the cuts of the spur and model benches and these changes to the loop bench:

- the start from REF 8 ns late acquires at the default tolerance only while the FD acts, five
  cycles before the model's last cycle with FD charge, and runs at reltol 1e-4 from there to
  its planned end (`doc/notes/loop-late-start-handoff.md`);
- the loop searches for its band, each band run after the bands before it in its sweep chain
  and sized as the sweep sizes it, so that its curve is the sweep's (3 to 7 band runs for 16);
- the transistor check's prerun is 60 ns, with a second 60 ns prerun 30 mV lower at once for
  the Kvco that retunes it (`doc/notes/loop-check-kvco.md`);
- the model bench runs only the loop_filter's element and level runs and the bias codes;
- every run names ngspice's KLU solver (the pd's DC sweep 36% and the transistor prerun 20%
  cheaper, with the same currents and ring rate).

| Run | Whole `.ci/run` | `signoff/esparl.toml` user + system (s) | `signoff/vco.toml` (s) | Sign-off (CPU-min) | Load median, peak |
|---|---|---|---|---|---|
| 70b5475 | 25 min 27 s | 10,715.7 + 84.7 | 29.5 + 2.6 | 180.5 | 12.0, 15.1 |
| 0d93bb8 | 29 min 5 s | 10,088.6 + 68.1 | 31.8 + 2.8 | 169.9 | 9.2, 15.1 |

Both exited 0: 70b5475 with SIGNOFF OPEN on its own pending rows, 0d93bb8 with SIGNOFF OPEN on
the rows of `signoff/pending` (the noise, duty and flow benches not built) and SIGNOFF PASS for
the oscillator, with every locked row that has a bench met at every corner and the logic fault
caught (19 failures, 143 s). The ratio is 0.941, over the 0.85 asked; the sign-off's 169.9
CPU-minutes are under the 200 set for it and the whole `.ci/run`'s 29 min 5 s under its 40
minutes. The same 70b5475 had taken 199.2 CPU-minutes in the pair below, so one pair gives
the ratio to about 10%.

Where the CPU went, by the benches' own CPU notes of the two runs (seconds, three corners; 70b5475's loop notes give its seeds as ngspice analysis time, and the pd DC run once):

| Bench | 70b5475 | 0d93bb8 |
|---|---|---|
| loop | about 8,240 | 8,466 |
| model | 1,213 | 721 |
| spur | 715 | 322 |
| tuning | 430 | 244 |
| logic, and its rerun for the fault | 22 + 22 | 126 + about 140 |

The loop bench did not get cheaper. Against 70b5475 its preparation fell from 226 to 282 s a
corner to 43 to 95 s (the merged netlist and the band search) and its transistor check from
490 to 594 s to 375 to 413 s (KLU and the shorter preruns), but the start from REF 8 ns late,
cut 70 cycles before its end in 70b5475 (605 to 725 s a corner), now runs some 160 to 200 of
its cycles at reltol 1e-4 (939 to 1,000 s a corner), because cut that late it settled 20 ps away
from the other two starts with the sixth drawing of the oscillator. The logic bench's 63 cases
cost about 100 s more than its 14 did, and its fault reruns it once. The rest of the cut came
from the model, spur and tuning benches.

After the pair, fd's three two-finger mirror devices were given the kit's shared-strip
junction areas (commit 425367f, whose other changes since 0d93bb8 are documents, a reflowed
comment and a test). Its clean-clone `.ci/run`, on the same idle machine about an hour after the
pair, exited 0 in 26 min 12 s, with SIGNOFF OPEN on the rows of `signoff/pending` and SIGNOFF
PASS for the oscillator; the sign-off took 9,577.7 + 64.8 s for `signoff/esparl.toml` and
22.8 + 2.2 s for `signoff/vco.toml`, 161.1 CPU-minutes, load median 10.3 and peak 14.5. That is
0.893 of 70b5475's run above, but it was not run straight after it, so the pair's 0.941 stands
as the measured ratio; the two runs of nearly the same code differ by 5%. The README's results
and `doc/datasheet.md` come from this run. Its table:

| Bench | Corner | Wall (min) | ngspice runs | ngspice elapsed (min) |
|---|---|---|---|---|
| logic | tt | 3.1 | 0 | 0.0 |
| loop | ff | 20.6 | 28 | 62.4 |
| loop | ss | 21.1 | 24 | 61.7 |
| loop | tt | 20.9 | 25 | 62.1 |
| model | ff | 4.3 | 23 | 6.0 |
| model | ss | 2.9 | 23 | 3.5 |
| model | tt | 3.6 | 23 | 4.5 |
| spur | ff | 3.4 | 10 | 3.3 |
| spur | ss | 2.4 | 10 | 2.1 |
| spur | tt | 2.5 | 10 | 2.4 |
| tuning | ff | 1.6 | 18 | 2.6 |
| tuning | ss | 1.1 | 18 | 1.6 |
| tuning | tt | 1.0 | 18 | 1.7 |
| all | | | 230 | 213.9 |

The table of 70b5475's run, by `scripts/signoff_time.py`:

| Bench | Corner | Wall (min) | ngspice runs | ngspice elapsed (min) |
|---|---|---|---|---|
| logic | tt | 0.4 | 0 | 0.0 |
| loop | ff | 20.9 | 37 | 70.3 |
| loop | ss | 20.2 | 37 | 64.7 |
| loop | tt | 19.9 | 37 | 66.4 |
| model | ff | 7.1 | 27 | 11.2 |
| model | ss | 6.7 | 27 | 8.1 |
| model | tt | 6.8 | 27 | 8.7 |
| spur | ff | 4.3 | 21 | 8.9 |
| spur | ss | 3.3 | 21 | 5.2 |
| spur | tt | 3.5 | 21 | 5.4 |
| tuning | ff | 2.2 | 18 | 3.8 |
| tuning | ss | 1.8 | 18 | 2.4 |
| tuning | tt | 1.8 | 18 | 2.8 |
| all | | | 309 | 257.8 |

The table of 0d93bb8's run:

| Bench | Corner | Wall (min) | ngspice runs | ngspice elapsed (min) |
|---|---|---|---|---|
| logic | tt | 3.9 | 0 | 0.0 |
| loop | ff | 22.8 | 28 | 64.4 |
| loop | ss | 23.0 | 24 | 65.4 |
| loop | tt | 22.1 | 25 | 64.2 |
| model | ff | 4.9 | 23 | 6.9 |
| model | ss | 2.9 | 23 | 3.6 |
| model | tt | 4.3 | 23 | 5.2 |
| spur | ff | 3.8 | 10 | 3.8 |
| spur | ss | 2.7 | 10 | 2.4 |
| spur | tt | 2.4 | 10 | 2.3 |
| tuning | ff | 1.4 | 18 | 2.3 |
| tuning | ss | 1.1 | 18 | 1.4 |
| tuning | tt | 1.1 | 18 | 1.6 |
| all | | | 230 | 223.6 |

## The repairs against the drawn oscillator's sign-off, first pair

Two clean-clone runs of `.ci/run` were made one after the other on this project's 8-core build
machine, with nothing else running but a sampler of the load average, and `/usr/bin/time -v`
around each `signoff run`. The first is commit 70b5475, the head before these repairs, run
against its own locked limits; the second is commit f8ba848, with the merged netlist, the cuts
of the loop and spur benches, the model bench's single Icarus build, the sixth drawing of the
oscillator and every case that the repairs add (63 logic cases, the band step figure).

| Run | Whole `.ci/run` | `signoff/esparl.toml` user + system (s) | `signoff/vco.toml` (s) | Sign-off (CPU-min) | Load median, peak |
|---|---|---|---|---|---|
| 70b5475 | 28 min 10 s | 11,833 + 86 | 30.1 + 2.4 | 199.2 | 12.0, 15.2 |
| f8ba848 | 27 min 10 s | 10,034 + 67 | 32.1 + 3.1 | 168.9 | 11.0, 17.3 |

The ratio is 0.848, under the 0.85 asked. That run ended SIGNOFF FAIL, because at ss the start
from REF 8 ns late did not settle (`doc/notes/loop-late-start-handoff.md`). Its first repair,
commit f766e4e, acquired that start 60 cycles longer and took 35 min 12 s and 205.4 CPU-minutes
(12,217 s user, 75 s system, and 0.55 CPU-minutes for `signoff/vco.toml`), a ratio of 1.03; its
last seven minutes shared the machine with a loop bench at ss, and it failed the same row on the
starts' 20 ps spread. The head runs that start at the fine tolerance throughout, which adds
about 1,000 CPU seconds a corner by the run logs (the ss start from REF 2 ns late took 783 CPU
seconds for 123 cycles), so its sign-off is expected near 215 CPU-minutes, over both the 0.85
ratio and the 200 CPU-minutes. It was not run whole; its loop bench at ss alone took 3,402 s of
ngspice CPU against 2,593 s in f8ba848's run, and met every loop row there. The same code has taken 190.6 to 233.7
CPU-minutes in three runs on machines of this kind, so a single pair of runs gives the ratio to
about 10%.

Where the cut came from, by the ngspice elapsed time of the run logs (which reads above CPU
time under this load): the spur bench fell from 18.4 to 7.4 minutes over three corners (band
search at each N's lock point, no enable-off runs, no duty steps), the model bench from 26.9 to
19.6, the tuning bench from 7.4 to 5.4 (merged netlist), and the loop bench from 231.2 to 205.3
(preparation, carried-on transistor check, merged netlist in the check). The three settling
starts were not cut.

The table of 70b5475's run:

| Bench | Corner | Wall (min) | ngspice runs | ngspice elapsed (min) |
|---|---|---|---|---|
| logic | tt | 0.5 | 0 | 0.0 |
| loop | ff | 24.3 | 37 | 79.7 |
| loop | ss | 23.1 | 37 | 74.0 |
| loop | tt | 22.8 | 37 | 77.5 |
| model | ff | 7.2 | 27 | 11.3 |
| model | ss | 6.3 | 27 | 7.5 |
| model | tt | 6.4 | 27 | 8.1 |
| spur | ff | 4.2 | 21 | 8.8 |
| spur | ss | 2.7 | 21 | 4.5 |
| spur | tt | 3.0 | 21 | 5.1 |
| tuning | ff | 2.0 | 18 | 3.3 |
| tuning | ss | 1.4 | 18 | 1.9 |
| tuning | tt | 1.5 | 18 | 2.2 |
| all | | | 309 | 283.9 |

The table of f8ba848's run:

| Bench | Corner | Wall (min) | ngspice runs | ngspice elapsed (min) |
|---|---|---|---|---|
| logic | tt | 3.7 | 0 | 0.0 |
| loop | ff | 22.0 | 36 | 73.1 |
| loop | ss | 19.2 | 36 | 65.7 |
| loop | tt | 18.9 | 36 | 66.5 |
| model | ff | 5.1 | 25 | 7.6 |
| model | ss | 4.7 | 25 | 5.7 |
| model | tt | 5.2 | 25 | 6.3 |
| spur | ff | 3.3 | 10 | 3.3 |
| spur | ss | 2.0 | 10 | 1.8 |
| spur | tt | 2.4 | 10 | 2.3 |
| tuning | ff | 1.3 | 18 | 2.2 |
| tuning | ss | 1.1 | 18 | 1.5 |
| tuning | tt | 1.1 | 18 | 1.7 |
| all | | | 267 | 237.8 |

## With the drawn oscillator

The figures below come from one clean-clone run of `.ci/run` (empty HOME, `CI=true`, a copy of
the shared folder beside the clone) of commit 8629e59, the first in which every bench simulates
the extracted oscillator, on this project's 8-core build machine, which ran nothing else but a
sampler of the load average. The whole `.ci/run` took 41 min 52 s: `signoff run
signoff/esparl.toml` 40 min 57 s of wall time with 16,697 s of user and 107 s of system CPU
(280.1 CPU-minutes), and `signoff run signoff/vco.toml` 10 s and 0.4 CPU-minutes, measured by
`/usr/bin/time -v` around each command. The load average had a median of 12.0 and a peak of
15.2. The models run ended SIGNOFF OPEN with every failing row on the pending list, the analog
run SIGNOFF PASS, and `.ci/run` exited 0.

Both bars are missed in that run: the whole `.ci/run` took 1 min 52 s over its 40 minutes and
the sign-off 80 CPU-minutes over its 200. The extracted oscillator has 145 devices, one for each
drawn finger, against the schematic's 88, and some 300 wiring capacitors, so every band sweep
costs about twice what it did on the schematic: against the first schematic run below, the
model bench went from 5.5 to 6.8 minutes a corner to 11.0 to 12.1, the spur bench from 3.1 to
5.5 to 5.2 to 7.7, the tuning bench from 1.2 to 1.3 to 2.7 to 3.8, and the loop bench's preparation (its band table) from 210 to 294 CPU
seconds to 378 to 527. The loop bench itself, 34.1 to 35.3 minutes a corner, is the longest
path, and it acquires 30 cycles longer than before (below). Both stand in `signoff/pending`, as
`signoff_cpu` and `signoff_minutes`, with `loop_bench_minutes`.

A later clean-clone run of commit 7945891 (the review's clean-up: the drawing reads its sizes
from the schematic and draws the same shapes; the ratio script shares esparl.dev's set-up)
printed the same loop figures, ended the same way with exit 0, and took 35 min 45 s for the whole
`.ci/run` and 245.9 CPU-minutes (14,662 s user, 94 s system) for the sign-off: the wall bar held
there, the CPU bar did not. The load was not sampled in that run.

Two runs of earlier commits of this change, recorded for their failures:

- Commit fba7b99: 39 min 44 s for the whole `.ci/run` and 263.0 CPU-minutes for the sign-off
  (load median 10.3). The ss start from REF 8 ns late did not lock, since the hand-off dropped
  the kit flip-flops' own nodes (`doc/notes/loop-handoff-flip-flop-state.md`).
- Commit 43f1d05 (that fix, and 30 more acquisition cycles): 45 min 57 s and 284.1 CPU-minutes
  (load median 11.6). The model bench at ff ran past its 15 minutes: it swept the 16 bands one
  after another (about 40 s each under that load), and signoff stopped it. Its bands, and those
  of the spur bench and of the loop's preparation, now run in four chains at once.

Attempts on the bars with the drawn oscillator, beside the three recorded below for the
schematic: (1) the loop's band table in four chains at once (commit 43f1d05: the preparation
still ended 12 to 15 minutes after the start, under the load of every other bench's sweeps);
(2) the vco block bench's bands in four chains at once (commit 8629e59: the model bench back
under 15 minutes at every corner, 41 min 52 s for the whole run). Not tried: merging each
drawn device's fingers into one netlist device, which signoff allows as a project's own
extraction if it matches the schematic and keeps at least half of Magic's capacitance.

The table is written by `scripts/signoff_time.py` from the run folder, as below.

| Bench | Corner | Wall (min) | ngspice runs | ngspice elapsed (min) |
|---|---|---|---|---|
| logic | tt | 0.6 | 0 | 0.0 |
| loop | ff | 35.3 | 37 | 114.8 |
| loop | ss | 34.1 | 37 | 108.7 |
| loop | tt | 34.4 | 37 | 112.3 |
| model | ff | 12.1 | 27 | 19.8 |
| model | ss | 11.0 | 27 | 13.7 |
| model | tt | 11.3 | 27 | 14.3 |
| spur | ff | 7.7 | 21 | 15.7 |
| spur | ss | 5.2 | 21 | 8.6 |
| spur | tt | 5.6 | 21 | 9.1 |
| tuning | ff | 3.8 | 18 | 6.3 |
| tuning | ss | 2.8 | 18 | 3.8 |
| tuning | tt | 2.7 | 18 | 4.3 |
| all | | | 309 | 431.3 |

## Before the oscillator was drawn

The figures below come from one clean-clone run of `.ci/run` (empty HOME, `CI=true`, a copy of
the shared folder beside the clone) of the commit that cut the 8 ns settling runs in two, on
this project's 8-core build machine, which ran nothing else but a sampler of the load average.
The whole `.ci/run` took 28 min 50 s and `signoff run signoff/esparl.toml` 28 min 21 s of wall
time, with 11,366 s of user and 71 s of system CPU (190.6 CPU-minutes), measured by
`/usr/bin/time -v` around each command. The set-up, the pytest cases and `make rtl` took the
other 29 seconds. The one-minute load average, sampled every minute, had a median of 10.4 and
a peak of 15.1. The run ended SIGNOFF OPEN with every failing row on the pending list.

Both bars are met in that run: at most 40 minutes for the whole `.ci/run` and at most 200
CPU-minutes for the sign-off, the logic fault's rerun included. The margin on the CPU bar is
9 CPU-minutes.

A second clean-clone run, of the next commit (which changed only documents, the pending list,
the lock plot's script and one field of the loop bench's record), printed the same figures to
the last digit and ended SIGNOFF OPEN with exit 0, but took 36 min 11 s for the whole
`.ci/run`, 35 min 40 s and 233.2 CPU-minutes (13,910 s user, 85 s system) for the sign-off,
with a load median of 11.6 and a peak of 15.5. The same ngspice runs took 10 to 25% more CPU
each than in the first run (the ff settling run from REF 2 ns late 1,176 s against 950 s).
The cause was not measured: the run's own processes kept the load a little higher, and cache
and memory contention raise an ngspice run's CPU time; the machine ran nothing else but the
sampler and, for a few seconds during the set-up, a scan of the source tree. The CPU bar is
missed in that run.

A third clean-clone run, of the commit after that (which moved the loop bench's REFI-edge
arithmetic into one helper without changing what it computes), again printed the same figures
and ended SIGNOFF OPEN with exit 0, in 35 min 2 s for the whole `.ci/run` and 34 min 19 s and
233.7 CPU-minutes (13,935 s user, 85 s system) for the sign-off, load median 11.7 and peak
16.0. So the CPU bar is missed in two of the three runs and met only in the first, whose runs
were the cheapest; that stands in `signoff/pending` as `signoff_cpu`. The second run's table is
the second below; in the third the loop bench took 26.3, 26.3 and 29.7 minutes at tt, ss and ff.

signoff starts every bench and corner at once on eight threads. The blocks bench was not run,
because no row reads it. The logic fault reran the logic bench once (25 s).

The table is written by `scripts/signoff_time.py` from the run folder. Wall time runs from a
bench's command file to the last line of its log. The ngspice column adds each run's own
"Total elapsed time", so runs that went at once count in full, and under this load it reads
above their CPU time.

| Bench | Corner | Wall (min) | ngspice runs | ngspice elapsed (min) |
|---|---|---|---|---|
| logic | tt | 0.6 | 0 | 0.0 |
| loop | ff | 24.8 | 39 | 80.0 |
| loop | ss | 21.6 | 39 | 71.7 |
| loop | tt | 21.7 | 39 | 74.6 |
| model | ff | 6.8 | 27 | 6.2 |
| model | ss | 5.9 | 27 | 5.2 |
| model | tt | 5.5 | 27 | 4.7 |
| spur | ff | 5.5 | 21 | 5.5 |
| spur | ss | 3.2 | 21 | 3.1 |
| spur | tt | 3.1 | 21 | 3.0 |
| tuning | ff | 1.3 | 18 | 2.1 |
| tuning | ss | 1.3 | 18 | 1.7 |
| tuning | tt | 1.2 | 18 | 1.7 |
| all | | | 315 | 259.6 |

The second run, by the same script:

| Bench | Corner | Wall (min) | ngspice runs | ngspice elapsed (min) |
|---|---|---|---|---|
| logic | tt | 0.9 | 0 | 0.0 |
| loop | ff | 31.5 | 39 | 102.7 |
| loop | ss | 27.4 | 39 | 91.5 |
| loop | tt | 26.6 | 39 | 93.4 |
| model | ff | 8.6 | 27 | 7.9 |
| model | ss | 6.8 | 27 | 5.8 |
| model | tt | 7.2 | 27 | 6.3 |
| spur | ff | 6.6 | 21 | 6.6 |
| spur | ss | 3.7 | 21 | 3.6 |
| spur | tt | 4.0 | 21 | 4.0 |
| tuning | ff | 1.7 | 18 | 2.5 |
| tuning | ss | 1.4 | 18 | 1.9 |
| tuning | tt | 1.5 | 18 | 2.1 |
| all | | | 315 | 328.3 |

The loop bench is still the sign-off's longest path, and at 21.6 to 24.8 minutes a corner (26.6 to
31.5 in the second run, 26.3 to 29.7 in the third) it is over the 15 minutes that one bench may take at a corner; that stands in `signoff/pending`
as `loop_bench_minutes`. Its longest run is now the settling run from REF 2 ns late, which the
model is compared with and which runs at reltol 1e-4 and 50 ps steps throughout (115, 113 and
155 cycles at tt, ss and ff); the two 8 ns starts acquire at the default tolerance and settle
in 70 cycles at reltol 1e-4 (`doc/loop-cpu.md`).

## Attempts on the time bar

The run before these attempts, a clean-clone `.ci/run` of the same kind, took 58 min 56 s and
378 CPU-minutes, the loop bench 47.8 to 53.1 minutes a corner; a second run of the same commit
took 59 min 30 s and 367 CPU-minutes.

1. **Longer maximum step.** At reltol 1e-4 a 60-cycle settling run at tt with 100 and 200 ps
   steps moved the per-cycle phase error by up to 2.5 and 3.0 ps from the 50 ps run, against
   the 1 ps that a longer step must meet, and saved 15 and 23% of the time. Not taken
   (`doc/loop-cpu.md`).
2. **Solver options.** A 30-cycle settling run at tt (reltol 1e-4, 50 ps), from the deck of
   the last clean-clone run, was repeated in a scratch folder with one option changed, several
   at once on this machine (load about 5), and each cycle's phase error compared with the
   unchanged run:

   | Option | Largest difference (ps) | ngspice analysis against the unchanged run |
   |---|---|---|
   | KLU | 0.91 | 0.90 |
   | bypass=1 | 15.2 | 0.89 |
   | bypass=1, 100 ps | 11.4 | 0.77 |
   | trtol=10 | 5.6 | 1.01 |
   | abstol=1e-10 | 1.06 | 1.05 |

   KLU was taken for the settling runs; the others were not. Switching the tolerance inside
   one ngspice run was tried too: after `stop`, `option reltol=...` and `resume`, and after
   `snsave` and `snload` with another tolerance in the deck, ngspice 45 went on at the first
   run's tolerance, so it could not serve.
3. **Two-part settling runs.** The starts from REF 8 ns early and late acquire at the
   default tolerance (about five times cheaper a cycle) and hand every node to a run at
   reltol 1e-4 for their last 70 cycles, which alone is read; the loop's margin of 30 cycles
   now lengthens only the drift rule's end, not the fit window. With the 2 ns start cut the
   same way, the model comparison at ss read 58.8% (`doc/notes/loop-coarse-acquisition.md`),
   so that start stays whole. These are the runs above: 28 min 50 s and 190.6 CPU-minutes in
   the first, 36 min 11 s and 233.2 CPU-minutes in the second (35 min 2 s and 233.7 in a
   third), with every static error within
   5 ps and every model error within 0.1 point of the run before the attempts.
