dabsarcal datasheet
===================

dabsarcal is a 10-bit, 2 MS/s differential successive-approximation ADC for the 1.2 V core of an IHP SG13G2 SoC. It samples the input on the top plates of two arrays of 1.7 um cap_cmim units through bootstrapped NMOS switches, compares the plates with a double-tail dynamic comparator, and drives every bottom plate to VREF, VCM or ground through three-level drivers. A SystemVerilog controller runs the conversion. At start-up it measures the 31 unary weights of the array by converting each sample twice, the second time with one element exchanged for the lower array, as in "A Digital Background Calibration Technique for Successive Approximation Register Analog-to-Digital Converter", Sections 2 and 3, and then freezes them.

The analog blocks are hand-written SPICE on sg13_lv devices (``circuits/``). The comparator is drawn (``doc/comparator_layout.rst``) and simulated from its extracted netlist. The other blocks are simulated as schematics with estimated wire loads. The controller is synthesisable SystemVerilog (``rtl/sar_controller.sv``) and goes through the kit's OpenROAD flow (``doc/flow.rst``).

Block diagram
-------------

::

    vinp --[bootstrap_switch]--+-- top_p --------------+
                               +-- cap_array (p)       |      +--------------+
                                     ^ dac_driver x36  +--[comparator]-- q -->|              |--> code, code_fine, valid
                                     |                 |                      |sar_controller|<-- clk, rst_n, calibrate
    vinn --[bootstrap_switch]--+-- top_n --------------+        sample,       |              |<-- limit_load, limit
                               +-- cap_array (n)                comp_clk <----|              |
                                     ^ dac_driver x36 <------ hi/lo per element and side --+

Each array holds 31 unary elements of 8 units and a lower array of 4, 2, 1 and 1 units (256 units, about 1.18 pF). A unary element pair weighs 16 LSB, and the lower array of one side stands as the 8 LSB reference during calibration.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply (vdd)
     - 1.05 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 32 MHz, 16 cycles a conversion (2 MS/s)
   * - VREF, VCM
     - 1.0 V and 0.5 V, each from at most 50 ohm with 2 nF of decoupling outside the IP
   * - Input
     - each of vinp and vinn 0 to VREF about VCM, full scale +-FS differential, FS = 0.96123 V at tt
   * - Source impedance
     - at most 5 kohm on each input, any filter resistor included

Ports
-----

The analog top ``sar_analog`` (``circuits/sar_analog.spice``):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vinp, vinn
     - in
     - differential input
   * - vref, vcm
     - in
     - references
   * - vdd, vss
     - supply
     - core supply
   * - sample
     - in
     - high while the switches track
   * - comp_clk
     - in
     - the comparator evaluates while it is high
   * - q
     - out
     - comparator decision, high when top_p is above top_n
   * - hi0 to hi71, lo0 to lo71
     - in
     - element drives, 0 to 35 on side p and 36 to 71 on side n, element 35 of each side being the fraction element; hi selects VREF, lo selects ground, neither selects VCM

The controller's ports, its number formats and the pair-limit register are described in ``doc/controller.rst``. The register that an integrator sets is:

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Reset value
     - Loaded by
     - Function
   * - pair limit
     - 19 bits
     - 262144 (2^18)
     - ``limit[18:0]`` while ``limit_load`` is high at a falling clock edge
     - number of calibration pairs after reset, after which the weights are rounded to 9.12 and frozen

Timing
------

A normal frame is 16 cycles, and cycle n begins at the falling edge that loads it. The switches track from cycle 0 and open at the falling edge that starts cycle 4, comp_clk is high in the second half of cycles 4 to 13, and code, code_fine and valid change at the falling edge that starts cycle 15. The comparator evaluates while comp_clk is high, and the controller registers q on the falling edge that ends the cycle. The flow times q for a decision ready 5 ns after comp_clk rises. hi and lo change on the falling edge and must reach the drivers within 1.6 ns of it, because the DAC settles in the 14 ns before the next comparison. The converter bench delays them by exactly 1.6 ns, and the flow constrains them to 1.6 ns at the slow corner.

A calibration pair is 32 cycles (1 us). It tracks with the dither on elements 16 to 22, the lower arrays and the fraction elements, compares in cycles 5 to 14, returns the bottom plates to VCM for three cycles, compares again in cycles 18 to 27, and updates the weight of the element under test at the rising edge in cycle 29. The normal code comes out at the start of cycle 29 and the swapped one at the start of cycle 31, both flagged with calibrating and the second with swapped.

Start-up
--------

Hold rst_n low until the supply, the references and the clock are steady. The first code after power-up is wrong, because sample is high through reset and the bootstrap capacitors charge only while it is low. Discard the first code after every reset. Then raise calibrate. The controller runs calibration pairs, visiting the elements 0 to 30 in turn, with the side changing every pass and the order of the two conversions every two passes, until the pair count reaches the pair limit. At the reset limit this takes 262144 pairs, or 0.26 s at 32 MHz. The weights are then rounded and frozen, frozen rises, and every later frame is a normal conversion. Pairs whose normal code lies within 16 codes of either end make no update. In the model the weights had settled, so that weights frozen at any later point convert the test sine within 0.5 dB of the final SNDR, after 167,936 pairs at the worst corner (0.17 s), inside the reset limit of 262,144 pairs.

