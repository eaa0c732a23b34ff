# rivulet-quad

rivulet-quad is a multiplying delay-locked loop for IHP SG13G2 1.2 V CMOS. It makes 600 MHz quadrature clocks from a 150 MHz reference, or 500 MHz from 125 MHz, for a quarter-rate serial transmitter at 2.4 and 2.0 Gb/s. A line of sixteen current-starved cells is held at exactly one reference period, and two XOR combiners turn its taps into clocks at four times the reference, using both edges of every tap. The reference must come from the host's divide-by-two with a duty cycle within 50 ± 0.25%.

```
                                   +------------------------------------ delay_line ------------------------------------+
 ref --> duty_corrector (duty) --->| input buffer -> front cell -> cell 0 -> ... -> cell 16 -> cell 17  (3-bit band bank) |
                                   |   each tap: next cell + combiner input (dummy on 8..17) + tap inverter               |
                                   +---+---------------+-----------------+-------------+---------------------------+------+
                                       |taps 0,2,4,6   |taps 1,3,5,7     |tap_b0,b16   |tap_b0,b11,b15,b17         |sense8, sense16
                                       v               v                 v             v                           v
                                 xor_combiner    xor_combiner           pfd       lock_sampler -> s11 s15 s17   edge_sampler -> d_line, d_front
                                   |    '--complement of tap 0------------------------------------------------------^
                                 clock_buffer    clock_buffer      charge_pump <- ipump (copy of the line current)
                                    i, ib           q, qb                |trim[3:0], hold
                                                                         v
                                                          vctrl -- loop_filter (cap_cmim)
                                                            |--> line_bias (balance) --> vcn, vcp (starving currents), ipump
                                                            '--> window_comparator --> vc_lo, vc_hi  <- bias (constant gm on rppd)
 ref --> ref_monitor --> ref_ok (low forces hold), ref_fast (period under the rate limit)

 rivulet_logic (SystemVerilog, ref/4): start-up, band search, trim table, lock detection, edge calibration, registers
```

## Results

The delay line is drawn in Magic and signed off alone in its own configuration, and every bench that holds it simulates its extraction with the parallel fingers merged (see `doc/delay_line_layout.rst`). Every other block is still its xschem schematic with estimated wire loads. Each figure below names its run and whether it comes from the extracted line, the schematics or the model. The line, cover, offset, iq, model, loop, logic and reset figures and the drawn line's own figures come from a clean-clone run of `make test` with an empty HOME on this design. The pump and line_bias figures come from `signoff sim signoff/rivulet_quad.toml pump --corner C` and `make line-bias-ac` on the same design, because no sign-off row uses those benches.

