# vco: Kvco fell at the top of the window

## Seen

After the top band was sped up, Kvco at the top of the window was 0.78 to 0.9 of its mid value in every band. The worst band spread was 22% at ss and 15% at tt, and band 15 at ss (19%) was nearly as bad as band 0 although it runs four times slower.

## Cause

A DC sweep of the mirror outputs showed the starving currents slightly convex in Vctrl, so the compression is in the ring. Both the starving current and the unstarved speed of a band scale with its capacitance, so every band runs at the same share of its unstarved speed and compresses alike. A second degenerated NMOS beside the first did not help, because it was already on at mid window and raised the gain everywhere.

The bench added ripple of its own. div2 loads OUT differently on alternate cycles (periods of 828 and 837 ps at ss), so an odd count of periods moved a level's reading by up to 0.5%. The bias node PB has a time constant of about 1 ns, and a 2 ns settle left part of each step in the reading.

## Fix

Two stacked lvt NMOS with 14.7 kOhm in series now run from the bias diode to ground, with Vctrl on the upper gate. They conduct from about 1 V (0.6 uA at tt, 3 uA at 1.2 V) and add gain only in the upper part of the window. Their threshold falls when hot, which is where the ring compresses most. The bench reads whole pairs of periods and waits 4 ns after each step.

| Corner | Worst band spread before (%) | After (%) |
|---|---|---|
| tt | 15 | 6 |
| ss | 22 | 8 |
| ff | 16 | 6 |
