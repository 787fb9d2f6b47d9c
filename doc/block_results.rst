Block bench results
===================

These are the figures that the block benches printed on the schematic, each run once with ``signoff sim signoff/dabsarcal.toml BENCH --corner CORNER``. Each section names its commit. They are not rows of the specification. They are the parameters that the converter model will take, and the evidence for the first-cut targets of the blocks.

Each bench is two files. ``benches/NAME.cir`` holds the testbench itself and ``benches/NAME.sp`` is the plain deck that signoff runs, which only includes it. The converter and model benches run the same ``.cir`` files at their own corner through ``dabsarcal/runs.py``, which writes a run deck of the corner's header, the bench's netlist and the ``.cir`` file into its own folder. On commit adaa58e the plain decks of the six block benches printed every figure as the decks before the split did, to the last printed digit, at tt and for the dac bench at ss_cold too. The block runs of the converter and model benches at tt printed the same figures again.

DAC gain and full scale
-----------------------

The dac bench samples mid-scale and, while it is held, moves the fraction element (35) and then the 4C element (31) of both sides, to VREF on side p and to ground on side n. The fraction element's weight in units (fraction_units) is four times its differential top-plate step over the 4C element's step. The bench then switches the first unary group of both sides and takes alpha from that step, which is alpha x VREF / 2, and samples a full-scale input to take the gain of the sampling switches. FS in ``dabsarcal/constants.py`` is the full scale at tt. The converter model takes alpha, the sampling gain, the full-scale ratio and fraction_units from this bench at each corner.

The figures below are from ``signoff sim signoff/dabsarcal.toml dac --corner CORNER`` on commit b117bfb, with the drawn comparator's extracted netlist on the top plates and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - alpha
     - alpha / alpha_tt
     - sampling gain
     - full scale (V)
     - full scale / FS
     - fraction_units
   * - tt
     - 0.95966
     - 1.0000
     - 0.99837
     - 0.96123
     - 1.0000
     - 0.6131
   * - ss_cold
     - 0.96067
     - 1.0010
     - 0.99850
     - 0.96211
     - 1.0009
     - 0.6124
   * - ss_hot
     - 0.96076
     - 1.0011
     - 0.99850
     - 0.96220
     - 1.0010
     - 0.6122
   * - ff_hot
     - 0.95843
     - 0.99871
     - 0.99820
     - 0.96015
     - 0.99888
     - 0.6142

The fraction element is one cap_cmim of 1.32 x 1.32 um, above the kit's smallest MIM (1.14 um wide and 1.3 um2). At the kit's 1.5 fF/um2 and 40 aF/um of edge it is 2.82 fF against 4.61 fF for the 1.7 x 1.7 um unit, 0.6132 units. The area term follows the capacitor corner and the edge term does not, so the ratio is 0.6123 at the slow capacitor corner and 0.6142 at the fast one, which the bench reproduces within 0.0002. The added 0.61 units a side lowered alpha and the full scale by 0.23 % against the array without it (0.96188 and 0.96346 V at tt on commit b1b4c9a).

The full scale moves by 0.21 % over the corners, which is 0.95 LSB at the outer ramp levels and sets most of the ramp error at ss_cold and ff_hot.

Input switch
------------

The bootstrap capacitor's bottom plate and the isolated p-well of the main switch are one node. During hold it sits at vss and the capacitor charges to VDD. When sample rises, the boosted gate first rises to VDD, and a weak input device then lifts the bottom plate to the input over about 1 ns, so the gate reaches the input plus VDD only after the top plate has followed. At turn-off the gate is discharged first, and the bottom plate is pulled to vss only once the gate has fallen to about 0.2 V, when the main switch and the input device are off. The input therefore sees no path to vss or VDD through the switch at either edge. The gate discharges through a cascode gated by vdd and a small xguard that limits the current, so that the cascode's source stays near vdd less its gate-source voltage while the gate falls and no device holds more than 1.6 V.

The switch bench steps the input from 0 to 1 V in 0.1 V steps for the on-resistance, with a 10 uA probe on the top plate late in each track. Two more copies of the switch, driven from 100 ohm (rsil) and 1 kohm (rppd) by the same steps and clocked by a buf_4 and inv_4 pair with 20 fF of wire as in the analog top, give the held value 6 ns after each turn-off. A least-squares line is fitted to those 11 held values, and the line error is the largest deviation from it. The turn-off current is the largest input current from 1 ns before to 16 ns after each turn-off. Five held cases then run for 400 ns: input 1 V with the top plate at -0.12 V, input 0 V with the top plate at 1.1 V, input 1 V with it at 1.1 V, input 0 V with it at -0.12 V, and input 1 V with it at 0 V. The in-range droop is the larger of the two cases with 1 V across the off switch. Top plates below ground occur only for inputs beyond full scale, whose calibration pairs are skipped, so the -0.12 V case is printed but the switch is not designed for it. The gate-oxide figure is the largest voltage between the gate and the drain, source or body of any device in any of the three copies, and the drain-to-source figure the largest between drain and source of any device, over the whole run.

