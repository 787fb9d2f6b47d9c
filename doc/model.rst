Converter model
===============

The model in ``dabsarcal/model.py`` converts the way the transistors do, one decision at a time, from the charge on two arrays of unit capacitors. The digital side is the controller's own arithmetic in ``dabsarcal/controller.py``, bit for bit, which the logic bench holds against the RTL. The model takes its analog parameters from the block benches of the corner it is run at, so you get figures for a corner by running the model bench there.

Conversion
----------

A residue ``r`` in LSB (FS/512, input referred) starts at the held input. Each decision ``k`` compares ``r`` with the comparator's threshold and moves ``r`` by the step of the elements it switches:

.. math::

   d_k = \operatorname{sign}(r_k + \varepsilon\, s_{k-1} d_{k-1} - \theta_k + n_k), \qquad
   r_{k+1} = r_k - d_k s_k + \delta_k

One unit capacitor ``c`` on side ``p`` or ``n`` moves the residue by

.. math::

   s = \frac{C_{FS}}{FS}\,\frac{c\,(256 + C_P)}{\sum c + C_P}

in units of the nominal unit, where ``C_P = 256/\alpha - (256 + c_f)`` is the top-plate parasitic, ``c_f`` the fraction element's capacitance in units and ``C_FS/FS`` the full-scale ratio of the corner. A step's size is the sum over the elements that it switches, following the drive plan of the normal or the swapped conversion. With ``D`` the controller's value of the ten decisions, the code is ``floor(D) + 512`` and the fine code ``floor(4 D) + 2048``, each clipped, as the RTL computes them.

The terms and where they come from:

.. list-table::
   :header-rows: 1

   * - Term
     - Model
     - Block bench and figure
   * - unit mismatch
     - every capacitor of ``cap_array`` its own draw, 3 % sigma for a 1.7 um unit, scaled by the square root of its area
     - the capacitors are read from the corner's netlist
   * - gain and C_P
     - ``alpha`` and the full-scale ratio in the step size
     - dac: ``alpha``, ``full_scale_ratio``, ``sampling_gain``
   * - fraction element
     - element 35 of each side, moved only by the dither
     - dac: ``fraction_units``
   * - switch tracking
     - each side samples its input ``R_on(v) C`` late, with ``R_on`` interpolated over 0 to 1 V
     - switch: ``ron_at_0`` to ``ron_at_10``
   * - kT/C
     - Gaussian, ``sqrt(kT/C_p + kT/C_n)`` on the held value
     - plate capacitance from the netlist and alpha
   * - hold droop
     - each top plate leaks towards its input node, ``I_0 exp(-V_min/V_s)(1 - exp(-|V|/V_T))``, with ``V_min`` the lower terminal and the gate at ground, integrated between decisions
     - switch: ``droop_in_range_lsb`` gives ``I_0``, and its ratio to ``droop_lsb_case0`` (top plate 0.12 V below ground) gives ``V_s``
   * - DAC settling
     - a share ``epsilon`` of the previous step is still missing at the next decision
     - driver: ``settle_error_lsb`` / 256
   * - return residue
     - the second conversion of a pair starts with the share ``rho`` of the first conversion's DAC movement left on the plates
     - driver: ``residue_driver_ratio``, the return with the VCM rail's own recovery taken out, which the two sides of the converter cancel
   * - comparator offset
     - the nominal trip point, plus one random draw of 5 mV sigma for each mismatch draw
     - comparator_offset: ``offset_mv`` (no mismatch)
   * - trip point and the array's state
     - the threshold moves with the units of side p on VREF (``a``) and on ground (``b``) that the decisions so far have switched, side n mirrored, and with the last decision: after a low one it is ``t(a, 0) + t(0, b) - t(0, 64)``, after a high one ``t(0, b) + t(a, 0) - t(64, 0)``, each axis interpolated and flat beyond its points, less the sign decision's ``t(0, 0)``. The first decision of a conversion takes ``t(0, 0)``, the trip point with q low
     - comparator_history: ``history_vref_units``, ``history_ground_units`` and ``history_trip_mv`` of each point
   * - comparator noise
     - Gaussian on every decision
     - comparator_noise: ``noise_mv``
   * - decision time
     - ``t = t_1mV + tau ln(1 mV/|v|)``, with all of ``t_1mV`` taken as regeneration; a decision not ready 5 ns after the clock, where the flow times q, is missed and the latch keeps the decision before it
     - comparator_delay: ``decision_ns`` (no mismatch)

