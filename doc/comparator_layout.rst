Comparator layout
=================

The double-tail comparator (``circuits/comparator.spice``) is the only block of dabsarcal that is drawn. ``tools/draw_comparator.py`` places the kit's PCells from the SG13_dev library one at a time and draws every wire, contact and via itself. ``make layout`` writes ``build/layout/comparator.gds``, and ``make layout-png`` redraws the plot below from it. The device sizes are held in two tables at the top of the script. The script stops when any entry differs from the schematic, so a change of size must be made in both files.

.. image:: comparator_layout.png
   :alt: Comparator layout, capacitors at the bottom and the input pair at the top

Floorplan
---------

The cell is 20.06 um wide and 37.90 um tall, 760.27 um2, with the rows below from bottom to top.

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

The wiring is balanced as well. Each track of a paired net (dip and din, lp and ln, lpb and lnb, q and qb, sp and rp) is the mirror image of its partner's, dip and din each lie between two tail tracks, and the clock tracks are the farthest from the devices in both gate channels. The extraction below gives these wiring capacitances, each the sum over every neighbour.

.. list-table::
   :header-rows: 1

   * - Net pair
     - p side (fF)
     - n side (fF)
   * - dip, din
     - 9.80
     - 10.01
   * - lp, ln
     - 10.65
     - 11.07
   * - lpb, lnb
     - 5.01
     - 4.94
   * - q, qb
     - 10.25
     - 11.72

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

``signoff run signoff/comparator.toml`` checks the layout with the kit's KLayout DRC deck, matches it to the schematic with Magic and netgen, and runs the noise bench on the extracted netlist at tt, ss_cold and ff_hot. It passed with the layout script, schematic and noise bench of commit 92e36b8, with the figures below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC
     - no violation (density and antenna rules not run)
   * - LVS
     - 28 devices and 7 ports match
   * - Wiring
     - 78.94 fF, capacitance only
   * - Noise, extracted
     - 0.30177 mV rms at tt, 0.21909 at ss_cold, 0.34928 at ff_hot (limit 0.6)
   * - Planted fault
     - caught by LVS

The kit's ``run_drc.py`` run by hand on one thread (``--mp=1 --no_density``) also reported no violation.

In ``signoff/dabsarcal.toml`` the comparator has its layout key, so every bench there simulates the extracted netlist. The figures below are from ``signoff sim signoff/dabsarcal.toml BENCH --corner CORNER``, with and without ``--schematic``. The schematic has no estimated wire loads now, so its decision is a little faster than in the README.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Schematic
     - Extracted
   * - comparator_delay
     - ss_cold
     - slowest decision of 40 samples (ns)
     - 1.8695
     - 2.3252
   * - comparator_offset
     - tt
     - offset sigma of 40 samples (mV)
     - 3.026
     - 2.628

The extracted netlist holds every pair finger as its own device with its own mismatch draw, so its 40 offset samples are other draws than the schematic's, and the two sigmas differ by about what 40 samples allow. The extracted wiring adds about 10 fF to each first-stage output and 11 fF to each latch node, against the 1 fF that the schematic used to estimate, and this is why the decision is slower.

Planted fault
-------------

``tests/faults/comparator_dummy_on_drain.patch`` wires the inner strip of each dummy to a first-stage output (dip for the left dummy, din for the right one) in place of vdd. Each dummy then becomes a PMOS between vdd and that output, which builds and passes DRC but leaves the layout with two transistors more than the schematic, so the LVS check fails.
