Rows not met
============

This page keeps, for every row of the specification that the design does not meet yet, the analysis of the miss, the attempts made with their figures, and the best figure. The figures are those of the clean-clone run of ``make test`` on this design unless a run is named. The design failures give each attempt in full. ``signoff/pending``, which CI prints, lists the same rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - State
   * - bandwidth_low
     - 1.40 MHz at slow, against at least 2 MHz
     - out of reach with one trim table, four attempts
   * - loop_gain_share
     - 128.3% at fast, against 80 to 120%
     - three attempts, the cause found but not modelled
   * - model_agreement
     - 20.6% at tt and 24.0% at fast, against at most 20%
     - the same cause and attempts as loop_gain_share
   * - logic_bench
     - 2 failed cases, both on the bandwidth at slow
     - follows bandwidth_low
   * - spur
     - -27.9 dBc at tt and -20.7 dBc at fast, against at most -30 dBc
     - waits for the edge calibration, four attempts on the line and combiner
   * - spur_mismatch
     - -24.5, -27.1 and -18.3 dBc at tt, slow and fast
     - waits for the edge calibration, as spur

Bandwidth at slow
-----------------

The loop's bandwidth after trim is set per band by one trim table for every corner. Its gain per cycle is k T g_m / C, and since line_bias was made to hold the range at both temperature ends each band spans 1.8 to 3.5 times its current over the search window, so lock points reach the ends of the window where the line's gain changes most. The model bench gives 3.08 to 3.32 MHz at tt, 4.31 to 4.75 MHz at fast and 1.40 to 2.11 MHz at slow. The fast corner's highest point and the slow corner's lowest lie 3.4 to 1 apart, or 2.7 to 1 without band 7 at 125 MHz, and the window allows 2.5 to 1. No table can therefore hold both corners, and raising slow would push fast over 5 MHz.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Bandwidth after trim over the corners
     - Run
   * - eight vctrl points a band in the model's line sweep in place of six
     - 1.43 to 5.29 MHz
     - model's bandwidth figures from the parameter files
   * - a constant current of 5 to 30 uA taken off the pump
     - 1.60 to 5.09 MHz at best
     - the same
   * - the floor left out of ipump, a share that follows the reference current
     - 1.47 to 4.66 MHz, taken
     - the same
   * - a wider feed with less standing current in line_bias for more slope near vh
     - not run through the model, since line_bias's lowest pole fell to 76.1 MHz
     - line_bias_ac bench at slow

A trim that follows the corner, from a measurement of the loop gain in the part, would close the row, and the architecture has no such measurement.

Loop gain and model agreement
-----------------------------

The transistor run's gain share is 94.3, 96.1 and 128.3% and the model error 20.6, 3.1 and 24.0% at tt, slow and fast. From the third pair on, the ratio of one cycle's error to the last falls from 0.87 at -58 ps to 0.66 at -6 ps at tt and from 0.77 at -44 ps to 0.59 at -5 ps at fast. The transistor loop's gain therefore grows as the error shrinks, and a linear fit reads the faster tail as a higher gain and a positive final error. The vctrl step of the run is a few millivolts, over which the line's gain is constant, so the growth lies in the charge that short pulse pairs carry. The whole transistor settling at tt, from 573 ps of error at 150 MHz and 669 ps at 125 MHz, fits a gain share of 50.9 and 51.7% while the model follows it within 5.0% (``make lock-full`` and ``make lock-125``), so the model holds the large step and misses only the short pulses near lock.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain share at tt, slow and fast
     - Run
   * - the fit and the model comparison from the second pair, after the first pair was found off by 22 to 32 ps
     - 134.8, 99.2 and 138.9% on the first drawn line
     - loop bench
   * - the pump's pulse-pair excess charge in the model, measured at 10 and 50 ps by a pulse deck at every corner
     - model gain up by 13.6, 9.9 and 16.6%
     - pulse deck of the block measurements
   * - the fit from the third pair, since the line takes part of each correction on the next edge
     - 114.5, 103.8 and 103.3% on the first drawn line, 94.3, 96.1 and 128.3% on the range-repaired line_bias
     - loop bench

The next step is the pulse deck at errors below 10 ps, where the excess grows fastest, and a model pump whose excess follows it there.

Spurs on I
----------

The combiners use both edges of every tap, so any difference between the delays of rising and falling edges moves the falling-made edges of I. The line's fall-minus-rise builds along the extracted line to 92.6 ps at tap 7 at tt and 182.2 ps at fast, and the combiner inputs add a mean rising-minus-falling delay of +8.0 to +13.6 ps (line and iq benches). The attempts so far were the front cell, identical cell stages with equal source-node capacitance, combiner inputs of one device type per polarity and an enlarged input inverter centred at mid-rail, each recorded in the design failures. The architecture answers the rest with an edge calibration (a P/N balance trim in line_bias, a duty corrector on the input buffer and bang-bang edge samplers), which is not built yet, so these two rows are not yet out of reach.
