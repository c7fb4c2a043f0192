# div2: OUT duty cycle off 50%

## Seen

The first sizing of the divider gave an OUT duty cycle of 53.8% and OUTB 47.2% at tt with a 1.0 GHz input (div2 bench, `div2_1ghz` run, div345 as the load). Both outputs still divided by two correctly. div345 retimes its odd ratios on OUTB, so a duty error of this size moves its retiming edge by about 75 ps.

## Cause

Both output edges are launched by a rising CLK, so any duty error is a difference between the rise and fall delays of the path. The flop's output (state) falls one stage after CLK, through the third stage's stacked pull-down, but rises two stages after CLK, because y must discharge first. In the first sizing state rose 99 ps after CLK and fell 51 ps after it. The transmission gate (1 um PMOS, 0.5 um NMOS) then passed a rising state to m in 87 ps against the keeper but a falling one in 54 ps, which added another 33 ps.

## Fix

The third stage now has a 3 um pull-up against a 1 um stacked pull-down, so state rises 90 ps and falls 86 ps after CLK at tt. The splitter inverter and the transmission gate are 1.5 um PMOS against 0.5 um NMOS, the 3:1 current density ratio of the gm/ID table at full gate drive. With div345 as the load the bench gives the duty cycles below (schematic).

| Corner | OUT duty at 1.0 GHz (%) |
|---|---|
| tt | 50.0 |
| ss | 48.8 |
| ff | 50.5 |
