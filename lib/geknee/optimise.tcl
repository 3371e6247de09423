# Index optimiser and validation

namespace eval geknee::optimise {
    # Aim of the search and bound of validation (percent of SPICE, or ns, whichever is larger)
    variable aim_pct 4.0
    variable aim_ns 0.0016
    variable bound_pct 5.0
    variable bound_ns 0.002

    variable kinds {cell_rise cell_fall rise_transition fall_transition}
    variable delays {cell_rise cell_fall}

    # Least bend of a critical input ramp (slope change per e-fold of slew)
    variable bend_floor 0.02
}

# Error of a value against SPICE as a share of the allowed error (1 is at the limit)
proc geknee::optimise::score {value spice pct floor} {
    set allowed [expr {max($pct / 100.0 * abs($spice), $floor)}]
    return [expr {abs($value - $spice) / $allowed}]
}

# Key of a point
proc geknee::optimise::key {slew load} {
    return [list [geknee::deck::num $slew] [geknee::deck::num $load]]
}

# Build the four tables of an index from the samples; error names missing points
proc geknee::optimise::tables {samples index_1 index_2} {
    variable kinds
    set missing {}
    set result [dict create index_1 $index_1 index_2 $index_2]
    foreach kind $kinds {
        dict set result $kind {}
    }
    foreach slew $index_1 {
        set rows [dict create]
        foreach load $index_2 {
            set key [key $slew $load]
            if {![dict exists $samples $key]} {
                lappend missing $key
                continue
            }
            foreach kind $kinds {
                dict lappend rows $kind [dict get $samples $key $kind]
            }
        }
        if {[llength $missing] == 0} {
            foreach kind $kinds {
                dict lappend result $kind [dict get $rows $kind]
            }
        }
    }
    if {[llength $missing]} {
        return -code error -errorcode [list GEKNEE MISSING $missing] \
            "no sample at [llength $missing] breakpoint(s): [lrange $missing 0 5]"
    }
    return $result
}

# Breakpoints of an index that have no sample yet
proc geknee::optimise::unsampled {samples index_1 index_2} {
    set missing {}
    foreach slew $index_1 {
        foreach load $index_2 {
            set key [key $slew $load]
            if {![dict exists $samples $key]} {
                lappend missing $key
            }
        }
    }
    return $missing
}

# Worst error of a table set over points, as a share of the allowed error
#
# Returns a dict: worst, point, kind, value, spice, median, scores (one a point).
proc geknee::optimise::assess {tables samples points pct floor} {
    variable kinds
    set index_1 [dict get $tables index_1]
    set index_2 [dict get $tables index_2]
    set spices {}
    foreach point $points {
        set point_key [key {*}$point]
        if {![dict exists $samples $point_key]} {
            error "no sample at $point"
        }
        lappend spices [dict get $samples $point_key]
    }

    # Interpolate each table at every point
    foreach kind $kinds {
        set rule [expr {[string match *transition $kind] ? "transition_all" : "lookup_all"}]
        set interpolated($kind) [geknee::table::$rule $index_1 $index_2 [dict get $tables $kind] $points]
    }

    # Score each point by its worst table, with the arithmetic of score inline
    # because this loop carries the whole index search
    set share [expr {$pct / 100.0}]
    set worst -1
    set where {}
    set scores {}
    set position 0
    foreach point $points spice $spices {
        set point_worst -1
        foreach kind $kinds {
            set value [lindex $interpolated($kind) $position]
            set reference [dict get $spice $kind]
            set score [expr {abs($value - $reference) / max($share * abs($reference), $floor)}]
            if {$score > $point_worst} {
                set point_worst $score
            }
            if {$score > $worst} {
                set worst $score
                set where [dict create point $point kind $kind value $value spice $reference]
            }
        }
        lappend scores $point_worst
        incr position
    }
    if {$worst < 0} {
        error "no points to assess"
    }
    return [dict merge [dict create worst $worst median [median $scores] scores $scores] $where]
}

