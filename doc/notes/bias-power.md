# bias: power counted twice

## Seen

The bias bench gave `bias_power_mw` = 0.22 mW at mid code at tt, against 0.2 mW for the bias in the plan's power budget.

## Cause

The figure added the currents that the DAC sinks through IPD and IFD (34 and 68 uA at code 16) to IREF and the block's own supply pin. Those currents come from VDDA through the pd's and fd's own mirrors, and the plan budgets them under the converters. The pd bench counts IPD in `pd_power_uw` as well, so the figure charged the same current to two blocks.

## Fix

`bias_power_mw` now counts IREF and the VDDA pin of the block, and the sunk currents are printed on their own as `bias_sunk_ua`. At tt this gives 0.036 mW, nearly all of it IREF at the supply. The converter currents stay in the converters' figures: at the mid code the pd draws about four times Icp (reference, UP or its dump path, the copy to the NMOS side, DN or its dump path) and the fd draws 2 Icp while it is off.
