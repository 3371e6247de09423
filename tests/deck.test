# Deck generator suite

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

set inverter [dict create cell sky130_fd_sc_hd__clkinv_8 output Y pin A side {} when "" sdf_cond "" \
    sense negative_unate stage single template clkinv_8_Y_A key sky130_fd_sc_hd__clkinv_8/A-Y]
set adder [dict create cell sky130_fd_sc_hd__fa_1 output SUM pin A side {B 0 CIN 1} when !B&CIN \
    sdf_cond {B==1'b0 & CIN==1'b1} sense negative_unate stage multi template fa_1_SUM_A_nB_CIN \
    key sky130_fd_sc_hd__fa_1/A-SUM/!B&CIN]
set points {{0.01 0.0005} {1.5 0.0005} {0.1 0.01}}

test deck-1.1 {decks of one arc at two temperatures differ only in .temp} -body {
    set cold [split [geknee::deck::arc $adder tt_025C_1v80 $points] \n]
    set hot [split [geknee::deck::arc $adder tt_100C_1v80 $points] \n]
    set differ {}
    foreach a $cold b $hot {
        if {$a ne $b} {
            lappend differ $a $b
        }
    }
    list [llength $cold] [llength $hot] $differ
} -match glob -result {* * {{.temp 25} {.temp 100}}}

test deck-1.2 {a deck holds the ngspice version, the model section, every included file's hash and the seed} -body {
    set deck [geknee::deck::arc $inverter tt_025C_1v80 $points]
    set files [geknee::kit::model_files tt]
    set missing 0
    foreach path $files {
        set hash [lindex [exec sha256sum $path] 0]
        if {[string first "* sha256 $hash $path" $deck] < 0} {
            incr missing
        }
    }
    list [expr {[llength $files] > 10}] $missing [regexp -line {^\* ngspice-45} $deck] \
        [regexp -line {^\.include ".*/parameters_fet_tt\.spice"$} $deck] \
        [regexp -line {^\.option .* seed=1$} $deck] [regexp -line {^\.lib } $deck]
} -result {1 0 1 1 1 0}

test deck-1.3 {side inputs sit at their state and the other output carries the least load} -body {
    set deck [geknee::deck::arc $adder tt_025C_1v80 $points]
    list [regexp -line {^vside_b b 0 0$} $deck] [regexp -line {^vside_cin cin 0 1\.8} $deck] \
        [regexp -line {^cother_cout cout 0 0\.0005p$} $deck] [regexp -line {^xcell a b cin vgnd vnb vpb vpwr cout sum sky130_fd_sc_hd__fa_1$} $deck]
} -result {1 1 1 1}

test deck-1.4 {a deck needs points and a known corner} -body {
    list [catch {geknee::deck::arc $inverter tt_025C_1v80 {}}] [catch {geknee::deck::arc $inverter nocorner $points}]
} -result {1 1}

test deck-1.5 {an arc's range runs from the first to the last shipped breakpoint of both axes} -body {
    lmap arc [list $inverter $adder] {
        set range [geknee::deck::range $arc]
        list [dict get $range slew_low] [dict get $range slew_high] \
            [dict get $range load_low] [dict get $range load_high] \
            [llength [dict get $range shipped_slews]] [llength [dict get $range shipped_loads]]
    }
} -result {{0.01 1.5 0.0005 1.38154 7 7} {0.01 1.5 0.0005 0.15565 7 7}}

test deck-2.2 {a profile may have fewer candidate loads than slews, and gives its one count to both axes otherwise} -body {
    set fewer [dict create candidates 12 candidate_loads 8 overlay 8]
    set same [dict create candidates 17 overlay 64]
    list [geknee::deck::candidate_count $fewer slew] [geknee::deck::candidate_count $fewer load] \
        [geknee::deck::candidate_count $same slew] [geknee::deck::candidate_count $same load] \
        [catch {geknee::deck::candidate_count $same time} message] $message
} -result {12 8 17 17 1 {unknown axis time}}