# Median of a list of numbers
proc geknee::optimise::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "no values for a median"
    }
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# Bend of delay against slew at each inner slew of each load
#
# The bend is the change of the slope dD/ds per e-fold of slew, s times the
# second divided difference of delay against slew, taken over both delay
# tables. It is a property of the delay surface, so refining the grid does not
# scale it. Returns a dict load -> list of {slew bend}.
proc geknee::optimise::bends {samples slews loads} {
    variable delays
    set slews [lsort -real -unique $slews]
    if {[llength $slews] < 3} {
        error "the bend needs three slews or more"
    }
    set result [dict create]
    foreach load $loads {
        foreach slew $slews {
            if {![dict exists $samples [key $slew $load]]} {
                error "no sample at [key $slew $load]"
            }
        }
        set list {}
        for {set i 1} {$i < [llength $slews] - 1} {incr i} {
            set s0 [lindex $slews [expr {$i - 1}]]
            set s1 [lindex $slews $i]
            set s2 [lindex $slews [expr {$i + 1}]]
            set bend 0.0
            foreach kind $delays {
                set d0 [dict get $samples [key $s0 $load] $kind]
                set d1 [dict get $samples [key $s1 $load] $kind]
                set d2 [dict get $samples [key $s2 $load] $kind]
                set second [expr {2.0 * (($d2 - $d1) / ($s2 - $s1) - ($d1 - $d0) / ($s1 - $s0)) / ($s2 - $s0)}]
                set bend [expr {max($bend, $s1 * abs($second))}]
            }
            lappend list [list $s1 $bend]
        }
        dict set result $load $list
    }
    return $result
}

# Critical input ramp of each load, its band, and the arc's region
#
# A load whose greatest bend is under the floor has a straight delay against
# slew and no critical ramp. Returns a dict: ramps (load -> slew), bands
# (load -> {low high}), region ({low high}, or empty), median (the lower
# median of the critical slews, or empty) and peaks (load -> greatest bend).
proc geknee::optimise::critical {samples slews loads} {
    variable bend_floor
    set slews [lsort -real -unique $slews]
    set bends [bends $samples $slews $loads]
    set ramps [dict create]
    set bands [dict create]
    set peaks [dict create]
    set criticals {}
    dict for {load list} $bends {
        set peak -1
        set peak_index 0
        set i 0
        foreach pair $list {
            lassign $pair slew bend
            if {$bend > $peak} {
                set peak $bend
                set peak_index $i
            }
            incr i
        }
        dict set peaks $load $peak
        if {$peak < $bend_floor} {
            continue
        }

        # Widen the band from the peak while the bend stays at half the peak or more
        set first $peak_index
        while {$first > 0 && [lindex $list [expr {$first - 1}] 1] >= 0.5 * $peak} {
            incr first -1
        }
        set last $peak_index
        while {$last < [llength $list] - 1 && [lindex $list [expr {$last + 1}] 1] >= 0.5 * $peak} {
            incr last
        }

        # The bend at an inner slew belongs to the intervals on both sides of it
        set low [lindex $slews $first]
        set high [lindex $slews [expr {$last + 2}]]
        set ramp [lindex $list $peak_index 0]
        dict set ramps $load $ramp
        dict set bands $load [list $low $high]
        lappend criticals $ramp
    }
    if {[llength $criticals] == 0} {
        return [dict create ramps $ramps bands $bands region {} median {} peaks $peaks]
    }
    set lows {}
    set highs {}
    foreach band [dict values $bands] {
        lappend lows [lindex $band 0]
        lappend highs [lindex $band 1]
    }
    set sorted [lsort -real $criticals]
    set median [lindex $sorted [expr {([llength $sorted] - 1) / 2}]]
    return [dict create ramps $ramps bands $bands peaks $peaks median $median \
        region [list [tcl::mathfunc::min {*}$lows] [tcl::mathfunc::max {*}$highs]]]
}

