Design failures
===============

Each failure met while the first transistor cut was built, with its cause and the fix. Figures are from standalone schematic runs of each block while it was designed, at the typical corner unless a corner is named, except where a note names the sign-off run.

Combiner input path too slow and uneven
---------------------------------------
The first xor_combiner hung its true and complement splitter directly on the unit input inverter. That inverter then drove about 3 um of gate through the pass gate and the first XOR level, so the internal nodes came 250 ps after the tap and the delay spread over inputs and edges was 36 ps. A buffer inverter now sits between the unit input inverter and the splitter, and each tap still sees exactly one unit inverter. The spread fell to 2.0 ps at tt, 3.4 ps at slow and 1.1 ps at fast.

Combiner spread follows the tap edges
-------------------------------------
The unit input inverter is fixed by the line's dummy loads, and on slow tap edges it adds 6 to 8 ps to the rising-input path. The buffer and pass-gate PMOS widths compensate for it, but the compensation drifts with the PMOS to NMOS ratio over corners. The sizes chosen centre the spread over the three corners. The spread also grows by about 0.25 ps for each ps of difference between a tap's rise and fall times, so the tap edge shapes must stay matched.

Clock buffer skew on falling edges
----------------------------------
The first clock_buffer had three stages with an always-on pass gate on the complement side. The pass gate carried the output inverter's gate load back to the stage before it, the internal edges slowed to 100 to 170 ps, and y and yb differed by 18.6 ps on falling edges. A fanout-of-three second inverter before the split, a stronger cross-coupled pair and a trimmed middle PMOS brought the skew under 2 ps at every corner. The buffer still pulls the duty cycle of y about 1% low, which is inside the stretch row but has little margin at slow.

PFD reset pulse too long
------------------------
The first pfd cleared its flip-flops through a NOR of both Q_N outputs, four delay inverters and NOR gates that merged hold into RESET_B, which made a reset pulse of 415 ps. The NAND of the two Q outputs now drives both RESET_B pins directly, and hold acts on SET_B of the feedback flip-flop and on D of the reference flip-flop. The pulse is 280 ps at tt and 395 ps at slow, set by the kit flip-flop's reset-to-output time, so a shorter pulse needs a flip-flop of the project's own.

PFD complementary outputs out of step
-------------------------------------
Q lags Q_N by one internal stage, and only Q carried the reset NAND, so the crossings of up and upb were 17 ps apart. Dummy NAND inputs on Q_N and a cross-coupled inverter pair on each output pair brought them within 9 ps at every corner.

Unequal load on the PFD inputs
------------------------------
tap_b0 drives both the PFD's reference input and the lock sampler's clock, while tap_b16 drives only the PFD. The sampler clock now passes one buffer, and the PFD carries an equal dummy buffer on its feedback input, which leaves 0.003 ps between the two paths.

Reference monitor chattering on restart
---------------------------------------
The first ref_monitor used a plain inverter threshold with a weak feedback PMOS on the ramp. A reference pulse left the ramp just under the threshold, the feedback pulled it back over, and ref_ok rose, fell and rose again. A Schmitt trigger replaced both, and a smaller ramp capacitor restored the 100 ns time-out. The time-out still spans 58 to 180 ns over corners because the charging PMOS current moves by about 3:1.

Pump unit current low
---------------------
The pump's 2 um unit mirrored a 9.5 um diode, and narrow devices carry less current per width, so trim 7 came out 20% low. The diode is now made of five of the same unit devices.

Pump replica off vctrl
----------------------
The replica branch sat 30 to 60 mV away from vctrl, which gave up to 6.7% UP/DN mismatch. The bias node had too little loop gain with a diode load, and the PMOS input pair's output device went into triode near the top of the range. The PMOS pair now folds into NMOS diodes at the summing node, and the bias node is driven directly with Miller compensation. The worst mismatch over codes and the tracking range is now 1.6% at tt and 1.8% at slow.

Pump matching loop slow or ringing
----------------------------------
With a 1.5 pF Miller capacitor the matching loop took about 30 ns to settle, and with 0.4 pF it overshot by a quarter. A 0.75 pF capacitor with 12 kohm in series overshoots by at most 7% and settles in 14 to 19 ns.

Pump charge left by overlapping pulses
--------------------------------------
Hold was first gated into the switch path through NAND and NOR gates, which gave UP and DN different effective widths and made the steering depend on the skew of the PFD's complementary outputs. Overlapping UP and DN pulses then left 2 to 3 fC, worth 50 to 70 ps of phase. Hold now acts through static series and diversion devices, and each output switch gate is made from its dump switch gate by a local inverter. The charge error of a 300 ps UP and DN pair is 1.2 ps at tt and 3.3 ps at slow, but 15.7 ps at fast, which is still above its 8 ps share and stays open.