test deck-2.1 {the geometric axis and the overlay centres} -body {
    list [geknee::deck::geometric 0.01 1.0 3] [geknee::deck::centres 0.01 1.0 2] [geknee::deck::midpoint 0.01 1.0]
} -result {{0.01 0.1 1} {0.0316228 0.316228} 0.1}

# Coordinates that decks of an arc may simulate on one axis: candidates, half and quarter points, shipped breakpoints
proc simulated {low high count shipped} {
    set candidates [geknee::deck::geometric $low $high $count]
    set values [concat $candidates $shipped]
    foreach a [lrange $candidates 0 end-1] b [lrange $candidates 1 end] {
        set half [geknee::deck::midpoint $a $b]
        lappend values $half [geknee::deck::midpoint $a $half] [geknee::deck::midpoint $half $b]
    }
    return $values
}

test deck-3.1 {no simulated coordinate of either cell equals an overlay coordinate, in every profile} -body {
    set clashes {}
    foreach profile {ci study} {
        set settings [geknee::config::profile $profile]
        foreach arc [list $inverter $adder] {
            set range [geknee::deck::range $arc]
            dict with range {}
            foreach axis {slew load} {
                set low [set ${axis}_low]
                set high [set ${axis}_high]
                set overlay [geknee::deck::centres $low $high [dict get $settings overlay]]
                set values [simulated $low $high [geknee::deck::candidate_count $settings $axis] [set shipped_${axis}s]]
                lappend clashes {*}[geknee::deck::clashes $values $overlay]
            }
        }
    }
    set clashes
} -result {}

test deck-3.2 {nine candidates under an eight-point overlay put every midpoint on the overlay} -body {
    set overlay [geknee::deck::centres 0.01 1.5 8]
    llength [geknee::deck::clashes [simulated 0.01 1.5 9 {}] $overlay]
} -result 8

# The guard compares raw values, so the offsets need not survive six digits
test deck-3.3 {a coordinate 0.99e-4 of an overlay coordinate away clashes and one 1.01e-4 away does not} -body {
    set coordinate 0.316228
    lmap share {-1.01e-4 -0.99e-4 0.99e-4 1.01e-4} {
        set value [expr {$coordinate * (1.0 + $share)}]
        llength [geknee::deck::clashes [list $value] [list 0.01 $coordinate 1.5]]
    }
} -result {0 1 1 0}

# Find the centre of a pair on one axis, with the pair {1 4} and no overlay on the other
proc axis_centre {a b overlay axis} {
    if {$axis eq "slew"} {
        set result [geknee::optimise::centres [list $a $b] {1 4} $overlay {}]
        set centre [lindex [dict get $result points] 0 0]
    } else {
        set result [geknee::optimise::centres {1 4} [list $a $b] {} $overlay]
        set centre [lindex [dict get $result points] 0 1]
    }
    return [list $centre [dict get $result moved]]
}

# Coordinates that an index may hold before the first centre deck: the candidates, and on
# the slew axis the half and quarter points that band decks add
proc index_values {low high count axis} {
    if {$axis eq "slew"} {
        return [lsort -real -unique [simulated $low $high $count {}]]
    }
    return [geknee::deck::geometric $low $high $count]
}

