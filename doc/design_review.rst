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

A second review read the first transistor loop as a designer would, with short single-block runs at tt to confirm each case. It replaced the fix of DR8 by that of DR18.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR12
     - Cell 0 is driven by the sharp edge of the ref pin, so tap 0 alone carries 21 ps of fall-minus-rise and the 150 MHz spur on I is -24 to -27 dBc.
     - serious
     - The macro's input buffer drives a front cell, identical to the others and equally loaded, which drives cell 0.
     - The line bench prints tap 0's fall-minus-rise referred to the ref pin. The loop and iq benches print the spur on I at every corner.
   * - DR13
     - Unequal stages and source nodes in the cell give a fall-minus-rise that follows the P to N ratio, up to 7.6 ps a cell at slow.
     - serious
     - Identical stages, equal node loads and equal source-node capacitance, with no diode-ratio trim. The starving pair stays shared.
     - The line bench prints every tap's fall-minus-rise at every band and both trip points, at every corner.
   * - DR14
     - The combiner's rising-input path is 12 ps slower than its falling-input path, and the gap drifts with the P to N ratio.
     - serious
     - Both polarities of every combiner input pass devices of the same types.
     - The iq bench prints each combiner input's rising-minus-falling delay at every corner.
   * - DR15
     - The hold device in the pump's output path has no match in the dump path and the source node steps 16 mV between steering states, so an overlapped pair leaves 1.15 fC, 27 ps of static offset.
     - serious
     - A dummy hold device in the dump path, equal switch drops, a nulled dump-buffer offset and a small source node.
     - The pump bench prints the charge of an overlapped UP and DN pair at 150, 300 and 600 ps, with its intercept and slope.
   * - DR16
     - Narrow steering switches on an 85 fF source node spread the offset to about 70 ps in the worst of 20 samples.
     - serious
     - Wide, short steering switches on a small source node, and sources in strong inversion with long channels.
     - The offset bench's 20 samples at every corner, held by the project's row static_phase_offset_mismatch.
   * - DR17
     - About 1 pF of decoupling on vcn and vcp, driven through small diodes, puts two poles at 10 to 20 MHz and the slow loop rings.
     - serious
     - vcn and vcp come from a low-impedance replica bias with little decoupling, so both poles lie at or above 100 MHz at slow.
     - An AC bench of line_bias loaded by the line at every corner (``make line-bias-ac``), the pole in the model, and the loop bench's overshoot.
   * - DR18
     - With a fixed pump current the loop gain runs from 0.068 at tt to about 1 at slow, against a window of 0.080 to 0.188.
     - serious
     - The pump current mirrors the line's starving current, and line_bias degenerates its input device with rppd, so g = k T g_m / C depends on R, C and the mirror ratio k, which trim sets.
     - The loop bench's fitted gain, and the model's bandwidth rows at the ends and middle of every band at every corner.
   * - DR19
     - The loop bench spent 6 to 13 CPU minutes on its preset, whose secant on delay landed 106 to 770 ps from its target, released hold at an arbitrary time and assumed its constants.
     - moderate
     - The preset runs a secant on 1/delay from line runs of two periods, hold falls on a logic clock edge, and trip points, filter capacitance and pump current are measured in the same run.
     - The CPU time that the loop bench prints at every corner.
