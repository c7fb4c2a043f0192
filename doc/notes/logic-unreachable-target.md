# logic: an unreachable target never timed out in the model

## Seen

A case meant to exercise search_fail scaled every band of the fixed model case down, so that even band 0 at VSET high stayed 20% below 1.0 GHz. esparl_ctrl set cal_fail and kept band 0 as it should, but the loop then locked with VCTRL at 2.3 V, so no acquire ever timed out.

## Cause

The loop model's converters are ideal current sources, and its tuning curves are carried on linearly past their last point. Nothing holds VCTRL inside the supply, so the model reaches any frequency at some voltage.

## Fix

The logic bench reaches search_fail with PHOK held low at the pin, which makes both acquires time out, and it checks cal_fail and the nearest band with the scaled case. A case with a target beyond band 0 can return once the model limits VCTRL to the converters' output range.
