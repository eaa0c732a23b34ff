Delay line layout
=================

The delay line is the first drawn block of rivulet-quad. ``layout/delay_line.tcl`` draws the delay cell once in Magic from the kit's device generators, with its three-bit load bank, its balance loads on the middle node and its unit tap inverter, and tiles it into delay_line. ``make layout`` runs the script and writes ``build/layout/delay_cell.gds`` and ``build/layout/delay_line.gds``, and ``make layout-png`` draws the picture below from the GDS. No GDS or extraction is kept in the repository.

.. image:: delay_line_layout.png
   :alt: left end of the drawn delay line, both rows

Floorplan
---------

The line is folded in two rows. The lower row holds cells 11 to 17, the dummy cell that loads tap 17, the input buffer, the front cell and cell 0, so taps 0, 11, 15, 16 and 17 lie together along the edge that faces the PFD and the lock sampler. The upper row is turned through 180 degrees and runs back from cell 1 to cell 10. The three band complement inverters and the lines that join the rows sit in the left margin. vcn, vcp and the band lines run on metal2 along each row, and the cell nodes and taps run on metal3 in a band that is mirrored about its middle, so that every node crosses the same bias and band tracks. The dummy combiner inputs sit beside the front cell and cells 8 to 17. Every port is labelled on metal in the top cell, as are taps 8 to 17, which the benches probe.

Each cell draws its two stages alike, and its starving devices are split into fingers of 3 um (PMOS) and 2 um (NMOS) shared by both stages. The schematics carry the same finger counts, and line_bias draws its vcp and vcn diodes and the replica in fingers of the same widths, because the kit's devices carry a current per width that follows the finger width (see the design failures).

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
