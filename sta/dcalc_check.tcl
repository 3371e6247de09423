# Off-grid dcalc check

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

namespace eval geknee::dcalc {
    variable tolerance 1e-6
    variable digits 8
    variable kinds {^ {cell_rise rise_transition} v {cell_fall fall_transition}}
}

# Plan the points of every arc, cell by cell
proc geknee::dcalc::plan {library} {
    set plans {}
    dict for {cell data} [dict get $library cells] {
        set inputs {}
        set outputs {}
        dict for {pin attributes} [dict get $data pins] {
            set direction [expr {[dict exists $attributes direction] ? [dict get $attributes direction] : ""}]
            switch -- $direction {
                input {lappend inputs $pin}
                output {lappend outputs $pin}
                default {error "cell $cell pin $pin has direction \"$direction\", which the check cannot drive"}
            }
        }
        set checks {}
        foreach arc [dict get $data timing] {
            set name "$cell [dict get $arc pin]->[dict get $arc output] when \"[dict get $arc when]\""
            if {[dict size [dict get $arc tables]] == 0} {
                error "$name has no tables"
            }
            set literals [Literals [dict get $arc when]]
            if {[dict exists $literals [dict get $arc pin]]} {
                error "$name ties its own related pin"
            }

            # Take the points from the first table of the arc
            set table [lindex [dict values [dict get $arc tables]] 0]
            set slews [Points [dict get $table index_1]]
            set loads [Points [dict get $table index_2]]
            foreach label {inside last above below} slew $slews load $loads {
                lappend checks [dict create arc $name pin [dict get $arc pin] \
                    output [dict get $arc output] literals $literals label $label \
                    slew $slew load $load tables [dict get $arc tables]]
            }
        }
        if {[llength $checks] > 0} {
            lappend plans [dict create cell $cell inputs $inputs outputs $outputs checks $checks]
        }
    }
    return $plans
}

# Choose axis values off the grid: inside, in the last interval, above and below
proc geknee::dcalc::Points {axis} {
    set size [llength $axis]
    if {$size == 1} {
        set value [lindex $axis 0]
        set points [list [expr {$value * 1.37}] [expr {$value * 0.71}] \
                        [expr {$value * 1.9}] [expr {$value * 0.5}]]
    } else {
        set k [expr {($size - 2) / 2}]
        set low [lindex $axis $k]
        set high [lindex $axis $k+1]
        set last_low [lindex $axis end-1]
        set last_high [lindex $axis end]
        set points [list [expr {$low + 0.37 * ($high - $low)}] \
                        [expr {$last_low + 0.58 * ($last_high - $last_low)}] \
                        [expr {$last_high + 0.2 * ($last_high - $last_low)}] \
                        [expr {[lindex $axis 0] * 0.5}]]
    }

    # Round to what the script passes to OpenSTA, and keep off the breakpoints
    set rounded {}
    foreach point $points {
        set point [format %.6g $point]
        foreach breakpoint $axis {
            if {$point == $breakpoint} {
                error "point $point falls on a breakpoint"
            }
        }
        lappend rounded $point
    }
    return $rounded
}

# Read a when condition as side-input constants
proc geknee::dcalc::Literals {expression} {
    set text [string map {( {} ) {} * & " " {}} $expression]
    if {$text eq {}} {
        return {}
    }
    if {[regexp {[|+^]} $text]} {
        error "when \"$expression\" is not a conjunction, so its side inputs cannot be tied"
    }
    set literals {}
    foreach term [split $text &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> negation pin]} {
            error "when \"$expression\" holds \"$term\", which is not a pin or its negation"
        }
        set value [expr {$negation eq {} ? 1 : 0}]
        if {[dict exists $literals $pin] && [dict get $literals $pin] != $value} {
            error "when \"$expression\" ties $pin both ways"
        }
        dict set literals $pin $value
    }
    return $literals
}

# Write a netlist with one instance of the cell
proc geknee::dcalc::netlist {plan} {
    set ports [concat [dict get $plan inputs] [dict get $plan outputs]]
    set lines [list "module dcalc_top ([join $ports {, }]);"]
    foreach pin [dict get $plan inputs] {
        lappend lines "  input $pin;"
    }
    foreach pin [dict get $plan outputs] {
        lappend lines "  output $pin;"
    }
    set connections {}
    foreach pin $ports {
        lappend connections ".$pin\($pin\)"
    }
    lappend lines "  [dict get $plan cell] u1 ([join $connections {, }]);" endmodule
    return [join $lines \n]\n
}

