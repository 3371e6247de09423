# Index optimiser suite

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

# Build samples from a delay and a transition function of slew and load
proc samples {slews loads delay transition} {
    set result [dict create]
    foreach slew $slews {
        foreach load $loads {
            set d [apply [list {s c} $delay] $slew $load]
            set t [apply [list {s c} $transition] $slew $load]
            dict set result [geknee::optimise::key $slew $load] \
                [dict create cell_rise $d cell_fall [expr {0.9 * $d}] rise_transition $t fall_transition [expr {0.8 * $t}]]
        }
    }
    return $result
}

test optimise-1.1 {the score crosses 1 just past 4% of SPICE} -body {
    list [expr {[geknee::optimise::score 0.10401 0.1 4.0 0.0016] > 1}] \
        [expr {[geknee::optimise::score 0.10399 0.1 4.0 0.0016] > 1}]
} -result {1 0}

test optimise-1.2 {the score crosses 1 just past the 1.6 ps floor} -body {
    list [expr {[geknee::optimise::score 0.01161 0.01 4.0 0.0016] > 1}] \
        [expr {[geknee::optimise::score 0.01159 0.01 4.0 0.0016] > 1}] \
        [expr {[geknee::optimise::score -0.02161 -0.02 4.0 0.0016] > 1}]
} -result {1 0 1}

test optimise-1.3 {the bound crosses 1 just past 5% or 2 ps} -body {
    list [expr {[geknee::optimise::score 0.10501 0.1 5.0 0.002] > 1}] \
        [expr {[geknee::optimise::score 0.10499 0.1 5.0 0.002] > 1}] \
        [expr {[geknee::optimise::score 0.01201 0.01 5.0 0.002] > 1}] \
        [expr {[geknee::optimise::score 0.01199 0.01 5.0 0.002] > 1}]
} -result {1 0 1 0}

# A plane is exact under bilinear interpolation, so errors come only from planted values
set plane_slews {0.01 0.1 1.0}
set plane_loads {0.001 0.01 0.1}
set plane [samples $plane_slews $plane_loads {expr {0.05 + 0.2 * $s + 3.0 * $c}} {expr {0.02 + 0.5 * $s + 5.0 * $c}}]
set plane_tables [geknee::optimise::tables $plane {0.01 1} {0.001 0.1}]

test optimise-2.1 {assess picks the worse of two points, in both orders} -body {
    set planted $plane
    dict set planted {0.1 0.01} cell_rise 0.3
    dict set planted {0.01 0.01} cell_fall 0.2
    set a [geknee::optimise::assess $plane_tables $planted {{0.1 0.01} {0.01 0.01}} 5.0 0.002]
    set b [geknee::optimise::assess $plane_tables $planted {{0.01 0.01} {0.1 0.01}} 5.0 0.002]
    list [dict get $a point] [dict get $a kind] [dict get $b point] [dict get $b kind]
} -result {{0.1 0.01} cell_rise {0.1 0.01} cell_rise}

test optimise-2.2 {assess gives the median of the point scores} -body {
    set planted $plane
    # The table gives 0.1 ns there, so SPICE at 0.1 / 1.01 is 1% off: a fifth of the bound
    dict set planted {0.1 0.01} cell_rise [expr {0.1 / 1.01}]
    set result [geknee::optimise::assess $plane_tables $planted {{0.1 0.01} {0.01 0.01} {0.1 0.1}} 5.0 0.002]
    list [format %.3f [dict get $result worst]] [format %.3f [dict get $result median]]
} -result {0.200 0.000}

test optimise-2.5 {the median of odd and even counts, in any order, and of nothing} -body {
    list [geknee::optimise::median {3 1 2}] [geknee::optimise::median {4 1 3 2}] \
        [geknee::optimise::median {2 4 1 3}] [catch {geknee::optimise::median {}}]
} -result {2 2.5 2.5 1}

test optimise-2.3 {a table with an unsampled breakpoint names the point} -body {
    catch {geknee::optimise::tables $plane {0.01 0.5} {0.001 0.1}} message options
    list [lindex [dict get $options -errorcode] 1] [lindex [dict get $options -errorcode] 2]
} -result {MISSING {{0.5 0.001} {0.5 0.1}}}

test optimise-2.4 {assess refuses a point without a sample and an empty point list} -body {
    list [catch {geknee::optimise::assess $plane_tables $plane {{0.5 0.5}} 5.0 0.002}] \
        [catch {geknee::optimise::assess $plane_tables $plane {} 5.0 0.002}]
} -result {1 1}

# Delay with a knee: flat below 0.1 ns and rising steeply above it, on a
# geometric grid whose spacing changes along the axis
set knee_slews {0.01 0.02 0.04 0.07 0.1 0.13 0.2 0.4 0.8 1.5}
set knee_loads {0.001 0.01}
set knee_delay {expr {0.05 + 10.0 * $c + ($s > 0.1 ? 0.5 * ($s - 0.1) : 0.0)}}
set knee [samples $knee_slews $knee_loads $knee_delay {expr {0.02 + 0.3 * $s + 5.0 * $c}}]

test optimise-3.1 {the critical input ramp is the slew of the knee} -body {
    set critical [geknee::optimise::critical $knee $knee_slews $knee_loads]
    list [dict get $critical ramps] [dict get $critical median]
} -result {{0.001 0.1 0.01 0.1} 0.1}

test optimise-3.2 {midpoints added on both sides do not move the critical ramp} -body {
    set finer [lsort -real [concat $knee_slews {0.0837 0.1140}]]
    set samples [samples $finer $knee_loads $knee_delay {expr {0.02 + 0.3 * $s + 5.0 * $c}}]
    dict get [geknee::optimise::critical $samples $finer $knee_loads] median
} -result 0.1

