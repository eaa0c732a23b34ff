Logic implementation
====================

The logic ``rivulet_logic`` is taken from its RTL to a routed layout by the stock OpenROAD-flow-scripts for ihp-sg13g2, which lie in ``$FLOW_HOME``. The project keeps only the design's configuration, its constraints, its hooks and its timing script in ``flow/``, and ``python3 -m rivulet.flow`` (``make flow``, and the flow bench of the sign-off configuration) runs the flow into ``build/`` and prints the sign-off figures. The bench removes its folder first, so every run starts from the RTL.

Flow
----

Yosys reads the RTL through its slang front end and maps it onto the kit's standard cells. The flow then builds the floorplan at 45% core utilisation with the platform's power grid, places at a density of 0.65, builds the clock trees, repairs timing, routes, and fills the rows with fill cells only. Four settings depart from the platform's defaults.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - routing tracks
     - 0.48 um across and 0.42 um along Metal1 to Metal5
     - the platform's tracks miss the cells' grid, which slows pin access and routing
   * - global routing layer adjustment
     - 0.3
     - the same
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - FILL_CELLS
     - sg13g2_fill_1 and sg13g2_fill_2
     - decap cells are left out of the fill

Corners and derate
------------------

The flow loads the kit's slow Liberty (1.08 V, 125 C) and fast Liberty (1.32 V, -40 C) together (CORNERS = slow fast) and repairs setup and hold at both with a margin of 0.1 ns. The constraints apply a derate of 5% to every cell and net delay, 0.95 early and 1.05 late, at both corners.

The figures are not the flow's own. With both corners in one session, the latency of the divided clock up to its divider is taken from the slow corner at the fast one too, so the script times the routed layout again in one OpenROAD session for each corner, with only that corner's Liberty loaded, the committed constraints, propagated clocks and the parasitics that OpenRCX extracts from the routed layout with the platform's rules, one nominal extraction for both corners.

Clocks
------

.. list-table::
   :header-rows: 1

   * - Clock
     - Defined on
     - Period
   * - clk_ref
     - port clk_ref
     - 6.667 ns, the 150 MHz rate, which also covers 125 MHz
   * - clk_q
     - output pin of the buffer clock_q_buffer, divided by four from clk_ref
     - 26.667 ns

In synthesis the divider's upper bit reaches the clk_q port through a kit buffer, clock_q_buffer, which the RTL instantiates when SYNTHESIS is defined, and the simulations keep the plain assignment. The clock tree builder fails on a generated clock defined at the register's own output, so clk_q is defined on the buffer's output. A hook marks the buffer untouchable so that no repair removes it, and releases it only while the power grid is built, since global connection skips an untouchable cell.

The crossings from clk_ref into clk_q (the stretched slip flag and the reset releases) are timed as synchronous paths between the two related clocks, with no exception.

Ports and exceptions
--------------------

Every input is driven by an sg13g2_buf_4 and every output carries 10 fF. The host clocks the register bus from the clk_q port, so the bus delays count from the clock at that pin.

.. list-table::
   :header-rows: 1

   * - Ports
     - Constraint
     - Reason
   * - reg_addr, reg_wdata, reg_we
     - input delay 8.0 ns late and 0.5 ns early, from clk_q at the clk_q port
     - the host launches the bus on clk_q
   * - reg_rdata, locked, cal_fail
     - output delay 8.0 ns late and 0 ns early, to clk_q at the clk_q port
     - the host samples them on clk_q
   * - band, trim, hold, wide, en
     - output delay 0 ns on clk_q
     - the macro samples none of them on a clock, so each need only settle within the logic cycle that sets it
   * - vc_lo, vc_hi, s11, s15, s17, ref_fast
     - at most 2.0 ns from the port with clock latency ignored, and no hold check
     - asynchronous to clk_ref, each enters a two-flip-flop synchroniser
   * - rst_n, ref_ok
     - at most 2.0 ns from the port with clock latency ignored, and no hold or removal check
     - they assert the reset synchronisers asynchronously and are released through them

The only port that check_setup leaves unconstrained is clk_q itself, which carries the clock.

Checks
------

The script counts as violations the detailed router's DRC report of the routed layout, the antenna check, the placement check, nets left unrouted, and the Liberty's slew, capacitance and fanout limits at both corners. The derate is read from the constraints that the flow wrote with its final layout. A flow, report or figure that is missing fails the bench.

Results
-------

Every figure comes from the last run of ``signoff sim signoff/rivulet_quad.toml flow`` on this design, timed with ``/usr/bin/time``. An earlier run of the same bench, before the script refused untimed slacks, gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow
     - fast
   * - Worst setup slack with 5% derate
     - 0 ns
     - 1.411 ns
     - 1.757 ns
   * - Worst hold slack with 5% derate
     - 0 ns
     - 0.237 ns
     - 0.113 ns
   * - Worst setup slack between registers, clk_ref into clk_q
     -
     - 4.170 ns
     - 5.630 ns
   * - Violations (routing DRC, antenna, placement, unrouted, electrical)
     - 0
     - 0
     - 0
   * - Derate, early and late
     - 5%
     - 5%
     - 5%

The worst setup slack at both corners is the 2.0 ns bound on rst_n to the reset synchronisers. The routed logic holds 1355 cells (fill cells aside) of 21063 um² on a die of 59251 um², among them 183 flip-flops, 59 clock buffers and inverters, and 147 buffers from timing repair, 15 of them for hold. The detailed router starts from 481 violations and ends at none.

The whole run took 424 CPU seconds (7.1 CPU minutes) and 4 minutes 31 seconds of wall time on two cores, and the earlier one 437 CPU seconds. The detailed router takes 331 CPU seconds of it and global routing 36.
