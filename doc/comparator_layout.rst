Comparator layout
=================

The double-tail comparator (``circuits/comparator.spice``) is the only block of dabsarcal that is drawn. ``tools/draw_comparator.py`` places the kit's PCells from the SG13_dev library one at a time and draws every wire, contact and via itself. ``make layout`` writes ``build/layout/comparator.gds``, and ``make layout-png`` redraws the plot below from it. The device sizes are held in two tables at the top of the script. The script stops when any entry differs from the schematic, so a change of size must be made in both files.

.. image:: comparator_layout.png
   :alt: Comparator layout, capacitors at the bottom and the input pair at the top

Floorplan
---------

The cell is 21.47 um wide and 38.50 um tall, 826.6 um2, with the rows below from bottom to top. It is symmetric about the axis except for the clock inverter at the right end, whose width is left free at the left end as well.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row
     - Contents
   * - Capacitors
     - xcip and xcin (cap_cmim, 3 x 3 um), bottom plates on Metal5 to vss, top plates on TopMetal1 to dip and din
   * - vss rail
     - substrate tie along the whole width, Metal1 and Metal2
   * - NMOS row
     - SR latch pull-downs, buffer NMOS, reset devices, latch pair, latch tail on the axis, clock inverter NMOS at the right end
   * - PMOS row
     - SR latch pull-ups, buffer PMOS, latch PMOS, second-stage input switches, first-stage tail on the axis, clock inverter PMOS at the right end
   * - Input pair
     - xinp and xinn with one dummy at each end
   * - vdd rail
     - well tie along the whole width, Metal1 and Metal2

Every row has its sources and drains taken up on Metal1 to Metal2 tracks above it, and its gates taken down in poly to contacts on Metal2 tracks below it. Metal3 columns join the tracks of a net between rows, and reach the capacitors' top plates through a Metal5 landing and TopVia1. The two PMOS rows share one NWell.

Matching
--------

Each side of the input pair is drawn as two units of two 3 um fingers (12 um, four fingers in all), in the order dummy, xinp, xinn, xinn, xinp, dummy. Both sides have their centroid on the axis and see the same neighbours. The dummies are single fingers of the pair's size with gate, source and drain on vdd, which LVS drops as shorted devices.

Every other device except the clock inverter has its partner mirrored about the vertical axis of the cell: the reset devices, the latch, the second-stage input switches, the buffers, the two halves of the SR latch and the integration capacitors. The first-stage and latch tails lie on the axis.

The wiring is balanced as well, because the comparator decides on floating top plates and a few tenths of a femtofarad more on one side shows up as offset (see the section on systematic offset in ``doc/failures.rst``). The script draws the following:

- Each track of a paired net (dip and din, lp and ln, lpb and lnb, q and qb, sp and rp) is the mirror image of its partner's.
- Where two partners lie on different tracks of one channel, the strips or gates of the net nearer the devices run on to its partner's track, and the Metal3 column of either net spans the tracks of both.
- The clock tracks are the farthest from the devices in both gate channels, and run out to the mirror image of the clock inverter's end.
- dip and din each lie between two tail tracks, and inp and inn between two vdd tracks. The inn track is as long as the inp track, so the dip and din columns cross both.
- The tail column lies on the axis.

The extraction of commit 2df362c gives these wiring capacitances, each the sum over every neighbour.

.. list-table::
   :header-rows: 1

   * - Net pair
     - p side (fF)
     - n side (fF)
   * - dip, din
     - 10.14
     - 10.15
   * - lp, ln
     - 11.02
     - 11.13
   * - lpb, lnb
     - 5.09
     - 5.00
   * - q, qb
     - 10.89
     - 12.82

The couplings of dip and din to each node that moves while the comparator integrates (tail, lp, ln, clk and clkb) differ between the sides by at most 0.01 fF. The q and qb tracks are not mirror images in the gate channels, so qb lies next to clkb (4.32 fF, against 0.11 fF from q). Both outputs are held by the SR latch while the comparator decides, and balancing this coupling in a copy of the extracted netlist moved the offset by about 0.01 mV.

Ports and probes
----------------

Every port and the four inner nets that the benches probe are labelled on Metal2 in the top cell, so the extracted netlist keeps their names.

