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

Switch bench, commit 0b77cc0.

.. list-table::
   :header-rows: 1

   * - Crossing
     - R_on max (ohm)
     - in-range droop (LSB)
     - line error, 100 ohm / 1 kohm (LSB)
     - turn-off current, 100 ohm / 1 kohm (uA)
     - largest gate voltage over VDD (V)
   * - ff_low_supply
     - 362
     - 1.06
     - 0.009 / 0.016
     - 29 / 29
     - 0.047
   * - ss_cold_fast_passives
     - 407
     - 0.000
     - 0.011 / 0.024
     - 20 / 19
     - 0.060
   * - ff_hot_slow_passives
     - 254
     - 0.87
     - 0.006 / 0.018
     - 57 / 53
     - 0.060

Every figure is within its target except the in-range droop at fast and hot silicon, which misses 0.25 LSB as it does at ff_hot and stands in ``signoff/pending`` (switch_droop).

DAC driver and full scale
-------------------------

Driver and dac benches, commit 0b77cc0.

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
     - 0.022
     - 0.029 / 0.015 / 0.069
     - 2.4e-5
     - 0
     - 0.9981
     - 0.9983
   * - ss_cold_fast_passives
     - 0.019
     - 0.015 / 0.010 / 0.606
     - 1.2e-6
     - 0
     - 0.9983
     - 0.9985
   * - ff_hot_slow_passives
     - 0.016
     - 0.052 / 0.019 / 0.035
     - 2.0e-5
     - 0
     - 1.0003
     - 1.0002

Settling, time constants and overlap hold their targets. The return residue misses 1e-5 by the same factor of two as at the sign-off corners (driver_return_residue in ``signoff/pending``). The full scale stays within 0.17 % of FS, inside the 0.2 % gain budget.
