Crossings
=========

Before the corners count as closed, each block's shortest bench is run once, outside sign-off, at the crossings that the specification's ranges allow. ``make crossings`` runs the line, line_bias, pump, offset, iq and rate_release benches at each of them, with the kit's corner files and the leaf netlists assembled as sign-off would. Every figure below comes from one run of ``python3 -m rivulet.crossings --crossing NAME`` for each crossing (the four runs that ``make crossings`` makes in turn) on the design with the drawn line and the line_bias that holds the range at both temperature ends. The line is the merged extraction of the drawn line and every other block its schematic. In that run the line bench failed its operating point at slow_cold and fast_slow_passives. Its figures there come from ``python3 -m rivulet.crossings --crossing NAME --bench line`` once the bench had gained a 10 Gohm shunt on every node, and the other two crossings' line figures from the first run without it.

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
     - Fall-minus-rise at tap 7
     - Bands that hold 150 and 125 MHz
   * - slow_cold
     - 41.6%
     - 348.9 ps
     - 850.1 ps
     - 7.3 ps
     - 41.0 ps
     - 4 and 7
   * - fast_hot_low
     - 38.8%
     - 230.6 ps
     - 606.9 ps
     - 27.9 ps
     - 178.3 ps
     - 6 and 4
   * - slow_fast_passives
     - 30.2%
     - 307.7 ps
     - 679.0 ps
     - 6.4 ps
     - 34.0 ps
     - 6 and 6
   * - fast_slow_passives
     - 59.1%
     - 228.7 ps
     - 783.3 ps
     - 38.0 ps
     - 240.1 ps
     - 8 and 7

Every crossing now holds both rates in four bands or more. At slow_cold, which no band reached before the range repair, band 0 at the upper trip point takes 348.9 ps against the 415.6 ps that 150 MHz needs. The fall-minus-rise still builds along the line wherever the NMOS devices are fast.

Pump and offset benches
-----------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Pump share of ipump at trim 15 (0.625 designed)
     - Range where it holds within 5%
     - Worst UP/DN mismatch
     - Overlapped-pair intercept
     - Static offset, no mismatch
   * - slow_cold
     - 0.606
     - 0.194 to 1.003 V
     - 0.76%
     - 1.31 fC
     - 10.7 ps
   * - fast_hot_low
     - 0.620
     - 0.262 to 1.003 V
     - 1.31%
     - 1.33 fC
     - -15.8 ps
   * - slow_fast_passives
     - 0.590
     - 0.376 to 0.866 V
     - 1.54%
     - 2.93 fC
     - 4.4 ps
   * - fast_slow_passives
     - 0.640
     - 0.416 to 1.147 V
     - 0.70%
     - 0.72 fC
     - -9.0 ps

The wide-mode thresholds, 0.30 and 0.82 of the supply, lie at 0.342 and 0.935 V at 1.14 V and at 0.378 and 1.033 V at 1.26 V. At slow_fast_passives the pump holds its share over neither end of that range, and at fast_slow_passives not at its lower end. At the bottom of the range the range-repaired line_bias leaves ipump only a few microamperes, 0.34 uA at 0.30 of the supply at fast_slow_passives, so the pump's own offsets become a large share of it. The static offset stays well inside 40 ps at every crossing.

iq and line_bias benches
------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Band
     - Quadrature error, no mismatch
     - Spur on I, no mismatch
     - Mean combiner input skew
     - Lowest line_bias pole
   * - slow_cold
     - 0
     - 0.07 deg
     - -29.1 dBc
     - 8.5 ps
     - 117.1 MHz
   * - fast_hot_low
     - 2
     - 1.30 deg
     - -19.7 dBc
     - 20.7 ps
     - 117.6 MHz
   * - slow_fast_passives
     - 0
     - 0.05 deg
     - -32.0 dBc
     - 11.9 ps
     - 110.5 MHz
   * - fast_slow_passives
     - 0
     - 1.07 deg
     - -20.5 dBc
     - 14.8 ps
     - 101.5 MHz

The iq bench is one nominal run at each crossing without mismatch. The quadrature error keeps its margin. The spur misses -30 dBc at every crossing but slow_fast_passives even without mismatch, from the fall-minus-rise that builds along the line when the NMOS devices are strong, which the edge calibration is to take out. line_bias's lowest pole stays above 100 MHz at every crossing. The crossings that miss a row are on the pending list.

Reference monitor
-----------------

The rate_release bench and the rate bisection ran at each crossing on the schematic ref_monitor, the first through ``python3 -m rivulet.crossings --crossing NAME --bench rate_release`` and the second through ``python3 -m rivulet.blocks --rate --corner NAME``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Rate limit (4.0 to 6.667 ns)
     - ref_fast high at the steady 150 MHz reference (0)
   * - slow_cold
     - 5.84 ns
     - 0
   * - fast_hot_low
     - 4.40 ns
     - 0
   * - slow_fast_passives
     - 4.51 ns
     - 0
   * - fast_slow_passives
     - 5.76 ns
     - 0