# Write the OpenSTA script for one cell
proc geknee::dcalc::script {plan library_file netlist_file} {
    variable digits
    set lines [list "read_liberty [list $library_file]" \
                   "read_verilog [list $netlist_file]" \
                   "link_design dcalc_top" \
                   "puts {@@ begin}"]
    set tied {}
    set number 0
    foreach check [dict get $plan checks] {
        incr number
        set pin [dict get $check pin]
        set output [dict get $check output]

        # Tie the side inputs to the arc's state, and free the rest
        foreach input [dict get $plan inputs] {
            set wanted {}
            if {[dict exists $check literals $input]} {
                set wanted [dict get $check literals $input]
            }
            set current {}
            if {[dict exists $tied $input]} {
                set current [dict get $tied $input]
            }
            if {$wanted eq $current} {
                continue
            }
            if {$wanted eq {}} {
                lappend lines "unset_case_analysis \[get_ports $input\]"
                dict unset tied $input
            } else {
                lappend lines "set_case_analysis $wanted \[get_ports $input\]"
                dict set tied $input $wanted
            }
        }

        # List the edges in the order report_dcalc visits them, then report
        lappend lines \
            "set_input_transition [dict get $check slew] \[get_ports $pin\]" \
            "set_load [dict get $check load] \[get_ports $output\]" \
            "puts {@@ point $number}" \
            "foreach from_vertex \[\[get_pins u1/$pin\] vertices\] \{" \
            "    foreach to_vertex \[\[get_pins u1/$output\] vertices\] \{" \
            "        set iterator \[\$from_vertex out_edge_iterator\]" \
            "        while \{\[\$iterator has_next\]\} \{" \
            "            set edge \[\$iterator next\]" \
            "            if \{\[\$edge to\] == \$to_vertex\} \{" \
            "                puts \"@@ edge \[\$edge cond\]\"" \
            "            \}" \
            "        \}" \
            "        \$iterator finish" \
            "    \}" \
            "\}" \
            "report_dcalc -from u1/$pin -to u1/$output -digits $digits" \
            "puts {@@ end}"
    }
    lappend lines "puts {@@ done}"
    return [join $lines \n]\n
}

# Compare OpenSTA's table values with the Tcl interpolator
proc geknee::dcalc::evaluate {plan output} {
    variable kinds
    if {[string trim $output] eq {}} {
        error "OpenSTA printed nothing"
    }
    set checks [dict get $plan checks]
    set judged 0
    set failures {}
    set compared 0
    set worst 0.0
    set worst_at {}
    set state before
    set line_number 0
    foreach line [split $output \n] {
        incr line_number
        set line [string trimright $line]
        if {$state eq "before"} {
            if {$line eq "@@ begin"} {
                set state between
                continue
            }
            error "unparsed line $line_number before the first report: $line"
        }
        if {[regexp {^@@ point (\d+)$} $line -> number]} {
            set check [lindex $checks $number-1]
            set edges {}
            set blocks {}
            set state point
            continue
        }
        if {$state ne "point"} {
            if {$line eq "@@ done"} {
                set state done
                continue
            }
            if {$line eq {}} {
                continue
            }
            error "unparsed line $line_number outside a report: $line"
        }

        # Read one report_dcalc listing
        if {[regexp {^@@ edge ?(.*)$} $line -> condition]} {
            lappend edges $condition
        } elseif {[regexp {^Library: } $line]} {
            lappend blocks {}
        } elseif {[regexp {^(Cell|Arc sense|Arc type): } $line]} {
        } elseif {[regexp {^\S+ ([\^v]) -> \S+ ([\^v])$} $line -> from_edge to_edge]} {
            set transition $to_edge
            set axes {}
        } elseif {[regexp {^------- (\S+) = (\S+)$} $line -> variable value]} {
            set axes [list $variable $value]
        } elseif {[regexp {^\|       (\S+) = (\S+)$} $line -> variable value]} {
            lappend axes $variable $value
        } elseif {[regexp {^Table value = (\S+)$} $line -> value]} {
            set table_value $value
        } elseif {[regexp {^(Delay|Slew) = \S+$} $line -> quantity]} {
            if {![info exists table_value] || ![info exists transition] || [llength $blocks] == 0} {
                error "unparsed line $line_number, $quantity without a table value: $line"
            }
            set kind [lindex [dict get $kinds $transition] [expr {$quantity eq "Slew"}]]
            set block [lindex $blocks end]
            dict set block $kind [list $table_value $axes]
            lset blocks end $block
            unset table_value
        } elseif {$line eq "@@ end"} {
            set state between
            incr judged
            set result [Judge $check $edges $blocks]
            incr compared [dict get $result compared]
            lappend failures {*}[dict get $result failures]
            if {[dict get $result worst] > $worst} {
                set worst [dict get $result worst]
                set worst_at [dict get $result worst_at]
            }
        } elseif {[regexp {^(P = |PVT scale factor = |Driver waveform slew = |Negative slew clipped to 0.0$|\.+$|v +-+$|\| +-?[0-9.]+( +-?[0-9.]+)?$|-?[0-9.]+ \| -?[0-9.]+( +-?[0-9.]+)?$|$)} $line]} {
        } else {
            error "unparsed line $line_number: $line"
        }
    }
    if {$state ne "done"} {
        error "the OpenSTA output ends early"
    }
    if {$judged != [llength $checks] && $judged > 0} {
        error "OpenSTA reported $judged of [llength $checks] points"
    }
    if {$compared == 0 && [llength $failures] == 0} {
        error "no table values found for [dict get $plan cell]"
    }
    return [dict create compared $compared failures $failures worst $worst worst_at $worst_at]
}

