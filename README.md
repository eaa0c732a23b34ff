# rivulet-quad

rivulet-quad is a multiplying delay-locked loop for IHP SG13G2 1.2 V CMOS. It makes 600 MHz quadrature clocks from a 150 MHz reference, or 500 MHz from 125 MHz, for a quarter-rate serial transmitter at 2.4 and 2.0 Gb/s. A line of sixteen current-starved cells is held at exactly one reference period, and two XOR combiners turn its taps into clocks at four times the reference, using both edges of every tap. The reference must come from the host's divide-by-two with a duty cycle within 50 ± 0.25%.

```
            +------------------------------------ delay_line ------------------------------------+
 ref ------>| input buffer -> front cell -> cell 0 -> ... -> cell 16 -> cell 17  (3-bit band bank) |
            |   each tap: next cell + combiner input (dummy on 8..17) + tap inverter               |
            +---+---------------+-----------------+-------------+-------------------------------+
                |taps 0,2,4,6   |taps 1,3,5,7     |tap_b0,b16   |tap_b0,b11,b15,b17
                v               v                 v             v
          xor_combiner    xor_combiner           pfd       lock_sampler -> s11 s15 s17
                |               |                 |up/dn
          clock_buffer    clock_buffer      charge_pump <- ipump (copy of the line current)
             i, ib           q, qb                |trim[3:0], hold
                                                  v
                                   vctrl -- loop_filter (cap_cmim)
                                     |--> line_bias --> vcn, vcp (starving currents), ipump
                                     '--> window_comparator --> vc_lo, vc_hi  <- bias (constant gm on rppd)
 ref --> ref_monitor --> ref_ok (low forces hold), ref_fast (period under the rate limit)

 rivulet_logic (SystemVerilog, ref/4): start-up, band search, trim table, lock detection, registers
```

## Results

Every figure below is from the schematic (xschem leaf cells with estimated wire loads, no layout yet) or from the loop model fed by schematic block simulations, as its run says. The line, loop, model, logic and reset figures come from `signoff sim signoff/rivulet_quad.toml BENCH --corner tt,slow,fast` runs made while the design was merged, and the clean-clone CI run of `signoff run` repeated each of their worst figures exactly. The offset and iq figures are from that CI run. The pump figures are from the pump bench on the pump's own branch, with the line_bias of the first second-cut commit.

| Figure | Limit | tt | slow | fast | Run and source |
|---|---|---|---|---|---|
| Least overlap of adjacent bands | 10% | 26.7% | 21.6% | 23.8% | line bench, schematic |
| Fastest cell delay, band 0 at the upper trip | 415.6 ps | 262.2 ps | 368.0 ps | 189.0 ps | line bench, schematic |
| Slowest cell delay, band 7 at the lower trip | 501 ps | 784.6 ps | 985.0 ps | 582.4 ps | line bench, schematic |
| Comparator trip points coming down from vdd | | 0.498 / 0.854 V | 0.474 / 0.814 V | 0.522 / 0.898 V | line bench, schematic |
| Tap 0 fall-minus-rise referred to the ref pin, worst | | 5.8 ps | 11.4 ps | 4.9 ps | line bench, schematic |
| Worst single-cell fall-minus-rise | 0.5 ps (design target) | 4.9 ps | 6.5 ps | 8.5 ps | line bench, schematic |
| Lowest line_bias pole over vctrl | 100 MHz (design target) | 161.8 MHz | 132.7 MHz | 203.0 MHz | line_bias_ac bench, schematic |
| Transistor loop locks from a phase step | 1 | 1 | 1 | 1 | loop bench, ten-cycle transistor run |
| Static phase error, no mismatch | 40 ps | 13.5 ps | 17.8 ps | 10.1 ps | loop bench, ten-cycle transistor run |
| Largest spur on I at 150 or 300 MHz offset | -30 dBc | -29.3 dBc | -24.8 dBc | -34.9 dBc | loop bench, ten-cycle transistor run |
| Duty cycle of I (stretch) | 48 to 52% | 48.9% | 48.5% | 49.1% | loop bench, ten-cycle transistor run |
| Power in lock at 150 MHz | 8 mW | 2.19 mW | | | loop bench, ten-cycle transistor run |
| Model against transistors on the phase step | 20% | 14.8% | 2.8% | 16.5% | loop bench, transistor run and model |
| Fitted transistor gain as a share of the model's | 80 to 120% | 111.5% | 80.6% | 115.0% | loop bench, transistor run and model |
| Overshoot of the transistor run | 5% | 0% | 0% | 0% | loop bench, ten-cycle transistor run |
| Settling of the behavioural run (cycles to 2%) | | 40 | 53 | 19 | loop bench, behavioural settling run |
| Static phase offset, worst of 20 mismatch samples | 40 ps | 15.8 ps | 29.5 ps | 11.7 ps | offset bench, schematic, clean-clone CI run |
| Quadrature error, worst of 20 mismatch samples | 4 deg | 2.85 deg | 2.75 deg | 2.90 deg | iq bench, schematic, clean-clone CI run |
| Largest spur on I, worst of 20 mismatch samples | -30 dBc | -24.4 dBc | -21.1 dBc | -26.5 dBc | iq bench, schematic, clean-clone CI run |
| Loop bandwidth after trim, over bands and rates | 2 to 5 MHz | 2.67 to 3.79 MHz | 1.13 to 3.61 MHz | 3.05 to 7.33 MHz | model bench, model |
| Cold start to lock at 150 MHz | 6 us | 0.84 us | 0.65 us | 1.24 us | model bench, logic RTL under cocotb around the model |
| Cold start to lock at 125 MHz | 6 us | 1.17 us | 0.78 us | 1.81 us | model bench, logic RTL under cocotb around the model |
| Integrated random jitter on I, 10 kHz to 75 MHz | 8 ps | 4.4 ps | 14.2 ps | 3.0 ps | model bench, estimate from .noise and charge kicks |
| UP/DN mismatch over trim codes and the tracking range | | 1.58% | 2.01% | 0.92% | pump bench, schematic, earlier line_bias |
| Overlapped-pair charge, intercept | 0.1 fC (design target) | 0.87 fC | 3.34 fC | 0.36 fC | pump bench, schematic, earlier line_bias |
| Logic bench, failed cases | 0 | 3 of 28 | | | logic bench, RTL around the model at every corner's parameters |
| Reset test, unknown output bits | 0 | 0 of 21 | | | reset test, RTL |

