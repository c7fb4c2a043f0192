# Loop: the transistor check retuned from the table's Kvco

## Seen

With the transistor check's prerun cut from 100 to 60 ns, the loop bench at ss stopped with
"check: the oscillator runs free at 0.99889 GHz before LOOP_EN, over 0.1% off 1 GHz" (loop
bench at ss of the working tree before commit ac9928f, `signoff sim signoff/esparl.toml loop
--corner ss`). The three settling starts of that run had locked at -87.0, -85.3 and -86.7 ps.

## Cause

The check retuned VCTRL by the prerun's frequency error over the Kvco of the band table at
the lock point, 502.3 MHz/V at ss: a central difference over table points 0.25 V apart. On
transistors in the check's own circuit the ring moved by 535 MHz/V there, so the retuning
fell 6% short. With the 100 ns prerun the same retuning had read 0.99900077 GHz, inside the
0.1% by 8e-7, in every run since the sixth drawing of the oscillator; the 60 ns prerun, whose
rate over 30 to 60 ns lies 1e-4 from the rate over 50 to 100 ns, tipped it over.

## Fix

A second prerun 30 mV lower goes at once with the first, and the check retunes by the Kvco
that the two give. A scratch check at ss with the same preparation read 535.5 MHz/V and a
tuned rate of 1.00003 GHz, every count 20 and 1.587 mW; the loop benches at tt and ff of commit
ac9928f read Kvco at 655.5 and 750.3 MHz/V, tuned rates of 1.00012 and 0.99995 GHz (1.00024 and
0.99995 GHz in the clean-clone run of f766e4e) and powers within 0.02% of that run's. The two
60 ns preruns together cost about what the one 100 ns prerun did.
