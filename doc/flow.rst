Controller flow
===============

The SAR controller (``rtl/sar_controller.sv``) is taken from SystemVerilog to a routed layout by the OpenROAD-flow-scripts flow that comes with the PDK (``$FLOW_HOME``, platform ihp-sg13g2, library sg13g2_stdcell). The flow itself is used as installed. Everything that belongs to the controller lies in ``flow/``: the design configuration ``config.mk``, the constraints ``sar_controller.sdc``, four small Tcl hooks, the timing scripts ``final_timing.tcl`` and ``worst_paths.tcl`` with the setup they share, ``routed_design.tcl``, and the driver ``run.sh``.

Running the flow
----------------

``make flow`` runs the whole flow into ``build/flow``. You can also call ``flow/run.sh BUILD`` with a folder of your own. Without an argument the script uses ``$SIGNOFF_DIR`` when it is set, and ``build/flow`` otherwise. The script empties the flow's folders in the build folder (``logs``, ``objects``, ``reports``, ``results``), because the flow does not notice a change to ``config.mk``. It then runs ``$FLOW_HOME/Makefile`` with ``DESIGN_CONFIG=flow/config.mk`` and ``WORK_HOME`` in the build folder on ``NUM_CORES`` threads (2 unless you set it), and prints each stage as it starts. The flow's output goes to ``flow.log``, and the run time measured by ``/usr/bin/time -v`` to ``time.txt``.

When the flow has finished, the script prints the figures below, each as ``name = number``. It stops with status 1 and an error, and prints no figure, when a step fails, a result or the router's report is missing, or a figure can't be read.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Source
   * - route_violations
     - Violations after the last pass of the detailed router, from ``5_2_route.log``. The count must equal the number of violations listed in ``5_route_drc.rpt``, which the router writes empty when the routing is clean.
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
   * - ``hi[71:0]``, ``lo[71:0]``
     - 1.6 ns after the edge that launches them, at least 0
     - Each output delay is the period less 1.6 ns, once against the falling edge and once against the rising edge. A path from the falling edge that takes longer than 1.6 ns therefore fails setup. The rising-edge registers (``park``, dither) are held to the same budget after the rising edge. Two false paths keep a path from one edge off the budget of the other edge, which lies half a period later.
   * - ``sample``
     - 6.25 ns after either edge, at least 0
     - ``sample`` combines a rising-edge and a falling-edge register.
   * - ``comp_clk``
     - Clock gating checks at the port
     - ``comp_clk`` is ``clk`` gated by ``compare_enable``. The gate drives no register in the block, so OpenSTA infers no gating check for it. Output delays of 0 against ``clk`` as it arrives at ``comp_clk`` make these checks. They require the enable to settle before the rising edge and to hold until after the falling edge. A false path from the ``clk`` port to ``comp_clk`` keeps the clock itself out of them.
   * - ``code[9:0]``, ``code_fine[11:0]``, ``valid``, ``swapped``, ``calibrating`` and every other output
     - 0 to 6.25 ns before the next rising edge
     - The SoC side is taken to capture on the rising edge.

Because ``q`` and ``comp_clk`` refer to the ``comp_clk`` port, which the clock reaches only through the tree, the SDC names that reference pin only once the tree is built. OpenSTA can crash after a delay with a reference pin has been replaced, so the SDC never replaces one.

In the layout below, at the slow corner, ``comp_clk`` rises at its port 0.62 ns after the clock edge, and the registers' mean clock arrival is 1.41 ns (0.70 ns before the calibration logic, whose 1,126 ring registers make up three quarters of the registers and set the mean). The converter bench delays ``comp_clk`` by 0.2 ns and ``hi`` and ``lo`` by 1.6 ns. Within their budget the drivers could therefore get up to about 0.99 ns less time to settle than in that bench. The latest ``hi`` or ``lo`` launched by a falling edge arrives 2.29 ns after the edge, which leaves the drivers 0.27 ns less than in the bench.

Results
-------

