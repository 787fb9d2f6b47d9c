Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. The first cut on transistors was reviewed again, and that reading gave the cases S1 to S3. A reading of every device's terminal voltages in the switch bench gave S4. Each row below is a fault that was shown with a failing case, the fix taken into the design, and the test or run that covers it. A second reading of the plan and the specification gave the cases C1 to C4. C1 to C3 were taken into the design as read and were not simulated here. C4 was shown with the controller testbench: a controller that converts both halves of a pair normally fails its mismatch-pair check (that mutant was run outside the project's tests). "Now" means that the covering test exists in this repository and runs in CI. The model, once built, gave the case M1. A reading of the model, the calibration, the RTL and the plan's next steps gave M2 to M6 and P1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Any difference between the two conversions of a pair that correlates with the element's direction (hold droop, return-to-VCM residue) biases every weight of a group. Droop of 0.1 LSB/us at ff and 85 C gave an MSB-group error of about 1 LSB.
     - serious
     - The order of the two conversions alternates every two passes. The return to VCM takes three cycles, with a residue target of 1e-5 of the step at ss_cold.
     - Now: the model test with 0.034 LSB sgn(x) added to the later conversion (every group error under 0.1 LSB, ``tests/test_model.py``), the logic bench, whose later conversion sees 0.25 LSB less so that the order is visible, with its planted order fault, and the model bench, which takes droop and return residue from the switch and driver benches at every corner.
   * - R2
     - Gain drift over corners. With a 1.14 um unit, cap_cmim's +-10 % and the MOS capacitance's -+4 % move alpha by up to 0.4 %, or 1.8 LSB at code 960.
     - serious
     - The unit is 1.7 x 1.7 um (C_T about 1.18 pF) and the comparator has a PMOS input pair, so the MOS part of C_P stays under 1.5 % of C_T.
     - Now: the dac bench prints alpha / alpha_tt (within 0.13 % at every corner on commit b117bfb, 0.129 % at ff_hot), and ramp_corners converts codes 64 and 960 at all four corners.
   * - R3
     - The settling target was per element, but 16 elements switch at once, leaving up to 4 LSB at decision 2.
     - serious
     - The 256 LSB step, 16 pairs at once through the shared wiring and the 50 ohm reference source, must settle to 0.25 LSB in 14 ns at ss_cold.
     - Now: the driver bench at ss_cold switching 16 elements at once, and converter levels at codes 509 and 514.
   * - R4
     - Rounding D to a code gives a tie on every code, so a model and RTL with different tie rules disagree on half the codes.
     - serious
     - Code = floor(D) + 512, clipped to 0 and 1023, in the model, the post script and the RTL.
     - Now: the controller testbench on codes 0, 1, 511, 512, 1022 and 1023, the model test that a code-centre input returns its own code, and ramp_typical.
   * - R5
     - A DC or quiet input during start-up ruins the weights, because every decision is constant.
     - serious
     - During calibration pairs the eight 128 LSB elements take a fixed-seed pseudo-random pattern while tracking. Pairs that end within 16 LSB of either end make no update.
     - Now: the converter pair with the dither applied, and the model bench calibrating on DC inputs of 0.3, 100.3, 400.3, +310 and -310 LSB at every corner (dc_calibration row). Every weight stays within 0.25 LSB, but see M1.
   * - R6
     - Truncating each update to 12 fractional bits biases every unary weight 0.25 LSB low.
     - minor
     - Updates go into an accumulator with 22 fractional bits, and the weight is rounded when it freezes.
     - Now: the model test on ideal capacitors with comparator noise (mean unary error under 0.02 LSB), and the logic bench, bit-exact against the model's arithmetic.
   * - C1
     - With a DC input of +310 LSB, the dither only moves the sample by multiples of 32 LSB, so the 8 LSB decision never changes and the MSB weights see no loop gain and drift by about 8 LSB over the group.
     - serious
     - The 4C pair is dithered from its own LFSR bit as well, so the 8 LSB decision reverses in half of the pairs.
     - Now: the controller dithers b31 on both sides, and the model bench calibrates on +310 and -310 LSB at every corner.
   * - C2
     - At the planned ramp codes the remainder after the 256 LSB step is never below 63.5 LSB, so a slow step passes both ramp rows.
     - serious
     - Levels 320 and 704 are replaced by 258 and 765, which leave 2.5 LSB after that step.
     - Now: the converter bench converts codes 64, 192, 258, 509, 514, 765, 832 and 960.
   * - C3
     - Nothing bounds the controller's output delay, which uses up DAC settling time. 6 ns of delay at the slow corner would leave the 256 LSB step 2 LSB short.
     - serious
     - hi and lo must reach the drivers within 1.6 ns of the falling clock edge at the slow corner. The converter bench delays them by exactly that.
     - Now: the converter bench, and the flow's output constraint on hi and lo at the slow corner (``doc/flow.rst``).
   * - C4
     - A matched array gives a pair difference of 0 whether or not the swap takes place, so the pair rows pass for a controller that never swaps.
     - serious
     - The pair run adds four units to element 0 on side p, with an input whose 8 LSB decision opposes element 0, so a real swap gives about 8 LSB.
     - Now: the converter bench and the controller testbench, whose comparator input is computed from hi and lo, and the model's pair figure beside the transistors' (model_pair_agreement).
   * - S1
     - At turn-off the pull-downs of the bootstrap capacitor's bottom plate and of the switch's well turned on about 50 ps before the boosted gate had fallen, so the input source drove 0.38 mA into ground through the still-closed switch. The held value bent with the input (fitted HD3 of -68 dBc from 1 kohm).
     - serious
     - The bottom-plate pull-down waits for a copy of the boosted gate to fall, and the well is the bootstrap capacitor's bottom plate. The peak input current at turn-off is 14 to 52 uA in the switch bench, and the held value is straight within 0.045 LSB from 100 ohm and from 1 kohm at every corner.
     - Now: the switch bench prints the line error from 100 ohm and from 1 kohm and the turn-off current at every corner (block bench, not a row), and ``make crossings`` runs it at the crossings.
   * - S2
     - The converter transient took 2,400 to 2,500 s of CPU a corner, so a clean CI run took 257 CPU-minutes, and a model bench that ran the same transient again would have doubled it.
     - serious
     - A leaner driver, simulator options chosen by the top plate and the comparator's trip point against a reltol=1e-5 run, and the model's agreement rows computed in the converter bench, so that the transient runs once a corner.
     - Now: the CPU seconds of every bench in the README, and ``doc/simulator_options.rst``.
   * - S3
     - At ss_cold, levels 0.1 LSB inside code edges converted one code off, because single decisions on residues of 0.1 to 0.4 mV went against their sign.
     - serious
     - Three causes. Steps longer than 0.3 ns moved the comparator's trip point by over 1 mV on floating top plates, so the converter runs with a largest step of 0.3 ns (``doc/simulator_options.rst``). The drawn comparator's unbalanced wiring gave 0.8 mV of systematic offset on floating plates, and the balanced layout leaves 0.04 mV. The comparator's common-mode kickback becomes differential through the unequal impedance of the bottom plates, so the trip point follows the decided state; matched reference and ground switches halved that. A history bench with element drivers in place of summed ones (commit 09116c0) gives 0.05 to 0.09 mV at tt, ss_cold and ss_hot and 0.37 mV at ff_hot, where most of it is the output latch's memory of the last decision, and the model carries the measured trip points at every corner.
     - Now: the comparator offset, delay and history benches load the comparator with floating top plates behind real drivers, and the model bench takes the history bench's sweep of the array's state at every corner. ``make edges`` converts the ramp levels 0.1 LSB inside their code edges at tt and ss_cold, outside CI. On commit 8765bdb every code agreed with the model's, and the 6 codes one off at ss_cold follow the full scale's drift (README).
   * - S4
     - The gate-discharge cascode held up to 1.88 V from drain to source at each turn-off, over the kit's 1.6 V.
     - serious
     - xguard now limits the discharge current, which keeps the cascode at most 1.47 V.
     - Now: the switch_drain_source row.
   * - M1
     - Calibration on a DC input of 100.3 LSB leaves each weight within 0.11 LSB, but the 16 weights of the first group all move the same way and their sum is 1.3 LSB off, so the sine then converts at 50 dB (model, ss_hot). The dither moves the sample by whole LSB, so the residue's fraction of an LSB is the same in every pair.
     - serious
     - At first none in the circuit, and the input had to move by 4 LSB peak during calibration. Replaced by the fix of M3.
     - Now: see M3.
   * - M2
     - The code is the floor of a sum of fractional weights, so it quantises the calibrated value a second time. With exact weights and no noise, 3 % unit mismatch gives only 57.7 to 58.9 dB, and calibration can lose against the reset weights on a well-matched draw.
     - serious
     - The controller also gives ``code_fine``, ``floor(4 D) + 2048``, whose upper ten bits are the code. The SNDR and SFDR rows judge it, and the model bench prints the 10-bit code's SNDR (``sndr_code_db``) and the smallest gain of calibration over the reset weights of any draw (``sndr_gain_db``).
     - Now: the sndr and sfdr rows on ``code_fine``, the logic bench, which checks ``code_fine`` in every frame bit for bit, and the fine-code tests in ``tests/test_model.py`` and ``tests/test_logic_bench.py``.
   * - M3
     - At a DC level outside the bench's set, group sums ended 2.8 to 5.4 LSB off and the sine converted at 40 to 47 dB on some draws, while the dc_calibration row, which judged one draw and single weights, passed.
     - serious
     - A dither uniform over eight unary values and over the lower array's whole 32 LSB window, and a fraction capacitor of 0.613 unit on each side with its own driver, for the place inside an LSB (``doc/failures.rst``, three trials). The dc_calibration row covers eight draws at ten DC levels, and the dc_sndr row holds the sine's SNDR after each of them.
     - Now: the dc_calibration and dc_sndr rows at every corner, the dither tests in ``tests/test_model.py`` and ``tests/test_logic_bench.py``, and the logic bench, which checks every drive level while a pair tracks.
   * - M4
     - settle_pairs counted single weights within 0.25 LSB and never saw the group sums: a draw frozen at its printed count converted at 55.8 dB, and another printed 0 pairs.
     - serious
     - settle_pairs is now the count after which weights frozen at any later snapshot (every 4,096 pairs) convert the sine within 0.5 dB of the SNDR at the freeze, worst of the eight draws, each snapshot with the same noise.
     - Now: the calibration_settling row.
   * - M5
     - The model read q 15.6 ns after the comparator clock, while the flow times it 5 ns after, kT/C noise and the unit draws came from one seed, and the trip point moved on the sign of the first decision only, while it grows with the number of elements switched.
     - serious
     - The model takes a decision not ready 5 ns after the clock as missed, each seed has its own random streams, and the trip point follows the units of side p on VREF and on ground, from a history bench that sweeps both.
     - Now: the model bench takes the history bench's sweep at every corner, and history_spread stands in ``signoff/pending`` with its figures.
   * - M6
     - The block runs inside the command benches copied the sign-off tool's own expressions and deck assembly, tested those copies, and shared their figures through a cache.
     - serious
     - Each block bench is a body file that its plain deck and the command benches include after the kit's header and netlist (``dabsarcal/runs.py``). Each command bench simulates its own blocks and trusts a figure only when ngspice exits with 0 and the figure is printed and finite.
     - Now: every model and converter bench run in CI simulates its own blocks.
   * - P1
     - The fraction capacitor of 0.613 unit lowers alpha by 0.23 %, which would move the outer ramp levels by 1 LSB with FS unchanged.
     - minor
     - FS and alpha_tt were taken again from the dac bench at tt with the fraction elements in place (``dabsarcal/constants.py``), and the model takes the fraction capacitor's weight from the dac bench at each corner.
     - Now: the ramp rows at every corner, and the dac bench's fraction_units in the model.
   * - P2
     - From a supply ramp at ss_cold the first frame converted 510 against 300.
     - minor
     - The circuit is kept, and the datasheet and README say to discard the first code after reset.
     - Documents only.
   * - M7
     - At 16.9 LSB from mid-scale the dither's window straddled the 32 LSB carries, and draw 110 converted at 55.6 dB.
     - serious
     - A phase keeps both ends of the window on carries.
     - Now: the dc_sndr row.
