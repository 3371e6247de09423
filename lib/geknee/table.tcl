# Table interpolation

namespace eval geknee::table {}

# Interpolate a two-axis table as OpenSTA's TableModel does
proc geknee::table::lookup {index_1 index_2 values x1 x2} {
    return [lindex [lookup_all $index_1 $index_2 $values [list [list $x1 $x2]]] 0]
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

        # Place each coordinate once, because the points of a grid share them
        if {![info exists along_1($x1)]} {
            CheckCoordinate x1 $x1
            set along_1($x1) [Place $index_1 $x1]
        }
        if {![info exists along_2($x2)]} {
            CheckCoordinate x2 $x2
            set along_2($x2) [Place $index_2 $x2]
        }
        lappend results [Interpolate $values $along_1($x1) $along_2($x2)]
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

# Interpolate one table at every point of a grid, checking the table once
#
# Returns a row for each coordinate of xs, holding a value for each coordinate
# of ys. The index search calls this for most of its time, so the bilinear blend
# of Interpolate is written out here for tables of two breakpoints or more a axis,
# with the same arithmetic in the same order.
proc geknee::table::lookup_grid {index_1 index_2 values xs ys} {
    Check $index_1 $index_2 $values
    set places_2 {}
    foreach x2 $ys {
        CheckCoordinate x2 $x2
        lappend places_2 [Place $index_2 $x2]
    }
    set single [expr {[llength $index_1] == 1 || [llength $index_2] == 1}]
    set rows {}
    foreach x1 $xs {
        CheckCoordinate x1 $x1
        set place_1 [Place $index_1 $x1]
        if {$single} {
            lappend rows [lmap place_2 $places_2 {Interpolate $values $place_1 $place_2}]
            continue
        }
        lassign $place_1 i d1
        set lower [lindex $values $i]
        set upper [lindex $values [expr {$i + 1}]]
        set row {}
        foreach place_2 $places_2 {
            lassign $place_2 j d2
            set next [expr {$j + 1}]
            lappend row [expr {(1 - $d1) * (1 - $d2) * [lindex $lower $j] + $d1 * (1 - $d2) * [lindex $upper $j]
                               + $d1 * $d2 * [lindex $upper $next] + (1 - $d1) * $d2 * [lindex $lower $next]}]
        }
        lappend rows $row
    }
    return $rows
}

# Interpolate from each axis's lower breakpoint and fraction, where a
# single-breakpoint axis has no fraction and drops out
proc geknee::table::Interpolate {values place_1 place_2} {
    lassign $place_1 i d1
    lassign $place_2 j d2
    set single_1 [expr {[llength $place_1] == 1}]
    set single_2 [expr {[llength $place_2] == 1}]

    # Reduce single-breakpoint axes
    if {$single_1 && $single_2} {
        return [expr {double([lindex $values 0 0])}]
    }
    if {$single_1} {
        set row [lindex $values 0]
        return [expr {(1 - $d2) * [lindex $row $j] + $d2 * [lindex $row $j+1]}]
    }
    if {$single_2} {
        return [expr {(1 - $d1) * [lindex $values $i 0] + $d1 * [lindex $values $i+1 0]}]
    }

    # Blend the four corners of the enclosing cell, or of the edge cell outside the table
    set lower [lindex $values $i]
    set upper [lindex $values [expr {$i + 1}]]
    set next [expr {$j + 1}]
    set y00 [lindex $lower $j]
    set y01 [lindex $lower $next]
    set y10 [lindex $upper $j]
    set y11 [lindex $upper $next]
    return [expr {(1 - $d1) * (1 - $d2) * $y00 + $d1 * (1 - $d2) * $y10
                  + $d1 * $d2 * $y11 + (1 - $d1) * $d2 * $y01}]
}

# Lower breakpoint of the interval used for a value and the value's fraction
# across it, or only {0} on a single-breakpoint axis
proc geknee::table::Place {axis value} {
    if {[llength $axis] == 1} {
        return 0
    }
    set lower [Segment $axis $value]
    return [list $lower [Fraction $axis $lower $value]]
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

proc geknee::table::CheckCoordinate {name value} {
    if {![Finite $value]} {
        error "table: $name \"$value\" is not a number"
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