# Coverage of each band by the simulated slews
#
# A band should hold three simulated slews strictly inside it. A band that ends
# at the end of the slew range is a knee there, and two slews inside it besides
# the end slew cover it. Returns a dict: inside (load -> slews strictly inside
# its band), and short and knees, the loads whose band is short or is a knee.
proc geknee::optimise::coverage {critical slews} {
    set slews [lsort -real -unique $slews]
    set last [lindex $slews end]
    set result [dict create inside [dict create] short {} knees {}]
    dict for {load band} [dict get $critical bands] {
        lassign $band low high
        set inside 0
        foreach slew $slews {
            if {$slew > $low && $slew < $high} {
                incr inside
            }
        }
        dict set result inside $load $inside
        set need 3
        if {$high >= $last} {
            dict lappend result knees $load
            set need 2
        }
        if {$inside < $need} {
            dict lappend result short $load
        }
    }
    return $result
}

# Midpoint slews in every interval of each band that holds fewer than three slews
#
# A knee at the range end gets them too, although two slews cover it, because
# the rule for knees decides only what counts as short.
proc geknee::optimise::band_midpoints {critical slews} {
    set slews [lsort -real -unique $slews]
    set bands {}
    dict for {load inside} [dict get [coverage $critical $slews] inside] {
        if {$inside < 3} {
            lappend bands [dict get $critical bands $load]
        }
    }
    set added {}
    foreach band [lsort -unique $bands] {
        lassign $band low high
        set span [lmap slew $slews {expr {$slew >= $low && $slew <= $high ? $slew : [continue]}}]
        foreach a [lrange $span 0 end-1] b [lrange $span 1 end] {
            lappend added [geknee::deck::midpoint $a $b]
        }
    }
    return [lsort -real -unique $added]
}

# Greedy choice of index_1 and index_2 from the candidate grid
#
# Returns a dict: index_1, index_2, worst (share of the aim over non-index
# candidate points) and met (1 when the aim is met before every candidate
# is taken).
proc geknee::optimise::choose {samples slews loads start_slew} {
    variable aim_pct
    variable aim_ns
    set slews [lsort -real -unique $slews]
    set loads [lsort -real -unique $loads]
    set index_1 [lsort -real -unique [concat [list [lindex $slews 0] [lindex $slews end]] $start_slew]]
    set index_2 [list [lindex $loads 0] [lindex $loads end]]

    while 1 {
        lassign [Worst $samples $slews $loads $index_1 $index_2] worst
        if {[llength $index_1] == [llength $slews] && [llength $index_2] == [llength $loads]} {
            return [dict create index_1 $index_1 index_2 $index_2 worst $worst met 0]
        }
        if {$worst <= 1.0} {
            return [dict create index_1 $index_1 index_2 $index_2 worst $worst met 1]
        }

        # Try each breakpoint not yet in the index
        set best ""
        foreach axis {1 2} {
            set pool [expr {$axis == 1 ? $slews : $loads}]
            set current [set index_$axis]
            foreach value $pool {
                if {$value in $current} {
                    continue
                }
                set trial [lsort -real [concat $current [list $value]]]
                if {$axis == 1} {
                    set score [Worst $samples $slews $loads $trial $index_2]
                } else {
                    set score [Worst $samples $slews $loads $index_1 $trial]
                }

                # Equal scores keep the first, so ties go to index_1 and then to the lower value
                if {$best eq "" || [better $score [lindex $best 0]]} {
                    set best [list $score $axis $value]
                }
            }
        }
        lassign $best score axis value
        set index_$axis [lsort -real [concat [set index_$axis] [list $value]]]
    }
}

# Rank two {worst mean} scores: the lower worst, then the lower mean
proc geknee::optimise::better {score other} {
    lassign $score worst mean
    lassign $other other_worst other_mean
    return [expr {$worst < $other_worst || ($worst == $other_worst && $mean < $other_mean)}]
}

