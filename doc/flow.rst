Controller flow
===============

The SAR controller (``rtl/sar_controller.sv``) is taken from SystemVerilog to a routed layout by the OpenROAD-flow-scripts flow that comes with the PDK (``$FLOW_HOME``, platform ihp-sg13g2, library sg13g2_stdcell). The flow itself is used as installed. Everything that belongs to the controller lies in ``flow/``: the design configuration ``config.mk``, the constraints ``sar_controller.sdc``, four small Tcl hooks, the timing script ``final_timing.tcl`` and the driver ``run.sh``.

Running the flow
----------------

``make flow`` runs the whole flow into ``build/flow``. You can also call ``flow/run.sh BUILD`` with a folder of your own. Without an argument the script uses ``$SIGNOFF_DIR`` when it is set, and ``build/flow`` otherwise. The script empties the flow's folders in the build folder (``logs``, ``objects``, ``reports``, ``results``), because the flow does not notice a change to ``config.mk``. It then runs ``$FLOW_HOME/Makefile`` with ``DESIGN_CONFIG=flow/config.mk`` and ``WORK_HOME`` in the build folder on ``NUM_CORES`` threads (2 unless you set it), and prints each stage as it starts. The flow's output goes to ``flow.log``, and the run time measured by ``/usr/bin/time -v`` to ``time.txt``.

When the flow has finished, the script prints the figures below, each as ``name = number``. It stops with status 1 and an error, and prints no figure, when a step fails, a result is missing or a figure can't be read.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Source
   * - route_violations
     - Violations after the last pass of the detailed router, from ``5_2_route.log``. The count must equal the number of violations listed in ``5_route_drc.rpt``.
   * - setup_slack_slow_ns
     - Worst setup slack (``report_worst_slack -max``) at the slow corner
   * - hold_slack_slow_ns
     - Worst hold slack (``report_worst_slack -min``) at the slow corner
   * - setup_slack_fast_ns
     - Worst setup slack at the fast corner
   * - hold_slack_fast_ns
     - Worst hold slack at the fast corner

The slacks come from ``flow/final_timing.tcl``, which runs once for each corner in a new openroad session that holds only that corner's Liberty. It reads ``6_final.odb``, the final constraints ``6_final.sdc`` and the extracted parasitics ``6_final.spef``, propagates the clocks and sets a derate of 0.95 early and 1.05 late. The worst slacks include the recovery and removal checks of ``rst_n``. The slow corner is sg13g2_stdcell_slow_1p08V_125C and the fast corner sg13g2_stdcell_fast_1p32V_m40C. Both are timed with the same SPEF, because the flow's extraction rules hold a single RC model.

Flow settings
-------------

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - Variable
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - Yosys reads every file in ``rtl/`` with its built-in read_slang.
   * - ``CORNERS``, ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``
     - slow fast
     - The flow repairs setup and hold at both corners instead of at the typical one.
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 35 %, 0.60
     - The die is sized from the cell area. A smaller die routes more slowly (see below).
   * - ``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT``, ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``
     - 2, 1
     - Sites kept free beside every cell, so that the pins of neighbouring cells do not crowd the same tracks
   * - ``GPL_TIMING_DRIVEN``, ``GPL_ROUTABILITY_DRIVEN``
     - 0, 0
     - Global placement without its timing and routability passes. Timing closes at 32 MHz without them.
   * - ``SKIP_REPORT_METRICS``, ``SKIP_INCREMENTAL_REPAIR``
     - 1, 1
     - No metrics reports in the stages and no repair on global-route parasitics. ``run.sh`` reads neither, and the final timing is checked on the extracted layout.
   * - ``PWR_NETS_VOLTAGES``, ``GND_NETS_VOLTAGES``
     - empty
     - The final report skips the IR drop analysis, which nothing here reads.
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.1 ns, 0.05 ns
     - Margin for the difference between the flow's estimates and the extracted layout
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - Liberty limits every net to a fanout of 8, clock nets included.
   * - ``CTS_ARGS``
     - the flow's arguments and ``-clk_nets {clk ring_clock}``
     - The clock tree synthesis builds no tree behind the gate of the weight ring unless it is given ``ring_clock`` by name.
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``post_cts.tcl``
     - The hook sets ``::clock_tree_built``, reads the constraints again so that the port budgets move onto the built tree, and then repairs timing and legalises the placement.
   * - ``MAKE_TRACKS``
     - ``make_tracks.tcl``
     - Tracks on Metal1 to Metal5 have a pitch of 0.48 um in x and 0.42 um in y, on the grid of the cells' pins. The platform's own tracks miss that grid.
   * - ``FASTROUTE_TCL``
     - ``fastroute.tcl``
     - Global routing keeps 30 % of every layer's capacity free, and 60 % of Metal2, where the pins are reached.
   * - ``PRE_GLOBAL_ROUTE_TCL``, ``DETAILED_ROUTE_ARGS``
     - ``-min_access_points 1``
     - See below.
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - Decap cells placed as fill after detailed routing break the routing rules.

