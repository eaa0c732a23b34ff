Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each finding below is kept with its failing case, its severity, the change made, and the test or run that covers it. A finding whose test belongs to a part that is not built yet is listed in ``signoff/pending`` under that part.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A reference at 300 MHz (divider bypassed) lets band 0 settle at two periods, and sampling taps 15 and 17 alone reads the lock pattern.
     - serious
     - A third sampler flip-flop on tap 11, so lock needs s11 = 1. The model pairs PFD edges from the state that hold leaves.
     - lock_sampler is built and reads s11 = 1, s15 = 1, s17 = 0 at one period in the loop bench. The logic-bench cases at 250 and 300 MHz and the transistor run of band 0 at 300 MHz come with the logic and the model, and are pending.
   * - DR2
     - A lock point just above vl drops lock after a 2% supply droop, and the restart stops the clocks for microseconds.
     - serious
     - Once locked, wide moves the comparator thresholds out to vmin and vmax.
     - window_comparator switches its ladder with wide. The logic-bench droop case comes with the logic and is pending.
   * - DR3
     - Four independent starving devices give a rise-fall skew sigma twice the delay sigma, so about half of all parts miss the 150 MHz spur row.
     - serious
     - The two inverters of a cell share one starving NMOS and one starving PMOS, and the iq bench reports the spur in each mismatch sample.
     - delay_cell has the shared starving pair. The iq bench (spur_mismatch row) is pending.
   * - DR4
     - A MOS load bank on one node gives about 140 ps of rise-fall difference a cell in a slow band.
     - serious
     - The bank is split over both cell nodes, each half an NMOS load switched to vss with a PMOS load switched to vdd.
     - The line bench prints fall_minus_rise_ps and fall_minus_rise_iq_ps for every band at both trip points. The loop bench prints spur_dbc.
   * - DR5
     - PFD and sampler pins directly on taps 0, 15, 16 and 17 slow cells 15 and 16 and give a 300 MHz spur of about -29 dBc.
     - serious
     - Every tap drives the next cell, one combiner input or dummy, and one unit tap inverter. The PFD and sampler see only tap inverters, and the line is folded.
     - delay_line carries equal tap loads. The loop bench prints spur_dbc at each corner. Per-tap spacing in the iq bench is pending.
   * - DR6
     - The transistor loop needs 40 to 65 reference cycles to settle and hold, not the 50 ns once planned.
     - serious
     - The loop run is sized from the loop gain and its CPU time is measured before anything is built on it.
     - The loop bench runs 40 reference cycles and checks that the per-cycle error has settled within 2% of its first value and held for 16 cycles. It prints the CPU time of its preset and of its closed-loop transient, and the README records them. The comparison of one-transient and full-search quadrature errors comes with the iq bench and is pending.
   * - DR7
     - Sixteen logic cycles a band are shorter than the slew of vctrl from vdd into the window, so band 0 is reported too slow.
     - serious
     - The search runs the pump at its highest trim, steps the band on vc_lo at once, and takes vc_hi as final only after a second settling count.
     - The model's cold start at both rates comes with the model and the logic, and is pending.
   * - DR8
     - A pump current that tracks the line spreads the loop gain beyond the 2.35:1 bandwidth window.
     - serious
     - The pump current comes from the constant-gm bias on rppd.
     - bias is a constant-gm reference. The bandwidth rows come with the model and are pending.
   * - DR9
     - Search decisions at thresholds that vctrl approaches slowly end in a false calibration failure.
     - moderate
     - Band limits are taken at the trip points that vctrl meets coming down from vdd, with 1 ps a cell of margin in the coverage rows.
     - The line bench measures the comparator's trip points coming down from vdd. The logic-bench cases come with the logic and are pending.
   * - DR10
     - A stopped reference leaves DN on and the lock flag set.
     - moderate
     - ref_monitor drops ref_ok after 100 ns without an edge, which asserts hold in the macro and resets the logic.
     - ref_monitor is built and gates hold in rivulet_quad. The recorded gap run and the logic-bench case are pending.
   * - DR11
     - The bandwidth rows leave out bands used only at 125 MHz.
     - moderate
     - The rows cover every band at each rate whose range holds that period.
     - A model unit test with a planted wrong table entry comes with the model and is pending.

A second reading of the plan added two cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Static phase error over mismatch
     - The 10 ps budget for UP/DN mismatch allows only 4% mismatch with a 250 ps reset pulse, and the loop bench runs one nominal transient per corner, so the row can pass while many parts miss it.
     - serious
     - The project's own row static_phase_offset_mismatch holds the PFD and pump offset to 40 ps in each of 20 fixed-seed mismatch samples at every corner.
     - The offset bench finds, in each sample, the tap 0 to tap 16 offset at which the PFD and pump deliver no net charge. The case holds: in the clean-clone sign-off run the offset is 27 ps at tt without mismatch and the worst of 20 samples is 69.9 ps (schematic), so the row is open on the pending list.
   * - Model agreement blind to loop gain
     - Agreement as the largest difference of two decaying errors accepts a transistor loop gain 40% below the model's, which moves the bandwidth out of its row unseen.
     - serious
     - The model comparison will also fit the per-cycle gain g to the transistor settling run, hold it within 20% of the model's g, and scale the reported bandwidths by the fitted ratio at that corner.
     - The loop bench already prints loop_gain, fitted to its settling run. The comparison comes with the model and is on the pending list.