# Worst and mean aim score over the candidate points that are not breakpoints
proc geknee::optimise::Worst {samples slews loads index_1 index_2} {
    variable aim_pct
    variable aim_ns
    set tables [tables $samples $index_1 $index_2]
    set points {}
    foreach slew $slews {
        foreach load $loads {
            if {$slew in $index_1 && $load in $index_2} {
                continue
            }
            lappend points [list $slew $load]
        }
    }
    if {[llength $points] == 0} {
        return {0.0 0.0}
    }
    set result [assess $tables $samples $points $aim_pct $aim_ns]
    set scores [dict get $result scores]
    return [list [dict get $result worst] [expr {[tcl::mathop::+ {*}$scores] / [llength $scores]}]]
}

# Validate tables on the overlay against the bound
proc geknee::optimise::validate {tables samples overlay} {
    variable bound_pct
    variable bound_ns
    return [assess $tables $samples $overlay $bound_pct $bound_ns]
}

# Centres of every cell of an index, moved off the overlay coordinates
#
# A centre is the geometric midpoint of two neighbouring index_1 breakpoints
# crossed with that of two neighbouring index_2 breakpoints. A midpoint within
# the clash guard of an overlay coordinate is moved off it, so no centre is an
# overlay point. Returns a dict: points (each {slew load}), moved (the
# centres with a moved coordinate on either axis) and moved_points (those
# centres).
proc geknee::optimise::centres {index_1 index_2 overlay_slews overlay_loads} {
    foreach axis {1 2} index [list $index_1 $index_2] overlay [list $overlay_slews $overlay_loads] {
        set index [lsort -real -unique $index]
        if {[llength $index] < 2} {
            error "an index of [llength $index] breakpoint(s) on axis $axis has no cell"
        }
        set mids($axis) {}
        foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
            lappend mids($axis) [geknee::deck::off_overlay [geknee::deck::midpoint $low $high] $overlay $low $high]
        }
    }
    set points {}
    set moved {}
    foreach slew $mids(1) {
        foreach load $mids(2) {
            set point [list [lindex $slew 0] [lindex $load 0]]
            lappend points $point
            if {[lindex $slew 1] || [lindex $load 1]} {
                lappend moved $point
            }
        }
    }
    return [dict create points $points moved [llength $moved] moved_points $moved]
}

# Judge an index's tables at its centres with the aim
#
# Returns the dict of assess (worst, point, kind, value, spice, median,
# scores) with met (1 when every centre meets the aim) and misses (the
# centres that do not, in the order given).
proc geknee::optimise::judge_centres {samples index_1 index_2 centres} {
    variable aim_pct
    variable aim_ns
    set tables [tables $samples $index_1 $index_2]
    set result [assess $tables $samples $centres $aim_pct $aim_ns]
    set misses {}
    foreach point $centres score [dict get $result scores] {
        if {$score > 1.0} {
            lappend misses $point
        }
    }
    return [dict merge $result [dict create met [expr {[llength $misses] == 0}] misses $misses]]
}

# Add the slew and load of each missed centre to the candidate axes
#
# Returns a dict: slews and loads (the larger axes), and the slews and loads
# that were added.
proc geknee::optimise::promote {slews loads misses} {
    set added_slews [lsort -real -unique [lmap point $misses {lindex $point 0}]]
    set added_loads [lsort -real -unique [lmap point $misses {lindex $point 1}]]
    set added_slews [lmap slew $added_slews {expr {$slew in $slews ? [continue] : $slew}}]
    set added_loads [lmap load $added_loads {expr {$load in $loads ? [continue] : $load}}]
    return [dict create slews [lsort -real [concat $slews $added_slews]] \
        loads [lsort -real [concat $loads $added_loads]] \
        added_slews $added_slews added_loads $added_loads]
}
