SAR controller
==============

The controller (``rtl/sar_controller.sv``) runs from one 32 MHz clock. A normal frame of 16 cycles samples the input and converts it with ten comparisons. A calibration pair of 32 cycles converts the same sample twice, once normally and once with one unary element exchanged for the lower array, and then moves that element's weight so that the two conversions agree. Every code is computed from 31 pair weights that the controller holds. ``dabsarcal/controller.py`` computes the same arithmetic bit for bit and is the reference for the RTL.

Each side of the array has 36 elements, each with its own three-level driver. Elements 0 to 30 are the unary elements of 8 units, 31 is the 4C, 32 the 2C, 33 the C and 34 the termination C. Element 35 is a fraction element of about 0.61 unit. It never takes part in a conversion and is moved only by the dither while a calibration pair tracks.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 32 MHz clock. Every input is sampled and every decision is taken on its falling edge.
   * - rst_n
     - in
     - Asynchronous reset, active low. It clears the weights to 16.0, the pair count to 0, the LFSR to its seed, the dither's phase to 0 and the pair limit to 262144.
   * - calibrate
     - in
     - Sampled at the end of each frame. High makes the next frame a calibration pair, unless the weights are frozen or the pair count has reached the limit.
   * - limit_load
     - in
     - High on a falling edge loads ``limit`` into the pair-limit register.
   * - limit[18:0]
     - in
     - New pair limit.
   * - q
     - in
     - Comparator decision, high when top_p is above top_n. It must be steady at the falling edge that ends each comparison cycle.
   * - sample
     - out
     - High while the input switches track.
   * - comp_clk
     - out
     - The comparator evaluates while it is high. It is clk gated by a falling-edge flip-flop.
   * - hi[71:0], lo[71:0]
     - out
     - Element drives. Bits 0 to 35 drive elements 0 to 35 of side p, and bits 36 to 71 elements 0 to 35 of side n. hi selects VREF, lo selects ground, neither selects VCM.
   * - code[9:0]
     - out
     - Conversion result, floor(D) + 512 clipped to 0 and 1023.
   * - code_fine[11:0]
     - out
     - Fine result, floor(4 D) + 2048 clipped to 0 and 4095. It changes with ``code`` in every frame, and its upper ten bits always equal ``code``, at both clips too.
   * - valid
     - out
     - High for one cycle with each new code and fine code.
   * - swapped
     - out
     - High with the swapped code of a calibration pair.
   * - calibrating
     - out
     - High through every calibration frame.
   * - frozen
     - out
     - High from the frame end at which the pair count reaches the limit until the next reset.

Number formats
--------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Format
     - Reset value
   * - Pair weight W_j of unary element j (31 registers)
     - unsigned, 31 bits, 9 integer and 22 fraction bits, in LSB
     - 16.0
   * - Conversion value D
     - signed, 36 bits, 23 fraction bits, in LSB
     - 0
   * - Group sum, the sum of the pair weights of one unary group (5 registers)
     - unsigned, 35, 34, 33, 32 and 31 bits for groups 1 to 5, in 2^-22 LSB
     - 16.0 times the number of elements
   * - Pair count
     - unsigned, 19 bits
     - 0
   * - Dither LFSR
     - 31 bits
     - 0x5A5A5A5A
   * - Dither phase
     - unsigned, 5 bits, in LSB
     - 0

D is the sum of each decision (+1 or -1) times the weight of its step. In the units of D, ``code_fine`` is (D >>> 21) + 2048 and ``code`` is (D >>> 23) + 512, each clipped, so the controller registers only the fine code and takes ``code`` from its upper ten bits. In a normal conversion the first five steps weigh the sums of the pair weights of the unary groups (16, 8, 4, 2 and 1 elements), and the next five weigh 8, 4, 2, 1 and 0.5 LSB. In the swapped conversion the group that holds element j weighs W_j/2 + 8 in place of W_j, the sixth step weighs W_j/2, and the next four weigh 4, 2, 1 and 0.5 LSB. Half weights are exact because D carries one more fraction bit than the weights.

