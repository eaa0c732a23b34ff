Design note
===========

rivulet-quad is a multiplying delay-locked loop on SG13G2 bulk CMOS at 1.2 V. It holds a line of sixteen current-starved cells at one reference period and combines the line's taps into 600 MHz quadrature clocks from 150 MHz, or 500 MHz from 125 MHz. It descends from the factorised DLL of the thesis "Contribution to the study of a frequency synthesiser for multistandard communicating objects in CMOS SOI technology" (C. Majek, Université Bordeaux I, 2006, in French), and it was carried from the thesis's partially depleted SOI to bulk SG13G2 with the changes below, each with the reason measured here. Each figure of rivulet-quad names its run and whether it comes from the extracted line, the schematics or the model. The clean-clone run is the clean-clone run of ``make test`` whose figures the README tabulates.

The thesis design
-----------------

The thesis builds a multistandard local oscillator for 0.9 to 5.8 GHz from a 50 MHz reference. Two identical rings of voltage-controlled delay elements run in turn. Each reference edge starts the first ring, a programmable counter stops it after M1 periods and starts the second, and the second counter stops that ring after M2 periods and passes its last edge to the detector, so jitter cannot build up past one reference cycle (Chapter 2, section 3.3). A tri-state phase-frequency detector, chosen because a bang-bang detector locks to a wrong factor when the pump currents differ (Chapter 3, section 2.2), drives a pump of mirrors and two switches into a single capacitor, which makes the loop first order and unconditionally stable with a bandwidth held under a tenth of the reference (Chapter 2, section 4.3, and Chapter 3, section 2.3). The design was simulated at 1.2 V on bulk models, because the SOI models were not ready (Chapter 3, sections 1 and 5), and made in partially depleted SOI with a floating body, then again in bulk from the same masks (Chapter 4, section 4.1). The first version sums the two rings and divides the sum by two for I and Q (Chapter 3, section 4.3). The second takes four phases directly from a modified four-phase ring (Chapter 3, section 6). The thesis has no lock detector. A lock to the wrong factor is avoided only by keeping the ring's fastest oscillation under the counter's limit (Chapter 3, section 3.3.1.2). On silicon the indirect version's quadrature error reached 28.7 degrees (Chapter 4, section 2.2.1) and the direct version's stayed at or under 4.1 degrees (Chapter 4, section 3.2.1). The first spur at the reference offset lay only 6 dB under the carrier, which was traced to a static phase error from the pump (Chapter 4, section 2.4). The bandwidth came out near 70 kHz against 620 kHz expected, and a step rang with the capacitor that the stability analysis gave, both from poles that the simulations did not hold (Chapter 4, sections 2.2.3 and 2.3.2).

.. list-table::
   :header-rows: 1

   * - Item
     - Thesis
     - rivulet-quad
   * - Devices and supply
     - partially depleted SOI with a floating body, simulated at 1.2 V, measured at 1.3 V (indirect) and 1.0 V (direct) (Chapter 4, section 5.1)
     - SG13G2 bulk, 1.2 V ± 5%, -40 to 125 C
   * - Reference and output
     - 0.9 to 5.8 GHz (indirect) and 0.9 to 3.9 GHz (direct) from 50 MHz (Chapter 4, sections 2.2.1 and 3.2.1)
     - 150 MHz to 600 MHz, 125 MHz to 500 MHz
   * - Multiplication
     - two rings restarted at each reference edge, factor set by two counters (Chapter 2, section 3.3)
     - one line held at one reference period, fixed factor of four from the combiners
   * - Delay range
     - control voltage alone, 62.5 to 250 ps over the chain (Chapter 3, section 3.3.1.3)
     - control voltage and a 3-bit load bank, adjacent bands overlapping by at least 35.3% (line bench, clean-clone run, extracted line)
   * - Pump and filter
     - mirrors and two switches, 2.5 mA into 2 nF off chip (Chapter 3, section 5.1)
     - current-steering pump fed from the line current with a replica amplifier, six cap_cmim units on chip
   * - Loop bandwidth
     - about 70 kHz measured against 620 kHz expected (Chapter 4, section 2.3.2)
     - 1.40 to 4.75 MHz after trim over bands, rates and corners (model bench, clean-clone run, model)
   * - Lock detection
     - none
     - tap sampler, reference rate check, window comparator and band search in the logic
   * - Quadrature
     - divide-by-two, 28.7 degrees worst, and four-phase ring, 4.1 degrees worst (Chapter 4, sections 2.2.1 and 3.2.1)
     - XOR combiners on the line's taps, 2.98 degrees worst of 20 mismatch samples (iq bench, clean-clone run, extracted line and schematic combiners)
   * - Largest spur at the reference offset
     - about -6 dBc at 1.8 GHz (Chapter 4, section 2.4.1)
     - -20.7 dBc worst, at fast (see Rise and fall symmetry)
   * - Power
     - 54 mW at 900 MHz, direct version (Chapter 4, section 3.2.2)
     - 3.25 mW at tt and 150 MHz (loop bench transistor run, clean-clone run, extracted line)
   * - Noise
     - -81.3 dBc/Hz at 10 kHz at 900 MHz, direct version, with the floating body's Kink noise dominant above 70 kHz (Chapter 4, sections 3.3.2 and 5.1)
     - 1.91 to 3.27 ps rms random jitter on I from 10 kHz to 75 MHz, an estimate (model bench, clean-clone run, .noise and charge kicks on the extracted cell)