# Take the centre of every pair of coordinates in one round
#
# The optimiser's centre of a pair depends on the pair only through its midpoint, apart
# from the check that a moved centre stays inside the pair. So the pairs are grouped by
# midpoint, and the centres run for the pair of each midpoint with the highest lower end
# and for the one with the lowest upper end, which bound every other pair of that midpoint.
proc centre_round {values overlay axis} {
    set pairs 0
    set rest $values
    foreach a $values {
        set rest [lrange $rest 1 end]
        foreach b $rest {
            set middle [geknee::deck::midpoint $a $b]
            incr shared($middle)
            set by_low($middle) [list $a $b]
            if {![info exists least($middle)] || $b < $least($middle)} {
                set least($middle) $b
                set by_high($middle) [list $a $b]
            }
            incr pairs
        }
    }

    # Run the optimiser's centres for the bounding pairs of each midpoint
    set centres {}
    set moved 0
    set outside {}
    set failed {}
    foreach middle [array names shared] {
        set found {}
        foreach pair [lsort -unique [list $by_low($middle) $by_high($middle)]] {
            lassign $pair a b
            if {[catch {axis_centre $a $b $overlay $axis} result]} {
                lappend failed [list $axis $a $b $result]
                continue
            }
            lassign $result centre shifted
            if {!($centre > $a && $centre < $b)} {
                lappend outside [list $centre $a $b]
            }
            lappend found $centre
        }
        set found [lsort -unique $found]
        if {[llength $found] > 1} {
            lappend failed [list $axis $middle "pairs of one midpoint gave the centres $found"]
        }
        if {[llength $found]} {
            lappend centres [lindex $found 0]
            incr moved [expr {$shifted * $shared($middle)}]
        }
    }
    set centres [lsort -real -unique $centres]
    return [dict create coordinates [llength $values] pairs $pairs centres $centres moved $moved \
        clashes [geknee::deck::clashes $centres $overlay] outside [lsort -unique $outside] failed $failed]
}

# Take three rounds on one axis of a profile, each round's centres joining the coordinates
# of the next, and keep the rounds for the other cell and deck-3.11, since both cells share
# the slew range
proc centre_rounds {profile axis low high} {
    global closures
    set key [list $profile $axis $low $high]
    if {[info exists closures($key)]} {
        return $closures($key)
    }
    set settings [geknee::config::profile $profile]
    set values [index_values $low $high [geknee::deck::candidate_count $settings $axis] $axis]
    set overlay [geknee::deck::centres $low $high [dict get $settings overlay]]
    set unit [expr {$axis eq "slew" ? "ns" : "pF"}]
    set rounds {}
    foreach round {1 2 3} {
        set start [clock milliseconds]
        set result [centre_round $values $overlay $axis]
        lappend rounds $result
        puts [format "deck-3.4: %s %ss %s to %s %s, round %d: %d coordinates, %d pairs, %d centres, %d pair centre(s) moved off the overlay (%.1f s)" \
            $profile $axis $low $high $unit $round [dict get $result coordinates] [dict get $result pairs] \
            [llength [dict get $result centres]] [dict get $result moved] [expr {([clock milliseconds] - $start) / 1000.0}]]
        flush stdout
        set values [lsort -real -unique [concat $values [dict get $result centres]]]
    }
    set closures($key) $rounds
    return $rounds
}

# Before the first centre deck an index may hold the candidates of both axes and the band
# half and quarter slews. Shipped breakpoints are left out because they are audit points
# and never enter an index. Any two coordinates may be neighbours in an index, so round 1
# takes the centre of every pair of them. Every centre of a round then joins the
# coordinates, as if it had missed the aim and been promoted, and the next round takes
# every pair of the larger set. The three rounds hold every centre that the first three
# centre decks of these two arcs can run, on both axes and in both profiles.
test deck-3.4 {no centre of the first three centre decks of either cell lands on the overlay, in every profile} -body {
    set clashes {}
    set failed {}
    foreach profile {ci study} {
        foreach round {1 2 3} {
            set moves($profile,$round) 0
            set splits($profile,$round) 0
        }
        foreach arc [list $inverter $adder] {
            set range [geknee::deck::range $arc]
            dict with range {}
            foreach axis {slew load} {
                set rounds [centre_rounds $profile $axis [set ${axis}_low] [set ${axis}_high]]
                foreach round {1 2 3} result $rounds {
                    incr moves($profile,$round) [dict get $result moved]
                    incr splits($profile,$round) [dict get $result pairs]
                    foreach clash [dict get $result clashes] {
                        lappend clashes [list $profile [dict get $arc cell] $axis $round $clash]
                    }
                    lappend failed {*}[dict get $result failed]
                }
            }
        }
        foreach round {1 2 3} {
            puts "deck-3.4: $profile round $round: $moves($profile,$round) of $splits($profile,$round) centres moved off the overlay"
        }
    }
    list $clashes $failed [expr {$moves(study,1) + $moves(study,2) + $moves(study,3) > 0}]
} -result {{} {} 1}

