# Timing of a mapped netlist

# Read the design that the driver script names
read_liberty $library
read_verilog $netlist
link_design $top

# Constrain every port to a virtual clock
create_clock -name virtual -period $period
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]

# Report the constraints' gaps and the worst path
puts "@@ begin"
puts "@@ check_setup"
check_setup -verbose
puts "@@ report_checks"
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
puts "@@ done"
