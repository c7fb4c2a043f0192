# Loop: the model comparison could not see a wrong oscillator gain

## Seen

On altered copies of the project a factor of 2 in Icp moved `model_error_pct` to 47.5%, but a
factor of 2 in Kvco moved it not at all (design review, finding F3). The loop bench also ran at
an ICP code of its own, the one whose bandwidth in its own model lay nearest 2.1 MHz: 6 at ss
and 5 at ff, against the trim's 8 (band 1) and 4 at N = 20 on the fitted model's counts, so its
settling runs were not those of the trimmed loop.

## Cause

The settling runs' behavioural oscillator and the model that the start from REF 2 ns late is
compared with took their Kvco from the same band table, so an error in the table moved both
alike. That model was not the fitted one whose bandwidth and margin the model bench signs: it
used nominal converter currents and chose its code by bandwidth, not by the trim's chord.

## Fix

The bench fits the lock case from its own block runs, trims on it as esparl_ctrl does (band
search, bracketing, ICP + 1 = round(TRIM_K / chord)) and runs the settling starts and the
transistor check at that band and code. The model compared is the fitted case's loop there
(`esparl.fit.loop_for`). The transistor check's Kvco, the chord between its two preruns 30 mV
apart, is compared with the chord of the model's f(V) over the same two voltages and printed as
`kvco_error_pct` for the row `kvco_agreement`. The loop benches at fa24166 read 4.24, 4.61 and
0.35% at tt, ss and ff, and a copy with the table 1.3 times steeper about 1.0 GHz read 19.81% at
tt and missed the row, while its `model_error_pct` stayed at 7.84% (The loop model against the
ring, sections Figures and A tuning table too steep).