# In ci the first candidate step is 0.01 to 0.0157698 ns and overlay slew 0.0136775 ns sits at
# 11/16 of it. The quarter point 0.0112062 and the half point 0.0125578 give the eighth-step
# centre 0.0118628 (3/8), and once promoted its centre with 0.0157698 is 0.0136775.
# Moved values, two guard widths below the overlay coordinate: 0.0103992 x 0.9998 = 0.0103971 and 0.0136775 x 0.9998 = 0.0136748.
test deck-3.5 {the study centre of 0.01 and 0.0108144 ns and the ci centre beside 0.0157698 ns move two guard widths below their overlay slews} -body {
    set study [geknee::deck::centres 0.01 1.5 [dict get [geknee::config::profile study] overlay]]
    set ci [geknee::deck::centres 0.01 1.5 [dict get [geknee::config::profile ci] overlay]]
    set half [geknee::deck::midpoint 0.01 0.0157698]
    set quarter [geknee::deck::midpoint 0.01 $half]
    set eighth [geknee::deck::midpoint $quarter $half]
    list [lindex $study 0] [geknee::deck::midpoint 0.01 0.0108144] \
        [dict get [geknee::optimise::centres {0.01 0.0108144} {1 4} $study {}] points] \
        [lindex $ci 0] $half $quarter $eighth [geknee::deck::midpoint $eighth 0.0157698] \
        [dict get [geknee::optimise::centres [list $eighth 0.0157698] {1 4} $ci {}] points]
} -result {0.0103992 0.0103992 {{0.0103971 2}} 0.0136775 0.0125578 0.0112062 0.0118628 0.0136775 {{0.0136748 2}}}

# Moved value, two guard widths below the overlay coordinate: 0.316228 x 0.9998 = 0.316165
test deck-3.6 {a centre 0.99e-4 of an overlay coordinate away on either side is moved and one 1.01e-4 away is kept} -body {
    set coordinate 0.316228
    lmap share {-1.01e-4 -0.99e-4 0.99e-4 1.01e-4} {
        set value [expr {$coordinate * (1.0 + $share)}]
        lassign [geknee::deck::off_overlay $value [list 0.01 $coordinate 1.5] 0.1 1.0] result moved
        list $moved [expr {$result == $value ? "kept" : $result}]
    }
} -result {{0 kept} {1 0.316165} {1 0.316165} {0 kept}}

test deck-3.7 {a centre moved onto or below its lower breakpoint, one above its upper breakpoint, or one moved onto an overlay coordinate fails} -body {
    set results {}
    foreach low {0.316164 0.316165 0.3162} {
        lappend results [catch {geknee::deck::off_overlay 0.316228 {0.316228} $low 1.0} message] $message
    }
    lappend results [catch {geknee::deck::off_overlay 0.316228 {0.316228} 0.1 0.3} message] $message
    lappend results [catch {geknee::deck::off_overlay 0.316228 {0.316165 0.316228} 0.1 1.0} message] $message
} -result {0 {0.316165 1} 1 {the centre 0.316228 of 0.316165 and 1.0 would leave its interval when moved off the overlay} 1 {the centre 0.316228 of 0.3162 and 1.0 would leave its interval when moved off the overlay} 1 {the centre 0.316228 of 0.1 and 0.3 would leave its interval when moved off the overlay} 1 {the centre 0.316228 of 0.1 and 1.0 still clashes when moved to 0.316165}}

