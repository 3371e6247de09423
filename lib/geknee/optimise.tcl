# Index optimiser and validation

namespace eval geknee::optimise {
    # Aim of the search and bound of validation (percent of SPICE, or ns, whichever is larger)
    variable aim_pct 4.0
    variable aim_ns 0.0016
    variable bound_pct 5.0
    variable bound_ns 0.002

    variable kinds {cell_rise cell_fall rise_transition fall_transition}
    variable delays {cell_rise cell_fall}

    # Least total bend of a critical input ramp (slope change in ns per ns)
    variable bend_floor 0.02

    # Lattice of the bend, and the distance in ln s at which a slew is on a band edge
    variable lattice_count 12
    variable edge_tolerance 1e-5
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

# Lattice of the bend across a slew range, shifted by a share of its step
#
# Unshifted, it is the lattice_count geometric slews from low to high, which
# are the candidate slews of the ci profile. A shifted lattice moves every
# slew up by that share of a step and keeps both range ends, so its first and
# last intervals are part of a step.
proc geknee::optimise::lattice {low high {shift 0.0}} {
    variable lattice_count
    if {$shift == 0.0} {
        return [geknee::deck::geometric $low $high $lattice_count]
    }
    if {!($shift > 0.0 && $shift < 1.0)} {
        error "a lattice shift lies between 0 and 1 step, not $shift"
    }
    set step [expr {log(double($high) / $low) / ($lattice_count - 1)}]
    set slews [list [geknee::deck::num $low]]
    for {set i 0} {$i < $lattice_count - 1} {incr i} {
        lappend slews [geknee::deck::num [expr {$low * exp(($i + $shift) * $step)}]]
    }
    lappend slews [geknee::deck::num $high]
    return $slews
}

# Delays of each load at the lattice slews, read from the simulated slews
#
# Each lattice value is the table lookup of one load's simulated delays, so it
# equals the simulated value where a simulated slew lies on the lattice.
# Returns a dict load -> kind -> delays. Fails naming the point of a missing
# sample or of one that is not a finite number.
proc geknee::optimise::Lattice_delays {samples slews loads lattice} {
    variable delays
    if {[llength $slews] < 3} {
        error "the bend needs three slews or more"
    }
    set result [dict create]
    foreach load $loads {
        set points [lmap slew $lattice {list $slew $load}]
        foreach kind $delays {
            set column {}
            foreach slew $slews {
                set point [key $slew $load]
                if {![dict exists $samples $point $kind]} {
                    error "no $kind sample at $point"
                }
                set value [dict get $samples $point $kind]
                if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                    error "$kind at $point is '$value', not a number"
                }
                lappend column [list $value]
            }
            dict set result $load $kind [geknee::table::lookup_all $slews [list $load] $column $points]
        }
    }
    return $result
}

# Bend at each inner lattice slew of each load, less the turn of a numerics error
#
# The slope of lattice interval k is m_k = (D_(k+1) - D_k) / (L_(k+1) - L_k).
# The deck is held to the numerics rule, so D_k may be off by e_k, the larger
# of 0.5% of D_k and 0.2 ps, and that alone turns the slope at L_k by
# e_k (1 / (L_k - L_(k-1)) + 1 / (L_(k+1) - L_k)). The bend is |m_k - m_(k-1)|
# less that turn, never below zero, in ns per ns, and the larger of cell_rise
# and cell_fall. Returns a dict load -> list of {lattice slew, bend}.
proc geknee::optimise::bends {samples slews loads {shift 0.0}} {
    variable delays
    set share $geknee::deck::rule_share
    set floor $geknee::deck::rule_floor
    set slews [lsort -real -unique $slews]
    set lattice [lattice [lindex $slews 0] [lindex $slews end] $shift]
    set values [Lattice_delays $samples $slews $loads $lattice]
    set result [dict create]
    foreach load $loads {
        set list {}
        for {set k 1} {$k < [llength $lattice] - 1} {incr k} {
            lassign [lrange $lattice [expr {$k - 1}] [expr {$k + 1}]] s0 s1 s2
            set bend 0.0
            foreach kind $delays {
                lassign [lrange [dict get $values $load $kind] [expr {$k - 1}] [expr {$k + 1}]] d0 d1 d2
                set raw [expr {abs(($d2 - $d1) / ($s2 - $s1) - ($d1 - $d0) / ($s1 - $s0))}]
                set turn [expr {max($share * abs($d1), $floor) * (1.0 / ($s1 - $s0) + 1.0 / ($s2 - $s1))}]
                set bend [expr {max($bend, $raw - $turn)}]
            }
            lappend list [list $s1 $bend]
        }
        dict set result $load $list
    }
    return $result
}

