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

RESULTS_TABLE

Rows that are not met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints.

## Set-up and use

The project needs `signoff`, the sign-off command of this design environment, together with ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, netlists the leaf cells and runs the transistor loop at the typical corner; figures on the terminal, the lock transient in `build/lock/lock_transient.png` |
| `make test` | installs the Python packages, netlists the cells, runs the unit tests, prints `signoff/pending` and runs `signoff run signoff/rivulet_quad.toml` |

`.ci/run` calls `make test`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other targets: `make behavioural` closes the loop on behavioural blocks, `make lock-125` runs the transistor loop at 125 MHz, and `signoff sim signoff/rivulet_quad.toml BENCH --corner tt` runs one bench at one corner.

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
