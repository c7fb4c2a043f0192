# logic: the PHOK-run cases did not test "in a row"

## Seen

A copy of the controller whose PHOK miss in acquire left the run counter where it was, so that
LOCK counted 64 PHOK in total rather than 64 in a row, failed only `unreachable_target`, and
that by chance. `phok_run_63` and `phok_run_64` each hold PHOK low on both sides of one run, so
no miss ever fell inside a run.

## Cause

No case broke a run short of 64 and then let PHOK resume.

## Fix

`phok_run_after_miss` releases the loop with PHOK held low at the pin, forces 63 PHOK, one miss,
then holds PHOK high. LOCK must rise exactly 67 cycles after PHOK resumes (the 64 of the run,
the synchroniser and the output register), and the pin must show the 63, the miss and 64 more.

The case was run on a copy of the tree at commit e7171e6 outside the repository, with this
deliberate test bug applied to it:

```diff
--- a/rtl/esparl_seq.sv
+++ b/rtl/esparl_seq.sv
@@ -331,7 +331,7 @@
 
                     // A PHOK run under way at the timeout may still finish.
                     ACQUIRE: begin
-                        phok_run <= phok ? phok_run + 1'b1 : '0;
+                        phok_run <= phok ? phok_run + 1'b1 : phok_run;
                         if (timer != 9'h1ff) begin
                             timer <= timer + 1'b1;
                         end
```

`signoff sim signoff/esparl.toml logic` in that copy ended with 5 failed checks in 65 cases.
`phok_run_after_miss` saw LOCK 4 cycles after PHOK resumed instead of 67, and
`unreachable_target` failed as before (an acquire that ended after 234 cycles, LOCK high once,
no search_fail). Every other case passed, `phok_run_63` and `phok_run_64` among them. On the
product at the same commit the bench passed all 65 cases, and the new case read 67 cycles.
