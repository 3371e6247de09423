# Timed path arrivals

# Read the design that the driver script names
read_liberty $library
read_verilog $netlist
link_design $top

# Hold the side inputs and load the output
foreach {port level} $sides {
    set_case_analysis $level [get_ports $port]
}
set_load $load [get_ports $output]

# Disable the arcs from each tied input
#
# OpenSTA 3.1.0 merges into an output's slew the slews of arcs from pins that
# set_case_analysis holds constant, so a tied input's slower arc would set the
# slew that the next stage sees. Its change "dcalc: no slew merge for constant
# disabled arcs" came later. The case analysis stays, because it selects the
# when arc of the path's own pin.
foreach item $tied {
    lassign $item instance pin outputs
    foreach to $outputs {
        set_disable_timing -from $pin -to $to [get_cells $instance]
    }
}

# Disable every arc that the constants hold off
#
# The same merge takes the slew of an arc from the path's own pin whose when
# is false under the tied levels, so every such edge is disabled as well. The
# count is printed for the check to read and show. Note that get_timing_edges
# returns one list for each instance.
set disabled 0
foreach edge [concat {*}[get_timing_edges -of_objects [get_cells *]]] {
    if {[$edge is_disabled_constant]} {
        set_disable_timing $edge
        incr disabled
    }
}

# Report the unclocked path of each slew and input edge
#
# The input port has no clock, so its arrival is 0 and the path end's data
# arrival time is the path delay. It is printed in seconds at full precision.
puts "@@ begin"
puts "@@ disabled $disabled"
foreach slew $slews {
    set_input_transition $slew [get_ports $input]
    foreach edge {rise fall} {
        set ends [find_timing_paths -unconstrained -${edge}_from [get_ports $input] -to [get_ports $output] \
                      -path_delay max -group_path_count 2 -endpoint_path_count 2]
        puts "@@ path $slew $edge [llength $ends]"
        foreach end $ends {
            foreach point [get_property $end points] {
                puts "@@ pin [get_full_name [get_property $point pin]] [$point edge] [$point arrival]"
            }
            puts "@@ arrival $slew $edge [$end end_transition] [$end data_arrival_time]"
        }
    }
}
puts "@@ done"