# Lowest ln s at which the cumulative bend reaches a value
#
# Edges are the ln s of the interval middles, and weight i (from 1) is spread
# evenly from edge i-1 to edge i. Tolerance is relative to the total.
proc geknee::optimise::Rise_to {edges weights value tolerance} {
    set below 0.0
    set i 1
    foreach weight $weights {
        set above [expr {$below + $weight}]
        if {$above >= $value - $tolerance && $weight > 0} {
            set low [lindex $edges [expr {$i - 1}]]
            set high [lindex $edges $i]
            set share [expr {min(1.0, max(0.0, ($value - $below) / $weight))}]
            return [expr {$low + $share * ($high - $low)}]
        }
        set below $above
        incr i
    }
    return [lindex $edges end]
}

# Highest ln s at which the cumulative bend is still at or under a value
proc geknee::optimise::Fall_to {edges weights value tolerance} {
    set above [tcl::mathop::+ 0.0 {*}$weights]
    for {set i [llength $weights]} {$i >= 1} {incr i -1} {
        set weight [lindex $weights [expr {$i - 1}]]
        set below [expr {$above - $weight}]
        if {$below <= $value + $tolerance && $weight > 0} {
            set low [lindex $edges [expr {$i - 1}]]
            set high [lindex $edges $i]
            set share [expr {min(1.0, max(0.0, ($value - $below) / $weight))}]
            return [expr {$low + $share * ($high - $low)}]
        }
        set above $below
    }
    return [lindex $edges 0]
}

# Shortest stretch of ln s that holds half of the total bend
#
# When one lattice slew's stretch holds half the bend alone, the band is that
# whole stretch, so a kink between two lattice slews stays inside it. Otherwise
# the bend is spread with a constant density over each stretch, so a shortest
# stretch can always be slid until one of its ends is an edge: the search
# tries every edge as the low end and as the high end. Equal widths keep the
# lower stretch. Returns {low high} in ln s.
proc geknee::optimise::Half_band {edges weights total} {
    set half [expr {0.5 * $total}]
    set tolerance [expr {1e-12 * $total}]
    set best {}
    set i 0
    foreach weight $weights {
        if {$weight >= $half - $tolerance} {
            set low [lindex $edges $i]
            set high [lindex $edges [expr {$i + 1}]]
            set width [expr {$high - $low}]
            if {$best eq "" || $width < [lindex $best 2] - 1e-12} {
                set best [list $low $high $width]
            }
        }
        incr i
    }
    if {$best ne ""} {
        return [lrange $best 0 1]
    }

    set cumulative 0.0
    foreach edge $edges weight [concat $weights 0.0] {
        set tries {}
        if {$cumulative + $half <= $total + $tolerance} {
            lappend tries [list $edge [Rise_to $edges $weights [expr {$cumulative + $half}] $tolerance]]
        }
        if {$cumulative - $half >= -$tolerance} {
            lappend tries [list [Fall_to $edges $weights [expr {$cumulative - $half}] $tolerance] $edge]
        }
        foreach try $tries {
            lassign $try low high
            set width [expr {$high - $low}]
            if {$best eq "" || $width < [lindex $best 2] - 1e-12
                || ($width <= [lindex $best 2] + 1e-12 && $low < [lindex $best 0] - 1e-12)} {
                set best [list $low $high $width]
            }
        }
        set cumulative [expr {$cumulative + $weight}]
    }
    return [lrange $best 0 1]
}

