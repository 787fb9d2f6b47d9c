# SAR controller constraints

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]

# budgets
set soc_budget [expr {0.2 * $clk_period}]
set dac_settle 1.6

# The comparator decides within 3 ns for a 1 mV input. The rest covers its
# clock buffer and smaller inputs.
set decision_time 5.0

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set dac_ports [get_ports {hi[*] lo[*]}]
set soc_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ne "q"} { lappend soc_inputs $port }
}
set soc_outputs {}
foreach port [all_outputs] {
  if {![regexp {^(hi|lo)\[|^(sample|comp_clk)$} [get_name $port]]} { lappend soc_outputs $port }
}

# Budgets count from the mean clock arrival at the registers once the tree
# is built (::clock_tree_built), and from the clock port before.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator works on comp_clk as it leaves the block. Refer to that pin
# only once the tree is built, because OpenSTA can crash after a delay with
# a reference pin has been replaced.
set comparator [list -clock clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  lappend comparator -reference_pin [get_ports comp_clk]
}

# SoC side, launched and captured on the rising edge
set_input_delay {*}$outside -max $soc_budget $soc_inputs
set_input_delay {*}$outside -min 0.1 $soc_inputs
set_output_delay {*}$outside -max $soc_budget $soc_outputs
set_output_delay {*}$outside -min 0 $soc_outputs

# q is valid decision_time after comp_clk rises at the port, so the delay of
# comp_clk comes out of the budget of q. The comparator's SR latch holds q
# while comp_clk is low.
set_input_delay {*}$comparator -max $decision_time [get_ports q]
set_input_delay {*}$comparator -min 0 [get_ports q]

# Bottom plate drive. Each output delay leaves exactly dac_settle of the
# period after its clock edge, so a path from the falling edge that takes
# longer than 1.6 ns fails setup. The rising-edge registers (park, dither)
# get the same budget after the rising edge.
set dac_delay [expr {$clk_period - $dac_settle}]
set_output_delay {*}$outside -clock_fall -max $dac_delay $dac_ports
set_output_delay {*}$outside -clock_fall -min 0 -add_delay $dac_ports
set_output_delay {*}$outside -max $dac_delay -add_delay $dac_ports
set_output_delay {*}$outside -min 0 -add_delay $dac_ports

# Hold each edge to its own budget. Otherwise a path from one edge is also
# checked against the budget of the other edge, half a period later.
set_false_path -rise_from [get_clocks clk] -through $dac_ports -fall_to [get_clocks clk]
set_false_path -fall_from [get_clocks clk] -through $dac_ports -rise_to [get_clocks clk]

# sample combines a rising-edge and a falling-edge register, so it has the
# SoC budget after either edge.
set_output_delay {*}$outside -max $soc_budget [get_ports sample]
set_output_delay {*}$outside -min 0 -add_delay [get_ports sample]
set_output_delay {*}$outside -clock_fall -max $soc_budget -add_delay [get_ports sample]
set_output_delay {*}$outside -clock_fall -min 0 -add_delay [get_ports sample]

# comp_clk is clk gated by compare_enable. These delays are the clock gating
# checks of that gate, taken at the port: the enable must settle before the
# rising edge of clk and must not change before the falling edge.
set_output_delay {*}$comparator -max 0 [get_ports comp_clk]
set_output_delay {*}$comparator -clock_fall -min 0 -add_delay [get_ports comp_clk]

# The clock itself reaches comp_clk through the gate. That is the forwarded
# clock, not data, so leave it out of the checks above.
set_false_path -from [get_ports clk] -to [get_ports comp_clk]
