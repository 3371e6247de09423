# Waveform crossing routine

namespace eval crossing {}

# Read a wrdata file written with wr_singlescale: time then one column a vector
proc crossing::read {path columns} {
    if {![file isfile $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $columns + 1} {
            error "$path line $number has [llength $fields] fields, not [expr {$columns + 1}]: '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path line $number holds '$field', not a number"
            }
        }
        if {[llength $rows] && [lindex $fields 0] <= [lindex $rows end 0]} {
            error "$path line $number: time does not increase"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] samples, too few for a crossing"
    }
    return $rows
}

# Find every time a column crosses level in one direction, interpolating linearly
proc crossing::crossings {rows column level direction} {
    set times {}
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne ""} {
            lassign $previous time0 value0
            set up [expr {$value0 < $level && $value >= $level}]
            set down [expr {$value0 > $level && $value <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend times [expr {$time0 + ($level - $value0) * ($time - $time0) / ($value - $value0)}]
            }
        }
        set previous [list $time $value]
    }
    return $times
}

proc crossing::last {rows column level direction what} {
    set times [crossings $rows $column $level $direction]
    if {[llength $times] == 0} {
        error "$what never crosses $level V ($direction)"
    }
    return [lindex $times end]
}

proc crossing::first {rows column level direction what} {
    set times [crossings $rows $column $level $direction]
    if {[llength $times] == 0} {
        error "$what never crosses $level V ($direction)"
    }
    return [lindex $times 0]
}

# Measure one edge from rows {time input output}
#
# thresholds is a dict of fractions of vdd: input, output_rise, output_fall,
# lower, upper. Returns a dict output (rise|fall), delay and transition in
# seconds. The output edge is read from the waveform, not from a sense.
proc crossing::edge {rows vdd thresholds derate} {
    set start [lindex $rows 0 2]
    set end [lindex $rows end 2]
    foreach {name value} [list start $start end $end] {
        if {min(abs($value), abs($value - $vdd)) > 0.02 * $vdd} {
            error "output $name value $value V is not within 2% of a rail"
        }
    }
    if {abs($end - $start) < 0.5 * $vdd} {
        error "output does not switch (from $start V to $end V)"
    }
    set input_direction [expr {[lindex $rows end 1] > [lindex $rows 0 1] ? "rise" : "fall"}]
    set output_direction [expr {$end > $start ? "rise" : "fall"}]

    set input_time [first $rows 1 [expr {[dict get $thresholds input] * $vdd}] $input_direction input]
    set output_time [last $rows 2 [expr {[dict get $thresholds output_$output_direction] * $vdd}] \
        $output_direction output]
    set low [last $rows 2 [expr {[dict get $thresholds lower] * $vdd}] $output_direction output]
    set high [last $rows 2 [expr {[dict get $thresholds upper] * $vdd}] $output_direction output]
    set transition [expr {($output_direction eq "rise" ? $high - $low : $low - $high) / $derate}]
    return [dict create output $output_direction delay [expr {$output_time - $input_time}] \
        transition $transition]
}