| Figure | Limit | tt | slow | fast | Run and source |
|---|---|---|---|---|---|
| Drawn line, DRC errors and LVS | 0, match | 0, match | | | delay_line configuration, extracted line |
| Drawn line, area and wiring capacitance | | 21441 um2, 3484 fF | | | delay_line configuration, extracted line |
| Fastest cell delay of the drawn line, band 0 at the upper trip | 415.6 ps | | 336.1 ps | | fastest-band bench of the delay_line configuration, extracted line |
| Fastest cell delay at -40 and 125 C, band 0 at the upper trip | 415.6 ps | 267.6 / 257.8 ps | 349.8 / 336.8 ps | 206.5 / 203.1 ps | cover bench, extracted line |
| Slowest cell delay at -40 and 125 C, band 7 at the lower trip | 501 ps | 729.3 / 671.9 ps | 852.6 / 793.6 ps | 653.6 / 571.4 ps | cover bench, extracted line |
| Least overlap of adjacent bands | 10% | 43.5% | 35.3% | 53.2% | line bench, extracted line |
| Fastest and slowest cell delay at the corner's own temperature | | 263.0 / 708.4 ps | 336.8 / 793.6 ps | 206.4 / 653.5 ps | line bench, extracted line |
| Comparator trip points coming down from vdd | | 0.498 / 0.854 V | 0.474 / 0.814 V | 0.522 / 0.898 V | line bench, schematic comparator |
| Tap 0 fall-minus-rise referred to the ref pin, worst, balance code 32 | | 13.2 ps | 16.8 ps | 10.9 ps | line bench, extracted line |
| Worst single-cell fall-minus-rise, balance code 32 | 0.5 ps after calibration (design target) | 15.0 ps | 7.2 ps | 28.4 ps | line bench, extracted line |
| Lowest line_bias pole over vctrl | 100 MHz (design target) | 129.6 MHz | 101.6 MHz | 129.8 MHz | line_bias_ac bench, schematic line_bias loaded by the extracted line |
| Transistor loop locks from a phase step | 1 | 1 | 1 | 1 | loop bench, transistor run on the extracted line |
| Static phase error, no mismatch, from the fitted step | 40 ps | 11.3 ps | 0.2 ps | 20.0 ps | loop bench, transistor run |
| Largest spur on I at 150 or 300 MHz offset, at the calibration's codes | -30 dBc | -30.8 dBc | -28.3 dBc | -31.8 dBc | loop bench, transistor run, falling-made edges moved by the codes of the run's own arbiter inputs, an estimate, not a run at those codes |
| Largest spur on I before calibration | | -28.9 dBc | -29.0 dBc | -21.7 dBc | loop bench, transistor run at the middle codes |
| Duty cycle of I (stretch) | 48 to 52% | 49.5% | 48.8% | 49.7% | loop bench, transistor run |
| Power in lock at 150 MHz | 8 mW | 4.02 mW | | | loop bench, transistor run |
| Model against transistors on the phase step | 20% | 23.4% | 4.5% | 39.4% | loop bench, transistor run and model |
| Fitted transistor gain as a share of the model's | 80 to 120% | 118.2% | 112.0% | 89.7% | loop bench, transistor run and model |
| Overshoot of the transistor run | 5% | 0% | 0% | 0% | loop bench, transistor run |
| Settling of the behavioural run (cycles to 2%) | | 40 | 56 | 28 | loop bench, behavioural settling run |
| Static phase offset, worst of 20 mismatch samples | 40 ps | 18.7 ps | 25.4 ps | 23.0 ps | offset bench, schematic |
| Quadrature error, worst of 20 mismatch samples | 4 deg | 2.52 deg | 2.83 deg | 2.18 deg | iq bench, extracted line and schematic combiners, at the calibration's codes |
| Largest spur on I, worst of 20 mismatch samples | -30 dBc | -27.1 dBc | -26.1 dBc | -25.2 dBc | iq bench, extracted line and schematic combiners, each sample at the codes of its own arbiter inputs |
| Arbiter null skew, worst of 20 mismatch samples | 3 ps | 3.23 ps | 3.64 ps | 2.44 ps | edge bench, schematic |
| Combiner input rising-minus-falling delay, mean of 20 samples, before calibration | 2 ps (design target) | +11.1 ps | +15.8 ps | +16.1 ps | iq bench, schematic combiners with the arbiter's input gate on every true and complement node |
| Loop bandwidth after trim, over bands and rates | 2 to 5 MHz | 3.07 to 3.32 MHz | 1.72 to 2.24 MHz | 4.28 to 4.77 MHz | model bench, model from chains of the extracted cell |
| Cold start to lock at 150 MHz, edge calibration included | 6 us | 3.07 us | 3.07 us | 3.50 us | model bench, logic RTL under cocotb around the model |
| Cold start to lock at 125 MHz, edge calibration included | 6 us | 4.17 us | 3.69 us | 4.87 us | model bench, logic RTL under cocotb around the model |
| Integrated random jitter on I, 10 kHz to 75 MHz | 8 ps | 2.61 ps | 3.30 ps | 1.96 ps | model bench, estimate from .noise and charge kicks on the extracted cell |
| Reference rate limit | 4.0 to 6.667 ns | 5.14 ns | 6.06 ns | 4.40 ns | model bench, schematic |
| ref_fast high at a steady 150 MHz reference after a doubled, a settling or one short period | 0 | 0 | 0 | 0 | rate_release bench, schematic |
| UP/DN mismatch over trim codes and the tracking range | | 0.30% | 0.73% | 0.51% | pump bench, schematic |
| Overlapped-pair charge, intercept | 0.1 fC (design target) | 1.21 fC | 2.46 fC | 0.75 fC | pump bench, schematic |
| Logic bench, failed cases | 0 | 1 of 63 | | | logic bench, RTL around the model at every corner's parameters |
| Reset test, unknown output bits | 0 | 0 of 33 | | | reset test, RTL |
| Routed logic, worst setup slack with 5% derate | 0 ns | | 1.420 ns | 1.761 ns | flow bench, `signoff sim signoff/rivulet_quad.toml flow`, logic RTL through the OpenROAD flow |
| Routed logic, worst hold slack with 5% derate | 0 ns | | 0.232 ns | 0.116 ns | flow bench, `signoff sim signoff/rivulet_quad.toml flow`, logic RTL through the OpenROAD flow |
| Routed logic, routing DRC, antenna, placement and electrical violations | 0 | 0 | | | flow bench, `signoff sim signoff/rivulet_quad.toml flow`, logic RTL through the OpenROAD flow |
| Routed logic, cells and cell area | | 2866, 40488 um2 | | | flow bench, `signoff sim signoff/rivulet_quad.toml flow`, logic RTL through the OpenROAD flow |