# Judge one point of one arc
proc geknee::dcalc::Judge {check edges blocks} {
    variable tolerance
    set name "[dict get $check arc] at the [dict get $check label] point ([dict get $check slew] ns, [dict get $check load] pF)"
    if {[llength $edges] != [llength $blocks]} {
        error "$name: [llength $edges] edges but [llength $blocks] report_dcalc blocks"
    }

    # Find the edge whose condition is the arc's state
    set matches {}
    foreach condition $edges block $blocks {
        if {[catch {Literals $condition} literals]} {
            continue
        }
        if {[Same $literals [dict get $check literals]]} {
            lappend matches $block
        }
    }
    if {[llength $matches] != 1} {
        return [dict create compared 0 worst 0.0 worst_at {} \
                    failures [list "$name: [llength $matches] OpenSTA edges match the when condition"]]
    }
    set block [lindex $matches 0]

    # Compare every table of the arc
    set failures {}
    set compared 0
    set worst 0.0
    set worst_at {}
    dict for {kind table} [dict get $check tables] {
        if {![dict exists $block $kind]} {
            lappend failures "$name: report_dcalc gives no $kind"
            continue
        }
        lassign [dict get $block $kind] reported axes
        set expected [geknee::table::lookup [dict get $table index_1] [dict get $table index_2] \
                          [dict get $table values] [dict get $check slew] [dict get $check load]]
        set difference [expr {abs($reported - $expected)}]
        incr compared
        if {$difference > $worst} {
            set worst $difference
            set worst_at "$name $kind"
        }
        set problems {}
        if {$difference > $tolerance} {
            lappend problems [format "OpenSTA %s ns, Tcl %.8f ns, difference %.3g ns" \
                                  $reported $expected $difference]
        }
        if {[lindex $axes 0] ne "input_net_transition" || [lindex $axes 2] ne "total_output_net_capacitance"} {
            lappend problems "OpenSTA indexes the table by [lindex $axes 0] and [lindex $axes 2]"
        } elseif {abs([lindex $axes 1] - [dict get $check slew]) > $tolerance
                  || abs([lindex $axes 3] - [dict get $check load]) > $tolerance} {
            lappend problems "OpenSTA used slew [lindex $axes 1] and load [lindex $axes 3]"
        }
        if {[llength $problems] > 0} {
            lappend failures "$name $kind: [join $problems {, and }]"
        }
    }
    return [dict create compared $compared worst $worst worst_at $worst_at failures $failures]
}

# Compare two sets of side-input constants
proc geknee::dcalc::Same {first second} {
    if {[dict size $first] != [dict size $second]} {
        return 0
    }
    dict for {pin value} $first {
        if {![dict exists $second $pin] || [dict get $second $pin] != $value} {
            return 0
        }
    }
    return 1
}

