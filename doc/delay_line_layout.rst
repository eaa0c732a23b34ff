Delay line layout
=================

The delay line is the first drawn block of rivulet-quad. ``layout/delay_line.tcl`` draws the delay cell once in Magic from the kit's device generators, with its three-bit load bank, its balance loads on the middle node and its unit tap inverter, and tiles it into delay_line. ``make layout`` runs the script and writes ``build/layout/delay_cell.gds`` and ``build/layout/delay_line.gds``, and ``make layout-png`` draws the picture below from the GDS. No GDS or extraction is kept in the repository.

.. image:: delay_line_layout.png
   :alt: left end of the drawn delay line, both rows

Floorplan
---------

The line is folded in two rows. The lower row holds cells 11 to 17, the dummy cell that loads tap 17, the input buffer, the front cell and cell 0, so taps 0, 11, 15, 16 and 17 lie together along the edge that faces the PFD and the lock sampler. The upper row is turned through 180 degrees and runs back from cell 1 to cell 10. The three band complement inverters and the lines that join the rows sit in the left margin. vcn, vcp and the band lines run on metal2 along each row, and the cell nodes and taps run on metal3 in a band that is mirrored about its middle, so that every node crosses the same bias and band tracks. The dummy combiner inputs sit beside the front cell and cells 8 to 17, and those of taps 8 and 16 drive the ports sense8 and sense16 for the edge sampler. Every port is labelled on metal in the top cell, as are taps 8 to 17, which the benches probe.

Each cell draws its two stages alike, and its starving devices are split into fingers of 3 um (PMOS) and 2 um (NMOS) shared by both stages. The schematics carry the same finger counts, and line_bias draws its vcp and vcn diodes and the replica in fingers of the same widths, because the kit's devices carry a current per width that follows the finger width (see the design failures).

Ports
-----

The extracted line keeps the port order of the schematic. A port on a net of a placed cell is a label in the top cell over that cell's wiring, so no port adds a device or a wire to the net it names.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Drawn on
     - Function
   * - ref
     - input
     - metal1, the input of the first buffer inverter in the gap before the front cell
     - reference from the host's divide-by-two
   * - tap0 to tap7
     - output
     - metal3, the output node track of cells 0 to 7 at each cell's output end
     - taps to the I and Q combiners
   * - tap_b0, tap_b11, tap_b15, tap_b16, tap_b17
     - output
     - metal4, the output joint of the tap inverter of cells 0, 11, 15, 16 and 17
     - inverted taps to the PFD and the lock sampler
   * - sense8, sense16
     - output
     - metal4, the buffer's output joint in the dummy combiner input of cells 8 and 16
     - copies of the combiner's input stage on taps 8 and 16, with the taps' polarity, to the edge sampler
   * - vcn, vcp
     - input
     - metal2, the bias lines in the left margin
     - starving bias from line_bias
   * - band2, band1, band0
     - input
     - metal2, the band lines in the left margin
     - band code
   * - vdd, vss
     - supply
     - metal1, the left ends of the shared vdd rail and the lower vss rail
     - supplies

sense8 lies in cell 8 of the upper row and sense16 in cell 16 of the lower row. The two are the outputs of the same dummy stages that load every tap from 8 to 17, so each tap keeps its load, and whatever the edge sampler hangs on them sits two inverters away from the tap. Inside the block each carries 2.94 fF of wiring in the extraction of ``make extraction``, the same as the unused outputs on the other taps.

Sign-off of the block
---------------------

``signoff/delay_line.toml`` signs off delay_line and delay_cell alone, with zero DRC errors in the kit's KLayout deck and an LVS match by netgen. Its one row reads a short bench, ``benches/line_fastest.sp``, that drives the extracted line from the schematics of line_bias, bias and the window comparator, finds the comparator's upper trip point coming down from vdd, and times one band 0 edge there. The layout fault ``tests/faults/layout_band_swap.patch`` exchanges band1 and band2 on the lines that join the rows, and LVS catches it.

.. list-table::
   :header-rows: 1

   * - Figure
     - delay_line
     - delay_cell
   * - Area
     - 21441 um2
     - 1046.1 um2
   * - Wiring capacitance
     - 3484.3 fF
     - 171.2 fF
   * - Transistors in Magic's netlist
     - 2116
     - 102
   * - Transistors after the finger merge
     - 1074
     - 51

Magic extracts every finger as a transistor, which nearly doubles the time of every bench that holds the line. ``make extraction`` therefore takes Magic's netlist from ``signoff extract`` and merges the parallel fingers of each drawn device with ``rivulet/merge_fingers.py`` into one instance of m fingers, each with the finger width and the mean junction areas and perimeters. Both configurations simulate the merged netlists through their extracted keys. The fingers stay separate instances under m, not one device of ng fingers, because the kit gives a device of ng fingers a single outer gate fringe. At slow, with line_bias as it stood before the finger change in the design failures, the fastest-band bench gave 408.02 ps on Magic's netlist and 408.04 ps on the merged one, in 82.6 and 54.8 CPU s.

Each node of the drawn line carries about 17 fF of wiring. Taps 0 to 7 carry about 16.2 fF, because their wires to the combiners lie outside the block, and the two taps at the fold carry more (tap0 17.4 fF, tap10 19.5 fF).

Delay against the schematic
---------------------------

