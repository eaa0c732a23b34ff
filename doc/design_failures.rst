Design failures
===============

Each failure met while the transistor cuts were built, with its cause and the fix. Figures are from standalone schematic runs of each block while it was designed, at the typical corner unless a corner is named, except where a note names the sign-off run. The first section covers the first cut, the second the repairs that followed the second design review, the third the cut that made the loop gain hold over corners and added the rate check, the fourth the drawn delay line, the fifth the line_bias that holds the range at both temperature ends, and the sixth the model's gain against the transistor loop.

First cut
---------

Combiner input path too slow and uneven
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first xor_combiner hung its true and complement splitter directly on the unit input inverter. That inverter then drove about 3 um of gate through the pass gate and the first XOR level, so the internal nodes came 250 ps after the tap and the delay spread over inputs and edges was 36 ps. A buffer inverter now sits between the unit input inverter and the splitter, and each tap still sees exactly one unit inverter. The spread fell to 2.0 ps at tt, 3.4 ps at slow and 1.1 ps at fast.

Combiner spread follows the tap edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The unit input inverter is fixed by the line's dummy loads, and on slow tap edges it adds 6 to 8 ps to the rising-input path. The buffer and pass-gate PMOS widths compensate for it, but the compensation drifts with the PMOS to NMOS ratio over corners. The sizes chosen centre the spread over the three corners. The spread also grows by about 0.25 ps for each ps of difference between a tap's rise and fall times, so the tap edge shapes must stay matched.

Clock buffer skew on falling edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first clock_buffer had three stages with an always-on pass gate on the complement side. The pass gate carried the output inverter's gate load back to the stage before it, the internal edges slowed to 100 to 170 ps, and y and yb differed by 18.6 ps on falling edges. A fanout-of-three second inverter before the split, a stronger cross-coupled pair and a trimmed middle PMOS brought the skew under 2 ps at every corner. The buffer still pulls the duty cycle of y about 1% low, which is inside the stretch row but has little margin at slow.

PFD reset pulse too long
~~~~~~~~~~~~~~~~~~~~~~~~
The first pfd cleared its flip-flops through a NOR of both Q_N outputs, four delay inverters and NOR gates that merged hold into RESET_B, which made a reset pulse of 415 ps. The NAND of the two Q outputs now drives both RESET_B pins directly, and hold acts on SET_B of the feedback flip-flop and on D of the reference flip-flop. The pulse is 280 ps at tt and 395 ps at slow, set by the kit flip-flop's reset-to-output time, so a shorter pulse needs a flip-flop of the project's own.

PFD complementary outputs out of step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Q lags Q_N by one internal stage, and only Q carried the reset NAND, so the crossings of up and upb were 17 ps apart. Dummy NAND inputs on Q_N and a cross-coupled inverter pair on each output pair brought them within 9 ps at every corner.

Unequal load on the PFD inputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
tap_b0 drives both the PFD's reference input and the lock sampler's clock, while tap_b16 drives only the PFD. The sampler clock now passes one buffer, and the PFD carries an equal dummy buffer on its feedback input, which leaves 0.003 ps between the two paths.

Reference monitor chattering on restart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first ref_monitor used a plain inverter threshold with a weak feedback PMOS on the ramp. A reference pulse left the ramp just under the threshold, the feedback pulled it back over, and ref_ok rose, fell and rose again. A Schmitt trigger replaced both, and a smaller ramp capacitor restored the 100 ns time-out. The time-out still spans 58 to 180 ns over corners because the charging PMOS current moves by about 3:1.

Pump unit current low
~~~~~~~~~~~~~~~~~~~~~
The pump's 2 um unit mirrored a 9.5 um diode, and narrow devices carry less current per width, so trim 7 came out 20% low. The diode is now made of five of the same unit devices.

Pump replica off vctrl
~~~~~~~~~~~~~~~~~~~~~~
The replica branch sat 30 to 60 mV away from vctrl, which gave up to 6.7% UP/DN mismatch. The bias node had too little loop gain with a diode load, and the PMOS input pair's output device went into triode near the top of the range. The PMOS pair now folds into NMOS diodes at the summing node, and the bias node is driven directly with Miller compensation. The worst mismatch over codes and the tracking range is now 1.6% at tt and 1.8% at slow.

Pump matching loop slow or ringing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a 1.5 pF Miller capacitor the matching loop took about 30 ns to settle, and with 0.4 pF it overshot by a quarter. A 0.75 pF capacitor with 12 kohm in series overshoots by at most 7% and settles in 14 to 19 ns.

Pump charge left by overlapping pulses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Hold was first gated into the switch path through NAND and NOR gates, which gave UP and DN different effective widths and made the steering depend on the skew of the PFD's complementary outputs. Overlapping UP and DN pulses then left 2 to 3 fC, worth 50 to 70 ps of phase. Hold now acts through static series and diversion devices, and each output switch gate is made from its dump switch gate by a local inverter. The charge error of a 300 ps UP and DN pair is 1.2 ps at tt and 3.3 ps at slow, but 15.7 ps at fast, which is still above its 8 ps share and stays open.

Pump dump node low at the top of the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The dump buffer's NMOS input device fell into triode below the drop of the PMOS summing diode, so the dump node sat 37 mV under vctrl at the top of the range and shared about 1.4 fC. A wide summing diode and long input pairs fixed it.

Comparator lag on a ramp
~~~~~~~~~~~~~~~~~~~~~~~~
The first window_comparator tripped 30 to 65 mV late on a 1 V/us ramp of vctrl, because its large second-stage gate slowed the first-stage output while the overdrive grew slowly. Smaller, shorter loads and a half-length second stage brought the lag to 14 to 17 mV. The comparator still needs 14 to 17 ns to decide, so trip points are taken from a slow sweep and never from a fast ramp.

Upper comparator low in wide mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Near 0.82 vdd the upper comparator's input pair had only about 50 mV across it and fell into triode, so the second stage's offset showed and the trip sat 8 to 11 mV under its tap. A longer, narrower pair with short PMOS loads put every trip within 2.3 mV of its ladder tap.

Hysteresis switches kick the reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
When the comparator's own output swapped ladder taps, charge injection pulled the lower reference 26 mV the wrong way for about 1 ns. A small cap_cmim on each reference node cut the dip to 9 mV, which no longer causes a false flip.

Off bank loads too large and history dependent
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first load bank left the source and drain of an off load floating. The off loads still added about 150 ps a cell to band 0, and at 125 C leakage set their state, which gave -44 ps of fall-minus-rise on the first edge. The loads are now long and narrow, and a small hold device pulls the channel of each off load to its far rail.

Starver kickback on vcn and vcp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each switching cell moved vcn and vcp by about 10 mV, so the fall-minus-rise of a cell changed along the line by up to 15 ps in band 7. line_bias then decoupled vcn and vcp with about 1 pF of cap_cmim each. That decoupling put two poles at 10 to 20 MHz and made the slow loop ring (below), so it was removed again, and vcn and vcp now come from a low-impedance replica whose poles lie at or above 100 MHz at slow. The kickback it was meant to absorb is measured by the model bench's kick transient instead.

Unequal starving mirror ratios
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first line_bias mirrored the NMOS starver at 2:1 and the PMOS starver at 4:1, which gave 14 to 20 ps a cell of fall-minus-rise. The ratios are now equal and the NMOS diode is trimmed.

Cell rise and fall apart over corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
While the first inverter of a cell switches, the second inverter's conducting device ties its output to the moving shared source node, so the output edge starts early and the inner node's edges are about 6% slower. A wider first inverter and a trimmed NMOS diode centre the typical corner, but the compensation moves by about 10 ps a cell between fast and slow. The line bench reports about 3 ps a cell at tt and up to 7.5 ps at slow, against the budget of about 1 ps. This stays open and is the main cause of the 150 MHz spur.

Line operating point did not converge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In some band settings the operating point of the long inverter chain failed gmin and source stepping and fell back to a transient operating point. The line bench now sets .nodeset on the taps and on each cell's inner node.

Reference monitor held hold at start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the first closed-loop run the monitor's ramp started full at the operating point, so ref_ok stayed low for about 7 ns after the reference started. hold stayed asserted through the macro's own gate and pulled vctrl from the 0.54 V preset to 0.85 V, and the loop then took 20 cycles to return. The loop bench now starts the monitor's ramp empty, since the reference is taken as running before the preset.

Loop preset lands far from 300 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
To keep the loop bench's CPU time under 30 minutes a corner, its preset search stops after two secant steps on the line's delay. The line's gain is strongly nonlinear near the lower trip point (about 12 ns/V there against 5 ns/V across a band), so in the clean-clone sign-off run the preset landed 606 ps short at tt, 106 ps at slow and 770 ps at fast instead of about 300 ps. The tt loop still locked. A bracketing search that keeps its last two points on either side of the target is the fix, and is not made yet.

Loop rings at slow
~~~~~~~~~~~~~~~~~~
At slow the trim rule chose code 15 from a low line gain measured between the preset points, and the loop overshot from -97 ps to +74 ps and -56 ps before drifting towards -32 ps. A first-order loop cannot ring, so another pole sat in the loop. It was the 1 pF decoupling of vcn and vcp in line_bias, which was removed, and the loop bench's overshoot has been 0% at every corner since.

Behavioural loop slower than the transistor loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``make behavioural`` at tt took band 0, a preset 234 ps short and trim 0, and after 40 cycles its per-cycle error was still creeping from -266 ps towards about -20 ps, so it printed locked = 0. Its stand-in line follows an exponential law that is not yet fitted to the line bench, so its gain at the lock point is far from the transistor line's. Fitting the stand-ins to the block benches comes with the two-run form.

Second cut
----------

Cell fall-minus-rise follows the strength ratios
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Identical stages and equal source-node capacitance (psrc 14.9 fF, nsrc padded to 14.7 fF by an off NMOS) did not remove the cell's fall-minus-rise. It moves about 7 ps a cell for each micrometre of stage PMOS width in band 0 and 20 ps in band 7, and with the saturated current ratio of the two starvers, which the replica sets through its drain voltages (up to 9.5 ps a cell with an exact-copy replica). vcn now comes from a replica of the PMOS starver biased from vcp. The line bench reads a median of 0.2 ps a cell at the upper trip point at tt, but -2.3 ps at the lower trip, 2.5 ps at slow and -4.9 ps at fast, against 0.5 ps. This stays open on the pending list with the attempts (starver widths, stage PMOS width, bank PMOS load width, source-node padding, replica form).

Measured skew depends on the edge spacing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first-edge fall-minus-rise in band 7 at the lower trip point at fast moved from -2.9 to -8.0 ps a cell as the bench's reference edges went from about 1 ns to 6 ns apart, because the cells and the bias nodes recover from the rising edge over nanoseconds. The line bench now spaces the two edges half a period apart, as in lock.

Wide single-finger devices
~~~~~~~~~~~~~~~~~~~~~~~~~~
A single 64 um PMOS finger carried less current than a 12 um finger at the same bias, and NMOS current per micrometre grows with finger width. line_bias is built from fingers of at most 8 um, and each copy uses the finger of its reference.

Control device in triode at the top of the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the control NMOS draining straight into the vcp diode, its drain sat at about 0.45 V while its source rose to 0.37 V, and g_m fell from 305 to 250 uS across the window at tt. The control device now drains into a low-density PMOS mirror.

Pump copy in triode
~~~~~~~~~~~~~~~~~~~
A 2 um copy on vcn left ipump 38% low at vdd - 0.9 V at slow. A 0.5 um long, 32 um wide pair now copies the control current. It has no knee, but its current still rises 26 to 36% between vdd - 0.9 V and vdd - 0.4 V, so the pump's diode voltage enters the mirror ratio.

Band overlap lost at slow
~~~~~~~~~~~~~~~~~~~~~~~~~
A floor current and a wide control device compressed the current ratio across the window, and band overlap fell to 9.1 to 9.9% at slow. A smaller control device, a 3 uA floor and a steeper degeneration resistor give 21.6%.