test optimise-3.3 {a 1 ps bend at a zero crossing loses to a 6 ps bend at 60 ps} -body {
    # Even spacing, so only the scale differs: delay crosses zero at 0.3 ns and is 60 ps at 0.8 ns
    set slews {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
    set loads {0.001}
    set delay {expr {0.12 * ($s - 0.3) + ($s == 0.3 ? 0.001 : 0.0) + ($s == 0.8 ? -0.006 : 0.0)}}
    set samples [samples $slews $loads $delay {expr {0.02 + 0.3 * $s}}]
    dict get [geknee::optimise::critical $samples $slews $loads] median
} -result 0.8

test optimise-3.4 {a band with too few slews gets midpoints} -body {
    set critical [dict create bands {0.001 {0.07 0.13}}]
    geknee::optimise::band_midpoints $critical $knee_slews
} -result {0.083666 0.114018}

test optimise-3.5 {a band with three slews inside gets none} -body {
    set critical [dict create bands {0.001 {0.04 0.2}}]
    geknee::optimise::band_midpoints $critical $knee_slews
} -result {}

test optimise-3.6 {a knee on a geometric axis is found at the knee, and its band holds half the bend} -body {
    # Slope 0.3 s / sqrt(s^2 + 0.01) turns from 0.03 to 0.3 around 0.1 ns. On the candidates,
    # which are the lattice, the bends less their allowances total 0.0959 (0.261 before them,
    # most of the difference at the small slews, where the lattice is finest). Half of it lies
    # below 0.0933 ns, nearest to the candidate 0.0975 ns, and the shortest half rounds outward
    # to 0.0392 and 0.1538 ns. At 0.01 pF the same bends sit on a delay 0.09 ns longer, whose
    # allowance of 0.5% leaves a total of 0.0185, under the floor, so that load has no ramp
    set slews [geknee::deck::geometric 0.01 1.5 12]
    set loads {0.001 0.01}
    set curve {expr {0.02 + 10.0 * $c + 0.3 * sqrt($s * $s + 0.01)}}
    set samples [samples $slews $loads $curve {expr {0.02 + 0.3 * $s}}]
    set critical [geknee::optimise::critical $samples $slews $loads]
    list [dict get $critical median] [dict get $critical bands] [dict get $critical halves] \
        [format %.4f [dict get $critical totals 0.001]] [format %.4f [dict get $critical totals 0.01]]
} -result {0.0975287 {0.001 {0.0392175 0.153801}} {0.001 0.0932678} 0.0959 0.0185}

# Lattice of 1 to 2048 ns by doubling, whose stretches are ln 2 wide between
# the interval middles 1.41, 2.83, 5.66 ... 1448 ns
set doubling_slews {1 2 4 8 16 32 64 128 256 512 1024 2048}

# Delays that bend by the given amounts at lattice slews, after the allowance
#
# Each bend is planted with the turn that a numerics error at its slew could
# make added to it, so the measure leaves exactly the bend given. The delay
# starts at 0 with slope 0.
proc planted_delays {slews bends} {
    set share $geknee::deck::rule_share
    set floor $geknee::deck::rule_floor
    set values [list 0.0]
    set slope 0.0
    for {set k 0} {$k < [llength $slews] - 1} {incr k} {
        lassign [lrange $slews [expr {$k - 1}] [expr {$k + 1}]] below slew above
        set value [lindex $values end]
        if {$k > 0 && [dict exists $bends $slew]} {
            set turn [expr {max($share * abs($value), $floor) * (1.0 / ($slew - $below) + 1.0 / ($above - $slew))}]
            set slope [expr {$slope + [dict get $bends $slew] + $turn}]
        }
        lappend values [expr {$value + $slope * ([lindex $slews [expr {$k + 1}]] - [lindex $slews $k])}]
    }
    return $values
}

# Samples of one load from lists of cell_rise and cell_fall values
proc delay_samples {slews load rises falls} {
    set samples [dict create]
    foreach slew $slews rise $rises fall $falls {
        dict set samples [geknee::optimise::key $slew $load] \
            [dict create cell_rise $rise cell_fall $fall rise_transition 0.1 fall_transition 0.1]
    }
    return $samples
}

# Critical ramp of the doubling lattice with net bends at 2, 4 and 8 ns
proc doubling {b2 b4 b8} {
    set delays [planted_delays $::doubling_slews [dict create 2 $b2 4 $b4 8 $b8]]
    return [geknee::optimise::critical [delay_samples $::doubling_slews 0.001 $delays $delays] $::doubling_slews {0.001}]
}

test optimise-3.7 {a straight delay has no critical ramp, and a total bend just past the floor has one} -body {
    set result {}
    foreach bend {0.0 0.0199 0.0201} {
        set delays [planted_delays $doubling_slews [dict create 32 $bend]]
        set critical [geknee::optimise::critical [delay_samples $doubling_slews 0.001 $delays $delays] \
            $doubling_slews {0.001}]
        lappend result [dict get $critical median] [format %.4f [dict get $critical totals 0.001]]
    }
    set result
} -result {{} 0.0000 {} 0.0199 32 0.0201}

test optimise-3.8 {the ramp is the simulated slew nearer the half-bend point, on both sides of the middle} -body {
    # Bends of 0.5, 0.375 and 0.125 put half of the bend exactly at 2.83 ns, halfway in ln s
    # between 2 and 4 ns, so the lower slew is taken; 1/64 more at 2 ns or at 4 ns moves the
    # half point just below or just above it
    list [dict get [doubling 0.5 0.375 0.125] ramps] [dict get [doubling 0.515625 0.359375 0.125] ramps] \
        [dict get [doubling 0.484375 0.390625 0.125] ramps]
} -result {{0.001 2} {0.001 2} {0.001 4}}

test optimise-3.13 {a band reaching the middle of the first or last lattice interval reaches the range end} -body {
    # Bends of 0.4, 0.3 and 0.3 at 2, 4 and 8 ns: the shortest half takes all of 2 ns's stretch
    # from 1.41 ns and a third of 4 ns's, to 3.56 ns, so it runs from 1 to 4 ns. Bends of 0.3,
    # 0.3 and 0.4 at 256, 512 and 1024 ns put it from 575 to 1448 ns, the middle of the last
    # interval, so it runs from 512 to 2048 ns, a knee at the range end
    set delays [planted_delays $doubling_slews [dict create 256 0.3 512 0.3 1024 0.4]]
    set top [geknee::optimise::critical [delay_samples $doubling_slews 0.001 $delays $delays] $doubling_slews {0.001}]
    list [dict get [doubling 0.4 0.3 0.3] bands] [dict get $top bands] \
        [dict get [geknee::optimise::coverage $top $doubling_slews] knees]
} -result {{0.001 {1 4}} {0.001 {512 2048}} 0.001}

test optimise-3.14 {a stretch that holds half the bend alone is the whole band, with the ramp off its centre} -body {
    # Bends of 0.3, 0 and 0.7: half the bend lies 2/7 into 8 ns's stretch (6.90 ns, nearest
    # 8 ns). That stretch alone holds more than half, so the band is all of it, 5.66 to
    # 11.3 ns, rounded outward to 4 and 16 ns
    set critical [doubling 0.3 0.0 0.7]
    list [dict get $critical ramps] [dict get $critical bands] [dict get $critical halves]
} -result {{0.001 8} {0.001 {4 16}} {0.001 6.89578}}

test optimise-3.9 {an even count of critical slews takes the lower median} -body {
    set slews {0.1 0.2 0.3 0.4 0.5}
    set loads {0.001 0.002}
    set samples [dict create]
    foreach slew $slews {
        dict set samples [geknee::optimise::key $slew 0.001] [dict create cell_rise [expr {$slew == 0.2 ? 0.1 : 0.0}] cell_fall 0.0 rise_transition 0.1 fall_transition 0.1]
        dict set samples [geknee::optimise::key $slew 0.002] [dict create cell_rise [expr {$slew == 0.4 ? 0.1 : 0.0}] cell_fall 0.0 rise_transition 0.1 fall_transition 0.1]
    }
    dict get [geknee::optimise::critical $samples $slews $loads] median
} -result 0.2

test optimise-3.10 {short bands are named by their load} -body {
    set critical [dict create bands {0.001 {0.07 0.13} 0.01 {0.04 0.2}}]
    dict get [geknee::optimise::coverage $critical {0.01 0.02 0.04 0.07 0.1 0.13 0.2 0.4}] short
} -result 0.001

test optimise-3.11 {an inner band needs three slews strictly inside, and its edge slews do not count} -body {
    # Slews 0.04 and 0.2 sit on the edges of the first band; 0.07, 0.1 and 0.13 are inside the second
    set slews {0.01 0.02 0.04 0.07 0.1 0.2 0.4}
    set critical [dict create bands {0.001 {0.04 0.2} 0.002 {0.02 0.2}}]
    list [geknee::optimise::coverage $critical $slews] [geknee::optimise::band_midpoints $critical $slews]
} -result {{inside {0.001 2 0.002 3} short 0.001 knees {}} {0.052915 0.083666 0.141421}}

test optimise-3.12 {a band that ends at the end of the range is a knee, covered by two slews inside, and still gets midpoints} -body {
    # A band from the range start is not a knee and needs three slews inside
    set slews {0.01 0.02 0.04 0.07 0.1 0.2 0.4}
    set bands {0.001 {0.01 0.07} 0.002 {0.01 0.1} 0.003 {0.1 0.4} 0.004 {0.07 0.4} 0.005 {0.01 0.4}}
    set critical [dict create bands $bands]
    list [geknee::optimise::coverage $critical $slews] [geknee::optimise::band_midpoints $critical $slews]
} -result {{inside {0.001 2 0.002 3 0.003 1 0.004 2 0.005 5} short {0.001 0.003} knees {0.003 0.004 0.005}} {0.0141421 0.0282843 0.052915 0.083666 0.141421 0.282843}}

test optimise-4.1 {a plane needs only its corners and the start slew} -body {
    set slews {0.01 0.03 0.1 0.3 1}
    set loads {0.001 0.01 0.1}
    set samples [samples $slews $loads {expr {0.05 + 0.2 * $s + 3.0 * $c}} {expr {0.02 + 0.5 * $s + 5.0 * $c}}]
    set choice [geknee::optimise::choose $samples $slews $loads 0.1]
    list [dict get $choice index_1] [dict get $choice index_2] [dict get $choice met]
} -result {{0.01 0.1 1} {0.001 0.1} 1}

test optimise-4.2 {the knee's slew is added first, and the search stops at the aim} -body {
    set samples [samples $knee_slews $knee_loads $knee_delay {expr {0.02 + 0.3 * $s + 5.0 * $c}}]
    set choice [geknee::optimise::choose $samples $knee_slews $knee_loads 0.01]
    list [dict get $choice index_1] [dict get $choice index_2] [dict get $choice met]
} -result {{0.01 0.1 1.5} {0.001 0.01} 1}

test optimise-4.3 {a tie between the axes goes to index_1, then to the lower value} -body {
    # Symmetric V shapes with their knees at 0.3 on both axes: slew 0.3 and load 0.3 cut
    # the worst error equally, and the slew must go first
    set slews {0.1 0.2 0.3 0.4 0.5}
    set loads {0.1 0.2 0.3 0.4 0.5}
    set vee {expr {1.0 + 0.5 * abs($s - 0.3) + 0.5 * abs($c - 0.3)}}
    set samples [samples $slews $loads $vee $vee]
    set first [geknee::optimise::choose $samples $slews $loads 0.1]
    list [dict get $first index_1] [dict get $first index_2] [dict get $first met]
} -result {{0.1 0.3 0.5} {0.1 0.3 0.5} 1}

test optimise-4.4 {two spikes need every slew around them} -body {
    # Spikes at 0.2 and 0.4 need their neighbours too, so every candidate is taken
    set slews {0.1 0.2 0.3 0.4 0.5}
    set loads {0.1 0.2 0.3}
    set spikes {expr {1.0 + ($c == 0.2 && ($s == 0.2 || $s == 0.4) ? 0.2 : 0.0)}}
    set samples [samples $slews $loads $spikes {expr {1.0}}]
    set choice [geknee::optimise::choose $samples $slews $loads 0.1]
    list [dict get $choice index_1] [dict get $choice index_2] [dict get $choice met]
} -result {{0.1 0.2 0.3 0.4 0.5} {0.1 0.2 0.3} 0}

test optimise-4.6 {the lower worst wins, then the lower mean, in both orders} -body {
    list [geknee::optimise::better {0.5 0.1} {0.6 0.01}] [geknee::optimise::better {0.6 0.01} {0.5 0.1}] \
        [geknee::optimise::better {0.5 0.1} {0.5 0.2}] [geknee::optimise::better {0.5 0.2} {0.5 0.1}] \
        [geknee::optimise::better {0.5 0.1} {0.5 0.1}]
} -result {1 0 1 0 0}

test optimise-4.5 {an arc that needs every candidate is a miss} -body {
    set slews {0.1 0.2 0.3}
    set loads {0.1 0.3}
    set samples [samples $slews $loads {expr {1.0}} {expr {1.0}}]
    dict set samples {0.2 0.1} cell_rise 2.0
    set choice [geknee::optimise::choose $samples $slews $loads 0.1]
    list [dict get $choice index_1] [dict get $choice met]
} -result {{0.1 0.2 0.3} 0}

test optimise-5.1 {validation uses the bound, not the aim} -body {
    set planted $plane
    dict set planted {0.1 0.01} cell_rise [expr {(0.05 + 0.02 + 0.03) * 1.045}]
    set result [geknee::optimise::validate $plane_tables $planted {{0.1 0.01}}]
    expr {[dict get $result worst] < 1.0 && [geknee::optimise::score [dict get $result value] [dict get $result spice] 4.0 0.0016] > 1.0}
} -result 1

# Bends of few slews

test optimise-6.1 {the lattice bends of three slews, and two slews, a missing sample and a garbled one are refused} -body {
    # Slopes of 0.09 from 0.1 to 0.2 ns and 0.18 from 0.2 to 0.4 ns. The lattice interval from
    # 0.187786 to 0.213008 ns holds 0.2 ns and has a slope of 0.13642, so the raw bends on its
    # ends are 0.04642 and 0.04358, less allowances of 0.02577 and 0.02400
    set slews {0.1 0.2 0.4}
    set samples [samples $slews {0.001} {expr {0.05 + 0.3 * $s * $s}} {expr {0.02}}]
    set bends [dict get [geknee::optimise::bends $samples $slews {0.001}] 0.001]
    set result [list [llength $bends] [lmap pair $bends {format %.4f [lindex $pair 1]}] \
        [catch {geknee::optimise::bends $samples {0.1 0.2} {0.001}} message] $message]
    set missing $samples
    dict unset missing {0.2 0.001} cell_fall
    lappend result [catch {geknee::optimise::critical $missing $slews {0.001}} message] $message
    foreach garbled {0.1x NaN {}} {
        set planted $samples
        dict set planted {0.4 0.001} cell_rise $garbled
        lappend result [catch {geknee::optimise::critical $planted $slews {0.001}} message] $message
    }
    set result
} -result {10 {0.0000 0.0000 0.0000 0.0000 0.0206 0.0196 0.0000 0.0000 0.0000 0.0000} 1 {the bend needs three slews or more} 1 {no cell_fall sample at 0.2 0.001} 1 {cell_rise at 0.4 0.001 is '0.1x', not a number} 1 {cell_rise at 0.4 0.001 is 'NaN', not a number} 1 {cell_rise at 0.4 0.001 is '', not a number}}

test optimise-6.2 {band midpoints on a lattice that was simulated move no bend, so the band stays} -body {
    # The candidates of the ci profile are the lattice, so the lattice reads simulated values
    # only, and the midpoints that band decks add change neither the bends nor the band
    set slews [geknee::deck::geometric 0.01 1.5 12]
    set curve {expr {0.02 + 10.0 * $c + 0.3 * sqrt($s * $s + 0.01) + 0.01 * sin(40.0 * $s)}}
    set result {}
    foreach grid [list $slews [lsort -real [concat $slews {0.0279 0.0440 0.0777 0.122474}]]] {
        set samples [samples $grid {0.001} $curve {expr {0.02 + 0.3 * $s}}]
        set critical [geknee::optimise::critical $samples $grid {0.001}]
        lappend result [format %.6f [dict get $critical totals 0.001]] [dict get $critical halves]
    }
    set result
} -result {1.235142 {0.001 0.0960938} 1.235142 {0.001 0.0960938}}

# Tables other than cell_rise as the worst

# Build samples from an expression of slew and load for each table
proc surfaces {slews loads expressions} {
    set result [dict create]
    foreach slew $slews {
        foreach load $loads {
            dict for {kind expression} $expressions {
                dict set result [geknee::optimise::key $slew $load] $kind [apply [list {s c} $expression] $slew $load]
            }
        }
    }
    return $result
}

# Plant SPICE values off the corners and assess the corner tables against them
proc planted {expressions plants points} {
    global plane_slews plane_loads
    set samples [surfaces $plane_slews $plane_loads $expressions]
    set tables [geknee::optimise::tables $samples {0.01 1} {0.001 0.1}]
    dict for {point values} $plants {
        dict for {kind spice} $values {
            dict set samples $point $kind $spice
        }
    }
    set result [geknee::optimise::assess $tables $samples $points 5.0 0.002]
    list [format %.3f [dict get $result worst]] [dict get $result kind] [dict get $result point] \
        [format %.6g [dict get $result value]] [dict get $result spice] \
        [lmap score [dict get $result scores] {format %.3f $score}]
}

# Four planes with no value shared on the 3 x 3 grid, so the corner tables are
# exact and every error comes from a planted value. At {0.1 0.01} they give
# 0.1, 0.085, 0.115 and 0.105 ns, and plane_a gives 0.082 ns at {0.01 0.01}.
set plane_a {expr {0.05 + 0.2 * $s + 3.0 * $c}}
set plane_b {expr {0.04 + 0.25 * $s + 2.0 * $c}}
set plane_c {expr {0.02 + 0.5 * $s + 4.5 * $c}}
set plane_d {expr {0.03 + 0.4 * $s + 3.5 * $c}}

test optimise-7.1 {assess reports cell_fall where it is the worst, and cell_rise when the surfaces swap} -body {
    # At {0.1 0.01} SPICE of 0.104 on plane_a scores 0.004 / 0.0052 = 0.769 and 0.10625 on
    # plane_b scores 0.02125 / 0.0053125 = 4. At {0.01 0.01} 0.08 on plane_a scores 0.002 / 0.004 = 0.5.
    set first [planted [dict create cell_rise $plane_a cell_fall $plane_b rise_transition $plane_c fall_transition $plane_d] \
        {{0.01 0.01} {cell_rise 0.08} {0.1 0.01} {cell_rise 0.104 cell_fall 0.10625}} {{0.01 0.01} {0.1 0.01}}]
    set second [planted [dict create cell_rise $plane_b cell_fall $plane_a rise_transition $plane_c fall_transition $plane_d] \
        {{0.01 0.01} {cell_fall 0.08} {0.1 0.01} {cell_rise 0.10625 cell_fall 0.104}} {{0.01 0.01} {0.1 0.01}}]
    list $first $second
} -result {{4.000 cell_fall {0.1 0.01} 0.085 0.10625 {0.500 4.000}} {4.000 cell_rise {0.1 0.01} 0.085 0.10625 {0.500 4.000}}}

test optimise-7.2 {assess reports rise_transition over a lesser cell_rise error, and cell_rise when they swap} -body {
    # SPICE of 0.125 on plane_c scores 0.01 / 0.00625 = 1.6, and 0.104 on plane_a scores 0.769
    set first [planted [dict create cell_rise $plane_a cell_fall $plane_b rise_transition $plane_c fall_transition $plane_d] \
        {{0.1 0.01} {cell_rise 0.104 rise_transition 0.125}} {{0.1 0.01}}]
    set second [planted [dict create cell_rise $plane_c cell_fall $plane_b rise_transition $plane_a fall_transition $plane_d] \
        {{0.1 0.01} {cell_rise 0.125 rise_transition 0.104}} {{0.1 0.01}}]
    list $first $second
} -result {{1.600 rise_transition {0.1 0.01} 0.115 0.125 1.600} {1.600 cell_rise {0.1 0.01} 0.115 0.125 1.600}}

test optimise-7.3 {assess reports fall_transition over a lesser cell_fall error, and cell_fall when they swap} -body {
    # SPICE of 0.096 on plane_d scores 0.009 / 0.0048 = 1.875, and 0.08 on plane_b scores 1.25
    set first [planted [dict create cell_rise $plane_a cell_fall $plane_b rise_transition $plane_c fall_transition $plane_d] \
        {{0.1 0.01} {cell_fall 0.08 fall_transition 0.096}} {{0.1 0.01}}]
    set second [planted [dict create cell_rise $plane_a cell_fall $plane_d rise_transition $plane_c fall_transition $plane_b] \
        {{0.1 0.01} {cell_fall 0.096 fall_transition 0.08}} {{0.1 0.01}}]
    list $first $second
} -result {{1.875 fall_transition {0.1 0.01} 0.105 0.096 1.875} {1.875 cell_fall {0.1 0.01} 0.105 0.096 1.875}}

# Net bends on the doubling lattice, planted in two curves. The mild curve
# bends by 0.25 at 4 ns and 0.125 at 8 ns, the steep one by 0.5 at 8 ns, so
# the larger bend is 0.25 at 4 ns and 0.5 at 8 ns, and neither curve alone
# gives it
set kink_mild [planted_delays $doubling_slews {4 0.25 8 0.125}]
set kink_steep [planted_delays $doubling_slews {8 0.5}]

test optimise-7.4 {the bend is the larger of cell_rise and cell_fall, with either one the steeper} -body {
    set result {}
    foreach {rise fall} [list $kink_mild $kink_steep $kink_steep $kink_mild] {
        set samples [delay_samples $doubling_slews 0.001 $rise $fall]
        lappend result [lmap pair [dict get [geknee::optimise::bends $samples $doubling_slews {0.001}] 0.001] {
            format %.4f [lindex $pair 1]
        }]
    }
    set result
} -result {{0.0000 0.2500 0.5000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000} {0.0000 0.2500 0.5000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000}}

test optimise-7.5 {the critical ramp and band follow the larger bend of cell_rise and cell_fall in both orders} -body {
    # Total 0.75 with half of it a quarter into 8 ns's stretch (6.73 ns, nearest 8 ns); that
    # stretch holds two thirds of the bend alone, so the band is all of it, 5.66 to 11.3 ns,
    # rounded outward to 4 and 16 ns. The mild curve alone would give a total of 0.375
    set result {}
    foreach {rise fall} [list $kink_mild $kink_steep $kink_steep $kink_mild] {
        set samples [delay_samples $doubling_slews 0.001 $rise $fall]
        set critical [geknee::optimise::critical $samples $doubling_slews {0.001}]
        lappend result [list [dict get $critical ramps] [dict get $critical bands] [dict get $critical halves] \
            [format %.4f [dict get $critical totals 0.001]]]
    }
    set result
} -result {{{0.001 8} {0.001 {4 16}} {0.001 6.72717} 0.7500} {{0.001 8} {0.001 {4 16}} {0.001 6.72717} 0.7500}}

test optimise-7.6 {a kink in cell_fall alone puts its slew in the index, and so does one in cell_rise} -body {
    # Across 0.1 to 0.5 ns the kink at 0.3 ns leaves 0.1 ns of error at 0.3 ns, 15 to 19%
    # of the delay there, and every other table is a plane, so only that slew is needed
    set slews {0.1 0.2 0.3 0.4 0.5}
    set loads {0.1 0.2 0.3}
    set plane {expr {0.5 + 0.27 * $s + 0.61 * $c}}
    set kinked {expr {0.4 + 0.13 * $s + 0.77 * $c + max(0.0, $s - 0.3)}}
    set result {}
    foreach {rise fall} [list $plane $kinked $kinked $plane] {
        set samples [surfaces $slews $loads [dict create cell_rise $rise cell_fall $fall \
            rise_transition {expr {0.03 + 0.41 * $s + 0.93 * $c}} fall_transition {expr {0.02 + 0.37 * $s + 1.13 * $c}}]]
        set choice [geknee::optimise::choose $samples $slews $loads 0.1]
        lappend result [dict get $choice index_1] [dict get $choice index_2] [dict get $choice met]
    }
    set result
} -result {{0.1 0.3 0.5} {0.1 0.3} 1 {0.1 0.3 0.5} {0.1 0.3} 1}

# A plane with one bump of 5% on cell_fall at the point {0.316228 0.01}, which
# is no candidate: the candidates all meet the aim, and the bump is a centre
# of the plane's index. Next to it, interpolation carries at most about three
# quarters of the bump, under the aim. At the bump the table is 0.05 / 1.05 of
# SPICE off, a score of 1.25 / 1.05 = 1.190 against the aim.
set bump_point {0.316228 0.01}
proc bumped {points} {
    set samples [samples [list] [list] {} {}]
    foreach point $points {
        lassign $point s c
        set d [expr {0.05 + 0.2 * $s + 3.0 * $c}]
        set t [expr {0.02 + 0.5 * $s + 5.0 * $c}]
        set fall [expr {0.9 * $d * ([geknee::optimise::key {*}$point] eq $::bump_point ? 1.05 : 1.0)}]
        dict set samples [geknee::optimise::key {*}$point] \
            [dict create cell_rise $d cell_fall $fall rise_transition $t fall_transition [expr {0.8 * $t}]]
    }
    return $samples
}
set bump_slews {0.01 0.1 0.5 1}
set bump_loads {0.001 0.0316228 0.1}
set bump_overlay {{0.0133 0.75} {0.0015 0.05}}

test optimise-8.1 {a centre that misses the aim adds its slew and load, and the search on the larger grid holds it} -body {
    set samples [bumped [geknee::deck::grid $bump_slews $bump_loads]]
    set choice [geknee::optimise::choose $samples $bump_slews $bump_loads 0.1]
    set found [geknee::optimise::centres [dict get $choice index_1] [dict get $choice index_2] {*}$bump_overlay]
    set samples [dict merge $samples [bumped [dict get $found points]]]
    set check [geknee::optimise::judge_centres $samples [dict get $choice index_1] [dict get $choice index_2] \
        [dict get $found points]]
    set grown [geknee::optimise::promote $bump_slews $bump_loads [dict get $check misses]]
    set samples [dict merge $samples [bumped [geknee::deck::grid [dict get $grown slews] [dict get $grown loads]]]]
    set again [geknee::optimise::choose $samples [dict get $grown slews] [dict get $grown loads] 0.1]
    set found_again [geknee::optimise::centres [dict get $again index_1] [dict get $again index_2] {*}$bump_overlay]
    set samples [dict merge $samples [bumped [dict get $found_again points]]]
    set check_again [geknee::optimise::judge_centres $samples [dict get $again index_1] [dict get $again index_2] \
        [dict get $found_again points]]
    list [dict get $choice index_1] [dict get $choice index_2] [dict get $choice met] \
        [dict get $found points] [dict get $check met] [dict get $check misses] [dict get $check kind] \
        [format %.3f [dict get $check worst]] [dict get $grown added_slews] [dict get $grown added_loads] \
        [dict get $again index_1] [dict get $again index_2] [dict get $again met] [dict get $check_again met]
} -result {{0.01 0.1 1} {0.001 0.1} 1 {{0.0316228 0.01} {0.316228 0.01}} 0 {{0.316228 0.01}} cell_fall 1.190 0.316228 0.01 {0.01 0.1 0.316228 0.5 1} {0.001 0.01 0.1} 1 1}

test optimise-8.2 {a centre scored just past the aim misses and one just under it meets, in both orders} -body {
    set samples [bumped [geknee::deck::grid {0.01 1} {0.001 0.1}]]
    # The plane gives the centre's cell_fall exactly, so a SPICE value 4% off scores 1
    set centres {{0.1 0.01} {0.0316228 0.00316228}}
    set plane [expr {0.9 * (0.05 + 0.2 * 0.1 + 3.0 * 0.01)}]
    set results {}
    foreach factor {1.0401 1.0399} {
        foreach order [list $centres [lreverse $centres]] {
            set planted [dict merge $samples [bumped $centres]]
            dict set planted {0.1 0.01} cell_fall [expr {$plane / $factor}]
            set check [geknee::optimise::judge_centres $planted {0.01 1} {0.001 0.1} $order]
            lappend results [dict get $check met] [dict get $check misses] [dict get $check point]
        }
    }
    set results
} -result {0 {{0.1 0.01}} {0.1 0.01} 0 {{0.1 0.01}} {0.1 0.01} 1 {} {0.1 0.01} 1 {} {0.1 0.01}}

test optimise-8.3 {promotion adds only the slews and loads that are new, each once} -body {
    geknee::optimise::promote {0.01 0.1 1} {0.001 0.1} {{0.316228 0.01} {0.316228 0.0316228} {0.1 0.01}}
} -result {slews {0.01 0.1 0.316228 1} loads {0.001 0.01 0.0316228 0.1} added_slews 0.316228 added_loads {0.01 0.0316228}}

test optimise-8.4 {centres cross the midpoints of both axes, and an index of one breakpoint has none} -body {
    list [dict get [geknee::optimise::centres {0.01 0.1 1} {0.001 0.1} {0.0133 0.75} {0.0015 0.05}] points] \
        [catch {geknee::optimise::centres {0.01} {0.001 0.1} {0.0133 0.75} {0.0015 0.05}}]
} -result {{{0.0316228 0.01} {0.316228 0.01}} 1}

test optimise-8.5 {judging centres needs a sample at each centre and at each breakpoint} -body {
    set samples [bumped [geknee::deck::grid {0.01 1} {0.001 0.1}]]
    list [catch {geknee::optimise::judge_centres $samples {0.01 1} {0.001 0.1} {{0.1 0.01}}}] \
        [catch {geknee::optimise::judge_centres $samples {0.01 0.5 1} {0.001 0.1} {{0.1 0.01}}}] \
        [catch {geknee::optimise::judge_centres $samples {0.01 1} {0.001 0.1} {}}]
} -result {1 1 1}

# Convergence of the band between the ci slews, dense slews and other deck settings

test optimise-3.15 {bands overlap only when they share a stretch of slew, in either order} -body {
    list [geknee::optimise::overlap {0.1 0.2} {0.2 0.4}] [geknee::optimise::overlap {0.2 0.4} {0.1 0.2}] \
        [geknee::optimise::overlap {0.1 0.2} {0.19999 0.4}] [geknee::optimise::overlap {0.19999 0.4} {0.1 0.2}] \
        [geknee::optimise::overlap {0.1 0.4} {0.2 0.3}] [geknee::optimise::overlap {} {0.2 0.3}]
} -result {0 0 1 1 1 0}

test optimise-3.16 {a half-bend point within half a lattice step of a band is near it, and one just past is not} -body {
    # A step of ln 2 puts the limits at 4 / sqrt(2) = 2.82843 and 16 x sqrt(2) = 22.6274 ns
    set result {}
    foreach point {2.8285 2.8283 22.627 22.628 8} {
        lappend result [geknee::optimise::near_band {4 16} $point [expr {log(2.0)}]]
    }
    set result
} -result {1 0 1 0 1}

# Samples of one curve on the ci slews and another on 64 dense slews, a load each
proc two_grids {coarse dense curves} {
    set samples [dict create]
    foreach {load coarse_curve dense_curve} $curves {
        foreach grid [list $coarse $dense] curve [list $coarse_curve $dense_curve] {
            foreach slew $grid {
                set delay [apply [list s $curve] $slew]
                dict set samples [geknee::optimise::key $slew $load] \
                    [dict create cell_rise $delay cell_fall $delay rise_transition 0.1 fall_transition 0.1]
            }
        }
    }
    return $samples
}

test optimise-3.17 {convergence puts half-bend points within, below and above a band, and names one ramp and none} -body {
    # At 0.001 pF both grids hold the knee of 3.6. At 0.002 pF the ci slews hold a kink of 0.5 at
    # 0.02 ns and the dense ones a kink of 0.5 at 0.3 ns, so the dense half points lie above the
    # band; at 0.003 pF the two kinks swap, so they lie below it. At 0.004 pF the ci slews hold
    # the kink and the dense ones a straight delay, and at 0.005 pF both are straight. The range
    # ends lie on both grids, so both curves meet there
    set coarse [geknee::deck::geometric 0.01 1.5 12]
    set dense [geknee::deck::geometric 0.01 1.5 64]
    set knee {expr {0.02 + 0.3 * sqrt($s * $s + 0.01)}}
    set low {expr {0.03 + 0.5 * max(0.0, $s - 0.02) - 0.5 * 1.48 * ($s - 0.01) / 1.49}}
    set high {expr {0.03 + 0.5 * max(0.0, $s - 0.3) - 0.5 * 1.2 * ($s - 0.01) / 1.49}}
    set straight {expr {0.03}}
    set samples [two_grids $coarse $dense [list 0.001 $knee $knee 0.002 $low $high 0.003 $high $low \
        0.004 $low $straight 0.005 $straight $straight]]
    lmap row [geknee::optimise::converge $samples $coarse $dense {0.001 0.002 0.003 0.004 0.005}] {
        lassign $row load band total points totals verdict
        list $load $band [format %.3f $total] $points [lmap value $totals {format %.3f $value}] $verdict
    }
} -result {{0.001 {0.0392175 0.153801} 0.110 {0.090199 0.0909621 0.0899738} {0.109 0.108 0.110} within} {0.002 {0.01 0.0248687} 0.407 {0.285311 0.301735 0.305559} {0.490 0.486 0.489} apart} {0.003 {0.153801 0.382483} 0.490 {0.0186856 0.0198034 0.0212591} {0.417 0.416 0.386} apart} {0.004 {0.01 0.0248687} 0.407 {{} {} {}} {0.000 0.000 0.000} {one ramp}} {0.005 {} 0.000 {{} {} {}} {0.000 0.000 0.000} none}}

test optimise-3.18 {the bands of the ci slews and of other settings on the lattice overlap, lie apart, or one is straight} -body {
    # The other samples hold the lattice only. At 0.001 pF both hold the knee of 3.6, at 0.002
    # and 0.003 pF the kinks of 3.17 lie at 0.02 and 0.3 ns in either order, at 0.004 pF the
    # other settings give a straight delay, and at 0.005 pF both are straight
    set slews [lsort -real [concat [geknee::deck::geometric 0.01 1.5 12] {0.0279 0.0440}]]
    set lattice [geknee::optimise::lattice 0.01 1.5]
    set knee {expr {0.02 + 0.3 * sqrt($s * $s + 0.01)}}
    set low {expr {0.03 + 0.5 * max(0.0, $s - 0.02) - 0.5 * 1.48 * ($s - 0.01) / 1.49}}
    set high {expr {0.03 + 0.5 * max(0.0, $s - 0.3) - 0.5 * 1.2 * ($s - 0.01) / 1.49}}
    set straight {expr {0.03}}
    set curves [list 0.001 $knee $knee 0.002 $low $high 0.003 $high $low 0.004 $low $straight 0.005 $straight $straight]
    set samples [two_grids $slews {} [concat {*}[lmap {load first second} $curves {list $load $first {}}]]]
    set other [two_grids $lattice {} [concat {*}[lmap {load first second} $curves {list $load $second {}}]]]
    lmap row [geknee::optimise::agree $samples $slews $other {0.001 0.002 0.003 0.004 0.005}] {
        lassign $row load band other_band total other_total verdict
        list $load $band $other_band [format %.3f $total] [format %.3f $other_total] $verdict
    }
} -result {{0.001 {0.0440 0.153801} {0.0392175 0.153801} 0.110 0.110 overlap} {0.002 {0.01 0.0248687} {0.153801 0.382483} 0.407 0.490 apart} {0.003 {0.153801 0.382483} {0.01 0.0248687} 0.490 0.407 apart} {0.004 {0.01 0.0248687} {} 0.407 0.000 {one ramp}} {0.005 {} {} 0.000 0.000 none}}

# The lattice of the bend

test optimise-10.1 {the lattice is the ci candidates, and a shifted lattice keeps both range ends} -body {
    list [expr {[geknee::optimise::lattice 0.01 1.5] eq [geknee::deck::geometric 0.01 1.5 12]}] \
        [geknee::optimise::lattice 1 2048 0.5] [llength [geknee::optimise::lattice 0.01 1.5 0.25]] \
        [catch {geknee::optimise::lattice 1 2048 1.0} message] $message \
        [catch {geknee::optimise::lattice 1 2048 -0.25}] [catch {geknee::optimise::lattice 1 2048 x}]
} -result {1 {1 1.41421 2.82843 5.65685 11.3137 22.6274 45.2548 90.5097 181.019 362.039 724.077 1448.15 2048} 13 1 {a lattice shift lies between 0 and 1 step, not 1.0} 1 1}

test optimise-10.2 {a lattice slew between simulated slews reads their linear interpolation in s} -body {
    # On slews 1, 3 and 2048 ns with delays 0.1, 0.5 and 0.2 ns, the lattice slew 2 ns reads
    # 0.3 ns and 4 ns reads 0.5 - 0.3 / 2045 ns. The lattice slopes are 0.2, 0.099927 and
    # -0.000147, so the raw bends at 2 and 4 ns are both 0.100073, less allowances of
    # 0.0015 x 1.5 and 0.0024993 x 0.75
    set samples [delay_samples {1 3 2048} 0.001 {0.1 0.5 0.2} {0.1 0.5 0.2}]
    set bends [dict get [geknee::optimise::bends $samples {1 3 2048} {0.001}] 0.001]
    lmap pair [lrange $bends 0 2] {format "%s %.6f" {*}$pair}
} -result {{2 0.097823} {4 0.098199} {8 0.000000}}

test optimise-10.3 {a raw bend just under its allowance counts nothing and one just over counts the excess} -body {
    # A bump of height h at 32 ns on a flat delay of 0.1 ns turns the slope there by
    # h (1/16 + 1/32) = 3h/32, against an allowance of max(0.005 (0.1 + h), 0.0002) x 3/32, so
    # the bump reaches it at h = 0.0005 / 0.995 = 0.000502513 ns, and 1% past that it leaves
    # (0.000507538 - 0.000502538) x 3/32 = 4.69e-7. On a flat delay of 0.02 ns the floor of
    # 0.2 ps governs, h = 0.0002 ns reaches it, and 1% past it leaves 2e-6 x 3/32 = 1.88e-7.
    # The turns of the same bump at 16 and 64 ns stay under their allowances
    set result {}
    foreach base {0.1 0.02} reach {0.000502513 0.0002} {
        foreach factor {0.99 1.01} {
            set delays [lrepeat 12 $base]
            lset delays 5 [expr {$base + $factor * $reach}]
            set samples [delay_samples $doubling_slews 0.001 $delays $delays]
            lappend result [format %.3e [dict get [geknee::optimise::critical $samples $doubling_slews {0.001}] totals 0.001]]
        }
    }
    set result
} -result {0.000e+00 4.688e-07 0.000e+00 1.875e-07}

test optimise-10.4 {a band edge takes a slew within 1e-5 in ln s as on it, and rounds past one farther off} -body {
    # Bends of 0.3 at 16 ns and 0.7 at 64 ns make 64 ns's stretch, 45.2548 to 90.5097 ns, the
    # band. Slews 0.8e-5 inside each edge count as on it and become the edges; slews 1.2e-5
    # inside do not, so the edges round out to 32 and 128 ns. Six digits at 45 and 90 ns
    # resolve about 2e-6 in ln s, and the result gives each slew's distance from its edge
    set delays [planted_delays $doubling_slews {16 0.3 64 0.7}]
    set result {}
    foreach offset {0.8e-5 1.2e-5} {
        set low [geknee::deck::num [expr {sqrt(32.0 * 64.0) * exp($offset)}]]
        set high [geknee::deck::num [expr {sqrt(64.0 * 128.0) * exp(-$offset)}]]
        set slews [lsort -real [concat $doubling_slews [list $low $high]]]
        set samples [delay_samples $doubling_slews 0.001 $delays $delays]

        # Give each added slew the delay of the straight piece it lies on
        foreach slew [list $low $high] below {32 64} above {64 128} {
            set d0 [lindex $delays [lsearch $doubling_slews $below]]
            set d1 [lindex $delays [lsearch $doubling_slews $above]]
            set delay [expr {$d0 + ($d1 - $d0) * ($slew - $below) / double($above - $below)}]
            dict set samples [geknee::optimise::key $slew 0.001] \
                [dict create cell_rise $delay cell_fall $delay rise_transition 0.1 fall_transition 0.1]
        }
        lappend result [format %.2e [expr {log($low / sqrt(32.0 * 64.0))}]] \
            [format %.2e [expr {log(sqrt(64.0 * 128.0) / $high)}]] \
            [dict get [geknee::optimise::critical $samples $slews {0.001}] bands 0.001]
    }
    set result
} -result {8.09e-06 8.49e-06 {45.2552 90.5089} 1.25e-05 1.18e-05 {32 128}}

test optimise-10.5 {a kink between two lattice slews stays inside the band through both band decks} -body {
    # A slope change of 0.5 at 0.046 ns, between the lattice slews 0.0392 and 0.0618 ns, turns
    # the lattice slope by 70% of it at 0.0392 ns, whose stretch runs from 0.0312 to 0.0492 ns
    # and holds the kink. Each round adds the band's midpoints, as the flow's band decks do
    set slews [geknee::deck::geometric 0.01 1.5 12]
    set loads {0.001}
    set curve {expr {0.03 + 0.05 * $s + 0.5 * max(0.0, $s - 0.046)}}
    set result {}
    for {set round 0} {$round <= 2} {incr round} {
        set samples [samples $slews $loads $curve {expr {0.02 + 0.3 * $s}}]
        set critical [geknee::optimise::critical $samples $slews $loads]
        lassign [dict get $critical bands 0.001] low high
        set coverage [geknee::optimise::coverage $critical $slews]
        lappend result [list $low $high [expr {$low < 0.046 && 0.046 < $high}] [dict get $coverage inside 0.001]]
        set slews [lsort -real -unique [concat $slews [geknee::optimise::band_midpoints $critical $slews]]]
    }
    set result
} -result {{0.0248687 0.0618452 1 1} {0.0312296 0.0492485 1 1} {0.0312296 0.0492485 1 3}}

test optimise-10.6 {noise of 0.2 ps on 64 slews leaves the band around the half-bend point of the noiseless curve} -body {
    # The knee of 3.6 sampled at 64 geometric slews, with a seeded noise of up to 0.2 ps added
    # to every delay. A raw measure would see the turns of the noise at the small slews, where
    # neighbours lie a picosecond apart
    set dense [geknee::deck::geometric 0.01 1.5 64]
    set curve {expr {0.02 + 10.0 * $c + 0.3 * sqrt($s * $s + 0.01)}}
    set clean [samples $dense {0.001} $curve {expr {0.02 + 0.3 * $s}}]
    set noisy $clean
    expr {srand(20261221)}
    foreach slew $dense {
        set point [geknee::optimise::key $slew 0.001]
        foreach kind {cell_rise cell_fall} {
            dict set noisy $point $kind [expr {[dict get $noisy $point $kind] + 0.0002 * (2.0 * rand() - 1.0)}]
        }
    }
    set half [dict get [geknee::optimise::critical $clean $dense {0.001}] halves 0.001]
    set band [dict get [geknee::optimise::critical $noisy $dense {0.001}] bands 0.001]
    list $half $band [expr {[lindex $band 0] < $half && $half < [lindex $band 1]}]
} -result {0.0931522 {0.0730345 0.18968} 1}

test optimise-10.7 {the region runs from the lowest to the highest band edge over the loads, in either order} -body {
    set result {}
    foreach bands {{0.001 {0.02 0.1} 0.002 {0.01 0.05}} {0.001 {0.01 0.05} 0.002 {0.02 0.1}}
            {0.001 {0.01 0.3} 0.002 {0.02 0.1}} {0.001 {0.02 0.1} 0.002 {0.01 0.3}}} {
        lappend result [dict get [geknee::optimise::Region $bands {0.03 0.02}] region]
    }
    set result
} -result {{0.01 0.1} {0.01 0.1} {0.01 0.3} {0.01 0.3}}

test optimise-10.8 {least, median and greatest of a spread, in any order} -body {
    list [geknee::optimise::spread {1.19 2.68 0.95}] [geknee::optimise::spread {0.95 1.19 2.68}] \
        [geknee::optimise::spread {2.68 0.95}] [catch {geknee::optimise::spread {}}]
} -result {{0.95 1.19 2.68} {0.95 1.19 2.68} {0.95 1.815 2.68} 1}

cleanupTests
