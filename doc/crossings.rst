Crossings outside the sign-off corners
======================================

The sign-off corners pair slow silicon with low supply and fast silicon with high supply, and the passives follow the transistors. The specification's ranges also allow the crossings below. ``make crossings`` runs each block's shortest bench once at each of them, with no mismatch, through ``benches/crossings.toml``, and the whole converter once at fast, hot and low supply. Slow and cold is the ss_cold sign-off corner itself.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ff_low_supply
     - ff
     - 1.05
     - 85
     - bcs
   * - ss_cold_fast_passives
     - ss
     - 1.05
     - -40
     - bcs
   * - ff_hot_slow_passives
     - ff
     - 1.32
     - 85
     - wcs

Every figure below comes from the schematic, except that the comparator is its extracted layout wherever it appears. The runs are named with their commit.

Input switch
------------

Switch bench, commit 508e7b7. Because the switch's stress rows run every corner at both ends of supply and temperature, the bench runs at those four points of each crossing, and the table gives the crossing's own point. The two passive crossings were run with ``signoff sim benches/crossings.toml switch --corner CROSSING``. ff_low_supply is the same point as the ff_hot corner at 1.05 V and 85 C, taken from ``signoff sim signoff/dabsarcal.toml switch --corner ff_hot``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - R_on max (ohm)
     - in-range droop (LSB)
     - line error, 100 ohm / 1 kohm (LSB)
     - turn-off current, 100 ohm / 1 kohm (uA)
     - largest gate voltage over VDD (V)
     - largest drain-to-source voltage (V)
   * - ff_low_supply
     - 385
     - 1.06
     - 0.010 / 0.035
     - 23 / 23
     - 0.049
     - 1.23
   * - ss_cold_fast_passives
     - 449
     - 0.000
     - 0.011 / 0.030
     - 18 / 17
     - 0.060
     - 1.41
   * - ff_hot_slow_passives
     - 262
     - 0.87
     - 0.006 / 0.039
     - 42 / 39
     - 0.078
     - 1.40

Over the four points of the two passive crossings the largest drain-to-source voltage is 1.44 V (ss, fast passives, 1.32 V, -40 C). Every figure is within its target except the in-range droop at fast and hot silicon, which misses 0.25 LSB as it does at ff_hot and stands in ``signoff/pending`` (switch_droop).

DAC driver and full scale
-------------------------

Driver bench with the matched reference switch, commit c8953df, and dac bench, commit 0b77cc0 (alpha against the ALPHA_TT and FS of that commit, taken with the schematic comparator).

.. list-table::
   :header-rows: 1

   * - Crossing
     - settling error at 14 ns (LSB)
     - tau to VREF / ground / VCM (ns)
     - return residue, driver part
     - overlap (ns)
     - alpha / alpha_tt
     - full scale / FS
   * - ff_low_supply
     - 0.034
     - 0.013 / 0.016 / 0.068
     - 2.5e-5
     - 0
     - 0.9981
     - 0.9983
   * - ss_cold_fast_passives
     - 0.019
     - 0.010 / 0.011 / 0.655
     - 1.6e-6
     - 0
     - 0.9983
     - 0.9985
   * - ff_hot_slow_passives
     - 0.025
     - 0.023 / 0.020 / 0.036
     - 2.0e-5
     - 0
     - 1.0003
     - 1.0002

Settling, time constants and overlap hold their targets. The return residue misses 1e-5 by the same factor of two as at the sign-off corners (driver_return_residue in ``signoff/pending``). The full scale stays within 0.17 % of the FS of its commit, inside the 0.2 % gain budget.

Comparator
----------

Comparator offset, delay, noise and history benches, extracted comparator, no mismatch. The noise runs are from commit a7dea8a, the history runs from commit 3a8219f and the others from commit b1b4c9a, whose fixture starts the top plates at the input. The history spread is taken over the trip points of the history bench's seven axis points, with element drivers, as the section "Comparator decisions that follow the bottom-plate state" of the design failures describes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - offset (mV, 0.31 mV steps)
     - decision for 1 mV (ns)
     - noise (mV rms)
     - history spread (mV)
   * - ff_low_supply
     - -0.16
     - 1.22
     - 0.33
     - 0.10
   * - ss_cold_fast_passives
     - -0.16
     - 2.26
     - 0.22
     - 0.06
   * - ff_hot_slow_passives
     - -0.16
     - 0.86
     - 0.33
     - 0.31

Decision time and noise hold their limits of 3 ns and 0.6 mV rms. The history spread meets its 0.1 mV target with slow transistors, misses it narrowly with fast transistors at low supply (0.104 mV) and clearly at high supply (0.31 mV). There, as at ff_hot, the points that follow a high decision lie 0.23 to 0.31 mV above the others, which is the comparator's memory of its previous decision ("Comparator hysteresis through the output latch" in the design failures). The target stays unmet.

Whole converter
---------------

The converter bench ran once at ff_low_supply (commit 908e8b0, before FS was taken with the extracted comparator). It converted the eight ramp levels to 63, 191, 257, 509, 514, 766, 833 and 961 against 64 to 960, a ramp error of 1 LSB, and the swapped pair gave 609 and 617 (-8 LSB). The analog current was 13.1 uA. The codes spread outwards because FS was then 0.19 % above the full scale of the converter with the drawn comparator, the failure recorded as "Full scale taken with the schematic comparator" in ``doc/failures.rst``.
