# Sign-off time

The figures below come from one clean-clone run of `.ci/run` (empty HOME, `CI=true`) on this
project's 8-core build machine, which ran nothing else but a sampler of the load average. The
whole `.ci/run` took 58 min 56 s and `signoff run signoff/esparl.toml` 58 min 17 s of wall
time, with 22,577 s of user and 107 s of system CPU (378 CPU-minutes), measured by
`/usr/bin/time -v` around each command. The set-up, the pytest cases and `make rtl` took the
other 40 seconds. The one-minute load average, sampled every minute, had a median of 9.6 and
a peak of 16.0.

A second clean-clone run after the last code change printed the same figures to the last
digit in 59 min 30 s of wall time and 367 CPU-minutes, and ended SIGNOFF OPEN.

signoff starts every bench and corner at once on eight threads. The blocks bench was not run,
because no row reads it. The logic fault reran the logic bench once (30 s).

The table is written by `scripts/signoff_time.py` from the run folder. Wall time runs from a
bench's command file to the last line of its log. The ngspice column adds each run's own
"Total elapsed time", so runs that went at once count in full, and under this load it reads
above their CPU time.

| Bench | Corner | Wall (min) | ngspice runs | ngspice elapsed (min) |
|---|---|---|---|---|
| logic | tt | 0.8 | 0 | 0.0 |
| loop | ff | 53.1 | 37 | 163.2 |
| loop | ss | 50.7 | 37 | 143.2 |
| loop | tt | 47.8 | 37 | 143.1 |
| model | ff | 10.0 | 27 | 9.3 |
| model | ss | 8.0 | 27 | 7.0 |
| model | tt | 7.8 | 27 | 6.9 |
| spur | ff | 7.5 | 21 | 7.5 |
| spur | ss | 4.8 | 21 | 4.7 |
| spur | tt | 4.6 | 21 | 4.6 |
| tuning | ff | 1.9 | 18 | 2.9 |
| tuning | ss | 1.6 | 18 | 2.2 |
| tuning | tt | 1.7 | 18 | 2.3 |
| all | | | 309 | 496.7 |

The loop bench is the sign-off's longest path. Its nine settling runs at 50 ps steps and
`reltol=1e-4` took 31 to 47 minutes each (80,000 to 163,000 time points for 130 to 258
reference cycles), and the longest, from REF 8 ns late, sets each corner's wall time. The
run therefore misses both bars, 40 minutes for the whole `.ci/run` and 200 CPU-minutes for
the sign-off, and that stands in `signoff/pending` as `signoff_time`. The tighter tolerance
is what made the three starts of a corner agree (`doc/loop-cpu.md`), and no longer step came
within 1 ps of the 50 ps runs, so neither was traded for time. The 8 ns starts run long
because the model puts their drift below 2 ps a cycle only after 90 to 220 cycles, and at
ff the single-mode fit starts late (cycles 115 to 175) because the model's response there
holds two modes of 13 and 27 cycles.