By default the router looks for several access points on every pin. On this kit that search takes most of the routing time, and every pass of the detailed router slows with the number of access points. ``pre_global_route.tcl`` wraps the ``pin_access`` command of the global routing stage so that it asks for one access point, and ``DETAILED_ROUTE_ARGS`` does the same for the detailed router. On the controller of commit 568c18f, before the calibration logic, this cut pin access from 85 s to 10 s of CPU time in each of the two stages, and detailed routing from 500 s to 140 s, still with no violation left.

The ring clock is ``clk`` gated by the AND of the module ``clock_gate`` (see ``doc/controller.rst``), which synthesis keeps as a module so that the gate takes ``clk`` itself and sits at the root of the tree. If synthesis ever maps that gate as a NAND and an inverter, the flow clones the inverter next to every register, the net ``ring_clock`` disappears, and the clock tree synthesis stops with error CTS-0056. That happened in a trial with ``ABC_AREA = 1``, before the gate was a module of its own.

Constraints
-----------

The clock ``clk`` has a period of 31.25 ns (32 MHz). Every input is driven by an sg13g2_buf_4 and every output drives 20 fF. The SDC sets the 5 % derate itself, so the flow repairs timing against the same derate as the final check.

Port budgets count from the mean arrival of ``clk`` at the registers once the tree is built. The SDC takes ``at_mean_arrival`` from ``/opt/signoff/sdc.tcl``, which names the register whose clock pin lies nearest the mean at every corner as ``-reference_pin``. Before the tree is built the budgets count from the clock port.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Ports
     - Budget
     - Reason
   * - ``calibrate``, ``rst_n`` and every other input except ``q``
     - 0.1 ns to 6.25 ns after the rising edge
     - The SoC side is taken to launch on the rising edge, and is given 20 % of the period. ``rst_n`` is timed by the recovery and removal checks.
   * - ``q``
     - 0 to 5 ns after ``comp_clk`` rises at its port
     - The comparator decides within 3 ns for a 1 mV input. The rest covers its clock buffer and smaller inputs. The delay of ``comp_clk`` thus comes out of the budget of ``q``. The comparator's SR latch holds ``q`` while ``comp_clk`` is low.
   * - ``hi[69:0]``, ``lo[69:0]``
     - 1.6 ns after the edge that launches them, at least 0
     - Each output delay is the period less 1.6 ns, once against the falling edge and once against the rising edge. A path from the falling edge that takes longer than 1.6 ns therefore fails setup. The rising-edge registers (``park``, dither) are held to the same budget after the rising edge. Two false paths keep a path from one edge off the budget of the other edge, which lies half a period later.
   * - ``sample``
     - 6.25 ns after either edge, at least 0
     - ``sample`` combines a rising-edge and a falling-edge register.
   * - ``comp_clk``
     - Clock gating checks at the port
     - ``comp_clk`` is ``clk`` gated by ``compare_enable``. The gate drives no register in the block, so OpenSTA infers no gating check for it. Output delays of 0 against ``clk`` as it arrives at ``comp_clk`` make these checks. They require the enable to settle before the rising edge and to hold until after the falling edge. A false path from the ``clk`` port to ``comp_clk`` keeps the clock itself out of them.
   * - ``code[9:0]``, ``valid``, ``swapped``, ``calibrating`` and every other output
     - 0 to 6.25 ns before the next rising edge
     - The SoC side is taken to capture on the rising edge.

Because ``q`` and ``comp_clk`` refer to the ``comp_clk`` port, which the clock reaches only through the tree, the SDC names that reference pin only once the tree is built. OpenSTA can crash after a delay with a reference pin has been replaced, so the SDC never replaces one.

At the slow corner ``comp_clk`` rises at its port 0.66 ns after the clock edge, and the registers' mean clock arrival is 1.43 ns (0.70 ns before the calibration logic, whose 1,126 ring registers now make up three quarters of the registers and set the mean). The converter bench delays ``comp_clk`` by 0.2 ns and ``hi`` and ``lo`` by 1.6 ns. Within their budget the drivers could therefore get up to about 0.96 ns less time to settle than in that bench. In the layout below the latest ``hi`` or ``lo`` launched by a falling edge arrives 2.30 ns after the edge, 0.24 ns less than in the bench, as before the calibration logic.

