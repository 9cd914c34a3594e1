Design review
=============

The plan was reviewed before design by reading the requirements and the
plan and working concrete cases through it, without circuit simulation. A
second reading later added four cases (S1 to S4), and a review of the
first cut, read from its netlists, decks and waveforms, added R1 to R7.
A second review, of the second and third landings and of the revised
plan, added R8 to R12 and P1 to P5. A third review, of the fourth to
sixth landings, added R13 to R16. The table below gives each finding's failing case, its severity, the fix
taken and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1, L2, B3
     - A directly cross-coupled pair with fixed tails shows -1/R_tail at DC
       (-7 to -45 uS), so the loaded OTA latches open loop and the closed
       loop gains 0.3 to 1.8 % error.
     - high
     - Gates AC-coupled through MIMs (a about 0.92 in the cell designer's schematic runs, not in CI), refreshed to a replica
       vgb in S0, tails cascoded. The in-cycle conductance is still far
       above budget (Design failures, section 12).
     - ol (dc_gain, gain sign at +-0.5 V) and top (function) at every
       corner
   * - O2, L1, B3
     - In S2 one gate sits low, and at slow the tail keeps 0.07 to 0.15 V
       and loses current that moves the step by 5 to 47 mV.
     - high
     - AC coupling with vgb tracking Vth lifts the sources.
     - top at slow (function) and the row cell_tail_headroom (tail stack
       at the S2 final state, every corner)
   * - O3
     - About 20 fC of kickback per strobe moves the output by 3.4 mV in the
       settling window.
     - medium
     - Strobes only in trial cycles, neutralised input pair, 5 pF on vthr.
     - row quiet_after_done (top); cmp prints kick_fc
   * - O4
     - Decisions 3.125 ns apart can read a 3 % peak as 1.3 %, and offsets
       move the effective threshold from 0.8 to 5.3 %.
     - high
     - Two step cycles per trial, the second delayed (see S3), and an
       error budget for the window.
     - rows thr_margin (top), late_delay_min and late_delay_max
       (calflag); code spread over offsets in the model records
   * - O5, L5
     - One enable registered on the falling edge gates both comparator
       clocks, so B gets a runt strobe of 0.1 to 0.5 ns.
     - medium
     - Each enable is registered on the edge that ends its own strobe, and
       the AND gates are kit cells.
     - strobe counts of the logic bench (logic_bench); calflag shows both
       comparators deciding
   * - L3
     - With a high second pole nothing overshoots, and static errors can
       flag every trial at slow, so the code sticks at 0.
     - medium
     - The window budget with a printed margin.
     - row thr_margin at every corner
   * - L4
     - The plan did not say what happens after done, so the step could be
       measured at code 0.
     - high
     - cal_en sampled at reset release, code loaded at done and held, then
       cycles on the signal inputs.
     - top (code-0 and calibrated steps, speedup); held code in the logic
       bench (logic_bench)
   * - B1
     - A single-cascode OTA with a 400 kOhm sense cannot reach 60 dB.
     - high
     - Gain-boosted PMOS cascodes with a folded auxiliary amplifier per
       side, 1 MOhm sense.
     - ol at every corner
   * - B2
     - A fold pole below about 250 MHz lets the 3 % search keep codes that
       ring, and 0.1 % settling is slower than at code 0.
     - high
     - Fold pole of at least 650 MHz (1.07 to 1.6 GHz in the OTA designer's schematic runs of fc_ota alone, not in CI).
     - loop (pm_cal, pm_above, ugf_mhz); the model comparison is a later
       part
   * - B4
     - Latch devices bring the comparator offset to 3 to 3.5 mV, so a
       30-sample sigma can exceed 4 mV.
     - medium
     - 8 um2 input devices and 1 um2 latch devices.
     - cmp with 30 mismatch samples (cmp_offset)
   * - B5
     - The OTA and CMFB tails have 0.07 V of margin with the input at
       1.0 V in reset.
     - medium
     - lvt input pairs, tail Vdsat 0.11 V at slow (OTA designer's schematic runs, not in CI).
     - offset and cmfb at slow
   * - S1
     - No run makes the comparator flag, so a dead strobe or a stuck
       comparator still ends at code 14 and passes every row.
     - high
     - A calibration run with vthr lowered to 1.24 V in the b3 and b1
       trials only.
     - rows cal_flags_code (code 4), cal_flags_a, cal_flags_b (calflag)
   * - S2
     - ngspice starts .ac and .noise from a new operating point, where the
       AC-coupled cell gates either float or sit behind the refresh
       resistance, so the cell cancels little in the loop runs.
     - high
     - Every .ac and .noise run opens the refresh switches and holds each
       cell gate through a 1 GH bench inductor at its S2 voltage, which
       loop reads from a transient in the same run and ol computes from
       the gate coupling measured in the same deck.
     - loop (held operating point within 10 mV of the transient, and its
       check that the cell capacitance follows the code) and ol
   * - S3
     - Launching the second step half a period later repeats the same
       decision instants, so a 4 % overshoot can fall between strobes.
     - high
     - The second cycle's S2 make edges pass through a kit-cell delay chain
       of about a quarter period, strobes stay on the clock edges.
     - rows late_delay_min and late_delay_max at every corner (calflag)
   * - S4
     - No bench checks the booster loops, so a nearly unstable inner loop
       passes the main-loop rows.
     - medium
     - Booster mirror and gate capacitance sized for margin (70.9 to 75.6 degrees in the boost bench, schematic, CI run of commit 60129c9).
     - boost (booster phase margin in reset and at both output extremes)
   * - R1
     - The first cut's cell tails gave -11.7 to -20.9 uS per side even in
       the S0 state (a tail near 53 kOhm against 2 MOhm planned), because
       the tail cascode bias put the tail sink in triode. In S2 the
       high-gate device also left saturation, the cell lost most of its
       cancellation in the linear part of the settling, and the tail stack
       missed its row at two crossings.
     - high
     - Wide pair (120/0.25), tail cascode (360/0.75) and tail sink (480/1)
       at 125 uA, each near 0.065 V of Vdsat; a tail cascode bias from a
       diode that leaves the sink 65 to 100 mV above its Vdsat; vgb from a
       replica of the pair, cascode and sink at a fifth of the current,
       whose source a follower holds near 0.45 V, the S0 source level that
       keeps both S2 sides saturated at every corner (Design failures,
       section 26). The row cell_tail_headroom (a tail stack of at least
       300 mV, the first plan's headroom line, sized for devices near 0.15 V
       of Vdsat) is replaced by cell_sat and cell_g_s2. cell_sat holds every
       cell device that carries current at least 50 mV inside saturation at
       the S2 final state, which fails exactly when a tail device loses its
       impedance, and cell_g_s2 bounds the conductance that such a loss
       would add. The top bench still prints the stack as tail_vds_mv.
     - rows creep (top), cell_g_s0, cell_g_s2 and cell_sat (loop), every
       corner; the loop and top benches at X1 to X5 (doc/crossings.rst)
   * - R2
     - loop tied each output to its summing node at DC, so its .ac and
       .noise judged the S0 state, and ol's +-0.5 V cases held the cell
       gates at vgb.
     - high
     - loop runs its own calibration one cycle past done, holds the
       outputs through series sources and each cell gate and off plate at
       its S2 voltage from that transient, and fails when the .ac
       operating point differs from it by more than 10 mV. ol holds the
       gates at their S2 voltages in its +-0.5 V cases.
     - loop (pm_cal, pm_above, noise and the cell rows) and ol, every
       corner
   * - R3
     - The MSB trial fell in the power-up tail of the output common mode,
       the common mode overshoots by 6 to 8 mV where the strobes fall, and
       thr_margin was read at the cycle's end. At slow a false flag cleared
       b3 and the search ended at code 6.
     - high
     - Six warm-up cycles (calibration done 1.424 us after release), a
       0.5 MOhm sense and 0.25 pF on vgb, so the start-up tail is gone
       before the MSB trial; dummy comparators on outn; thr_margin taken
       at the strobe instants of the trials that flagged nothing. The
       common-mode overshoot in S2 is not reduced: a faster CMFB mirror,
       larger sense bypass capacitors and more fold current were tried in
       schematic runs outside CI and none took more than 2.5 mV off the
       peak without raising the static common-mode error. A differential
       comparison was not taken, so the architecture is unchanged.
     - rows thr_margin, cm_warm and speedup_corners (top, every corner),
       speedup_samples (top, 16 fixed-seed mismatch samples of the whole
       calibration at tt)
   * - R4
     - The comparator sigma was 3.56 mV against 4 mV with about 13 %
       standard error, and only outp carried the comparators' load.
     - medium
     - Pair 24/0.5 with neutralisers at 7/8 of it, latch 12/0.25 and
       8/0.15, which also cures a false decision at slow (Design failures,
       section 15). Two dummy comparators, clocked as the real ones, load
       outn.
     - cmp with 30 mismatch samples (cmp_offset) and its decide_ns; top
   * - R5
     - The array ended before the loop rang, and no record showed settling
       and overshoot against code.
     - low
     - The model's code sweep (make records) gives settling, overshoot and
       phase margin at every code and corner. Extending the cell past code
       15 along its top four codes, the first code that overshoots by 3 %
       lies at 32 (slow) to 43 (fast), so the search never meets the ring
       boundary inside the array at a corner.
     - Model records, sections 1 and 2 (signoff sim of 242445b), and the
       datasheet's plot of settling and overshoot against code
   * - R6
     - Deck text for the calibration, loop, CMFB and booster benches lives
       in Python.
     - low
     - The deck bodies are plain decks (benches/loop_cal.sp, loop_ac.sp,
       cmfb.sp, boost.sp) with fill lines that the commands fill with the
       includes and the altered lines. The model bench's decks follow the
       same form.
     - tests/cases/test_loop.py and test_stability.py (fill lines, written
       columns); the loop, cmfb and boost figures at tt were identical
       before and after the move
   * - R7
     - The speedup's code-0 reference was taken 266 ns after power-up,
       while the common mode still drifted, and the row's margin may have
       been the drift's.
     - high
     - The calibration now runs from the first release, and the code-0
       step is the first cycle after a second reset, long after power-up
       and after a reset as the calibrated step is. On the first cut's
       cell this gave 12.97 % at tt (signoff sim of commit d9a9516, top,
       tt, schematic), which the cell redesign of R1 recovered.
     - rows speedup, speedup_corners and speedup_samples (top)
   * - R8
     - The output common mode dipped 14.9 mV (tt), 20.0 mV (slow) and
       10.5 mV (fast) in the first 10 ns of every S2, 11.1 to 42.6 mV over
       the 16 tt samples, and samples 6 and 12 missed the speedup.
     - high
     - Source found in probe runs of samples 6 and 13 beside the nominal
       run: the fold cascode MPC2 was cut off in slewing because the fold
       source was 4 % low and the tail gave more current as its drain
       rose (Design failures, section 32). Fold sources now 1 mA, sinks
       600 uA, the tail cascoded (MTC with its own bias), booster pairs
       16 um and mirrors 4 um. Estimated wire loads on the OTA and CMFB
       nodes went in first (P4).
     - rows cm_dip and overshoot_cal (top, every corner), cm_dip_samples,
       overshoot_samples and speedup_samples (16 tt samples in CI); the
       slow and fast records of make samples (doc/samples.rst)
   * - R9
     - The 3 % search flags nothing up to code 15, so an overshoot between
       0.1 and 3 % would slow the step unseen.
     - medium
     - The top codes are damped by design (R8), and the datasheet's
       calibration section says where the search acts and where it does
       not. The transistor code sweep at three corners belongs to the
       drawn OTA's part and is not built yet.
     - rows overshoot_cal (every corner), overshoot_samples (16 tt
       samples), the crossings' top runs (doc/crossings.rst) and the slow
       and fast sample records
   * - R10
     - The gain error was 0.248 % at X1 and 0.220 % at X3 against the
       0.2 % aim, the ncap_load cascode in triode at 1.25 V.
     - medium
     - bias_gen mirrors M20, M21 and M24 and ncap_load M1 to M4 widened
       (commit 6eaddb5).
     - the gain error that top prints at every corner (an aim, held by no
       row) and the crossings (doc/crossings.rst)
   * - R11
     - The calibration ended at 1.424 us against 1.5 us while the first
       trial's common mode was within 0.15 mV of the last.
     - low
     - cm_warm tightened to 0.5 mV. Five warm-up cycles left 1.3 mV at
       slow, so six stay and the 1.25 us aim is not reached (Design
       failures, section 36).
     - rows cm_warm and cal_time (top, every corner) and the crossings
   * - R12
     - The drawn core's source nets differed by 8 % and its tail nets by
       11 %.
     - medium
     - Source, tail and tail-cascode routing mirrored about the core's
       axis (Design failures, section 35).
     - make pairs (in make test) fails when a pair of extracted nets
       differs by more than 2 %; the pairs are listed in the datasheet's
       layout section
   * - P1
     - A dip bound set on the nominal run cannot hold in every sample.
     - high
     - The aim was set on the worst sample at slow (10 mV). The tt samples
       run in CI; slow and fast run in make samples with a generated
       record.
     - cm_dip_samples (tt, CI) and doc/samples.rst (slow and fast)
   * - P2
     - A common-mode overshoot at the strobes eats the calibration window.
     - medium
     - The dip and its overshoot were removed at the source (R8).
     - row thr_margin_samples (at least 4 mV in each tt sample) and
       thr_margin in the slow and fast records
   * - P3
     - A common-mode loop near the differential crossover with 45 degrees
       is not reachable with the old poles.
     - medium
     - The common-mode loop was not retuned, since the dip was removed
       where it arose and the dip rows hold. Its crossover is given as a
       ratio to the differential crossover in the datasheet.
     - row cmfb_pm (cmfb, every corner, with its crossover printed) and
       the crossings
   * - P4
     - fc_ota and cmfb_amp carried no wire loads, and the drawn comparator
       had no systematic-offset or kickback row.
     - medium
     - Estimated wire loads on the fold nodes, cascode gates, booster
       nodes, sinks and sense node (commit 8439747); each booster's pair
       and mirror on the matching list; strongarm drawn and extracted.
     - signoff/strongarm.toml (systematic_offset, every corner, with its
       planted layout fault) and the row cmp_kick (cmp, every corner)
   * - P5
     - The top bench fills the CI run.
     - low
     - The warm-up could not be cut (R11); sample sets beyond the tt
       sixteen run as make samples outside CI.
     - the CI wall time recorded in the datasheet with the run
   * - R13
     - The common-mode loop kept 48.6 to 48.9 deg at fast and X1 against
       its 60 deg design target, with the drawn fc_ota and cmfb_amp still
       to add capacitance.
     - medium
     - cmfb_amp's load mirror cut to 8/1 (its pole near 400 MHz) and a
       750 kOhm RB from the sense node to vcm, which halves the sense
       network's lag. A flat divider (140 kOhm) gave 69 deg but
       multiplied the CMFB offsets into a 7 to 9 mV output common-mode
       sigma (Design failures, sections 41 and 43).
     - rows cmfb_pm (45 deg) and cmfb_pm_design (60 deg) at every corner,
       X1 to X5 in doc/crossings.rst, doc/cmfb_loop.rst for the budget
   * - R14
     - cmc slewed up through a 2.5 uA diode after power-up, so the output
       common mode took 0.44 us at slow and the calibration kept 5 % of
       its time limit.
     - medium
     - A start-up switch shorts cmfb_amp's lag resistor while the CMFB
       pair is far from balance, and bias_gen's tail biases start with
       followers. After the 1 us ramp it settles within 0.1 us at tt,
       slow and fast.
       After a 10 ns ramp the common mode still takes 0.24 to 0.34 us,
       against the 0.2 us row, which is pending (Design failures,
       section 42).
     - rows startup (1 us), startup_fast (0.2 us, pending), cm_warm and
       cal_time at every corner
   * - R15
     - vgb and the cell gates rose to and above the supply after a 10 ns
       ramp (gp 2.03 V at 1.7 V), because the tail biases of the vgb
       replica started last and the output common mode rose while the
       gates floated.
     - high
     - Followers charge tailbias and tailcas while a detector sees
       tailbias low, M35 holds vgb low in that time, and the common-mode
       start-up of R14 keeps the outputs down (Design failures,
       section 38).
     - rows gate_power_up (top) and gate_power_up_ramps (startup, 1 us
       and 10 ns ramps) at every corner
   * - R16
     - The cell stepped by -57.4 fF per code at tt against -100 fF, and
       the speedup was 16.87 % at fast and 15.51 % at X1.
     - medium
     - The gate load was the largest loss, so the pair was narrowed to
       80 um and the coupling MIMs grown to 0.35 pF (coupling ratio 0.66
       to 0.77), giving -66.6 fF at tt. The -75 fF aim broke
       cell_g_s2, since the source swing in S2 is bounded by headroom
       (Design failures, section 39). ncap_core was redrawn.
     - row speedup_corners raised to 20 %, cap_step on the extracted
       core, cell_step_ff printed by the loop bench at every corner
   * - R17
     - Documents claimed code 14 on every chip, and the dip rows at any
       input level; the threshold as wired with the common-mode offset,
       and a 1.25 V reset, break them.
     - low
     - Datasheet, README and model records restated.
     - documents only
