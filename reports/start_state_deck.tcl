# Start-state deck and parser

namespace eval start_state {
    # Largest difference between the deck's DC start and the arc deck, in ns
    variable agreement 0.0002

    # Output's distance from its rail where the measured edge starts, as a share of VDD,
    # below which the opposite edge counts as ended, as the arc deck's settling rule
    variable rail_share 0.02
}

# Output edge of a table
proc start_state::output_edge {quantity} {
    switch -- $quantity {
        cell_rise - rise_transition { return rise }
        cell_fall - fall_transition { return fall }
    }
    error "unknown quantity '$quantity'"
}

# Input edge that makes an output edge, by the arc's sense
proc start_state::input_edge {sense out_edge} {
    if {$sense eq "positive_unate"} {
        return $out_edge
    }
    if {$sense eq "negative_unate"} {
        return [expr {$out_edge eq "rise" ? "fall" : "rise"}]
    }
    error "unknown timing sense '$sense'"
}

# Write the deck of one arc at one point {slew_ns load_pf}
#
# starts lists "dc" for an edge from the DC operating point of its start state,
# as the arc deck runs it, or a gap in ns between the end of the opposite input
# edge and the start of the measured one. The opposite edge starts from its own
# DC operating point. Both edges use the same ramp.
proc start_state::deck {arc corner point quantity starts} {
    if {[llength $starts] == 0} {
        error "no starts for [dict get $arc key]"
    }
    if {[llength [lsort -unique $starts]] != [llength $starts]} {
        error "a start is listed twice in '$starts'"
    }
    set gaps {}
    set opposite {}
    foreach start $starts {
        if {$start eq "dc"} {
            lappend gaps 0
            lappend opposite 0
        } elseif {[geknee::measure::is_number $start] && $start > 0} {
            lappend gaps [geknee::deck::num [expr {$start * 1e-9}]]
            lappend opposite 1
        } else {
            error "a start is dc or a gap of more than 0 ns, not '$start'"
        }
    }

    # Repeat a lone start, because compose makes a scalar of one value; the loop still runs once
    set count [llength $starts]
    if {$count == 1} {
        lappend gaps [lindex $gaps 0]
        lappend opposite [lindex $opposite 0]
    }

    set cell [dict get $arc cell]
    set corner_info [geknee::config::corner $corner]
    set vdd [dict get $corner_info vdd]
    set header [geknee::kit::header [dict get $corner_info liberty]]
    set range [geknee::deck::range $arc]
    set subckt [geknee::kit::subckt $cell]
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    lassign $point slew load

    # Side inputs and other outputs, as the arc deck holds them
    lassign [geknee::deck::fixture $arc $vdd $range] sides others

    # Edges, levels and thresholds
    set out_edge [output_edge $quantity]
    set in_edge [input_edge [dict get $arc sense] $out_edge]
    set high_level [expr {$in_edge eq "rise"}]
    set before [expr {$high_level ? 0 : $vdd}]
    set after [expr {$high_level ? $vdd : 0}]
    set final [expr {$out_edge eq "rise" ? $vdd : 0}]
    set start_rail [expr {$out_edge eq "rise" ? 0 : $vdd}]
    if {[dict get $header input_threshold_pct_rise] != [dict get $header input_threshold_pct_fall]} {
        error "input thresholds differ for rise and fall"
    }
    if {$out_edge eq "rise"} {
        set slew_from [geknee::deck::fraction $header slew_lower_threshold_pct_rise]
        set slew_to [geknee::deck::fraction $header slew_upper_threshold_pct_rise]
    } else {
        set slew_from [geknee::deck::fraction $header slew_upper_threshold_pct_fall]
        set slew_to [geknee::deck::fraction $header slew_lower_threshold_pct_fall]
    }

    set window [geknee::deck::window $load $range]

    set state [expr {[dict get $arc when] eq "" ? "" : "when [dict get $arc when]"}]
    return [string map [list \
        @CELL@ $cell @PIN@ $pin @OUTPUT@ $output @STATE@ $state @EDGE@ $in_edge @OUT_EDGE@ $out_edge \
        @PREAMBLE@ [geknee::deck::preamble $corner $cell] \
        @VDD@ $vdd \
        @SIDES@ [join $sides \n] \
        @PINNODE@ [string tolower $pin] @OUTNODE@ [string tolower $output] \
        @LOAD@ [geknee::deck::num [expr {$load * 1e-12}]] \
        @OTHERLOADS@ [join $others \n] \
        @PORTS@ [string tolower [join [dict get $subckt ports]]] \
        @GAPS@ [join $gaps] @OPPOSITE@ [join $opposite] @COUNT@ $count \
        @BEFORE@ $before @AFTER@ $after \
        @IN_TH@ [geknee::deck::fraction $header input_threshold_pct_rise] \
        @OUT_TH@ [geknee::deck::fraction $header output_threshold_pct_$out_edge] \
        @SLEW_FROM@ $slew_from @SLEW_TO@ $slew_to \
        @SLEW@ [geknee::deck::num [expr {$slew * 1e-9}]] \
        @RAMP_SCALE@ [geknee::deck::num [geknee::deck::ramp_scale $header]] \
        @WINDOW@ $window \
        @TSTEP@ $geknee::deck::tstep @TMAX@ $geknee::deck::tmax \
        @FINAL@ $final @START_RAIL@ $start_rail] [geknee::deck::read_template start_state.sp]]
}

