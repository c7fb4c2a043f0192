# logic: an unreachable target never timed out in the model

## Seen

A case meant to exercise search_fail scaled every band of the fixed model case down, so that band 0 topped out at 0.8 GHz anywhere on its tuning table. esparl_ctrl set cal_fail and kept band 0 as it should, but the loop model then locked at 1.0 GHz with VCTRL at 2.13 V, so no acquire ever timed out. The same run on the model of commit efc32fc, redone with `esparl.cosim.run_lock` at N = 20, asserted LOCK 15.7 us after the enable with cal_fail set.

## Cause

The loop model's converters were ideal current sources at any VCTRL, its filter nodes had no rail, and its tuning curves were carried on linearly past their last point. The model could reach any frequency at some voltage.

## Fix

The model now keeps to what the circuit can do (see the note on the model's supply rails). The logic bench's `unreachable_target` case scales the bands as above and leaves PHOK to the model. It must see cal_fail with band 0 kept after the first trim, an acquire timeout 250 cycles after the release, search_fail and the failed state after the second search, and LOCK low throughout.

With the fixed tt case regenerated on commit 1cec6a6, `signoff sim signoff/esparl.toml logic` passed the case along with the other 14 (0 failures). VCTRL rose to 1.799 V against the 1.8 V supply, the oscillator stayed at 0.8 GHz, and PHOK never held for more than 3 cycles in a row. The earlier case with PHOK held low at the pin (`search_fail_twice`) stays in the bench.
