# Measurement parsing

namespace eval geknee::measure {}

# Test a field for a finite number
proc geknee::measure::is_number {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    return [expr {![string match -nocase *nan* $text] && ![string match -nocase *inf* $text]}]
}

# Parse an arc deck's output into the four tables' values at each point
#
# points is the deck's point list {slew load}; sense is the arc's timing_sense.
# Returns a dict: values (point -> dict cell_rise cell_fall rise_transition
# fall_transition, in ns) and failures (one message a failed point).
proc geknee::measure::parse_arc {output points sense derate deck} {
    if {$sense ni {positive_unate negative_unate}} {
        error "unknown timing sense '$sense'"
    }
    if {![is_number $derate] || $derate <= 0} {
        error "slew derate '$derate' is not a positive number"
    }
    set count [llength $points]
    set seen [dict create]
    set failures {}

    # Collect the echo lines of each point and edge
    foreach line [split $output \n] {
        set line [string trim $line]
        set word [lindex [split $line] 0]
        if {$word ni {rise fall unsettled}} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set index [lindex $fields 1]
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            lappend failures "$deck: unreadable line '$line'"
            continue
        }
        if {$word eq "unsettled"} {
            lappend failures "$deck: point [lindex $points $index] did not settle on the [lindex $fields 2] edge after a doubled window"
            dict set seen $index,[lindex $fields 2] unsettled
            continue
        }
        if {[dict exists $seen $index,$word]} {
            lappend failures "$deck: point [lindex $points $index] has two $word lines"
            continue
        }
        if {[llength $fields] != 4 || ![is_number [lindex $fields 2]] || ![is_number [lindex $fields 3]]} {
            lappend failures "$deck: point [lindex $points $index] $word edge has a missing or non-numeric measurement: '$line'"
            dict set seen $index,$word failed
            continue
        }
        dict set seen $index,$word [lrange $fields 2 3]
    }

    # Map input edges to output tables
    if {$sense eq "positive_unate"} {
        set map {rise {cell_rise rise_transition} fall {cell_fall fall_transition}}
    } else {
        set map {rise {cell_fall fall_transition} fall {cell_rise rise_transition}}
    }
    set values [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set point [lindex $points $index]
        set entry [dict create]
        foreach edge {rise fall} {
            if {![dict exists $seen $index,$edge]} {
                lappend failures "$deck: point $point has no $edge line"
                continue
            }
            set result [dict get $seen $index,$edge]
            if {$result in {failed unsettled}} {
                continue
            }
            lassign $result delay slew
            lassign [dict get $map $edge] delay_name slew_name
            if {$slew <= 0} {
                lappend failures "$deck: point $point $edge edge has a transition of $slew s"
                continue
            }
            dict set entry $delay_name [expr {$delay * 1e9}]
            dict set entry $slew_name [expr {$slew * 1e9 / $derate}]
        }
        if {[dict size $entry] == 4} {
            dict set values $point $entry
        }
    }
    return [dict create values $values failures $failures]
}

# Require every point of an arc deck's output, as the pool's check before caching
proc geknee::measure::complete_arc {points sense derate deck output} {
    set failures [dict get [parse_arc $output $points $sense $derate $deck] failures]
    if {[llength $failures]} {
        error [join $failures \n]
    }
}
