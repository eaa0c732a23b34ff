Rows not met
============

This page keeps, for every row of the specification that the design does not meet yet, the analysis of the miss, the attempts made with their figures, and the best figure. The figures are those of the clean-clone run of ``make test`` on this design unless a run is named. The design failures give each attempt in full. ``signoff/pending``, which CI prints, lists the same rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - State
   * - bandwidth_low
     - 1.72 MHz at slow, against at least 2 MHz
     - out of reach with one trim table, four attempts
   * - model_agreement
     - 23.4% at tt and 39.4% at fast, against at most 20%
     - three attempts on the gain fit, the cause found but not modelled
   * - logic_bench
     - 1 failed case, on the bandwidth at slow
     - follows bandwidth_low
   * - spur
     - -28.3 dBc at slow at the calibration's codes, against at most -30 dBc (tt and fast estimated from moved edges, not shown met on transistors)
     - the edge calibration built, the duty corrector's rows open
   * - edge_null_skew
     - 3.64 ps at slow over 20 samples, against at most 3 ps (0.21 to 3.23 ps at tt, 0.14 to 2.45 ps at fast)
     - three attempts on the arbiters' sizes
   * - duty_reach_down, duty_reach_up, duty_step and their rows at -40 and 125 C
     - no figure, the duty bench failing its own check of the bit weights at every corner
     - four designs of the corrector
   * - spur_mismatch
     - -27.1, -26.1 and -25.2 dBc at tt, slow and fast at each sample's own codes
     - the edge calibration built, the duty corrector's rows and the arbiters' spread open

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

The combiners use both edges of every tap, so any difference between the delays of rising and falling edges moves the falling-made edges of I. The line's fall-minus-rise builds along the extracted line to 92.6 ps at tap 7 at tt and 182.2 ps at fast, and the combiner inputs add a mean rising-minus-falling delay of +8.0 to +13.6 ps (line and iq benches). The attempts so far were the front cell, identical cell stages with equal source-node capacitance, combiner inputs of one device type per polarity and an enlarged input inverter centred at mid-rail, each recorded in the design failures. The architecture answers the rest with an edge calibration (a P/N balance trim in line_bias, a duty corrector on the input buffer and bang-bang edge samplers), which is now built.

With the edge calibration the iq bench takes each sample's codes from its own arbiter inputs and the loop bench from its run's, and the spurs improve from -24.5, -27.1 and -18.3 dBc to -27.1, -26.1 and -25.2 dBc over 20 samples, and in the transistor run to -30.3, -28.3 and -31.2 dBc at tt, slow and fast (clean-clone run). What is left is the random part of taps 2, 4 and 6 that the arbiters do not see, the arbiters' own offsets of up to 3.6 ps, the codes' steps, and at slow a spur that the calibration hardly moves (-29.0 dBc before it), which the 300 MHz term of tap spacing may carry; that has not been separated yet. One fast sample runs its duty code to 0, since the corrector's base now favours the slow corner. The rows are not out of reach while the corrector's own rows are open.

Edge arbiters
-------------

The arbiters' null skew follows the mismatch of the race current in each mutex. Its standard deviation over 20 samples is 0.76, 1.11 and 0.66 ps at tt, slow and fast, so the worst of 20 samples lands near three sigma, on the 3 ps row at slow (edge bench under ``signoff sim`` at every corner, schematic, whose worst figures the clean-clone run repeats). Wider cross-coupled devices halved the spread from the first sizing, but a longer request device and a wider cross-coupled device each let the line's held decision couple onto the front arbiter's input and broke the bench's held-decision check, and moving the request device to the rail end left the spread at slow unchanged. Each is recorded in the design failures. An arbiter offset of 3.6 ps moves the falling-made edges of I by that much, worth about -47 dBc on its own, so the spur rows carry it with little cost.

Duty corrector
--------------

The corrector must move the high time by at least 30 ps each way in steps of at most 1 ps at every corner, temperature and rate, and it sits inside the loop, so its delay must not pull the line's bias or follow vctrl strongly. Four designs are recorded in the design failures: binary legs at the rails on a capacitive node (steps of 0.97 to 2.46 ps and a supply sensitivity twenty times a plain pair), a starved pair on the line's bias with narrow legs (code 64 up to 175 ps off centre and kickback that moved a tap by 41.6 ps), legs of the cell's own fingers switched in series (a leg's parasitic outweighed its current, steps of 9 to 19 ps), and the same legs switched at their gates behind a low-pass (direct steps of 0.86 to 3.22 ps, the trim not straight enough for the bench's check of the bit weights against the major transitions). The last is the one in the macro. Its base now sits 40 codes towards a longer high time, so that every calibration and cold-start case of the logic bench finds both nulls inside the codes. The calibration's figures in the iq and loop benches take the corrector's measured average step from the model parameter file, not its largest step.