Each seed has its own random streams for the unit draws, for kT/C and comparator noise, and for the offset. The random offset uses the specification's 5 mV bound, because the 40-sample offset runs belong to the offset row and are not repeated here. It shifts every code alike and so leaves SNDR and the calibration unchanged, except through clipping. Two effects are not modelled: the switch's charge injection beyond the sampling gain, and the held value's bend with the input level, which the switch bench holds within 0.06 LSB.

Calibration
-----------

Each pair samples once with the dither elements away from VCM, returns them, and converts twice. The dither moves the held value by ``-sum(l_p s_p) + sum(l_n s_n)`` over the dithered elements, with ``l`` the levels of ``Pair.dither`` (``doc/controller.rst``). The controller then updates the element under test from the two values exactly as the RTL does (``doc/controller.rst``). The true weight of element ``j``, which the calibration converges to, is each half measured against its own side's reference:

.. math::

   W_j = 8\left(\frac{s_{p,j}}{R_p} + \frac{s_{n,j}}{R_n}\right)

where ``R_p`` and ``R_n`` are the steps of the two lower arrays (4C, 2C, C and the termination). Every 4,096 pairs the model freezes a copy of the weights, rounded as the freeze rounds them. ``settle_pairs`` is the count after which the weights frozen at every later copy convert the test sine within 0.5 dB of the SNDR at the freeze, each copy with the same noise, so that only the weights differ. All converters of a bench are calibrated together, a converter a column of 64-bit integers, with the controller's arithmetic.

The model bench
---------------

``python3 -m dabsarcal.model_bench`` is the ``model`` bench of ``signoff/dabsarcal.toml``. At its corner it runs the block benches dac, driver, switch, comparator_offset, comparator_noise, comparator_delay and comparator_history through the corner's header and netlist, writes the parameters to ``parameters.json`` in its run folder, and then:

* draws eight mismatch cases (seeds 1 to 8), calibrates each for 2^18 pairs on the test sine, and converts the sine with the reset weights, with the frozen weights and with the weights of every snapshot,
* calibrates every draw, and draw 110 as well, on each of twelve DC inputs (-440.95, -327.35, -205.75, -96.55, 0.3, 100.3, 163.85, 221.15, 345.55 and 452.75 LSB, spread over the range and over the place inside an LSB, and -17.1 and +16.9 LSB, half a carry spacing from mid-scale), and converts the sine with each set of weights.

It writes each draw's and each level's figures to ``results.json`` in its run folder.

The test sine is -0.5 dBFS at bin 2007 of a 4,096-sample record at 2 MS/s (980.0 kHz), coherent and without a window. During calibration the same sine is sampled once a pair (every 1 us).

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``sndr_db``, ``sfdr_db``
     - the worst of the eight draws after calibration, on the fine code
   * - ``sndr_code_db``
     - the same on the 10-bit code
   * - ``sndr_reset_weights_db``
     - the worst draw with the reset weights, on the fine code
   * - ``sndr_gain_db``
     - the smallest gain of calibration over the reset weights of any draw
   * - ``settle_pairs``
     - the largest of the eight
   * - ``dc_weight_error_lsb``, ``dc_group_error_lsb``
     - the largest weight error and the largest group-sum error after calibration on any DC level and draw
   * - ``dc_sndr_db``
     - the sine's worst SNDR with the weights of any DC calibration
   * - ``dc_levelN_lsb``, ``dc_levelN_sndr_db``
     - each DC level and its worst SNDR over the draws

``python3 tools/plot_datasheet.py RUN_FOLDER`` redraws the datasheet's curves from the ``parameters.json`` of a model bench run.

