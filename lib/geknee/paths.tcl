# Timed paths

namespace eval geknee::paths {
    # Largest share by which OpenSTA's arrival may differ from ngspice's delay
    variable limit 0.10

    # Simulated time after the input ramp, in ns, as a base plus a share per stage
    variable window_base 2.0
    variable window_per_stage 1.0

    variable attributes {slews load stages}
    variable supplies {VPWR vpwr VPB vpb VGND vgnd VNB vnb}
}

# Configuration

# Read the path list in a safe interpreter; returns a dict of name -> path
proc geknee::paths::read_config {file} {
    if {![file exists $file]} {
        error "$file is missing"
    }
    set text [geknee::pool::slurp $file]

    variable defined [dict create]
    set reader [interp create -safe]
    $reader alias path geknee::paths::Define
    set status [catch {$reader eval $text} message]
    interp delete $reader
    set paths $defined
    unset defined
    if {$status} {
        error "config: $file: $message"
    }
    if {[dict size $paths] == 0} {
        error "config: $file: no path is defined"
    }
    return $paths
}

proc geknee::paths::Define {name args} {
    variable defined
    variable attributes
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "path name '$name' is not a word"
    }
    if {[dict exists $defined $name]} {
        error "path $name is defined twice"
    }
    if {[llength $args] % 2} {
        error "path $name: attributes must come in pairs"
    }
    foreach {key value} $args {
        if {$key ni $attributes} {
            error "path $name: unknown attribute '$key'"
        }
    }
    foreach key $attributes {
        if {![dict exists $args $key]} {
            error "path $name: attribute $key is missing"
        }
    }

    # Check the slews and the load
    set slews [dict get $args slews]
    if {[llength $slews] == 0} {
        error "path $name: no input slew"
    }
    foreach slew $slews {
        if {![Positive $slew]} {
            error "path $name: slew '$slew' is not a positive number of ns"
        }
    }
    if {[llength [lsort -unique -real $slews]] != [llength $slews]} {
        error "path $name: a slew is listed twice"
    }
    set load [dict get $args load]
    if {![Positive $load]} {
        error "path $name: load '$load' is not a positive number of pF"
    }

    # Check each stage's versions
    set stages [dict get $args stages]
    if {[llength $stages] == 0} {
        error "path $name: no stage"
    }
    set number 0
    foreach stage $stages {
        incr number
        if {[llength $stage] == 0} {
            error "path $name: stage $number lists no version"
        }
        foreach version $stage {
            if {$version eq "drop"} {
                continue
            }
            set side [lassign $version cell pin output]
            if {$output eq "" || [llength $side] % 2} {
                error "path $name: stage $number version '$version' is not a cell, pin, output and side levels"
            }
            foreach {other level} $side {
                if {$level ni {0 1}} {
                    error "path $name: stage $number holds $other at '$level', not 0 or 1"
                }
            }
        }
    }
    dict set defined $name [dict create name $name slews $slews load $load stages $stages]
    return
}

proc geknee::paths::Positive {text} {
    return [expr {[geknee::measure::is_number $text] && $text > 0}]
}

# Version choice

# Timing arcs of a parsed library by key, with their sense
proc geknee::paths::library_arcs {library} {
    set arcs [dict create]
    dict for {cell data} [dict get $library cells] {
        foreach group [dict get $data timing] {
            set key [geknee::check::arc_key $cell [dict get $group output] $group]
            dict set arcs $key [dict get $group sense]
        }
    }
    return $arcs
}

# Arc of one version, checked against the kit's pins
proc geknee::paths::Arc {path number version} {
    set side [lassign $version cell pin output]
    if {[catch {geknee::cell::Pins $cell [geknee::kit::subckt $cell]} pins]} {
        error "path $path stage $number: $pins"
    }
    lassign $pins inputs outputs
    if {$pin ni $inputs} {
        error "path $path stage $number: $pin is not an input of $cell"
    }
    if {$output ni $outputs} {
        error "path $path stage $number: $output is not an output of $cell"
    }

    # List the side levels in the cell's input order
    set levels [dict create]
    set when {}
    foreach input $inputs {
        if {$input eq $pin} {
            continue
        }
        if {![dict exists $side $input]} {
            error "path $path stage $number: $cell input $input has no level"
        }
        set level [dict get $side $input]
        dict set levels $input $level
        lappend when [expr {$level ? $input : "!$input"}]
    }
    if {[dict size $levels] != [dict size $side]} {
        error "path $path stage $number: [join [dict keys $side]] are not exactly the side inputs of $cell"
    }
    set when [join $when &]
    set key "$cell/$pin-$output"
    if {$when ne ""} {
        append key /$when
    }
    return [dict create cell $cell pin $pin output $output outputs $outputs side $levels when $when key $key]
}