Supply and threshold
--------------------

The thesis gives no threshold voltage for its devices. It describes a floating body whose threshold moves with the device's switching history (Chapter 1, section 4.2.3.2), and it measured the SOI copy of the indirect version about 20% faster than the same masks in bulk, and the direct version equally fast in both (Chapter 4, section 5.2). Its line's control voltage spans 0.6 to 0.8 V in simulation (Chapter 3, section 3.3.1.3), and the chips used about 0.4 to 1 V and 0.23 to 0.41 V (Chapter 4, sections 2.2.3 and 3.2.3). rivulet-quad has no threshold figure of the kit's devices either. The threshold shows instead through the line's range, which must hold at 1.14 V, -40 C and slow devices as well as at 1.26 V, 125 C and fast devices.

line_bias turns vctrl into the line's starving current. vctrl drives an NMOS follower held at constant current, whose source sits on 8.75 squares of rppd, so the current is about (vctrl - Vt) / R and its slope close to 1/R. The first line_bias lost the follower's threshold between vctrl and the resistor. That loss is largest on a cold slow part, where the line needs the most current, and band 0 at the upper trip point took 520.0 ps at ss, 1.14 V and -40 C, and 442.9 ps even with vctrl at vdd, against the 415.6 ps that 150 MHz needs (cover bench and short runs of its deck, extracted line). No band held 150 MHz there.

line_bias was rebuilt so that the range holds at both temperature ends. A replica follower on a stack of two diodes adds back twice the threshold that the main follower loses, and a current of six times vdd less a threshold over 58.5 squares of rppd is taken out, so the line current falls with supply and rises with threshold. Eight references of standing current keep the follower fast at the bottom of the window, and a floor of five references keeps the line running where the subtraction empties the output diode. The feed device under the follower is wide, because an earlier feed ran short of headroom near the top of the window at slow and g_m fell from about 190 to 110 uS there (dc sweep of line_bias alone). The cover bench now gives a fastest cell of 348.8 ps at ss, 1.14 V and -40 C and a slowest of 568.7 ps at ff, 1.26 V and 125 C, its worst cases of the table under Load bank. The floor adds current to band 7 at the lower trip point, most at ff and 125 C, where a floor of six references gave 547.9 ps and five give 568.7 ps (cover bench, extracted line). line_bias's lowest pole is 129.6, 101.6 and 129.8 MHz at tt, slow and fast (``make line-bias-ac``, schematic line_bias loaded by the extracted line).

The repair moves the headroom problem to the bottom of the window. There ipump falls to a few microamperes (2.5 uA at 0.30 of the supply at tt), and the pump holds its share of ipump within 5% only from 0.372 V at tt and 0.403 V at fast, above vmin at 0.353 and 0.371 V (pump bench run by ``signoff sim``, schematic, and the comparator thresholds of the model parameter files). That case stands on the pending list.

Load bank
---------

The thesis has no load bank. Its counters choose the standard, and the control voltage alone covers the delay range. rivulet-quad has a fixed factor, two rates and the specification's corners, so every cell carries a 3-bit binary MOS load bank, which gives eight bands with band 0 the fastest. The bank is split equally over the cell's two nodes, and each half pairs an NMOS load switched to vss with a PMOS load switched to vdd, so that its capacitance is symmetric about mid-rail. A bank on one node would skew rise against fall (design review, DR4).