.. list-table::
   :header-rows: 1

   * - Label
     - Kind
     - Where
   * - inp, inn
     - port
     - gate tracks of the input pair
   * - clk
     - port
     - gate track of the latch tail
   * - q, qb
     - port
     - drain tracks of the NMOS row
   * - vdd, vss
     - port
     - the two rails
   * - dip, din
     - probe
     - drain tracks of the input pair
   * - lp, ln
     - probe
     - drain tracks of the NMOS row

Verification
------------

``signoff run signoff/comparator.toml`` checks the layout with the kit's KLayout DRC deck, matches it to the schematic with Magic and netgen, and runs the noise bench on the extracted netlist at tt, ss_cold and ff_hot. It passed with the layout script, schematic and noise bench of commit 2df362c, with the figures below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC
     - no violation (density and antenna rules not run)
   * - LVS
     - 28 devices and 7 ports match
   * - Wiring
     - 88.98 fF, capacitance only
   * - Noise, extracted
     - 0.28684 mV rms at tt, 0.20806 at ss_cold, 0.33217 at ff_hot (limit 0.6)
   * - Planted fault
     - caught by LVS

The kit's ``run_drc.py`` run by hand on one thread (``--mp=1 --no_density``) reported no violation on the layout of commit 92e36b8. It was not run on the present layout.

In ``signoff/dabsarcal.toml`` the comparator has its layout key, so every bench there simulates the extracted netlist. The benches load the comparator as the converter does (``benches/comparator_fixture.spice``). The figures below are nominal, without mismatch, from ``signoff sim signoff/dabsarcal.toml BENCH --corner CORNER --samples 0`` on the layout of commit 2df362c and on the layout before it (commit 128e505). The offset bench searches in 0.31 mV steps, so the rows marked fine come from a copy of its run folder with 12 halvings of +-2 mV (1 uV steps), run by ngspice directly. The same copy with the schematic's subcircuit gives the schematic column.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Schematic
     - Extracted, 128e505
     - Extracted, 2df362c
   * - comparator_offset
     - tt
     - offset (mV)
     - not run
     - 0.78037
     - -0.15814
   * - comparator_offset
     - ss_cold
     - offset (mV)
     - not run
     - not run
     - -0.14648
   * - comparator_offset
     - ff_hot
     - offset (mV)
     - not run
     - not run
     - -0.15901
   * - comparator_offset, fine
     - tt
     - offset (mV)
     - -0.0005
     - 0.834
     - -0.040
   * - comparator_offset, fine
     - ss_cold
     - offset (mV)
     - -0.0005
     - 0.316
     - -0.062
   * - comparator_offset, fine
     - ff_hot
     - offset (mV)
     - -0.0044
     - 1.372
     - -0.045
   * - comparator_history
     - tt
     - trip after a high and a low decision (mV)
     - not run
     - 1.2933, 0.43367
     - 0.41241, -0.42897
   * - comparator_delay
     - ss_cold
     - decision time (ns)
     - not run
     - 2.2628
     - 2.3349

The history bench of that time gave a spread of 0.84 mV at tt, which came from its summed group drivers. With element drivers the spread is 0.09 mV at tt and 0.37 mV at ff_hot (commit 09116c0), and at ff_hot most of it is the output latch's memory through the coupling of q and qb to lp and ln in this layout (``doc/failures.rst``, "Comparator hysteresis through the output latch"). The decision time of 128e505 comes from a copy of the delay bench's run folder with that commit's netlist. The longer strips, gates and columns that balance the two sides add about 10 fF of wiring and 0.07 ns to the decision at ss_cold. The 40-sample offset and delay rows were not rerun for this layout. On the layout before commit 2df362c they gave an offset sigma of 2.628 mV at tt and a slowest decision of 2.3252 ns at ss_cold, on the benches of that time.

Planted fault
-------------

``tests/faults/comparator_dummy_on_drain.patch`` wires the inner strip of each dummy to a first-stage output (dip for the left dummy, din for the right one) in place of vdd. Each dummy then becomes a PMOS between vdd and that output, which builds and passes DRC but leaves the layout with two transistors more than the schematic, so the LVS check fails.
