# Routed controller with a 5 % derate

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# Apply the 5 % derate whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
