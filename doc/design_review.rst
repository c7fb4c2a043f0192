Design review
=============

The plan was reviewed before design work against the specification alone, by working
concrete cases through it (R1 to R10). A second reading of the plan and the specification
added cases C1 to C3. Each row gives the failing case, how bad it is, what was changed,
and the run or test that now covers it. Rows marked *open* have no covering
run yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss the schematic's top band edge was only 1.25 GHz. An extracted ring runs at
       0.45 to 0.8 of its bare schematic, so the extracted range could stop at 0.56 GHz.
     - serious
     - Wire loads on every block from its floorplan; the top band edge at ss is held at
       1.35 GHz or more on the schematic; div2 must divide 1.2 times the fastest band at ff;
       the layout step re-centres the bands after extraction.
     - ``blocks``: ``range_high_ghz``, ``vco_*`` and ``div2_fmax_ghz`` at every corner.
       The extracted check (``signoff/vco.toml``) is *open* until the ring is drawn.
   * - R2
     - A control window defined by 5% current droop let UP sit 5% below DN at the window's
       edge, worth 250 ps of static phase error at ss in band 0.
     - serious
     - The window is where UP and DN differ by at most 1% of their mean; the range rows
       use that window.
     - ``blocks``: ``vctrl_low_v`` and ``vctrl_high_v`` from the pd bench, fed to the
       oscillator bench.
   * - R3
     - With odd ratios and no duty correction the UP pulse lasted 3.33 or 6.67 ns, giving
       318 ps of static error at N = 12 and a lopsided linear range.
     - serious
     - div345 retimes its odd ratios on the opposite div2 edge for 50 +/- 2% duty.
     - ``blocks``: ``div345_duty_pct`` for each ratio, ``div345_count_ok``.
   * - R4
     - DN = Q and not REF split or started late when REF fell inside Q's high phase, so
       the linear range shrank to -6.67/+1.33 ns at 60% reference duty.
     - moderate
     - DN = Q and not REFL, where REFL rises with REF and is cleared by Q's fall.
     - ``blocks``: ``pd_lockpoint_shift_ps`` at 30% and 70% duty, and ``ref_skew_ps``
       and ``ref_clear_ok`` at 30, 50 and 70%.
   * - R5
     - The trim measured Kvco at mid window while the loop locks off mid; with a
       square-law control device Kvco at lock was 0.3 to 1.46 times the chord.
     - serious
     - Degenerated control device (Kvco within +/-15% over the window), bracketing band
       and a chord on the target's side.
     - ``blocks``: ``vco_kvco_spread_pct``, which holds 15% only between 0.6 and 1.2 V and
       reaches 46% over the whole 1% window at tt (*open*). The trim itself comes with the
       logic and is *open*.
   * - R6
     - VSET forced Vctrl through R1 and R3, a 1.2 us time constant against 8 settling
       cycles, so the trim saw 0.61 of the step and set Icp 1.64 times high.
     - serious
     - VSET drives C1 and VCTRL directly from ladder taps of at most 1 kOhm, on only while
       VSET is not zero.
     - ``blocks``: ``lf_settle_ns``, ``lf_ladder_off_na``, ``lf_leak_pa``.
   * - R7
     - A fixed FD current against a trimmed Icp let the frequency loop's margin fall to
       32.8 degrees at ff.
     - moderate
     - The FD current is mirrored from the trimmed DAC at twice Icp.
     - ``blocks``: ``bias_fd_ratio`` and ``bias_fd_ratio_error_pct``. The model's
       frequency-loop margin is *open*.
   * - R8
     - After a ratio change with the output 20% fast, PHOK misses came in runs of 2 or 3,
       so LOCK never dropped and acquire had no timeout.
     - serious
     - Count window 64 +/- 1 while locked, at most 3 PHOK misses in 16 cycles, a 250-cycle
       acquire timeout, search_fail after two failed searches.
     - Comes with the logic and its bench; *open*.
   * - R9
     - The transistor loop run was too short and its CPU time underestimated (25 to 90
       minutes a corner), and a 4 ns step started at the edge of PHOK.
     - moderate
     - A 2 ns step with REF late, a run that ends on a drift criterion and never before
       the model's settling time, a measured CPU time, and the split run if a corner
       exceeds 30 minutes.
     - ``loop``: ``locked`` (drift under 2 ps a cycle over ten cycles), ``loop_cpu_s``;
       the CPU record is in ``doc/loop-cpu.md``.
   * - R10
     - At ss a 2.5 us run left 19 to 24 ps of the step, which would have been read as
       static error.
     - moderate
     - As R9: the error is read only once the drift criterion holds.
     - ``loop``: ``phase_error_ps`` and ``loop_drift_ps``.
   * - C1
     - No run turned the transistor FD on: with REF 2 ns late PHOK stays high, so a
       swapped FD would pass every row, and about half of all start phases on silicon
       lie outside +/-5 ns.
     - serious
     - The fd bench drives REF 8 ns early and 8 ns late with PHOK low and checks the sign
       and size of the charge against 2 Icp; the loop bench adds settling runs that start
       8 ns early and 8 ns late and must hand over to the phase detector and lock.
     - ``blocks``: ``fd_lead_charge_fc``, ``fd_lag_charge_fc``, ``fd_sign``; ``loop``:
       ``handover_locked`` and ``fd_charge_fc`` for each start.
   * - C2
     - The plan's 1.1 to 2.3 MHz are open-loop crossover figures; the closed-loop -3 dB
       bandwidth is 1.5 to 1.7 times the crossover, so a 2.3 MHz crossover misses the
       3 MHz limit.
     - serious
     - ``bw_mhz`` is the closed-loop -3 dB frequency (``esparl.model.Loop.margins``);
       the loop bench aims its ICP choice at 1.6 MHz closed-loop, a crossover near
       1 MHz.
     - ``tests/test_model.py``; the bandwidth row itself waits for the trim and is *open*.
   * - C3
     - Trim counts over 64 cycles give about 14 counts on the chord, so one count of error
       sets Icp up to 27% high (2.4 MHz crossover and 49 degrees at ss).
     - serious
     - The trim must count mid and the target's side over 128 cycles each, and the model
       must sweep the starting DIVCLK phase and print the worst bandwidth and margin.
     - Comes with the logic; *open*.