test deck-3.8 {every overlay coordinate of both cells, moved as a centre, lands off the overlay} -body {
    set landed {}
    foreach profile {ci study} {
        set size [dict get [geknee::config::profile $profile] overlay]
        foreach arc [list $inverter $adder] {
            set range [geknee::deck::range $arc]
            dict with range {}
            foreach axis {slew load} {
                set overlay [geknee::deck::centres [set ${axis}_low] [set ${axis}_high] $size]
                foreach coordinate $overlay {
                    lassign [geknee::deck::off_overlay $coordinate $overlay [expr {$coordinate / 2}] [expr {$coordinate * 2}]] moved
                    if {$moved in $overlay || [llength [geknee::deck::clashes [list $moved] $overlay]]} {
                        lappend landed [list $profile [dict get $arc cell] $axis $coordinate $moved]
                    }
                }
            }
        }
    }
    set landed
} -result {}

# Moved values, two guard widths below the overlay coordinate: 0.2 x 0.9998 = 0.19996 and 0.02 x 0.9998 = 0.019996
test deck-3.9 {a centre moved on both axes counts once, in either breakpoint order} -body {
    lmap order {increasing decreasing} {
        set index_1 [lsort -real -$order {0.1 0.4 1.6}]
        set index_2 [lsort -real -$order {0.01 0.04 0.16}]
        geknee::optimise::centres $index_1 $index_2 {0.2} {0.02}
    }
} -result [lrepeat 2 {points {{0.19996 0.019996} {0.19996 0.08} {0.8 0.019996} {0.8 0.08}} moved 3 moved_points {{0.19996 0.019996} {0.19996 0.08} {0.8 0.019996}}}]

test deck-3.10 {centres need two breakpoints on each axis and numbers} -body {
    set results {}
    foreach {index_1 index_2} {{0.1} {0.01 0.04} {0.1 0.4} {0.04} {0.1 0.1} {0.01 0.04} {0.1 abc} {0.01 0.04}} {
        lappend results [catch {geknee::optimise::centres $index_1 $index_2 {0.2} {0.02}} message] $message
    }
    set results
} -result {1 {an index of 1 breakpoint(s) on axis 1 has no cell} 1 {an index of 1 breakpoint(s) on axis 2 has no cell} 1 {an index of 1 breakpoint(s) on axis 1 has no cell} 1 {expected floating-point number but got "abc"}}

# The centres of deck-3.4 must also lie strictly inside every pair that gives them. In ci
# the quarter points 0.0112062 and 0.0349964 ns give the centre 0.0198035, one unit of the
# sixth digit above the half point 0.0198034. Promoting compares written values, so it
# keeps both, and the centre of those two is 0.0198034, its own lower end.
test deck-3.11 {every centre of the first three centre decks lies strictly inside each pair that gives it, in every profile} -body {
    set counts {}
    foreach profile {ci study} {
        foreach round {1 2 3} {
            set outside($round) {}
        }
        foreach arc [list $inverter $adder] {
            set range [geknee::deck::range $arc]
            dict with range {}
            foreach axis {slew load} {
                set rounds [centre_rounds $profile $axis [set ${axis}_low] [set ${axis}_high]]
                foreach round {1 2 3} result $rounds {
                    foreach found [dict get $result outside] {
                        lappend outside($round) [list $axis {*}$found]
                    }
                }
            }
        }

        # Count the pairs of each round and name the first
        set row {}
        foreach round {1 2 3} {
            lappend row [llength $outside($round)]
            if {[llength $outside($round)] == 0} {
                puts "deck-3.11: $profile round $round: every centre strictly inside its pairs"
                continue
            }
            lassign [lindex $outside($round) 0] axis centre a b
            puts "deck-3.11: $profile round $round: [llength $outside($round)] pair(s) without their centre strictly inside, the first the ${axis}s $a and $b with the centre $centre"
        }
        lappend counts $profile $row
    }
    set counts
} -result {ci {0 0 0} study {0 0 0}}

