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

Every figure below is from the schematic (xschem leaf cells, no layout yet) or from the loop model fed by schematic block simulations, as its run says. The line, offset, iq, model, loop, logic and reset figures come from the clean-clone CI run of `signoff run signoff/rivulet_quad.toml` on this design. The pump and line_bias figures come from `signoff sim signoff/rivulet_quad.toml pump --corner C` and `make line-bias-ac` on the same design, because no sign-off row uses those benches.

| Figure | Limit | tt | slow | fast | Run and source |
|---|---|---|---|---|---|
| Least overlap of adjacent bands | 10% | 30.0% | 27.7% | 28.7% | line bench, schematic |
| Fastest cell delay, band 0 at the upper trip | 415.6 ps | 326.2 ps | 406.8 ps | 248.8 ps | line bench, schematic |
| Slowest cell delay, band 7 at the lower trip | 501 ps | 821.8 ps | 956.2 ps | 646.8 ps | line bench, schematic |
| Comparator trip points coming down from vdd | | 0.498 / 0.854 V | 0.474 / 0.814 V | 0.522 / 0.898 V | line bench, schematic |
| Tap 0 fall-minus-rise referred to the ref pin, worst | | 9.0 ps | 11.8 ps | 14.6 ps | line bench, schematic |
| Worst single-cell fall-minus-rise | 0.5 ps (design target) | 10.6 ps | 16.7 ps | 21.5 ps | line bench, schematic |
| Lowest line_bias pole over vctrl | 100 MHz (design target) | 130.6 MHz | 104.6 MHz | 167.0 MHz | line_bias_ac bench, schematic |
| Transistor loop locks from a phase step | 1 | 1 | 1 | 1 | loop bench, transistor run |
| Static phase error, no mismatch | 40 ps | 10.4 ps | 14.2 ps | 4.3 ps | loop bench, transistor run |
| Largest spur on I at 150 or 300 MHz offset | -30 dBc | -37.5 dBc | -34.8 dBc | -25.7 dBc | loop bench, transistor run |
| Duty cycle of I (stretch) | 48 to 52% | 49.3% | 49.2% | 48.9% | loop bench, transistor run |
| Power in lock at 150 MHz | 8 mW | 2.78 mW | | | loop bench, transistor run |
| Model against transistors on the phase step | 20% | 16.3% | 7.2% | 21.1% | loop bench, transistor run and model |
| Fitted transistor gain as a share of the model's | 80 to 120% | 105.9% | 82.9% | 137.3% | loop bench, transistor run and model |
| Overshoot of the transistor run | 5% | 0% | 0% | 0% | loop bench, transistor run |
| Settling of the behavioural run (cycles to 2%) | | 37 | 53 | 25 | loop bench, behavioural settling run |
| Static phase offset, worst of 20 mismatch samples | 40 ps | 17.8 ps | 22.8 ps | 13.2 ps | offset bench, schematic |
| Quadrature error, worst of 20 mismatch samples | 4 deg | 2.34 deg | 2.71 deg | 2.38 deg | iq bench, schematic |
| Largest spur on I, worst of 20 mismatch samples | -30 dBc | -26.9 dBc | -27.1 dBc | -19.8 dBc | iq bench, schematic |
| Combiner input rising-minus-falling delay, mean of 20 samples | 2 ps (design target) | +13.5 ps | +18.2 ps | +16.6 ps | iq bench, schematic |
| Loop bandwidth after trim, over bands and rates | 2 to 5 MHz | 3.09 to 3.25 MHz | 2.05 to 2.21 MHz | 2.65 to 4.48 MHz | model bench, model |
| Cold start to lock at 150 MHz | 6 us | 0.65 us | 0.65 us | 1.05 us | model bench, logic RTL under cocotb around the model |
| Cold start to lock at 125 MHz | 6 us | 1.04 us | 0.78 us | 1.58 us | model bench, logic RTL under cocotb around the model |
| Integrated random jitter on I, 10 kHz to 75 MHz | 8 ps | 2.50 ps | 3.42 ps | 1.93 ps | model bench, estimate from .noise and charge kicks |
| Reference rate limit | 4.0 to 6.667 ns | 5.20 ns | 6.35 ns | 4.18 ns | model bench, schematic |
| UP/DN mismatch over trim codes and the tracking range | | 0.28% | 1.02% | 0.41% | pump bench, schematic |
| Overlapped-pair charge, intercept | 0.1 fC (design target) | 1.09 fC | 2.70 fC | 0.60 fC | pump bench, schematic |
| Logic bench, failed cases | 0 | 0 of 32 | | | logic bench, RTL around the model at every corner's parameters |
| Reset test, unknown output bits | 0 | 0 of 21 | | | reset test, RTL |

