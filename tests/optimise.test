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
    # Slope 0.3 s / sqrt(s^2 + 0.01) turns from 0.03 to 0.3 around 0.1 ns, so the total bend is
    # 0.2606 and half of it lies below 0.0666 ns, nearest to the candidate 0.0618 ns. The
    # shortest half runs from 0.0353 to 0.1225 ns, which round outward to 0.0249 and 0.1538 ns.
    set slews [geknee::deck::geometric 0.01 1.5 12]
    set loads {0.001 0.01}
    set curve {expr {0.02 + 10.0 * $c + 0.3 * sqrt($s * $s + 0.01)}}
    set samples [samples $slews $loads $curve {expr {0.02 + 0.3 * $s}}]
    set critical [geknee::optimise::critical $samples $slews $loads]
    list [dict get $critical median] [dict get $critical bands] [format %.4f [dict get $critical totals 0.001]]
} -result {0.0618452 {0.001 {0.0248687 0.153801} 0.01 {0.0248687 0.153801}} 0.2606}

test optimise-3.7 {a straight delay has no critical ramp, and a total bend just past the floor has one} -body {
    # A kink of slope change k at 0.3 ns bends by k there and nowhere else
    set slews {0.1 0.2 0.3 0.4 0.5}
    set loads {0.001}
    set result {}
    foreach change {0.0 0.0199 0.0201} {
        set kink [list expr "0.05 + 0.1 * \$s + ((\$s > 0.3) ? $change * (\$s - 0.3) : 0.0)"]
        set samples [samples $slews $loads $kink {expr {0.02}}]
        set critical [geknee::optimise::critical $samples $slews $loads]
        lappend result [dict get $critical median] [format %.4f [dict get $critical totals 0.001]]
    }
    set result
} -result {{} 0.0000 {} 0.0199 0.3 0.0201}

# Slews 1, 2, 4, 8 and 16 ns, so the bends of 2, 4 and 8 ns are spread over
# stretches of ln 2 between the interval middles 1.41, 2.83, 5.66 and 11.3 ns.
# The delays rise from 0 with slope 0 and bend by b2, b4 and b8.
proc doubling {b2 b4 b8} {
    set slews {1 2 4 8 16}
    set slope 0.0
    set value 0.0
    set values [list $value]
    foreach a {1 2 4 8} b {2 4 8 16} bend [list 0.0 $b2 $b4 $b8] {
        set slope [expr {$slope + $bend}]
        set value [expr {$value + $slope * ($b - $a)}]
        lappend values $value
    }
    set samples [dict create]
    foreach slew $slews value $values {
        dict set samples [geknee::optimise::key $slew 0.001] [dict create cell_rise $value cell_fall $value rise_transition 0.1 fall_transition 0.1]
    }
    return [geknee::optimise::critical $samples $slews {0.001}]
}

test optimise-3.8 {the ramp is the simulated slew nearer the half-bend point, on both sides of the middle} -body {
    # Bends of 0.5, 0.375 and 0.125 put half of the bend exactly at 2.83 ns, halfway in ln s
    # between 2 and 4 ns, so the lower slew is taken; 1/64 more at 2 ns or at 4 ns moves the
    # half point just below or just above it
    list [dict get [doubling 0.5 0.375 0.125] ramps] [dict get [doubling 0.515625 0.359375 0.125] ramps] \
        [dict get [doubling 0.484375 0.390625 0.125] ramps]
} -result {{0.001 2} {0.001 2} {0.001 4}}

test optimise-3.13 {a band reaching the middle of the first or last interval reaches the range end} -body {
    # Bends of 0.4, 0.3 and 0.3: the shortest half takes all of 2 ns's stretch from 1.41 ns and a
    # third of 4 ns's, to 3.56 ns, so it runs from 1 to 4 ns. Reversed, it runs from 4.49 to 11.3 ns,
    # and so from 4 to 16 ns, a knee at the range end
    list [dict get [doubling 0.4 0.3 0.3] bands] [dict get [doubling 0.3 0.3 0.4] bands] \
        [dict get [geknee::optimise::coverage [doubling 0.3 0.3 0.4] {1 2 4 8 16}] knees]
} -result {{0.001 {1 4}} {0.001 {4 16}} 0.001}

test optimise-3.14 {the band is the shortest stretch holding half the bend, not the stretch around the ramp} -body {
    # Bends of 0.3, 0 and 0.7: half the bend lies 2/7 into 8 ns's stretch (6.90 ns, nearest
    # 8 ns), and the shortest half lies in that stretch alone, from 5.66 to 9.28 ns
    set critical [doubling 0.3 0.0 0.7]
    list [dict get $critical ramps] [dict get $critical bands]
} -result {{0.001 8} {0.001 {4 16}}}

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

