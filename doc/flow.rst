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
     - The die is sized from the cell area, so it grows with the calibration logic.
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.1 ns, 0.05 ns
     - Margin for the difference between the flow's estimates and the extracted layout
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - Liberty limits every net to a fanout of 8, clock nets included.
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``post_cts.tcl``
     - The hook sets ``::clock_tree_built``, reads the constraints again so that the port budgets move onto the built tree, and then repairs timing and legalises the placement.
   * - ``MAKE_TRACKS``
     - ``make_tracks.tcl``
     - Tracks on Metal1 to Metal5 have a pitch of 0.48 um in x and 0.42 um in y, on the grid of the cells' pins. The platform's own tracks miss that grid.
   * - ``FASTROUTE_TCL``
     - ``fastroute.tcl``
     - Global routing keeps 30 % of every layer's capacity free.
   * - ``PRE_GLOBAL_ROUTE_TCL``, ``DETAILED_ROUTE_ARGS``
     - ``-min_access_points 1``
     - See below.
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - Decap cells placed as fill after detailed routing break the routing rules.

By default the router looks for several access points on every pin. On this kit that search takes most of the routing time, and every pass of the detailed router slows with the number of access points. ``pre_global_route.tcl`` wraps the ``pin_access`` command of the global routing stage so that it asks for one access point, and ``DETAILED_ROUTE_ARGS`` does the same for the detailed router. On the present controller this cut pin access from 85 s to 10 s of CPU time in each of the two stages, and detailed routing from 500 s to 140 s, still with no violation left.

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

At the slow corner ``comp_clk`` rises at its port 0.66 ns after the clock edge, and the registers' mean clock arrival is 0.70 ns. The converter bench delays ``comp_clk`` by 0.2 ns and ``hi`` and ``lo`` by 1.6 ns, so in the layout the drivers can have up to about 0.24 ns less time to settle than in that bench.

Results
-------

The figures below come from ``make flow`` on commit 568c18f.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - route_violations
     - 0
   * - setup_slack_slow_ns
     - 0.1900
   * - hold_slack_slow_ns
     - 0.4131
   * - setup_slack_fast_ns
     - 1.0071
   * - hold_slack_fast_ns
     - 0.1670

The worst setup path at both corners runs from ``park`` (a rising-edge register) through its buffer tree to ``lo[43]``, within the 1.6 ns budget. The worst path of each kind at either corner is listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Slow (ns)
     - Fast (ns)
   * - ``hi``, ``lo`` from the falling edge, setup
     - 0.791
     - 1.264
   * - ``hi``, ``lo`` from the rising edge, setup
     - 0.190
     - 1.007
   * - ``hi``, ``lo``, hold
     - 0.568
     - 0.241
   * - ``q``, setup
     - 5.817
     - 8.662
   * - ``comp_clk`` gate, setup
     - 14.860
     - 15.289
   * - ``comp_clk`` gate, hold
     - 0.685
     - 0.302
   * - register to register, setup
     - 13.166
     - 14.598
   * - register to register, hold
     - 0.413
     - 0.167

The routed block has 1738 cells (229 registers, 221 clock inverters, 56 clock buffers and 305 buffers from timing repair), 25775 um2 of cell area on a die of 279.8 um by 279.8 um. Every falling-edge register has a clock inverter of its own, because the library has no register clocked on the falling edge.

The whole ``make flow`` took 4 min 18 s and 323 s of CPU time (284 s user, 39 s system) on 2 threads. Detailed routing took 135 s of it, global routing 30 s, clock tree synthesis 23 s, placement 33 s, the final report 15 s and synthesis 8 s. The rest is the flow's own overhead between stages.

Larger design
-------------

The calibration logic will multiply the cell count by about 5 to 10. The settings above hold nothing that depends on the present size. As a trial, not part of the project, the flow was run on a copy of the controller with a stand-in for that logic (31 accumulators of 31 bits, live weights, a 19-bit pair counter and a loadable pair limit, 19175 cells after routing). That trial ran before ``q`` was given 5 ns, with a budget of 6 ns. It routed with no violation and met timing at both corners (setup 0.207 ns and hold 0.412 ns at the slow corner, 1.024 ns and 0.164 ns at the fast one), on a die that grew with the cells. The mean clock arrival rose to 1.44 ns at the slow corner. The path from ``q`` to ``code_normal``, which then runs through an adder of live weights, kept 0.87 ns of setup slack there, and it is the path to watch when the real logic arrives. The trial took 42 min and 4250 s of CPU time, of which detailed routing took 2517 s, global routing 712 s and synthesis 106 s. Expect the grown controller to need 30 to 65 CPU minutes, well over the 10 minutes that the present one needs.