The loop bench runs the specification's two-run form. Its settling run uses behavioural blocks on a behavioural line fitted to the same run's block measurements, with hold released on a logic clock edge, and then ten to eighteen reference cycles of the whole macro on transistors start in lock, 100 ps short of one period, with no hold. The whole transistor settling was run outside CI at tt at both rates:

| Run | Locked | Cycles to 2% | Static phase error | Spur on I | Power | Gain share | Model against transistors | CPU |
|---|---|---|---|---|---|---|---|---|
| `make lock-full`, 150 MHz, band 0, trim 10 | 1 | 23 | 1.3 ps | -35.2 dBc | 2.77 mW | 99.8% | 4.8% | 49 min |
| `make lock-125`, 125 MHz, band 1, trim 10 | 1 | 23 | 9.1 ps | -35.3 dBc | 2.41 mW | 103.5% | 7.2% | 42 min |

In the clean-clone CI run, by the benches' own CPU reports, the iq bench took 17.6, 15.0 and 18.0 CPU minutes at tt, slow and fast, the offset bench 11.8, 11.8 and 13.5, the loop bench 11.3, 14.0 and 10.8, and the model bench 4.7, 4.4 and 4.9. The line bench prints no CPU figure of its own. The faults rerun the line bench and the model bench at every corner. The whole `.ci/run`, timed by `/usr/bin/time` with an empty HOME, took 36.9 minutes of wall time on 8 cores and 179.2 CPU minutes, under the 200 that CI allows. The spurs follow the falling-made edges of I, the fast corner's gain excess is not traced yet (see the design failures), and the crossings of the specification's ranges are recorded in `doc/crossings.rst`. Rows that are not met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints.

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
| `make behavioural` | the loop on behavioural blocks alone |
| `make doubled-reference` | band 0 released at 300 MHz on transistors, DN pulses against 2T - D |
| `make reference-gap` | a 1 us reference gap on transistors at slow and fast |
| `make parameters` | the block measurements at tt, slow and fast into `model/*.json`, which the logic bench reads |
| `make logic`, `make reset` | the logic bench and the reset test |
| `make pump`, `make line-bias-ac` | the pump bench at tt, and line_bias's poles at every corner |
| `make iq-search` | the one-transient quadrature figure against a per-sample lock search on three tt samples |
| `make iq-nodesets` | the nominal iq deck's operating point and lock point at tt, slow and fast into `benches/iq_nodesets/`, from which every iq sample starts its own, to be run again after any change to the netlist |
| `make crossings` | the line, line_bias, pump, offset and iq benches at the crossings of the specification's ranges |

`signoff sim signoff/rivulet_quad.toml BENCH --corner tt` runs one bench at one corner, and `signoff run signoff/delay_line.toml` signs off the drawn line alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `spice/` | hand-written delay_line and rivulet_quad |
| `layout/` | Magic script of the delay line and the script of its picture |
| `rtl/` | SystemVerilog logic |
| `benches/` | ngspice benches, and the iq bench's nodesets generated by `make iq-nodesets` |
| `rivulet/` | bench scripts, measurement code, the sampled loop model and the cocotb runner |
| `model/` | model parameter files generated by `make parameters` |
| `behavioural/` | behavioural stand-ins of the analog blocks, for the settling run |
| `signoff/` | sign-off configurations of the whole design and of the drawn line, their copies of the locked limits, and the pending list |
| `doc/` | datasheet, logic manual, delay line layout, design review, design failures, crossings |
| `tests/` | unit tests, the logic bench and reset test (`tests/logic/`), planted faults (`tests/faults/`), inputs in `tests/cases/` |