The loop bench runs the specification's two-run form. Its settling run uses behavioural blocks fitted to the same run's block measurements, with hold released on a logic clock edge, and then ten reference cycles of the whole macro on transistors start in lock, 100 ps short of one period, with no hold. It took 13.4, 12.8 and 12.5 CPU minutes at tt, slow and fast. The model bench took about 3 CPU minutes a corner, and the iq bench about 1 CPU minute a sample run. The whole clean-clone `.ci/run` took 27 minutes of wall time and 160 CPU minutes on 8 cores. The bandwidth spread follows line_bias's g_m over the corners (see the design failures), the spurs follow the falling-made edges of I, and the slow corner's jitter estimate follows its low loop gain in band 0. Rows that are not met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints. The crossings of the specification's ranges are recorded in `doc/crossings.rst`.

## Set-up and use

The project needs `signoff`, the sign-off command of this design environment, together with ngspice, xschem, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, netlists the leaf cells and runs the loop bench at the typical corner (block measurements, behavioural settling run, ten transistor cycles, model comparison); figures on the terminal, the lock transient in `build/lock/lock_transient.png` |
| `make test` | installs the Python packages, netlists the cells, runs the unit tests, prints `signoff/pending` and runs `signoff run signoff/rivulet_quad.toml` |

`.ci/run` installs make and Icarus Verilog where they are missing and calls `make test`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other targets, each run by hand and recorded where its result is quoted:

| Target | What it runs |
|---|---|
| `make lock-full` | the whole transistor settling at tt, with no behavioural run |
| `make lock-125` | the transistor loop at 125 MHz |
| `make behavioural` | the loop on behavioural blocks alone |
| `make doubled-reference` | band 0 released at 300 MHz on transistors, DN pulses against 2T - D |
| `make reference-gap` | a 1 us reference gap on transistors at slow and fast |
| `make parameters` | the block measurements at tt, slow and fast into `model/*.json`, which the logic bench reads |
| `make logic`, `make reset` | the logic bench and the reset test |
| `make pump`, `make line-bias-ac` | the pump bench at tt, and line_bias's poles at every corner |
| `make iq-search` | the one-transient quadrature figure against a per-sample lock search on three tt samples |
| `make crossings` | the line, line_bias, pump, offset and iq benches at the crossings of the specification's ranges |

`signoff sim signoff/rivulet_quad.toml BENCH --corner tt` runs one bench at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `spice/` | hand-written delay_line and rivulet_quad |
| `rtl/` | SystemVerilog logic |
| `benches/` | ngspice benches |
| `rivulet/` | bench scripts, measurement code, the sampled loop model and the cocotb runner |
| `model/` | model parameter files generated by `make parameters` |
| `behavioural/` | behavioural stand-ins of the analog blocks, for the settling run |
| `signoff/` | sign-off configuration, its copies of the locked limits, and the pending list |
| `doc/` | datasheet, logic manual, design review, design failures, crossings |
| `tests/` | unit tests, the logic bench and reset test (`tests/logic/`), planted faults (`tests/faults/`), inputs in `tests/cases/` |
