Converter simulator options
===========================

The converter bench runs with trapezoidal integration, reltol=1e-4, a truncation tolerance of 30 (xtrtol, which ngspice otherwise cuts to 1 when a deck holds XSPICE elements) and a largest time step of 5 ns. A step pacer in the deck holds the step near 90 ps while the comparator decides. These options and the pacer are set in ``benches/converter.sp`` only. Every other bench keeps the options of ``signoff/dabsarcal.toml`` (gear, reltol=1e-4), with a largest step of 0.1 ns or less.

Step pacer
----------

ngspice has one largest step for the whole transient. It takes that step from the ``tran`` command each time the analysis starts or resumes, and no command changes it between a ``stop`` and a ``resume``. The pacer limits the step through the truncation error instead. It is a circuit of its own: a current source charges a phase node, and two behavioural sources drive the sine and the cosine of that phase onto two 1 pF capacitors. The current flows only while the comparator clock (xana.clock_i) is above VDD/2 and both latch nodes (xana.xcmp.lp and xana.xcmp.ln) are still above VDD/2, that is from the rising clock until the latch has decided. The capacitors' truncation error then limits the step to about a twelfth of pace_period, which is 1.1 ns, so about 90 ps. Sine and cosine together keep that limit nearly even over the pacer's cycle. Outside the window the phase stands still and the pacer costs nothing. The pacer senses the analog top's nodes and loads none of them. Its phase node has 1 Tohm to ground, so that an operating point can be found when the pacer is copied into a bench without uic.

The pacer's step scales with the cube root of the truncation tolerance. If you change xtrtol, scale pace_period by the cube root of the old value over the new one.

How the options were judged
---------------------------

An option set is accepted only if it passes these tests at tt and at ss_cold, against a reference run with gear, reltol=1e-5 and xtrtol=7:

* The differential top-plate voltage v(xana.top_p) - v(xana.top_n), read 20 ps before the comparator clock passes 10 % of VDD, stays within 0.05 LSB of the reference at each of the ten decisions of the first conversion. LSB is FS/512 from ``dabsarcal/constants.py`` (1.888 mV).
* The trip point of the nominal comparator stays within 0.1 mV of the reference. It is found with a copy of ``benches/comparator_offset.sp`` run with the same options and the same largest step, with its print step raised to 0.5 ns so that the print step does not force small steps, and with 14 halvings of its +-20 mV window (2.4 uV). The reference trip point uses a print step of 20 ps and a largest step of 0.1 ns.
* The converter takes the same ten decisions as the reference, so the window gives the same code.

A top plate that stays close is not enough on its own, because looser tolerances can move the comparator's trip point while every node looks unchanged. A trip point that stays close on the comparator's own bench is not enough either, as the ss_cold results show.

With a pacer, the trip-point bench carries the same pacer on its own clock and latch nodes. In that bench, which holds no XSPICE element, xtrtol is given as trtol.

Results
-------

The runs below used the netlists of commit b1b4c9a, which commit 13bc7d3 leaves unchanged, with the extracted comparator and the schematics of every other block. Each converter case ran the tt deck that ``make edges`` had assembled from those netlists, with level_shift_lsb set back to 0 and the controller image built from commit 13bc7d3. The ss_cold cases took the ss_cold header of the same ``make edges`` run. The transient ran from 0 to 1,050 ns, which holds the first two conversions (codes 64 and 192). The top-plate and trip-point columns compare the first conversion only. The second conversion took the same decisions as the reference in every case that kept the first, with top plates within 0.010 LSB. CPU is user plus system time of ``ngspice -b``, one thread, on a machine shared with other jobs.

.. list-table::
   :header-rows: 1

   * - Options
     - CPU at tt (s)
     - top plate at tt (LSB)
     - trip point at tt (mV)
     - CPU at ss_cold (s)
     - top plate at ss_cold (LSB)
     - trip point at ss_cold (mV)
     - codes at ss_cold
   * - reference: gear, reltol=1e-5, xtrtol=7, step 0.1 ns
     - 902
     - 0
     - 0 (-0.023)
     - 923
     - 0
     - 0 (-0.061)
     - 64 192
   * - previous: trap, reltol=1e-4, xtrtol=10, step 0.3 ns
     - 344
     - 0.001
     - +0.005
     - 357
     - decision 10 differs
     - -0.742
     - 65 193
   * - trap, reltol=1e-4, xtrtol=10, step 5 ns, pacer 0.8 ns
     - 267
     - 0.001
     - +0.007
     - 301
     - 0.004
     - -0.000
     - 64 192
   * - trap, reltol=1e-4, xtrtol=30, step 5 ns, pacer 0.55 ns
     - 219
     - 0.001
     - +0.005
     - 242
     - 0.003
     - -0.000
     - 64 192
   * - **trap, reltol=1e-4, xtrtol=30, step 5 ns, pacer 1.1 ns (in the deck)**
     - **207**
     - **0.001**
     - **+0.005**
     - **206**
     - **0.003**
     - **-0.002**
     - **64 192**
   * - trap, reltol=1e-4, xtrtol=30, step 2 ns, pacer 0.55 ns
     - 226
     - 0.001
     - not run
     - not run
     - not run
     - not run
     - not run
   * - trap, reltol=1e-4, xtrtol=30, step 5 ns, pacer 0.55 ns, KLU
     - 281
     - 0.001
     - not run
     - not run
     - not run
     - not run
     - not run