The bands cover the cell delays of 415.6 ps (150 MHz) and 501 ps (125 MHz) at both temperature ends and overlap by far more than the specification's 10%. The fastest cell is band 0 at the upper trip point and the slowest band 7 at the lower trip point (cover bench and line bench, clean-clone run, extracted line).

.. list-table::
   :header-rows: 1

   * - Corner
     - Fastest cell at -40 and 125 C (at most 415.6 ps)
     - Slowest cell at -40 and 125 C (at least 501 ps)
     - Least overlap of adjacent bands
   * - tt
     - 267.0 and 257.1 ps
     - 727.1 and 669.6 ps
     - 43.5%
   * - slow
     - 348.8 and 336.1 ps
     - 850.1 and 791.3 ps
     - 35.3%
   * - fast
     - 205.7 and 202.5 ps
     - 650.7 and 568.7 ps
     - 53.1%

The overlap is wide because the rebuilt line_bias gives each band a wider span of current over the search window. A planted fault that reverses the band bits therefore no longer breaks the overlap row, and it stands on the pending list as a listed miss.

The first bank left the source and drain of an off load floating. The off loads then added about 150 ps a cell to band 0, and at 125 C leakage set their state and gave -44 ps of fall-minus-rise on the first edge (standalone schematic runs of the first cut). The off loads are now long and narrow for a small off capacitance, and a small device pulls the channel of each off load to its far rail, so the off state does not depend on the line's history. The thesis met a history dependence of its own in the floating body, as longer periods at the start of each ring's burst (Chapter 4, section 2.4.3).

The thesis's direct version reached only 3.9 GHz, which it puts down to wiring parasitics that were never extracted (Chapter 4, section 3.2.1). rivulet-quad's line is drawn, and every bench that holds the line simulates its extraction. The drawn wiring slows band 0 at the upper trip point at tt from 258.4 ps on the schematic without wire loads to 317.0 ps on the extraction (line bench at tt, run by ``signoff sim`` on the schematic line and in the clean-clone run on the extracted line, Delay line layout).

Rise and fall symmetry
----------------------

The thesis's first delay element is an NMOS inverter under a PMOS current source, which delays only one input edge, and an even number of elements balances rise and fall over the chain (Chapter 3, sections 3.3.1.1 and 3.3.1.2). The direct version's element starves both devices of each inverter (Chapter 3, section 6.3.1). In rivulet-quad the combiners use both edges of each tap while the loop aligns rising edges only, and half of every I and Q period is made by falling tap edges. Balance over a pair of cells is not enough, and each cell's rise and fall delays must match.

Each cell is two identical inverters that share one starving NMOS and one starving PMOS. A rising and a falling edge pass the same two current sources, so their mismatch cancels in the rise-fall difference, where four independent starvers would give a skew sigma twice the delay sigma (design review, DR3). The shared source nodes leave a systematic fall-minus-rise, because the second stage's output is pulled early by the source node that the first stage moves, and it follows the P to N current ratio (design review, DR20). It lies far above the design target of 0.5 ps a cell and builds along the line, and the combiner inputs add a rising-minus-falling delay of their own. Falling-made edges displaced by the same amount in each reference period give a spur at the reference offset, and the spur on I misses the specification's -30 dBc at tt and fast without mismatch and at every corner in the worst of 20 mismatch samples. Both spur rows stand on the pending list.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Run
   * - Worst single-cell fall-minus-rise
     - 15.1 ps
     - 8.0 ps
     - 28.3 ps
     - line bench, clean-clone run, extracted line
   * - Fall-minus-rise at tap 7
     - 92.6 ps
     - 40.2 ps
     - 182.2 ps
     - line bench, clean-clone run, extracted line
   * - Tap 0 fall-minus-rise referred to the ref pin
     - 13.1 ps
     - 16.8 ps
     - 11.2 ps
     - line bench, clean-clone run, extracted line
   * - Combiner input rising-minus-falling delay, mean of 20 samples
     - +8.0 ps
     - +11.9 ps
     - +13.6 ps
     - iq bench, clean-clone run, schematic combiners
   * - Largest spur on I at 150 or 300 MHz offset
     - -27.9 dBc
     - -30.6 dBc
     - -20.7 dBc
     - loop bench transistor run, clean-clone run, extracted line
   * - Largest spur on I, worst of 20 mismatch samples
     - -24.5 dBc
     - -27.1 dBc
     - -18.3 dBc
     - iq bench, clean-clone run, extracted line and schematic combiners

