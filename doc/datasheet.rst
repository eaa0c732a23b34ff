rivulet-quad datasheet
======================

rivulet-quad is a multiplying delay-locked loop on SG13G2 1.2 V CMOS. It multiplies a 150 MHz reference to 600 MHz quadrature clocks, or 125 MHz to 500 MHz. It serves the transmitter's clocking with I, Q and their complements at four times the reference, a lock flag and a register block on the reference divided by four. This page describes the design with the delay line drawn and extracted and every other block on its schematic, with the logic and the loop model.

Operation
---------

The reference passes the macro's input buffer and a front cell, identical to the line's cells and loaded like every tap, into cell 0 of a line of current-starved cells. The loop holds the delay from tap 0 to tap 16 at one reference period, so adjacent taps are one sixteenth of a period apart. The PFD compares tap 0 with tap 16 through equal unit tap inverters, and the charge pump moves vctrl once a reference cycle. Higher vctrl gives more starving current and a faster line. The loop filter is a single capacitor, so the loop is first order. The pump current is a trimmed copy of ipump, which line_bias makes from the line's starving current, so the loop gain per cycle is k T g_m / C with k set by trim and g_m the control transconductance of line_bias. A pulse pair from the PFD carries slightly more charge than the static pump current for its width, and the model and its gain include that excess.

Two XOR combiners merge taps 0, 2, 4 and 6 into I and taps 1, 3, 5 and 7 into Q. Each combiner uses both edges of its four taps, which is why the reference duty cycle and the cells' rise and fall delays reach the output spurs. The clock buffers give true and complement outputs of equal delay into one flip-flop clock pin each.

The loop aligns rising edges only, so the falling-made edges of I and Q carry the reference's duty error, the line's fall-minus-rise, which follows the P to N current ratio of the shared starving pair, and the combiner's rising-minus-falling input delay. The edge calibration takes them out after the lock count. The front arbiter of edge_sampler races tap 0's falling edge against tap 8's rising edge, and the line arbiter races tap 8's falling edge against tap 16's rising edge. Each arbiter is a mutex of cross-coupled NAND gates with a metastability filter and a latch that holds its decision for the logic. Each edge reaches its arbiter through a copy of the combiner's input stage. Tap 0's copy is the I combiner's own stage, whose complement node is brought out, and taps 8 and 16 take the dummy combiner stages of the drawn line (sense8 and sense16) followed by copies of the combiner's true and complement stage, so no tap carries more load than another. The logic sets duty, a 7-bit corrector between the ref pin and the line's input buffer, from d_front, and balance, a 6-bit equal-share trim of line_bias's starving currents, from d_line. Tap 8's falling edge carries tap 0's error, and the balance trim moves the front cell and cell 0 as well, so the two codes are coupled. The logic therefore runs a coarse and a narrowed pass of both codes with the duty fed forward from the balance, then a dither that steps a code only on two agreeing windows. locked is asserted when both codes have found their nulls, and the dither keeps tracking in lock.

