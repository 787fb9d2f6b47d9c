Design failures
===============

Each failure met while building dabsarcal, with its cause and the fix that was taken.

d_cosim ports wider than 32 bits
--------------------------------

A single 155-bit output vector of the controller's co-simulation wrapper never toggled in ngspice. Icarus's side of d_cosim carries one 32-bit word a port: a 33-bit port lost its low bit and a 40-bit port never moved. The wrapper now splits its outputs into five ports of at most 32 bits, declared most significant first, which d_cosim joins into one node list in declaration order.

sim_args path in lower case
---------------------------

ngspice lowers the case of the path in d_cosim's sim_args. A compiled image in a folder with capitals gave "Unable to open input file", after which d_cosim reported no ports and the run went on with dead outputs. Paths to the image must be lower case, and the benches say so.

$isunknown over wide concatenations in Icarus
---------------------------------------------

In Icarus 13, ``$isunknown`` over the 155-bit output concatenation returned 1 while every part returned 0, which gave hundreds of false failures in the reset test. The testbench checks each output on its own with an XOR reduction.

Reset that never fired in the testbench
---------------------------------------

Setting ``rst_n`` to 0 in its declaration makes no falling edge, so the asynchronous reset did not act and every output stayed unknown. The testbench now drives ``rst_n`` from x to 0 in its initial block.

Weight registers rejected by the front ends
-------------------------------------------

Yosys's read_slang rejected a weight block that only reset wrote ("simple if-else pattern expected"), and Icarus rejected assigning the whole array at once. The weights are held by an explicit loop, one element at a time, until the update logic is added.

Comparator second stage deciding before the first stage
-------------------------------------------------------

With 2/0.2 um second-stage switches against a 2/0.13 um latch tail, the latch nodes fell to 0.87 V as soon as the clock rose, while the first-stage outputs were still low. The latch then decided on its own mismatch and got a +5 mV input wrong. The switches were widened to 6/0.2 um and the latch tail made 1/0.13 um, so the latch nodes stay near VDD until the first stage has integrated.

Comparator hysteresis from the SR latch load
--------------------------------------------

A NAND SR latch driven straight from the latch nodes loaded them by an amount that depended on the stored state. At ff_hot, where the first-stage gain is lowest, a +1 mV input was decided wrongly after a q = 0 history. Each latch node now drives an inverter, and the inverters drive a NOR SR latch.

SR latch operating point stuck halfway
--------------------------------------

With the clock low the output SR latch is bistable, and the operating point settled with q = qb = 0.58 V. A .nodeset did not prevent it. Every comparator bench sets .ic on q and qb.

Comparator offset above its target
----------------------------------

The first cut gave 4.04 mV offset sigma at tt over 10 samples, and larger latch devices brought it to 3.56 mV, inside the 5 mV limit but over the 3 mV target. With the input pair's mismatch switched off the sigma is 1.19 mV, so the pair gives about 3.3 mV, more than its 12/0.2 um area predicts. A 7/0.35 um pair was no better and slowed the decision at ss_cold to 2.4 ns, so the 12/0.2 um pair was kept.

Input switch gate oxide above VDD at turn-on
--------------------------------------------

In the first cut of the bootstrapped switch the boosted gate reached the input plus VDD before the top plate and the isolated well had followed, so the gate-to-top-plate voltage reached 1.66 V at tt. A weaker input device lowered it but let the bootstrap capacitor's bottom plate fall to -0.44 V at the first turn-on, and the sizes that traded the two still gave 1.51 V (tt) to 1.60 V (ff_hot).

The isolated well is now the bottom plate itself, and the input device is 0.3/1 um, so the bottom plate and with it the gate climb from VDD to the input plus VDD over about 1 ns, behind the top plate. The well can then never lead the bottom plate, so no source junction in it is forward-biased. The largest voltage across any gate in the switch bench is now VDD plus 0.05 to 0.06 V at the four corners and at ff, 85 C, 1.05 V.

Input switch hold droop at ff_hot
---------------------------------

A single lv NMOS with its gate at ground leaks about 40 nA/um at ff_hot when the top plate is pushed to -0.12 V by the calibration dither, and 1.6 nA/um with 1.1 V across it at zero gate drive. The first cut drooped by 27.7 LSB in the worst case. Top plates below ground occur only for inputs beyond full scale, whose calibration pairs are skipped, so the target applies to the in-range cases with 1 V across the off switch. Those droop by 1.06 LSB in 400 ns at ff_hot, against 0.25 LSB.

The remedies measured so far fall short. A longer channel leaks more at ff_hot, not less (1.55, 3.6, 6.8 and 9.7 nA/um at L of 0.13, 0.18, 0.25 and 0.35 um, Vds 1 V, Vgs 0), because the model's threshold is highest at the shortest length. A series pair with a floating midpoint leaks 4.1 times less at the same width, but needs twice the width in each device for the same on-resistance, which leaves a factor of about two. The leakage falls by a factor of three for every 50 mV of negative gate drive, and by 5.9 for a well 0.6 V below the source. Either a gate held about 0.1 V below the lower terminal or a well 0.6 V below vss during hold would meet the target, but the switch has no node below vss, and the oxide limit leaves only 0.1 V below it for the gate.

A thick-oxide main switch (sg13_hv_nmos) leaks about 150 times less (10 pA/um at ff_hot, L of 0.45 um) but needs about ten times the width for the same on-resistance. A 30/0.45 um device with a 0.87 pF bootstrap capacitor drooped by 0.096 LSB at ff_hot with 359 ohm at ss_hot. It also lowered the sampling gain by 0.8 to 1.0 % and, without retuning the rest of the switch, gave a line error of 0.31 LSB and 1.50 V across xcontrolstart at ff_hot, so it was not kept.

The thick-oxide switch was then retuned together with the devices around it, and each trial was run on the switch bench at the corners named.

