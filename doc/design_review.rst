Design review
=============

The plan was reviewed before design by reading the requirements and the
plan and working concrete cases through it, without circuit simulation. A
second reading later added four cases (S1 to S4). The table below gives
each finding's failing case, its severity, the fix taken and the test that
covers it. Tests named as later parts are not built yet and stand in
signoff/pending.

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
       (calflag); code spread over mismatch comes with the model
   * - O5, L5
     - One enable registered on the falling edge gates both comparator
       clocks, so B gets a runt strobe of 0.1 to 0.5 ns.
     - medium
     - Each enable is registered on the edge that ends its own strobe, and
       the AND gates are kit cells.
     - strobe counts of the logic bench, a later part; calflag shows both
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
       bench, a later part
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
