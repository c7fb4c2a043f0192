# CPU time of the transistor loop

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
phase-step response (`doc/plots/lock_tt_full.png`). The figures come from the schematic, at tt.

## What CI runs

One settling run on transistors takes 24 to 27 minutes of CPU at tt, and the loop bench needs
three of them at each corner: from REF 2 ns late, 8 ns early and 8 ns late, the last two so
that the frequency detector acts and hands over. That is over 70 minutes a corner, well past
30, so CI uses the split run at every corner, as the specification allows: the three
settling runs with the oscillator and dividers replaced by the phase-domain model fitted to
the corner's oscillator bench, and ten reference cycles on transistors alone, started in
lock with REF 1 ns late, which must show 20 oscillator cycles in each reference cycle and a
falling VC1. The whole transistor loop stays a make target, `make loop-full`, whose results
are recorded here.

In the first run the preset VCTRL, read from the oscillator bench's five-point table, gave
1.0054 GHz instead of 1.0 GHz, so the run began with a 5 MHz frequency error as well as the
phase step. The loop bench now measures the frequency in the prerun and corrects VCTRL
before the loop is released, as the second run did.

## CI time

A clean-clone run of `.ci/run` took about 96 minutes on this machine while it ran about 2.5
times slower than earlier in the day (a 23 s bench took 45 s). The blocks bench took about
15 minutes a corner and the loop bench 70 to 96 minutes; at ss the loop bench passed its
90-minute limit during its last transistor check. Two changes followed without a further
whole run: the runner now saves only the vectors a bench reads (the long loop runs had
grown to about 1 GB each), and the loop bench's limit is 110 minutes.