The input may hold any level within the range during calibration, DC included. The dither moves each sample uniformly over a window of 256 LSB and over five places inside an LSB, and it is the same in both conversions of a pair, so it needs no weight. Every 4096 pairs the controller moves the window from the last normal code so that both its ends lie on carries of the unary groups, because a DC input whose window straddled them would leave groups 1 and 2 off in opposite directions (``doc/controller.rst``). The model bench calibrates nine mismatch draws on twelve DC levels at every corner, two of them half a carry spacing from mid-scale, and converts the test sine with each set of weights (Performance below).

Performance
-----------

All figures in this section come from ``.ci/run`` on a clean clone of commit 38487ae with an empty HOME, whose ``signoff run`` ended ``SIGNOFF PASS`` on both ``signoff/dabsarcal.toml`` and ``signoff/comparator.toml``, unless a line names another run. "Schematic" means that the blocks are schematics with estimated wire loads and the comparator is its extracted layout, "extracted" that the row's bench holds the extracted comparator alone, and "model" that the figure comes from ``dabsarcal/model.py`` with the block figures of that corner from the same run. The model's SNDR and SFDR are those of ``code_fine``.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 16 20

   * - Row of the specification
     - Limit
     - Worst
     - Where
     - Source
   * - Ramp code error, typical
     - 1 LSB
     - 0 LSB
     - tt
     - schematic
   * - Ramp code error, every corner
     - 2 LSB
     - 1 LSB
     - ss_hot and ff_hot
     - schematic
   * - Analog supply current, 1.2 V, 2 MS/s
     - 25 uA
     - 14.0 uA
     - tt
     - schematic
   * - Decision time for 1 mV, slowest of 40 samples
     - 3 ns
     - 2.40 ns
     - ss_cold
     - extracted
   * - Offset sigma, 40 samples
     - 5 mV
     - 4.20 mV
     - ff_hot (2.68 to 4.20 mV over the corners)
     - extracted
   * - Input-referred noise, estimate from .noise
     - 0.6 mV rms
     - 0.332 mV rms
     - ff_hot
     - extracted
   * - SNDR after calibration, -0.5 dBFS at 980 kHz, 3 % unit mismatch, worst of eight draws
     - 56 dB
     - 58.95 dB
     - ss_hot (58.44 to 59.39 dB over the corners)
     - model
   * - Model against transistors, any ramp code
     - 1 LSB
     - 1 LSB
     - ff_hot (0 at tt, ss_cold and ss_hot)
     - model and schematic
   * - Model against transistors, swapped-pair code difference
     - 1 LSB
     - 0 LSB
     - every corner
     - model and schematic
   * - SFDR after calibration (stretch)
     - 70 dB
     - 72.70 dB
     - ff_hot (72.70 to 75.95 dB)
     - model
   * - Calibration settled within 2^18 pairs (stretch)
     - 262144
     - 192512
     - tt
     - model
   * - Controller bench failures, and outputs unknown after reset
     - 0
     - 0 and 0
     - Icarus
     - RTL
   * - Route violations, and worst setup and hold slack at the slow and fast corners with a 5 % derate
     - 0, and at least 0 ns
     - 0, setup 0.070 and 0.963 ns, hold 0.231 and 0.095 ns
     - slow and fast
     - routed block

The project's own rows and figures:

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Figure
     - Limit
     - Worst
     - Where
   * - Largest weight error after calibration on twelve DC inputs from -441 to +453 LSB, nine draws
     - 0.25 LSB
     - 0.090 LSB
     - tt (model)
   * - SNDR of the test sine after calibration on any of those DC inputs, nine draws
     - 56 dB
     - 57.35 dB
     - ff_hot (model)
   * - Largest group-sum error after calibration on those DC inputs
     - none
     - 0.62 LSB
     - tt (model)
   * - SNDR of the 10-bit code after calibration, worst of eight draws
     - none
     - 56.67 dB
     - ff_hot (56.67 to 57.45 dB, model)
   * - SNDR with the reset weights, worst of eight draws
     - none
     - 49.38 dB
     - ff_hot (model)
   * - Smallest gain of calibration over the reset weights on any draw
     - none
     - 0.90 dB
     - ff_hot (model)
   * - Largest drain-to-source voltage of any input-switch device, at 1.05 and 1.32 V and at -40 and 85 C
     - 1.6 V
     - 1.465 V
     - ss_cold at 1.32 V and -40 C (schematic)
   * - Largest voltage from the gate of any input-switch device to its drain, source or body, same points
     - 1.6 V
     - 1.40 V
     - ff_hot at 1.32 V and 85 C (schematic)