- A 24/0.45 um main switch in eight fingers, a 0.73 pF bootstrap capacitor and 2 um boost, discharge and bottom-plate devices drooped by 0.085 LSB at ff_hot, with 280 ohm at ss_cold and a line error of at most 0.067 LSB. The larger gate drew its charge from the bootstrap capacitor so quickly at turn-on that the bottom plate fell to -0.115 V, and 1.44 V stood across xcontrolstart at ff_hot. It was dropped.
- A 16/0.45 um main switch with a 0.49 pF capacitor, a 4 um bottom-plate pull-down and a 1 um boost device met every figure at ff_hot and ss_cold (droop 0.046 LSB, 428 ohm), but the thick-oxide device loses far more drive when hot than the lv one, and the on-resistance was 692 ohm at ss_hot and 472 ohm at ff, 85 C, 1.05 V. It was dropped to keep the on-resistance under 500 ohm at every corner.
- At 24 um with a 5 um pull-down and a 1.5 um boost device the bottom plate stayed within 0.08 V of vss and every gate within VDD plus 0.075 V. The gate discharge then set the line error. With 1.5 um discharge devices the held value at 0 V through 1 kohm was 0.084 LSB off the line at ff_hot, because the larger channel charge pulls the input 0.08 V below ground at turn-off. With 1 um devices that fell to 0.031 LSB but the bow through 100 ohm grew to 0.080 LSB. 1.25 um gave at most 0.065 LSB at any corner (commit 33a20c7), but the held value then depended on the previous sample (see Input switch memory of the previous sample).
- A 0.6/1 um input device in place of the 0.3/1 um one let the bottom plate reach 90 % of a 1 V input 16 ns instead of 18 ns after sample at ss_cold, but raised the line error through 1 kohm at ff_hot to 0.078 LSB, so it was dropped.
- A 1.44 pF bootstrap capacitor at 24 um halved that memory, but with the 1.25 um discharge devices the bow through 100 ohm reached 0.120 LSB at ff_hot. It was 0.157, 0.099, 0.072 and 0.054 LSB with 1, 1.5, 2 and 2.5 um devices, so 2.5 um was taken.
- The higher drive of the larger capacitor lowered the on-resistance at ss_hot from 447 to 404 ohm, so the main switch was shrunk to 21 um, which lowers the memory, the droop and the loss of gain. This is the kept switch (commit eb2d41b).

The kept switch droops by 0.073 LSB at ff_hot and 0.059 LSB at ff, 85 C, 1.05 V, with at most 459 ohm (ss_hot) and a line error of at most 0.050 LSB. The sampling gain falls by about 0.6 % and alpha by about 0.6 % at tt, because the thick-oxide device adds overlap and junction capacitance on the top plate. The two move together over the corners, so the spread of the full scale is unchanged at 0.19 %. The turn-off current rose to 86 to 283 uA. It is the larger channel charge (11 to 29 fC a turn-off, delivered before the gate reaches 0.3 V), and the bottom plate is still released only 0.09 to 0.24 ns after that.

The thick-oxide switch was not taken into the design, because every analog block of the converter is to be built on sg13_lv devices, and because of its memory of the previous sample below, which reaches 0.116 LSB at ff_hot from 1 kohm. The lv switch of commit 8ddf595 stays, and its in-range droop of 1.06 LSB at ff_hot stays open in ``signoff/pending``.

Input switch memory of the previous sample
------------------------------------------

The thick-oxide switch holds a 1 V input lower when the top plate starts the track from 0 V than when it starts from 1 V. The switch bench does not print this. It was measured in a copy of the switch bench deck, on the held values 6 ns after turn-off, comparing the track at 1 V after a 0 V sample with the track at 1 V after a 1 V sample. The step down, from 1 V to 0 V, gives no error (under 0.001 LSB). The likely reason is that at a low input the top plate sits below VDD, where xcharge can top the bootstrap capacitor up again.

After a 1 V step the bootstrap capacitor ends the track 11.5 mV higher (1.204 V against 1.193 V at ff_hot, 100 ohm, 24 um and 0.73 pF), and the difference builds up 2 to 8 ns after sample. The likely path is the main switch's gate-to-drain overlap. The bootstrap node floats from the moment the gate starts to rise, and as the top plate moves from the previous sample to the input, the overlap couples that move into the node. The boosted gate, and with it the channel charge at turn-off, then depends on the previous sample. The error should then grow with the overlap and the channel charge and fall with the bootstrap capacitance, roughly as the square of the width over the capacitance. The two thick-oxide switches in the table follow that within about 20 %. A thick-oxide xcharge (8/0.4 um) or a 4/0.3 um lv one changed it by less than 20 %.

.. list-table::
   :header-rows: 1

   * - Switch (commit)
     - Corner
     - 100 ohm (LSB)
     - 1 kohm (LSB)
     - 5.0 to 5.5 kohm (LSB)
   * - lv 3 um, 0.15 pF (8ddf595)
     - ff_hot
     - -0.022
     - -0.045
     - -0.083
   * - thick oxide 24 um, 0.73 pF (33a20c7)
     - tt
     - -0.110
     - -0.182
     - -0.221
   * - thick oxide 24 um, 0.73 pF (33a20c7)
     - ff_hot
     - -0.168
     - -0.293
     - -0.398
   * - thick oxide 21 um, 1.44 pF (eb2d41b)
     - tt
     - -0.052
     - -0.080
     - -0.085
   * - thick oxide 21 um, 1.44 pF (eb2d41b)
     - ss_cold
     - -0.038
     - -0.056
     - not run
   * - thick oxide 21 um, 1.44 pF (eb2d41b)
     - ss_hot
     - -0.035
     - -0.050
     - not run
   * - thick oxide 21 um, 1.44 pF (eb2d41b)
     - ff_hot
     - -0.076
     - -0.116
     - -0.145
   * - thick oxide 21 um, 1.44 pF (eb2d41b)
     - ff, 85 C, 1.05 V
     - -0.062
     - -0.093
     - not run

The kept switch still has two to three times the memory of the lv switch, and at ff_hot it passes 0.1 LSB between 100 ohm and 1 kohm of source impedance. This stays open. Another halving would need a bootstrap capacitor of about 2.9 pF.

Driver bench with no DC path on the top plate
---------------------------------------------

At ss_cold the held top plate of the driver bench has no DC path through the off switch, and the operating point failed. The bench sets .ic on the top plate to VCM.

Bench time steps forced by the print step
-----------------------------------------

ngspice limits its internal step to the print step of .tran. With ``tran 20p`` the driver bench took 146 s for 80 ns, and the analog top with 2,800 transistors took 680 s for 180 ns. The benches now give a print step of 0.2 to 0.5 ns and let the step control follow the edges.

Converter operating point with the controller in d_cosim
--------------------------------------------------------