# Run one clkinv_8 deck with a given settling window and parse it
proc settled_run {base points} {
    set saved $geknee::deck::window_base
    set saved_share $geknee::deck::window_per_maxload
    set geknee::deck::window_base $base
    set geknee::deck::window_per_maxload 0.0
    set deck [geknee::deck::arc $::inverter tt_025C_1v80 $points]
    set geknee::deck::window_base $saved
    set geknee::deck::window_per_maxload $saved_share
    set check [list geknee::measure::complete_arc $points negative_unate 1.0 settle]
    set result [lindex [geknee::pool::run_each [list $deck] [list $check]] 0]

    # Read a failed run from its kept log, since the pool caches only complete outputs
    if {[dict get $result status] eq "ok"} {
        set output [dict get $result output]
    } else {
        set output [geknee::pool::slurp [dict get $result log]]
    }
    return [list [regexp -all {Initial Transient Solution} $output] \
        [geknee::measure::parse_arc $output $points negative_unate 1.0 settle]]
}

set scratch [exec mktemp -d]
geknee::pool::configure -cache [file join $scratch cache] -rundir [file join $scratch run] -jobs 1

test deck-4.1 {an edge that has not settled is run once more with a doubled window} -body {
    # At 1.5 ns and the largest load both edges take longer than 1.5 ns to settle after the ramp
    lassign [settled_run 1.5 {{1.5 1.38154}}] runs first
    lassign [settled_run 5.0 {{1.5 1.38154}}] runs_long long
    set agree 1
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        set a [dict get $first values {1.5 1.38154} $kind]
        set b [dict get $long values {1.5 1.38154} $kind]
        if {abs($a - $b) > 0.001 * abs($b)} {
            set agree 0
        }
    }
    list $runs $runs_long [dict get $first failures] $agree
} -result {4 2 {} 1}

test deck-4.2 {an edge that has not settled after the doubled window fails its point} -body {
    lassign [settled_run 0.2 {{1.5 1.38154}}] runs parsed
    list $runs [dict size [dict get $parsed values]] [llength [dict get $parsed failures]] \
        [string match "*did not settle*" [lindex [dict get $parsed failures] 0]]
} -result {4 0 2 1}

file delete -force $scratch
# Ramp scale: a made-up header with derate 0.5 and 30-70 thresholds gives 0.5 / 0.4,
# the kit's header 1.0 / 0.6; a 20-80 rise with a 30-70 fall, or swapped thresholds, fail
test deck-5.1 {the ramp scale is the derate over the slew thresholds' span} -body {
    set made_up {slew_derate_from_library 0.5 slew_lower_threshold_pct_rise 30 slew_upper_threshold_pct_rise 70
                 slew_lower_threshold_pct_fall 30 slew_upper_threshold_pct_fall 70}
    set kit_header [geknee::kit::header sky130_fd_sc_hd__tt_025C_1v80.lib]
    set uneven [dict replace $made_up slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80]
    set swapped [dict replace $made_up slew_lower_threshold_pct_rise 70 slew_upper_threshold_pct_rise 30 \
                     slew_lower_threshold_pct_fall 70 slew_upper_threshold_pct_fall 30]
    list [format %.6f [geknee::deck::ramp_scale $made_up]] [format %.6f [geknee::deck::ramp_scale $kit_header]] \
        [catch {geknee::deck::ramp_scale $uneven} message] $message \
        [catch {geknee::deck::ramp_scale $swapped} message] $message
} -result {1.250000 1.666667 1 {rise and fall slew thresholds span different shares of the swing} 1 {the slew thresholds span no share of the swing}}

cleanupTests
