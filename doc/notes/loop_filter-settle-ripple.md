# loop_filter bench: the drawn oscillator's ripple failed the settling check

## Seen

At the start commit (b84540d), `signoff sim signoff/esparl.toml blocks --corner tt` stopped with
"a trace is still moving at the end of the run", and so did the loop_filter block bench alone in
an `esparl.dev` run folder. The filter there was still the schematic with wire loads.

## Cause

The settling run loads VCTRL with the oscillator, which is the drawn one's extraction since the
oscillator was drawn. In the last 40 ns of the run VCTRL carried 1.27 mV of ripple peak to peak
at 1.43 GHz, while the check wants every trace within 0.5 mV of its final value there. The
ripple is the ring's own, coupled onto VCTRL through the drawn oscillator's wiring, and no
settling tail.

## Fix

The bench averages each trace over 2 ns (about three ring cycles) before it reads the settling
time. The averaged VCTRL moves by 0.035 mV over the last 40 ns at tt. The schematic filter at
the start commit now reads `lf_settle_ns` = 96.0 at tt (97.2 in the crossing runs' record),
and the drawn filter 96.9.
