# Measurement parsing

namespace eval geknee::measure {}

# Test a field for a finite number
proc geknee::measure::is_number {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    return [expr {![string match -nocase *nan* $text] && ![string match -nocase *inf* $text]}]
}

# Read the echo lines of a deck that runs both input edges at each point
#
# A line is "EDGE INDEX DELAY SLEW" in seconds, or "unsettled INDEX EDGE", as
# geknee::deck::measure_block and the deck templates print them. labels names
# each point in messages. Returns a dict: edges (INDEX,EDGE -> {delay slew} for
# every numeric line) and failures (one message a bad, repeated or missing line).
proc geknee::measure::edges {output labels deck} {
    set count [llength $labels]
    set seen [dict create]
    set failures {}
    foreach line [split $output \n] {
        set line [string trim $line]
        set fields [regexp -all -inline {\S+} $line]
        set word [lindex $fields 0]
        if {$word ni {rise fall unsettled}} {
            continue
        }
        set index [lindex $fields 1]
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            lappend failures "$deck: unreadable line '$line'"
            continue
        }
        set label [lindex $labels $index]
        if {$word eq "unsettled"} {
            lappend failures "$deck: $label did not settle within 2% of its rail on the [lindex $fields 2] edge"
            dict set seen $index,[lindex $fields 2] failed
            continue
        }
        if {[dict exists $seen $index,$word]} {
            lappend failures "$deck: $label has two $word lines"
            continue
        }
        dict set seen $index,$word failed
        if {[llength $fields] != 4 || ![is_number [lindex $fields 2]] || ![is_number [lindex $fields 3]]} {
            lappend failures "$deck: $label $word edge has a missing or non-numeric measurement: '$line'"
            continue
        }
        dict set seen $index,$word [lrange $fields 2 3]
    }

    # Keep the numeric edges, and name every missing line
    set edges [dict create]
    for {set index 0} {$index < $count} {incr index} {
        foreach edge {rise fall} {
            if {![dict exists $seen $index,$edge]} {
                lappend failures "$deck: [lindex $labels $index] has no $edge line"
            } elseif {[dict get $seen $index,$edge] ne "failed"} {
                dict set edges $index,$edge [dict get $seen $index,$edge]
            }
        }
    }
    return [dict create edges $edges failures $failures]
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
    set read [edges $output [lmap point $points {string cat "point " $point}] $deck]
    set seen [dict get $read edges]
    set failures [dict get $read failures]

    # Map input edges to output tables
    if {$sense eq "positive_unate"} {
        set map {rise {cell_rise rise_transition} fall {cell_fall fall_transition}}
    } else {
        set map {rise {cell_fall fall_transition} fall {cell_rise rise_transition}}
    }
    set values [dict create]
    set index -1
    foreach point $points {
        incr index
        set entry [dict create]
        foreach edge {rise fall} {
            if {![dict exists $seen $index,$edge]} {
                continue
            }
            lassign [dict get $seen $index,$edge] delay slew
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