The loop bench runs the specification's two-run form. Its settling run uses behavioural blocks on a behavioural line fitted to the same run's block measurements, with hold released on a logic clock edge, and then ten to eighteen reference cycles of the whole macro on transistors start in lock, 100 ps short of one period, with no hold. Its static phase error is the final value of a first-order step fitted to those cycles. At tt and fast the transistor loop's gain grows as the error shrinks, so the fit reads a final error of +16.2 and +4.9 ps where the run itself ends at -1.2 and -1.1 ps (see the design failures). The whole transistor settling was run outside CI at tt at both rates on the extracted line and this design. Its gain share is a fit over the whole settling from 573 and 669 ps of error, where the loop's gain is lowest, and the model follows it within 5%:

| Run | Locked | Cycles to 2% | Static phase error | Spur on I | Power | Gain share | Model against transistors | CPU |
|---|---|---|---|---|---|---|---|---|
| `make lock-full`, 150 MHz, band 0, trim 7 | 1 | 30 | 8.1 ps | -27.7 dBc | 3.24 mW | 50.9% | 5.0% | 27 min |
| `make lock-125`, 125 MHz, band 2, trim 7 | 1 | 25 | 10.8 ps | -27.7 dBc | 3.00 mW | 51.7% | 5.0% | 27 min |

In the clean-clone run of the rate check's repair, by the benches' own CPU reports, the iq bench's ngspice runs took 31.6, 23.0 and 37.0 CPU minutes at tt, slow and fast, the offset bench 13.9, 13.3 and 13.5, the loop bench 18.5, 19.8 and 17.9, the model bench 11.7, 10.8 and 12.1, the edge bench 7.0, 7.3 and 7.9, the rate_release bench 1.5, 1.4 and 1.5, and the flow bench 1831 CPU seconds. The whole `.ci/run`, timed by `/usr/bin/time` with an empty HOME, took 61.2 minutes of wall time on 8 cores and 376 CPU minutes, far over the 200 that CI allows. The flow, whose logic did not change, took 883 CPU seconds in the run before on another machine, so about half of the rise comes from the machine, and the rest of the overrun was already there at 211 CPU minutes. The logic-bench miss is the rate change from 125 to 150 MHz outside the window at slow, which locks with every other check met but at 1.86 MHz, under the bandwidth row at slow. The spur figures take the codes that the edge calibration would set from each run's own arbiter inputs. The crossings of the specification's ranges in `doc/crossings.rst` and the figures at 125 MHz in the datasheet were made before the edge calibration was built. Rows that are not met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints.

## Set-up and use