The converter bench's operating point failed through gmin and source stepping, and the transient fallback then stopped with "timestep too small". The same analog top converged when its controls came from voltage sources. d_cosim gives 0 on every output until Icarus has run, so the operating point saw the sampling switches open and their boosted nodes and the top plates without a DC path. The bench now starts the transient from zero (uic) with the references and the comparator's output latch given initial conditions, and the controller's reset closes the switches from the first instant.

XSPICE truncation tolerance
---------------------------

With XSPICE elements in a deck, ngspice cuts trtol from 7 to 1, which took the converter's time points up by half. The converter bench sets xtrtol, now 10 (doc/simulator_options.rst).

Driver transistor count and simulation time
-------------------------------------------

The whole converter costs about 80 ms of CPU for each time point, and 97 % of its 2,850 transistors were in the 70 drivers of 36 transistors each. The driver was redrawn with 21 transistors by taking gates' supplies from the nodes that they must wait for, which keeps break-before-make with the same figures and cut the driver bench's CPU time by 44 %.

Reference gate ahead of the common mode PMOS gate
-------------------------------------------------

In the first cut of the 14-transistor driver the reference gate's pull-down ended on tn, as in the 21-transistor driver, but without the stack that waited for the ground gate. At ss_cold the driver bench gave 12 ps of overlap when hi rose: pg followed tn down and reached 0.56 V while tp was still at 0.09 V, because at 1.05 V the tp inverter only starts to rise once tn is below about 0.5 V. The pull-down of pg now ends on vss through a second NMOS gated by tp, so the reference device opens only after the common mode PMOS is held off.

Ground gate held at the PMOS threshold
--------------------------------------

The same first cut fed the ground gate from lo through a PMOS gated by tn and gated tn's pull-up with ng. When lo fell, ng followed lo down through that PMOS only as far as its threshold and stayed at 0.47 V, 1 ns later at ss_cold, which left tn's pull-up nearly off. The common mode path opened slowly and the ground device stayed weakly on. tn's pull-up is now gated by lo, and ng is pulled down by an NMOS on tn, which is sized so that ng falls below 0.3 V before tn passes 0.8 V.

Forward-biased well in the input switch
---------------------------------------

The first whole-converter runs read the outer ramp codes too close to mid-scale: code 64 came out as 66 at tt, 68 at ss_hot and 72 at ff_hot, but exact at ss_cold. The waveforms showed 44 uA flowing into the n input at 0.92 V while it tracked, and none at 0.08 V. The device that holds the switch's isolated well at vss during hold had its body in that well, so its source at vss was a forward-biased junction whenever the well followed a high input. The current dropped 4 mV across the source resistance and grew with temperature. The device now has its body on vss, outside the well. The well has since been joined to the bootstrap capacitor's bottom plate, whose pull-down sits in the substrate.

Input switch joins the input to ground at turn-off
--------------------------------------------------

At turn-off, sample_b turned on the pull-downs of the bootstrap capacitor's bottom plate and of the isolated well about 50 ps before the boosted gate had fallen, while the devices that joined both to the input were still on. The input source then drove two paths to vss through the closed switch, with 365 uA at the input and a held value 0.30 LSB (100 ohm) and 0.70 LSB (1 kohm) off a straight line at tt. The benches fixed the source at 100 ohm and printed no figure that moved. The bottom plate, and the well with it, is now pulled down by a release signal that a small inverter takes from a copy of the boosted gate, so it waits until the gate has fallen to about 0.2 V. The turn-off current is now 18 to 57 uA, which is the main switch's own channel charge, and the line error is at most 0.03 LSB. The switch bench prints both figures for a 100 ohm and a 1 kohm source.

A transmission gate in place of the boosted input device, opened by the clock edge, was also tried. It left the turn-off current nearly unchanged (79 against 99 uA at tt) and lowered the smallest boost at tt from 1.06 to 0.92 V, so it was dropped.

Bottom plate below ground at turn-on
------------------------------------

With the release taken from the gate and from sample, the bottom plate was let go as soon as sample rose. The gate's charge sharing with the top plate and the control node's charge then pulled the floating bottom plate to -0.17 V, and the clock overshoot put 1.51 V across xcontrolstart at ff_hot. The release now follows the gate alone, so the bottom plate is held at vss until the gate has risen, and xbottom was widened to 2 um to hold it against the charge sharing.

Release node pumped above VDD
-----------------------------

A release gate with a series PMOS on sample left its output floating while the gate rose, and the rising copy of the gate coupled it to 1.48 V at ff_hot. A plain inverter of minimum devices drives it now. Its PMOS sees only the copy of the gate, which sits a threshold below VDD, and draws at most about 35 nA a switch while tracking at tt.

Clock kick on the boost control node
------------------------------------

The rising sample edge coupled through xcontroloff and xcontrolstart into the small control node, which rose 0.09 V above VDD while the gate was pulled 0.05 V below ground, so 1.21 V stood across xboost and xcontrolon at ss_cold. A 0.3 um xcontroloff and a 6 fF MIM capacitor on the control node brought it to 1.10 V. The bench clock cells were also changed to the buf_4 and inv_4 of the analog top with its 20 fF wire loads, because the lighter buf_2 and inv_2 overshot by more than the cells that drive the real switch.

Comparator decisions that follow the bottom-plate state
-------------------------------------------------------

At ss_cold the whole converter converted levels placed 0.1 LSB inside code edges one code off, because single decisions on residues of 0.1 to 0.4 mV went against their sign. Two causes were found.

The first is the solver. Single-conversion runs of the converter at ss_cold (levels -447.9, -2.1, 253.1 and 448.9 LSB from mid-scale, 21-transistor driver) decided a residue of -0.39 mV high and one of +0.33 mV low with reltol=1e-4, and both the right way with reltol=1e-5, while the residues read before the clock agreed within 4 uV. The converter's options are therefore chosen by the comparator's trip point against a reltol=1e-5 run, as ``doc/simulator_options.rst`` records.

