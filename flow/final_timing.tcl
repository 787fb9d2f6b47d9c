# Worst slacks of the routed controller at one corner

source [file join [file dirname [info script]] routed_design.tcl]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