The thesis's spurs had another cause, the static phase error of its pump (Chapter 4, section 2.4.3).

The remedy is an edge calibration that is not built yet. Two arbiters of cross-coupled NAND gates, symmetric so that no setup time lands on the falling-made edges, are to race tap 8's falling edge against tap 16's rising edge and tap 0's falling edge against tap 8's rising edge, each seen through a copy of the combiner's input stage. From their decisions the logic is to set a 6-bit equal-share P/N balance trim in line_bias, which nulls all cells at once without moving the lock point, and a duty corrector on the input buffer for the reference's duty error (design review, DR20 and DR25 to DR29). No figure of a calibrated line exists yet.

Charge pump
-----------

The thesis's pump is two switches between mirror current sources set by a resistor, run at 2.5 mA into a 2 nF filter (Chapter 3, sections 2.3 and 5.1). Its spurs came from a static phase error that varied with the standard, which the thesis traces to unequal switching times of the PMOS and NMOS switches and to mirror currents that move with the filter voltage, and it asks for a pump with equal currents matched to the detector (Chapter 4, sections 2.4.3 and 5.3).

rivulet-quad's pump is a current-steering pump fed from the line current. line_bias copies three fifths of one cell's starving current, without the floor, to ipump, and the pump sinks (10 + trim) / 40 of ipump under a 4-bit trim. This tie to the line current is what holds the loop gain over corners (next section). A replica amplifier holds the dump node at vctrl and sets UP equal to DN, both switch gates come through equal inverters from the detector's complementary outputs, and the hold device in the output path has an equal dummy in the dump path. UP/DN mismatch over trim codes and the tracking range is 0.30, 0.73 and 0.51% at tt, slow and fast (pump bench run by ``signoff sim``, schematic), and the worst static phase offset of 20 mismatch samples is 25.4, 34.7 and 26.3 ps against the specification's 40 ps (offset bench, clean-clone run, schematic).

Two charge errors remain. An overlapped UP and DN pair of equal width leaves an intercept of 1.21, 2.46 and 0.75 fC against a design target of 0.1 fC (pump bench run by ``signoff sim``, schematic), although the offset row is met. A pulse pair from the detector near zero error also carries more charge than the static current for its width. The excess, in seconds of the pump current, is 1.50, 0.58 and 1.45 ps at 10 ps of error and 5.29, 3.70 and 5.73 ps at 50 ps at tt, slow and fast (pulse deck of the block measurements, model parameter files made by ``make parameters``). The model lengthens each pulse by this excess, so its loop gain takes the slope near zero error.

Loop gain
---------

Both designs are first-order loops on one capacitor, which cannot ring and need no zero (Chapter 2, section 4.3). The thesis runs a fixed pump current, while its line's gain changes from 102 to 730 mrad/V across the control range (Chapter 3, section 3.3.1.3).

rivulet-quad's gain per reference cycle is g = K_DL I_cp / C, and the bandwidth is the -3 dB frequency of the sampled loop g / (z - 1 + g). In lock the line delay is fixed at T, so K_DL = T g_m / I_line, and with I_cp = k I_line the gain becomes k T g_m / C. line_bias degenerates its follower with rppd, so g_m is close to 1/R and g depends on R, C and k, which trim sets. With a fixed pump current the first transistor loop's gain ran from 0.068 at tt to about 1 at slow (first transistor loop, design review DR18). C is six cap_cmim units, about 3.3 pF on vctrl at tt (model parameter files made by ``make parameters``). line_bias must add no pole below 100 MHz. The 1 pF of decoupling that the first cut put on vcn and vcp made the slow loop overshoot from -97 to +74 ps (loop bench, first cut), and since its removal the transistor run's overshoot is 0% at every corner (loop bench transistor run, clean-clone run, extracted line).

