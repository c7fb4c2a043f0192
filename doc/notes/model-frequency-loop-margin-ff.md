# model: frequency loop margin at ff

## Seen

The `model` bench at ff (`signoff sim signoff/esparl.toml model --corner ff`, schematic blocks, fitted model) gives a frequency loop margin with the FD on (`fll_pm_deg`) of 36.7 to 38.3 degrees over N = 12, 16 and 20, against the plan's 39 degrees. The same bench gives 42.4 to 44.3 degrees at tt and 46.7 to 47.0 degrees at ss. The phase loop's own margin stays at 59.9 to 61.0 degrees at ff.

## Cause

The trim lands on ICP code 3 at every N at ff (Icp = 8.8 uA with IREF at 22 uA), which puts the closed loop at 1.30 to 1.48 MHz, near the low end of what rounding allows. The FD adds integral gain alone (its current goes into C1), so the lower the phase loop's crossover sits against the R1-C1 zero, the more of the margin the FD takes. The ff filter also has the lowest R1 C1.

## Status

Mended by the wider trim. With the trim aimed at 2.1 MHz (TRIM_K 242, `loop-bandwidth-for-jitter.md`) the trim lands on ICP 4 at ff, and the model bench at commit 853111a reads 39.4 to 39.8 degrees there, with the phase loop at 1.67 to 1.73 MHz and 61.5 to 61.7 degrees. The same bench on a copy of 1088f2f read 39.38 to 39.75 degrees at ff.

Before that, the frequency loop acted only while PHOK was low, the lock time in the same run stayed at most 14.4 us, and the margin stayed above the 35 degrees that the architecture asks for. A finer ICP step at the low codes would raise it further.
