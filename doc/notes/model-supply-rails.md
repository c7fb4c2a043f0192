# model: the loop reached frequencies outside the supply

## Seen

With a target beyond band 0 the loop model locked with VCTRL above the 1.8 V supply (see the note on the unreachable target).

## Cause

The model held the converters at their trimmed current whatever the voltage on their output, let the filter nodes go anywhere, and carried each tuning curve on linearly past its table.

## Fix

The converters now follow the pd's DC sweep, which the model bench already runs for the window (VCP from 0.2 to 1.7 V with UP and DN held on, at codes 3, 11 and 23). The fit reads UP and DN against VCP from that sweep's own output and scales each code's curves to 1 at the middle of its window, so the trimmed currents of the case still hold there. The case stores these curves with the corner's VDDA. Between the measured codes the model interpolates, and past the ends it takes the nearest code.

Past the sweep, UP falls linearly to zero at VDDA and DN to zero at ground, and each holds its end value towards the other rail. At tt, code 11, UP is 0.59 of its window current at 1.7 V and DN is 0.95 at 0.2 V. The FD converter is not swept on its own, so it takes the pd's curves at the C1 node. The current of each interval is held at its starting value, so a node near a rail could step past it by a few millivolts. The model clips the three filter nodes to the supply after every interval to avoid that.

Each band's tuning curve now holds its end frequencies past its table, which spans the converter's 1% window widened to hold every VSET level. Inside the window the curves change nothing that the model bench reads: the converter current at the tt lock points differs from the window middle by under 0.1%, and bandwidth and phase margin at tt are unchanged to the printed digit. At ss the highest bandwidth moved from 2.1408 to 2.1359 MHz: the current at that lock point is 0.02% under the window middle, which is enough to move the -3 dB point by one step of the model's frequency grid (0.23%). Both figures come from `signoff sim signoff/esparl.toml model --corner ss`, before and after the change.