The cell delays below come from the line bench at tt, with vctrl at the comparator's trip points, once on the extracted line (the clean-clone run of ``make test``) and once on the schematics of delay_line and delay_cell without wire loads (``signoff sim signoff/rivulet_quad.toml line --corner tt --schematic``, with the schematic's node names in the bench's nodesets). The drawn wiring slows band 0 most, because its load bank is off and the wires are a larger share of each node.

.. list-table::
   :header-rows: 1

   * - Band
     - Upper trip, schematic
     - Upper trip, extracted
     - Lower trip, schematic
     - Lower trip, extracted
   * - 0
     - 258.4 ps
     - 317.0 ps (+22.7%)
     - 372.3 ps
     - 450.4 ps (+21.0%)
   * - 1
     - 285.2 ps
     - 342.6 ps (+20.1%)
     - 413.0 ps
     - 489.4 ps (+18.5%)
   * - 2
     - 312.3 ps
     - 368.1 ps (+17.9%)
     - 454.1 ps
     - 528.5 ps (+16.4%)
   * - 3
     - 339.5 ps
     - 393.5 ps (+15.9%)
     - 495.5 ps
     - 568.0 ps (+14.6%)
   * - 4
     - 366.2 ps
     - 419.5 ps (+14.5%)
     - 537.3 ps
     - 607.4 ps (+13.1%)
   * - 5
     - 393.0 ps
     - 445.2 ps (+13.3%)
     - 578.9 ps
     - 647.0 ps (+11.8%)
   * - 6
     - 420.2 ps
     - 471.2 ps (+12.1%)
     - 620.4 ps
     - 686.6 ps (+10.7%)
   * - 7
     - 447.2 ps
     - 497.0 ps (+11.1%)
     - 662.2 ps
     - 726.1 ps (+9.6%)

The worst single cell's fall-minus-rise is 15.8 ps on the extracted line and 10.2 ps on the schematic, and tap 7 carries 94.6 ps against 56.2 ps, from the same two runs.

Change in the rows
------------------

The table compares the clean-clone run on the schematic line with estimated wire loads, before the line was drawn, with the clean-clone run on the extracted line, each at tt, slow and fast, except the line_bias pole, which comes from ``make line-bias-ac`` on each design. Between the two, line_bias also changed (its degeneration, offset, feed and finger widths, see the design failures), and the model's parameters and the reset trim table were made again, so the change is that of the whole step and not of the wiring alone. The logic and reset results did not move.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic line
     - Extracted line
   * - Least overlap of adjacent bands
     - 30.0 / 27.7 / 28.7%
     - 27.2 / 25.4 / 25.8%
   * - Fastest cell delay, band 0 at the upper trip
     - 326.2 / 406.8 / 248.8 ps
     - 317.0 / 402.7 / 238.4 ps
   * - Slowest cell delay, band 7 at the lower trip
     - 821.8 / 956.2 / 646.8 ps
     - 726.1 / 865.7 / 563.3 ps
   * - Worst single-cell fall-minus-rise
     - 10.6 / 16.7 / 21.5 ps
     - 15.8 / 10.4 / 22.4 ps
   * - Lowest line_bias pole over vctrl
     - 130.6 / 104.6 / 167.0 MHz
     - 133.3 / 103.8 / 175.5 MHz
   * - Static phase error
     - 10.4 / 14.2 / 4.3 ps
     - 5.1 / 3.8 / 3.0 ps
   * - Largest spur on I, transistor run
     - -37.5 / -34.8 / -25.7 dBc
     - -27.9 / -30.6 / -21.5 dBc
   * - Duty cycle of I
     - 49.3 / 49.2 / 48.9%
     - 49.1 / 48.8 / 48.8%
   * - Power at tt
     - 2.78 mW
     - 2.95 mW
   * - Model against transistors
     - 16.3 / 7.2 / 21.1%
     - 17.9 / 3.7 / 16.8%
   * - Fitted gain share
     - 105.9 / 82.9 / 137.3%
     - 134.8 / 99.2 / 138.9%
   * - Static phase offset, worst of 20
     - 17.8 / 22.8 / 13.2 ps
     - 18.1 / 22.1 / 11.4 ps
   * - Quadrature error, worst of 20
     - 2.34 / 2.71 / 2.38 deg
     - 2.07 / 2.68 / 2.55 deg
   * - Largest spur on I, worst of 20
     - -26.9 / -27.1 / -19.8 dBc
     - -21.8 / -24.6 / -17.8 dBc
   * - Combiner input skew, mean of 20
     - +13.5 / +18.2 / +16.6 ps
     - +9.0 / +12.2 / +13.7 ps
   * - Loop bandwidth after trim, lowest
     - 3.09 / 2.05 / 2.65 MHz
     - 2.98 / 2.07 / 3.99 MHz
   * - Loop bandwidth after trim, highest
     - 3.25 / 2.21 / 4.48 MHz
     - 3.30 / 2.30 / 4.60 MHz
   * - Cold start at 150 MHz
     - 0.65 / 0.65 / 1.05 us
     - 0.65 / 0.65 / 1.21 us
   * - Cold start at 125 MHz
     - 1.04 / 0.78 / 1.58 us
     - 1.30 / 0.78 / 2.03 us
   * - Random jitter on I
     - 2.50 / 3.42 / 1.93 ps
     - 2.61 / 3.23 / 1.84 ps
   * - Reference rate limit
     - 5.20 / 6.35 / 4.18 ns
     - 5.20 / 6.35 / 4.18 ns