Calibration on DC inputs
------------------------

The model bench calibrates each of its eight draws and draw 110 on every DC level, with the dither of the controller, and converts the test sine with the weights that each calibration leaves. The pairs run in blocks of 4096, the controller's phase period, because each block's dither follows the phase that the block before left. The table below gives the worst SNDR over the eight draws at each of the first ten levels, then the largest single weight error and group-sum error over every level and draw, from the model benches of the clean-clone CI run of commit 8d9d609, before the phase and the last two levels were added. The figures of the present dither are in the README.

.. list-table::
   :header-rows: 1

   * - DC level (LSB)
     - tt (dB)
     - ss_cold (dB)
     - ss_hot (dB)
     - ff_hot (dB)
   * - -440.95
     - 59.04
     - 59.37
     - 58.80
     - 58.39
   * - -327.35
     - 58.85
     - 58.86
     - 58.47
     - 58.29
   * - -205.75
     - 58.30
     - 58.48
     - 58.22
     - 58.13
   * - -96.55
     - 59.02
     - 59.28
     - 58.83
     - 57.83
   * - +0.30
     - 58.64
     - 59.10
     - 58.45
     - 58.11
   * - +100.30
     - 59.11
     - 59.25
     - 58.93
     - 58.58
   * - +163.85
     - 58.81
     - 59.32
     - 58.60
     - 58.15
   * - +221.15
     - 59.11
     - 59.46
     - 58.90
     - 58.38
   * - +345.55
     - 58.94
     - 59.32
     - 58.94
     - 58.50
   * - +452.75
     - 58.96
     - 59.39
     - 58.70
     - 58.39
   * - largest weight error (LSB)
     - 0.067
     - 0.054
     - 0.066
     - 0.060
   * - largest group-sum error (LSB)
     - 0.379
     - 0.348
     - 0.309
     - 0.293

What sets the SFDR
------------------

``python3 tools/sfdr_causes.py RUN_FOLDER`` calibrates the eight draws of a model bench run again with one cause switched off at a time, and prints the worst SFDR and SNDR of the test sine on the fine code. "Second quantization" converts with the exact value ``D`` in place of the fine code, and "lower array mismatch" sets the 4C, 2C, C, termination and fraction elements to their nominal capacitance. On the ss_hot parameters of the clean-clone CI run of commit 8d9d609 it printed:

.. list-table::
   :header-rows: 1

   * - Switched off
     - Worst SFDR (dB)
     - Draw
     - Spur bin
     - Worst SNDR (dB)
   * - nothing
     - 75.29
     - 6
     - 1843
     - 58.88
   * - hold droop
     - 75.38
     - 6
     - 1843
     - 58.87
   * - trip point's move with the array's state
     - 74.60
     - 2
     - 1843
     - 58.84
   * - DAC settling and return residue
     - 73.67
     - 2
     - 1843
     - 58.87
   * - comparator and kT/C noise
     - 73.50
     - 7
     - 1843
     - 59.63
   * - lower array mismatch
     - 74.60
     - 6
     - 1843
     - 59.74
   * - second quantization
     - 76.41
     - 2
     - 1925
     - 58.97

The test sine sits in bin 2007 of 4096, so bin 1925 is its third harmonic and bin 1843 its fifth. The worst spur is a low odd harmonic in every case, at 73.5 to 76.4 dB. No single cause sets it: switching one off moves it by less than 2 dB, about as much as another noise draw does, because each cause changes the weights that calibration reaches and so the whole pattern of static error. The static error that is left after calibration repeats every 16 codes (``doc/datasheet.rst``, curves) and comes mostly from the uncalibrated lower array. With the fine code the worst SFDR over the four corners was 71.9 dB at ff_hot, so the stretch row of 70 dB is met at every corner and no change of circuit or logic was taken for it. For SNDR, noise is the largest term (0.75 dB at ss_hot), then the lower array's mismatch (0.86 dB), while the second quantization of the fine code costs only 0.09 dB.