The rows switch_drain_source and switch_gate_voltage hold both figures to the kit's 1.6 V rating at every corner, each at 1.05 and 1.32 V and at -40 and 85 C. The figures below are from ``signoff sim signoff/dabsarcal.toml switch --corner CORNER`` on commit 508e7b7, whose points at the corner's own supply and temperature are taken, and for tt from that run's deck at 1.2 V and 27 C (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - R_on max (ohm)
     - smallest boost (V)
     - droop in range (LSB)
     - droop, top at -0.12 V (LSB)
     - line error, 100 ohm (LSB)
     - line error, 1 kohm (LSB)
     - turn-off current, 100 ohm (uA)
     - turn-off current, 1 kohm (uA)
     - largest gate voltage (V)
     - excess over VDD (V)
     - largest drain-to-source voltage (V)
   * - tt, 1.2 V, 27 C
     - 286
     - 1.04
     - 0.015
     - 0.65
     - 0.008
     - 0.033
     - 29
     - 28
     - 1.25
     - 0.05
     - 1.35
   * - ss_cold, 1.05 V, -40 C
     - 414
     - 0.92
     - 0.000
     - 0.0007
     - 0.007
     - 0.042
     - 18
     - 17
     - 1.10
     - 0.05
     - 1.43
   * - ss_hot, 1.05 V, 85 C
     - 446
     - 0.92
     - 0.017
     - 0.57
     - 0.005
     - 0.031
     - 14
     - 14
     - 1.10
     - 0.05
     - 1.34
   * - ff_hot, 1.32 V, 85 C
     - 270
     - 1.12
     - 1.06
     - 16.9
     - 0.013
     - 0.038
     - 43
     - 40
     - 1.40
     - 0.08
     - 1.40
   * - ff, 1.05 V, 85 C
     - 385
     - 0.88
     - 1.06
     - 16.7
     - 0.010
     - 0.035
     - 23
     - 23
     - 1.10
     - 0.05
     - 1.23

Over all 16 points of the four corners and the 8 points of the two passive crossings the largest drain-to-source voltage is 1.465 V (xdischarge, ss, 1.32 V, -40 C) and the largest gate voltage 1.40 V. The on-resistance stays under 500 ohm everywhere (475 ohm at ss, 1.05 V, 85 C with fast passives), and every gate voltage stays within VDD plus 0.1 V. The held value is straight within 0.045 LSB through either source. These line errors are close to what the bench's reltol of 1e-4 resolves, and a run at reltol=1e-5 moves them by up to 0.02 LSB. The in-range droop still misses its 0.25 LSB target at ff_hot and stands in ``signoff/pending``.

Source impedance
~~~~~~~~~~~~~~~~

Extra runs outside the bench drove copies of the switch through rppd resistors with the same 0.1 V steps, then with full-scale steps, and compared the value held after a step with the value held after a second track at the same level. The table gives the worst line error and settling error at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - source (kohm)
     - line error (LSB)
     - settling error after a 1 V step (LSB)
   * - tt
     - 7.0
     - 0.030
     - 0.040
   * - ss_cold
     - 7.6
     - 0.059
     - 0.050
   * - ss_hot
     - 7.8
     - 0.034
     - 0.049
   * - ff_hot
     - 6.4
     - 0.052
     - 0.094

The next resistor (8.0 kohm at tt, 7.3 kohm at ff_hot) left 0.11 LSB of settling error at ff_hot. On settling alone the source impedance at each input, any filter resistor included, could reach 6 kohm. The datasheet's limit is 5 kohm, because the held value's memory of the previous sample grows with the source impedance (``doc/failures.rst``, "Input switch memory of the previous sample"). About 0.02 to 0.04 LSB of the settling error is present even at 1 kohm, where the time constant is only 1.5 ns, and its cause has not been found.

The table and the paragraph above were taken with the switch before its gate discharge was current-limited. On commit 508e7b7 a copy of the switch bench's deck with a 5 kohm rppd source (reltol=1e-5, seven points of the corners) held a 1 V input after a 0 V sample within 0.086 LSB of the value held after a 1 V sample, at ff, 1.32 V and 85 C, against 0.078 LSB for the earlier switch at the same point. The other six points gave at most 0.070 LSB.

DAC driver
----------

The driver bench switches 16 unary elements of a real array at once, with VREF and VCM through 50 ohm and 2 nF, and returns them to VCM. The overlap figure is the time during which two paths both have more than 0.3 V of gate drive. The driver is the 14-transistor design with its reference switch widened to 0.58 um a unit, which matches the ground switch at ss_cold. The figures are from ``signoff sim signoff/dabsarcal.toml driver --corner CORNER`` on commit 3271768, whose array holds the fraction element behind its own parked driver (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - settling error at 14 ns (LSB)
     - tau to VREF / ground / VCM (ns)
     - return residue after 94 ns, driver part
     - overlap (ns)
   * - tt
     - 0.031
     - 0.016 / 0.014 / 0.068
     - 2.0e-5
     - 0
   * - ss_cold
     - 0.014
     - 0.010 / 0.011 / 0.724
     - 2.3e-5
     - 0
   * - ss_hot
     - 0.021
     - 0.013 / 0.015 / 0.209
     - 2.1e-5
     - 0
   * - ff_hot
     - 0.038
     - 0.021 / 0.018 / 0.034
     - 2.5e-5
     - 0

With the narrower reference switch of commit 1fcc5cb the two paths came within 0.20 to 0.28 V of being on at once (read from the gate waveforms of one driver, not printed by the bench). That margin was not read again after the reference switch was widened.

The 21-transistor driver gave the same return residue (2.0e-5 to 2.4e-5), and a run with reltol=1e-5 gave the same figure to five digits at ss_cold and tt. With hi and lo held low at ss_cold, the held top plate drifted by 5.6 uV between 59 ns and 454 ns once the VCM rail's own change was taken out, which is the whole residue of the switched run (5.7 uV). The figure therefore measures the drift of the held top plate, not the driver's return, and the driver's own part is below what the bench resolves. It misses its 1e-5 target by a factor of two at every corner and stands in ``signoff/pending``.

Comparator
----------

The comparator benches are rows of the specification, and their figures are in the README's results table. With 10 mismatch samples the offset sigma was 3.56 mV at tt and 2.80 mV at ss_cold, and the slowest decision at ss_cold was 1.93 ns.