The weight of the next step is formed a cycle ahead into a register, because it depends only on the weights and the step. At the falling edge, only the add or subtract of that one register waits for q.

Weight storage
--------------

The pair weights circulate in a ring of 31 registers. The ring turns by one place at the rising edge in cycle 29 of every pair, when the weight at place 0 goes to the last place with its update applied. Place 0 therefore always holds the element under test, which is the only weight that the swapped conversion and the update read, so no weight is selected through a multiplexer. The sum of each unary group is held in a register of its own and moves with every change of one of its weights. A weight that wraps at 2^31 moves its group sum by the wrapped difference, so each sum always equals the sum of its weights.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Register
     - Width
     - Clock
     - Content
   * - ``ring[0:30]``
     - 31 x 31 bits
     - ``ring_clock``
     - Pair weights. Place 0 holds element ``cal_element``.
   * - ``group_sum[0:4]``
     - 35 to 31 bits
     - ``ring_clock``
     - Sums of the pair weights of groups 1 to 5
   * - ``rotate``
     - 1 bit
     - clk, falling edge
     - High in the cycles where the ring turns
   * - ``rounds_left``
     - 5 bits
     - clk, falling edge
     - Turns of the freeze still to come

One subtractor serves the group sums. In a cycle where the ring turns it moves the sum of the element's group, and in every other cycle it forms the weight of the next decision, including the swapped group's W_j/2 + 8. The adder of the conversion value also forms the pair difference in cycle 28, where no decision falls.

``ring_clock`` is clk gated by ``rotate``, a register clocked on the falling edge, so the gate is glitch-free as the one of ``comp_clk``. Gating the ring instead of giving each register an enable saves a multiplexer on each of its 1126 registers. The gate is the module ``clock_gate``, which synthesis keeps whole, so that it is mapped to an AND of clk itself and placed at the root of the clock tree. Flattened, it would be mapped from the inverted clock of the falling-edge registers and hang below their tree, about 1 ns later. The flow builds the tree of ``ring_clock`` by that name (see ``doc/flow.rst``). The array ``weight`` in the RTL is a view of the ring for testbenches. No output depends on it, so synthesis removes it.

Pair-limit register
-------------------

.. list-table::
   :header-rows: 1

   * - Name
     - Width
     - Reset value
     - Loading
   * - pair_limit
     - 19 bits
     - 262144 (2^18)
     - ``limit[18:0]`` is taken at every falling edge of clk where ``limit_load`` is high.

At the reset value, calibration stops after 262144 pairs, which take 0.26 s at 32 MHz.

Co-simulation wrapper
---------------------

The d_cosim wrapper ``benches/sar_controller_cosim.sv`` runs the controller in the converter bench. It ties ``limit_load`` low, delays ``hi`` and ``lo`` by 1.6 ns and every other output by 0.2 ns, and packs the outputs into six ports of at most 32 bits, as its header lists. At each rising edge of ``valid`` it appends a line to ``codes.txt`` in its run folder, with the time in ns (three decimals), ``code``, ``swapped``, ``calibrating`` and ``code_fine``, separated by single spaces (for example ``515.809 682 0 0 2730`` from the smoke test in ``tests/rtl/cosim_smoke.sp``).

Calibration in normal operation
-------------------------------

Hold ``calibrate`` high from reset. Every frame is then a calibration pair until the weights freeze, and each pair delivers two codes, the normal one first. Pair number n after reset (n is the pair count) is planned as follows:

- The element under test is n mod 31, and the pass number is n div 31.
- The element is exchanged on side p in even passes and on side n in odd passes.
- The swapped conversion comes first when bit 1 of the pass number is set (passes 2, 3, 6, 7 and so on), so the order changes every two passes. A droop of the held sample between the two conversions then cancels over four passes on either side.
- While the pair tracks, some elements are held off VCM by the dither (see below). They return to VCM before the first comparison.

After both conversions, if the normal code is at least 16 and below 1008, the weight of the element under test is updated at the rising edge in cycle 29:

W_j <= W_j - floor(d_j * (D_normal - D_swapped) / 2^11)

with D in units of 2^-23 LSB and W_j in units of 2^-22 LSB, so the step size is 2^-10. d_j is the normal conversion's decision at the unary step that holds element j. The result wraps to 31 bits. A pair whose normal code is below 16 or at least 1008 makes no update, but it is counted all the same.

The pair count is compared with the limit at every frame end. At the frame end where the count reaches the limit, ``frozen`` goes high and no further pair starts until reset, whatever ``calibrate`` does. Every weight is then rounded to 12 fraction bits, W <= floor((W + 2^9) / 2^10) * 2^10 in units of 2^-22 LSB, wrapped to 31 bits. The ring turns once round in the next 31 cycles, and each turn takes the low ten bits of the weight at place 0, read as a signed number, off that weight and off its group sum, which is the same rounding. The frame that follows holds at cycle 0 through these 31 cycles, so its tracking phase lasts 31 cycles longer and its code comes 31 cycles late. Because the test is made at every frame end, a limit loaded at or below the present count freezes the weights at the next frame end.

Dither
------

The dither moves the sampled charge from pair to pair, so that the same input gives different decisions in different pairs. It is applied at the rising edge in cycle 0 of a pair and removed at the rising edge in cycle 4, before the first comparison. Both conversions of the pair therefore see the same shift of the held input, and nothing else in the calibration changes.

The levels come from a 31-bit LFSR ``s`` with the polynomial x^31 + x^28 + 1, which is maximal. At each step it shifts up by one place, and s[30] XOR s[27] enters at bit 0. It steps at every falling edge of a calibration frame, 32 times a pair, and never in normal frames or while the weights are rounded at the freeze. At the rising edge in cycle 0 of pair n after reset, it holds the seed 0x5A5A5A5A stepped 32n times.

The dither uses 12 bits of the LFSR and a 5-bit phase register ``phase``. Elements 16 to 22 move in binary-weighted sets of 1, 2 and 4 elements, complementary on the two sides. The lower window w is s[7:3] plus the phase, mod 32, and its carry c moves element 23, so that the unary shift takes nine values from -128 to +128 LSB in steps of 32 LSB. Side p's lower elements take the two's complement number v = 4 w[2] + 2 w[1] + w[0] - 8 (1 - w[3]) as v = 4 (u[2] - u[3]) + 2 (u[1] - u[3]) + (u[0] - u[3]) - u[3], with u = (1 - w[3], w[2], w[1], w[0]) read from its top, each term a level of its element, and side n's lower elements all go to VREF or all to ground from w[4]. The lower shift is then w - 16 LSB, and the whole shift of a pair is 32 (s[0] + 2 s[1] + 4 s[2]) + s[7:3] + phase - 144 LSB, uniform over a window of 256 LSB. Each fraction element takes one of three levels from two bits a and b: VREF when only a is set, ground when only b is set, and VCM when both or neither are set (hi = a AND NOT b, lo = b AND NOT a). Every other element stays at VCM.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Element
     - Side p
     - Side n
   * - 16
     - VREF if s[0] is set, else ground
     - ground if s[0] is set, else VREF
   * - 17, 18
     - VREF if s[1] is set, else ground
     - the opposite
   * - 19 to 22
     - VREF if s[2] is set, else ground
     - the opposite
   * - 23
     - VREF if c is set, else ground
     - the opposite
   * - 31 (4C)
     - w[2] - u[3]
     - ground if w[4] is set, else VREF
   * - 32 (2C)
     - w[1] - u[3]
     - as element 31
   * - 33 (C)
     - w[0] - u[3]
     - as element 31
   * - 34 (termination)
     - ground if u[3] is set, else VCM
     - as element 31
   * - 35 (fraction)
     - a = s[8], b = s[9]
     - a = s[10], b = s[11]

A level written x - y is VREF for +1, VCM for 0 and ground for -1.

The phase keeps both ends of the window on carries of the unary groups, which lie 32 LSB apart. A DC input whose window straddled those carries would bias the weights, as described below. At the falling edge in cycle 28 of every pair whose count is one less than a multiple of 4096, the phase takes