The logic's trim table holds one code per band, 8, 8, 7, 7, 7, 7, 6 and 7 for bands 0 to 7, which the model chooses at tt to put each band's lock points nearest the middle of the 2 to 5 MHz window (model parameter files made by ``make parameters``). After trim the model gives 3.08 to 3.32 MHz at tt, 4.31 to 4.75 MHz at fast and 1.40 to 2.11 MHz at slow over all bands and both rates (model bench, clean-clone run, model from chains of the extracted cell). Slow misses the window because one table serves all corners and the logic cannot tell the corner. The fast corner's highest point and the slow corner's lowest are 3.4 to 1 apart, against the window's 2.5 to 1. The rebuilt line_bias widened each band's span, so lock points reach the ends of the window, where the cell's delay answers the current less near vh and more near the floor. Band 7 at 125 MHz locks near vh at slow at 1.40 MHz. Four attempts are recorded in the design failures (Loop gain spread after the range repair), and the row stands on the pending list.

The transistor loop's fitted gain is 94.3, 96.1 and 128.3% of the model's at tt, slow and fast, and the model misses the transistor run by 20.6, 3.1 and 24.0% (loop bench, clean-clone run, transistor run and model). At fast the transistor loop's gain grows as the error shrinks, which the pulse-pair excess measured at 10 and 50 ps does not follow, and both rows stand on the pending list.

Lock detection
--------------

A line held at two or three periods still gives clean clocks at the wrong tap spacing, so rivulet-quad must tell a lock at one period from other locks, and a reference that no band reaches from one that is too fast.

Three kit flip-flops clocked by tap 0 sample taps 11, 15 and 17. s15 = 1 and s17 = 0 mean that the line is within one cell delay of a whole number of periods, and s11 = 1 means that the number is one (design review, DR1).

.. list-table::
   :header-rows: 1

   * - s11, s15, s17
     - Line
     - Logic
   * - 1, 1, 0
     - within one cell of one period
     - lock pattern, counts towards lock with vctrl in the window
   * - 0, 1, 0
     - within one cell of two or three periods
     - held for the lock count, a too-fast calibration failure
   * - any other
     - away from a whole number of periods
     - restarts the lock count before lock, and drops lock when held for the loss-of-lock count

The sampler cannot see a doubled reference (a bypassed divider) that band 0 holds at one period, and band 0 at fast is fast enough to do so. ref_monitor therefore times each reference period against an rppd and cap_cmim ramp and raises ref_fast when the period is shorter than the rate limit. Two ramps take turns, so the decision never races a reset. Each ramp is released by a rising reference edge, compared with the threshold in a clocked comparator at the next rising edge, and emptied in the low half of the period after that, a whole half period after its decision. A flip-flop toggled on falling edges picks the ramp, and the comparator's two input pairs share one regenerative latch, each ramp on its own pair. The threshold divides vdd with rsil and rhigh above rppd, the two top resistors in the ratio that cancels their temperature coefficients. The top spreads over the passive corners more than rppd, so the threshold falls where rppd and cap_cmim run slow, so the slow limit is 1.38 times the fast one, where rppd and cap_cmim alone spread 1.54 to 1. The limit is 5.14, 6.06 and 4.40 ns at tt, slow and fast, and 4.40 to 5.84 ns at the crossings (``python3 -m rivulet.blocks --rate``, schematic), inside the project's 4.0 to 6.667 ns with about 10% to spare at each end. After 20 periods at 300 MHz, a reference that settles from 165 MHz, or one period of 6.2 ns, ref_fast reads low at every edge of a steady 150 MHz reference at every corner and in three mismatch samples at slow and at fast (rate_release bench, schematic). ref_fast held for four logic cycles ends the search with a too-fast failure. Another ramp, emptied at each reference edge and read by a Schmitt trigger, drops ref_ok when no reference edge has come for about 100 ns.

The window comparator compares vctrl with an rppd ladder, at 0.42 and 0.72 of vdd during the search and at 0.30 and 0.82 of vdd once wide is set in lock, with a hysteresis step of 1.25% of vdd. Band limits are taken at the trip points that vctrl meets coming down from vdd, 0.498 and 0.854 V at tt (line bench, clean-clone run, schematic comparator).

