# rivulet-quad

rivulet-quad is a multiplying delay-locked loop for IHP SG13G2 1.2 V CMOS. It makes 600 MHz quadrature clocks from a 150 MHz reference, or 500 MHz from 125 MHz, for a quarter-rate serial transmitter at 2.4 and 2.0 Gb/s. A line of sixteen current-starved cells is held at exactly one reference period, and two XOR combiners turn its taps into clocks at four times the reference, using both edges of every tap. The reference must come from the host's divide-by-two with a duty cycle within 50 ± 0.25%.

```
            +-------------------------------- delay_line -------------------------------+
 ref ------>| cell 0 -> cell 1 -> ... -> cell 16 -> cell 17   (band load bank, 3 bits) |
            |   each tap: next cell + combiner input (dummy on 8..17) + tap inverter     |
            +---+---------------+-----------------+-------------+---------------------+
                |taps 0,2,4,6   |taps 1,3,5,7     |tap_b0,b16   |tap_b0,b11,b15,b17
                v               v                 v             v
          xor_combiner    xor_combiner           pfd       lock_sampler -> s11 s15 s17
                |               |                 |up/dn
          clock_buffer    clock_buffer      charge_pump <- bias (constant gm on rppd)
             i, ib           q, qb                |trim[3:0], hold
                                                  v
                                   vctrl -- loop_filter (cap_cmim)
                                     |--> line_bias --> vcn, vcp (starving currents)
                                     '--> window_comparator --> vc_lo, vc_hi
 ref --> ref_monitor --> ref_ok (low forces hold)
```

## Results

Every figure below is from the schematic (xschem leaf cells with estimated wire loads, no layout yet). The loop model, the logic and the drawn line are not built yet, so their rows are open.

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Transistor loop locks from a preset band with a phase error | 1 | 1 | 0 | 1 | loop bench, schematic |
| Static phase error, no mismatch | 40 ps | 23.8 ps | 32.0 ps | 28.1 ps | loop bench, schematic |
| Static phase offset of PFD and pump, worst of 20 mismatch samples | 40 ps | 69.9 ps | not run | not run | offset bench, schematic |
| Largest spur on I at 150 or 300 MHz offset | -30 dBc | -24.4 dBc | -22.5 dBc | -28.9 dBc | loop bench, schematic |
| Duty cycle of I (stretch) | 48 to 52% | 49.2% | 48.9% | 49.1% | loop bench, schematic |
| Power in lock at 150 MHz | 8 mW | 1.26 mW | | | loop bench, schematic |
| Least overlap of adjacent bands | 10% | 23.0% | 16.4% | 23.3% | line bench, schematic |
| Fastest cell delay, band 0 at the upper trip | 415.6 ps | 264.5 ps | 368.9 ps | 193.9 ps | line bench, schematic |
| Slowest cell delay, band 7 at the lower trip | 501 ps | 743.4 ps | 915.7 ps | 584.5 ps | line bench, schematic |
| Comparator trip points coming down from vdd | | 0.498 / 0.855 V | 0.473 / 0.813 V | 0.522 / 0.898 V | line bench, schematic |
| Largest fall-minus-rise delay of a tap, referred to tap 0 | | 23.5 ps | 53.2 ps | 45.6 ps | line bench, schematic |
| UP/DN mismatch over trim codes and the tracking range | | 1.6% | | | pump bench, schematic |
| Quadrature error, bandwidth, cold start, jitter | | not built | | | iq and model benches |

The loop and line figures at tt, slow and fast are from a whole `signoff run` on a clean clone, as CI runs it. The lock transient in `doc/lock_transient.png` was drawn by `make lock` at tt in an earlier run of 48 cycles from a preset 304 ps short, before the bench was cut to 40 cycles. The offset figure is the worst of the 20 mismatch samples that `signoff run` draws at tt. The pump figure is from `signoff sim signoff/rivulet_quad.toml pump --corner tt`. In that run the loop bench took 7 minutes of CPU for its preset and 20 minutes for the closed loop at tt, 6 and 18 minutes at slow, and 13 and 23 minutes at fast. The fast corner is over the 30 minutes a corner above which the specification's two-run form is owed, and that form is not built yet.

The loop's preset phase error in that run was 606 ps at tt, 106 ps at slow and 770 ps at fast, not the 300 ps planned (see the design failures). Rows that are not met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints. The whole clean-clone CI run took 37 minutes on 8 cores.

## Set-up and use

The project needs `signoff`, the sign-off command of this design environment, together with ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, netlists the leaf cells and runs the transistor loop at the typical corner; figures on the terminal, the lock transient in `build/lock/lock_transient.png` |
| `make test` | installs the Python packages, netlists the cells, runs the unit tests, prints `signoff/pending` and runs `signoff run signoff/rivulet_quad.toml` |

`.ci/run` calls `make test`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other targets: `make behavioural` closes the loop on behavioural blocks, `make lock-125` runs the transistor loop at 125 MHz, `make pump` runs the pump bench, which no row of the specification reads yet, and `signoff sim signoff/rivulet_quad.toml BENCH --corner tt` runs one bench at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `spice/` | hand-written delay_line and rivulet_quad |
| `benches/` | ngspice benches |
| `rivulet/` | bench scripts and measurement code |
| `behavioural/` | behavioural stand-ins of every leaf cell, for the behavioural loop |
| `signoff/` | sign-off configuration, its copy of the locked limits, and the pending list |
| `doc/` | datasheet, design review, design notes |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