# Band edges and the least slew count of the bend

test optimise-6.1 {three slews give one bend, and two slews, a missing sample and a garbled one are refused} -body {
    # Slopes of 0.09 from 0.1 to 0.2 ns and 0.18 from 0.2 to 0.4 ns bend by 0.09 at 0.2 ns
    set slews {0.1 0.2 0.4}
    set samples [samples $slews {0.001} {expr {0.05 + 0.3 * $s * $s}} {expr {0.02}}]
    set bends [dict get [geknee::optimise::bends $samples $slews {0.001}] 0.001]
    set result [list [llength $bends] [lindex $bends 0 0] [format %.4f [lindex $bends 0 1]] \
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
} -result {1 0.2 0.0900 1 {the bend needs three slews or more} 1 {no cell_fall sample at 0.2 0.001} 1 {cell_rise at 0.4 0.001 is '0.1x', not a number} 1 {cell_rise at 0.4 0.001 is 'NaN', not a number} 1 {cell_rise at 0.4 0.001 is '', not a number}}

test optimise-6.2 {the bend is the same on a finer grid across a kink, so the band does not narrow} -body {
    # A slope change of 0.25 at 2 ns bends by 0.25 wherever the slews fall around it: on the
    # half-ns grid and with the midpoints 1.73 and 2.24 ns added, the total stays 0.25
    set result {}
    foreach slews {{0.5 1 1.5 2 2.5 3} {0.5 1 1.5 1.73205 2 2.23607 2.5 3}} {
        set samples [samples $slews {0.001} {expr {0.1 + 0.25 * max(0.0, $s - 2.0)}} {expr {0.1}}]
        set critical [geknee::optimise::critical $samples $slews {0.001}]
        lappend result [format %.4f [dict get $critical totals 0.001]] [dict get $critical ramps]
    }
    set result
} -result {0.2500 {0.001 2} 0.2500 {0.001 2}}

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

# Kinks on slews exact in binary. The mild curve's slope changes by 0.25 at
# 1.5 ns and by 0.125 at 2 ns, the steep curve's by 0.5 at 2 ns, so the larger
# bend is 0, 0.25, 0.5 and 0 at 1, 1.5, 2 and 2.5 ns, and neither curve alone
# gives it. The earlier bend, s times the second divided difference, is 0,
# 0.75, 2.0 and 0 there.
set kink_slews {0.5 1 1.5 2 2.5 3}
set kink_mild {expr {0.125 + 0.0625 * $s + 0.25 * max(0.0, $s - 1.5) + 0.125 * max(0.0, $s - 2.0)}}
set kink_steep {expr {0.25 + 0.03125 * $s + 0.5 * max(0.0, $s - 2.0)}}
set kink_rise_transition {expr {0.0625 + 0.125 * $s + 2.0 * $c}}
set kink_fall_transition {expr {0.09375 + 0.1875 * $s + 1.5 * $c}}

test optimise-7.4 {the bend is the larger of cell_rise and cell_fall, with either one the steeper} -body {
    set result {}
    foreach {rise fall} [list $kink_mild $kink_steep $kink_steep $kink_mild] {
        set samples [surfaces $kink_slews {0.001} [dict create cell_rise $rise cell_fall $fall \
            rise_transition $kink_rise_transition fall_transition $kink_fall_transition]]
        lappend result [lmap pair [dict get [geknee::optimise::bends $samples $kink_slews {0.001}] 0.001] {lindex $pair 1}]
    }
    set result
} -result {{0.0 0.25 0.5 0.0} {0.0 0.25 0.5 0.0}}

test optimise-7.5 {the critical ramp and band follow the larger bend of cell_rise and cell_fall in both orders} -body {
    # Total 0.75 with half of it a quarter into 2 ns's stretch (1.85 ns, nearest 2 ns); the
    # shortest half lies in that stretch, from 1.73 to 2.10 ns. The mild curve alone would put
    # the ramp at 1.5 ns with a total of 0.375, and the steep one alone gives a total of 0.5
    set result {}
    foreach {rise fall} [list $kink_mild $kink_steep $kink_steep $kink_mild] {
        set samples [surfaces $kink_slews {0.001} [dict create cell_rise $rise cell_fall $fall \
            rise_transition $kink_rise_transition fall_transition $kink_fall_transition]]
        set critical [geknee::optimise::critical $samples $kink_slews {0.001}]
        lappend result [list [dict get $critical ramps] [dict get $critical bands] [dict get $critical totals]]
    }
    set result
} -result {{{0.001 2} {0.001 {1.5 2.5}} {0.001 0.75}} {{0.001 2} {0.001 {1.5 2.5}} {0.001 0.75}}}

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

# Convergence of the band between a coarse and a dense slew grid

test optimise-3.15 {bands overlap only when they share a stretch of slew, in either order} -body {
    list [geknee::optimise::overlap {0.1 0.2} {0.2 0.4}] [geknee::optimise::overlap {0.2 0.4} {0.1 0.2}] \
        [geknee::optimise::overlap {0.1 0.2} {0.19999 0.4}] [geknee::optimise::overlap {0.19999 0.4} {0.1 0.2}] \
        [geknee::optimise::overlap {0.1 0.4} {0.2 0.3}] [geknee::optimise::overlap {} {0.2 0.3}]
} -result {0 0 1 1 1 0}

test optimise-3.16 {convergence compares each load's band on both grids, and names a ramp on one grid only} -body {
    # At 0.001 pF the knee of 3.6's curve gives bands on both grids, with total bends of 0.226
    # and 0.263. At 0.002 pF a bump of 4.0 ps at the dense slew 0.394 ns, which no coarse slew
    # sees, bends the dense grid's delay by 0.124 in all, past the floor, and the coarse grid's
    # not at all. At 0.003 pF the delay is straight
    set coarse {0.01 0.04 0.2 0.6 1.5}
    set dense [geknee::deck::geometric 0.01 1.5 16]
    set samples [dict create]
    foreach slew [lsort -real -unique [concat $coarse $dense]] {
        foreach load {0.001 0.002 0.003} delay [list [expr {0.3 * sqrt($slew * $slew + 0.01)}] \
                [expr {0.1 * $slew + 0.01 * max(0.0, 1.0 - abs(log($slew / 0.35)) / 0.2)}] [expr {0.1 * $slew}]] {
            dict set samples [geknee::optimise::key $slew $load] \
                [dict create cell_rise $delay cell_fall $delay rise_transition 0.1 fall_transition 0.1]
        }
    }
    lmap row [geknee::optimise::converge $samples $coarse $dense {0.001 0.002 0.003}] {
        list [lindex $row 3] [format %.3f [lindex $row 4]] [format %.3f [lindex $row 5]]
    }
} -result {{overlap 0.226 0.263} {{one ramp} 0.000 0.124} {none 0.000 0.000}}

# The earlier definition, kept for the convergence report: the bend was s times
# the second divided difference, the ramp the slew of greatest bend, and the
# band the run above half of it

test optimise-9.1 {the earlier definition: a knee on a geometric axis is found at the knee, not at the first inner slew} -body {
    # Slope turns from 0 to 0.3 around 0.1 ns: s times the second derivative peaks at 0.1 / sqrt(2)
    # (0.116), is above half of that from 0.025 to 0.154 ns, and is under half at 0.0158 and 0.243 ns
    set slews [geknee::deck::geometric 0.01 1.5 12]
    set loads {0.001 0.01}
    set curve {expr {0.02 + 10.0 * $c + 0.3 * sqrt($s * $s + 0.01)}}
    set samples [samples $slews $loads $curve {expr {0.02 + 0.3 * $s}}]
    set critical [geknee::optimise::peak_critical $samples $slews $loads]
    list [dict get $critical median] [dict get $critical bands]
} -result {0.0618452 {0.001 {0.0157698 0.242541} 0.01 {0.0157698 0.242541}}}

test optimise-9.2 {the earlier definition: a straight delay has no critical ramp, and a bend just past the floor has one} -body {
    # A kink of slope change k at 0.3 ns on an even grid gives a bend of 0.3 k / 0.1 there
    set slews {0.1 0.2 0.3 0.4 0.5}
    set loads {0.001}
    set result {}
    foreach change {0.0 0.0066 0.0067} {
        set kink [list expr "0.05 + 0.1 * \$s + ((\$s > 0.3) ? $change * (\$s - 0.3) : 0.0)"]
        set samples [samples $slews $loads $kink {expr {0.02}}]
        set critical [geknee::optimise::peak_critical $samples $slews $loads]
        lappend result [dict get $critical median] [format %.4f [dict get $critical peaks 0.001]]
    }
    set result
} -result {{} 0.0000 {} 0.0198 0.3 0.0201}

test optimise-9.3 {the earlier definition: the band is the run above half the peak that holds the peak} -body {
    # Second differences 0.05 at 0.2, 0.005 at 0.4 and 0.011667 at 0.6 (0 elsewhere) give bends
    # of 1.0, 0.2 and 0.7: the second run above half the peak does not join the band
    set slews {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}
    set loads {0.001}
    set values {0.0 0.0 0.05 0.1 0.155 0.21 0.276667 0.343333}
    set samples [dict create]
    foreach slew $slews value $values {
        dict set samples [geknee::optimise::key $slew 0.001] [dict create cell_rise $value cell_fall $value rise_transition 0.1 fall_transition 0.1]
    }
    set critical [geknee::optimise::peak_critical $samples $slews $loads]
    list [dict get $critical ramps] [dict get $critical bands]
} -result {{0.001 0.2} {0.001 {0.1 0.3}}}

test optimise-9.4 {the earlier definition: three slews give one bend, and two are refused} -body {
    set slews {0.1 0.2 0.4}
    set samples [samples $slews {0.001} {expr {0.05 + 0.3 * $s * $s}} {expr {0.02}}]
    set bends [dict get [geknee::optimise::peak_bends $samples $slews {0.001}] 0.001]
    list [llength $bends] [lindex $bends 0 0] [format %.4f [lindex $bends 0 1]] \
        [catch {geknee::optimise::peak_bends $samples {0.1 0.2} {0.001}} message] $message
} -result {1 0.2 0.1200 1 {the bend needs three slews or more}}

# Slews and delays are exact in binary, so a bend of exactly half the peak is
# held equal, not rounded to either side. At 0.001 pF the bends are 0, 1.5, 0.75
# and 0 (half the peak above it), at 0.002 pF they are 0.75, 1.5, 0 and 0 (half
# the peak below it).
test optimise-9.5 {the earlier definition: a bend of exactly half the peak widens the band on either side} -body {
    set slews {0.5 1 1.5 2 2.5 3}
    set loads {0.001 0.002}
    set delays {0.001 {0 0 0 0.25 0.59375 0.9375} 0.002 {0 0 0.1875 0.625 1.0625 1.5}}
    set samples [dict create]
    dict for {load values} $delays {
        foreach slew $slews value $values {
            dict set samples [geknee::optimise::key $slew $load] \
                [dict create cell_rise $value cell_fall $value rise_transition 0.1 fall_transition 0.1]
        }
    }
    set bends [geknee::optimise::peak_bends $samples $slews $loads]
    set critical [geknee::optimise::peak_critical $samples $slews $loads]
    list [lmap pair [dict get $bends 0.001] {lindex $pair 1}] [lmap pair [dict get $bends 0.002] {lindex $pair 1}] \
        [dict get $critical ramps] [dict get $critical bands]
} -result {{0.0 1.5 0.75 0.0} {0.75 1.5 0.0 0.0} {0.001 1.5 0.002 1.5} {0.001 {1 2.5} 0.002 {0.5 2}}}

test optimise-9.6 {the earlier definition: the bend is the larger of cell_rise and cell_fall, with either one the steeper} -body {
    set result {}
    foreach {rise fall} [list $kink_mild $kink_steep $kink_steep $kink_mild] {
        set samples [surfaces $kink_slews {0.001} [dict create cell_rise $rise cell_fall $fall \
            rise_transition $kink_rise_transition fall_transition $kink_fall_transition]]
        lappend result [lmap pair [dict get [geknee::optimise::peak_bends $samples $kink_slews {0.001}] 0.001] {lindex $pair 1}]
    }
    set result
} -result {{0.0 0.75 2.0 0.0} {0.0 0.75 2.0 0.0}}

test optimise-9.7 {the earlier definition: the critical ramp and band follow the steeper of cell_rise and cell_fall in both orders} -body {
    set result {}
    foreach {rise fall} [list $kink_mild $kink_steep $kink_steep $kink_mild] {
        set samples [surfaces $kink_slews {0.001} [dict create cell_rise $rise cell_fall $fall \
            rise_transition $kink_rise_transition fall_transition $kink_fall_transition]]
        set critical [geknee::optimise::peak_critical $samples $kink_slews {0.001}]
        lappend result [list [dict get $critical ramps] [dict get $critical bands] [dict get $critical peaks]]
    }
    set result
} -result {{{0.001 2} {0.001 {1.5 2.5}} {0.001 2.0}} {{0.001 2} {0.001 {1.5 2.5}} {0.001 2.0}}}

cleanupTests