The logic runs at a quarter of the reference. It holds the line at minimum delay through hold, so the loop can only lengthen it towards one period, then searches upward from band 0 at trim 15, steps the band at once on vc_lo, waits a second settling count on vc_hi, and declares lock after eight logic cycles in the window with the lock pattern. Cold start takes 0.65, 0.65 and 0.87 us at 150 MHz and 1.26, 0.78 and 1.68 us at 125 MHz at tt, slow and fast, against the specification's 6 us (model bench, clean-clone run, logic RTL under cocotb around the model). In lock, wide moves the thresholds out to the tracking range, so supply and temperature drift do not restart the search. A change between 150 and 125 MHz breaks the lock pattern for fewer cycles than the loss-of-lock count, so each break is followed by a four-cycle check at the search thresholds, and a lock point outside the window starts a new search, because the band's trim no longer holds the bandwidth there (design review, DR22). Drift outside the window with no break keeps lock and sets a drift bit (design review, DR30). The logic bench fails 2 of its 45 cases, the two rate changes from 125 to 150 MHz at slow, and only on their bandwidth of 1.93 and 1.74 MHz (logic bench, clean-clone run, RTL around the model). A stopped reference drops ref_ok, which asserts hold in the macro and resets the sequencer, while the register block keeps the host's settings and records the gap (design review, DR23). On transistors ref_ok fell 183 and 62 ns after the last edge at slow and fast, and vctrl ended within 0.01 mV of vdd (``make reference-gap``).

Outputs
-------

rivulet-quad keeps direct quadrature generation from the line. Two XOR combiners take the even taps 0, 2, 4 and 6 into I and the odd taps 1, 3, 5 and 7 into Q, using both edges of each tap, so Q lags I by one tap, which is 90 degrees of the output. Each tap drives the next cell, one combiner input (a dummy on taps 8 to 17) and one unit tap inverter, so all taps carry the same load. The combiner sees a tap through an input inverter of 2.35/0.75 um at 0.16 um with its trip point near mid-rail, and each series stack of its XOR tree is drawn in both orders. The worst quadrature error over 20 mismatch samples is 2.33, 2.98 and 2.58 degrees at tt, slow and fast, against the specification's 4 degrees (iq bench, clean-clone run, extracted line and schematic combiners), and the 2 degree stretch row is not met. Without mismatch the crossings give 0.05 to 1.30 degrees (iq bench, crossings run, extracted line). The duty cycle of I is 49.1, 48.9 and 48.9% (loop bench transistor run, clean-clone run, extracted line).

The thesis's indirect version divides the summed rings by two in two flip-flop dividers, one clocked by the sum and one by its complement (Chapter 3, section 4.3). Its quadrature then needs a 50% duty cycle and matched paths, while the Q path carries one more inverter and the ring's NOR gate and NMOS-type inverters hold the duty cycle away from 50%. A divide-by-four would remove the duty dependence but would run the core at four times the output (Chapter 3, sections 4.3 and 6.1). Measured, the error was 28.7 degrees at 900 MHz and 24.7 degrees at 1.7 and 1.8 GHz, and fell to 0.2 degrees only at 2.4 GHz (Chapter 4, section 2.2.1), with 23.4 degrees at 900 MHz in the bulk copy (Chapter 4, section 4.1.1.1). The direct version takes its four phases from a four-phase ring of fast and slow loops that the oscillator command starts and stops (Chapter 3, sections 6.2 and 6.3). It measured 3.1 to 4.1 degrees (Chapter 4, section 3.2.1), and 1.3 to 4.8 degrees in bulk (Chapter 4, section 4.1.2.1), while the power at 900 MHz fell from 174 mW to 54 mW (Chapter 4, section 3.2.2). The thesis sums it up as an error close to 30 degrees against one always under 5 degrees (Chapter 4, section 5.1).

The indirect version was set aside here for the same reasons. It needs a clock at twice the output, or at four times to be free of its duty cycle, and each duty error of that clock lands in the quadrature. In the direct form the quadrature comes from the tap spacing, which the loop holds at one sixteenth of a period, so the error is set by the matching of cells, tap loads and combiner inputs, which the iq bench measures in each mismatch sample. The indirect version was neither built nor simulated on SG13G2, so no figure of this project compares the two.

Figures not measured
--------------------

The following have no figure in the project's documents or in the thesis:

- a threshold voltage of the thesis's SOI devices or of the kit's devices, for which the line's range at the cold slow and hot fast ends stands in
- a static phase error of the thesis's loops in picoseconds, which the thesis gives only through its spurs and their dependence on the standard
- the quadrature error, spur and duty cycle of a line with the edge calibration, which is not built yet
- an indirect quadrature version on SG13G2
- phase noise of rivulet-quad, since ngspice has no periodic noise analysis and the random jitter is a model estimate
- the whole transistor settling with the rebuilt line_bias, since ``make lock-full`` and ``make lock-125`` last ran with the first line_bias of the drawn line