# Critical input ramp of each load, its band, and the arc's region
#
# The bend of each inner lattice slew is spread evenly in ln s between the
# middles of its two lattice intervals. A load whose total bend is under the
# floor has a straight delay against slew and no critical ramp. The ramp is
# the simulated slew nearest in ln s to the half-bend point, below which half
# of the total lies, equal distances going to the lower slew. The band is the
# shortest stretch holding half of the total, each edge rounded outward to a
# simulated slew, where a slew within the edge tolerance counts as on it, and
# a band that reaches the middle of the first or last lattice interval reaches
# the range end. Returns a dict: ramps (load -> slew), bands (load -> {low
# high}), halves (load -> half-bend point as a slew), region ({low high}, or
# empty), median (the lower median of the ramps, or empty) and totals (load ->
# total bend).
proc geknee::optimise::critical {samples slews loads {shift 0.0}} {
    variable bend_floor
    variable edge_tolerance
    set slews [lsort -real -unique $slews]
    set bends [bends $samples $slews $loads $shift]
    set logs [lmap slew $slews {expr {log($slew)}}]
    set lattice [lattice [lindex $slews 0] [lindex $slews end] $shift]
    set lattice_logs [lmap slew $lattice {expr {log($slew)}}]
    set edges [lmap a [lrange $lattice_logs 0 end-1] b [lrange $lattice_logs 1 end] {expr {0.5 * ($a + $b)}}]
    set ramps [dict create]
    set bands [dict create]
    set halves [dict create]
    set totals [dict create]
    set criticals {}
    dict for {load list} $bends {
        set weights [lmap pair $list {lindex $pair 1}]
        set total [tcl::mathop::+ 0.0 {*}$weights]
        dict set totals $load $total
        if {$total < $bend_floor} {
            continue
        }

        # Take the simulated slew nearest the half-bend point
        set middle [Rise_to $edges $weights [expr {0.5 * $total}] [expr {1e-12 * $total}]]
        set ramp ""
        foreach slew $slews value $logs {
            set distance [expr {abs($value - $middle)}]
            if {$ramp eq "" || $distance < $nearest - 1e-12} {
                set ramp $slew
                set nearest $distance
            }
        }

        # Round the band's edges outward to simulated slews or to the range ends
        lassign [Half_band $edges $weights $total] low high
        set low_slew [lindex $slews 0]
        set high_slew [lindex $slews end]
        if {$low > [lindex $edges 0] + $edge_tolerance} {
            foreach slew $slews value $logs {
                if {$value <= $low + $edge_tolerance} {
                    set low_slew $slew
                }
            }
        }
        if {$high < [lindex $edges end] - $edge_tolerance} {
            foreach slew [lreverse $slews] value [lreverse $logs] {
                if {$value >= $high - $edge_tolerance} {
                    set high_slew $slew
                }
            }
        }
        dict set ramps $load $ramp
        dict set halves $load [geknee::deck::num [expr {exp($middle)}]]
        dict set bands $load [list $low_slew $high_slew]
        lappend criticals $ramp
    }
    return [dict create ramps $ramps bands $bands halves $halves totals $totals {*}[Region $bands $criticals]]
}

# Region and median critical slew of an arc's bands and ramps
proc geknee::optimise::Region {bands criticals} {
    if {[llength $criticals] == 0} {
        return [dict create region {} median {}]
    }
    set lows {}
    set highs {}
    foreach band [dict values $bands] {
        lappend lows [lindex $band 0]
        lappend highs [lindex $band 1]
    }
    set sorted [lsort -real $criticals]
    return [dict create median [lindex $sorted [expr {([llength $sorted] - 1) / 2}]] \
        region [list [tcl::mathfunc::min {*}$lows] [tcl::mathfunc::max {*}$highs]]]
}

# Whether two bands share a stretch of slew; bands that only touch do not
proc geknee::optimise::overlap {band other} {
    if {[llength $band] != 2 || [llength $other] != 2} {
        return 0
    }
    lassign $band low high
    lassign $other other_low other_high
    return [expr {max($low, $other_low) < min($high, $other_high)}]
}

# Half-bend points of dense slews on shifted lattices, against each load's band
#
# A load is within when the half-bend point of every shifted lattice lies
# within half a lattice step, in ln s, of its band on the first grid. Returns
# one list a load: the load, its band on the first grid and that grid's total,
# the half-bend point of each shift (empty without a ramp), the total of each
# shift, and a verdict: within, apart, one ramp (a ramp on one grid and not
# on the other, or on some shifts only) or none.
proc geknee::optimise::converge {samples slews dense loads {shifts {0.25 0.5 0.75}}} {
    variable lattice_count
    set slews [lsort -real -unique $slews]
    set step [expr {log(double([lindex $slews end]) / [lindex $slews 0]) / ($lattice_count - 1)}]
    set first [critical $samples $slews $loads]
    foreach shift $shifts {
        set shifted($shift) [critical $samples $dense $loads $shift]
    }
    set rows {}
    foreach load $loads {
        set band [expr {[dict exists $first bands $load] ? [dict get $first bands $load] : ""}]
        set points {}
        set totals {}
        foreach shift $shifts {
            lappend points [expr {[dict exists $shifted($shift) halves $load] ? [dict get $shifted($shift) halves $load] : ""}]
            lappend totals [dict get $shifted($shift) totals $load]
        }
        set ramps [llength [lsearch -all -not -exact $points ""]]
        if {$band eq "" && $ramps == 0} {
            set verdict none
        } elseif {$band eq "" || $ramps < [llength $shifts]} {
            set verdict "one ramp"
        } else {
            set verdict within
            foreach point $points {
                if {![near_band $band $point $step]} {
                    set verdict apart
                }
            }
        }
        lappend rows [list $load $band [dict get $first totals $load] $points $totals $verdict]
    }
    return $rows
}