# Arcs and cells that stand on the pending list as left out of a corner's library
#
# Returns a dict from arc key or cell name to the row that leaves it out: a miss
# of the corner (misses:PROFILE:CORNER:ARC) or a cell of sign-off's liberty check.
proc geknee::paths::left_out {pending corner} {
    set listed [dict create]
    foreach line [geknee::check::lines $pending] {
        if {[string match #* [string trim $line]]} {
            continue
        }
        set key [lindex [regexp -inline {^\S+} $line] 0]
        if {[regexp {^misses:[^:]+:([^:]+):(.+)$} $key -> row_corner arc]} {
            if {$row_corner eq $corner} {
                dict set listed $arc $key
            }
        } elseif {[regexp {^[^:]+:liberty:([^/:]+)/[^/:]+/present$} $key -> cell]} {
            dict set listed $cell $key
        }
    }
    return $listed
}

# Choose the first version of every stage whose arc the library holds
#
# A version may be passed over only when its arc, or its whole cell, stands in
# listed (see left_out). Returns the path with its chosen stages (an arc dict or
# drop), the arcs it went around and a label of the version.
proc geknee::paths::plan {path arcs {listed {}}} {
    set name [dict get $path name]
    set chosen {}
    set notes {}
    set label {}
    set number 0
    foreach stage [dict get $path stages] {
        incr number

        # Check every version against the kit before choosing one
        set versions [lmap version $stage {expr {$version eq "drop" ? "drop" : [Arc $name $number $version]}}]
        set choice ""
        set passed {}
        set position 0
        foreach arc $versions {
            incr position
            if {$arc eq "drop"} {
                set choice drop
                break
            }
            set key [dict get $arc key]
            if {[dict exists $arcs $key]} {
                set sense [dict get $arcs $key]
                if {$sense ni {positive_unate negative_unate}} {
                    error "path $name stage $number: $key has timing sense '$sense', so the output edge is unknown"
                }
                dict set arc sense $sense
                set choice $arc
                break
            }

            # Go around only an arc that the list leaves out
            if {[dict exists $listed $key]} {
                set row [dict get $listed $key]
            } elseif {[dict exists $listed [dict get $arc cell]]} {
                set row [dict get $listed [dict get $arc cell]]
            } else {
                error "path $name stage $number: the library lacks $key, and no pending row leaves it out as a miss or its cell as absent"
            }
            lappend passed [list $key $row]
        }
        if {$choice eq ""} {
            error "path $name: no version is complete, because the library holds none of [join [lmap item $passed {lindex $item 0}] {, }] for stage $number"
        }
        foreach item $passed {
            lassign $item key row
            if {$choice eq "drop"} {
                lappend notes "path $name stage $number goes around $key, left out by $row, so the stage is dropped and its input drives the next stage directly"
            } else {
                lappend notes "path $name stage $number goes around $key, left out by $row, and times [dict get $choice key]"
            }
        }
        if {$position > 1} {
            if {$choice eq "drop"} {
                lappend label "stage $number dropped"
            } elseif {[dict get $choice when] ne ""} {
                lappend label "stage $number [dict get $choice when]"
            } else {
                lappend label "stage $number [dict get $choice key]"
            }
        }
        lappend chosen $choice
    }
    if {[lsearch -exact -all -not $chosen drop] eq ""} {
        error "path $name: no version is complete, because every stage is dropped"
    }
    if {[llength $label] == 0} {
        set label [list "as listed"]
    }
    return [dict merge $path [dict create chosen $chosen notes $notes version [join $label {, }]]]
}

# Active stages of a plan, each with its number
proc geknee::paths::Active {plan} {
    set stages {}
    set number 0
    foreach choice [dict get $plan chosen] {
        incr number
        if {$choice ne "drop"} {
            lappend stages [dict merge $choice [dict create number $number]]
        }
    }
    return $stages
}

# Whether the path inverts its input edge
proc geknee::paths::Inverts {plan} {
    set inverts 0
    foreach stage [Active $plan] {
        if {[dict get $stage sense] eq "negative_unate"} {
            set inverts [expr {!$inverts}]
        }
    }
    return $inverts
}

# SPICE deck

# Write the ngspice deck of a plan, which runs every slew and both input edges
proc geknee::paths::deck {plan corner} {
    variable supplies
    variable window_base
    variable window_per_stage
    set corner_info [geknee::config::corner $corner]
    set vdd [dict get $corner_info vdd]
    set header [geknee::kit::header [dict get $corner_info liberty]]
    set stages [Active $plan]

    # Chain the stages at transistor level
    set cells {}
    set sides {}
    set lines {}
    set node in
    set count [llength $stages]
    set index 0
    foreach stage $stages {
        incr index
        set cell [dict get $stage cell]
        set number [dict get $stage number]
        if {$cell ni $cells} {
            lappend cells $cell
        }
        set next [expr {$index == $count ? "out" : "n$number"}]
        set ports {}
        foreach port [dict get [geknee::kit::subckt $cell] ports] {
            if {[dict exists $supplies $port]} {
                lappend ports [dict get $supplies $port]
            } elseif {$port eq [dict get $stage pin]} {
                lappend ports $node
            } elseif {$port eq [dict get $stage output]} {
                lappend ports $next
            } elseif {[dict exists $stage side $port]} {
                set side_node [string tolower "s${number}_$port"]
                lappend ports $side_node
                lappend sides "v$side_node $side_node 0 [expr {[dict get $stage side $port] ? $vdd : 0}]"
            } else {
                lappend ports [string tolower "x${number}_$port"]
            }
        }
        lappend lines "x$number $ports $cell"
        set node $next
    }
    set subckts [lmap cell [lrange $cells 1 end] {string trimright [dict get [geknee::kit::subckt $cell] text]}]

    # Thresholds from the shipped header
    foreach name {slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
                  slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
                  input_threshold_pct_rise output_threshold_pct_rise output_threshold_pct_fall} {
        set $name [expr {[dict get $header $name] / 100.0}]
    }
    set span [expr {$slew_upper_threshold_pct_rise - $slew_lower_threshold_pct_rise}]
    if {abs($span - ($slew_upper_threshold_pct_fall - $slew_lower_threshold_pct_fall)) > 1e-9} {
        error "rise and fall slew thresholds span different shares of the swing"
    }
    if {[dict get $header input_threshold_pct_rise] != [dict get $header input_threshold_pct_fall]} {
        error "input thresholds differ for rise and fall"
    }
    set ramp_scale [geknee::deck::num [expr {[dict get $header slew_derate_from_library] / $span}]]

    # Repeat a lone slew, because compose makes a scalar of one value
    set slews [lmap slew [dict get $plan slews] {geknee::deck::num [expr {$slew * 1e-9}]}]
    if {[llength $slews] == 1} {
        lappend slews [lindex $slews 0]
    }

    # Measure the edge that each input edge gives at the output
    set inverts [Inverts $plan]
    set out_rise [expr {$inverts ? "fall" : "rise"}]
    set out_fall [expr {$inverts ? "rise" : "fall"}]
    set window [expr {($window_base + $window_per_stage * $count) * 1e-9}]

    return [string map [list \
        @PATH@ [dict get $plan name] @VERSION@ [dict get $plan version] \
        @PREAMBLE@ [geknee::deck::preamble $corner [lindex $cells 0]] \
        @SUBCKTS@ [join $subckts \n] \
        @VDD@ $vdd @SIDES@ [join $sides \n] @STAGES@ [join $lines \n] \
        @INNODE@ in @OUTNODE@ out @LOAD@ [geknee::deck::num [dict get $plan load]]p \
        @SLEWS@ [join $slews] @COUNT@ [llength [dict get $plan slews]] \
        @WINDOW@ [geknee::deck::num $window] \
        @IN_TH@ $input_threshold_pct_rise \
        @OUT_TH_RISE@ $output_threshold_pct_rise @OUT_TH_FALL@ $output_threshold_pct_fall \
        @LOW_RISE@ $slew_lower_threshold_pct_rise @HIGH_RISE@ $slew_upper_threshold_pct_rise \
        @LOW_FALL@ $slew_lower_threshold_pct_fall @HIGH_FALL@ $slew_upper_threshold_pct_fall \
        @RAMP_SCALE@ $ramp_scale \
        @TSTEP@ $geknee::deck::tstep @TMAX@ $geknee::deck::tmax \
        @FINAL_RISE@ [expr {$inverts ? 0 : $vdd}] @FINAL_FALL@ [expr {$inverts ? $vdd : 0}] \
        @MEAS_RISE@ [geknee::deck::measure_block rise $out_rise in out] \
        @MEAS_FALL@ [geknee::deck::measure_block fall $out_fall in out]] \
        [geknee::deck::read_template path.sp]]
}

# Read a path deck's output: a dict of {slew edge} -> {delay transition} in ns
#
# Fails unless every slew has exactly one settled, numeric line per input edge,
# so that the pool can use it as the check of a run.
proc geknee::paths::parse_spice {deck slews output} {
    set read [geknee::measure::edges $output [lmap slew $slews {string cat "slew " $slew " ns"}] $deck]
    set problems [dict get $read failures]
    set values [dict create]
    dict for {place pair} [dict get $read edges] {
        lassign [split $place ,] index edge
        lassign $pair delay transition
        set slew [lindex $slews $index]
        if {$transition <= 0} {
            lappend problems "$deck: slew $slew ns $edge edge has an output transition of $transition s"
            continue
        }
        dict set values [list $slew $edge] [list [expr {$delay * 1e9}] [expr {$transition * 1e9}]]
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $values
}

# Run decks through the pool, each with the parse that must accept its output
proc geknee::paths::run_decks {decks checks} {
    return [geknee::pool::run $decks $checks -label "timed-path decks"]
}

# OpenSTA

# Write the netlist of a plan's active stages
proc geknee::paths::netlist {plan} {
    set stages [Active $plan]
    set ports {path_in}
    set connections {}
    set wires {}
    set node path_in
    set count [llength $stages]
    set index 0
    foreach stage $stages {
        incr index
        set number [dict get $stage number]
        set next [expr {$index == $count ? "path_out" : "n$number"}]
        if {$next ne "path_out"} {
            lappend wires $next
        }
        set pins [list ".[dict get $stage pin]($node)" ".[dict get $stage output]($next)"]
        dict for {pin level} [dict get $stage side] {
            lappend ports s${number}_$pin
            lappend pins ".$pin\(s${number}_$pin\)"
        }
        lappend connections "  [dict get $stage cell] u$number ([join $pins {, }]);"
        set node $next
    }
    lappend ports path_out
    set lines [list "module path_top ([join $ports {, }]);"]
    foreach port [lrange $ports 0 end-1] {
        lappend lines "  input $port;"
    }
    lappend lines "  output path_out;"
    foreach wire $wires {
        lappend lines "  wire $wire;"
    }
    lappend lines {*}$connections endmodule
    return [join $lines \n]\n
}

# Write the script that sets the variables of sta/paths.tcl and runs it
proc geknee::paths::driver {plan library netlist} {
    set sides {}
    set tied {}
    foreach stage [Active $plan] {
        set number [dict get $stage number]
        dict for {pin level} [dict get $stage side] {
            lappend sides s${number}_$pin $level
            lappend tied [list u$number $pin [dict get $stage outputs]]
        }
    }
    set lines [list \
        [list set library $library] \
        [list set netlist $netlist] \
        [list set top path_top] \
        [list set input path_in] \
        [list set output path_out] \
        [list set load [dict get $plan load]] \
        [list set slews [dict get $plan slews]] \
        [list set sides $sides] \
        [list set tied $tied] \
        [list source [geknee::path sta paths.tcl]]]
    return [join $lines \n]\n
}

# Pins that the timed path must pass, from input port to output port
proc geknee::paths::Pins {plan} {
    set pins {path_in}
    foreach stage [Active $plan] {
        set instance u[dict get $stage number]
        lappend pins $instance/[dict get $stage pin] $instance/[dict get $stage output]
    }
    lappend pins path_out
    return $pins
}

# Read the arrivals that sta/paths.tcl printed: a dict of {slew edge} -> ns
#
# The count of edges that the script disabled is put in the caller's variable
# named by count, when one is given.
proc geknee::paths::parse_sta {plan output {count ""}} {
    if {$count ne ""} {
        upvar 1 $count disabled
    }
    set name [dict get $plan name]
    set expected [Pins $plan]
    set inverts [Inverts $plan]
    set slews [dict get $plan slews]
    set arrivals [dict create]
    set state before
    set number 0
    foreach line [split $output \n] {
        incr number
        set where "path $name, OpenSTA line $number"
        if {$state eq "before"} {
            if {$line ne "@@ begin"} {
                error "$where is unparsed: $line"
            }
            set state begun
        } elseif {$state eq "begun"} {
            if {![regexp {^@@ disabled (\d+)$} $line -> disabled]} {
                error "$where is not the count of disabled edges: $line"
            }
            set state between
        } elseif {$state eq "done"} {
            if {$line ne ""} {
                error "$where is unparsed: $line"
            }
        } elseif {$line eq "@@ done"} {
            if {$state ne "between"} {
                error "$where ends a report that has no arrival"
            }
            set state done
        } elseif {[regexp {^@@ path (\S+) (rise|fall) (\d+)$} $line -> slew edge paths]} {
            if {$state ne "between"} {
                error "$where starts a report inside another"
            }
            if {$slew ni $slews} {
                error "$where reports slew $slew, which the path does not list"
            }
            if {[dict exists $arrivals [list $slew $edge]]} {
                error "$where reports $slew ns $edge twice"
            }
            if {$paths != 1} {
                error "path $name: OpenSTA found $paths timed paths from the input at $slew ns $edge, not one"
            }
            set point [list $slew $edge]
            set pins {}
            set state path
        } elseif {[regexp {^@@ pin (\S+) ([\^v]) (\S+)$} $line -> pin transition arrival]} {
            if {$state ne "path" || ![geknee::measure::is_number $arrival]} {
                error "$where is unparsed: $line"
            }
            lappend pins [list $pin $transition $arrival]
        } elseif {[regexp {^@@ arrival (\S+) (rise|fall) ([\^v]) (\S+)$} $line -> slew edge transition arrival]} {
            if {$state ne "path" || [list $slew $edge] ne $point} {
                error "$where is unparsed: $line"
            }
            if {![geknee::measure::is_number $arrival]} {
                error "path $name: OpenSTA's arrival at $slew ns $edge is not a number: $arrival"
            }
            set names [lmap item $pins {lindex $item 0}]
            if {$names ne $expected} {
                error "path $name: OpenSTA timed $slew ns $edge through [join $names { }], not [join $expected { }]"
            }
            set start [expr {$edge eq "rise" ? "^" : "v"}]
            if {[lindex $pins 0 1] ne $start || [lindex $pins 0 2] != 0} {
                error "path $name: OpenSTA starts the $slew ns $edge path with [lindex $pins 0 1] at [lindex $pins 0 2] s, not $start at 0"
            }
            set wanted [expr {($edge eq "rise") != $inverts ? "^" : "v"}]
            if {$transition ne $wanted || [lindex $pins end 1] ne $wanted} {
                error "path $name: OpenSTA ends the $slew ns $edge path with $transition, not $wanted"
            }
            dict set arrivals $point [expr {$arrival * 1e9}]
            set state between
        } else {
            error "$where is unparsed: $line"
        }
    }
    if {$state ne "done"} {
        error "path $name: the OpenSTA output ends early"
    }
    foreach slew $slews {
        foreach edge {rise fall} {
            if {![dict exists $arrivals [list $slew $edge]]} {
                error "path $name: OpenSTA gives no arrival at $slew ns $edge"
            }
        }
    }
    return $arrivals
}

# Comparison

# Judge rows {path version slew edge spice sta} against the limit
proc geknee::paths::compare {rows} {
    variable limit
    set judged {}
    set failures {}
    set worst -1
    set worst_row {}
    foreach row $rows {
        set spice [dict get $row spice]
        set sta [dict get $row sta]
        set point "[dict get $row path] at [dict get $row slew] ns, [dict get $row edge]"
        if {$spice == 0} {
            error "$point: ngspice gives a delay of 0"
        }
        set share [expr {abs($sta - $spice) / abs($spice)}]
        dict set row error $share
        lappend judged $row
        if {$share > $worst} {
            set worst $share
            set worst_row $row
        }
        if {$share > $limit} {
            lappend failures [format "%s: ngspice %.4f ns, OpenSTA %.4f ns (%.2f%%)" $point $spice $sta [expr {$share * 100}]]
        }
    }
    return [dict create rows $judged failures $failures worst $worst worst_row $worst_row]
}

# Lay out the rows as a table
proc geknee::paths::table {rows} {
    set width [string length "version"]
    foreach row $rows {
        set width [expr {max($width, [string length [dict get $row version]])}]
    }
    set format "%-12s %-${width}s %9s %-5s %12s %12s %9s"
    set lines [list [format $format path version "slew (ns)" edge "ngspice (ns)" "OpenSTA (ns)" "error (%)"]]
    foreach row $rows {
        lappend lines [format $format [dict get $row path] [dict get $row version] [dict get $row slew] \
            [dict get $row edge] [format %.4f [dict get $row spice]] [format %.4f [dict get $row sta]] \
            [format %.2f [expr {[dict get $row error] * 100}]]]
    }
    return $lines
}

# Check

# Time every listed path in OpenSTA and ngspice and hold them to the limit
proc geknee::paths::check_files {library config corner folder pending} {
    variable limit
    if {![file exists $library]} {
        error "$library is missing"
    }
    set paths [read_config $config]
    set listed [left_out $pending $corner]
    set parsed [geknee::liberty::read $library]

    # Require the units that set_input_transition and set_load take
    set header [dict get $parsed header]
    if {![dict exists $header time_unit] || [dict get $header time_unit] ne "1ns"} {
        error "$library: time_unit must be 1ns"
    }
    if {![dict exists $header capacitive_load_unit]
        || [lindex [dict get $header capacitive_load_unit] 0] != 1
        || [string tolower [lindex [dict get $header capacitive_load_unit] 1]] ne "pf"} {
        error "$library: capacitive_load_unit must be 1 pf"
    }
    if {[dict exists $header default_wire_load]} {
        error "$library: the paths are timed without a wire load, but the library sets default_wire_load"
    }

    # Require the thresholds that the decks measure at, which come from the shipped header
    set shipped [geknee::kit::header [dict get [geknee::config::corner $corner] liberty]]
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
                  output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                  slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        if {![dict exists $header $name] || ![geknee::measure::is_number [dict get $header $name]]
            || [dict get $header $name] != [dict get $shipped $name]} {
            error "$library: $name must be [dict get $shipped $name], as in the shipped header that the decks use"
        }
    }

    # Choose the versions
    set arcs [library_arcs $parsed]
    set plans {}
    dict for {name path} $paths {
        set plan [plan $path $arcs $listed]
        foreach note [dict get $plan notes] {
            Say $note
        }
        lappend plans $plan
    }

    # Time the paths in OpenSTA
    file mkdir $folder
    set arrivals [dict create]
    foreach plan $plans {
        set name [dict get $plan name]
        set netlist [file join $folder $name.v]
        set script [file join $folder $name.tcl]
        Write $netlist [netlist $plan]
        Write $script [driver $plan [file normalize $library] $netlist]
        Say "OpenSTA on $name ($script)"
        dict set arrivals $name [parse_sta $plan [geknee::run_sta $script] disabled]
        Say "OpenSTA on $name disabled $disabled edge(s) that the tied levels hold off"
    }

    # Simulate the paths in ngspice
    set decks {}
    set checks {}
    foreach plan $plans {
        set name [dict get $plan name]
        lappend decks [deck $plan $corner]
        lappend checks [list geknee::paths::parse_spice "path $name deck" [dict get $plan slews]]
    }
    Say "ngspice on [llength $decks] path deck(s)"
    set outputs [run_decks $decks $checks]

    # Compare and print every row
    set rows {}
    foreach plan $plans output $outputs check $checks {
        set name [dict get $plan name]
        set delays [{*}$check $output]
        foreach slew [dict get $plan slews] {
            foreach edge {rise fall} {
                lappend rows [dict create path $name version [dict get $plan version] slew $slew edge $edge \
                    spice [lindex [dict get $delays [list $slew $edge]] 0] \
                    sta [dict get $arrivals $name [list $slew $edge]]]
            }
        }
    }
    set result [compare $rows]
    foreach line [table [dict get $result rows]] {
        Say $line
    }
    set failures [dict get $result failures]
    if {[llength $failures]} {
        error "[llength $failures] of [llength $rows] point(s) over [format %g [expr {$limit * 100}]]%:\n[join $failures \n]"
    }
    set worst [dict get $result worst_row]
    return [format "%d path(s), %d point(s) within %g%%, worst %.2f%% (%s at %s ns, %s)" \
        [llength $plans] [llength $rows] [expr {$limit * 100}] [expr {[dict get $result worst] * 100}] \
        [dict get $worst path] [dict get $worst slew] [dict get $worst edge]]
}

proc geknee::paths::check {profile corner pending} {
    set out [geknee::flow::out_dir $profile $corner]
    set folder [file join [file dirname [file dirname $out]] paths $corner]
    return [check_files [geknee::flow::library $profile $corner] [geknee::path config paths.tcl] $corner $folder $pending]
}

proc geknee::paths::Say {text} {
    puts "paths: $text"
    flush stdout
}

proc geknee::paths::Write {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}
