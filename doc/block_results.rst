Block bench results
===================

These are the figures that the block benches printed on the schematic, each run once with ``signoff sim signoff/dabsarcal.toml BENCH --corner CORNER``. The dac and switch figures are from commit 0a056c4. The driver figures are from the 14-transistor driver of commit 1fcc5cb. They are not rows of the specification. They are the parameters that the converter model will take, and the evidence for the first-cut targets of the blocks.

DAC gain and full scale
-----------------------

The dac bench switches the first unary group on both sides at once and takes alpha from the top-plate step, then samples a full-scale input and takes the gain of the sampling switches. FS in ``dabsarcal/constants.py`` is the full scale at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - alpha
     - alpha / alpha_tt
     - sampling gain
     - full scale (V)
     - full scale / FS
   * - tt
     - 0.96373
     - 1.0000
     - 0.99671
     - 0.96691
     - 1.0000
   * - ss_cold
     - 0.96460
     - 1.0009
     - 0.99773
     - 0.96679
     - 0.99987
   * - ss_hot
     - 0.96476
     - 1.0011
     - 0.99762
     - 0.96706
     - 1.0002
   * - ff_hot
     - 0.96265
     - 0.99888
     - 0.99588
     - 0.96663
     - 0.99971

Input switch
------------

The switch bench steps the input from 0 to 1 V for the on-resistance, then holds four far-end cases for 400 ns: input 1 V with the top plate pushed to -0.12 V, input 0 V with the top plate at 1.1 V, input 1 V with the top plate at 1.1 V, and input 0 V with the top plate at -0.12 V. The gate-oxide figure is the largest voltage across any gate in the run.

.. list-table::
   :header-rows: 1

   * - Corner
     - R_on max (ohm)
     - droop, top at -0.12 V, input 1 V (LSB)
     - droop, top at 1.1 V, input 0 V (LSB)
     - largest gate voltage (V)
   * - tt
     - 272
     - 0.68
     - 0.015
     - 1.51
   * - ss_cold
     - 387
     - 0.0007
     - 0
     - 1.42
   * - ss_hot
     - 421
     - 0.58
     - 0.016
     - 1.42
   * - ff_hot
     - 260
     - 17.3
     - 1.05
     - 1.60

The on-resistance meets its 500 ohm target at ss_cold. The droop target of 0.1 LSB is missed at ff_hot and at tt, most of all when the dither pushes the top plate below ground, and the gate voltage is above VDD at every corner. Both stand in ``signoff/pending``.

DAC driver
----------

The driver bench switches 16 unary elements of a real array at once, with VREF and VCM through 50 ohm and 2 nF, and returns them to VCM. The overlap figure is the time during which two paths both have more than 0.3 V of gate drive. The last column is the closest that any two paths came to that limit in the same runs, taken from the gate waveforms of one driver.

.. list-table::
   :header-rows: 1

   * - Corner
     - settling error at 14 ns (LSB)
     - tau to VREF / ground / VCM (ns)
     - return residue after 94 ns, driver part
     - overlap (ns)
     - largest drive on two paths at once (V)
   * - tt
     - 0.020
     - 0.059 / 0.013 / 0.062
     - 2.0e-5
     - 0
     - 0.28
   * - ss_cold
     - 0.015
     - 0.016 / 0.010 / 0.673
     - 2.3e-5
     - 0
     - 0.26
   * - ss_hot
     - 0.014
     - 0.024 / 0.013 / 0.192
     - 2.1e-5
     - 0
     - 0.24
   * - ff_hot
     - 0.025
     - 0.047 / 0.017 / 0.034
     - 2.4e-5
     - 0
     - 0.20

The 21-transistor driver gave the same return residue (2.0e-5 to 2.4e-5), and a run with reltol=1e-5 gave the same figure to five digits at ss_cold and tt. With hi and lo held low at ss_cold, the held top plate drifted by 5.6 uV between 59 ns and 454 ns once the VCM rail's own change was taken out, which is the whole residue of the switched run (5.7 uV). The figure therefore measures the drift of the held top plate, not the driver's return, and the driver's own part is below what the bench resolves. It misses its 1e-5 target by a factor of two at every corner and stands in ``signoff/pending``.

Comparator
----------

The comparator benches are rows of the specification, and their figures are in the README's results table. With 10 mismatch samples the offset sigma was 3.56 mV at tt and 2.80 mV at ss_cold, and the slowest decision at ss_cold was 1.93 ns.
