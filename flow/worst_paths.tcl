# Worst path of each kind in the routed controller at one corner

source [file join [file dirname [info script]] routed_design.tcl]

set dac_ports [get_ports {hi[*] lo[*]}]
set register_clocks [all_registers -clock_pins]
set register_inputs [all_registers -data_pins]

# name, path delay and the path selection of each check
set checks [list \
  [list "hi, lo from the falling edge, setup" max -fall_from [get_clocks clk] -to $dac_ports] \
  [list "hi, lo from the rising edge, setup" max -rise_from [get_clocks clk] -to $dac_ports] \
  [list "hi, lo, hold" min -to $dac_ports] \
  [list "q, setup" max -from [get_ports q]] \
  [list "comp_clk gate, setup" max -to [get_ports comp_clk]] \
  [list "comp_clk gate, hold" min -to [get_ports comp_clk]] \
  [list "register to register, setup" max -from $register_clocks -to $register_inputs] \
  [list "register to register, hold" min -from $register_clocks -to $register_inputs] \
  [list "code, code_fine, setup" max -to [get_ports {code[*] code_fine[*]}]] \
  [list "code, code_fine, hold" min -to [get_ports {code[*] code_fine[*]}]] \
]

# report the endpoint and slack of each
foreach check $checks {
  set selection [lassign $check name delay]
  puts "== $name"
  report_checks -path_delay $delay {*}$selection -format end -digits 3
}