Results
-------

The figures below come from ``make flow`` on commit ea0ecd7.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - route_violations
     - 0
   * - setup_slack_slow_ns
     - 0.0934
   * - hold_slack_slow_ns
     - 0.2222
   * - setup_slack_fast_ns
     - 0.9728
   * - hold_slack_fast_ns
     - 0.0935

The worst setup path at both corners runs from ``park`` (a rising-edge register) through its buffer tree to ``lo[33]``, within the 1.6 ns budget. The worst hold path at both corners is a shift between two registers of the weight ring. The worst path of each kind at either corner is listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Slow (ns)
     - Fast (ns)
   * - ``hi``, ``lo`` from the falling edge, setup
     - 0.728
     - 1.236
   * - ``hi``, ``lo`` from the rising edge, setup
     - 0.093
     - 0.973
   * - ``hi``, ``lo``, hold
     - 0.501
     - 0.212
   * - ``q``, setup
     - 4.278
     - 8.041
   * - ``comp_clk`` gate, setup
     - 14.195
     - 14.997
   * - ``comp_clk`` gate, hold
     - 1.292
     - 0.568
   * - register to register, setup
     - 6.439
     - 11.845
   * - register to register, hold
     - 0.222
     - 0.094

The register-to-register setup paths that remain are the half-cycle paths between the falling-edge registers and the ring, which is clocked on the rising edge. The clock reaches the registers between 1.15 ns and 1.44 ns after the edge at the slow corner, and between 0.52 ns and 0.64 ns at the fast corner, the ring's tree included.

The routed block has 7055 cells: 1518 registers, 372 clock inverters, 363 cells of the clock trees, 178 port buffers, 1101 buffers from synthesis and timing repair, 38 hold delay cells and 3485 logic gates. They take 138546 um2 on a die of 605.7 um by 605.7 um. Every falling-edge register has a clock inverter of its own, because the library has no register clocked on the falling edge.

Run time
--------

The ``make flow`` above took 6 min 15 s and 574 s of CPU time (541 s user, 34 s system) on 2 threads. Detailed routing took 326 s of it, global routing 53 s, clock tree synthesis with the repair after it 44 s, placement 34 s, synthesis 24 s, the final report 19 s, fill and the GDS merge 10 s and the floorplan 8 s. The other 56 s went to the flow's own steps between the stages. The detailed router made three passes (1414, 56 and 28 violations left, then none), and each of the first two took over 100 s.

With the ring already in the RTL and the settings of commit 568c18f, the flow first took 1124 s. The trial runs below were made on this machine while the settings were chosen. Each changes the settings of the run above it, except where stated, and the RTL stayed the same until the last one, which added the ``clock_gate`` module.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Change
     - CPU (s)
     - Detailed routing (s)
     - Figures
   * - settings of commit 568c18f, with ``CTS_ARGS`` for the ring's clock tree
     - 1124
     - 695
     - clean
   * - cell padding only (from the first run)
     - 1009
     - 601
     - clean
   * - Metal2 kept 60 % free only (from the first run)
     - 877
     - 453
     - clean
   * - padding, Metal2, no metrics reports, placement not timing-driven
     - 583
     - 318
     - clean
   * - also not routability-driven, no repair on global-route parasitics, no IR drop analysis
     - 553
     - 319
     - clean
   * - ``clock_gate`` kept as a module (RTL)
     - 594
     - 358
     - clean

Padding cut pin access from about 40 s to 5 s of CPU time in each routing stage. Keeping Metal2 freer moved wires to Metal3 and Metal4 and left fewer violations after the router's first pass. Skipping the metrics reports saved about 80 s over all stages, and placement without the timing-driven pass about 45 s. The module of the clock gate made the run slower by 41 s, which is within the spread between runs, and it brought the ring's clock up to the others (before it, the ring's registers saw the clock about 1.2 ns after the rest, and the mean clock arrival was 2.0 ns). The same commit took 594 s in that trial and 574 s in the run above, with the same layout.

Some settings were tried and dropped. A core utilisation of 55 % took 1271 s with the settings of commit 568c18f, because every pass of the router was slower in the smaller die. One of 45 % took 823 s with the final settings, about 195 s of it in a second routing after an antenna repair (see below). Timing-driven placement with the final settings took 610 s, since it removes the buffers from synthesis and then inserts as many again. One falling-edge clock for all registers, driven by a single inverter instead of one inverter a register, took 614 s to 652 s.

After detailed routing the flow repairs antennas, and where it inserts a diode it routes again, which costs about 170 s. This happened in the padding-only run above and in two dropped trials, but not with the final settings. A change that moves the placement can bring it back and take the flow over 10 minutes.