vcn pole below 100 MHz
~~~~~~~~~~~~~~~~~~~~~~
With diodes at one starving current and no decoupling, vcn's pole was 93.7 MHz at slow. The diodes now carry twice the current, which gives 132.7 MHz at slow and 161.8 MHz at tt (``make line-bias-ac``).

Degeneration short of 1/R
~~~~~~~~~~~~~~~~~~~~~~~~~
The control device's own g_m and body effect leave g_m at about half of 1/R, and it spreads 365, 473 and 586 uS over slow, tt and fast. The loop gain therefore follows the corner by about 1.6 to 1, with the filter capacitance adding about 1.2 to 1, which the 2.35 to 1 bandwidth window cannot hold with one trim table. This is the cause of the open bandwidth rows.

Line bench over its CPU budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bench's 25 ps print step also capped the time step, and every run waited for tap 16. A 40 ps step (which moved the cell delay by 0.6% and the fall-minus-rise by 0.2 ps against a 10 ps step), timing taps 8 and 7 and stopping each run once both edges have passed brought it from 496 s to 199 to 222 s a corner, still above its 3 minute target.

Pump steering broke before make
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the output switch gate taken one inverter after the dump gate, both switches of a side were off during every transition. The source nodes swung up to 250 mV and overlapped pairs left up to 1.8 fC. Both gates now come through equal inverters from the complementary PFD outputs.

DN switch weak at mid-range vctrl
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With its source near 0.6 V the NMOS switch sat just above threshold because of body effect, the source node took over 300 ps to settle, and short DN pulses came out short. PMOS halves now sit in the DN switches, and half-size dummies cancel switch charge on vctrl.

Replica amplifier could not pull vbp low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The NMOS pair drove vbp directly and fell into triode near the top of the range, so the replica sat 109 mV under vctrl at 0.82 vdd. Both halves of the pair are now mirrored to the output.

Dump offset sets the pump's net charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each millivolt of dump above vctrl moves about -0.07 fC a cycle. A fourfold larger dump buffer settled so slowly that dump drifted 17 mV over eight cycles, so only the folding diodes grew, to 2 um by 2 um. The overlapped-pair charge still fits intercepts of 0.87, 3.34 and 0.36 fC at tt, slow and fast against 0.1 fC, and stays open.

Matching loop rang at high line current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the pump fed from the line current, the matching amplifier's 12 kohm Miller resistor let its loop ring at 150 uA, and 6 kohm alone left it ringing at fast with 200 uA. The resistor is now 6 kohm and the amplifier tail is halved, and the loop is stable from 10 to 200 uA.

Offset bench too costly
~~~~~~~~~~~~~~~~~~~~~~~
The offset search took up to six transients, about 160 s of CPU a sample. One transient at zero input offset, with the slope taken from the static currents, costs 20 to 38 s.

Combiner skew follows the input inverter's trip point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Tap edges take about 290 ps from 20 to 80%, so any offset of the unit input inverter's trip point from mid-rail becomes rising-minus-falling delay. That inverter alone adds 13.5 to 19.6 ps, and the buffer and complement inverter that compensate for it drift differently over corners. A 2.5/0.95 um buffer centred the first line's skew at -10 to +9 ps over the corners, but the second line's tap edges moved it to about -22 ps at slow (mean of 20 iq samples). An input stage insensitive to the trip point is still to be built, and DR14 stays open.

Combiner skew over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~
Vt mismatch of the small unit input inverter on slow tap edges gives 5 to 17 ps of random input skew per tap over 20 samples, more than the combiner's share of the quadrature and spur budgets, and a main cause of the spur_mismatch misses. A larger unit inverter would reduce it, with the line's dummy loads following.

Line error over mismatch breaks the scaling window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Mismatch moves the whole line by -366 to +260 ps at the nominal lock vctrl. Scaling each half period in place then ran out of quiet time, first reversing time and then leaving too little margin at the period's end. The iq bench now resamples I and Q on a uniform grid and places its window after scaling.

Search runs too short after the front cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The input buffer and front cell put tap 0 at 1.41 ns at slow, and a search run of one period plus 1.2 ns could no longer time a whole period. A run with a late tap 0 is now repeated once, longer, and later runs keep that length.

Whole-line runs too costly for the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A two-period run of the whole line cost about 40 s of CPU, so eight bands at several points would take half an hour. The model takes the cell delay from two cells of a four-cell chain carrying the line's tap loads, which agreed with the whole line within 0.1 ps at two points at tt.

Model line runs stopped before the delay's bend
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each model line run lasted long enough for 1.6 times the delay of the vctrl point before. With the second line_bias's small floor current the delay more than doubles between the two lowest points, the second edge fell outside the run and the measure failed in bands 2 to 7. Each run now lasts long enough for three times the previous delay.

String tests in ngspice control blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Inside ``if`` blocks, ``$&vsupply`` set every source to 0, so UP and DN gave identical currents. The supply is now a shell variable and each direction has its own block.

No dc bias inside a regenerative stage's edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The combiner's and buffer's outputs jump between rails within a 2 mV input step, so ``op`` at the crossing input lands on a rail. Their noise is taken in the settled states, and the jitter estimate leaves out their inner stages.

Kick transient over budget
~~~~~~~~~~~~~~~~~~~~~~~~~~
Four full paths kicked over 31 cycles at 150 MHz ran past 9 CPU minutes. Twin short paths at 500 MHz with 40 kicks cost 78 to 132 s.

line_bias's operating point at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the second line, gmin and source stepping and the transient operating point all failed in the model's line_bias deck at fast. line_bias is now loaded by one resting delay_cell for each cell of the line, and the pole is read from its gain curves in Python.

Hold decoded from a binary state could glitch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first sequencer decoded hold, band and trim from a three-bit state, so a change from settling to the lock count could pass through the off or failed codes and pulse hold into the macro. hold and wide are now bits of the state register and band and trim are registered. This was found by reading the RTL, since a zero-delay Icarus run cannot show it.

Band search left a lock point just above vl
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the first cut's parameters, line_bias's 8 to 26 MHz pole let vctrl overshoot a lock point 5 mV above vl by about 11 mV at trim 15, the comparator's hysteresis kept vc_lo set, and the search stepped to band 1. On the second cut's parameters (poles above 100 MHz) the droop case locks in band 0.

A doubled reference locks at one period at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Band 0 at fast spans about 183 ps a cell at vdd to 279 ps at vl, so 250 and 300 MHz lie inside it at one period, s11 reads 1 and lock is declared. DR1 assumed that band 0 at minimum delay lies between T and 2T at 300 MHz, which needs a cell of over 208 ps at vdd at every corner, while band 0 must still cover 415.6 ps at slow. Telling a doubled reference apart at fast needs a rate check against an absolute time, which the macro does not have. The two logic-bench cases stay as listed misses.

Hold released after tap 0's first edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With hold released by the logic's register two clock-to-output delays after a reference edge, the first line (without a front cell) put tap_b0's first edge before the macro's hold fell at tt. The PFD missed it, DN stayed on for a whole period, and the behavioural loop paired tap 16 with the reference edge after next. The input buffer and front cell now put tap_b0's edge 0.96 ns after the reference edge, against 0.43 ns for hold.

Loop operating point dropped its preset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Once hold came from a kit register, the closed-loop deck's operating point failed gmin and source stepping, ngspice fell back to a transient operating point that ignores every .ic, and vctrl started at vdd. The deck now sets .nodeset on every tap and inner cell node, as the line bench does.

Behavioural cell delay snapped to the time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The behavioural cell switched its ramp on a comparison, where ngspice places no time point, so each cell could move by up to one 10 ps step and the line error wandered by about 15 ps, wider than the 2% settling band. The ramp now switches on a tanh of its input.

Behavioural hold pulled vctrl the wrong way
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The stand-in hold current drew current out of vctrl. It now sources the pull measured on the pump's hold device, about 100 uA at tt.

iq search stopped short of one period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first iq bench searched the lock point on whole-line runs with at most three secant steps. The lower trip sits where the line's delay bends, so the secant converged slowly, and at tt it stopped 268 ps short, so the nominal transient ran at 0.549 V instead of 0.525 V. The lock point now comes from a four-cell chain at about 1.3 s of CPU a run, with the band found by bisection and the secant run to 10 ps of the line. At the new lock point the nominal tt figures moved from 0.25 deg and -30.1 dBc to 0.30 deg and -29.2 dBc.

Chain delay low where the line bends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At band 0 and the lower trip at tt the four-cell chain predicts a line 44 ps shorter than a whole-line run (2.8 ps a cell), and 30 ps shorter at band 1 and the upper trip. At the lock point the whole-line transient lands within 8 ps of one period at every corner, so the chain serves only to find that point, and each sample's remaining error is scaled out.

iq bench over its CPU share
~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each iq run costs about 14 s for its search and 49 s for its transient, about 62 CPU minutes for the 60 sample runs against a share of 30 to 40. Of the transient, about 6 s load the kit's mismatch libraries, 9 s find the operating point and 30 s run the transient at a 20 ps step. A 30 or 40 ps step saves a quarter but moves the quadrature error by 0.3 deg, so the step stays at 20 ps.

Transistor loop run released from hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ten-cycle transistor run was first released from hold like the settling run, and its start was moved by the release shift measured in the behavioural run. At slow this left the run 7.7 ps from its final error, so it showed no correction and no gain. The transistor run now starts in lock: the line starts with the levels of a line running at its start delay, both PFD flip-flops start reset, a kit tie cell holds hold low, and vctrl starts where line runs put the line 100 ps short of the period, within 10 ps. The hold release stays in the settling run.

Behavioural settling run on transistors under sign-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Under sign-off the shared include list named the transistor netlist for every run, so the settling run simulated every block as transistors, and at fast it had used 9.8 CPU minutes for 43 cycles when it was stopped. The loop bench now includes the corner header, the kit cells and the behavioural blocks itself for that run, and 69 settling cycles take about 7 CPU minutes.

In-lock start skewed by an unloaded line bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first in-lock run at tt paired the first tap 16 edge with a tap 0 edge 46 ps late, because the line runs that timed the start drove an unloaded ref, tap_b0 and tap_b16. They now carry the PFD, the lock sampler, the reference monitor and the ref wire, and their input delay went from 972 to 1017 ps, against 1018 ps in the loop.

First pair of the in-lock run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first pair of the in-lock run is still 22 to 32 ps off at fast and slow, and at tt the first correction was 5 ps for a 100 ps error, against about 13 ps a cycle later. The first DN pulse finds the pump and line_bias at their operating point, and the first tap 16 edge comes from a cell released from forced levels. The gain fit and the model comparison start at the second pair, and the run takes eleven cycles to keep ten. The slow corner's gain share is 80.6%, close to its 80% limit.

Loop preset and ringing of the first cut, closed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The preset now runs a secant on 1/delay from two-period line runs and landed 284 and 290 ps short at tt and slow against 300 ps. With line_bias's poles above 100 MHz (DR17) the loop no longer rings, and the transistor run's overshoot is 0% at every corner.

Third cut
---------

Cell delay not proportional to the starving current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Fitted as D = T0 + Q/I, the typical band 0 line carried T0 of about 3.1 ns, half of the 150 MHz period, so K_DL was (T - T0) g_m / I_line rather than T g_m / I_line. T0 is larger at slow and smaller at fast, which spread the loop gain 2 to 2.6 times between corners at the same period in the same band. The 2 um starving NMOS sat in triode through each edge, because the shared source node starts every edge at the rail, and the switches were barely stronger than the starving current. A four-cell chain on ideal bias showed the delay falling only as I^-0.4 between 120 and 180 uA. Starvers of 8 um and 24 um with 3 um and 6 um switches raise K_DL I_line / (T g_m), which the line bench now prints at every lock point, to 0.55 to 0.75 at every corner.

line_bias g_m at half of 1/R
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The input device on about 1 kohm, with the enable switch in its source path, gave about 0.5/R. A follower loop now holds the input device at a constant current, so the 4.7 kohm rppd sees vctrl less a fixed gate voltage, and the enable switch sits in the drain. A reference mirror adds an offset current, which narrows the current span of a band. The follower's body effect still leaves g_m at 0.86, 0.80 and 0.92 of 1/R at tt, slow and fast. An isolated-well input device with its body on its source reached 0.94 to 1.11 but had a second operating point with about 755 uA through a forward-biased body junction, and was dropped.

