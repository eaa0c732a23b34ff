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
     - The logic-bench cases at 250 and 300 MHz end in a too-fast failure with the rate flag on every corner's parameters, through the rate check of the case "Doubled reference at fast" below. ``make doubled-reference`` released band 0 at 300 MHz on transistors at tt with the line at 4.69 ns. Its eleven pulses were UP pulses of 1342 to 1373 ps, about D - T, not the model's DN pulses of 2T - D (1949 ps), so the transistors paired tap 16 with the earlier reference edge. vctrl stayed at vdd, s11 read 1 and the lock pattern 0. The difference from the model is on the pending list.
   * - DR2
     - A lock point just above vl drops lock after a 2% supply droop, and the restart stops the clocks for microseconds.
     - serious
     - Once locked, wide moves the comparator thresholds out to vmin and vmax.
     - The logic-bench cases droop_after_lock and droop_after_drift hold lock with no loss event.
   * - DR3
     - Four independent starving devices give a rise-fall skew sigma twice the delay sigma, so about half of all parts miss the 150 MHz spur row.
     - serious
     - The two inverters of a cell share one starving NMOS and one starving PMOS, and the iq bench reports the spur in each mismatch sample.
     - delay_cell has the shared starving pair. The iq bench prints the spur in every sample at every corner, and the spur_mismatch row is open.
   * - DR4
     - A MOS load bank on one node gives about 140 ps of rise-fall difference a cell in a slow band.
     - serious
     - The bank is split over both cell nodes, each half an NMOS load switched to vss with a PMOS load switched to vdd.
     - The line bench prints fall_minus_rise_ps and fall_minus_rise_iq_ps for every band at both trip points. The loop bench prints spur_dbc.
   * - DR5
     - PFD and sampler pins directly on taps 0, 15, 16 and 17 slow cells 15 and 16 and give a 300 MHz spur of about -29 dBc.
     - serious
     - Every tap drives the next cell, one combiner input or dummy, and one unit tap inverter. The PFD and sampler see only tap inverters, and the line is folded.
     - delay_line carries equal tap loads, and the drawn line folds so that taps 0, 11, 15, 16 and 17 lie together. Its extraction gives each node about 17 fF of wiring, with 17.4 fF on tap 0 and 19.5 fF on tap 10 at the fold (delay line layout note). The iq bench prints the tap spacing in every sample, and the loop bench the spur at each corner, both on the extracted line.
   * - DR6
     - The transistor loop needs 40 to 65 reference cycles to settle and hold, not the 50 ns once planned.
     - serious
     - The loop run is sized from the loop gain and its CPU time is measured before anything is built on it.
     - The loop bench runs the two-run form and prints its CPU time. ``make iq-search`` compared the one-transient quadrature error with a per-sample search on three tt samples of the first iq bench, with a largest difference of 0.092 deg on the schematic line and 0.026 deg on the extracted line.
   * - DR7
     - Sixteen logic cycles a band are shorter than the slew of vctrl from vdd into the window, so band 0 is reported too slow.
     - serious
     - The search runs the pump at its highest trim, steps the band on vc_lo at once, and takes vc_hi as final only after a second settling count.
     - The model bench's cold start at both rates and three corners, 0.65 to 1.58 us.
   * - DR8
     - A pump current that tracks the line spreads the loop gain beyond the 2.35:1 bandwidth window.
     - serious
     - The pump current comes from the constant-gm bias on rppd.
     - Superseded by DR18.
   * - DR9
     - Search decisions at thresholds that vctrl approaches slowly end in a false calibration failure.
     - moderate
     - Band limits are taken at the trip points that vctrl meets coming down from vdd, with 1 ps a cell of margin in the coverage rows.
     - The line bench measures the comparator's trip points coming down from vdd. The logic-bench cases lock_near_upper_slow and lock_near_lower_125 lock.
   * - DR10
     - A stopped reference leaves DN on and the lock flag set.
     - moderate
     - ref_monitor drops ref_ok after 100 ns without an edge, which asserts hold in the macro and resets the sequencer and the macro controls. The register block keeps its settings through the gap (DR23).
     - The logic-bench cases stopped_reference and its change of rate relock. ``make reference-gap`` stopped the reference for 1 us on transistors at slow and fast: ref_ok fell 183 and 62 ns after the last edge, which resets the logic and drops locked, and vctrl ended within 0.01 mV of vdd.
   * - DR11
     - The bandwidth rows leave out bands used only at 125 MHz.
     - moderate
     - The rows cover every band at each rate whose range holds that period.
     - A model unit test plants code 15 on band 3, used only at 125 MHz, and the bandwidth figure leaves its window.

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
     - The offset bench finds, in each sample, the tap 0 to tap 16 offset at which the PFD and pump deliver no net charge. After DR15 and DR16 the worst of 20 samples is 17.8, 22.8 and 13.2 ps at tt, slow and fast (schematic, clean-clone CI run).
   * - Model agreement blind to loop gain
     - Agreement as the largest difference of two decaying errors accepts a transistor loop gain 40% below the model's, which moves the bandwidth out of its row unseen.
     - serious
     - The model comparison will also fit the per-cycle gain g to the transistor settling run, hold it within 20% of the model's g, and scale the reported bandwidths by the fitted ratio at that corner.
     - The project's row loop_gain_share holds the transistor gain to 80 to 120% of the model's, fitted from the second pair of the ten-cycle transistor run.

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
     - The line bench prints tap 0's fall-minus-rise referred to the ref pin (worst 9.0, 11.8 and 14.6 ps at tt, slow and fast). The loop and iq benches print the spur on I at every corner, and both spur rows are still open at fast.
   * - DR13
     - Unequal stages and source nodes in the cell give a fall-minus-rise that follows the P to N ratio, up to 7.6 ps a cell at slow.
     - serious
     - Identical stages, equal node loads and equal source-node capacitance, with no diode-ratio trim. The starving pair stays shared.
     - The line bench prints every tap's fall-minus-rise at every band and both trip points, at every corner. Single cells reach 10.6, 16.7 and 21.5 ps at tt, slow and fast against 0.5 ps, so the case stays open.
   * - DR14
     - The combiner's rising-input path is 12 ps slower than its falling-input path, and the gap drifts with the P to N ratio.
     - serious
     - Both polarities of every combiner input pass devices of the same types.
     - The iq bench prints each combiner input's rising-minus-falling delay and its mean at every corner. On the merged design the mean over 20 samples is +13.5, +18.2 and +16.6 ps at tt, slow and fast, against 2 ps, so the case stays open, and the random part (sigma 6.6 to 8.4 ps a tap) keeps the spur_mismatch row open.
   * - DR15
     - The hold device in the pump's output path has no match in the dump path and the source node steps 16 mV between steering states, so an overlapped pair leaves 1.15 fC, 27 ps of static offset.
     - serious
     - A dummy hold device in the dump path, equal switch drops, a nulled dump-buffer offset and a small source node.
     - The pump bench prints the charge of an overlapped UP and DN pair at 150, 300 and 600 ps, with its intercept and slope. The intercepts are 1.09, 2.70 and 0.60 fC against 0.1 fC, so the case stays open, although the offset row is met.
   * - DR16
     - Narrow steering switches on an 85 fF source node spread the offset to about 70 ps in the worst of 20 samples.
     - serious
     - Wide, short steering switches on a small source node, and sources in strong inversion with long channels.
     - The offset bench's 20 samples at every corner, held by the project's row static_phase_offset_mismatch.
   * - DR17
     - About 1 pF of decoupling on vcn and vcp, driven through small diodes, puts two poles at 10 to 20 MHz and the slow loop rings.
     - serious
     - vcn and vcp come from a low-impedance replica bias with little decoupling, so both poles lie at or above 100 MHz at slow.
     - An AC bench of line_bias loaded by the line at every corner (``make line-bias-ac``, lowest pole 101.6 MHz at slow on the range-repaired line_bias), the pole in the model, and the loop bench's overshoot (0% at every corner).
   * - DR18
     - With a fixed pump current the loop gain runs from 0.068 at tt to about 1 at slow, against a window of 0.080 to 0.188.
     - serious
     - The pump current mirrors the line's starving current, and line_bias degenerates its input device with rppd, so g = k T g_m / C depends on R, C and the mirror ratio k, which trim sets.
     - The loop bench's fitted gain (0.114, 0.075 and 0.223 at tt, slow and fast, against 0.121, 0.078 and 0.174 in the model), and the model's bandwidth rows at every band's lock points at every corner, 3.08 to 3.32 MHz at tt and 4.31 to 4.75 MHz at fast, but 1.40 to 2.11 MHz at slow since the range repair (DR21). The slow bandwidth and the fast corner's gain share of 128% are open, both in the clean-clone run.
   * - DR19
     - The loop bench spent 6 to 13 CPU minutes on its preset, whose secant on delay landed 106 to 770 ps from its target, released hold at an arbitrary time and assumed its constants.
     - moderate
     - The preset runs a secant on 1/delay from line runs of two periods, hold falls on a logic clock edge, and trip points, filter capacitance and pump current are measured in the same run.
     - The CPU time that the loop bench prints at every corner, 13.8, 14.6 and 12.8 minutes in the two-run form in the clean-clone run.