The second is in the circuit. The comparator history bench places the comparator on floating top plates with half of each array behind real drivers. After a high first decision the p half sits on ground and the n half on VREF, and the trip point of the next decision moves by +0.46 mV at tt. After a low one it moves by -0.46 mV. The shift is the same when the halves are switched before the first evaluation, with no decision before, so it follows the state of the bottom plates and not the comparator's own history. When the first-stage tail turns on, and again as dip and din rise, the input pair draws a common-mode charge from both top plates (3.6 mV of common mode at tt). A top plate whose switched elements sit behind the reference PMOS moves further than one whose elements sit behind the ground NMOS, so part of that kick is differential while the comparator decides (-0.8 mV for about 0.25 ns at tt). On the schematic, with the 21-transistor driver, the spread between the two histories was 0.93 mV at tt, 0.13 mV at ss_cold, 0.27 mV at ss_hot and 1.64 mV at ff_hot (comparator_history, nominal, commit 27297b6).

Three changes were tried on copies of the history bench at tt, each with its netlist edited in a scratch folder. Matching the two paths' on-resistance, by widening the reference PMOS 2.9 times or by narrowing the ground NMOS as much, gave 0.56 and 0.52 mV. Making both paths ten times stronger gave 0.26 mV. Slowing the tail's turn-on with a three times weaker clock inverter pull-down gave 0.91 mV, and 0.86 mV with that device also three times longer. A half of 64 units instead of 128 gave 0.24 mV. None reaches the 0.1 mV target. The matched paths cost least, so the reference switch of the 14-transistor driver was widened to 0.58 um a unit, which matches the ground switch at ss_cold and passes the driver bench at every corner. With that driver and the extracted comparator the spread is 0.53 mV at tt and 1.09 mV at ff_hot (comparator_history, commit a7dea8a). Every one of these runs drove each half array through a single driver of the summed size, and that driver is far from the element drivers that it stands for (see "Group drivers of the summed size" below).

The history bench now measures the trip point against the array's state (a, b), with a units of side p's unary array on VREF, b units on ground, side n mirrored and every other element at VCM. Each group of elements is driven by the element driver with m set to its element count. Point (0, 0) is the sign decision, with no decision before it. Every other point is the decision after a move, and it follows the decision that leads to its state in a conversion, which is a low one on the VREF axis and a high one on the ground axis. Each search steps out from a guess until the decision flips, then halves its bracket to 0.03 mV or less. ``signoff sim signoff/dabsarcal.toml comparator_history --corner CORNER`` on commit 09116c0 (extracted comparator, schematics of the other blocks, two corners at a time) gave the trip points below, in mV of top-plate difference just before the clock.

.. list-table::
   :header-rows: 1

   * - Corner
     - (0, 0)
     - (64, 0)
     - (128, 0)
     - (248, 0)
     - (0, 64)
     - (0, 128)
     - (0, 248)
     - spread
     - trials
     - CPU (s)
   * - tt
     - -0.048
     - -0.011
     - -0.049
     - -0.056
     - 0.035
     - 0.021
     - 0.007
     - 0.092
     - 19
     - 56
   * - ss_cold
     - -0.072
     - -0.024
     - -0.030
     - -0.038
     - -0.045
     - -0.034
     - -0.072
     - 0.048
     - 26
     - 101
   * - ss_hot
     - -0.047
     - -0.035
     - -0.048
     - -0.061
     - -0.022
     - -0.012
     - -0.054
     - 0.049
     - 23
     - 83
   * - ff_hot
     - -0.049
     - -0.034
     - -0.020
     - -0.058
     - 0.306
     - 0.293
     - 0.250
     - 0.365
     - 29
     - 97

With element drivers the array's state moves the trip point by little. Along each axis the points differ by at most 0.06 mV, twice the resolution. The spread meets its 0.1 mV target at tt, ss_cold and ss_hot, and misses it at ff_hot (0.36 mV), where every point after a high decision lies 0.27 to 0.36 mV above the points after a low one. That step is the comparator's memory of its previous decision (see "Comparator hysteresis through the output latch" below), not an effect of the array. The earlier reading that the shift follows the bottom plates alone came from summed drivers, whose effect hid the memory at tt.

Most states of a conversion hold elements on both VREF and ground. ``signoff sim benches/characterisation.toml comparator_history --corner CORNER --at study=1`` adds the axis points at 120 and 184 units and four mixed states, each reached once by a low and once by a high decision, and halves every bracket to 0.005 mV. On commit 09116c0 it gave these axis points at tt and ff_hot (mV):

.. list-table::
   :header-rows: 1

   * - Axis
     - 0
     - 64
     - 120
     - 128
     - 184
     - 248
   * - tt, VREF
     - -0.043
     - -0.024
     - -0.035
     - -0.037
     - -0.053
     - -0.068
   * - tt, ground
     - -0.043
     - 0.031
     - 0.027
     - 0.029
     - 0.022
     - 0.016
   * - ff_hot, VREF
     - -0.047
     - -0.022
     - -0.025
     - -0.024
     - -0.039
     - -0.043
   * - ff_hot, ground
     - -0.047
     - 0.303
     - 0.297
     - 0.291
     - 0.270
     - 0.258

Linear interpolation between 64, 128 and 248 units gives the points at 120 and 184 units within 0.006 mV. The mixed points are compared below with the sum trip(a, 0) + trip(0, b) - trip(0, 0) of their axis points.

.. list-table::
   :header-rows: 1

   * - State (a, b)
     - Previous decision
     - tt trip (mV)
     - tt trip less the sum (mV)
     - ff_hot trip (mV)
     - ff_hot trip less the sum (mV)
   * - (64, 64)
     - low
     - -0.020
     - -0.071
     - -0.034
     - -0.362
   * - (64, 64)
     - high
     - 0.031
     - -0.019
     - 0.315
     - -0.013
   * - (64, 120)
     - low
     - -0.020
     - -0.065
     - -0.045
     - -0.367
   * - (64, 120)
     - high
     - 0.027
     - -0.018
     - 0.310
     - -0.011
   * - (128, 120)
     - low
     - -0.022
     - -0.054
     - -0.035
     - -0.354
   * - (128, 120)
     - high
     - 0.024
     - -0.009
     - 0.302
     - -0.018
   * - (120, 128)
     - low
     - -0.031
     - -0.068
     - -0.048
     - -0.361
   * - (120, 128)
     - high
     - 0.034
     - -0.003
     - 0.313
     - 0.001