Bias poles fell with wider starvers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The gates of twenty wider starvers put the vcn and vcp poles at 68 MHz at slow. Replicas at three times the line current, a smaller follower PMOS and a narrower output mirror bring them to 104.6 MHz.

Rate ramp reset lost in a race
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first reset of the rate check's ramp ran from the comparator's decision to a dlygate4sd1 delay after the clock. That gate's delay of about 150 ps was no longer than the decision, so no pulse formed and the ramp stayed at vdd. With a dlygate4sd3 the pulse lasted about 200 ps, but a 2 um device left 0.28 V on the ramp. The pulse now runs between two dlygate4sd2 delays of the clock, whatever the decision time, and a 6 um device empties the ramp to 5 mV at slow.

Rate limit spread follows the passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The rate limit is R C ln 3 plus about 0.6 ns of reset delay. The kit's passive corners move rppd and cap_cmim by about 10% together, with rppd's 170 ppm/K on top, which is 0.80 to 1.23 times typical. The limit spans 4.18 ns at fast to 6.35 ns at slow, inside the 4.0 and 6.67 ns bounds but not the 4.6 to 6.0 ns aimed at. Replacing half of the capacitor with an accumulation-mode PMOS gave 4.53 to 6.72 ns and was dropped.

Comparator offset moved the slow rate limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a 2/0.26 um input pair and 1/0.13 um regenerative pairs, three slow mismatch samples spread the rate limit from 6.43 to 6.72 ns, above the 150 MHz period. A 4/0.5 um input pair and 2/0.26 um regenerative pairs, with the ramp resistor recentred, bring ten samples to 6.29 to 6.51 ns at slow and 4.16 to 4.28 ns at fast.

Combiner skew set by the input inverter's trip point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The unit input inverter switched 20.5 to 25.7 mV above mid-rail at every corner, so on tap edges of 220 to 300 ps it delayed a rising tap more than a falling one. Its share of the skew was +9.2, +5.4 and +15.3 ps at tt, slow and fast, while every later stage scales with gate delay and is smallest at fast, so no later stage could follow it over corners. Resizing the buffer and complement inverter alone moved the mean skew about 1.3 times as much at slow and 0.75 times as much at fast as at tt. The input inverter's channel length set the pattern across corners (at 0.2 um the slow corner sat 9 to 17 ps above tt, at 0.16 um 5 ps below). The input inverter is now 2.35/0.75 um at 0.16 um with its trip point near mid-rail, and the buffer 6.75/2.25 um. The mean skew over 20 mismatch samples is -0.2, +1.4 and +1.4 ps at tt, slow and fast.

Combiner random skew from the input inverter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the 1/0.5 um input inverter at 0.13 um each input's skew had a pooled sigma of 10.6, 12.0 and 8.8 ps over 20 samples at tt, slow and fast, about 9 ps of it from the inverter's Vt mismatch on tap edges of about 2.6 mV/ps. The new inverter has 2.5 times the area and brings the sigma to 7.7, 8.4 and 6.6 ps. Four times the area (2.6/0.7 um at 0.26 um) slowed every tap until band 0 at slow no longer reached one period at the upper trip, and was dropped.

Tap load follows the combiner buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a larger buffer the input inverter's output moves more slowly and less of its Miller charge falls inside the tap edge, so taps 0 to 7 ran about 1.9 ps a cell faster than the taps with dummy inputs. The dummy inputs now copy the input inverter with the buffer's devices on its output, and the cell's balance copy carries 13 fF for the buffer's gate. A bench deck with identical drivers reads the dummy and the balance copy within 0.2 ps of a real input at tt and slow.

Transistor run too short to separate gain from final error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At slow the loop gain is about 0.086, so ten transistor cycles cover less than one time constant and the decay is nearly straight. Fitting e[n+1] = (1 - g) e[n] + g e_final then traded g against e_final, and a weak first correction gave g = 0.046 and 55 ps of final error, although the cycle-to-cycle ratio of the same errors was about 0.09 with a final error near zero. The transistor run now lasts 1.5 time constants of the model's gain, between 10 and 20 cycles, which gave 10.7 ps and a gain share of 84.3% at slow.

Parameter files older than the line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model parameter files were made before the combiner input grew and its copies moved onto the line, so the logic's reset trim table and the loop bench's preset trim came from a faster line. Made again from the merged line with ``make parameters``, the typical table moved from 11, 10, 10, 9, 11, 8, 8, 3 to 10, 10, 9, 10, 8, 8, 3, 2, and at 125 MHz the typical line now locks in band 1, before the search that the mid-search reset case waited for reached band 2. The logic's reset table follows the new file, and that case now resets the search once it has left band 0.

Combiner skew on the merged line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the merged design the iq bench reads a mean rising-minus-falling delay of the combiner inputs of +13.5, +18.2 and +16.6 ps over 20 samples at tt, slow and fast, and +13.4, +17.8 and +16.4 ps in a nominal run at each lock point, against the -0.2, +1.4 and +1.4 ps recorded for the enlarged input. Tap edges in those nominal runs take 421 to 484 ps from 20 to 80%, longer than the 290 ps on which the input was centred, so the trip point's remaining offset counts for more. The skew now has the sign and about the size of the 16.7 ps by which the 50.25% reference delays every falling edge, so at tt and slow the two partly cancel, which fits the loop bench's nominal spur of -37.5 and -34.8 dBc there against -29.3 and -24.8 dBc when the skew was negative. With a 49.75% reference they would add. DR14 stays open.

Fall-minus-rise builds along the line at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At fast the rising tap edges are slower than the falling ones, 484 against 444 ps from 20 to 80% in the nominal iq run, and each cell adds up to 21.5 ps of fall-minus-rise. Tap 7 carries 127 ps, taps 0, 2, 4 and 6 a mean of 55.6 ps (line bench, worst over bands and trips), and the spur on I is -25.7 dBc in the loop bench's transistor run and -19.8 dBc in the worst of 20 iq samples. At tt and slow the same figures are 10.6 and 16.7 ps a cell, and the loop's spur is -37.5 and -34.8 dBc. The cell's two stages share one starving pair, so their balance follows how well line_bias sets the NMOS and PMOS starving currents equal, which drifts at fast. The cell is not changed here, and the spur rows stay open.

Loop gain on transistors above the model's at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At fast the transistor run's fitted gain is 0.221 against the model's 0.161 at band 2 and trim 9, a share of 137%, and the model misses the transistor errors by up to 21% of the first error. Sampling vctrl once a cycle in that run gives 0.0213 mV of vctrl change for each picosecond of error, 9% above I/C from the block benches, and the line gain in the run's own line runs (8.6 ns/V) agrees with the model's. The transistors settle to +4.3 ps rather than zero, from the PFD and pump offset, which the model leaves out, and that alone is about a tenth of the first error. A step of -3 mV on vctrl just before the tap 0 edge, in the loop bench's own fast line deck, lengthened that edge's trip to tap 16 by 20.8 ps against 24.4 ps for the same change held from the start, so the line answers a step with 85% of its static gain and cannot explain the excess either. The rest of the gain excess is not traced yet, and both rows stay open at fast.

Doubled reference on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``make doubled-reference`` releases band 0 at 300 MHz at tt with the line at its minimum delay of 4.69 ns. The model pairs each tap 16 edge with the reference edge after it and expects DN pulses of 2T - D, 1949 ps. On transistors the eleven pulses were UP pulses of about D - T (1342 to 1373 ps), so tap 16 was paired with the reference edge before it, vctrl stayed at vdd, s11 read 1 and the lock pattern 0. The logic still ends in a too-fast failure from ref_fast, so the part does not lock at two periods, but the model's pairing after hold is not what the transistors do in this case.

Line too slow at slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At the slow_cold crossing (ss, 1.14 V, -40 C) band 0's fastest cell is 547 ps at the upper trip, against 415.6 ps for 150 MHz, and no band holds 150 or 125 MHz. The degenerated control device gives a line current of about (vctrl - Vt) / R, and the cold slow threshold takes most of the window's headroom. The range repair of line_bias, in its own section below, closed it.

Behavioural settling run spent its time on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The loop bench's settling run took about ten CPU minutes a corner although its blocks are behavioural. The deck still held the line's dummy combiner inputs and the three kit flip-flops that release hold, all on transistors. In an eight-cycle copy of the tt deck the run took 154 s, 101 s with a behavioural line whose cells carry the fitted delay and no tap loads, and 19 s when XSPICE flip-flops wired as the kit registers, with the kit register's 200 ps clock-to-output at typical, released hold as well. Hold then fell 7 ps later than with the kit flip-flops and the cycle errors stayed within the behavioural cell's own spread. The settling run now uses both, and the loop bench took 15.9, 18.4 and 15.4 CPU minutes at tt, slow and fast instead of 22.8, 28.4 and 20.5, with the transistor run's figures unchanged.

Bench runs longer than their measurements
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Several runs went on well past the last edge they measure. Each model_line run lasted a period, three times the previous delay and 1 ns after the second reference edge, and the first run of each band four periods, although the measured edge leaves chain_b2 about three cell delays after that reference edge. Each iq search run went on to its reach bound after the arrival, the iq trip sweep went down to 0 V past the lower trip near 0.5 V, each loop_line run lasted two periods although both measured edges pass within about 1.2, and the iq transient ran past I's first edge of the second period, the last edge its figures read. Each now stops at the first point past its edges with ngspice's stop command. Its time condition comes last, so ngspice sets no breakpoint, and the time steps and every measured value stay as they were. Run side by side at tt, the model_line deck took 89 s instead of 132 s with the same delay table and a loop_line run 36 s instead of 45 s with the same delays. Run one after the other at slow, the iq search took 13.5 s instead of 17.7 s with the same band, vctrl and run count. The iq transient keeps 95% of its time points at tt and 93% at fast, and the figures of all 40 samples are unchanged.

Operating points retried plain Newton iteration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each of the 37 operating points of the model pump deck and the 20 of the model noise deck first spent 100 Newton iterations that never converged, then found its solution by gmin stepping from zero. With noopiter they go to gmin stepping at once. Run side by side at tt, the pump deck took 15.2 s instead of 20.1 s and the noise deck 21.0 s instead of 28.5 s, with every value they write unchanged.

Transistor loop figures at fast hang on the start point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Trying the KLU solver in the loop bench's line runs and transistor run moved the first line delay at fast by 1.2 ps. The preset and start secants carried that into a start 101.9 ps short of one period instead of 98.8 ps, both inside the 10 ps start tolerance, and the transistor run then gave a gain share of 148.7% instead of 137.3%, a static phase error of 1.86 ps instead of 4.30 ps and a model error of 18.3% instead of 21.1%. Within its own start tolerance, then, the fast run's gain share moves by about 10 points and its final error by about 2 ps. The loop bench keeps the default solver, so its figures stay as they were, and the fit over so few cycles at fast stays open with the loop_gain_share and model_agreement rows.

iq operating point by gmin stepping in every sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each iq sample found its operating point by gmin stepping from zero, since plain Newton iteration fails from the taps' levels alone. In tt sample 1 that took 622 iterations and about 14 s of its 60 s ngspice run. ``make iq-nodesets`` now writes the nominal deck's own operating point at the nominal lock point for tt, slow and fast into ``benches/iq_nodesets/``, and each sample includes its corner's file in place of noopiter. Plain Newton iteration then converges in 7 iterations and 0.6 s in tt sample 1. A nodeset on a node the deck lacks fails the run, as every bench's runs fail on a node that ngspice reports missing, so the files are made again after any netlist change, and where plain Newton iteration fails from the nodesets ngspice goes on to gmin stepping after its 100 iterations. That happened in 6 of the 20 fast samples, whose PFD found no operating point near the nominal deck's half-reset one. Run two at a time, the 20 samples' own ngspice runs took 930 CPU s instead of 1130 at tt and 1108 instead of 1168 at fast, and the whole bench 1234 instead of 1429 and 1365 instead of 1412.

