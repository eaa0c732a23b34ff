Crossings
=========

Before the corners count as closed, each block's shortest bench is run once, outside sign-off, at the crossings that the specification's ranges allow. ``make crossings`` runs the line, line_bias, pump, offset and iq benches at each of them, with the kit's corner files and the leaf netlists assembled as sign-off would. Every figure below is from the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.14 V
     - 125 C
     - bcs
   * - slow_fast_passives
     - ss
     - 1.14 V
     - 125 C
     - bcs
   * - fast_slow_passives
     - ff
     - 1.26 V
     - -40 C
     - wcs

Line bench
----------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Band overlap (at least 10%)
     - Fastest cell (at most 415.6 ps)
     - Slowest cell (at least 501 ps)
     - Worst cell fall-minus-rise
   * - slow_cold
     - 71.8%
     - 380.9 ps
     - 1749.7 ps
     - 28.5 ps
   * - fast_hot_low
     - 7.2%, missed
     - 233.5 ps
     - 587.8 ps
     - 3.6 ps
   * - slow_fast_passives
     - 20.4%
     - 352.9 ps
     - 940.0 ps
     - 6.6 ps
   * - fast_slow_passives
     - 25.5%
     - 199.1 ps
     - 619.7 ps
     - 10.2 ps

These line runs were made on the second line (its final line_bias) with the project's own corner header while the line was designed, before ``make crossings`` existed. At slow_cold only band 0 holds 150 MHz, at a lock vctrl of 0.763 V. The band overlap at fast_hot_low misses its row, because the floor current and the control device's threshold compress the current ratio across the window when the supply is low and the devices are fast. It stays on the pending list.

Pump and offset benches
-----------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Pump share of the line current at trim 15 (0.625 designed)
     - Range where it holds within 5%
     - Worst UP/DN mismatch
     - Overlapped-pair intercept
     - Static offset, no mismatch
   * - slow_cold
     - 0.603
     - 0.148 to 0.935 V
     - 2.4%
     - 1.27 fC
     - 10.8 ps
   * - fast_hot_low
     - 0.447
     - 0.593 to 0.684 V
     - 3.3%
     - 3.05 fC
     - 9.6 ps
   * - slow_fast_passives
     - 0.507
     - 0.604 to 0.673 V
     - 4.8%
     - 4.07 fC
     - 1.4 ps
   * - fast_slow_passives
     - 0.610
     - 0.126 to 1.008 V
     - 4.2%
     - 0.34 fC
     - 3.0 ps

These four rows are from ``python3 -m rivulet.crossings --bench pump --bench offset`` on the merged design. At both hot crossings with the low supply the line current reaches 260 to 350 uA at the top of the range, the trimmed PMOS copies in the pump leave saturation, and the pump holds its share of the line current only over about 80 mV. The static offset stays well inside 40 ps at every crossing. The hot crossings are on the pending list.

The iq bench at the crossings has not been run.