The sum holds within 0.02 mV for a state reached by a high decision, but misses by 0.05 to 0.07 mV at tt and by 0.35 to 0.37 mV at ff_hot for a state reached by a low one, because the ground axis carries the memory of its high decisions into the sum. The form that fits takes the axis of the previous decision as its base and adds the change along the other axis from that axis's first point. After a low decision it is trip(a, b) = trip(a, 0) + trip(0, b) - trip(0, 64), and after a high decision trip(a, b) = trip(0, b) + trip(a, 0) - trip(64, 0). It fits every mixed point within 0.026 mV at both corners. Mixed states with a or b below 64 units were not measured.

Group drivers of the summed size
--------------------------------

The comparator benches drove a whole array, or half of one, through one dac_driver of k = 128 or 256 that stood for the element drivers of k = 8. Its switches are then single fingers 37 to 148 um wide, and the kit's model gives such a finger another resistance a unit than the 4.6 um finger of an element driver. With 0.1 V across each path at tt (operating point, netlists of commit 09116c0), the resistance times the units driven was:

.. list-table::
   :header-rows: 1

   * - Path
     - k = 8 (ohm unit)
     - k = 64 (ohm unit)
     - k = 256 (ohm unit)
   * - VREF
     - 5,352
     - 12,669
     - 25,655
   * - ground
     - 5,113
     - 4,385
     - 4,071
   * - VCM
     - 14,229
     - 9,931
     - 8,264

The reference path of a summed driver is 2.4 to 4.8 times weaker than that of its elements, while its ground and VCM paths are stronger, so the comparator's common-mode kickback met unequal bottom-plate impedances that the element drivers, matched at ss_cold, do not have. A copy of the history bench of commit 09116c0 with one summed driver for each group (k = 64, 64, 120 and 8) gave a spread of 0.84 mV at tt and 1.58 mV at ff_hot over the seven axis points, against 0.09 and 0.36 mV with element drivers. The history bench of commit 5eb5296 used summed drivers as well.

The history bench now drives each group with the element driver and m set to the group's element count. That is exact, because m scales every device of the driver, its gate drivers included (a k = 8 driver with m = 8 carries eight times the current of one with m = 1), and it costs no more simulation time than one summed driver. The offset, delay and noise benches still drive each array through one driver of k = 256.

Comparator hysteresis through the output latch
----------------------------------------------

The comparator remembers its previous decision. With no decision before it, the sign decision's trip point is -0.048 mV at tt and -0.049 mV at ff_hot when the output latch starts with q low, and +0.008 and +0.315 mV when it starts with q high (``signoff sim signoff/dabsarcal.toml comparator_history --corner CORNER``, with ``--at qstart=1`` for q high, commit 09116c0, extracted). After a high decision the trip point is therefore about 0.06 mV higher at tt and 0.36 mV higher at ff_hot than after a low one, so the comparator leans away from its last decision.

In the drawn comparator q runs beside lp (2.32 fF) and qb beside ln (2.24 fF), against 0.31 and 0.39 fF to the other latch node. When the latch starts to regenerate, lp and ln first fall together, both buffer inverters switch, and both inputs of the NOR latch rise. The output that was high then falls and pulls its own latch node down through that coupling, which favours the other decision. With those two couplings set to 1e-21 F in a scratch copy of the ff_hot run of the history bench (commit 09116c0), the sign decision tripped at +0.231 mV with q low and +0.175 mV with q high, the points after a high decision lay 0.06 to 0.14 mV below those after a low one instead of 0.27 to 0.36 mV above them, and the spread fell from 0.36 to 0.14 mV. Every point also moved up by about 0.2 mV, so a fix must be checked against the offset as well. The inverters that buffer lp and ln (see "Comparator hysteresis from the SR latch load" above) remove the load but not this wiring.

The fix is to draw q and qb away from lp and ln, or to shield them, in the comparator's layout and to extract it again. It has not been made. Until it is, the model must take the previous decision into account, as the form in "Comparator decisions that follow the bottom-plate state" does.

Comparator energy above its target
----------------------------------

The comparator energy bench runs the comparator on a supply of its own for 65 decisions at 32 MHz, with inputs of 1 mV of alternating sign through 100 ohm onto each side's array at VCM, and with the converter's loads on q and qb. It integrates the supply's charge over the last 64 cycles and prints it times VDD over 64, after checking that every decision followed its input. ``make energy`` (``signoff sim benches/characterisation.toml comparator_energy --corner tt``) on commit 3a8219f gave 441 fJ a decision for the extracted comparator, and the same command with ``--schematic`` gave 349 fJ, against the target of 150 fJ. The earlier figure of 345 fJ came from no recorded bench.

Integrating over parts of the cycle in a scratch copy of the extracted run put 326 fJ in the 2.4 ns after the clock rises and 114 fJ in the reset, with less than 1 fJ in the rest of the evaluation. Charging dip and din to VDD (about 25 fF each) accounts for about 70 fJ of the first part. The rest is drawn by the second stage, whose switches hold lp and ln at VDD against the latch and its tail until dip and din have risen, and by the latch as it regenerates. The extracted netlist adds about 90 fJ to the schematic's figure.