The second cut added one case that the plan's arithmetic had missed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Doubled reference at fast
     - Band 0 at fast spans about 183 to 279 ps a cell, so a reference at 250 or 300 MHz locks at one period, s11 reads 1, and DR1's sampler cannot tell it from a true lock.
     - serious
     - ref_monitor checks every reference period against one of two rppd and cap_cmim ramps, compared with a threshold near 2/3 vdd at the next rising edge, and drives a new output ref_fast. A synchronised ref_fast held for four logic cycles in hold, search or lock ends in a too-fast calibration failure with status bit 7 set. No band plan serves instead, because no band 0 can both cover 415.6 ps at slow and stay above 250 ps at fast.
     - The project's row reference_rate_limit holds the limit between 4.0 and 6.667 ns at every corner (model bench). The logic-bench cases doubled at 250 and 300 MHz on every corner's parameters, doubled_in_lock and unreachable_scaled, and the reset test with ref_fast driven. The row reference_rate_release at every corner. The rate bisection at the four crossings (4.40 to 5.84 ns) was run outside CI, and the limit's spread over mismatch has not been run on the two-ramp check.

A third review read the schematic loop at tt, slow and fast, the line at both ends of the temperature range, and the logic closed around the model in cases that the logic bench did not yet hold. A further review of the changed plan added DR25 to DR30. DR20 and DR25 to DR29 belong to the edge calibration. It is built, with three departures from the plan that its measurements forced: the duty code has 7 bits, the two codes are searched in a coarse and a narrowed pass with the duty fed forward from the balance, and the arbiters take taps 8 and 16 from the line's own dummy combiner stages. The duty corrector's rows stay open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR20
     - The shared source nodes make each cell's fall-minus-rise follow the P to N current ratio (about 1 to 1.6 ps a cell for each per cent), so the falling-made edges of tap 16 arrive 177 ps early at fast and 66 ps late at slow.
     - serious
     - A 6-bit equal-share P/N balance trim in line_bias, set by calibration from bang-bang edge samplers on the line.
     - ``make line-balance`` gives the balance code that nulls the mean fall-minus-rise over cells 0 to 7 at every band and trip point (43.5 to 47.4 at tt, 37.4 to 44.0 at slow, 52.1 to 54.4 at fast) and up to 1.23 ps a cell a code, so the residual at the nearest code reaches 0.62 ps and case/line_fall_minus_rise stays on the pending list. The spur rows take the calibration's codes in the iq and loop benches.
   * - DR21
     - At ss, 1.14 V and -40 C no band holds 150 MHz (band 0 at 520.0 ps at the upper trip point on the extracted line, 442.9 ps even with vctrl at vdd), and at ff, 1.26 V and 125 C band 7 falls below 501 ps.
     - serious
     - line_bias's V-to-I puts back its follower's threshold from a matched replica, takes out a current that rises with supply and falls with threshold, and keeps its follower fast at the bottom of the window with a standing current. The window of each band now spans 35 to 53% of overlap.
     - The cover bench at -40 and 125 C at every corner gives a fastest band of 348.8 ps at ss, 1.14 V and -40 C and a slowest of 568.7 ps at ff, 1.26 V and 125 C, both its worst, and the line bench an overlap of 35.3 to 53.1% (clean-clone run). line_bias's lowest pole is 101.6 MHz at slow (``make line-bias-ac``). The bandwidth after trim at slow falls to 1.40 MHz and stays open.
   * - DR22
     - A change between 150 and 125 MHz in lock breaks the lock pattern for only 4 to 11 reference cycles, under the loss count, and the loop rests in its old band outside the search window.
     - serious
     - A break in the lock pattern followed by a lock point outside the search window starts a new search. The logic checks the window by dropping wide for four logic cycles after a break and every 64 cycles.
     - The logic-bench cases rate_change and rate_change_outside in both directions on every corner's parameters.
   * - DR23
     - ref_ok low resets the whole logic, so the host's control word and the loss record are lost.
     - moderate
     - ref_ok low resets the sequencer, the synchronisers and the divider. The register block has its own reset from rst_n and records a gap in a sticky bit of the events register.
     - The logic-bench case reference_gap writes registers, stops the reference for 1 us and reads them back with the gap recorded. The reset test starts from a true power-on reset and then stops the clock for a gap.
   * - DR24
     - The transistor loop gain at fast is 37% above the model's, untraced.
     - serious
     - Four candidates measured side by side at fast. The line's answer to a vctrl step and the kickback on vcn and vcp account for none of the excess. Pulse pairs from the PFD carry 10 to 17% more charge than the static pump current near zero error, and the model now takes that excess at every corner from a pulse deck in its block measurements. The gain fit starts at the third pair.
     - The project's rows loop_gain_share and model_agreement at every corner. In the clean-clone run the gain share is 94.3, 96.1 and 128.3% and the model error 20.6, 3.1 and 24.0% at tt, slow and fast, and both rows stay open with their attempts in the design failures.
   * - DR25
     - A flip-flop sampler's setup time lands on the falling-made edges.
     - serious
     - Arbiters of cross-coupled NAND gates with metastability filters, each followed by a latch that holds its decision for the logic.
     - The edge bench at every corner over 20 mismatch samples, rows edge_null_skew and edge_settle. The null skew reaches 3.64 ps at slow against 3 ps, and the row stays open with its attempts in the design failures.
   * - DR26
     - A front-cell balance trim cannot reach the reference's duty error at slow.
     - serious
     - A duty corrector between the ref pin and the line's input buffer, a starved stage pair on the line's bias behind a low-pass, with a 7-bit equal-share trim of its first stage. Six bits cannot hold at least 30 ps in steps of at most 1 ps over the corners.
     - The duty bench at every corner and at -40 and 125 C, rows duty_reach_down, duty_reach_up and duty_step. Four designs are recorded in the design failures, and the bench still fails its own check of the bit weights against the major transitions, so these rows stay open. The logic bench's calibration cases at 49.75% and 50.25% duty at every corner and both rates lock, and run/reference_low_duty lists that the transistor benches run 50.25% only.
   * - DR27
     - A trim on vcp alone moves the line's delay and so its lock point and coverage.
     - serious
     - An equal-share DAC of binary PMOS segments beside the vcp diode and the vcn replica. The cell delay still moves by up to 3.4% between code 32 and either end at fast.
     - ``make line-balance`` gives band coverage at codes 0 and 63 at -40 and 125 C at every corner, all inside the limits (band 0 at most 353.2 ps, band 7 at least 549.2 ps).
   * - DR28
     - Nominal calibration codes in the mismatch run would hide per-part errors.
     - moderate
     - Each iq sample takes its codes from the arbiters' input edges of its own transient, with the copies of the combiner's stage in the deck, and moves its falling-made edges by what the codes give at the corner's measured steps.
     - The spur_mismatch row over 20 samples at every corner.
   * - DR29
     - Calibration stepped one code at a time does not fit the cold start.
     - moderate
     - A coarse and a narrowed pass of both codes with the duty fed forward from the balance, then a dither that steps on two agreeing windows, and locked waits for the calibration. It takes 90 to 98 logic cycles, not the 36 of the plan, because the balance moves the front arbiter as well.
     - The cold-start rows of the model bench and the logic bench's calibration and cold-start cases at every corner and both rates, all within 6 us.
   * - DR30
     - A restart on a lock point outside the window alone would stop the clocks for microseconds after a supply that settles 2% low.
     - serious
     - A new search needs a break in the lock pattern first. Drift outside the window with no break keeps lock and sets a sticky drift bit.
     - The logic-bench droop cases hold lock with no loss event and no new search and set the drift bit.
   * - DR31
     - At slow the rate check stayed set at 150 MHz after a shorter period, its ramp reset racing the comparator.
     - serious
     - Two ramps in turn, each emptied half a period after its decision.
     - Row reference_rate_release at every corner.

Smaller points of the same reading are handled as follows. The two design-failure notes that described about 1 pF of cap_cmim on vcn and vcp now say that the decoupling was removed. The heavier tap_b wiring of taps 0, 11, 15, 16 and 17 is carried by the extraction of the drawn line, which every bench that holds the line simulates. The off NMOS that pads nsrc is left as it is.

