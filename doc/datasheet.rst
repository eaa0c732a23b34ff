rivulet-quad datasheet
======================

rivulet-quad is a multiplying delay-locked loop on SG13G2 1.2 V CMOS. It multiplies a 150 MHz reference to 600 MHz quadrature clocks, or 125 MHz to 500 MHz. The measured figures are in the results table of the README, each with the run that made it. This page describes the design as it stands on transistors, before layout.

Operation
---------

The reference enters cell 0 of a line of current-starved cells. The loop holds the delay from tap 0 to tap 16 at one reference period, so adjacent taps are one sixteenth of a period apart. The PFD compares tap 0 with tap 16 through equal unit tap inverters, and the charge pump moves vctrl once a reference cycle. Higher vctrl gives more starving current and a faster line. The loop filter is a single capacitor, so the loop is first order.

Two XOR combiners merge taps 0, 2, 4 and 6 into I and taps 1, 3, 5 and 7 into Q. Each combiner uses both edges of its four taps, which is why the reference duty cycle and the cells' rise and fall delays reach the output spurs. The clock buffers give true and complement outputs of equal delay into one flip-flop clock pin each.

While hold is high, vctrl is pulled to vdd (the line's minimum delay), DN is steered away from vctrl and the PFD's feedback flip-flop is set. After hold falls, the first reference edge closes that pair, so the line can only lengthen towards one period. ref_ok falls when no reference edge has come for about 100 ns and asserts hold inside the macro.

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
     - pump current, I_unit times (12 + trim)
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
   * - ref_ok
     - output
     - 0 when the reference has stopped
   * - vctrl
     - analog
     - control voltage, for test only

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Design
   * - delay_cell
     - two inverters sharing one starving NMOS (2/0.26 um) and one starving PMOS (12/0.26 um), a 3-bit bank of NMOS and PMOS loads split over both nodes, a unit tap inverter
   * - line_bias
     - vctrl on a degenerated NMOS (about 6 kohm of rppd) plus a fixed branch (about 80 kohm), mirrored to vcn and vcp, each decoupled by about 1 pF
   * - xor_combiner
     - one unit inverter on each input, true and complement by pass gate and inverter, a two-level XOR tree with every series stack drawn in both orders
   * - clock_buffer
     - fanout-of-three driver, split into pass gate and inverter with a cross-coupled pair, equal output inverters
   * - pfd
     - two kit flip-flops with set and reset, reset by a NAND of their outputs, complementary outputs aligned by cross-coupled pairs
   * - charge_pump
     - 27 NMOS and 27 PMOS unit sources (12 fixed and 15 by trim), steered to vctrl or to a dump node that a replica amplifier holds at vctrl, with a second amplifier that matches UP to DN
   * - loop_filter
     - four cap_cmim units, 2.0 pF at typical
   * - bias
     - constant-gm reference on a 12.5 kohm rppd with start-up, 10 uA to the pump and to the comparator
   * - window_comparator
     - nine-segment rppd ladder, two comparators with hysteresis from switched ladder taps, thresholds 0.42 and 0.72 vdd, or 0.30 and 0.82 vdd when wide
   * - lock_sampler
     - three kit flip-flops clocked by tap 0 through a buffer
   * - ref_monitor
     - ramp charged by a long PMOS, emptied on each reference edge, Schmitt trigger threshold

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
   * - line
     - delay_line, line_bias, bias and window_comparator. A DC sweep of vctrl down from vdd gives the comparator's trip points, then every band runs at both
   * - pump
     - bias, charge_pump and loop_filter, every trim code over the tracking range, and one UP and DN pulse pair
   * - offset
     - tap inverters, PFD, pump and bias; a secant search for the input offset at which the net charge per cycle is zero, in each mismatch sample
   * - loop
     - a preset from short line runs (the band the search would take, vctrl 300 ps short of a period, trim from the measured line gain), then 40 reference cycles of the whole macro on transistors with a 50.25% reference through a kit driver and a flip-flop clock pin on each output

``make behavioural`` runs the same loop on behavioural stand-ins of every block. Its PFD is built from XSPICE gates, whose analog bridges move an edge by up to one time step, so it runs at a 5 ps step.