No fix has been made. The energy would fall if the second stage started later or drew less while the first stage integrates, for example with a narrower latch tail, but that slows the decision at ss_cold (2.40 ns against the specification's limit of 3 ns) and changes the latch's share of the offset, so it must be weighed against both.

Kit via_stack PCell with string parameters
------------------------------------------

The kit's via_stack PCell, called with its row and column counts as strings like every other SG13_dev PCell, stopped with a TypeError in its spacing rule and left an empty cell. The comparator layout script draws its contacts and vias as plain rectangles instead.

Unbalanced coupling in the first comparator routing
---------------------------------------------------

The first extraction of the drawn comparator (``signoff extract signoff/comparator.toml comparator``) gave 2.42 fF from dip to tail against 1.52 fF from din to tail, 0.38 fF from clkb to din against 0.06 fF to dip, and 1.42 fF from clkb to lp against 0.36 fF to ln. The clock track lay next to one side's tracks only, and dip had a tail track beside it where din had the vdd rail. The clock tracks were moved to the far side of each gate channel, every track of a paired net is now drawn as the mirror image of its partner's, and a second tail track was added above din. The next extraction gave 2.47 and 2.51 fF to tail, 0.06 and 0.12 fF to clkb, and 0.07 and 0.14 fF from clkb to lp and ln.

Noise bench lost its measure on the extracted comparator
--------------------------------------------------------

On the extracted comparator at ss_cold the noise bench stopped with "measure latch_n_s found nothing", so the noise row was not measured. The bench waited for both latch outputs to fall to 80% of vdd. On the schematic the two sides are exactly equal and fall together, but the layout's small asymmetry let lp win while ln stayed above the knee. The bench now times the integration on the lower of the two latch outputs, which is what its method describes, and its schematic figures did not change (0.23058, 0.31764 and 0.36757 mV rms at ss_cold, tt and ff_hot).

Driver return residue set by the held top plate
-----------------------------------------------

The 14-transistor driver left the same return residue as the 21-transistor driver, 2.0e-5 to 2.4e-5 of the step, and the figure did not change with reltol=1e-5. With hi and lo held low at ss_cold, the held top plate of the driver bench drifted by 5.6 uV between 59 ns and 454 ns after the VCM rail's change was taken out, against 5.7 uV in the switched run. The residue is the top plate's own drift after the bench's initial condition, not the driver's return. The bench does not yet take that drift out, so the figure stays as measured.

Converter stopped in the input switch's well diode
--------------------------------------------------

With the 14-transistor driver and the previous options (gear, reltol=1e-4, xtrtol=7), the converter bench at tt stopped at 2.95 us with "timestep too small" in the isolated-well diode of the p-side input switch (xana.xsw_p.xiso). The stop came 0.3 ns after the comparator clock rose for the last decision of code 765, with both top plates near 0.5 V and every saved node smooth, and the five codes before it were exact. The cause was not found. With the options of doc/simulator_options.rst (trapezoidal, xtrtol=10, 5 ns largest step) the same circuit ran through and converted every code exactly.

Converter decisions at ss_cold that move with the simulator options
-------------------------------------------------------------------

In the one-conversion window at ss_cold (code 64), the reference run (gear, reltol=1e-5) and the previous options took every decision correctly. Trapezoidal integration with xtrtol=10 and a 5 ns step decided the last step's -1.45 mV as positive and gave code 65, although the top plate before that clock was within 0.002 LSB of the reference and the comparator on its own bench, with the same options, tripped within 0.02 mV of its reference. Gear with xtrtol=10, and trapezoidal integration damped with xmu=0.4, decided decision 4's +0.36 mV as negative and gave code 63. The comparator's decision in the converter at ss_cold therefore depends on the integration by more than 1 mV, which its own benches do not show. The cause was not found, and no fast option set was found that keeps every decision. The converter bench keeps the trapezoidal set, and doc/simulator_options.rst records the failing test.

The cause was later found in the step control while the comparator's latch regenerates. The truncation error lets the step grow to about 140 ps there, and on the comparator offset bench with floating top plates this moved the trip point at ss_cold by -0.74 mV with xtrtol=10 and +5.4 mV with xtrtol=30. On the extracted comparator of commit b1b4c9a the 0.3 ns largest step no longer prevented it: decision 10 of the first conversion at ss_cold, -0.087 mV in the reference, was again decided positive and gave code 65. The converter bench now holds the step near 90 ps from the rising comparator clock until the latch has decided, with a step pacer that senses the clock and latch nodes. This keeps every decision of the first two conversions at tt and ss_cold, with a trip point within 8 uV of the reference (doc/simulator_options.rst). Whether this also explains the codes one off at ss_cold near the code edges (edge_codes in ``signoff/pending``) has not been checked, because ``make edges`` has not been run again.

Converter CPU time above its target
-----------------------------------

The converter bench took 1,105 s of CPU at tt (1,233 to 1,327 s at the other corners) with the 14-transistor driver and trapezoidal integration, against a target of 600 s. The driver has 14 transistors rather than about 10, because each of the four gates needs its own pull-up and pull-down and break-before-make needs the reference gate's pull-down to wait for tp. The cost per accepted time point is about 60 ms, so the remaining gain must come from fewer transistors or fewer time points. The largest step was then cut from 5 ns to 0.3 ns, because longer steps moved the comparator's trip point by over 1 mV on floating top plates (``doc/simulator_options.rst``), and the bench took 1,610 to 1,664 s of CPU a corner (commit 0b77cc0, four corners run at once). The three attempts were the 14-transistor driver, two driver cuts of about ten transistors that broke break-before-make (see the driver sections above), and the option study. The paced options of ``doc/simulator_options.rst`` then brought it to 917 s at tt and 971 s at ss_cold (commit 6d8fed4). This stays open in ``signoff/pending`` (converter_cpu). In the clean-clone CI run of commit 8d9d609 the transient took 601 to 641 s of CPU a corner, with 72 drivers and the same options, against 844 to 877 s in the run of commit 14009aa. The two runs may have had other machines, and the cause of the difference was not measured. The run of commit 2950023 took 589 to 655 s and that of 8164edb 665 to 705 s. The target is still missed by up to 105 s and stays open.

Systematic comparator offset on floating top plates
---------------------------------------------------

With the benches on floating top plates, the extracted comparator of commit 128e505 showed a nominal offset of +0.834 mV at tt, +0.316 mV at ss_cold and +1.372 mV at ff_hot, against less than 0.005 mV for the schematic (comparator_offset, copies of the bench with 12 halvings of +-2 mV). The history bench's two trip points had a mean of +0.86 mV at tt. When the first stage starts to integrate, the tail, lp and ln swing by most of the supply, and a coupling from one of them to din that dip lacks moves din alone, which the decision reads as an input.

Each coupling of the extracted netlist was set to the mean of itself and its mirror image in scratch copies of the bench. Balancing all of them gave -0.03 mV, and groups of them found the causes:

- The clock tracks reached only from the axis to the clock inverter at the right end, so the din and ln columns crossed clk and clkb and the dip and lp columns did not. Balancing the clock couplings of dip and din alone removed 0.41 mV.
- The ln track in the NMOS gate channel lies one track farther from the devices than lp, so the ln column ran 0.6 um farther beside the din column (1.70 against 1.66 fF, 0.19 mV). A difference of 0.04 fF on dip and din moves the offset by about 0.2 mV.
- The poly of ln and the Metal1 strips of din ran farther over the well than those of lp and dip (0.32 mV together), and the tail column lay 0.26 um nearer the din column. Moving the tail column alone raised the offset from 0.171 to 0.195 mV, because its coupling had partly cancelled that of the ln column.

qb lies next to clkb (3.04 fF, against 0.03 fF for q). Balancing it changed the offset by about 0.01 mV, because q and qb are held by the SR latch while the comparator decides.

The layout script now draws the clock tracks out to the mirror image of the clock inverter's end, lets every strip, gate and column of a paired net reach its partner's tracks, puts the tail column on the axis, and gives inp and inn a vdd track on either side with tracks of equal length. The cell grew from 760 to 827 um2. The nominal offset is -0.040 mV at tt, -0.062 mV at ss_cold and -0.045 mV at ff_hot, and the history bench's trip points are +0.412 and -0.429 mV at tt, with a mean of -0.008 mV (commit 2df362c, extracted). Their spread of 0.84 mV did not change. It came from the history bench's summed group drivers ("Group drivers of the summed size").

Full scale taken with the schematic comparator
----------------------------------------------

With the drawn comparator in place, the converter at ff_hot gave codes 62, 191, 257, 509, 514, 766, 833 and 961 for levels at the centres of codes 64 to 960, a gain 0.3 % above the ideal. The extracted comparator's wiring adds capacitance on each top plate, and the dac bench then gave alpha 0.96188 at tt against the 0.96373 that FS had been taken from with the schematic comparator. FS is now taken from the dac bench with the extracted comparator (0.96346 V at tt), which leaves a gain error of 0.11 % at ff_hot from the gain's own drift over the corners.

Calibration on a DC input leaves whole groups off
-------------------------------------------------

The model (``dabsarcal/model_bench.py`` with the ss_hot figures of ``doc/block_results.rst``, draw 1) calibrated on a DC input of 100.3 LSB left every single weight within 0.11 LSB of its true value, but the 16 weights of the first group were all off the same way and their sum by 1.34 LSB, and the sine then converted at 49.5 dB. With a DC input the residue's fraction of an LSB and its place inside the lower array's window hardly change from pair to pair, because the dither moved the sample by multiples of 8 LSB. The uncalibrated lower capacitors' mismatch then enters every pair difference with one sign, and the first group's decision is the same in every pair, so the update folds it into every weight of the group alike.

Three dithers were tried, each with a fraction capacitor of 0.613 unit on each side for the place inside an LSB. ``tools/dither_trials.py`` runs each of them on the eight draws and ten DC levels of the model bench, with a model bench run's parameters and dither bits from numpy in place of the LFSR, and prints the worst SNDR after calibration. The figures below come from it on the ss_hot parameters of the clean-clone CI run of commit 8d9d609.

- Each of the 4C, 2C, C, termination and fraction elements of each side at VREF, VCM or ground from two bits (a - b). The lower shift is then bunched near zero (about 4.7 LSB rms over the 32 LSB window), so the 8 LSB decision stays one-sided at most levels. Worst case: 40.65 dB after calibration at 345.55 LSB (draw 7), one group 11.2 LSB off.
- The lower shift made uniform over the whole window (side p's lower elements from a 4-bit two's complement number, side n's all at VREF or all at ground), with the eight unary elements still complementary one bit each. Worst case: 52.19 dB at 0.3 LSB (draw 2), with group errors of 0.65 LSB. The binomial unary shift is most often zero, so at a level near mid-scale the sign decision is set by the lower and fraction dither, which then correlates with the first group's decision.
- The same lower dither with the unary dither uniform over eight values (elements 16, 17 and 18, and 19 to 22 in binary-weighted sets from three bits, element 23 at VCM). Worst case: 57.88 dB at -205.75 LSB (draw 7), with no group more than 0.37 LSB off. This one was taken, and the model bench with the controller's own LFSR bits gave 58.22 dB or more at ss_hot in the same run. In a scratch run with hand-set parameters, two more sets of 8 and 4 elements (16 values) gave 0.6 dB more in the worst case, but a dither of up to 240 LSB skips many more pairs of a full-scale sine, so it was not taken.

In the model bench the worst SNDR after calibration on any of ten DC levels and eight draws is now printed as ``dc_sndr_db`` and held to the specification's 56 dB by the dc_sndr row, and the dc_calibration row covers every draw and level. The earlier integration rule, which required the input to move by 4 LSB peak during calibration, is dropped.

Calibration on a DC level half a carry spacing from mid-scale
-------------------------------------------------------------

The model with the ss_hot figures of ``signoff sim signoff/dabsarcal.toml model --corner ss_hot`` on commit 39ed698, calibrated on +16.9 LSB, left draw 110 with groups 1 and 2 off by -0.39 and +0.35 LSB, and the sine then converted at 55.6 dB. A sweep of that draw over DC levels from -40 to +40 LSB showed the error of group 1 repeating every 32 LSB, largest at levels 16 LSB from a multiple of 32 and near zero on them. With the pairs' weights held at their true values, the mean update of group 1 came from the one set of pairs whose held values straddled the group's carry at mid-scale. There the first decision is the opposite of the sign of the residue that the lower array converts, and the lower array's uncalibrated mismatch gives the two conversions of a pair different gains over that residue. The mean of d_j (D_normal - D_swapped) over a window of 256 LSB is then a running integral of that difference, which returns to zero only where both ends of the window lie on the 32 LSB carries. Without lower-array mismatch the same level calibrated to 59.9 dB, and without noise it left group 1 0.82 LSB off.

The dither now keeps both ends of its window on carries. A 5-bit phase is added to the lower window, element 23 takes the carry, and every 4096 pairs the phase is taken again from the last normal code, the pair's lower window and its fraction levels (``doc/controller.rst``). In scratch runs of the model on the same parameters, draw 110 calibrated at 16.9 LSB to 59.40 dB, and the sweep from -40 to +40 LSB in 2 LSB steps gave 59.04 to 59.46 dB with group errors within 0.17 LSB. A first version took the input as floor(D) plus the shift, without the fraction elements' share, and gave 58.41 dB at +8 LSB in the same sweep. The sine calibrations of draws 1 to 8 gave 58.86 to 59.96 dB, against 58.88 dB or more before. The model bench's dc_sndr row now holds -17.1 and +16.9 LSB and draw 110, and on commit ba16cad, before the phase, it printed 54.99 dB at ss_hot.

Calibration can lose SNDR on a well-matched draw
------------------------------------------------

With 3 % sigma on each unit capacitor each element of 8 units is off by about 1 %, and the reset weights give anywhere from 50 to 58.5 dB in the model. After calibration the weights are within 0.02 LSB of their true values, but they are no longer whole numbers, so the value ``D`` falls anywhere within a code and ``floor(D)`` quantises a second time. In the CI run of commit 14009aa at ss_hot, draw 1 went from 58.3 to 57.2 dB, while draw 5 went from 49.9 to 57.4 dB. The controller now also gives ``code_fine``, ``floor(4 D) + 2048``, whose upper ten bits are the code. The SNDR and SFDR rows judge ``code_fine``, the model bench prints the 10-bit code's SNDR beside it (``sndr_code_db``), and ``sndr_gain_db`` is the smallest gain of calibration over the reset weights of any draw.

Trip-point history on the model's first decision only
-----------------------------------------------------

The first cut of the model took the history bench's two trip points as absolute thresholds for every decision after the first, which gave a DNL of +2.3 LSB and two missing codes at mid-scale in a scratch run. It then moved the threshold about the draw's own offset by half the measured spread, on the sign of the first decision alone. The trip point in fact moves with the number of elements switched (a review run on commit 5eb5296 gave 0.27, 0.89 and 1.67 mV for a quarter, a half and three quarters of each array at ff_hot). The history bench now sweeps the units of side p on VREF and on ground, and the model moves the threshold with the count of units that the decisions so far have switched and with the last decision, in the form of "Comparator decisions that follow the bottom-plate state". A first version added the two axes' moves from the sign decision's trip point, which put the threshold 0.35 mV too high at ff_hot in every state reached by a low decision after a high one. The first decision of each conversion still takes the trip point with q low, although the latch holds the previous conversion's last decision, which at ff_hot moves it by 0.36 mV when that decision was high.

Model comparator read too late
------------------------------

The model took a decision as missed only when it was not ready 15.6 ns after the comparator clock rose, the falling edge on which the controller registers q, while the flow times q only 5 ns after comp_clk. The model now takes any decision not ready 5 ns after the clock as missed, and then keeps the decision before it, as the SR latch does. In the same model kT/C noise and the unit draws came from generators seeded with the same number, so the noise repeated the unit draws. Each seed now has its own streams for units, noise and offset.

The grown controller through the flow
-------------------------------------

With the calibration logic the controller grew to 13,155 yosys cells, and ``make flow`` took 4,256 CPU-seconds (42 minutes on 2 threads), most of it in detailed routing, against about 10 CPU-minutes in CI's budget. The group sums became registers updated by the weight's change, the weights a ring that turns once a pair so that one place holds the element under test, and the freeze rounds one weight a cycle. With cell padding and a freer Metal2 in global routing the controller is 4,212 cells and the flow took 574 CPU-seconds on commit ea0ecd7 (``doc/flow.rst``).

Pending rows left after they were met
-------------------------------------

The clean-clone run of commit 55055ef ended its spec check with FAIL, because the rows for the model's SNDR, its agreement and the flow's figures were met but still stood in ``signoff/pending``, and signoff fails a pending row under which nothing fails. The rows were removed in commit 14009aa, whose clean-clone run passed.

Pair level at the edge of its window
------------------------------------

The converter bench's pair adds four units to element 0 on side p and needs an input whose 8 LSB decision opposes element 0, so that the swap shows as -8 LSB. The dither of the first pair moves the held input, and each new dither moved it by another amount, so the level of code 604 that served before gave normal minus swapped of 0 in the model with the first new dither. The level is now placed in the middle of the codes that give -8 LSB for the dither of the seed, code 568 (codes 563 to 574 serve), and ``tests/test_converter_post.py`` checks the window's middle and both sides of it.

Input switch discharge cascode above its drain-source rating
------------------------------------------------------------

The kit rates every sg13_lv device at 1.6 V between drain and source, and the switch bench printed only the voltages across each gate. At every turn-off sample_b pulled guard to about 0.3 V within one edge, while the boosted gate still stood at the input plus VDD, and the cascode xdischarge, gated by vdd, held almost all of it. Its drain-to-source voltage reached 1.62 to 1.88 V over both ends of supply and temperature at every corner, worst at ss, 1.32 V and -40 C, and stayed above 1.6 V for about 50 ps at each turn-off. The bench now prints the largest drain-to-source voltage of any device, and the rows switch_drain_source and switch_gate_voltage hold it and every gate voltage to 1.6 V at both ends of supply and temperature at every corner.

A cascode whose gate sits at vdd can only keep guard near vdd less its own gate-source voltage, so the current through it must stay small while the gate is high. Each trial below ran the switch bench at the four corners with both ends of supply and temperature, and at the two passive crossings.

- A 1 um cascode over a 0.3/1 um xguard gave 1.67 V, and the slow gate raised the line error through 1 kohm to 0.51 LSB.
- A 4 um cascode over the 0.5 um xguard gave 1.51 V, but its drain on the boosted node lowered the boost and raised the on-resistance to 512 ohm at ss, 1.05 V, 85 C with fast passives.
- A 3.5 um cascode in its own isolated well, with its body on guard to remove the body effect, over a 0.3/0.25 um xguard is kept. The largest drain-to-source voltage is 1.465 V (ss, 1.32 V, -40 C) and the largest gate voltage 1.40 V. The on-resistance is at most 475 ohm, the line error at most 0.044 LSB and the turn-off current lower than before at every point.

At tt the gate of the kept switch comes within 0.5 V of the input 37 ps later than before with a 0 V input and 55 ps later with a 1 V input, and the two instants now lie 7 ps apart instead of 25 ps. The boosted node carries about 21 fF instead of 17 fF, so the boost fell from 90 % to 88 % of VDD. After a 1 V step from 5 kohm the held value is 0.086 LSB from its settled value at ff, 1.32 V, 85 C, against 0.078 LSB before (reltol=1e-5). Runs at sf and fs with both ends of supply and temperature, outside the project's benches, gave at most 1.43 V.

The line error and the peak turn-off current depend on the simulator's tolerance. At reltol=1e-5 the line error through 1 kohm moves by up to 0.02 LSB from the bench's reltol=1e-4, and at 1.32 V the peak turn-off current through 1 kohm reads 71 to 88 uA where the bench prints 39 to 48 uA.
