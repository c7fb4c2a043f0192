Design review
=============

The plan was reviewed before design work against the specification alone, by working
concrete cases through it (R1 to R10). A second reading of the plan and the specification
added cases C1 to C3, and a review of the first transistor loop after it landed added
D1 to D10. A review of the calibrated loop with the drawn oscillator added E1 to E6 and the
lesser findings L1 to L4, and a reading of the repair's plan added A1 to A5, of which A5 has its
own row and the others are folded into the rows they amend. T1 is the sign-off's time. A
review of the whole specification after it was signed off added F1 to F6 and the lesser
findings L5, and a reading of the plan's section beyond the specification added B1 to B6. Each
row gives the failing case, how bad it is, what was changed, and the run or test that now
covers it. Rows marked *open* have no covering run yet and stand in ``signoff/pending``.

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
     - ``tuning``: ``range_high_ghz`` over the VSET span at every corner, on the extracted
       oscillator; ``blocks``: ``div2_fmax_ghz``; ``signoff/vco.toml``: ``range_high`` on
       the oscillator alone, extracted (1.175 GHz at ss in the clean-clone run of 1088f2f).
       The drawn ring runs at 0.50 to 0.57 of its bare schematic in band 0 at the VSET low and
       high levels (``doc/vco-ratios.md``, made at 11dd1b6 on the same drawing), and was
       re-centred over five drawings (``doc/vco-extraction.md``).
   * - R2
     - A control window defined by 5% current droop let UP sit 5% below DN at the window's
       edge, worth 250 ps of static phase error at ss in band 0.
     - serious
     - The window is where UP and DN differ by at most 1% of their mean; the range rows
       use that window.
     - ``tuning``: ``vctrl_low_v``, ``vctrl_high_v`` and the span's margins inside the
       window.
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
     - ``tuning``: ``vco_kvco_spread_pct`` over the VSET span on the extracted oscillator,
       4.57, 12.28 and 2.80% at tt, ss and ff (``signoff sim signoff/esparl.toml tuning`` on
       a copy of 1088f2f), and 11.5% at ss and -40 C and 12.6% at ss with low R and C among
       the crossings (``doc/crossings.md``). The five-level run that read 15.2% at ss and
       -40 C was made on the schematic and has not been repeated on the drawn oscillator
       (*open*). ``logic``: the
       ``lock_n12``, ``lock_n16`` and ``lock_n20`` cases check that the band brackets the
       target; ``cal_fail_gap`` and ``cal_fail_edge`` check cal_fail and the nearest band.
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
     - The FD current is mirrored from the trimmed DAC at twice Icp. The trim aims at
       2.1 MHz (TRIM_K 242), which takes ff from ICP 3 to ICP 4 and lifts its frequency
       loop's margin from 36.7 to 38.3 degrees to above the plan's 39.
     - ``blocks``: ``bias_fd_ratio``; ``model``: ``fll_pm_deg`` with the FD current
       fitted from the bias and fd benches, met over N = 12, 16 and 20 and eight start
       phases: 44.67 to 44.98 degrees at tt, 46.41 to 46.74 at ss and 39.38 to 39.75 at ff
       (``signoff sim signoff/esparl.toml model`` at each corner on a copy of 1088f2f,
       fitted model, schematic blocks and the extracted oscillator).
   * - R8
     - After a ratio change with the output 20% fast, PHOK misses came in runs of 2 or 3,
       so LOCK never dropped and acquire had no timeout.
     - serious
     - Count window 64 +/- 1 while locked, at most 3 PHOK misses in 16 cycles, a 250-cycle
       acquire timeout, search_fail after two failed searches.
     - ``logic``: ``frequency_step_plus_20``, ``frequency_step_count_rule``,
       ``phok_four_misses``, ``search_fail_twice`` and ``restart_ratio_change``.
   * - R9
     - The transistor loop run was too short and its CPU time underestimated (25 to 90
       minutes a corner), and a 4 ns step started at the edge of PHOK.
     - moderate
     - A 2 ns step with REF late, a run that ends on a drift criterion and never before
       the model's settling time, a measured CPU time, and the split run if a corner
       exceeds 30 minutes.
     - ``loop``: ``start_locked`` for each start (drift under 2 ps a cycle over ten
       cycles) and ``locked``; the CPU record is in ``doc/loop-cpu.md`` and
       ``doc/signoff-time.md``.
   * - R10
     - At ss a 2.5 us run left 19 to 24 ps of the step, which would have been read as
       static error.
     - moderate
     - As R9: the error is read only once the drift criterion holds.
     - ``loop``: ``static_error_ps``, ``static_settled`` and ``phase_error_ps``.
   * - C1
     - No run turned the transistor FD on: with REF 2 ns late PHOK stays high, so a
       swapped FD would pass every row, and about half of all start phases on silicon
       lie outside +/-5 ns.
     - serious
     - The fd bench drives REF 8 ns early and 8 ns late with PHOK low and checks the sign
       and size of the charge against 2 Icp; the loop bench adds settling runs that start
       8 ns early and 8 ns late and must hand over to the phase detector and lock.
     - ``blocks``: ``fd_lead_charge_fc``, ``fd_lag_charge_fc``, ``fd_sign``; ``loop``:
       ``start_locked`` and ``fd_charge_fc`` for each start.
   * - C2
     - The plan's 1.1 to 2.3 MHz are open-loop crossover figures; the closed-loop -3 dB
       bandwidth is 1.5 to 1.7 times the crossover, so a 2.3 MHz crossover misses the
       3 MHz limit.
     - serious
     - ``bw_mhz`` is the closed-loop -3 dB frequency (``esparl.model.Loop.margins``);
       the trim and the loop bench aim at 2.1 MHz closed-loop, a crossover near
       1.3 MHz.
     - ``tests/test_model.py``; ``model``: ``bw_mhz`` after the trim for each N and start
       phase.
   * - C3
     - Trim counts over 64 cycles give about 14 counts on the chord, so one count of error
       sets Icp up to 27% high (2.4 MHz crossover and 49 degrees at ss).
     - serious
     - The trim counts mid and the target's side over 128 cycles each, and the model
       bench runs eight DIVCLK start phases for each N and prints every case.
     - ``logic``: ``lock_n12``, ``lock_n16``, ``lock_n20`` (counts against the model, the
       ICP arithmetic, the side level) and ``trim_moves_band``; ``model``: ``bw_mhz`` and
       ``pm_deg`` for each N and start phase.
   * - D1
     - The sign-off took about 40 minutes, all of it the loop bench at ss in series, and a
       fault rerunning a 15 to 20 CPU-minute blocks bench at every corner would have added
       90 to 120 CPU-minutes.
     - serious
     - Each locked row is read from a short bench (tuning, spur, model, loop, logic), each
       repeating the block runs it needs. The loop's three settling runs, the transistor
       check and the mismatch seeds run at once, one ngspice thread and one folder each,
       after one shared behavioural prerun. Every transient sets its maximum step (the
       runner refuses one that does not) and every log carries its CPU time. The pd and
       loop_filter DC sweeps no longer fall back to gmin stepping at ff (node sets on the
       pd's held states, L 0.18 um on the filter's decode devices). The starts from REF 8 ns
       early and late acquire at the default tolerance and hand every node to the settling
       run proper at reltol 1e-4, which alone is read, the start from 8 ns late while the FD
       still acts (``doc/loop-cpu.md``); every run uses KLU.
     - ``doc/signoff-time.md`` (wall and CPU of each bench and corner from the run's own
       logs, and the attempts on the bars); ``tests/test_spice.py``,
       ``tests/test_loop.py``. The bars stand in ``signoff/pending`` where the run misses
       them.
   * - D2
     - The three settling runs of one corner ended on different static errors: at tt -76 ps
       from REF 2 ns late against +0.9 ps from 8 ns early.
     - serious
     - The main cause was the solver: at the default ``reltol`` the converter's charge was
       wrong by tens of picoseconds of lock point, and the settling runs now use 1e-4. The
       static error is read where the run has settled (the asymptote of one exponential
       fitted from the model's single-mode cycle, or a flat end), the runs are planned 30
       cycles past the model's settling, and a corner counts as locked only when its three
       starts agree within 10 ps.
     - ``loop``: ``static_error_ps`` for each start, ``static_spread_ps``, ``locked``;
       ``tests/test_loop.py``; ``doc/loop-cpu.md``.
   * - D3
     - The phase margin was read as 180 degrees plus the wrapped angle, so a loop whose
       phase passes -180 degrees (-182.7 degrees at 8 MHz with the ss filter) read
       357 degrees.
     - serious
     - The margin is read from the unwrapped phase.
     - ``tests/test_model.py::test_margin_unwraps_past_minus_180`` (a loop of about
       -54 degrees that would read +306); ``model``: ``pm_deg``.
   * - D4
     - The range rows were read over the whole 1% window, but the trim brackets the
       target only between the VSET low and high levels. At ss band 0 reached 1.410 GHz
       there, not 1.534, and at ff only bands 14 and 15 reached 0.6 GHz, the slowest
       starting at 0.600 GHz.
     - serious
     - The ``tuning`` bench reads range and overlap between the measured VSET levels.
       The bank's unit capacitor grew to 1.7 um square with a 1.4 um bit 0, which brings
       the slowest band to 0.530 GHz at ff.
     - ``tuning``: ``range_low_ghz``, ``range_high_ghz``, ``overlap_pct`` and the span's
       margins at every corner; the four crossings in ``doc/crossings.md``.
   * - D5
     - The static phase error carried no mismatch term, and the bias DAC's ``m=16``
       devices each drew the sigma of one unit.
     - serious
     - The loop bench adds 3 sigma of the detector's lock-point offset from a fixed-seed
       loop over the pd bench with its bias DAC, and every kit device with ``m`` carries
       ``mult``. Over 8 seeds sigma is 40.4, 35.3 and 47.7 ps at tt, ss and ff in the
       clean-clone run of 1088f2f, against the plan's 40 ps (*open*), and the row reads
       144.3 ps at ss.
     - ``loop``: ``phase_error_ps``, ``pd_offset_sigma_ps``, ``pd_mismatch_count``;
       ``tests/test_block_pd_mismatch.py`` (the draws change with the seed).
   * - D6
     - ref_buffer was loaded by capacitors in place of the detectors' inputs, and the pd,
       fd and qdiv2 converters were fed from an ideal current into a bench device.
     - moderate
     - ref_buffer drives the real fd and pd inputs, and the converters in the pd
       transients, fd and qdiv2 benches are fed from the bias block. The pd DC window
       keeps its bench sink, said so beside it: one run with the bias block moved the
       window's edges by 5 to 10 mV.
     - ``blocks``: ``ref_skew_ps`` (7.1 ps at tt), ``fd_lead_charge_fc``,
       ``qdiv2_quad_error_ps``.
   * - D7
     - Open failures had no owner: the pd lock point moved 1347 ps at 30% reference duty at
       ss and -40 C, the stop-path skew read a current tail, the passives crossings were
       never run, and the pd mirror settled in up to 420 ns against a 160 ns release.
     - moderate
     - The duty case was the transient's tolerance, not the circuit: at ``reltol=1e-4``
       the shift is -2.9 ps there, and the pd charge runs now use it. The stop paths are
       judged by the charge-based lock point (-63 ps at worst). The crossings are run and
       recorded. The sequencer holds VSET mid for 32 cycles (640 ns) after every ICP
       change, longer than the slowest settling measured (523 ns at code 0), and the model
       includes the mirror's settling.
     - ``blocks``: ``pd_lockpoint_ps``, ``pd_lockpoint_shift_ps``,
       ``pd_mirror_settle_ns``; ``doc/crossings.md``; ``logic``: the release check of
       ``lock_n*``; ``tests/test_plant.py::test_mirror_follows_an_icp_change``.
   * - D8
     - Band 0 at the VSET high level at ss is 1.41 GHz on the schematic, so the 1.0 GHz
       row needs an extracted-to-schematic ratio of at least 0.709.
     - serious
     - Band 0 at the VSET high level at ss is held at 1.35 GHz or more on the schematic,
       and the drawn ring must keep 10% over 1.0 GHz after extraction. The first drawing gave
       0.737 GHz; the ring's own channel, two-finger inverters, NMOS inverters at 0.15 um and
       1:7 starving mirrors lift it to 1.18 GHz, and 2.0 um bank units keep band 15 at the
       VSET low level under 0.54 GHz at ff and its crossings.
     - ``signoff/vco.toml``: ``range_high`` on the extracted oscillator at every corner;
       ``tuning``: ``range_high_ghz`` and ``range_low_ghz`` with it in the loop; the
       crossings in ``doc/vco-extraction.md``.
   * - D9
     - A bench with no corners gets no corner, so the logic bench could not lock around
       each corner's fitted model.
     - moderate
     - Per-corner locks for each N run in the ``model`` bench. The logic bench closes
       around a fixed case, ``tests/cases/model_case_tt.json``, written by
       ``scripts/model_case.py``.
     - ``model``: ``lock_us`` for each N and start phase; ``logic``: every case.
   * - D10
     - NSEL lives in CTRL, whose write restarts the sequence, so the count rule of the
       lock monitor had no case.
     - moderate
     - A +20% frequency step of the model with no register write, and runs of 3 and 4
       PHOK misses in 16 cycles.
     - ``logic``: ``frequency_step_plus_20`` (LOCK drops 13 cycles after the step),
       ``frequency_step_count_rule`` (PHOK held high, 30 cycles), ``phok_three_misses``
       (holds) and ``phok_four_misses`` (drops).
   * - E1
     - Bit 1's 0.42 um band switch was 3.97 kOhm at ss and 125 C, an R·C of 89 ps against a
       150 ps stage with its two units at 22.5 fF (bits 2 and 3 at 75 and 68 ps), so bits 1 to 3 were only partly switched
       in. At ss bands 1 and 2 tied at the VSET high level, which the overlap figure scored as
       99.9%, and at ss, 125 C and 1.89 V band 2 ran faster than band 1.
     - serious
     - Every switch is sized for an R·C of at most 40 ps at ss, 125 C and 1.71 V with its own
       bit capacitor (36, 38, 38 and 38 ps from DC runs of Ron), bit 3 as two 1.5 um
       instances out of the failing width bin, and bit 0 a full unit again. A 20 ps rule was
       not taken, because the open switches' junctions pull band 0 at ss under 1.1 GHz. The
       tuning bench prints ``band_step_pct`` for each pair of adjacent bands and refuses a
       reversed pair in the overlap figure.
     - ``tuning``: ``band_step_pct`` (least 3.66, 3.99 and 3.28% at tt, ss and ff in the
       clean-clone run of 1088f2f, 3.15% over the crossings), ``overlap_pct`` and
       ``range_high_ghz`` (band 0 at ss 1.169 GHz in that run, 1.127 GHz at ss and -40 C) on
       the extracted oscillator; ``tests/test_tuning.py``; the crossings, ss, 125 C and
       1.89 V among them, in ``doc/crossings.md``.
   * - E2
     - With the drawn ring driving out_buffer and div2, CLKOUT read 46.3, 46.8 and 46.3% at
       tt, ss and ff. The squaring inverter switched on R1's slow starved edge at a threshold
       away from the ring's own, and out_buffer alone moved a 50% input to 48.2 to 52.3% over
       the corners.
     - moderate
     - The squaring inverter is lvt at the ring inverters' lengths (2/0.35 and 1.03/0.15 um),
       so it follows the ring's switching point, and the starving PMOS went from 56 to 68 um
       to balance the ring's edges. out_buffer has four stages, so its NMOS and PMOS drift
       over temperature cancels in pairs. Combining two ring phases and a two-stage squarer
       were tried and spread wider (``doc/notes/vco-output-duty.md``).
     - ``make duty-chain`` at every corner and crossing, extracted oscillator with the
       schematic out_buffer and div2 near 1.0 GHz: OUT 50.00 to 50.57%, CLKOUT 49.21 to
       50.50% (out_buffer section of ``doc/crossings.md``). Under mismatch, 8 fixed seeds a
       corner read 48.33 to 50.80% (``duty``, clean-clone run of 1088f2f, ``doc/duty.md``).
   * - E3
     - The starving NMOS current carried 3.4e-10 A/rtHz at 10 kHz at ss, 125 C and VCTRL
       0.95 V, mostly the flicker noise of the 4/0.3 um reference device ``xnb`` and then
       ``xpc`` and ``xpb``, multiplied by the 1:7 mirror, worth 5 to 7 ps rms at 1.0 GHz
       against 4 ps planned for the whole oscillator.
     - moderate
     - Fixed by F2 below. Earlier attempts on single devices were not adopted: L of about 1 um
       on the three reference devices gave 2.2 dB, because the long NMOS reference no longer
       tracks the 0.3 um starving devices, a mirror of 1:3.5 gave 5.6 dB with the VCTRL pole
       down to 64 MHz, and 1:2.3 gave 6.3 dB with 230 um of PMOS gate on PB. The whole chain in
       three copies takes the starving current's noise at 10 kHz down 4.1 dB (*open* against the
       6 dB first asked, which F2 shows to be the wrong measure) and the mirror's jitter at ss
       from 11.02 to 5.47 ps.
     - ``scripts/vco_bias_noise.py`` (``.noise`` of the schematic oscillator at ss, 125 C and
       1.71 V, lock point VCTRL 0.730 V): 2.84e-10 A/rtHz with one chain, 1.78e-10 with three
       (``doc/notes/vco-bias-copies.md``); ``noise``: ``jitter_oscillator_bias_ps`` at every
       corner (``doc/noise.md``).
   * - E4
     - A CTRL write during the trim, or a second loss of lock, could land the old window's
       ``done`` in the same cycle as the new search's first ``window_start``, because a start
       cleared ``running`` but not a ``done`` already registered, and the sequencer raised
       ``measuring`` on the start's own edge. The search then took the old 128-cycle count
       (233 for band 8, 38 on the model), and the trim walked from band 9 down to band 4,
       which locked 40.4 us after the write against 20 us.
     - serious
     - ``esparl_window_count`` drops a ``done`` in any cycle in which ``start`` is high, since
       a window that finishes on that edge belongs to the measurement before the restart.
     - ``logic``: ``restart_in_mid_window_*`` and ``restart_in_side_window_*`` (16 offsets
       each) and ``second_loss_*`` (10 offsets). The offset runs from the new search's first
       window start to the old window's end, at every cycle from -4 to 4 and every sixteenth
       elsewhere in the window, and each case must relock within 20 us with a first search
       count within 1 of the model's. On the RTL before the fix only the three offset-0 cases
       failed (265, 233 and 58 counts against 38.2, and no relock within 20 us after either
       trim write), and on the fixed RTL they read 39, 38 and 38. All 42 cases relock in
       11.98 to 12.80 us (``doc/notes/logic-stale-window-count.md``).
   * - E5
     - With every band scaled so that band 0 tops out at 0.8 GHz, the controller set cal_fail,
       kept band 0 and released, and the model then locked at 1.0 GHz with VCTRL at 2.13 V:
       its filter nodes had no rail, its converters were ideal at any VCTRL and its tuning
       curves ran on linearly past their tables. The model bench also took the first LOCK
       edge as the lock time without checking that LOCK held.
     - serious
     - The converters' currents follow the pd DC sweep that the model bench runs (codes 3,
       11 and 23, scaled to 1 at the window's middle) and fall to zero at their own rail; the
       three filter nodes are held between the rails; each tuning curve holds its end value
       past its table. ``lock_us`` counts a LOCK only once it has held 256 cycles with every
       window at 64 +/- 1 and cal_fail clear. The FD converter has no sweep of its own and
       takes the pd's curves at C1 (``doc/notes/model-supply-rails.md``).
     - ``logic``: ``unreachable_target`` (PHOK left to the model) ends in search_fail with
       LOCK never rising and VCTRL at most 1.799 V; the model before the repair locked at
       15.7 us with cal_fail set. ``model``: the rows at tt, ss and ff unchanged but for one
       step of the bandwidth grid at ss. ``tests/test_plant.py``, ``tests/test_fit.py``,
       ``tests/test_cosim.py``.
   * - E6
     - Copies of the controller with the locked count tolerance widened from 64 ± 1 to ± 6,
       or with LOCK asserted after 16 consecutive PHOK instead of 64, failed no case. The
       count rule was reached only by a +20% step, and no case counted the PHOK run before
       LOCK.
     - serious
     - The harness adds or removes DIVCLK pulses while PHOK is held high, so that every
       32-cycle window counts exactly 64 plus the change, and cases count the PHOK run in
       acquire.
     - ``logic``: ``count_rule_65`` and ``count_rule_63`` (LOCK holds for 8 windows),
       ``count_rule_66`` and ``count_rule_62`` (LOCK falls 30 cycles after the change, within
       two windows), ``phok_run_63`` (no LOCK) and ``phok_run_64`` (LOCK exactly 67 cycles
       after the run began). One bench run on each altered copy failed: the ± 6 copy in
       ``count_rule_66`` and ``count_rule_62`` (LOCK never fell), the 16-PHOK copy in
       ``phok_run_63`` and ``phok_run_64`` (LOCK 19 cycles into the run)
       (``doc/notes/logic-lock-rule-cases.md``).
   * - A5
     - The project's own netlist of the drawn oscillator was guarded only by signoff's check
       that it holds half of Magic's wiring: with every wiring capacitor at 55% it would pass,
       and band 0 at ss would read 1.482 instead of 1.180 GHz. Magic's fingers carry unequal
       junction areas, so copying one finger's line with ``m`` set to the count would go wrong
       unseen.
     - serious
     - ``esparl.merge`` groups fingers by model, W, L and terminal nets, writes each group at
       the finger width with ``m`` and ``mult`` equal to the count and the per-net mean
       junctions, and refuses its own output unless the ports, the total and per-net wiring
       (within 0.1%), the junction area and perimeter per net, W·m per group and the MIM
       capacitors and resistors all match Magic's. ``signoff/vco.toml`` stays on Magic's
       netlist.
     - ``tests/test_merge.py`` (known answer, both finger orders, wiring at 55% and +/-0.2%, a
       moved capacitor, a copied finger, a lost finger, garbled input); the tuning bench on
       both netlists agrees within 0.048% over every band at tt, ss and ff
       (``doc/vco-merged-netlist.md``).
   * - F1
     - The noise bench printed a cross-check of the mirror through the starving current and
       Kvco (15.65 ps at ss) that gave NB the gain of VCTRL, so ``xnb`` and ``xpc`` counted 2.7
       times in power and the line read over the 15 ps row.
     - moderate
     - The line and its run are gone. The bench prints each mirror device's part of the jitter,
       white and flicker apart, and a 1 MHz current into NB and out of PB checks the DC gate
       gains where the loop's shaping weighs most.
     - ``noise`` at every corner (its per-device notes); ``scripts/noise_fm_check.py ss --band 1
       --vctrl 0.9567`` on the seventh drawing at 1831729: NB 2.745 GHz/V at 1 MHz against 2.783
       from DC steps, PB -1.119 against -1.171 (``doc/noise.md``); ``tests/test_noise.py``.
   * - F2
     - At ss the mirror's 121.5 ps² was 63% white and 37% flicker and ``xpb`` weighed as much
       as ``xnb``, so work judged by the starving current at 10 kHz (longer reference devices,
       a threefold NB branch) could not reach 12 ps.
     - serious
     - The whole reference chain is repeated three times at its own sizes, switches and
       off-pulls included, each resistor as three full strips in parallel, so every reference
       voltage and Kvco stay where they were. Four copies would have taken the power at tt to
       about 2.79 mW against the 2.7 mW set for it (DC runs, ``doc/notes/vco-bias-copies.md``).
     - ``noise`` at tt, ss and ff on the seventh drawing: mirror 6.69, 5.47 and 9.09 ps (12.21,
       11.02 and 16.48 before), ``jitter_ps`` 9.85, 9.16 and 11.61; ``loop``: ``power_mw``
       2.54 at tt (``doc/noise.md``, ``doc/datasheet.md``).
   * - F3
     - The settling runs' oscillator and the model that ``model_error_pct`` compares with take
       Kvco from one tuning table, and that model is not the fitted one; on altered copies a
       factor of 2 in Kvco read nothing.
     - moderate
     - The loop bench trims the fitted model as esparl_ctrl does and runs its settling starts
       and check at that band and code; ``model_error_pct`` compares with ``fit.loop_for`` at
       that code, and ``kvco_error_pct`` (row ``kvco_agreement``) compares the check's chord
       with the model's chord over the same two voltages.
     - ``loop`` at tt, ss and ff: ``kvco_error_pct`` 4.24, 4.61 and 0.35, ``model_error_pct``
       5.90, 6.14 and 5.17 (``signoff sim`` at fa24166); a copy whose tuning table is 1.3
       times steeper read 19.8% at tt and fails the row (``doc/loop-kvco.md``); the
       clean-clone run of 9a3b0dc, with the five blocks extracted (``doc/datasheet.md``).
   * - F4
     - At ss_n40C_1v60 the Gray counter's path had 0.091 ns of setup slack against 0.552 ns at
       the bench's ss_100C_1v60, and both slow corners used the nominal extraction.
     - moderate
     - The flow signs off at ss_n40C_1v60 and ss_100C_1v60 with the maximum RC extraction and
       at ff_n40C_1v95 and ff_100C_1v95 with the minimum. DIVCLK's bound at each comes from band
       0 at the VSET high level over 6 on the extracted oscillator at the matching analog corner
       (``flow/divclk_bounds.mk``, written by ``python3 -m esparl.benches.flow --divclk``). The
       kit has no Liberty at 125 C, which ``doc/flow.md`` says.
     - ``flow``: setup slack 1.48, 1.61, 1.71 and 1.87 ns and hold slack 0.561, 0.577, 0.107
       and 0.121 ns at the four corners, routed (``doc/flow.md``, run of 3f92717 with the
       same bounds as the seventh drawing's).
   * - F5
     - A copy whose PHOK miss did not clear the run counter failed only ``unreachable_target``,
       by chance.
     - moderate
     - New case: 63 PHOK, one miss, then PHOK held; LOCK must rise exactly 67 cycles (64 and
       the pipeline) after PHOK resumes.
     - ``logic``: ``phok_run_after_miss``; the copy that keeps its count over a miss raised LOCK
       4 cycles after PHOK resumed and failed it (``doc/notes/logic-phok-run-after-miss.md``).
   * - F6
     - Four pending rows had nothing failing under them, the plan's missed budgets had no row,
       rows D5, R5, R1 and E1 carried stale figures, two rows were named C1, the README said
       that pending rows make a run end SIGNOFF OPEN, and the datasheet called the settling
       runs' figures transistor figures.
     - moderate
     - The four rows are gone and the jitter, spur and flow budgets have rows of their own; the
       rows above are refreshed from named runs, the second C1 is T1, the README says which
       keys can change the verdict, and the datasheet labels each figure with its run.
     - ``signoff/pending``; this table; ``tests/test_datasheet.py``.
   * - B1
     - A chain four times wider with its enable switches left at one instance lost 11.4% of
       its slope at ss, and widening single devices moved the NB mirror by 9.5%. The
       oscillator's input on VCTRL grew past the filter's C3 of 0.2 pF.
     - serious
     - Every instance is repeated (F2), and the filter's own C3 capacitor is removed, so C3 is
       the oscillator's input and the top wire.
     - ``scripts/vco_chain_dc.py --old 963fe6a compare ss ff``: starving currents within
       1e-9% and slopes within 1e-7% over the VSET span; the loop_filter bench: C3 198.0 fF at
       tt; ``signoff/vco.toml`` SIGNOFF PASS on the seventh drawing, band 0 at ss 1.174 GHz;
       ``tuning`` at the corners and crossings (``doc/crossings.md``); TRIM_K 243 from the tt
       fit.
   * - B2
     - The FD's locked charge, the DAC's DC error and the filter's VSET settling cannot move on
       a drawing, and div2's ratio needs the extracted oscillator.
     - serious
     - pd, fd, bias, loop_filter and ref_buffer are drawn, each with its own configuration and
       row on its extraction: ``pd_lockpoint``, ``fd_charge_error``, ``icp_settle``,
       ``lf_pole_shift`` and ``ref_skew``, and every bench of the models configuration
       simulates their merged extractions. The loop's settling runs set trtol 1, without which
       the drawn ref_buffer's delay scattered by 8 ps a cycle and the starts spread by 17 ps
       (``doc/notes/loop-ref-buffer-step-scatter.md``). The dividers and out_buffer are still
       schematics, which ``signoff/pending`` lists.
     - ``signoff run`` of each block's configuration and of ``signoff/esparl.toml`` in the
       clean-clone runs of d4e66f0 and 9a3b0dc (``doc/datasheet.md``, "Drawn blocks"); the
       schematic against the extraction in ``doc/layout-NAME.md`` for each.
   * - B3
     - At the ss lock point the tuning table's slope read 502 MHz/V by knot gradients and 557
       by an interpolated segment, against the ring's 535.
     - moderate
     - Chord against chord over the check's own two voltages (F3).
     - ``loop``: ``kvco_error_pct`` and ``kvco_signed_pct`` (the chord's
       known answers and a garbled input are in ``tests/test_loop_rules.py``).
   * - B4
     - A longer maximum step in the settling runs was shown on one start at one corner, with
       edges sized for 50 ps.
     - moderate
     - No cut is taken: the settling runs keep their 50 ps step, now at trtol 1. The five short
       configurations run alongside the models configuration in ``.ci/run``.
     - ``doc/signoff-time.md``: clean-clone runs of 8bfa6be and d4e66f0 one after the other on
       one machine (155.6 against 119.5 CPU-minutes, 25 min 21 s against 19 min 28 s).
   * - B5
     - The plan named logic corners outside its own supply range, and no sky130hd Liberty
       exists at 125 C.
     - moderate
     - The files that bound the range are named (1.60 V slow, 1.95 V fast) and the 125 C gap is
       written down.
     - ``flow`` (F4); ``doc/flow.md``.
   * - B6
     - The noise bench's fixed 1 uA gate steps moved a four-times stiffer chain's gates by 0.2
       and 0.9 mV and gave gains 15% off the band table.
     - moderate
     - The steps are 1 uA for each 4 um of NB diode and each 8 um of PB diode, read from the
       simulated netlist (3 uA each on the seventh drawing), and the bench refuses gains whose
       VCTRL gain departs from the band table's Kvco by more than 8%.
     - ``noise`` at every corner (+2.9% at ss on the seventh drawing); a copy with the steps
       held at 1 uA on a four-times chain was refused at +15.2% (``doc/noise.md``);
       ``tests/test_noise.py``.
   * - L5
     - PHOK was sampled on REFCLK at an offset that nothing bounded; NSEL moved one cycle before
       LOCK fell after a CTRL write; ``unreachable_target`` did not watch for unknown outputs;
       ``phase_error_ps`` and the transistor check's rules had no test of known answer; a
       layout test asserted nothing; a hard-coded kit path stood in for ``$PDK_ROOT``; the vco
       comments' E2 figures differed from their note.
     - minor
     - PHOK is taken on REFCLK's falling edge and timed with a 3 ns input delay; NSEL reaches
       its pin only with LOOP_EN low; each of the rest is mended.
     - ``flow``: PHOK's routed setup margin 3.14 to 3.33 ns and hold 4.68 to 5.48 ns;
       ``logic``: ``nsel_waits_for_open_loop`` (it failed on the old RTL,
       ``doc/notes/logic-nsel-before-lock.md``) and ``unreachable_target``;
       ``tests/test_loop_rules.py``, ``tests/test_layout.py``, ``tests/test_dev.py``.
   * - L1
     - A zero-volt probe (``vprobe_fd``) sat between fd and loop_filter in the product's top
       netlist.
     - minor
     - The top connects fd to VC1 directly; the loop bench writes its own copy of the top with
       the probe, and fails unless that top has exactly one fd on VC1.
     - ``tests/test_loop.py``; ``loop``: ``fd_charge_fc`` at every corner.
   * - L2
     - Multi-finger devices in the ring, pd, out_buffer and loop_filter booked every finger's
       diffusion unshared, unlike the kit's own device symbols.
     - minor
     - ``junction()`` and every multi-finger device of vco, pd, out_buffer, loop_filter and
       fd share the inner strips as the kit's symbols do, with the drain on the fewer strips
       (fd's three two-finger mirror devices last: at tt its lead charge moved from 245.2 to
       244.8 fC, fd bench under ``esparl.dev``). At
       tt the pd ripple went from 1209 to 1481 uV (about 1.8 dB of spur) and its lock point
       from -7.0 to -0.8 ps.
     - ``tests/test_spice.py`` (every multi-finger device in ``analog/``; it failed on fd's
       old lines), ``tests/test_layout.py`` (every schematic transistor of the oscillator);
       ``spur`` and ``blocks`` at every corner.
   * - L3
     - The drawing claimed equal ring-node wiring while R1 carried 4.4 fF more.
     - minor
     - Not equalised: on the sixth drawing R1, R2 and R3 carry 27.0, 23.6 and 22.4 fF, the
       extra on R1 mostly to NB, OUT and the rails. Dummy loads on R2 and R3 cost 4.4% of
       band 0 at ss in a trial, so they were not drawn, and the drawing's own text now gives
       these figures.
     - ``doc/vco-extraction.md``; the duty of OUT (50.0 to 50.6%) shows no effect of the
       uneven nodes at the corners and crossings.
   * - L4
     - The cocotb harness counted unknown outputs, but the bench never checked the count.
     - minor
     - Every case fails when the harness has counted an unknown output.
     - ``logic``: every case; ``tests/test_logic_bench.py``.
   * - T1
     - The sign-off had no room for the noise, duty and flow benches and the two circuit
       faults: 171.6 CPU-minutes on this machine, the loop bench 130 of them.
     - serious
     - The drawn oscillator is simulated from the merged netlist; the loop searches for its one
       band with every band sized as the sweep sizes it, and runs only the loop_filter runs
       that it reads; the transistor check carries on from its prerun, whose Kvco a second
       prerun measures; spur searches its bands and drops its enable-off and duty runs; the
       model bench runs only the block runs that the fit reads and builds Icarus once; every
       run uses KLU. The start from REF 8 ns late, which settled 20 ps away when cut 70 cycles
       before its end, acquires at the default tolerance only while the FD acts. Not met
       (*open*): the ratio against 70b5475 and the loop bench's 15 minutes.
     - Clean-clone ``.ci/run`` of 70b5475 and of 0d93bb8, one after the other on this idle
       machine: 180.5 and 169.9 CPU-minutes for the sign-off, a ratio of 0.941 against 0.85;
       29 min 5 s for the whole of 0d93bb8's, every locked row with a bench met at every
       corner; the loop bench 22.1 to 23.0 minutes a corner (``doc/signoff-time.md``,
       ``signoff/pending``). With the noise, duty and flow benches and the two circuit faults,
       the clean-clone run of 1088f2f took 193.8 CPU-minutes and 30 min 49 s, SIGNOFF PASS.