# Check a whole library
proc geknee::dcalc::main {arguments} {
    variable tolerance
    variable digits
    fconfigure stdout -buffering line
    if {[llength $arguments] != 1} {
        CannotRun "give it one library file, as in tclsh sta/dcalc_check.tcl LIBRARY, not [llength $arguments] arguments"
    }
    set library_file [file normalize [lindex $arguments 0]]
    if {![file isfile $library_file]} {
        CannotRun "$library_file is missing"
    }
    if {![file readable $library_file]} {
        CannotRun "$library_file cannot be read"
    }
    if {[auto_execok sta] eq {}} {
        CannotRun "sta is not on the PATH"
    }
    if {[catch {geknee::liberty::read $library_file} library]} {
        Fail $library
    }

    # Require the units that set_input_transition and set_load assume
    set header [dict get $library header]
    foreach {key wanted} {time_unit 1ns} {
        if {![dict exists $header $key] || [dict get $header $key] ne $wanted} {
            Fail "$key must be $wanted"
        }
    }
    if {![dict exists $header capacitive_load_unit]
        || [lindex [dict get $header capacitive_load_unit] 0] != 1
        || [string tolower [lindex [dict get $header capacitive_load_unit] 1]] ne "pf"} {
        Fail "capacitive_load_unit must be 1 pf"
    }
    if {[catch {plan $library} plans]} {
        Fail $plans
    }
    if {[llength $plans] == 0} {
        Fail "no timing arcs in $library_file"
    }
    puts "dcalc: $library_file, every arc of [llength $plans] cells, 4 points each, report_dcalc -digits $digits"

    # Run OpenSTA cell by cell
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] geknee_dcalc_[pid]]
    file delete -force $folder
    file mkdir $folder
    set failures {}
    set compared 0
    set arcs 0
    set worst 0.0
    set worst_at {}
    foreach plan $plans {
        set cell [dict get $plan cell]
        set netlist_file [file join $folder $cell.v]
        set script_file [file join $folder $cell.tcl]
        set log_file [file join $folder $cell.out]
        Write $netlist_file [netlist $plan]
        Write $script_file [script $plan $library_file $netlist_file]
        if {[catch {geknee::run_sta $script_file $log_file} output]} {
            CannotRun "$cell: $output (files kept in $folder)"
        }
        if {[catch {evaluate $plan $output} result]} {
            CannotRun "$cell: $result (OpenSTA output in $log_file)"
        }
        set count [expr {[llength [dict get $plan checks]] / 4}]
        incr arcs $count
        incr compared [dict get $result compared]
        lappend failures {*}[dict get $result failures]
        if {[dict get $result worst] > $worst} {
            set worst [dict get $result worst]
            set worst_at [dict get $result worst_at]
        }
        puts [format "dcalc: %s, %d arcs, %d values, worst difference %.3g ns, %d disagree" \
                  $cell $count [dict get $result compared] [dict get $result worst] \
                  [llength [dict get $result failures]]]
    }

    # Summarise
    foreach failure [lrange $failures 0 19] {
        puts "dcalc: FAIL $failure"
    }
    if {[llength $failures] > 20} {
        puts "dcalc: FAIL ... [expr {[llength $failures] - 20}] more disagreements not printed"
    }
    if {[llength $failures] > 0} {
        puts [format "dcalc: FAIL %d disagreements over %d compared values, tolerance %g ns (files kept in %s)" \
                  [llength $failures] $compared $tolerance $folder]
        exit 1
    }
    file delete -force $folder
    puts [format "dcalc: PASS %d values on %d arcs agree within %g ns, worst %.3g ns at %s" \
              $compared $arcs $tolerance $worst $worst_at]
}

# Stop with a failure line
proc geknee::dcalc::Fail {message} {
    puts "dcalc: FAIL $message"
    exit 1
}

# Stop in one line when the check cannot run, which is no verdict
proc geknee::dcalc::CannotRun {reason} {
    puts stderr "geknee: check dcalc cannot run: $reason"
    exit 1
}

# Write a generated file
proc geknee::dcalc::Write {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Run only when called as a script, so the suite can load the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    geknee::dcalc::main $argv
}
