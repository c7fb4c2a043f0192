# pd: net charge depends on the transient tolerance

## Seen

While the mismatch loop was set up, the charge-based lock point of one and the same deck at tt read -652 ps with 100 ps or 250 ps maximum steps, -585 ps with 50 ps and -581 ps with 20 ps (REF rise against I's fall). Gear at 100 ps gave -597 ps. The seed-to-seed offsets moved by up to 25 ps between these settings.

## Cause

The lock point is where the net charge of a cycle crosses zero, and the slope there is only Icp (24 fC/ns at the mid code). An error of 1.7 fC in a cycle therefore moves it by 70 ps. The net current into VCP holds the switching spikes of both pulses, and at the default relative tolerance (1e-3) the steps across them are too coarse to integrate them to a femtocoulomb.

## Fix

The charge runs (`pd_charge`, `pd_ripple` and every mismatch seed) set `reltol=1e-4` and keep a 100 ps maximum step. That run gives -580 ps, within 1 ps of the 20 ps-step run, and its seed offsets agree with it within 3 ps, at about 1.5 times the CPU time of the default. The ripple run had the same trouble: at ss and -40 C, VCTRL jumped by 30 mV from cycle to cycle and `pd_ripple_uv` read 7269, against 793 at `reltol=1e-4` (1108 and 1209 at tt). The mirror settling run uses Gear, because trap rings by 0.2% on the held VCP source once the steps grow to 5 ns. With the tighter tolerance the charge-based lock point at tt (`pd_lockpoint_ps`, REFL against I's fall) moved from -49 to -7 ps, and the current-tail skew that `pd_stop_skew_ps` used to print moved from 62 and 90 ps to 252 and 295 ps, so that figure is no longer printed (note on the stop paths).
