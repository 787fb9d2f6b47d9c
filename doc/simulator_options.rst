Converter simulator options
===========================

The converter bench runs with trapezoidal integration, reltol=1e-4, a truncation tolerance of 10 (xtrtol, which ngspice otherwise cuts to 1 when a deck holds XSPICE elements) and a largest time step of 0.3 ns. These options are set in ``benches/converter.sp`` only. Every other bench keeps the options of ``signoff/dabsarcal.toml`` (gear, reltol=1e-4), with a largest step of 0.1 ns or less.

How the options were judged
---------------------------

An option set is accepted only if it passes these tests at tt and at ss_cold, against a reference run with gear, reltol=1e-5 and xtrtol=7:

* The differential top-plate voltage v(xana.top_p) - v(xana.top_n), read 20 ps before the comparator clock passes 10 % of VDD, stays within 0.05 LSB of the reference at each of the ten decisions of the first conversion. LSB is FS/512 from ``dabsarcal/constants.py`` (1.888 mV).
* The trip point of the nominal comparator stays within 0.1 mV of the reference. It is found with a copy of ``benches/comparator_offset.sp`` run with the same options and the same largest step, with its print step raised from 20 ps to 0.5 ns so that the print step does not force small steps, and with 14 halvings (2.4 uV) in place of 12. The reference trip point uses the bench's own 20 ps print step.
* The converter takes the same ten decisions as the reference, so the window gives the same code.

A top plate that stays close is not enough on its own, because looser tolerances can move the comparator's trip point while every node looks unchanged. A trip point that stays close on the comparator's own bench is not enough either, as the ss_cold results show.

Each case ran the converter deck that ``signoff sim signoff/dabsarcal.toml converter --corner tt`` wrote, with the same netlists, from 0 to 550 ns (the first conversion, code 64). The ss_cold deck took the ss_cold models, temperature and supply of the same signoff header. The runs were made on the schematic with the 14-transistor driver of commit 1fcc5cb. CPU is user plus system time of the ngspice run, on a machine shared with other jobs.

Results
-------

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

Largest step
------------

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

trtol stands for xtrtol here, because that bench holds no XSPICE element. A largest step of 0.5 ns or more moves the trip point by about 1.3 mV, and 0.3 ns or less keeps it within 5 uV of the reference, whatever the method. The previous options took the 0.5 ns print step as their largest step, which explains the one-off codes at ss_cold in the first review. On the converter window at tt (commit 2fe957b, trap, reltol=1e-4, xtrtol=10) a largest step of 0.3 ns took 189 s against 142 s for 5 ns on the same loaded machine, and converted the window's level to code 64. The converter bench therefore runs with trap, reltol=1e-4, xtrtol=10 and a largest step of 0.3 ns.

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

ss_hot and ff_hot were not part of the option study. KLU and merged cap units had been measured before on the whole converter and gave no gain, so they were not repeated. chgtol and reltol=1e-3 were not repeated either, because they had already been seen to move the trip point by 0.5 to 6 mV.