While hold is high, vctrl is pulled to vdd (the line's minimum delay), DN is steered away from vctrl and the PFD's feedback flip-flop is set. After hold falls, the first reference edge closes that pair, so the line can only lengthen towards one period. ref_ok falls when no reference edge has come for about 100 ns and asserts hold inside the macro. ref_fast rises when a reference period, from one rising edge to the next, is shorter than the rate limit of about 4.2 to 6.4 ns, which no divided reference reaches but a doubled one does, and the logic then ends the search with a too-fast failure.

A change between 150 and 125 MHz in lock breaks the lock pattern for a few reference cycles. After any such break the logic turns the comparator back to the search window for four logic cycles, and where the lock point at the new rate lies outside the search window it starts a new search from band 0 and sets a sticky bit. A lock point that drifts outside the window with no break, as after a supply that settles low, keeps lock and sets the drift bit. A stopped reference resets the sequencer and the macro controls, while the register block keeps the host's settings and the loss record and sets the gap bit when the reference returns. The logic manual gives the registers and the sequence.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V ± 5%
   * - ref
     - input
     - reference from the host's divide-by-two, duty cycle 50 ± 0.25%
   * - en
     - input
     - 0 powers the bias and the line down
   * - band2 to band0
     - input
     - load bank code of every cell, 0 is the fastest band
   * - trim3 to trim0
     - input
     - pump current, (10 + trim) / 40 of ipump
   * - balance5 to balance0
     - input
     - P to N balance of the line's starving currents, 32 the middle, a higher code delays the falling tap edges
   * - duty6 to duty0
     - input
     - duty corrector on the input, 64 the middle, a higher code lengthens the high time
   * - hold
     - input
     - 1 forces minimum delay and presets the PFD
   * - wide
     - input
     - 1 moves the comparator thresholds from the search window to the tracking range
   * - i, ib, q, qb
     - output
     - clocks at 0, 180, 90 and 270 degrees
   * - vc_lo, vc_hi
     - output
     - vctrl below the lower or above the upper threshold
   * - s11, s15, s17
     - output
     - taps 11, 15 and 17 sampled by tap 0; 1, 1, 0 in lock at one period
   * - d_line, d_front
     - output
     - edge arbiter decisions, 1 when tap 8's falling edge reaches the line arbiter before tap 16's rising edge, or tap 0's falling edge reaches the front arbiter before tap 8's rising edge
   * - ref_ok
     - output
     - 0 when the reference has stopped
   * - ref_fast
     - output
     - 1 when the last reference period was shorter than the rate limit, updated at each rising reference edge
   * - vctrl
     - analog
     - control voltage, for test only

Registers
---------

The logic's register block runs on clk_q and keeps its contents through a reference gap. The logic manual gives every bit.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Use
   * - 0x0
     - control
     - enable, restart of the search, manual setting, the calibration's feed-forward ratio
   * - 0x1
     - manual
     - band and trim while manual is set
   * - 0x2
     - status
     - state, locked, loss of lock, calibration failure and its direction, rate failure
   * - 0x3
     - setting
     - band and trim on the macro
   * - 0x4 to 0x7
     - hold, settling, lock and loss counts
     - lengths of the sequencer's steps in logic cycles
   * - 0x8
     - loss events
     - losses of lock, saturating
   * - 0x9
     - events
     - sticky drift, new search and gap bits, and an edge code left at an end of its range
   * - 0xA, 0xB
     - balance, duty
     - the edge codes on the macro, with an override
   * - 0xC to 0xF
     - trim table
     - pump trim of each band in lock

Start-up and calibration
------------------------

The host holds rst_n low until the supply is up, and the sequencer stays in reset until ref_ok shows a running reference. The logic then holds the line at minimum delay for the hold count, releases it in band 0 at trim 15, and waits the settling count while vctrl slews into the search window. vc_lo steps the band up through another hold, vctrl inside the window starts the lock count with the band's table trim. The completed count starts the edge calibration, and when both codes have found their nulls locked is set and the comparator moves to the tracking range. A code left at an end of its range ends the calibration in cal_fail, with the code marked in the events register. vc_lo in band 7, where the reference is slower than every band, vc_hi that outlasts a second settling count, a line held at two or three periods, or a reference faster than the rate limit ends the search in cal_fail with its direction in the status register.

.. list-table::
   :header-rows: 1

   * - Step
     - Logic cycles at reset
     - At 150 MHz
     - At 125 MHz
   * - Hold
     - 2
     - 53 ns
     - 64 ns
   * - Settling count
     - 12
     - 320 ns
     - 384 ns
   * - Lock count
     - 8
     - 213 ns
     - 256 ns
   * - Each band left through vc_lo
     - 12
     - 320 ns
     - 384 ns
   * - Edge calibration, coarse and narrowed passes and the dither, logic bench
     - 90 to 98
     - 2.4 to 2.6 us
     - 2.9 to 3.1 us
   * - Search through all eight bands with the release of reset, the longest
     - 108
     - 2.9 us
     - 3.5 us

The cold start to lock, band search, trim and edge calibration included, took 3.07, 3.07 and 3.50 us at 150 MHz and 4.17, 3.69 and 4.87 us at 125 MHz at tt, slow and fast (model bench in the clean-clone run, logic RTL around the model), against 6 us.

Results at 150 MHz
------------------

Every row of the specification and the project's own rows, from the clean-clone run of ``make test`` on this design unless named otherwise. The line is the merged extraction of the drawn line, and every other block its schematic. A row marked missed stands on the pending list with its reasons, and the rows not met page keeps its analysis and attempts.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Run and source
   * - band_overlap
     - at least 10%
     - 43.5%
     - 35.3%
     - 53.2%
     - line bench, extracted line
   * - band_cover_fast, at -40 and 125 C
     - at most 415.6 ps
     - 267.6 and 257.8 ps
     - 349.8 and 336.8 ps
     - 206.5 and 203.1 ps
     - cover bench, extracted line
   * - band_cover_slow, at -40 and 125 C
     - at least 501 ps
     - 729.3 and 671.9 ps
     - 852.6 and 793.6 ps
     - 653.6 and 571.4 ps
     - cover bench, extracted line
   * - quad_error, worst of 20 samples
     - at most 4 deg, stretch 2 deg
     - 2.52 deg
     - 2.83 deg, stretch missed
     - 2.18 deg, stretch missed
     - iq bench, extracted line and schematic combiners, at the calibration's codes
   * - spur_mismatch, worst of 20 samples
     - at most -30 dBc
     - -27.1 dBc, missed
     - -26.1 dBc, missed
     - -25.2 dBc, missed
     - iq bench, extracted line and schematic combiners, each sample at the codes of its own arbiter inputs
   * - lock_typical and lock_corners
     - 1
     - 1
     - 1
     - 1
     - loop bench, transistor run on the extracted line and schematics
   * - static_phase_error
     - at most 40 ps
     - 11.3 ps
     - 0.2 ps
     - 20.0 ps
     - loop bench, transistor run
   * - spur
     - at most -30 dBc
     - -30.8 dBc
     - -28.3 dBc, missed
     - -31.8 dBc
     - loop bench, transistor run, falling-made edges moved by the codes of the run's own arbiter inputs, an estimate, not a run at those codes
   * - power
     - at most 8 mW
     - 4.02 mW
     -
     -
     - loop bench, transistor run
   * - duty_i_stretch
     - 48 to 52%
     - 49.5%
     - 48.8%
     - 49.7%
     - loop bench, transistor run
   * - model_agreement
     - at most 20%
     - 23.4%, missed
     - 4.5%
     - 39.4%, missed
     - loop bench, transistor run and model
   * - loop_gain_share
     - 80 to 120%
     - 118.2%
     - 112.0%
     - 89.7%
     - loop bench, transistor run and model
   * - loop_overshoot
     - at most 5%
     - 0%
     - 0%
     - 0%
     - loop bench, transistor run
   * - static_phase_offset_mismatch, worst of 20 samples
     - at most 40 ps
     - 18.7 ps
     - 25.4 ps
     - 23.0 ps
     - offset bench, schematic
   * - bandwidth_low and bandwidth_high
     - 2 to 5 MHz
     - 3.07 to 3.32 MHz
     - 1.72 to 2.24 MHz, missed
     - 4.28 to 4.77 MHz
     - model bench, model from the block measurements
   * - cold_start_150
     - at most 6 us
     - 3.07 us
     - 3.07 us
     - 3.50 us
     - model bench, logic RTL under cocotb around the model, edge calibration included
   * - cold_start_125
     - at most 6 us
     - 4.17 us
     - 3.69 us
     - 4.87 us
     - model bench, logic RTL under cocotb around the model, edge calibration included
   * - random_jitter
     - at most 8 ps
     - 2.61 ps
     - 3.30 ps
     - 1.96 ps
     - model bench, estimate from .noise and charge kicks on the extracted cell
   * - reference_rate_limit
     - 4.0 to 6.667 ns
     - 5.14 ns
     - 6.06 ns
     - 4.40 ns
     - model bench, schematic ref_monitor
   * - reference_rate_release
     - 0 high readings
     - 0
     - 0
     - 0
     - rate_release bench, schematic ref_monitor
   * - logic_bench, logic_cases, logic_unreachable
     - 0 failed, at least 6 passed, 1
     - 1 failed, 62 passed, 1
     -
     -
     - logic bench, RTL around the model at every corner's parameters
   * - reset_unknowns and reset_coverage
     - 0 unknown, at least 1 checked
     - 0 of 33
     -
     -
     - reset test, RTL
   * - flow_setup and flow_hold, with 5% derate
     - at least 0 ns
     -
     - 1.420 and 0.232 ns
     - 1.761 and 0.116 ns
     - flow bench, logic RTL through the OpenROAD flow, timed at each corner alone
   * - flow_violations and flow_derate
     - 0, at least 5%
     - 0, 5%
     -
     -
     - flow bench, routed logic

Results at 125 MHz
------------------

CI signs off every bench at 150 MHz. The offset, iq and loop benches take the reference rate from the ``rate`` entry of the configuration's vars, and ``make rate-125`` runs the three of them with that entry set to 125 at tt, slow and fast through ``signoff sim``, two cores at a time. The figures below come from one such run made before the edge calibration, the duty corrector and the smaller mismatch of line_bias were built, and that run has not been made again since, so they describe the earlier design (pending list, run/rate_125). The limits are the specification's, and a spur at 125 MHz lies 125 or 250 MHz from the carrier. The iq bench searches its own lock point at 125 MHz, because the lock points recorded by ``make iq-nodesets`` hold for 150 MHz only. The bandwidth after trim and the cold start at 125 MHz are computed by the model bench in CI, and their figures come from the clean-clone run of ``make test`` that the README quotes. The line, cover, line_bias, pump, logic and reset figures do not depend on the rate.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Run and source
   * - Band and trim of the loop bench's preset
     -
     - 2, 7
     - 0, 7
     - 4, 7
     - ``make rate-125``, loop bench, block measurements
   * - Transistor loop locks from a phase step
     - 1
     - 1
     - 1
     - 1
     - ``make rate-125``, loop bench, transistor run on the extracted line
   * - Static phase error, no mismatch, from the fitted step
     - 40 ps
     - 9.6 ps
     - 11.8 ps
     - 0.9 ps
     - ``make rate-125``, loop bench, transistor run
   * - Largest spur on I at 125 or 250 MHz offset
     - -30 dBc
     - -28.0 dBc
     - -31.2 dBc
     - -21.2 dBc
     - ``make rate-125``, loop bench, transistor run
   * - Duty cycle of I (stretch)
     - 48 to 52%
     - 49.1%
     - 49.1%
     - 49.0%
     - ``make rate-125``, loop bench, transistor run
   * - Power in lock at 125 MHz
     - 8 mW at 150 MHz
     - 3.00 mW
     - 2.55 mW
     - 3.63 mW
     - ``make rate-125``, loop bench, transistor run
   * - Model against transistors on the phase step
     - 20%
     - 20.7%
     - 13.8%
     - 24.0%
     - ``make rate-125``, loop bench, transistor run and model
   * - Fitted transistor gain as a share of the model's
     - 80 to 120%
     - 110.6%
     - 96.5%
     - 156.0%
     - ``make rate-125``, loop bench, transistor run and model
   * - Overshoot of the transistor run
     - 5%
     - 0%
     - 0%
     - 0%
     - ``make rate-125``, loop bench, transistor run
   * - Settling of the behavioural run (cycles to 2%)
     -
     - 30
     - 48
     - 24
     - ``make rate-125``, loop bench, behavioural settling run
   * - Static phase offset, worst of 20 mismatch samples
     - 40 ps
     - 25.8 ps
     - 35.0 ps
     - 26.3 ps
     - ``make rate-125``, offset bench, schematic
   * - Quadrature error, worst of 20 mismatch samples
     - 4 deg, 2 deg stretch
     - 2.08 deg
     - 2.89 deg
     - 2.57 deg of 19, sample 1 failed
     - ``make rate-125``, iq bench, extracted line and schematic combiners
   * - Largest spur on I, worst of 20 mismatch samples
     - -30 dBc
     - -24.6 dBc
     - -27.7 dBc
     - -18.6 dBc of 19, sample 1 failed
     - ``make rate-125``, iq bench, extracted line and schematic combiners
   * - Combiner input rising-minus-falling delay, mean of the samples
     - 2 ps (design target)
     - +10.2 ps
     - +15.4 ps
     - +16.4 ps of 19
     - ``make rate-125``, iq bench, schematic combiners
   * - Bands of the samples' lock points
     -
     - 2 to 5
     - 0 to 2
     - 4 to 6
     - ``make rate-125``, iq bench, extracted line
   * - Loop bandwidth after trim at the 125 MHz lock points
     - 2 to 5 MHz
     - 3.08 to 3.32 MHz, bands 2 to 7
     - 1.40 to 2.11 MHz, bands 0 to 7
     - 4.37 to 4.75 MHz, bands 4 to 7
     - model bench of the clean-clone run, model from chains of the extracted cell
   * - Cold start to lock at 125 MHz
     - 6 us
     - 1.26 us
     - 0.78 us
     - 1.68 us
     - model bench of the clean-clone run, logic RTL under cocotb around the model

The run meets the lock, static phase error, duty cycle, overshoot and static phase offset rows at every corner. The spur on I misses -30 dBc at tt and fast in the loop bench and at every corner over the mismatch samples, as it does at 150 MHz. The model's agreement with the transistor run misses 20% at tt and fast, and the fitted gain share misses 120% at fast. The quadrature error meets 4 degrees at every corner and misses the 2 degree stretch. At fast, mismatch sample 1 makes the line as fast as the nominal chain at about 0.10 V more vctrl, by the bench's own estimate, no band then reaches one period at the lower trip point, and the iq bench stops in that sample without figures. The quadrature and spur rows at fast are therefore taken over the other 19 samples here, while ``signoff sim`` reports those rows as not measured, which fails them. At slow, bands 4 to 7 hold 125 MHz with a bandwidth under 2 MHz after trim.

By the benches' own CPU reports, summed over the samples, the runs took these CPU minutes. The fast iq figure leaves out sample 1, which stopped before its report. The whole ``make rate-125``, timed by ``/usr/bin/time`` on two cores, took 54.2 minutes of wall time and 107.8 CPU minutes, the Python set-up and the extraction of the line included.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
   * - iq
     - 21.8
     - 17.8
     - 23.3
   * - offset
     - 5.9
     - 5.7
     - 6.1
   * - loop
     - 8.1
     - 8.4
     - 9.1

Plots
-----

``make plots`` draws the three pictures below with ``rivulet/plots.py``, and each PNG says so in its description. ``make layout-png`` draws the picture of the drawn line below.

.. figure:: tuning_curves.png

   Cell delay against vctrl in every band at tt, slow and fast, from ``make plots``. The points are the block measurements in the model parameter files made by ``make parameters``, from a short chain of the extracted cell driven by the schematic line_bias, and the lines are the model's interpolation in 1/delay between them. Dashed lines mark the comparator's trip points coming down from vdd, which bound the search window, and dotted lines the cell delays of one period at 150 and 125 MHz.

.. figure:: cold_start.png

   Cold start at 150 MHz at tt, from ``make plots``. The logic RTL runs in Icarus under cocotb around the loop model with the typical parameter file, as in the model bench's cold start, and the trace continues 60 reference cycles past lock. The loop locks in band 0 at 0.645 us, where the model bench of the clean-clone run, on the blocks that it measures itself, gives 0.65 us. Dashed lines mark the search window.

.. figure:: jitter_sources.png

   Phase noise on I at 150 MHz at tt by source, from ``make plots``. The model bench's jitter estimate runs again on the typical parameter file, with .noise and charge kicks on the extracted cell and the schematic combiner and buffer, in the band and trim that the search and the reset trim table give. The line cells' edge noise is shaped by the loop and averaged over taps 0, 2, 4 and 6, and the combiner and buffer add theirs unshaped. Each source's edge-time density S(f) is drawn as 10 log10((2 pi 600 MHz)^2 S(f) / 2), and the legend gives each one's rms jitter from 10 kHz to 75 MHz. The sum, 2.60 ps, is the model bench's random jitter figure at tt in the clean-clone run.

.. figure:: delay_line_layout.png

   The left end of the drawn delay line, both rows of its folded line of cells, from ``make layout-png``. The delay_line configuration signs it off with no DRC error and an LVS match, and every bench that holds the line simulates its extraction (delay line layout manual).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Design
   * - delay_cell
     - two identical inverters (6/3 um in two fingers) sharing one starving NMOS (8/0.26 um in four fingers) and one starving PMOS (24/0.26 um in eight fingers), an off NMOS that pads the NMOS source node, a 3-bit bank of NMOS and PMOS loads split over both nodes, a unit tap inverter on out matched by a tap inverter and a combiner input with its buffer on the middle node, drawn in Magic and tiled into delay_line
   * - line_bias
     - vctrl on an NMOS follower held at constant current and degenerated by 8.75 squares of rppd, the follower's threshold put back from a replica follower on a stack of two diodes, a current that rises with supply and falls with threshold taken out through 58.5 squares of rppd from vdd, eight references of standing current that keep the follower fast at the bottom of the window, vcp from a matched sink with a floor of five references, vcn from a replica of the PMOS starver, both diodes split into the cell's finger widths, no decoupling capacitor, and ipump, three fifths of one cell's starving current without the floor. A 6-bit balance code sets the P to N current ratio by binary PMOS segments that join the vcp diode and, at twice their width, the vcn replica while their bit is low. A higher code raises the P current and lowers the N current by the same share, so the cell delay moves only at second order. Code 32 is the nominal
   * - xor_combiner
     - an input inverter of 2.35/0.75 um at 0.16 um with its trip point near mid-rail and a 6.75/2.25 um buffer on each input, true and complement by pass gate and inverter, a two-level XOR tree with every series stack drawn in both orders. The complement node of input a0 is brought out as complement0 for the front arbiter, and each of the other seven true and complement nodes carries a copy of the arbiter's input gate
   * - duty_corrector
     - two inverters starved like a delay cell, the first of twelve times the cell's width on 24 copies of the next-stage load, whose source nodes take a fixed base of 352 P and 544 N units and a 7-bit trim of units from the cell's own starving fingers (a unit a quarter of a 3 um P finger or an eighth of a 2 um N finger, fingers in series below one finger). Every leg stays on its source node and is switched at its gate between the bias and its rail, and a higher code moves a unit from the P side to the N side, which lengthens the high time. The bias comes from the line's vcn and vcp through an rppd and cap_cmim low-pass of about 5 ns, so that the corrector's edges neither pull the line's bias nor follow its kickback. The schematic is written by ``python3 -m rivulet.duty_schematic``
   * - clock_buffer
     - fanout-of-three driver, split into pass gate and inverter with a cross-coupled pair, equal output inverters
   * - pfd
     - two kit flip-flops with set and reset, reset by a NAND of their outputs, complementary outputs aligned by cross-coupled pairs
   * - charge_pump
     - ipump held at a PMOS diode, (10 + trim) unit copies into one NMOS sink that sets DN, UP set by a replica amplifier, 8/0.26 um steering switches with PMOS halves on DN and half-size dummies, a hold device with an equal dummy in the dump path, every amplifier tail from ipump
   * - loop_filter
     - six cap_cmim units, about 3.0 pF at typical
   * - bias
     - constant-gm reference on a 12.5 kohm rppd with start-up, 10 uA to the comparator (its second output no longer feeds the pump)
   * - window_comparator
     - nine-segment rppd ladder, two comparators with hysteresis from switched ladder taps, thresholds 0.42 and 0.72 vdd, or 0.30 and 0.82 vdd when wide
   * - lock_sampler
     - three kit flip-flops clocked by tap 0 through a buffer
   * - edge_sampler
     - copies of the combiner's pass gate, complement inverter, weak pair and XOR gate load on sense8 and sense16, and two arbiters, each a mutex of two NAND gates with a 4/0.13 um request NMOS next to the output over a cross-coupled NMOS of 2/0.13 um on the complement side and 2.1/0.13 um (front) or 2.3/0.13 um (line) on the true side, which centres the null at mid-rail, a 0.3/0.13 um request PMOS that resets the mutex and a 1/0.13 um cross-coupled PMOS, a threshold filter of a 2/0.13 um PMOS and a 0.5/0.13 um NMOS on each side, and a set and reset latch that holds d_front or d_line until the next race. The front arbiter races complement0 against true8 and the line arbiter complement8 against true16, and d is 1 when the falling-made edge comes first. Each arbiter input carries the same 4/0.13 um NMOS and 0.3/0.13 um PMOS gate, on complement0 as on the copies' nodes, and complement16 carries the same pair as a dummy
   * - ref_monitor
     - ramp charged by a long PMOS, emptied on each reference edge, Schmitt trigger threshold. The rate check runs two rppd and cap_cmim ramps in turn, each released by a rising edge, compared at the next one and emptied half a period later. A flip-flop toggled by the falling edges selects one of two input pairs on a shared clocked comparator, the threshold is rsil and rhigh above rppd at about 2/3 vdd, and a latch holds the decision

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
   * - line
     - delay_line, line_bias, bias and window_comparator. A DC sweep of vctrl down from vdd gives the comparator's trip points, then every band runs at both, with tap 0's fall-minus-rise referred to the ref pin, every tap's fall-minus-rise, K_DL and the lock-point current and g_m
   * - cover
     - delay_line, line_bias, bias and window_comparator at one temperature, run at -40 and 125 C at every corner. The comparator's trip points from a DC sweep down from vdd, then band 0 at the upper trip point and band 7 at the lower one
   * - line_bias_ac
     - line_bias loaded by the line, its poles over vctrl (``make line-bias-ac``)
   * - line balance
     - the line and cover benches at balance codes 0, 32 and 63, giving the line's fall-minus-rise a cell, the code that nulls it, the cell delay change and the band coverage at both ends of the code (``make line-balance``, outside CI)
   * - pump
     - line_bias, charge_pump and loop_filter, every trim code over the tracking range, the pump's share of the line current, compliance, and overlapped UP and DN pairs at 150, 300 and 600 ps
   * - offset
     - tap inverters, PFD, pump and line_bias, one transient at zero input offset and the static currents in each mismatch sample, giving the offset at which the net charge per cycle is zero
   * - iq
     - the nominal lock vctrl from a four-cell chain, then one transient of the duty corrector at code 64 and the line with its PFD and sampler loads, both combiners, both buffers into flip-flop clock pins and edge_sampler, in each mismatch sample, with the sample's line error removed by scaling. The arbiters' input edges of the same run give the codes that the calibration would set, at the steps of the corner's model parameter file, and the falling-made edges of I and Q are moved by what those codes give before the quadrature and spur figures are taken
   * - model
     - the blocks measured at the corner (line delay against vctrl in every band, trip points, pump current against trim, vctrl capacitance, line_bias's pole, and the arbiters' input skews and the codes' steps from two transients of the iq deck at the 150 MHz lock point), the sampled loop model, the jitter estimate and the cold start of the logic under cocotb around the model
   * - loop
     - the same block measurements, with the line from band 0 only up to the band that holds the rate and without the rate limit or the edge calibration's two transients, a preset by a secant on 1/delay, a behavioural settling run on a behavioural line with hold released on a logic clock edge, then ten to eighteen reference cycles of the whole macro on transistors started near lock with a phase step at the middle edge codes, compared with the model. The spur and the duty cycle of I are taken after moving its falling-made edges by the codes that the run's own arbiter inputs call for
   * - rate_release
     - ref_monitor through 100 ohm with 60 ps edges at 50.25% duty and 5 fF on ref, one transient of 20 periods at 300 MHz, 40 periods settling from 165 MHz and ten periods at 150 MHz with one period of 6.2 ns after them, each followed by 40 periods at 150 MHz, with ref_fast read a tenth of a period before each of the last 30 edges of each steady stretch. A reading near mid-rail fails the run
   * - edge
     - edge_sampler driven from taps shaped by two kit inverters, tap 0 through a copy of the I combiner's input stage and taps 8 and 16 through copies of the line's dummy combiner inputs. All races of a sample run in one ngspice session, which alters the tap sources between them. One race at zero skew centres a bracket of 12.8 ps either side on each arbiter, one probe at each end must decide 0 and 1, eight halvings bring the bracket to 0.1 ps, and a last race from the other held decision gives the settling in both directions. Each race has 2.6 ns, so the decisions are read at least a quarter period after the later arbiter input and the front one before tap 8 falls, and any race left undecided fails the sample. The runs use reltol 1e-4 and time steps of at most 20 ps, which hold the null within 0.1 ps of a run at 5 ps
   * - duty
     - duty_corrector on line_bias at each rate's lock point, loaded by the line's input buffer, with line_bias in the transient and the line's gate load on vcn and vcp. Thirteen codes at each rate (0, 64, 127, code 64 with each bit changed, and the three major transitions) give the bit weights, the reach and, by superposition, the largest step and monotonicity, and a disagreement over 0.2 ps with a direct transition fails the run
   * - logic, reset
     - the RTL in Icarus under cocotb around the model, and the reset test
   * - flow
     - the logic through the OpenROAD flow for ihp-sg13g2, timed again at the slow and fast corners on the routed layout (see the logic implementation manual)
