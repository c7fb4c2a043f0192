# flow: logic power over the plan's budget

## Seen

The flow's power report of the routed esparl_ctrl at `tt_025C_1v80`, with REFCLK at 50 MHz and
DIVCLK at 100 MHz, gives 1.90 mW (flow bench, run of e14c881), against the 0.3 mW that the plan
budgets for the logic. Of that, 0.75 mW is sequential, 0.57 mW the clock trees and 0.59 mW
combinational. The report is vectorless, with OpenSTA's default input activity of 0.1.

## Cause

The controller holds 277 flip-flops, 254 of them on REFCLK, and every one is clocked in every
cycle whether its state changes or not. Their clock pins and the trees that drive them account
for 1.3 mW, which no lower activity figure removes. The 0.3 mW in the plan was not derived from a
register count.

## Fix

None yet. No row of the specification binds the logic's power, and with the 2.05 mW that the
loop bench's transistor check gives for the analog blocks at 1.0 GHz the total stays far below
the 10 mW row. Gating the clock of the trim and search registers while the loop is locked would
cut the sequential and tree power, at the cost of a gated-clock path through the flow's tree
builder.