Every case converted the first two levels to 64 and 192 at tt. The set in the deck takes 40 % less CPU than the previous options at tt and 42 % less at ss_cold, and it passes every test at both corners, which the previous options did not. The pacer of 0.55 ns passed as well, with 5 to 17 % more CPU. With the previous options decision 10 at ss_cold, whose top plate reads -0.046 LSB (-0.087 mV) in the reference, was taken as positive, although the top plate was within 0.0003 LSB of the reference, and the trip-point bench put the trip point 0.74 mV low.

The trip-point bench alone gave these further results at ss_cold:

.. list-table::
   :header-rows: 1

   * - Options
     - trip point error at ss_cold (mV)
     - CPU (s)
   * - trap, reltol=1e-4, trtol=10, step 0.3 ns (the previous set)
     - -0.742
     - 22
   * - trap, reltol=1e-4, trtol=7, step 0.3 ns
     - +0.200
     - 22
   * - trap, reltol=1e-4, trtol=30, step 5 ns, no pacer
     - +5.413
     - 19
   * - trap, reltol=1e-4, trtol=10, step 5 ns, pacer 1.6 ns
     - -0.000
     - 24
   * - trap, reltol=1e-4, trtol=10, step 5 ns, pacer 0.8 ns
     - -0.000
     - 26
   * - trap, reltol=1e-4, trtol=30, step 5 ns, pacer 0.55 ns
     - -0.000
     - 23
   * - trap, reltol=1e-4, trtol=30, step 5 ns, pacer 1.1 ns
     - -0.002
     - 20

The comparator's trip point is set while the latch regenerates, and there the truncation error lets the step grow to about 140 ps, which leaves the trip point off by up to several millivolts, in either direction, depending on trtol. With the step held at 100 ps or less during the decision, the trip point falls within 3 uV of the reference at ss_cold and within 8 uV at tt, whatever the truncation tolerance and the largest step elsewhere. Once the decision is paced, the rest of the cycle (tracking, DAC settling and the comparator's reset) keeps the top plates within 0.004 LSB of the reference with xtrtol=30 and a 5 ns step.

ngspice's own statistics put more than 90 % of the transient's time into the devices' load, and the rest mostly into the matrix. The accepted time points fall from 5,952 to 2,834 at tt with the set in the deck, but 17 % of the attempted points are rejected against 11 % before, so the CPU falls by less than the points. A largest step of 2 ns did not lower the rejections (0.55 ns pacer). KLU took 29 % more CPU than the default sparse solver, because it needed 43 % more Newton iterations (18,286 against 12,827). Device bypass gains nothing, because the PSP devices are evaluated through OSDI, whose load function evaluates every instance at every iteration. On the first 60 ns of the bench, bypass=1 gave the same 494 iterations and the same load time as the default.

Whole converter bench
---------------------

The whole bench was run with ``signoff sim signoff/dabsarcal.toml converter --corner CORNER``, two corners at a time on the shared machine. CPU is user plus system time of that command, and the ngspice run is nearly all of it.

.. list-table::
   :header-rows: 1

   * - Options (commit)
     - Corner
     - CPU (s)
     - ramp codes
     - ramp error (LSB)
     - pair, normal / swapped
     - analog current (uA)
   * - pacer 1.1 ns, in the deck (6d8fed4)
     - tt
     - 917
     - 64 192 258 509 514 765 832 960
     - 0
     - 609 / 617
     - 13.99
   * - pacer 1.1 ns, in the deck (6d8fed4)
     - ss_cold
     - 971
     - 64 192 258 509 514 765 832 960
     - 0
     - 609 / 617
     - 13.77
   * - pacer 0.55 ns (03c5580)
     - tt
     - 1,014
     - 64 192 258 509 514 765 832 960
     - 0
     - 609 / 617
     - 14.00
   * - pacer 0.55 ns (03c5580)
     - ss_cold
     - 1,100
     - 64 192 258 509 514 765 832 960
     - 0
     - 609 / 617
     - 13.78