phase <= phase + s[7:3] + 1 + r + code[4:0] (mod 32)

with the pair's own s, the normal code of that pair, and r the whole LSB nearest to 0.5 + 0.613 a for a = (s[8] - s[9]) - (s[10] - s[11]), the fraction levels of side p less side n (r = -1, 0, 0, 1 and 2 for a = -2 to 2). code[4:0] is floor(D) mod 32, so the sum is the input's nearest whole LSB plus 17, mod 32, and the next window runs from a multiple of 32 LSB below the input to 256 LSB above it. The phase is 0 after reset. The module parameter ``PHASE_PAIRS_LOG2`` (12) sets the period of 4096 pairs, and the logic bench sets it to 5.

The earlier dithers were chosen in the model against two others (``doc/failures.rst``): with the lower window bunched near zero, or with the unary shift most often zero, a DC input left whole groups off. With the seed and the phase at 0, the first pair after reset moves the held input up by 69 LSB.

In ``dabsarcal/controller.py`` the dither of a pair is ``Pair.dither``, two tuples (sides p and n) of the 36 levels held while the pair tracks, each +1 (VREF), 0 (VCM) or -1 (ground). ``lfsr_advance`` takes the 32 steps of one pair in two blocks of 16, because after j steps the taps still hold bits of the old state as long as j is at most 27.

Frame timing
------------

Cycle n of a frame begins at the falling edge that loads it.

.. list-table::
   :header-rows: 1

   * - Event
     - Normal frame
     - Calibration pair
   * - sample high
     - from the rising edge in cycle 0 to the falling edge that starts cycle 4
     - the same
   * - dither applied
     - none
     - from the rising edge in cycle 0 to the rising edge in cycle 4
   * - LFSR steps
     - none
     - at every falling edge, 32 a pair
   * - comparisons (comp_clk high)
     - second half of cycles 4 to 13
     - second half of cycles 5 to 14 and 18 to 27
   * - code, code_fine and valid
     - from the falling edge that starts cycle 15
     - normal code from the start of cycle 29, swapped code from the start of cycle 31
   * - frame end (calibrate and the pair limit are tested)
     - falling edge that ends cycle 15
     - falling edge that ends cycle 31
   * - ring turns, weight of the element under test updated
     - none
     - rising edge in cycle 29

A step that follows a decision changes hi and lo at the falling edge that takes the decision. The return to VCM after each conversion and the dither of a pair change them at a rising edge, in cycles where the falling-edge flip-flops they are combined with are steady, so the outputs do not glitch. Every bit of hi and lo comes from a flip-flop through at most an AND with the park flag and an OR with the dither. Your integration must deliver hi and lo to the drivers within 1.6 ns of the falling edge at the slow corner, because the DAC settles in the 14 ns before the next comparison. The converter bench delays them by exactly 1.6 ns.

Verification
------------

``tests/test_rtl.py`` runs ``tests/rtl/tb_sar_controller.sv`` in Icarus. It checks the reset state, the code centres and fine codes on a nominal array, a pair with four extra units on element 0, the rise of that element's weight after the pair, a fresh dither in the next pair, a freeze by a limit loaded below the pair count, and both clips of ``code`` and ``code_fine`` with every weight raised to 20 LSB. At every code it requires the upper ten bits of ``code_fine`` to equal ``code``. It also runs the d_cosim wrapper in ngspice, where one conversion must give code 682 and fine code 2730.

The same file runs ``tests/rtl/tb_random_decisions.sv``, in which the comparator answers from a fixed-seed random sequence. Three normal frames are followed by 70 pairs and six frames on frozen weights. The test replays the recorded decisions of every frame through ``dabsarcal/controller.py`` and requires the same codes and fine codes, the same weights at the start of every frame and at the end, the freeze and the pair count. Random decisions make the two conversions of a pair differ widely and often in sign, which the logic bench rarely does, so this test covers the sign of the pair difference.