Pump dump node low at the top of the range
------------------------------------------
The dump buffer's NMOS input device fell into triode below the drop of the PMOS summing diode, so the dump node sat 37 mV under vctrl at the top of the range and shared about 1.4 fC. A wide summing diode and long input pairs fixed it.

Comparator lag on a ramp
------------------------
The first window_comparator tripped 30 to 65 mV late on a 1 V/us ramp of vctrl, because its large second-stage gate slowed the first-stage output while the overdrive grew slowly. Smaller, shorter loads and a half-length second stage brought the lag to 14 to 17 mV. The comparator still needs 14 to 17 ns to decide, so trip points are taken from a slow sweep and never from a fast ramp.

Upper comparator low in wide mode
---------------------------------
Near 0.82 vdd the upper comparator's input pair had only about 50 mV across it and fell into triode, so the second stage's offset showed and the trip sat 8 to 11 mV under its tap. A longer, narrower pair with short PMOS loads put every trip within 2.3 mV of its ladder tap.

Hysteresis switches kick the reference
--------------------------------------
When the comparator's own output swapped ladder taps, charge injection pulled the lower reference 26 mV the wrong way for about 1 ns. A small cap_cmim on each reference node cut the dip to 9 mV, which no longer causes a false flip.

Off bank loads too large and history dependent
----------------------------------------------
The first load bank left the source and drain of an off load floating. The off loads still added about 150 ps a cell to band 0, and at 125 C leakage set their state, which gave -44 ps of fall-minus-rise on the first edge. The loads are now long and narrow, and a small hold device pulls the channel of each off load to its far rail.

Starver kickback on vcn and vcp
-------------------------------
Each switching cell moved vcn and vcp by about 10 mV, so the fall-minus-rise of a cell changed along the line by up to 15 ps in band 7. line_bias now decouples vcn and vcp with about 1 pF of cap_cmim each.

Unequal starving mirror ratios
------------------------------
The first line_bias mirrored the NMOS starver at 2:1 and the PMOS starver at 4:1, which gave 14 to 20 ps a cell of fall-minus-rise. The ratios are now equal and the NMOS diode is trimmed.

Cell rise and fall apart over corners
-------------------------------------
While the first inverter of a cell switches, the second inverter's conducting device ties its output to the moving shared source node, so the output edge starts early and the inner node's edges are about 6% slower. A wider first inverter and a trimmed NMOS diode centre the typical corner, but the compensation moves by about 10 ps a cell between fast and slow. The line bench reports about 3 ps a cell at tt and up to 7.5 ps at slow, against the budget of about 1 ps. This stays open and is the main cause of the 150 MHz spur.

Line operating point did not converge
-------------------------------------
In some band settings the operating point of the long inverter chain failed gmin and source stepping and fell back to a transient operating point. The line bench now sets .nodeset on the taps and on each cell's inner node.

Reference monitor held hold at start-up
---------------------------------------
In the first closed-loop run the monitor's ramp started full at the operating point, so ref_ok stayed low for about 7 ns after the reference started. hold stayed asserted through the macro's own gate and pulled vctrl from the 0.54 V preset to 0.85 V, and the loop then took 20 cycles to return. The loop bench now starts the monitor's ramp empty, since the reference is taken as running before the preset.

Loop preset lands far from 300 ps
---------------------------------
To keep the loop bench's CPU time under 30 minutes a corner, its preset search stops after two secant steps on the line's delay. The line's gain is strongly nonlinear near the lower trip point (about 12 ns/V there against 5 ns/V across a band), so in the clean-clone sign-off run the preset landed 606 ps short at tt, 106 ps at slow and 770 ps at fast instead of about 300 ps. The tt loop still locked. A bracketing search that keeps its last two points on either side of the target is the fix, and is not made yet.

Loop rings at slow
------------------
At slow the trim rule chose code 15 from a low line gain measured between the preset points, and the loop overshot from -97 ps to +74 ps and -56 ps before drifting towards -32 ps. A first-order loop cannot ring, so another pole sits in the loop, most likely the 1 pF decoupling of vcn and vcp in line_bias or the pump's matching amplifier. This stays open with the lock_corners row.

Behavioural loop slower than the transistor loop
------------------------------------------------
``make behavioural`` at tt took band 0, a preset 234 ps short and trim 0, and after 40 cycles its per-cycle error was still creeping from -266 ps towards about -20 ps, so it printed locked = 0. Its stand-in line follows an exponential law that is not yet fitted to the line bench, so its gain at the lock point is far from the transistor line's. Fitting the stand-ins to the block benches comes with the two-run form.