The project needs `signoff`, the sign-off command of this design environment, together with ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, netlists the leaf cells, draws and extracts the delay line, and runs the loop bench at the typical corner (block measurements, behavioural settling run, ten transistor cycles, model comparison); figures on the terminal, the lock transient in `build/lock/lock_transient.png` |
| `make test` | installs the Python packages, netlists the cells, draws and extracts the delay line, runs the unit tests, prints `signoff/pending` and runs `signoff run` on `signoff/delay_line.toml` and `signoff/rivulet_quad.toml` |

`.ci/run` installs make and Icarus Verilog where they are missing and calls `make test`. The last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other targets, each run by hand and recorded where its result is quoted:

| Target | What it runs |
|---|---|
| `make layout`, `make extraction` | the delay line drawn by `layout/delay_line.tcl` into `build/layout/`, and its extraction with the parallel fingers merged into `build/extracted/` |
| `make layout-png` | the picture of the drawn line in `doc/delay_line_layout.png` |
| `make lock-full` | the whole transistor settling at tt, with no behavioural run |
| `make lock-125` | the transistor loop at 125 MHz |
| `make rate-125` | the offset, iq and loop benches at 125 MHz at tt, slow and fast, through `signoff sim` with the rate set in the configuration's vars, into `build/rate_125/` |
| `make behavioural` | the loop on behavioural blocks alone |
| `make doubled-reference` | band 0 released at 300 MHz on transistors, DN pulses against 2T - D |
| `make reference-gap` | a 1 us reference gap on transistors at slow and fast |
| `make parameters` | the block measurements at tt, slow and fast into `model/*.json`, which the logic bench reads |
| `make logic`, `make reset` | the logic bench and the reset test |
| `make flow` | the logic through the OpenROAD flow at the slow and fast corners into `build/flow/`, with its timing, violations and area (see `doc/flow.rst`) |
| `make pump`, `make line-bias-ac` | the pump bench at tt, and line_bias's poles at every corner |
| `make iq-search` | the one-transient quadrature figure against a per-sample lock search on three tt samples |
| `make iq-nodesets` | the nominal iq deck's operating point and lock point at tt, slow and fast into `benches/iq_nodesets/`, from which every iq sample starts its own, to be run again after any change to the netlist |
| `make crossings` | the line, line_bias, pump, offset and iq benches at the crossings of the specification's ranges, on the extracted line |
| `make line-balance` | the line and cover benches at balance codes 0, 32 and 63 at tt, slow and fast, with the code that nulls the fall-minus-rise and the coverage at both ends of the code |
| `python3 -m rivulet.duty_schematic` | writes `cells/duty_corrector.sch`, whose legs follow from the base and the code |
| `make plots` | the tuning curves, the cold start and the jitter by source in `doc/`, from the model parameter files, the logic RTL around the model and the model's jitter estimate |

`signoff sim signoff/rivulet_quad.toml BENCH --corner tt` runs one bench at one corner, and `signoff run signoff/delay_line.toml` signs off the drawn line alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `spice/` | hand-written delay_line and rivulet_quad |
| `layout/` | Magic script of the delay line and the script of its picture |
| `rtl/` | SystemVerilog logic |
| `flow/` | the logic's configuration, constraints and hooks for the OpenROAD flow, and its per-corner timing script |
| `benches/` | ngspice benches, and the iq bench's nodesets generated by `make iq-nodesets` |
| `rivulet/` | bench scripts, measurement code, the sampled loop model and the cocotb runner |
| `model/` | model parameter files generated by `make parameters` |
| `behavioural/` | behavioural stand-ins of the analog blocks, for the settling run |
| `signoff/` | sign-off configurations of the whole design and of the drawn line, their copies of the locked limits, and the pending list |
| `doc/` | datasheet, design note, logic manual, logic implementation, delay line layout, design review, design failures, rows not met, crossings |
| `tests/` | unit tests, the logic bench and reset test (`tests/logic/`), planted faults (`tests/faults/`), inputs in `tests/cases/` |