# Whether a slew lies within half a lattice step, in ln s, of a band
proc geknee::optimise::near_band {band slew step} {
    lassign $band low high
    set value [expr {log($slew)}]
    return [expr {$value >= log($low) - 0.5 * $step && $value <= log($high) + 0.5 * $step}]
}

# Bands on the first grid against those of other samples on the lattice
#
# The other samples hold the lattice slews of the first grid's range, such
# as a run with other deck settings. Returns one list a load: the load, the
# band on each (empty without a ramp), the total on each, and a verdict:
# overlap, apart, one ramp or none.
proc geknee::optimise::agree {samples slews other loads} {
    set slews [lsort -real -unique $slews]
    set lattice [lattice [lindex $slews 0] [lindex $slews end]]
    return [compare_bands $samples $slews $other $lattice $loads]
}

# Bands of two runs, each found on that run's own simulated slews
#
# The two runs may hold different slews, as when other deck settings move the
# band decks' midpoints. Returns one list a load, as agree does: the load, the
# band of each run (empty without a ramp), the total of each, and a verdict:
# overlap, apart, one ramp or none.
proc geknee::optimise::compare_bands {samples slews other other_slews loads} {
    set first [critical $samples $slews $loads]
    set second [critical $other $other_slews $loads]
    set rows {}
    foreach load $loads {
        set bands {}
        foreach critical [list $first $second] {
            lappend bands [expr {[dict exists $critical bands $load] ? [dict get $critical bands $load] : ""}]
        }
        lassign $bands band other_band
        if {$band eq "" && $other_band eq ""} {
            set verdict none
        } elseif {$band eq "" || $other_band eq ""} {
            set verdict "one ramp"
        } elseif {[overlap $band $other_band]} {
            set verdict overlap
        } else {
            set verdict apart
        }
        lappend rows [list $load $band $other_band [dict get $first totals $load] [dict get $second totals $load] $verdict]
    }
    return $rows
}