The transistors converted the eight ramp levels and the swapped pair as below. The pair has four units added to element 0 on side p and the first pair's dither, so a working swap gives a code difference of -8 LSB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp codes (ideal 64 192 258 509 514 765 832 960)
     - Pair, normal / swapped
     - Model's ramp codes
     - Analog current (uA)
   * - tt
     - 64 192 258 509 514 765 832 960
     - 610 / 618
     - 64 192 258 509 514 765 832 960
     - 14.02
   * - ss_cold
     - 64 192 258 509 514 765 832 960
     - 610 / 618
     - 64 192 258 509 514 765 832 960
     - 13.79
   * - ss_hot
     - 65 192 258 509 514 765 832 960
     - 610 / 618
     - 65 192 258 509 514 765 832 960
     - 12.92
   * - ff_hot
     - 63 191 258 509 514 765 832 961
     - 610 / 618
     - 64 192 258 509 514 765 832 961
     - 16.11

The model's full scale at each corner comes from the dac bench, which puts it within 0.13 % of FS. The transistors at ff_hot convert with about 0.2 % more gain than that, which the model does not capture and which gives its 1 LSB difference there.

Curves
------

The curves were drawn by ``make plots`` (``tools/plot_datasheet.py``) from the ``parameters.json`` that the model benches wrote at ss_hot and tt in the run above. The plot script calibrates the eight draws again with the bench's noise streams but converts the sine with other noise, so its worst SNDR (59.09 dB at ss_hot, 59.07 dB at tt, fine code) differs from the bench's by up to 0.2 dB.

SNDR and SFDR of the worst draw's fine code against input frequency, at -0.5 dBFS:

.. image:: datasheet_dynamic.png

DNL and INL of the 10-bit code of the worst draw at ss_hot, with the reset weights and after calibration, and below them the error of the value D from its best straight line, averaged over each LSB of input, without noise. The single missing codes of the 10-bit code after calibration come from rounding a value with fractional weights to a 10-bit code (``doc/failures.rst``), which ``code_fine`` avoids. D takes 1024 values, one for each set of decisions, so a code histogram of ``code_fine`` has no meaning, and the lowest panel is its linearity. Calibration brought the largest error of D from 1.03 to 0.53 LSB at ss_hot and from 1.00 to 0.66 LSB at tt. What remains repeats every 16 codes and comes from the lower array, whose capacitors are not calibrated:

.. image:: datasheet_linearity_ss_hot.png

Group weight errors during calibration of the worst draw at ss_hot:

.. image:: datasheet_weights_ss_hot.png

The same two plots at tt are ``datasheet_linearity_tt.png`` and ``datasheet_weights_tt.png``.

The drawn comparator (``doc/comparator_layout.rst``):

.. image:: comparator_layout.png

Integration notes
-----------------

* Drive each input from at most 5 kohm, any filter resistor included. At each turn-off the input switch draws a current peak from the source of up to 52 uA in the switch bench (schematic, commit 508e7b7), and up to 88 uA through 1 kohm in runs at reltol=1e-5.
* Decouple VREF and VCM with 2 nF each outside the IP, from sources of at most 50 ohm.
* Route hi and lo so that they reach the drivers within 1.6 ns of the falling clock edge.
* Keep the input busy during calibration, as described under start-up.
* The random comparator offset is the converter's offset, because calibration does not remove it. Its sigma is in the performance table.
* Allow 0.26 s of calibration after reset at the reset pair limit, and hold calibrate high until frozen rises.

What was not verified
---------------------

* Only the comparator is drawn. The capacitor arrays, drivers, switches and the analog top are simulated as schematics with estimated wire loads, and no whole-converter run uses an extracted array.
* The transistors convert eight ramp levels and one swapped pair at each corner. Linearity over every code, the dynamic figures and the calibration come from the model, whose agreement with the transistors is the two agreement rows.
* ngspice devices make no noise in transient. The comparator's noise is an estimate from .noise, and the model adds it, with kT/C, as Gaussian noise.
* The model's random comparator offset uses the 5 mV bound, not the 40 sampled offsets of the offset row.
* The controller's timing comes from its own routed block. Its clock reaches the registers about 1.4 ns after the clk port at the slow corner, and the budgets of hi and lo count from that arrival (``doc/flow.rst``). The converter bench delays hi and lo by 1.6 ns from its clock.
* After the last calibration pair the next frame holds in tracking for 31 cycles while the weights are rounded (``doc/controller.rst``). No transistor bench covers the freeze.
* The analog benches start from initial conditions. The first code after power-up is wrong, as described under start-up.
* The converter with its present simulator options has not been run again at the crossings outside the sign-off corners (``make crossings``). The block benches were run at the crossings on earlier commits (``doc/crossings.rst``). ``make edges`` on commit 8765bdb converted levels 0.1 LSB inside their code edges as the model did at tt and ss_cold, with 6 of 16 codes one off at ss_cold from the full scale's drift of 0.09 %.
* The comparator takes 441 fJ a decision at tt on its extracted layout (349 fJ on the schematic, ``make energy``), against a target of 150 fJ.
* The comparator's trip point moves by up to 0.37 mV at ff_hot with the array's state and its last decision (0.09 mV at tt). The model carries the moves measured by the history bench, but takes the first decision of each conversion at the trip point that follows a low decision.