The figures below come from ``make flow`` on commit ae87a65, whose RTL is that of commit 42b8fe2: the controller with 36 elements a side, ``code_fine`` and the dither from twelve bits of the 31-bit LFSR. The earlier dither of 28 bits (commit e6970a6) gave 0.0846, 0.2264, 0.9675 and 0.0953 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - route_violations
     - 0
   * - setup_slack_slow_ns
     - 0.0778
   * - hold_slack_slow_ns
     - 0.2238
   * - setup_slack_fast_ns
     - 0.9626
   * - hold_slack_fast_ns
     - 0.0922

The worst setup path at both corners runs from ``park`` (a rising-edge register) through its buffer tree to ``hi[49]``, within the 1.6 ns budget, as before the fraction element and the new dither. The worst hold path at both corners is a shift between two registers of the weight ring. The new logic is on neither. The LFSR reaches ``hi`` and ``lo`` only through the dither registers, which are clocked on the rising edge half a cycle after the LFSR steps, and ``code_fine`` is a register on an output with the SoC budget.

The worst path of each kind at either corner is listed below. ``flow/worst_paths.tcl`` prints them from the same files and settings as ``final_timing.tcl``:

.. code-block:: sh

   base=build/flow/results/ihp-sg13g2/sar_controller/base
   TIMING_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
   TIMING_ODB=$base/6_final.odb TIMING_SDC=$base/6_final.sdc TIMING_SPEF=$base/6_final.spef \
     openroad -no_init -no_splash -exit flow/worst_paths.tcl

.. list-table::
   :header-rows: 1

   * - Check
     - Slow (ns)
     - Fast (ns)
   * - ``hi``, ``lo`` from the falling edge, setup
     - 0.723
     - 1.238
   * - ``hi``, ``lo`` from the rising edge, setup
     - 0.085
     - 0.967
   * - ``hi``, ``lo``, hold
     - 0.459
     - 0.197
   * - ``q``, setup
     - 4.842
     - 8.282
   * - ``comp_clk`` gate, setup
     - 14.176
     - 14.982
   * - ``comp_clk`` gate, hold
     - 1.309
     - 0.581
   * - register to register, setup
     - 5.592
     - 11.456
   * - register to register, hold
     - 0.226
     - 0.095
   * - ``code``, ``code_fine``, setup
     - 8.688
     - 9.077

The least hold slack of ``hi`` and ``lo`` is on the fraction element (``lo[35]`` at the slow corner, ``hi[35]`` at the fast one), whose outputs come straight from a dither register through the port buffer. The register-to-register setup paths that remain are the half-cycle paths between the falling-edge registers and the ring, which is clocked on the rising edge. The clock reaches the registers between 1.15 ns and 1.42 ns after the edge at the slow corner, and between 0.51 ns and 0.64 ns at the fast corner, the ring's tree included.

The routed block has 7370 cells, fill excluded: 1546 registers, 477 clock inverters, 392 clock buffers, 631 buffers, 782 buffers from timing repair, 161 inverters, 3379 other logic gates and 2 antenna diodes, by the cell type report in ``6_report.log``. They take 142242 um2 on a die of 610.7 um by 610.7 um. Every falling-edge register has a clock inverter of its own, because the library has no register clocked on the falling edge. On commit ea0ecd7, before the fraction element and the new dither, the block had 1518 registers on a die of 605.7 um by 605.7 um.

Run time
--------

The ``make flow`` on commit ae87a65 took 4 min 47 s and 431 s of CPU time (398 s user, 32 s system) on 2 threads, on a machine shared with other simulations. The run on commit e6970a6 took 4 min 12 s and 393 s of CPU time (362 s user, 31 s system). Detailed routing took 227 s of it, clock tree synthesis with the repair after it 32 s, global routing 31 s, placement 21 s, synthesis 14 s, the final report 12 s, fill and the GDS merge 6 s and the floorplan 5 s. The other 45 s went to the flow's own steps between the stages. The detailed router left 1447, 77, 28, 1 and 1 violations after its first five passes and none after the sixth. Global routing inserted two antenna diodes, and the detailed router found no antenna violation after it, so it did not route again. No setting was changed for the new logic.

On commit ea0ecd7, before the fraction element and the new dither, the same command took 6 min 15 s and 574 s of CPU time, 326 s of it in detailed routing, whose first two passes left 1414 and 56 violations. Runs of the same commit differ by a few tens of seconds (see below).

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