The logic bench compares the RTL with ``dabsarcal/controller.py`` bit for bit. Run it from the project root:

.. code-block:: sh

   SIGNOFF_DIR=build/logic python3 -m dabsarcal.logic_bench

Its files go to ``$SIGNOFF_DIR`` (``build/logic`` if unset). It draws both arrays with 3 % random mismatch on every unit capacitor and on the fraction element of 0.61 unit (seed 1021) and writes them, in thousandths of a unit, with the inputs, in thousandths of an LSB, for ``benches/logic_tb.sv``. The input is a sine of 505 LSB amplitude, one sample a frame. Six normal frames at the reset weights are followed by 124 pairs (four passes, so that both sides and both orders occur) with the pair limit loaded to 124 in the first frame, and then by 40 normal frames on frozen weights with ``calibrate`` still high. The testbench sets ``PHASE_PAIRS_LOG2`` to 5, so that the phase moves after pairs 31, 63 and 95 and the held levels check it. The later conversion of each pair sees the held input 0.25 LSB lower, so that a wrong order changes the codes. Eight pairs have their input placed so that the normal code is 15, 16, 1007 or 1008 while the two conversions differ, which tests both skip limits.

The testbench's comparator decides from ``hi``, ``lo`` and the drawn capacitors, as the charge on the two arrays, with one unit of the nominal array (256.61 units a side) worth one LSB. The Python side converts each sample with the same integer charge model and the drive plan of ``dabsarcal/sar.py``, and computes the codes, fine codes and weights with ``dabsarcal/controller.py``. At the end of tracking in every frame the testbench records the level of each of the 72 elements, which must equal ``Pair.dither`` in a pair and VCM otherwise, and at the first comparison of every conversion it requires every element at VCM. The bench prints each mismatch and then ``failures``, the number of mismatching codes (a code and its fine code count once), of elements whose weight differs in any frame (the weights are compared at the start of every frame and at the end), one for held levels that differ in any frame, one for any conversion that starts with an element off VCM, one for a wrong freeze flag or pair count, and one more for a missing or unreadable result. A second testbench, ``benches/logic_reset_tb.sv``, drives every input during reset, releases it, resets again in the middle of a pair, and prints as ``unknown_outputs`` the number of output bits that were X or Z at any check, from 1 ns into each reset to 1 ns after the fourth clock edge after its release. The bench exits non-zero if Icarus or any other step fails to run.

The last run of the bench, on commit ae87a65 with the dither of twelve LFSR bits (``SIGNOFF_DIR=build/logic python3 -m dabsarcal.logic_bench``), printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failures
     - 0
   * - unknown_outputs
     - 0
   * - frames, pairs, pairs updated
     - 170, 124, 102
   * - codes and fine codes compared
     - 294
   * - frames whose weights and held levels are compared
     - 171
   * - final weights
     - 15.9971 to 16.0020 LSB
   * - CPU time
     - 2.0 s

The update step of 2^-10 moves each weight by a few thousandths of an LSB in four passes, so the run checks the arithmetic, not the settling of the calibration. The planted fault ``tests/faults/controller_order_bit.patch`` takes the order from bit 0 of the pass number. Applied with ``patch -p1`` to a copy of commit aa9cc75, the bench printed ``failures = 99`` (78 codes and 21 weights) and ``unknown_outputs = 0``.

``yosys -p "read_slang rtl/sar_controller.sv; synth -top sar_controller; stat"`` maps the controller to 4,299 generic cells on commit 7209795, whose RTL is that of aa9cc75, 1,546 of them flip-flops. The 961 weight registers and the 165 of the group sums are most of those. The 36-element array, ``code_fine`` and the new dither added 87 cells and 28 flip-flops to the 4,212 cells and 1,518 flip-flops of commit ea0ecd7. Before the group sums were held in registers and the weights put in a ring, the same command gave 13,155 cells (1,347 flip-flops), most of them the adder tree that summed the groups every cycle and the multiplexers that selected the element under test. ``doc/flow.rst`` gives the routed figures and the timing at 32 MHz.