# Least, median and greatest of a list of numbers
proc geknee::optimise::spread {values} {
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [median $sorted] [lindex $sorted end]]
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
    variable kinds
    variable aim_pct
    variable aim_ns
    set slews [lsort -real -unique $slews]
    set loads [lsort -real -unique $loads]
    set index_1 [lsort -real -unique [concat [list [lindex $slews 0] [lindex $slews end]] $start_slew]]
    set index_2 [list [lindex $loads 0] [lindex $loads end]]

    # Read the SPICE value and the allowed error of every candidate point once, a row a slew
    set share [expr {$aim_pct / 100.0}]
    set spice [dict create]
    foreach kind $kinds {
        dict set spice $kind values {}
        dict set spice $kind allowed {}
    }
    foreach slew $slews {
        set rows [dict create]
        foreach load $loads {
            set point_key [key $slew $load]
            if {![dict exists $samples $point_key]} {
                error "no sample at [list $slew $load]"
            }
            foreach kind $kinds {
                set reference [dict get $samples $point_key $kind]
                dict lappend rows $kind,values $reference
                dict lappend rows $kind,allowed [expr {max($share * abs($reference), $aim_ns)}]
            }
        }
        foreach kind $kinds {
            foreach part {values allowed} {
                dict set spice $kind $part [linsert [dict get $spice $kind $part] end [dict get $rows $kind,$part]]
            }
        }
    }

    set rows [llength $slews]
    set columns [llength $loads]
    while 1 {
        set base [Point_scores $samples $spice $index_1 $index_2 $slews $loads 0 $rows 0 $columns]
        lassign [Summary $base $slews $loads $index_1 $index_2] worst
        if {[llength $index_1] == [llength $slews] && [llength $index_2] == [llength $loads]} {
            return [dict create index_1 $index_1 index_2 $index_2 worst $worst met 0]
        }
        if {$worst <= 1.0} {
            return [dict create index_1 $index_1 index_2 $index_2 worst $worst met 1]
        }

        # Try each breakpoint not yet in the index
        #
        # A new breakpoint changes the interpolation only between its two neighbours,
        # so only the rows or columns there are scored again, and every other point
        # keeps the score that it has under the index as it stands.
        set best ""
        foreach axis {1 2} {
            set pool [expr {$axis == 1 ? $slews : $loads}]
            set current [set index_$axis]
            foreach value $pool {
                if {$value in $current} {
                    continue
                }
                set trial [lsort -real [concat $current [list $value]]]
                set position [lsearch -exact $trial $value]
                set first [lsearch -exact $pool [lindex $trial $position-1]]
                set last [lsearch -exact $pool [lindex $trial $position+1]]
                if {$axis == 1} {
                    set part [Point_scores $samples $spice $trial $index_2 $slews $loads $first $last 0 $columns]
                    set scores [lreplace $base $first $last {*}$part]
                    set score [Summary $scores $slews $loads $trial $index_2]
                } else {
                    set part [Point_scores $samples $spice $index_1 $trial $slews $loads 0 $rows $first $last]
                    set scores [lmap base_row $base part_row $part {lreplace $base_row $first $last {*}$part_row}]
                    set score [Summary $scores $slews $loads $index_1 $trial]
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

# Aim scores of the candidate points in some rows and columns of the grid
#
# The rows first to last of the slews and the columns first to last of the loads
# are scored, each point by its worst table, as assess reckons it. spice holds each
# kind's SPICE values and allowed errors, a row a slew. Returns the scores a row a slew.
proc geknee::optimise::Point_scores {samples spice index_1 index_2 slews loads first_row last_row first_column last_column} {
    variable kinds
    set tables [tables $samples $index_1 $index_2]
    set some_slews [lrange $slews $first_row $last_row]
    set some_loads [lrange $loads $first_column $last_column]
    set matrices {}
    foreach kind $kinds {
        set grid [geknee::table::lookup_grid $index_1 $index_2 [dict get $tables $kind] $some_slews $some_loads]
        set references [lmap row [lrange [dict get $spice $kind values] $first_row $last_row] {
            lrange $row $first_column $last_column
        }]
        set allowances [lmap row [lrange [dict get $spice $kind allowed] $first_row $last_row] {
            lrange $row $first_column $last_column
        }]
        if {[string match *transition $kind]} {
            lappend matrices [lmap values $grid spices $references allowed $allowances {
                lmap value $values reference $spices allowance $allowed {
                    expr {abs(($value < 0.0 ? 0.0 : $value) - $reference) / $allowance}
                }
            }]
        } else {
            lappend matrices [lmap values $grid spices $references allowed $allowances {
                lmap value $values reference $spices allowance $allowed {
                    expr {abs($value - $reference) / $allowance}
                }
            }]
        }
    }
    lassign $matrices a b c d
    return [lmap row_a $a row_b $b row_c $c row_d $d {
        lmap w $row_a x $row_b y $row_c z $row_d {tcl::mathfunc::max $w $x $y $z}
    }]
}

# Worst and mean of the point scores over the candidates that are not breakpoints
#
# The points are taken in the grid's own order, so the mean is the same sum for
# every trial that gives the same scores, and ties between trials fall the same way.
proc geknee::optimise::Summary {scores slews loads index_1 index_2} {
    set on_2 [lmap load $loads {expr {$load in $index_2}}]
    set list {}
    foreach slew $slews row $scores {
        if {$slew in $index_1} {
            lappend list {*}[lmap score $row on $on_2 {expr {$on ? [continue] : $score}}]
        } else {
            lappend list {*}$row
        }
    }
    if {[llength $list] == 0} {
        return {0.0 0.0}
    }
    return [list [tcl::mathfunc::max {*}$list] [expr {[tcl::mathop::+ {*}$list] / [llength $list]}]]
}

# Rank two {worst mean} scores: the lower worst, then the lower mean
proc geknee::optimise::better {score other} {
    lassign $score worst mean
    lassign $other other_worst other_mean
    return [expr {$worst < $other_worst || ($worst == $other_worst && $mean < $other_mean)}]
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