The PFD's two flip-flops have several operating points with both clocks at rest. Gmin stepping leaves each set, reset or held half reset by the NAND feedback, and which one it finds follows the solver's rounding, so the change to the KLU solver had already moved them in 13 of the 20 tt samples and 9 of the 20 fast ones. With the nodesets they start as in the nominal deck wherever plain Newton iteration converges, which moved them against the previous runs in 11 tt samples and 6 fast ones. No other node moved by more than 1.1 mV at the operating point, and against the previous runs no input skew of the 40 samples moved by more than 0.07 ps, no line error by more than 0.004 ps, no quadrature error by more than 0.004 deg and no spur by more than 0.003 dB.

Every iq sample repeated the nominal search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each iq sample searched the nominal band and vctrl on its own, without mismatch, in about eight chain runs, so the 20 samples of a corner found the same lock point 20 times, 302 CPU s at tt and 255 s at fast. ``make iq-nodesets`` now records the nominal lock point beside its nodesets, and a sample takes it after one chain run confirms it within the search's 10 ps and one more shows that the next faster band does not reach a period at the lower trip point. Anything else, such as a changed netlist, sends the sample to the full search. Run side by side with the full search, all 20 samples at tt and at fast took the recorded point and printed every figure unchanged, and the search took 95 s instead of 302 s at tt and 132 s instead of 255 s at fast.

Offset runs spent time before the measured cycles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
tt sample 1 of the offset bench took 13,350 Newton iterations in its transient and 1,322 in its static currents. Gmin stepping left the transient's operating point with the reference flip-flop balanced against its own reset, q_up and reset_b near 0.6 V, and that state fell to one side at a random time in the 4.2 ns of hold, which also carried an unused clock edge. Each of the two static currents went through gmin stepping as well. The transient now starts 0.83 ns before hold releases, with both clocks high and the detector in the state that hold gives it, and the DN current comes from a two-point sweep that starts from the UP solution. tt sample 1 now takes 12,181 and 436 iterations. Run side by side on one core each, the 20 samples took 762 CPU seconds at tt and 814 at fast, against 824 and 893 for the previous bench. The offset moved by at most 0.15, 0.06 and 0.08 ps at tt, fast and slow, and the currents not at all. The charge per cycle moved by up to 0.0059 fC, more than 0.5% of it in 8, 10 and 5 of the samples at those corners, because the previous start left each sample's hold in a slightly different state.

Measuring one cycle earlier saved another 15% of the transient's iterations but moved the offset at slow by up to 0.81 ps, so the bench still measures the fifth and sixth cycles after hold. At slow those cycles are not settled either. Slow sample 16 gives -0.098 fC a cycle there and about -0.052 fC from the tenth cycle on, 1.4 ps of offset apart. The settled check passes it, as it compares only the two measured cycles and lets them differ by the pump current for 3 ps.

The 20 ps step limit stays over the whole run. A limit that followed the pulses, made by a dummy capacitor on a piecewise cubic source that held the step near 20 ps from each edge through the pump's recovery, cut another 15% of the transient's iterations but moved the charge by up to 0.008 fC in the three samples tried. The integ measure uses Simpson's rule only where steps are equal, as the 20 ps limit makes them through each pulse's tail, and the trapezoidal rule elsewhere. The step limit itself biases the figure, since a 10 ps limit moves the charge of tt sample 1 by 0.024 fC, about 0.6 ps of offset.

Loop bench measured blocks that it never read
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The loop bench ran the model bench's whole block measurement, with the line deck over all eight bands and the rate bisection, although its band search stops at the first band that holds the rate and none of its figures reads the rate limit. It now runs the line deck one band at a time from band 0 up to that band (band 0 at tt and slow, band 2 at fast) and leaves the rate deck out. A band run alone gives the same delays as in the eight-band run. Run side by side with the earlier bench, and with the pump deck's change below, the block measurements took 27.9 s instead of 133.6 s at tt and 61.7 s instead of 151.5 s at fast, and the whole bench 695 s instead of 814 s at tt and 682 s instead of 795 s at fast. Every figure that it prints stayed as it was at tt, slow and fast.

Kick transient ran past its last moved edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model bench's kick transient lasted 1.5 periods past the last kicked reference edge, although the last edge that it reads passes the measured output about one stage delay after that edge. It now ends a quarter period after the last output edge that a kick moved. The time steps up to there are unchanged, and the run took 9717 Newton iterations instead of 10052 and 119.7 s instead of 124.9 s at tt, with every jitter figure as it was at tt and fast.

Pump deck solved every middle code from scratch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model pump deck found the current of each of the 28 middle trim codes at an operating point of its own, each by about 240 iterations of gmin stepping from zero. The middle codes now come from four dc runs a direction over the two lower trim bits, which carry each code's solution into the next, so the deck solves 17 operating points from scratch instead of 37. It took 6562 Newton iterations instead of 8911 at tt, and run side by side 14.2 s instead of 19.0 s at tt and 16.6 s instead of 20.5 s at fast. Every value it writes is unchanged at tt, slow and fast.

Noise deck solved each bias point twice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model noise deck ran an operating point to read each bias point's node voltage, and the noise analysis then solved the same point again from zero. With keepopinfo the noise analysis keeps its own operating point, which gives the node voltage, and the separate one is gone. The deck took 2246 Newton iterations instead of 4492 and 11.1 s instead of 18.2 s at tt, and every value it writes is unchanged.

Rate limit follows the bench's step and run length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The rate bisection runs each transient at a 20 ps largest step over four reference periods, which is about 30 s of the rate deck's 39 s at tt. A 50 ps step moved the limit at tt from 5.197 to 5.158 ns and a 200 ps step to 5.217 ns, and three periods a run instead of four moved it to 5.158 ns at tt and from 4.182 to 4.162 ns at fast, each time because one decision of the bisection changed. The limit therefore carries about 0.04 ns from the bench's own numerics, four times the resolution to which it is printed, and the deck keeps its step and length.

Impulse sensitivity taken over the wrong charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each kick of the model bench's kick transient is a trapezoid of 50 uA, flat for 10 ps between edges of 1 ps, which carries 0.55 fC, but the edge shifts were divided by 0.5 fC. The impulse sensitivities, and the random jitter built on them, were therefore about 10% high. The kick transient is unchanged, and the shifts are now divided by the charge that the trapezoid carries.

Line bench operating points by gmin stepping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Plain Newton iteration fails at the operating point of the line bench's transients, and gmin stepping then takes 250 to 450 iterations each, about a fifth of the bench's iterations. Holding the comparator outputs and the inverted enables of line_bias and bias at 0 V through each operating point let it converge in tens of iterations and cut the bench from 327 to 231 CPU s at tt, but at fast it moved tap 0's fall-minus-rise referred to the ref pin from 14.57 to 12.83 ps and the slowest cell by 0.005 ps. With vc_lo held low and its complement free, the lower-trip operating point at fast settled with the complement low, so the comparator flipped as each run started and the reference edge moved by 2.2 ps. The hold is taken out and the bench solves its operating points as before. Starting each band from the bias, comparator and line_bias nodes that the first band's run solved kept every figure at all three corners and cut the bench by about a fifth, but it names 48 inner nodes of three blocks in the deck and is not taken in.

Of those blocks the window comparator is the one that defeats plain Newton iteration at the upper trip point. At each trip point gmin stepping can leave one half of it part way up its threshold, as at the lower trip point at tt, where lower_out rests at 0.37 V with vc_lo low. A nodeset on vc_lo alone sent that half to its other solution with vc_lo high, while nodesets on the second-stage output, the inverted flag and the flag of both halves, taken from band 0's run at the same trip point, gave band 1 the same operating point within 2 pV in 16 to 28 iterations. The bench now runs band 0 at both trip points as before, keeps those six levels from each run, and reloads the circuit with them as nodesets before bands 1 to 7 at the upper trip point and again before the lower one. The transients and every edge that the bench writes are unchanged at tt, slow and fast, so every figure is too. Run three corners at a time on the shared machine, the bench took 294, 316 and 309 CPU s at tt, slow and fast, against 386, 400 and 333 s for the old deck run the same way. At the lower trip point line_bias can defeat it as well, and there all seven runs at fast and one at slow still fall back to gmin stepping after 100 iterations from the nodesets, as they did from the taps' levels. Carrying line_bias's eight inner nodes with vcn, vcp and ipump as well let the fast band 1 run converge in 29 iterations.

Each run's stop command names its time condition first. ngspice warns that the breakpoint at 3.5 ns lies in the past and is ignored, but each run still takes a time point there, also after the reload. Naming the time condition last removed that point and moved the slow corner's falling reference edge by 4.4 ps, so the stop stays as it was.

Drawn line
----------

Starving current follows the finger width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The drawn cell splits its starving PMOS into eight fingers of 3 um and its starving NMOS into four of 2 um, while line_bias still mirrored them from single fingers of 24 um and 8 um. The kit's models carry a current per width that follows the finger width. At 0.6 V of gate drive at tt, eight 3 um PMOS fingers carry 165.9 uA and one 24 um finger 57.9 uA, and four 2 um NMOS fingers carry 260.2 uA against 324.6 uA for one 8 um finger (a dc run of the devices alone). The drawn cells therefore carried about three times the P current that line_bias meant, and the first line bench on the extraction gave 209.4 ps of fall-minus-rise in the worst cell and 1424 ps at tap 7 at tt. The schematics now carry the drawn finger counts, and line_bias's vcp and vcn diodes and its replica are split into fingers of the cell's widths, so the mirror copies the starvers finger for finger. The worst cell then gave 19.7 ps at tt with line_bias otherwise unchanged.

Band 0 of the drawn line too slow at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the mirror matched, band 0 at the upper trip point of the extracted line was 434.6 ps at slow, against the 415.6 ps that the 150 MHz rate needs, because the drawn wiring adds about 17 fF to every node and slows band 0 by about a fifth. The follower's degeneration in line_bias went from 18 to 16 squares of rppd, which gave 417.4 ps, and then to 14 squares, which raised one cell's starving current at the slow upper trip point from 117.1 to 137.2 uA and gave 398.6 ps (line bench at slow). The delay moves only about half as much as the current, because part of each edge is set by the stage devices and not by the starvers.

