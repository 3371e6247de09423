# Table interpolation

namespace eval geknee::table {}

# Interpolate a two-axis table as OpenSTA's TableModel does
proc geknee::table::lookup {index_1 index_2 values x1 x2} {
    Check $index_1 $index_2 $values
    CheckPoint $x1 $x2
    return [Interpolate $index_1 $index_2 $values $x1 $x2]
}

# Interpolate one table at a list of {x1 x2} points, checking the table once
proc geknee::table::lookup_all {index_1 index_2 values points} {
    Check $index_1 $index_2 $values
    set results {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "table: point \"$point\" is not an {x1 x2} pair"
        }
        lassign $point x1 x2
        CheckPoint $x1 $x2
        lappend results [Interpolate $index_1 $index_2 $values $x1 $x2]
    }
    return $results
}

# Interpolate a transition table, clipping negative slews to zero
proc geknee::table::transition {index_1 index_2 values x1 x2} {
    set value [lookup $index_1 $index_2 $values $x1 $x2]
    if {$value < 0.0} {
        return 0.0
    }
    return $value
}

# Interpolate a transition table at a list of points, clipping negative slews to zero
proc geknee::table::transition_all {index_1 index_2 values points} {
    return [lmap value [lookup_all $index_1 $index_2 $values $points] {expr {$value < 0.0 ? 0.0 : $value}}]
}

proc geknee::table::Interpolate {index_1 index_2 values x1 x2} {
    set size_1 [llength $index_1]
    set size_2 [llength $index_2]

    # Reduce single-breakpoint axes
    if {$size_1 == 1 && $size_2 == 1} {
        return [expr {double([lindex $values 0 0])}]
    }
    if {$size_1 == 1} {
        set j [Segment $index_2 $x2]
        set d2 [Fraction $index_2 $j $x2]
        set row [lindex $values 0]
        return [expr {(1 - $d2) * [lindex $row $j] + $d2 * [lindex $row $j+1]}]
    }
    if {$size_2 == 1} {
        set i [Segment $index_1 $x1]
        set d1 [Fraction $index_1 $i $x1]
        return [expr {(1 - $d1) * [lindex $values $i 0] + $d1 * [lindex $values $i+1 0]}]
    }

    # Find the enclosing cell, or the edge cell outside the table
    set i [Segment $index_1 $x1]
    set j [Segment $index_2 $x2]
    set d1 [Fraction $index_1 $i $x1]
    set d2 [Fraction $index_2 $j $x2]

    # Blend the four corners
    set y00 [lindex $values $i $j]
    set y01 [lindex $values $i $j+1]
    set y10 [lindex $values $i+1 $j]
    set y11 [lindex $values $i+1 $j+1]
    return [expr {(1 - $d1) * (1 - $d2) * $y00 + $d1 * (1 - $d2) * $y10
                  + $d1 * $d2 * $y11 + (1 - $d1) * $d2 * $y01}]
}

# Pick the lower breakpoint of the interval used for a value
proc geknee::table::Segment {axis value} {
    set size [llength $axis]
    if {$size <= 1 || $value <= [lindex $axis 0]} {
        return 0
    }

    # Use the last interval above the table, so the edge formula continues
    if {$value >= [lindex $axis end]} {
        return [expr {$size - 2}]
    }
    set lower 0
    for {set k 1} {$k < $size - 1} {incr k} {
        if {$value < [lindex $axis $k]} {
            break
        }
        set lower $k
    }
    return $lower
}

# Give the position of a value within an interval
proc geknee::table::Fraction {axis lower value} {
    set low [lindex $axis $lower]
    set high [lindex $axis $lower+1]
    return [expr {($value - $low) / double($high - $low)}]
}

# Accept finite numbers only
proc geknee::table::Finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

# Accept a list whose every entry is a finite number
proc geknee::table::AllFinite {numbers} {
    if {[catch {::tcl::mathop::+ 0.0 {*}$numbers} sum] || abs($sum) == Inf} {
        return 0
    }
    return 1
}

# Find the first entry that is not a finite number
proc geknee::table::Culprit {numbers} {
    foreach value $numbers {
        if {![Finite $value]} {
            return $value
        }
    }
    return [lindex $numbers 0]
}

proc geknee::table::CheckPoint {x1 x2} {
    foreach name {x1 x2} {
        if {![Finite [set $name]]} {
            error "table: $name \"[set $name]\" is not a number"
        }
    }
}

# Reject garbled axes and values
proc geknee::table::Check {index_1 index_2 values} {
    foreach name {index_1 index_2} {
        set axis [set $name]
        if {[llength $axis] == 0} {
            error "table: $name is empty"
        }
        if {![AllFinite $axis]} {
            error "table: $name holds \"[Culprit $axis]\", which is not a number"
        }
        set previous [lindex $axis 0]
        foreach value [lrange $axis 1 end] {
            if {$value <= $previous} {
                error "table: $name is not increasing at $value"
            }
            set previous $value
        }
    }
    if {[llength $values] != [llength $index_1]} {
        error "table: [llength $values] rows for [llength $index_1] index_1 entries"
    }
    set row_number 0
    foreach row $values {
        incr row_number
        if {[llength $row] != [llength $index_2]} {
            error "table: row $row_number has [llength $row] values for [llength $index_2] index_2 entries"
        }
        if {![AllFinite $row]} {
            error "table: row $row_number holds \"[Culprit $row]\", which is not a number"
        }
    }
}