# Read the deck's output: a dict of start -> {delay transition offset}, in ns and
# as a share of VDD
#
# A line is "measured INDEX DELAY SLEW OFFSET", in seconds, with OFFSET the
# output's distance from its rail where the measured edge starts as a share of
# VDD, or "unsettled INDEX". Every start needs one numeric line with a transition
# above 0 and an offset below the rail share; anything else raises an error that
# names the deck and the start, one line a failure.
proc start_state::parse {output starts derate deck} {
    variable rail_share
    if {![geknee::measure::is_number $derate] || $derate <= 0} {
        error "slew derate '$derate' is not a positive number"
    }
    set count [llength $starts]
    set seen [dict create]
    set failures {}
    foreach line [split $output \n] {
        set line [string trim $line]
        set fields [regexp -all -inline {\S+} $line]
        set word [lindex $fields 0]
        if {$word ni {measured unsettled}} {
            continue
        }
        set index [lindex $fields 1]
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            lappend failures "$deck: unreadable line '$line'"
            continue
        }
        set label "start [lindex $starts $index]"
        if {[dict exists $seen $index]} {
            lappend failures "$deck: $label has two lines"
            continue
        }
        dict set seen $index {}
        if {$word eq "unsettled"} {
            lappend failures "$deck: $label did not settle within 2% of its rail"
            continue
        }
        lassign $fields -> -> delay slew offset
        if {[llength $fields] != 5 || ![geknee::measure::is_number $delay] || ![geknee::measure::is_number $slew]
            || ![geknee::measure::is_number $offset]} {
            lappend failures "$deck: $label has a missing or non-numeric measurement: '$line'"
            continue
        }
        if {$slew <= 0} {
            lappend failures "$deck: $label has a transition of $slew s"
            continue
        }
        if {$offset < 0 || $offset >= $rail_share} {
            lappend failures [format "%s: %s: the output was %.4g of VDD from its rail where the measured edge started, not below %.4g" \
                $deck $label $offset $rail_share]
            continue
        }
        dict set seen $index [list [expr {$delay * 1e9}] [expr {$slew * 1e9 / $derate}] [expr {double($offset)}]]
    }

    # Name every missing start
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $seen $index]} {
            lappend failures "$deck: start [lindex $starts $index] has no line"
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    set values [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict set values [lindex $starts $index] [dict get $seen $index]
    }
    return $values
}

# Require a complete output, as the pool's check before caching
proc start_state::complete {starts derate deck output} {
    parse $output $starts $derate $deck
}

# Pick a table's value from a delay and a transition, as parse gives them
proc start_state::pick {quantity entry} {
    output_edge $quantity
    return [lindex $entry [string match *_transition $quantity]]
}

# Tell whether the DC start agrees with the arc deck
proc start_state::agree {value reference} {
    variable agreement
    return [expr {abs($value - $reference) <= $agreement}]
}