The 14-square resistor broke the bandwidth rows. Its larger current ran the follower's feed device out of headroom near the top of the window at slow, where g_m fell from about 190 to 110 uS (a dc sweep of line_bias alone), so the lowest bandwidth after trim fell to 1.73 MHz at slow while the highest rose to 5.08 MHz at fast (model bench in a clean-clone run of the whole configuration). An offset of six references with 18 squares instead gave 405.7 ps at slow and 536.5 ps for band 7 at fast (line bench), but 1.93 MHz at slow once the chain benches had lost their double wire estimate (below). The resistor is now 16 squares, the offset five references, and the feed device and its copy three times 8 um where they were twice. The wider feed keeps its headroom further up the window. Band 0 then reaches 399.7 ps at slow and band 7 562.9 ps at fast at the trip points in the model's parameter files, and the bandwidth after trim spans 2.07 to 2.30 MHz at slow, 2.98 to 3.31 MHz at tt and 3.99 to 4.60 MHz at fast (``make parameters`` and the model's bandwidth figures from its files). A feed of four times 8 um held g_m further but put line_bias's lowest pole at 95.3 MHz at slow, and three times gives 103.8 MHz (line_bias_ac bench at slow).

Chain benches counted the cell's wiring twice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The chain benches of the model and of the iq search kept the 3 fF estimates on every chain node and tap_b after the delay cell became its extraction, which carries that wiring itself. The chains ran about 3% slower than the whole drawn line, so the iq search found band 0 slower than one period at the upper trip point at slow, where the line bench found 405.7 ps. The estimates inside the cells are gone from the chain, kick and noise decks, whose dummy combiner buffers now take the drawn line's two fingers, and the model's fastest band at slow now lies within 1 ps of the line bench.

Lock point at the edge of a band at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At fast the block measurements put band 2's 150 MHz lock point just above vl, and the loop bench preset band 2, but the line runs on transistors put it at 0.519 V, 2 mV under the comparator's lower trip point. The settling run then ended with vc_lo high and the loop bench printed locked = 0, where the search would have stepped up a band. The preset now takes the next band while the line runs put the lock point under vl, as the search does on vc_lo.

Range at both temperature ends
------------------------------

Fastest band too slow at slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the drawn line and the first line_bias, band 0 at the upper trip point took 520.0 ps at ss, 1.14 V and -40 C, and 442.9 ps even with vctrl at vdd (the cover bench, and short runs of the same deck). line_bias gave 114.4 uA of ipump at the trip point and flattened near 146 uA. An ideal current into the output diode in place of the V-to-I showed what the line needs: band 0 reaches 415.6 ps at 161 uA at ss and -40 C, and band 7 stays at 501 ps or more at ff, 1.26 V and 125 C only below about 121 uA at the lower trip point. The follower's threshold, lost between vctrl and the degeneration, is largest exactly where the line needs the most current, and the reference offset of five references was largest where it needs the least, so the two ends asked for a current ratio of 1.6 that the old V-to-I turned into 0.85.

line_bias now puts the threshold back and takes out a current that follows the supply. A replica follower, biased like the main one from a stack of two diodes, sits at one threshold above ground, and eight copies of its current add twice the threshold that the main follower loses. A resistor from vdd to a diode takes out six times vdd less a threshold over 58.5 squares. The degeneration, the replica's copy ratio and the offset were chosen from a grid of dc sweeps of line_bias at seven corner and temperature points against the two currents above. The first choice, with the main follower at 17.5 squares and its copy at twice its feed, gave a fastest band of 349.4 ps at ss and -40 C and a slowest of 700.5 ps at ff and -40 C in the cover bench.

Follower pole at the bottom of the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
That first choice put line_bias's lowest pole at 65.9 MHz at slow, at vctrl 0.45 V, where the main follower carries little more than its own bias and its feed device is nearly off. Halving the degeneration and copying the feed one to one gave 81.5 MHz. A standing current of four references through the feed gave 115.8 MHz and eight gave 151.2 MHz, and a feed of four times 8 um for headroom at the top then gave 104.4 MHz (line_bias_ac bench at slow). A feed of six with six references of standing current kept more slope near vh but put the pole at 76.1 MHz and was not taken. With the floor below in place, line_bias's lowest pole is 129.6, 101.6 and 129.8 MHz at tt, slow and fast (``make line-bias-ac``).

Line stalls under the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The subtracted current empties the output diode below about 0.4 V, so the model's line sweep found no edge at 0.25 vdd, where the old line_bias had left the line at its offset current. A floor of five references beside MNR keeps about five thirds of a reference in every cell. Below a third of a period the model's sweep now times the first edge from rest, because the second edge would meet the first in its short chain. At ss, 1.14 V and -40 C the cover bench's band 7 operating point then failed every gmin and source step with a floor in place (either a mirror or an rppd resistor), and a shunt of 10 Gohm on every node lets it converge.

The floor adds to the current of band 7 at the lower trip point, most at ff and 125 C, where the reference current is largest. Six references took the slowest band there from 694.4 to 547.9 ps, and five give 568.7 ps (cover bench).

Loop gain spread after the range repair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each band now spans from 1.8 to 3.5 times its current over the search window, so more bands hold each rate and their lock points reach the ends of the window, where the cell's delay answers the current less at the top and more near the floor. The model's bandwidth after trim first spread from 1.60 MHz at slow to 6.77 MHz at fast (model bench). Recorded attempts:

- Eight vctrl points a band in the model's line sweep, denser in the window, in place of six. The six-point curve had kinked near the floor and overstated the line's gain there. 1.43 to 5.29 MHz (the model's bandwidth figures from the parameter files).
- A constant share taken off the pump current, 5 to 30 uA, in the model's pump tables. The spread over corners did not narrow, 1.60 to 5.09 MHz at best.
- A share that follows the reference current, which is 8.5, 10.5 and 13.3 uA at slow, tt and fast. Leaving the floor out of ipump takes about one reference off the pump at every corner, and more at fast. 1.47 to 4.66 MHz, with tt at 3.00 to 3.31 MHz, which is the form taken.
- A wider feed with less standing current for the slope near vh at slow, where the main follower's drain sits only 78 mV over its source at vctrl 0.85 V. The pole fell to 76.1 MHz, so it was not taken.

In the clean-clone run of the whole configuration the model bench gives 3.08 to 3.32 MHz at tt, 4.31 to 4.75 MHz at fast and 1.40 to 2.11 MHz at slow. Eight of the twelve lock points at slow lie under 2 MHz, band 7 at 125 MHz near vh at 1.40 MHz and seven more between 1.74 and 1.99 MHz. The trim table is one for every corner, and the fast corner's highest point and the slow corner's lowest are 3.4 to 1 apart, or 2.7 to 1 without band 7 at 125 MHz, against the 2.5 to 1 of the window, so no table holds both. The row stands on the pending list.

Loop gain against the model
---------------------------
Line's answer to a vctrl step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The transistor loop's gain was 134.8, 99.2 and 138.9% of the model's K_DL I_cp / C at tt, slow and fast, and four candidates were measured side by side at fast. In the loop bench's line deck at band 3, with vctrl held at 0.554 V by a source and stepped by -10 mV 0.3 ns after tap_b0's sixth edge, where the pump moves it in lock, that edge's trip to tap 16 lengthened by 63.5 ps and every later edge's by 81.4 ps, as much as the same change held from the start (twelve-period runs of the deck). The line thus takes 78% of a correction on the edge that tap 0 launched with it and the rest on the next edge, with no overshoot, so a line faster than its static sweep cannot explain the excess. The model leaves this split out, because it needs a whole-line transient of about 100 CPU seconds a corner.

Kickback on vcn and vcp in the loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With no decoupling capacitor on vcn and vcp, the fast transistor run, repeated with vcn, vcp and ipump saved, shows both swinging about 3 mV either way inside each cycle as the edges pass. Their means over each cycle moved by 0.15 to 0.19 and -0.17 to -0.21 times vctrl's, against 0.148 and -0.166 in static line runs at 0.549 and 0.559 V, and by the tenth cycle they lay within 0.01 mV of the static values at the same vctrl. Over nine pulses vctrl fell 10.02 mV, where the pulse-pair charges measured at the same trim and vctrl (below) give 9.77 mV on the filter capacitance, so the kickback does not reach the pump current through ipump either. It accounts for neither the gain excess nor the model's miss.

Pump charge near zero error
~~~~~~~~~~~~~~~~~~~~~~~~~~~
Pulse pairs from the PFD into vctrl held at 0.55 V, at fast and trim 8 as in the loop bench, carried 65.8 uA for each picosecond of the first 10 ps with fb early and 68.1 uA with fb late, against a static current of 58.2 uA (offset deck, one run a skew). The excess over the static current grows to 0.24 fC early and 0.40 fC late by 50 ps and stays there, so beyond 50 ps each further picosecond carries the static current. This is the 9% by which vctrl outran I/C in the loop. The pump bench's overlapped pairs of equal width, with a slope of 2.1% at fast, measure the pump's mismatch and not this.

The model now lengthens the error of each pulse pair by the pump's excess, in seconds of the pump current, interpolated between the errors at which it was measured and held beyond the last. Its loop gain takes the slope near zero error, K_DL I_cp (1 + excess at 10 ps / 10 ps) / C. The block measurements take the excess at every corner from one pulse deck at trim 7 and 0.6 vdd, which holds the skew at zero for three cycles and then runs each error of 10 and 50 ps early, late, late and early, so that a charge drifting from cycle to cycle cancels. It reads the excess against the current of the pump table at the same point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Excess at 10 ps
     - Excess at 50 ps
     - Loop gain
     - Pulse deck CPU
   * - tt
     - 1.36 ps
     - 5.02 ps
     - +13.6%
     - 58 s
   * - slow
     - 0.99 ps
     - 3.76 ps
     - +9.9%
     - 54 s
   * - fast
     - 1.66 ps
     - 5.05 ps
     - +16.6%
     - 70 s

On the first line_bias of the drawn line, the higher gain moved the logic's reset trim table from 10, 9, 9, 8, 9, 8, 7, 8 to 8, 6, 7, 6, 7, 6, 5, 6 (``make parameters``). The table now follows the line_bias of the range repair above.

First pair's correction in the gain fit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the loop bench runs on the extracted line behind the pending list, the first pair of the transistor run sat 81, 54 and 8 ps beyond the second at fast, tt and slow, because its tap 16 edge comes from a cell released from forced levels. Since the line takes part of each correction only on the next edge, that pair's large pulse still moved the second pair's step. At fast that step was 18.7 ps, where the pulse-pair charge and the static line give 12.4 ps. Fitted from the third pair, the same runs give a gain share of 114.5, 103.8 and 103.3% at tt, slow and fast, so the excess had followed the first pair's offset from corner to corner. The fit and the model comparison now start at the third pair, and the run takes twelve cycles to keep ten. The PFD shows no dead zone, since the net DN width followed the error within 1.5 to 3 ps down to 3.9 ps.

Gain that grows as the error shrinks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the range-repaired line_bias and every step above, the clean-clone run's loop bench fits a gain share of 94.3, 96.1 and 128.3% at tt, slow and fast, and the model misses the transistor run by 20.6, 3.1 and 24.0%. From the third pair on, the ratio of one cycle's error to the last falls from 0.87 at -58 ps to 0.66 at -6 ps at tt, and from 0.77 at -44 ps to 0.59 at -5 ps at fast, so the transistor loop's gain grows as the error shrinks. A linear fit over those cycles reads the faster tail as a higher gain and a final error of +16.2 ps at tt and +4.9 ps at fast, where the run itself ends at -1.2 and -1.1 ps. The vctrl step of such a run is a few millivolts, over which the line's gain is constant, so the growth lies in the charge of short pulse pairs, which the model's excess, measured at 10 and 50 ps, does not follow below 10 ps. The whole transistor settling at tt, from 573 ps of error at 150 MHz and 669 ps at 125 MHz, fits a gain share of 50.9 and 51.7% while the model follows it within 5.0% (``make lock-full`` and ``make lock-125``), so the model holds the large step and misses only the short pulses near lock. The fast corner also locks 2 mV above vl, in band 1, where the line's gain is 20.4 ns/V against 14.6 ns/V at the tt lock point. Both rows stay on the pending list with the three attempts above: the fit from the second pair, the pump's pulse-pair excess in the model, and the fit from the third pair.

Line error over mismatch after the range repair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The range-repaired line_bias subtracts a supply-dependent current and adds back two thresholds from a replica, and each of those copies carries its devices' mismatch into the line current. At the nominal lock point the iq samples' lines lay from -1123 to +627 ps from one period at tt and from -1587 to +750 ps at fast, against -366 to +260 ps with the first line_bias (iq bench in the clean-clone run). Twelve of the 60 samples then failed, since a line more than about 430 ps slow leaves no quiet time to scale the waveforms about, and the quadrature and spur rows read no value. A part with such a line locks elsewhere, so a sample whose line lies more than 300 ps from one period now runs again at its own lock point. Its first run shows an offset in vctrl against the nominal chain, the nominal chain shifted by that offset gives the band that the search would take, and a second run, where needed, steps by the chain's slope. A recentred sample costs about 70 to 95 CPU seconds against 35 for one run. In the clean-clone run 30 of the 60 samples ran again, 12 of them in another band than the nominal one, every sample gave its figures, and the samples' own ngspice runs took 50.4 CPU minutes against 33.7 in the run before.

The spread is wide enough to lose a part. At 125 MHz at fast, mismatch sample 1's line runs as the nominal line does at about 0.10 V more vctrl, and no band then reaches one period at the lower trip point, so that part would end its search in a calibration failure (``make rate-125``). At 150 MHz the same sample locks in band 5 where the nominal line locks in band 1. The range rows are met on the nominal line only, and the mismatch of line_bias's replica and offset paths was the next thing to shrink, with larger devices in those copies.

line_bias now runs its threshold stack, its replica and its offset diode at four times their former current, each device or resistor strip there as four copies of the one before. MNA, MNB and MNT carry four references each, MPT and RREP four times the replica current, and MNF, ROFF and ROFF's enable four times the offset current. MNK copies MNA at two to one and MNFLOOR at five to four, MPTQ copies MPT at two to one and MNG copies MNF at three to two, so every current density, node voltage and copied current stays as it was and only the mismatch of those devices falls. Longer devices at the same width-to-length ratio would match as well, but their thresholds differ from those of the 0.5 um devices that they cancel, which moves the nominal line current, and MNI, MNK and MNFLOOR would then follow with more capacitance on degenerate and vcp. The copies draw six more references and three times the former replica and offset currents from the supply, and the loop bench's power figure was taken before them.

Over the iq bench's first four samples at tt, the lines at the nominal lock point now lie from -730 to +386 ps from one period, against -1140 to +521 ps before, and their root mean square falls from 633 to 415 ps. Samples 1 and 3 still lie more than 300 ps out and run again at their own lock points, so their nominal-point errors come from each sample's deck run once more at the nominal lock point. The quadrature error and the spur hardly move, since each sample is measured near its own lock point either way. Over twenty samples at fast the spread falls by about a third as well. Those samples ran through the bench with the new line_bias only, and the errors before come from each sample's deck run at the nominal lock point with the former line_bias in its place, which gives the same draws, since the two netlists hold the same devices in the same order. At 125 MHz at fast, sample 1 now locks in band 6 at 0.532 V after one recentred run, where with the former line_bias the same bench found no band that reaches one period at the lower trip point (iq bench, ``-D rate=125 --corner fast --samples 2``, run on both netlists). The spread still sends half of the fast samples to their own lock points, so the range rows remain met on the nominal line only. line_bias's lowest poles rise by 3.6 to 9.5 MHz, and the line's delays and fall-minus-rise at code 32 and the band coverage stay within 0.4 ps of what they were.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Run
   * - Line error at the nominal lock point, tt samples 1 to 4
     - -1139.8, -69.7, +521.4, -171.9 ps
     - -730.4, +58.1, +386.1, -35.4 ps
     - iq bench, ``--corner tt --samples 4``
   * - Line error at the sample's own lock point, tt samples 1 to 4
     - -97.9, -69.7, -4.5, -171.9 ps
     - -37.5, +58.1, 0.0, -35.4 ps
     - iq bench, ``--corner tt --samples 4``
   * - Worst quadrature error and spur at tt
     - 0.184 deg, -24.80 dBc
     - 0.178 deg, -24.73 dBc
     - iq bench, ``--corner tt --samples 4``
   * - Line error at the nominal lock point, fast samples 1 to 20
     - -1601.6 to +2002.4 ps, root mean square 794 ps, 15 samples beyond 300 ps
     - -1063.0 to +1082.7 ps, root mean square 514 ps, 10 samples beyond 300 ps
     - iq bench, ``--corner fast --samples 20``
   * - Worst quadrature error and spur at fast
     - not run
     - 2.41 deg, -18.05 dBc
     - iq bench, ``--corner fast --samples 20``
   * - Lowest pole at tt, slow and fast
     - 129.0, 101.1 and 129.1 MHz
     - 132.6, 106.1 and 138.6 MHz
     - line_bias_ac bench
   * - Cell delay at tt, band 0 at the upper and lower trip points, then band 7
     - 262.97, 440.15, 405.44 and 708.41 ps
     - 262.96, 440.13, 405.43 and 708.38 ps
     - line bench
   * - Fall-minus-rise of tap 7 against ref at tt, band 0 at the upper and lower trip points, then band 7
     - -38.30, -60.86, -47.59 and -92.98 ps
     - -38.27, -60.72, -47.56 and -92.59 ps
     - line bench
   * - Band 0 at the upper trip point and band 7 at the lower, worst over tt, slow and fast at -40 and 125 C
     - 349.76 and 571.52 ps
     - 349.76 and 571.35 ps
     - cover bench

Line bench operating point at the cold crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At slow_cold and fast_slow_passives the line bench's operating point failed every gmin and source step, as the cover bench's had at ss, 1.14 V and -40 C, so the line bench too puts 10 Gohm from every node to ground. The line bench at tt gave 262.18 ps for its fastest band and 43.45% of overlap with it, as the clean-clone run without it.

Band reversal inside the overlap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The planted fault that reverses the band bits of every cell used to break band_overlap. With each band spanning from 1.8 to 3.5 times its current over the search window, the reversed bands still overlap by 17.7 to 32.4%, so the fault is no longer caught there and stands as a listed miss on the pending list.

Edge calibration
----------------

Reach and delay of the balance trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
line_bias's balance trim puts binary PMOS segments of 0.22 um a code beside the vcp diode and segments of twice that width beside the vcn replica, each joining while its bit is low, and code 32 leaves the line as it was within 0.1 ps a cell at fast (worst cell 28.4 ps against 28.3 ps before). A higher code makes every cell's fall-minus-rise larger, as the edge calibration expects. The nominal line's falling edges are early at every corner, so every null lies above code 32: the mean over cells 0 to 7 crosses zero at codes 43.5 to 47.4 at tt, 37.4 to 44.0 at slow and 52.1 to 54.4 at fast, over every band at both trip points (``make line-balance``). The fast null needs a P to N current ratio of about 1.18, much wider than the 8% that the architecture allows for, and the reach up from code 32 keeps about nine codes of margin there.

A code moves one cell by 0.25 to 0.31 ps at the upper trip point but by up to 1.06, 0.98 and 1.23 ps at the lower trip point of band 7 at tt, slow and fast, because the step follows the cell delay, so the slow bands miss the 0.8 ps step. The trim raises and lowers the two currents by equal shares, but the cell delay does not answer them equally: from code 32 it moves by +2.37% and -1.46% at codes 0 and 63 at tt and by +3.37% and -2.66% at fast, a first-order change where the design review expects about 0.04%. Band coverage still holds at both ends of the code. At code 0 and 63 band 0 at the upper trip point is 271.2 and 267.6 ps at tt, 351.9 and 353.2 ps at slow and 210.5 and 204.7 ps at fast at -40 C, and band 7 at the lower trip point is 693.1 and 656.5 ps at tt, 808.0 and 788.6 ps at slow and 598.1 and 549.2 ps at fast at 125 C.

Edge sampler
------------

Arbiter null off mid-rail on unequal input edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The combiner's true node is a pass-gate output whose upper half is carried by the PMOS alone, so it rises from 20 to 80% in about 72 ps at tt, where the complement node, an inverter output, takes 37 to 44 ps. The first arbiters were mutexes of NAND gates with 0.5/0.13 um devices and the request at the rail end of the stack. They decided where the two edges were nearer 70% of the supply, and the skew between the arbiter inputs at mid-rail was -3.0 ps on the front arbiter and -4.9 ps on the line arbiter at the null (edge deck, tt, bisected to 0.0625 ps). A request NMOS of 1 um with a 0.3 um PMOS moved this by under 1 ps, and the request next to the output with 1 um by a further 1 ps. A 2 um request NMOS next to the output, over a 0.5 um cross-coupled NMOS at the rail end and a 0.15 um request PMOS, turns on early in both edges and puts the null within 0.2 ps of mid-rail at tt and fast, and within 0.4 ps on the front arbiter at slow.

Line arbiter stuck at slow in the first deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first edge deck began with both line requests high and set the line mutex and its latch from initial conditions that disagreed, so the mutex reset the latch at the start, and it raced the two arbiters 1.2 ns apart with 1.2 ns to settle. At slow the taps take about 0.8 ns to reach the arbiter inputs, and the line decision had not reached the latch when the run ended. The deck now starts the line mutex granted to the side that made the held decision, and allows 2 ns between the races and after the last one.

Arbiter mismatch and an undecided race at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a 2/0.13 um request NMOS, a 0.5/0.13 um cross-coupled NMOS, a 0.3/0.13 um cross-coupled PMOS and a 0.15/0.13 um request PMOS, 20 mismatch samples put the null skew between the arbiter inputs from 0.26 to 3.84 ps at tt and from 0.39 to 2.67 ps at fast, and at slow four nulls fell outside the 4 ps bracket and three races were still undecided at the end of the run (edge deck with reltol 1e-3). The cross-coupled NMOS at the rail end sets the race current, and a 10% change in its width moves the null by 2.3 ps at tt and 3.3 ps at slow, so its current mismatch carries most of the spread. The request NMOS is now 4 um, the cross-coupled NMOS 2 um and PMOS 1 um, the request PMOS that resets the mutex 0.3 um and the filter 2 um PMOS over 0.5 um NMOS, which brought the standard deviation over samples from 1.5 and 1.7 ps down to 0.9 ps at tt.

Arbiter null off centre at equal widths
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With both halves of each mutex equal, the null sat at -1.1 ps on the front arbiter and -2.3 ps on the line arbiter at tt, and the line's mean over samples at -3.0 ps at slow, so 20 samples reached 4.2 ps at tt and 5.0 ps at slow (edge bench under ``signoff sim``). A narrower request PMOS, 0.2 um, moved the null by under 0.1 ps, so the threshold of the NAND is not the cause. The cross-coupled NMOS on the side of the true input, which starts the slower pass-gate edge, is now 2.1 um on the front arbiter and 2.3 um on the line arbiter, which puts both nominal nulls within 0.53 ps of zero at tt, slow and fast.

Front null moved by the held line decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A 6 um request NMOS, and separately a 4/0.26 um cross-coupled NMOS, made the front arbiter decide 1 from a held line decision of 1 at 1 ps below the null found from a held 0, where the check allows 1 ps. The line mutex resets as complement8 falls, its request NMOS couples that swing back onto complement8, and the copy's weak pair carries it onto true8, which arrived 0.38 ps later. The held front decision alone moved nothing. The request NMOS stays at 4 um and the cross-coupled NMOS at 0.13 um length. The same trials showed that the first bench began tap 16 low for a held line decision of 1, unlike the line, where tap 16 falls with tap 8's rise in every cycle, so tap 16 now starts high for both held decisions.

No decision in a short window at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A bench with 1.2 ns between the races read no decision at slow, because the shaped taps reach the arbiter inputs about 0.85 ns after their sources the latch needs another 0.3 to 0.4 ns, and a race close to the null takes longer still. Each race now has 2.6 ns, so each decision is read at least a quarter period after the later arbiter input, and a race left undecided then fails the sample as it would fail the settling row.

Bench tolerance and the null
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At tt nominal, against reltol 1e-4 with time steps of at most 5 ps, reltol 1e-3 with steps of at most 20 ps moved the front null by 0.17 ps, and trtol 7 in place of 1 moved the line null by 0.69 ps. The bench runs at reltol 1e-4, trtol 1 and 20 ps steps, which stay within 0.08 ps of the reference, at about 11 CPU seconds a sample against 21 to 23 for the reference settings.

Arbiter spread at slow
~~~~~~~~~~~~~~~~~~~~~~
With the trimmed arbiters the null skew over 20 mismatch samples is 0.21 to 3.23 ps at tt, 0.44 to 3.64 ps at slow and 0.14 to 2.45 ps at fast, and 6 of the 60 samples exceed 3 ps, one at tt and five at slow (edge bench under ``signoff sim``). The standard deviation is 1.35 ps on the front arbiter and 1.78 ps on the line arbiter at slow. A 4/0.26 um request NMOS moved the nulls at slow by about +5 ps, and a 4 um cross-coupled NMOS with the trims scaled to it, and both broke the held-decision check in 4 and 3 of 10 samples at slow, so neither was kept. With the request NMOS moved to the rail end under the cross-coupled NMOS, the held-decision check passed, but the nulls moved to -3.1 and -3.3 ps at tt and the standard deviation over the same 10 samples at slow stayed at 1.45 and 1.66 ps, so the race current of the cross-coupled device is not the only source. The copies of the combiner's stage also carry mismatch into the shape of the edges at the arbiter inputs, which the mid-rail skew does not take out, but how much of the spread this gives was not measured.

Duty corrector
--------------

The figures of the first six subsections, on the 6-bit corrector of trimmed legs, come from a short deck of codes 0, 31, 32, 33 and 63 at 150 MHz, with the corrector driven from the host's two kit inverters and loading one sg13g2_inv_1 and 5 fF, except where the duty bench is named. The later subsections cover the 7-bit starved stage pair on the line's vcn and vcp.

Trimmed legs on the ref pin
~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first corrector put its binary-weighted legs, 160 base units and 63 trimmed units on each side with their own input devices 0.5 um long, directly on the ref pin. Their gates loaded the host's sg13g2_inv_4 with about 400 fF, so the ref edge came 0.45 ns late and the host's driver alone shortened the high time by about 150 ps. A pre-driver of 8 and 4 um now drives the legs, and the ref pin sees one inverter.

Starving legs behind a shared source node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Switched starving legs between the rails and a shared source node of one input inverter trimmed only 1.1 to 2.9 ps from code 32 to either end. The drains of 183 starving devices gave the source node several times the capacitance of the output, and its charge carried nearly the whole transition before the starving current mattered.

Starving legs at the output
~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the starving legs moved between the input devices and the output node, the trim worked, but the legs' own capacitance made the output their load. With 170 base units 0.3 um long the edges came 460 to 960 ps after the input, and the step at code 32 was 1.19, 1.80 and 2.56 ps at fast, tt and slow, so no size gave both the reach at fast and the step at slow.

Switches beside the output
~~~~~~~~~~~~~~~~~~~~~~~~~~
Legs with the code switch next to the trimmed node and the input device at the rail lost monotonicity at the change from code 31 to 32, by 0.91 ps at tt and 1.30 ps at slow. Each conducting leg's inner node joins the trimmed node on the edge that the other side drives, so the code moves that node's load between the two sides along with the current. The switches now sit at the rails, and the same sizes step 0.63 and 0.60 ps on either side of code 32 at tt.

Step and reach over corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~
Code 32 lies 32 steps above code 0 and 31 below code 63, so a reach of 30 ps each way in steps of at most 1 ps needs every step between 0.97 and 1 ps at every corner and temperature. A step set by a current and a capacitance in the block moves with the drive of the devices, by about 2 to 1 between slow and fast, and the corrector has no bias that follows the locked line. That design's sizes reached 35.4 and 39.4 ps at tt in steps of up to 1.5 ps, but only 22.3 and 25.3 ps at fast in steps of 0.97 ps, while slow steps by up to 2.46 ps (duty bench at each corner's own temperature). Monotonicity holds at every corner and temperature. Holding both rows needs about 7 bits of code, or a step that follows the corner from the locked line current.

Supply sensitivity
~~~~~~~~~~~~~~~~~~
In that design the trimmed node ramped over about 300 fF from legs of minimum devices, so the corrector's edges moved 16 and 22 ps for a 10 mV step of its own supply at tt, against 0.7 and 0.8 ps for a plain pair of kit inverters into the same load (duty bench). That design is not kept.

Starved stage pair on the line's bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The corrector is now two inverters starved from vcn and vcp as in the delay cell. The first stage's source nodes take a base share of 400 unit legs on each side and 127 trimmed units in binary weights, each leg a starving device 0.26 um long with its code switch at the rail, 0.15 um wide on vcn and 0.55 um on vcp. A code bit that is high turns its N legs on and its P legs off, so every code step moves one unit of current from P to N. The first stage carries about ten times the cell's current, with its node load scaled to match, and the second stage is the cell's own. The duty bench finds each rate's lock point as the iq bench does, holds vcn and vcp at line_bias's operating point there, and times the second period of a two-period run at each of the 128 codes.

With line_bias in the transient and 5 fF on its outputs, the corrector's edges pulled vcn and vcp along and moved its edge delays by about 50 ps against held bias voltages. In the macro the line's gates hold those nodes, so the bench holds them with sources. A first sizing of 360 base units and 0.38 um P legs reached 52.9 and 51.4 ps at tt and 150 MHz in steps of 0.71 to 0.95 ps with line_bias in the transient. With held bias and 0.42 um P legs the same base stepped 1.2 ps at tt and up to 1.46 ps at slow and 125 MHz, and the high time at code 0 lay 108 ps above the input's at fast and 78 ps below it at slow (duty bench cut to its first four or six codes). Legs of 0.55 um with 470 base units stepped 0.49 to 0.68 ps at tt and slow, and the kept 400 units sit between the two.

The step follows the bias current, not the cell delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The loop holds the cell delay at one sixteenth of a period with both the band and vctrl, and the corrector sees only vctrl. At tt and fast the search takes a slower band at 125 MHz, band 2 against band 0 at tt and band 4 against band 1 at fast, at nearly the same vctrl, so vcn and vcp hardly move and the step stays at its 150 MHz size. At slow both rates lock in band 0 and vctrl falls from 0.592 to 0.484 V at 125 C, so the step grows by 1.38 and exceeds 1 ps at the low codes, where the N legs carry the least current. The corrector's delay follows the cell's only where the band does not change, and no band port reaches it.

P to N balance over corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~
At code 64 the corrector's high time lies 62.7 ps above a plain pair's at fast and 150 MHz and 174.6 ps below it at slow, -40 C and 125 MHz (duty bench). The legs are 0.15 and 0.55 um wide against the cell's fingers of 2 and 3 um, and their P to N current ratio does not follow the cell's over corners, which line_bias sets. Such an offset takes up the calibration's reach before the reference's duty error is met, so the code 64 high time needs legs whose ratio tracks the cell's, or a trim range that covers about 175 ps.

Duty bench figures
~~~~~~~~~~~~~~~~~~
Each row is one run of ``python3 -m rivulet.duty --corner CORNER --temp TEMP`` on the schematic corrector, with the lock point searched on the extracted delay cell. Reach and step are the lesser reach and the largest step of the two rates, and the supply figures raise the corrector's own supply by 10 mV at code 64 and 150 MHz with vcn and vcp held.

.. list-table::
   :header-rows: 1

   * - corner
     - reach down (ps)
     - reach up (ps)
     - largest step (ps)
     - code 64 against a plain pair at 150 and 125 MHz (ps)
     - 20 to 80% rise and fall (ps)
     - high time, rise and fall per 10 mV (ps)
     - CPU (s)
   * - tt, 25 C
     - 47.3
     - 41.9
     - 0.86
     - -20.6 and -19.9
     - 296 and 299
     - 7.5, 8.1 and 15.6
     - 684
   * - slow, 125 C
     - 41.9
     - 35.7
     - 1.01
     - -79.0 and -104.7
     - 243 and 240
     - 6.3, 3.8 and 10.1
     - 691
   * - slow, -40 C
     - 50.9
     - 43.6
     - 1.16
     - -132.0 and -174.6
     - 209 and 198
     - 9.2, 4.4 and 13.6
     - 711
   * - fast, -40 C
     - 41.2
     - 38.9
     - 0.80
     - +62.7 and +52.2
     - 328 and 317
     - 5.6, 12.7 and 18.3
     - 711
   * - fast, 125 C
     - 41.2
     - 38.7
     - 0.79
     - +58.1 and +54.2
     - 318 and 296
     - 2.7, 9.3 and 12.1
     - 777

The plain pair of kit inverters moves its high time by 0.04 to 0.31 ps and its edges by 0.4 to 1.5 ps per 10 mV. Monotonicity holds at every corner and temperature. The step row misses at slow, and a corner takes 684 s of CPU at tt, 1402 s at slow and 1488 s at fast over its temperatures against the 90 s planned, nearly all of it in the 257 transients of each sweep.

Load on the line's bias
~~~~~~~~~~~~~~~~~~~~~~~
The corrector's starving legs hang 22.6 um2 of gate on vcn and 81.6 um2 on vcp, against 41.6 and 124.8 um2 for the line's 20 cells, so they add about 54% and 65% to the gate load that line_bias drives.

Low-pass on the corrector's bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The corrector's starving gates now take vcn and vcp through an rppd of 0.5 by 8 um, 16 squares or about 4.3 kohm, into a cap_cmim of 20 by 20 um on vcn and 10 by 10 um on vcp, held against the rail of each side's legs. With the legs' own gates the time constant is about 4 to 5 ns, long against an edge and short against the loop. The duty bench no longer holds vcn and vcp. It runs line_bias in the transient at each rate's lock band and vctrl, loaded by the line's cells at rest, and reads the swing of the line's vcn and vcp over the first period at code 64. At tt and 150 MHz the swing is 4.9 and 6.0 mV with the filter and 42.3 and 77.1 mV with the resistor cut to about 25 ohm (duty bench cut to code 64). Over the corners it stays between 2.6 and 7.9 mV.

Legs of the cell's fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~
The legs are now fingers of the delay cell's starving devices, 3 um on vcp and 2 um on vcn, both 0.26 um long. A unit is a quarter of a P finger and an eighth of an N finger, one thirty-second of the cell's starving pair, so a code step moves the same share of current from P to N as the cell's ratio holds. Bits 3 to 6 are whole fingers in parallel, and the smaller legs are fingers in series, four and two P fingers for bits 0 and 1, eight, four and two N fingers for bits 0 to 2. With 448 base units on each side and stage one's load at 16 copies of the cell's next stage, the trim reached only 11.4 ps down and 7.6 ps up at tt, almost all of it in the rise delay, since the P source node of wide fingers carries the rising edge of the first stage by charge sharing. At 40 and 64 copies the reach grew to 32.0 and 20.8 ps and to 52.2 and 32.6 ps, but code 64 lay 50 and 82 ps below the plain pair. An off pad of 64 fingers on nsrc_trim, as the cell pads nsrc, left it at 75 ps below. A base of 392 P units and 504 N units, 98 and 63 fingers, with 64 copies and no pad centres code 64 within 3.3 ps of the pair at tt (duty bench cut to codes 0, 64 and 127, then all thirteen codes).

Series fingers for the low bits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bits made of fingers in series move the high time the wrong way. At tt and 150 MHz the bit weights from code 64 are -5.28, -4.16, +0.50, +5.74, +11.44, +22.90 and +46.67 ps for bits 0 to 6, where a unit step of about 0.7 ps would give +0.7 to +45. Bits 3 to 6, whole fingers only, weigh what their units ask. Each leg in series adds about -2.3 to -3 ps whatever its length: with the P leg of bit 0 left out, bit 0 weighs -2.9 ps, and with its N leg left out, -2.5 ps. The corrector is therefore not monotonic, code 65 lying below code 64 at every corner and temperature, and the major transitions step by 9 to 19 ps. The cause is not settled. Moving the switch of each series leg next to the source node made bit 0 weigh +13.6 ps, and a single long device in place of each series leg, which the legs may not use, made it weigh -11.3 ps, while both moved code 64 itself by 27 and 15 ps, so the low bits carry an effect on the source nodes far larger than their current (duty bench cut to codes 63 to 68).

The superposition holds across the bits. At 150 MHz the weights predict the direct steps at codes 31 to 32 and 95 to 96 within 0.03 to 0.58 ps and at 63 to 64 within 0.28 to 1.03 ps, so the bench fails on its agreement check at every corner and temperature, and sign-off reads no figure for the six duty rows.

Bench time
~~~~~~~~~~
The bench times thirteen codes and a raised supply at each rate, 27 transients of one period from the operating point, in one session. With line_bias in the transient, the line's cells as one instance multiplied by their count and a relative tolerance of 1e-4, a run takes about 94 s of CPU at tt and 99 s at slow and fast, 11 s of it in the lock search, so a corner with its temperatures takes 281 to 300 s against the 90 s planned. The twenty cells as separate instances took about 35 s for each transient. A relative tolerance of 1e-4 moves the high times by at most 0.1 ps against 1e-5, and a largest time step of 10 ps by up to 0.25 ps.

Duty bench figures of the finger legs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each row is one run of ``signoff sim signoff/rivulet_quad.toml duty`` at the corner, read from the high times that the bench records before its agreement check fails, with the corrector's schematic and the extracted delay cell. Each cell gives the figure at 150 and at 125 MHz. The direct step is the largest of the three major transitions, and the swing is that of the line's vcn and vcp over the first period at code 64.

.. list-table::
   :header-rows: 1

   * - corner
     - reach down (ps)
     - reach up (ps)
     - bit 0 weight (ps)
     - largest direct step (ps)
     - code 64 against a plain pair (ps)
     - vcn and vcp swing at 150 MHz (mV)
   * - tt, 25 C
     - 46.7 and 48.0
     - 31.8 and 32.6
     - -5.28 and -5.57
     - 15.1 and 15.6
     - +3.2 and +2.9
     - 4.6 and 5.7
   * - tt, -40 C
     - 41.3 and 42.4
     - 26.9 and 27.6
     - -5.29 and -5.45
     - 14.6 and 15.2
     - -6.2 and -7.0
     - 3.8 and 4.7
   * - tt, 125 C
     - 52.0 and 54.4
     - 38.7 and 40.0
     - -4.42 and -4.90
     - 13.9 and 14.6
     - +17.0 and +17.9
     - 5.7 and 6.8
   * - slow, 125 C
     - 49.1 and 60.1
     - 40.1 and 46.1
     - -2.64 and -4.15
     - 9.8 and 14.1
     - -5.8 and -13.5
     - 4.1 and 5.0
   * - slow, -40 C
     - 43.1 and 49.5
     - 33.9 and 35.7
     - -3.17 and -4.73
     - 10.5 and 14.4
     - -10.4 and -26.4
     - 2.6 and 3.2
   * - fast, -40 C
     - 42.3 and 39.8
     - 24.7 and 23.7
     - -7.31 and -6.56
     - 18.5 and 16.8
     - +21.8 and +17.8
     - 5.0 and 6.1
   * - fast, 125 C
     - 51.5 and 50.2
     - 36.3 and 35.6
     - -5.59 and -5.45
     - 15.7 and 15.1
     - +34.0 and +31.5
     - 6.7 and 7.9

Against the 7-bit corrector on narrow legs, code 64 moves from -79 to -175 ps at slow and +52 to +63 ps at fast to -26.4 to +34.0 ps, within about 10 ps only at tt at 25 and -40 C and at slow, 125 C and 150 MHz. The step and monotonicity rows wait on the low bits.

Legs switched at their gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Every leg now hangs on its source node at every code and is switched at its gates, between the filtered bias through a pass pair of 0.5 by 0.13 um devices when on and its own rail through a third such device when off, as line_bias's balance segments are, with a kit inverter giving each code bit its complement. The legs' rail switches are gone, the base legs take the filtered bias directly, and the legs below one finger keep their fingers in series with all their gates on one switched node. With the rail switches gone, the 64 copies of the next-stage load that centred the finger legs gave 1.8 ps a unit and 129 ps of reach down at tt. At 24 copies a unit weighs 0.60 to 0.73 ps at tt and 150 MHz and code 64 lies within 0.7 ps of the plain pair, so the base stays at 392 P and 504 N units (duty bench cut to the bit codes, then signoff at tt). Doubling and tripling the base with 48 and 72 copies gave only 19.5 and 11.6 ps of reach down.

The bits now weigh the right way at every corner and temperature, and code 65 lies above code 64, but the three legs in series still weigh more than their units, bit 0 1.15 ps at tt and 150 MHz against the 0.60 ps of a unit near code 64. An on leg in series joins its inner nodes to the source node and an off leg leaves them floating, so the stacked legs still carry a parasitic that follows the code, smaller than through the rail switch. The trim is also not straight. A unit weighs 0.60 ps from code 64 up by bit 3 and 0.73 ps from code 0 to 64, as the high time follows the inverse of each side's current and its slope is least where the two sides balance. Both make the superposed step at code 63 to 64 reach 2.5 to 4.4 ps at tt, while the direct step there is 1.9 to 2.7 ps, so the bench fails its agreement check at every temperature (table below).

Duty bench figures of the gate-switched legs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each row is one run of ``signoff sim signoff/rivulet_quad.toml duty`` at the corner, tt on its own and slow and fast together, read from the high times that the bench records before its agreement check fails, with the corrector's schematic and the extracted delay cell. Each cell gives the figure at 150 and at 125 MHz.

.. list-table::
   :header-rows: 1

   * - corner
     - reach down (ps)
     - reach up (ps)
     - bit 0 weight (ps)
     - largest direct step (ps)
     - largest superposed step (ps)
     - code 64 against a plain pair (ps)
     - vcn and vcp swing at 150 MHz (mV)
   * - tt, 25 C
     - 46.4 and 47.9
     - 43.1 and 44.6
     - 1.15 and 1.25
     - 2.52 and 2.67
     - 4.29 and 3.83
     - +0.7 and +0.7
     - 2.4 and 3.2
   * - tt, -40 C
     - 42.4 and 44.1
     - 39.0 and 40.4
     - 0.95 and 0.98
     - 2.31 and 2.48
     - 4.19 and 4.36
     - -2.3 and -2.2
     - 2.0 and 2.7
   * - tt, 125 C
     - 47.1 and 49.7
     - 45.7 and 48.0
     - 1.37 and 1.46
     - 1.88 and 2.13
     - 2.47 and 2.73
     - +6.2 and +6.8
     - 2.8 and 3.7
   * - slow, 125 C
     - 35.4 and 50.9
     - 34.1 and 47.8
     - 0.97 and 1.35
     - 0.92 and 2.11
     - 2.11 and 4.11
     - -5.4 and -4.2
     - 1.9 and 2.5
   * - slow, -40 C
     - 31.2 and 43.7
     - 29.4 and 40.1
     - 0.68 and 0.88
     - 0.86 and 1.66
     - 2.40 and 4.19
     - -10.1 and -10.8
     - 1.2 and 1.7
   * - fast, -40 C
     - 48.3 and 44.5
     - 45.0 and 41.7
     - 1.16 and 1.05
     - 3.22 and 2.70
     - 3.83 and 3.42
     - +10.5 and +8.9
     - 2.8 and 3.7
   * - fast, 125 C
     - 49.8 and 48.0
     - 49.2 and 47.6
     - 1.41 and 1.36
     - 2.01 and 1.81
     - 2.01 and 1.81
     - +17.3 and +16.2
     - 3.4 and 4.5

Against the finger legs switched at the rail, the bits weigh the right way, code 65 lies above code 64 and the direct steps fall from 9 to 19 ps to 0.9 to 3.2 ps. Code 64 lies within 7 ps of the plain pair at tt and within 11 ps at slow and at fast, -40 C, and 17.3 ps above it at fast, 125 C. Reach up misses 30 ps only at slow, -40 C and 150 MHz, by 0.6 ps. The step rows wait on the stacked legs' parasitic and the bend of the trim.

Open twins of the series legs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A twin of each leg in series, the same fingers open at the rail end and switched on while the leg is off, was to keep the inner nodes on the source node at every code. It overcorrects. At tt and 150 MHz bits 0 to 2 weigh -0.54, -0.52 and +1.32 ps, code 64 moves 3.8 ps higher, and the direct steps at the major transitions grow to 5.7 to 7.6 ps (duty bench with the twins, all thirteen codes). The twins are not kept.

Bench time of the gate-switched legs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A run takes about 96 s of CPU at tt, so a corner with its temperatures takes about 290 s against the 100 s asked. On the bench cut to the nine bit codes, which runs in 61 s, the 19 operating points, each reached by gmin stepping, take 5.6 s. Raising the iteration limit of the direct Newton step to 1000 leaves the gmin stepping as it is and the figures unchanged, and the KLU solver gives the same figures in 61.8 s. The transients, each held to 5 ps steps by the time step of the run, take the rest, and a 10 ps step moved the high times by up to 0.25 ps, so no cut is made.

Corrector kickback on the line's taps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the starved stage pair of the second corrector on the line's own vcn and vcp, at code 64 in the iq deck of the line, combiners and arbiters at tt, the corrector's switching on the reference's falling edge pulled vcn and vcp while cell 6 was in transit, and the spacing from tap 5 to tap 6 fell from about 420 to 375 ps, a tap spacing error of 41.6 ps against 5.0 ps without the corrector. Feeding the corrector's vcn and vcp through an ideal 20 kohm and 500 fF, a trial only, restored 5.0 ps. The corrector now takes its bias through its own rppd and cap_cmim low-pass, and the same deck gives a tap spacing error of 7.7 ps.

Corrector delay inside the loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The corrector sits inside the loop, since both compared edges pass it a period apart, and its delay follows vctrl through the low-pass. With the third corrector, which loaded its first stage with 64 copies of the next-stage load, the loop bench's transistor run at tt gave a fitted gain share of 205.7% and a model error of 40.8%. The same run with the corrector taken out of the path gave 103.0% and 22.8%, and with the gate-switched corrector on 24 copies 117.3% and 21.7% (loop bench at tt). The delay of the corrector's stage, and with it its answer to vctrl, has to stay small against the line's.

Corrector centre and the calibration's reach
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Measured on the iq deck at the 150 MHz lock point with a reference of 50% duty (``make parameters``), the gate-switched corrector at code 64 left the falling-made edges 37.7, 42.7 and 45.5 ps early at tt, slow and fast, the line's own share included, and its step was 0.61 ps at slow. At slow with a reference of 49.75% the duty code needed lay beyond 127, so the logic bench's calibration cases at slow and 49.75% and the cold start at slow ended in a calibration failure. The corrector's base now takes 40 codes' worth of units from the P side to the N side (352 P and 544 N units), which leaves the edges 10.8, 21.5 and 17.3 ps early at code 64, and every calibration and cold-start case of the logic bench locks.

Period boundaries of I in the loop bench at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The loop bench first took each period of I from tap 0's rising edge and required the edge that it makes at I within two tap spacings. At slow that edge comes 908 ps after tap 0, over the 833 ps of two spacings, and the edge 25 ps after tap 0 is the previous half period's, so the bench stopped without a figure (loop bench at slow and fast under ``signoff sim``). The periods now start at the fall of the I combiner's own complement node of tap 0, 339 ps after tap 0 at slow, which lies after the previous half period's edge and before tap 0's own at every corner, and the same check stays.

Reference monitor
-----------------

Rate check latched at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~
The first rate check reset its single ramp with a pulse about 0.39 ns after the clock that started its comparator. At slow the 150 MHz period sat at the limit, the ramp lay about 11 mV under the threshold at the clock and crossed it some 50 ps later, and the reset pulled the comparator's input down before it had regenerated. With the flag clear the comparator leant towards slow before the reset, and with the flag set the latch's unequal load on its outputs left it balanced until the reset decided it as fast. The check therefore held a hysteresis across the 150 MHz period. After 20 periods at 300 MHz, a reference settling from 165 MHz or one period of 6.2 ns, ref_fast stayed high at all 90 readings of the steady 150 MHz reference at slow, and at none at tt (rate_release bench, schematic). The model bench's bisection never showed it, since each of its runs starts from rest.

Two ramps now take turns, each released by a rising edge, compared at the next and emptied in the low half of the period after that, so every decision is made long before its ramp is touched. Each ramp has its own input pair on one regenerative latch, selected by a flip-flop that toggles on falling edges, and inverters give the comparator's outputs equal loads ahead of a NOR latch. A first version switched the ramps onto one input pair through transmission gates. The comparator's kickback then pulled its small input node about 250 mV down through the gates, and a ramp 150 mV over the threshold read as fast. The threshold took the same 200 fF as a ramp so that the kickback lands on both inputs alike.

The threshold divider's top is rsil and rhigh in the ratio that cancels their temperature coefficients, above an rppd bottom. rsil and rhigh spread more over the passive corners than rppd, so the threshold falls where rppd and cap_cmim run slow. The limit is 5.14, 6.06 and 4.40 ns at tt, slow and fast, 4.40 to 5.84 ns at the four crossings (``python3 -m rivulet.blocks --rate``), and ref_fast reads low at every steady edge of the rate_release bench at tt, slow and fast and in three mismatch samples at slow and at fast.