The set in the deck takes 40 to 45 % less CPU than the previous options, which took 1,610 to 1,664 s a corner (commit 0b77cc0, four corners at once), and in the CI run of commit b1b4c9a, with that commit's controller, they converted the ramp at ss_cold to 65 193 259 509 514 765 832 959 with the pair at 608 / 617. With the paced options every ramp code is exact at ss_cold as well, and the pair differs by 8 at both corners, as ``dabsarcal/sar.py`` predicts.

Earlier studies
---------------

The studies below were made on earlier circuits and led to the previous options. They are kept because they show which options were rejected and why.

Each case ran the converter deck that ``signoff sim signoff/dabsarcal.toml converter --corner tt`` wrote, with the same netlists, from 0 to 550 ns (the first conversion, code 64). The ss_cold deck took the ss_cold models, temperature and supply of the same signoff header. The runs were made on the schematic with the 14-transistor driver of commit 1fcc5cb. CPU is user plus system time of the ngspice run, on a machine shared with other jobs.

.. list-table::
   :header-rows: 1

   * - Options
     - CPU at tt (s)
     - top plate at tt (LSB)
     - trip point at tt (mV)
     - CPU at ss_cold (s)
     - top plate at ss_cold (LSB)
     - trip point at ss_cold (mV)
     - code at ss_cold
   * - reference: gear, reltol=1e-5, xtrtol=7, step 0.5 ns
     - 330
     - 0
     - 0 (0.0012)
     - 344
     - 0
     - 0 (-0.0012)
     - 64
   * - previous: gear, reltol=1e-4, xtrtol=7, step 0.5 ns
     - 182
     - 0.021
     - 0.000
     - 170
     - 0.002
     - 0.198
     - 64
   * - gear, reltol=1e-4, xtrtol=10, step 5 ns
     - 162
     - 0.025
     - 0.000
     - 173
     - decision 4 differs
     - 0.276
     - 63
   * - trap, reltol=1e-4, xtrtol=7, step 5 ns
     - 135
     - 0.005
     - 0.000
     - not run
     - not run
     - not run
     - not run
   * - **trap, reltol=1e-4, xtrtol=10, step 5 ns (in the deck)**
     - **105**
     - **0.005**
     - **0.000**
     - **128**
     - **0.002**
     - **0.020**
     - **65**
   * - trap, reltol=1e-5, xtrtol=7, step 0.5 ns
     - not run
     - not run
     - not run
     - 323
     - 0.001
     - 0.000
     - 64
   * - trap, reltol=5e-5, xtrtol=10, step 5 ns
     - 170
     - 0.002
     - 0.000
     - 168
     - decision 4 differs
     - 0.325
     - 63
   * - trap, reltol=1e-4, xtrtol=10, step 5 ns, xmu=0.4
     - not run
     - not run
     - not run
     - 142
     - decision 4 differs
     - 0.022
     - 63
   * - trap, reltol=1e-4, xtrtol=10, step 10 ns
     - 115
     - 0.005
     - 0.000
     - not run
     - not run
     - not run
     - not run
   * - trap, reltol=1e-4, xtrtol=20, step 5 ns
     - 107
     - 0.015
     - 0.000
     - not run
     - not run
     - not run
     - not run
   * - trap, reltol=2e-4, xtrtol=10, step 5 ns
     - 108
     - 0.016
     - 0.068
     - not run
     - not run
     - not run
     - not run
   * - trap, reltol=1e-4, xtrtol=10, step 5 ns, abstol=1e-10
     - 121
     - 0.006
     - 0.000
     - not run
     - not run
     - not run
     - not run
   * - trap, reltol=1e-4, xtrtol=10, step 5 ns, vntol=1e-5
     - 134
     - 0.005
     - 0.000
     - not run
     - not run
     - not run
     - not run

The step is the largest time step given to ``tran``. Without one, ngspice takes the 0.5 ns print step as the largest step. Trip-point columns give the difference from the reference, and the reference's own trip point in parentheses. Every case converted the window's level to code 64 at tt. Where a case took a different decision from the reference, the later top-plate readings are not comparable, and the table names the first decision that differs.

The first conversion at ss_cold holds two close decisions. Decision 4 sees +0.19 LSB (0.36 mV) and decision 10 sees -0.77 LSB (-1.45 mV). The reference and the previous options decide both correctly and give code 64.

No set that was measured passes every test at ss_cold:

* The previous options keep the decisions but move the comparator's trip point by 0.2 mV, twice the allowed 0.1 mV. On the whole converter at tt with the 14-transistor driver they also stopped at 2.95 us (see "Converter stopped in the input switch's well diode" in doc/failures.rst).
* Trapezoidal integration with xtrtol=10 and a 5 ns step passes the top-plate and trip-point tests at both corners with a wide margin and is the fastest set measured, but it takes decision 10 wrongly at ss_cold (-1.45 mV decided as positive) and gives code 65. The comparator on its own bench, with the same options and step, trips within 0.02 mV of the reference, so the error arises only where the comparator sits in the converter.
* Gear with xtrtol=10 and a 5 ns step, trapezoidal integration damped with xmu=0.4, and trapezoidal integration with reltol=5e-5 take decision 4 wrongly and give code 63.
* Trapezoidal integration with reltol=1e-5 keeps every decision, so the error at reltol=1e-4 is one of accuracy, not of the method. It costs as much CPU as the reference.

At tt, trapezoidal integration kept the top plate four times closer to the reference than gear at the same reltol. A looser truncation tolerance (20), a looser reltol (2e-4) or a longer step (10 ns) gave no further gain in CPU time, and the first two moved the top plate or the trip point further from the reference.

Largest step of the previous options
------------------------------------

The comparator's own bench, with its inputs held through 600 ohm, hides the error, because it bleeds the comparator's kickback away. The comparator offset bench now samples its inputs onto floating top plates behind real drivers, as the converter does, and there the error shows. With the extracted comparator at ss_cold and no mismatch, a copy of that bench with a finer search (twelve halvings of +-2 mV) gave these trip points. The reference is gear with reltol=1e-5 and a 0.1 ns step.

.. list-table::
   :header-rows: 1

   * - Options
     - trip point (mV)
     - CPU (s)
   * - reference: gear, reltol=1e-5, step 0.1 ns
     - 0.315
     - 46
   * - gear, reltol=1e-4, step 0.1 ns (the comparator benches)
     - 0.316
     - 31
   * - trap, reltol=1e-5, trtol=10, step 5 ns
     - 0.315
     - 34
   * - trap, reltol=1e-4, trtol=10, step 5 ns
     - 1.609
     - 21
   * - trap, reltol=1e-4, trtol=10, step 1 ns
     - 1.605
     - 22
   * - trap, reltol=1e-4, trtol=10, step 0.5 ns
     - 1.595
     - 23
   * - trap, reltol=1e-4, trtol=10, step 0.3 ns
     - 0.311
     - 22
   * - trap, reltol=1e-4, trtol=10, step 0.2 ns
     - 0.316
     - 23
   * - trap, reltol=1e-4, trtol=10, step 0.1 ns
     - 0.317
     - 27
   * - trap, reltol=1e-4, trtol=7, step 5 ns
     - -0.058
     - 23
   * - gear, reltol=1e-4, trtol=10, step 5 ns
     - -0.306
     - 25

trtol stands for xtrtol here, because that bench holds no XSPICE element. A largest step of 0.5 ns or more moves the trip point by about 1.3 mV, and 0.3 ns or less keeps it within 5 uV of the reference, whatever the method. The previous options took the 0.5 ns print step as their largest step, which explains the one-off codes at ss_cold in the first review. On the converter window at tt (commit 2fe957b, trap, reltol=1e-4, xtrtol=10) a largest step of 0.3 ns took 189 s against 142 s for 5 ns on the same loaded machine, and converted the window's level to code 64. The previous options were therefore trap, reltol=1e-4, xtrtol=10 and a largest step of 0.3 ns.

With a largest step of 5 ns, the whole converter bench (commit 01cac1b, schematic) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU (s)
     - ramp codes
     - ramp error (LSB)
     - pair, normal / swapped
     - analog current (uA)
   * - tt
     - 1,105
     - 64 192 258 509 514 765 832 960
     - 0
     - 609 / 617
     - 11.87
   * - ss_cold
     - 1,327
     - 65 193 257 510 513 766 831 959
     - 1
     - 610 / 615
     - 11.78
   * - ss_hot
     - 1,233
     - 64 192 258 509 514 765 832 960
     - 0
     - 608 / 616
     - 10.93
   * - ff_hot
     - 1,246
     - 64 192 258 509 514 765 832 960
     - 0
     - 609 / 617
     - 13.60

The CPU time is user plus system time of the whole ``signoff sim`` command, of which the ngspice run is nearly all. At ss_cold every ramp code is one off, which is the decision error described above, and the swapped pair differs by 5 rather than 8.


What was not run
----------------

ss_hot and ff_hot were not part of either option study, and the paced set was run at full length only at tt. Merged cap units had been measured before on the whole converter and gave no gain, so they were not repeated. chgtol and reltol=1e-3 were not repeated either, because they had already been seen to move the trip point by 0.5 to 6 mV. The dac_bridge edges and the clock source's edges were left as they are, because they are part of the bench's test signals, although each of their breakpoints costs five to ten short steps.
