# Loop: the carried-on transistor check started off its tuned VCTRL

## Seen

The transistor check carries on from its prerun and moves VCTRL to the retuned level at the
hand-off. In the first loop bench run at tt built this way (`signoff sim signoff/esparl.toml
loop --corner tt`, extracted oscillator) the prerun read 1.00803 GHz and the check moved
VCTRL, VC1 and VCP from 0.8134 to 0.8023 V, but VC1 started at 0.8078 V. VCTRL rose from 0.8018
to 0.8054 V in the 20 ns before LOOP_EN and the oscillator ran 0.1 to 0.2% fast, although its
tuned rate still read 1.00017 GHz, inside the check's 0.1%. The phase error grew from 1.07 to
1.13 ns in the first two cycles, and VC1 moved by -2.29 mV over the ten cycles against
-1.44 mV in the check that starts from time zero.

With that mended, the second run failed the check: the oscillator read 0.99888 GHz before
LOOP_EN. VCTRL fell by 1.1 mV within 5 ns of the hand-off and took some 20 ns to come back.

## Cause

The operating point of a carried-on run holds every `.ic` node. In the first run the other
side of the FD's zero-volt probe (VC1_FD) and the nodes inside R1 and R3 were still carried at
0.8134 V, and the probe tied VC1 to VC1_FD, so the two values met halfway. In the second run
the oscillator's bias chain (the converter's source node SD, the mirror gates PB and NB and
their neighbours) was carried at its level for the old VCTRL. Once released it moved by some
10 mV, and the converter device's 40 um gate coupled that step into VCTRL, which has only C3
and the converter's gate on it.

## Fix

Retuning moves every node at the filter's level to the new VCTRL (VCTRL, VC1, VCP, VC1_FD and
the nodes inside R1 and R3) and drops the `.ic` of every oscillator node except the ring
nodes, the starved rails and the bank nodes, so that the operating point solves the bias chain
at the new VCTRL (`retuned` in `esparl/benches/loop.py`). It fails if the carried state lacks
any of the four named filter nodes. No other carried node sat within 1 mV of the prerun's
VCTRL. A check deck made from the second run's prerun this way held VCTRL within 0.15 mV and
read 0.99944 GHz from 10 ns after the hand-off, against 0.99949 GHz in the check that starts
from time zero. The tuned rate is now read over an even count of periods from 10 ns on,
because div2 loads alternate oscillator cycles differently (periods of 996 and 1006 ps in
turn at tt).
