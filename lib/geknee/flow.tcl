# Characterisation flow

namespace eval geknee::flow {
    # Extra decks an arc may get for its critical band
    variable band_rounds 2

    # Centre decks an arc may get, a limit by count
    variable centre_rounds 3

    # Folder of the profiles' results
    variable build ""

    # Phases of a run's account, in order
    variable phases {
        {truth tables} candidates overlay {band decks} {index search} {follow-up decks}
        {centre decks} {promoted rows and columns} validation {pin capacitance} writing
    }

    # Decks, cache hits, points, worker-seconds and wall time of each phase so far
    variable account [dict create]

    # Wall time that phases nested in the running phase have taken
    variable nested 0.0
}

# Say what the flow does
proc geknee::flow::say {text} {
    puts "geknee: $text"
    flush stdout
}

# Output folder of a profile and corner
proc geknee::flow::out_dir {profile corner} {
    return [file join [build_root] $profile lib $corner]
}

# Merged library of a profile and corner
proc geknee::flow::library {profile corner} {
    return [file join [out_dir $profile $corner] geknee_sky130_fd_sc_hd__$corner.lib]
}

# Run a batch of arc decks and merge their samples into each arc's state
#
# jobs is a list of {arc_key points ?overlay?}; states is the dict of arc
# states. The overlay points of a job are simulated too, and only they may
# sit on an overlay coordinate.
#
# Further arguments go to the deck generator, such as -options and -tmax.
proc geknee::flow::simulate {statesVar corner jobs label args} {
    upvar $statesVar states
    if {[llength $jobs] == 0} {
        return
    }
    set decks {}
    set names {}
    set checks {}
    set merged {}
    set shares {}
    regsub {, round [0-9]+$} $label "" phase
    foreach job $jobs {
        lassign $job key points overlay_points
        set arc [dict get $states $key arc]

        # Keep every other coordinate off the overlay, or its points would no longer be unseen
        set sets [dict get $states $key sets]
        foreach axis {slews loads} position {0 1} {
            set values [lsort -real -unique [lmap point $points {lindex $point $position}]]
            set clash [geknee::deck::clashes $values [dict get $sets overlay_$axis]]
            if {[llength $clash]} {
                error "[dict get $arc key]: $label would simulate overlay $axis $clash"
            }
        }
        set points [geknee::deck::unique [concat $points $overlay_points]]
        lappend merged [list $key $points]
        if {$phase eq "first decks"} {
            set overlay_count [llength $overlay_points]
            lappend shares [dict create candidates [expr {[llength $points] - $overlay_count}] overlay $overlay_count]
        } else {
            lappend shares [dict create $phase [llength $points]]
        }

        set deck [geknee::deck::arc $arc $corner $points {*}$args]
        lappend decks $deck
        lappend names "[dict get $arc key] ([string range [geknee::pool::key $deck] 0 11])"
        lappend checks [list geknee::measure::complete_arc $points [dict get $arc sense] \
            [dict get $states $key header slew_derate_from_library] [lindex $names end]]
    }
    set jobs $merged
    say "$label: [llength $decks] deck(s), [llength [concat {*}[lmap job $jobs {lindex $job 1}]]] point(s)"
    set results [geknee::pool::run_each $decks $checks -label $label \
        -names [lmap job $jobs {lindex $job 0}] -points [lmap job $jobs {llength [lindex $job 1]}]]
    charge_decks $results $shares
    foreach job $jobs result $results name $names {
        lassign $job key points
        set arc [dict get $states $key arc]
        extend states $key decks [list [list $label [dict get $result key] [llength $points] \
            [expr {[dict exists $result source] ? [dict get $result source] : "failed"}] \
            [expr {[dict exists $result cpu] ? [dict get $result cpu] : ""}] \
            [expr {[dict exists $result wall] ? [dict get $result wall] : ""}]]]
        if {[dict get $result status] ne "ok"} {
            extend states $key failures [split [dict get $result message] \n]
            continue
        }
        set header [dict get $states $key header]
        set parsed [geknee::measure::parse_arc [dict get $result output] $points \
            [dict get $arc sense] [dict get $header slew_derate_from_library] $name]
        extend states $key failures [dict get $parsed failures]
        set samples [dict get $states $key samples]
        dict set states $key samples [dict merge $samples [dict get $parsed values]]
    }
}

# Append items to a list field of an arc's state
proc geknee::flow::extend {statesVar key field items} {
    upvar $statesVar states
    set list [dict get $states $key $field]
    dict set states $key $field [concat $list $items]
}

# Clear the account of a run
proc geknee::flow::open_account {} {
    variable account
    variable nested
    set account [dict create]
    set nested 0.0
}

# Add decks, hits, points, worker-seconds or wall time to a phase
proc geknee::flow::charge {phase args} {
    variable account
    if {![dict exists $account $phase]} {
        dict set account $phase [dict create decks 0 hits 0 points 0 cpu 0.0 wall 0.0]
    }
    foreach {field amount} $args {
        dict set account $phase $field [expr {[dict get $account $phase $field] + $amount}]
    }
}

# Run a script in the caller's frame and charge its wall time to a phase
#
# A phase run inside another charges its own time, and the outer phase only the rest.
proc geknee::flow::phase {name script} {
    variable nested
    set outer $nested
    set nested 0.0
    set start [clock milliseconds]
    catch {uplevel 1 $script} result options
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    charge $name wall [expr {max(0.0, $wall - $nested)}]
    set nested [expr {$outer + $wall}]
    return -options $options $result
}

# Charge the decks of a batch to a phase, from the pool's results
#
# shares gives each deck's split of its points between phases, as a dict of
# phase -> points; the deck's worker-seconds follow the points.
proc geknee::flow::charge_decks {results shares} {
    foreach result $results split $shares {
        set total [tcl::mathop::+ 0 {*}[dict values $split]]
        set hit [expr {[dict exists $result source] && [dict get $result source] eq "cache"}]
        set cpu [expr {[dict exists $result cpu] && [dict get $result cpu] ne "" ? [dict get $result cpu] : 0.0}]
        dict for {phase points} $split {
            set share [expr {$total > 0 ? double($points) / $total : 1.0}]
            charge $phase decks 1 hits $hit points $points cpu [expr {$cpu * $share}]
        }
    }
}

# Rows of the account: phase, decks, cache hits, points, worker-seconds and wall time
#
# The candidates and the overlay share the first decks, whose wall time is split
# by their points, as their worker-seconds are. A deck that serves two phases
# counts in each, so the total gives the pool's own count of runs and hits.
proc geknee::flow::account_rows {account total_wall runs hits} {
    variable phases
    set first [dict create]
    foreach phase {candidates overlay} {
        if {[dict exists $account $phase]} {
            dict set first $phase [dict get $account $phase points]
        }
    }
    set points [tcl::mathop::+ 0 {*}[dict values $first]]
    if {[dict exists $account {first decks}] && $points > 0} {
        set wall [dict get $account {first decks} wall]
        dict for {phase part} $first {
            dict set account $phase wall [expr {$wall * $part / $points}]
        }
        dict unset account {first decks}
    }
    # Take the phases in their order, then any other label in alphabetical order
    set rows {}
    set sums [dict create points 0 cpu 0.0 wall 0.0]
    set others [lmap phase [lsort [dict keys $account]] {expr {$phase in $phases ? [continue] : $phase}}]
    foreach phase [concat $phases $others] {
        if {![dict exists $account $phase]} {
            continue
        }
        set entry [dict merge [dict create decks 0 hits 0 points 0 cpu 0.0 wall 0.0] [dict get $account $phase]]
        lappend rows [list $phase [dict get $entry decks] [dict get $entry hits] [dict get $entry points] \
            [dict get $entry cpu] [dict get $entry wall]]
        foreach field {points cpu wall} {
            dict set sums $field [expr {[dict get $sums $field] + [dict get $entry $field]}]
        }
    }
    set other [expr {$total_wall - [dict get $sums wall]}]
    lappend rows [list other 0 0 0 0.0 [expr {max(0.0, $other)}]]
    lappend rows [list total [expr {$runs + $hits}] $hits [dict get $sums points] \
        [dict get $sums cpu] [expr {[dict get $sums wall] + max(0.0, $other)}]]
    return $rows
}

# Lines of the account as a table
proc geknee::flow::account_lines {rows} {
    set lines [list [format "%-26s %6s %6s %7s %10s %8s" phase decks cached points worker-s wall-s]]
    foreach row $rows {
        lassign $row phase decks hits points cpu wall
        lappend lines [format "%-26s %6d %6d %7d %10.1f %8.1f" $phase $decks $hits $points $cpu $wall]
    }
    return $lines
}

# Run decks with a progress line as each ends, and charge them to a phase
proc geknee::flow::labelled {phase label decks checks} {
    set results [geknee::pool::run_each $decks $checks -label $label]
    charge_decks $results [lmap result $results {dict create $phase 0}]
    return [geknee::pool::outputs $results]
}

# Find an arc's critical input ramp on every slew simulated so far
proc geknee::flow::find_critical {statesVar key} {
    upvar $statesVar states
    set state [dict get $states $key]
    set critical [geknee::optimise::critical [dict get $state samples] [dict get $state slews] \
        [dict get $state loads]]
    dict set states $key critical $critical
    return $critical
}

# Characterise cells at one corner in one profile
#
# Each step takes the arcs' states and returns them. With a list of arc keys,
# only those arcs of the cells are characterised. Returns a dict: arcs
# (key -> state), failed (count). Writes the per-cell Liberty, the misses
# file, the arc list and the overlay samples.
proc geknee::flow::characterise {cells corner profile_name {arcs {}}} {
    set profile [geknee::config::profile $profile_name]
    set header [geknee::kit::header [dict get [geknee::config::corner $corner] liberty]]
    set out [out_dir $profile_name $corner]
    file mkdir [file join $out cells] [file join $out overlay]

    phase {truth tables} {
        lassign [analyse $cells $corner $profile $header] infos states
    }
    lassign [select $infos $states $arcs] infos states
    phase {first decks} {
        set states [run_first_decks $states $corner $profile]
    }
    phase {band decks} {
        set states [run_band_decks $states $corner]
    }
    set states [search $states]
    set states [run_follow_ups $states $corner]
    phase {centre decks} {
        set states [run_centre_decks $states $corner]
    }
    phase validation {
        set states [validate $states $profile]
    }
    phase writing {
        write_results $out $infos $states $header $corner $profile_name
    }
    set failed [llength [lmap state [dict values $states] {
        expr {[dict get $state status] eq "failed" ? 1 : [continue]}
    }]]
    return [dict create arcs $states failed $failed]
}

# First failure among the arcs' states, as the arc key and its message, or empty
proc geknee::flow::first_failure {states} {
    dict for {key state} $states {
        if {[llength [dict get $state failures]]} {
            return "$key: [lindex [dict get $state failures] 0]"
        }
    }
    return ""
}

# Keys of the arcs that simulated and parsed without a failure
proc geknee::flow::sound {states} {
    set keys {}
    dict for {key state} $states {
        if {[llength [dict get $state failures]] == 0} {
            lappend keys $key
        }
    }
    return $keys
}

# Analyse the cells; returns the cells' infos and the arcs' first states
proc geknee::flow::analyse {cells corner profile header} {
    set infos [dict create]
    set states [dict create]
    foreach cell $cells {
        say "analyse $cell"
        set info [geknee::cell::analyse $cell $corner [list geknee::flow::labelled {truth tables} "truth table of $cell"]]
        dict set infos $cell $info
        foreach arc [dict get $info arcs] {
            set sets [geknee::deck::point_sets $arc $profile]
            dict set states [dict get $arc key] [dict create arc $arc sets $sets header $header \
                samples [dict create] failures {} decks {} slews [dict get $sets candidate_slews] \
                loads [dict get $sets candidate_loads]]
        }
    }
    return [list $infos $states]
}

# Keep only the arcs named, refusing a key that no cell of the run has
#
# An empty list keeps every arc. A cell of which no arc is named is refused too,
# since the run would write nothing for it.
proc geknee::flow::select {infos states keys} {
    if {[llength $keys] == 0} {
        return [list $infos $states]
    }
    foreach key $keys {
        if {![dict exists $states $key]} {
            return -code error -errorcode {GEKNEE USER} \
                "ARCS (option -arcs) names '$key', which no arc of the cells has (their arcs are named as in arcs.txt, such as [lindex [dict keys $states] 0])"
        }
    }
    dict for {cell info} $infos {
        set kept [lmap arc [dict get $info arcs] {
            expr {[dict get $arc key] in $keys ? $arc : [continue]}
        }]
        if {[llength $kept] == 0} {
            return -code error -errorcode {GEKNEE USER} \
                "ARCS (option -arcs) names no arc of $cell; name one of its arcs or leave the cell out"
        }
        dict set infos $cell all_arcs [dict get $info arcs]
        dict set infos $cell arcs $kept
    }
    set states [dict filter $states script {key state} {expr {$key in $keys}}]
    return [list $infos $states]
}

# Simulate the candidates, the overlay and the shipped points of every arc
proc geknee::flow::run_first_decks {states corner profile} {
    set jobs {}
    dict for {key state} $states {
        set sets [dict get $state sets]
        set points [geknee::deck::grid [dict get $sets candidate_slews] [dict get $sets candidate_loads]]
        if {[dict get $profile audit]} {
            lappend points {*}[geknee::deck::grid [dict get $sets shipped_slews] [dict get $sets shipped_loads]]
        }
        set overlay [geknee::deck::grid [dict get $sets overlay_slews] [dict get $sets overlay_loads]]
        lappend jobs [list $key [geknee::deck::unique $points] $overlay]
    }
    simulate states $corner $jobs "first decks"
    return $states
}

# Add band midpoints where a critical band holds too few slews, in at most band_rounds decks
proc geknee::flow::run_band_decks {states corner} {
    variable band_rounds
    for {set round 1} {$round <= $band_rounds} {incr round} {
        set jobs {}
        foreach key [sound $states] {
            set state [dict get $states $key]
            set loads [dict get $state loads]
            set critical [find_critical states $key]
            set added [geknee::optimise::band_midpoints $critical [dict get $state slews]]
            if {[llength $added]} {
                dict set states $key slews [lsort -real -unique [concat [dict get $state slews] $added]]
                lappend jobs [list $key [geknee::deck::grid $added $loads]]
            }
        }
        simulate states $corner $jobs "band decks, round $round"
    }
    return $states
}

# Choose the index of each sound arc, or of the arcs named, on its candidate grid
proc geknee::flow::search {states {keys all}} {
    if {$keys eq "all"} {
        set keys [sound $states]
    }
    return [phase {index search} {Search_each $states $keys}]
}

# Search the index of each arc named
proc geknee::flow::Search_each {states keys} {
    set searched 0
    foreach key $keys {
        set state [dict get $states $key]
        set start [clock milliseconds]
        set critical [find_critical states $key]
        dict set states $key coverage [geknee::optimise::coverage $critical [dict get $state slews]]
        set choice [geknee::optimise::choose [dict get $state samples] [dict get $state slews] \
            [dict get $state loads] [dict get $critical median]]
        dict set states $key choice $choice
        if {![dict exists $state first_choice]} {
            dict set states $key first_choice $choice
        }
        incr searched
        say [format "index search: %d/%d arcs (%s, %dx%d%s, %.1f s)" $searched [llength $keys] $key \
            [llength [dict get $choice index_1]] [llength [dict get $choice index_2]] \
            [expr {[dict get $choice met] ? "" : ", aim not met"}] \
            [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
    return $states
}

# Simulate the breakpoints of each chosen index that have no sample yet
proc geknee::flow::run_follow_ups {states corner {keys all}} {
    if {$keys eq "all"} {
        set keys [sound $states]
    }
    set jobs {}
    foreach key $keys {
        set state [dict get $states $key]
        set choice [dict get $state choice]
        set missing [geknee::optimise::unsampled [dict get $state samples] [dict get $choice index_1] [dict get $choice index_2]]
        if {[llength $missing]} {
            lappend jobs [list $key $missing]
        }
    }
    phase {follow-up decks} {
        simulate states $corner $jobs "follow-up decks"
    }
    return $states
}

# Points that no deck of an arc has simulated yet
proc geknee::flow::unsimulated {state points} {
    set samples [dict get $state samples]
    return [lmap point $points {
        expr {[dict exists $samples [geknee::optimise::key {*}$point]] ? [continue] : $point}
    }]
}

# Check each chosen index at the centres of its cells, in at most centre_rounds rounds an arc
#
# An arc whose search met the aim is judged at its centres, and a centre deck
# simulates those that no deck has simulated yet; a round whose centres were all
# simulated before runs no deck. When a centre misses the aim, its slew and load
# join the candidate axes, the new rows and columns are simulated, and the search
# runs again from the start on the larger grid.
proc geknee::flow::run_centre_decks {states corner} {
    variable centre_rounds
    set open {}
    foreach key [dict keys $states] {
        dict set states $key centre [dict create rounds 0 decks 0 simulated 0 moved 0 check {} first {}]
        if {[llength [dict get $states $key failures]] == 0 && [dict get $states $key choice met]} {
            lappend open $key
        }
    }
    for {set round 1} {$round <= $centre_rounds && [llength $open]} {incr round} {

        # Simulate the centres that no deck of the arc has simulated
        set jobs {}
        foreach key $open {
            set state [dict get $states $key]
            set choice [dict get $state choice]
            set sets [dict get $state sets]
            set found [geknee::optimise::centres [dict get $choice index_1] [dict get $choice index_2] \
                [dict get $sets overlay_slews] [dict get $sets overlay_loads]]
            set points [dict get $found points]
            set new [unsimulated $state $points]
            set centre [dict get $state centre]
            dict set centre rounds $round
            dict set centre points $points
            dict incr centre simulated [llength $new]
            dict incr centre moved [llength [lmap point $new {
                expr {$point in [dict get $found moved_points] ? 1 : [continue]}
            }]]
            if {[llength $new]} {
                dict incr centre decks
                lappend jobs [list $key $new]
            }
            dict set states $key centre $centre
        }
        simulate states $corner $jobs "centre decks, round $round"

        # Judge each index at its centres, and promote the centres that miss the aim
        set jobs {}
        set again {}
        set missed 0
        foreach key $open {
            if {[llength [dict get $states $key failures]]} {
                continue
            }
            set state [dict get $states $key]
            set choice [dict get $state choice]
            set check [geknee::optimise::judge_centres [dict get $state samples] \
                [dict get $choice index_1] [dict get $choice index_2] [dict get $state centre points]]
            dict set states $key centre check $check
            if {$round == 1} {
                dict set states $key centre first $check
            }
            if {[dict get $check met]} {
                continue
            }
            incr missed
            if {$round == $centre_rounds} {
                continue
            }
            set grown [geknee::optimise::promote [dict get $state slews] [dict get $state loads] [dict get $check misses]]
            dict set states $key slews [dict get $grown slews]
            dict set states $key loads [dict get $grown loads]
            set points [geknee::deck::unique [concat \
                [geknee::deck::grid [dict get $grown added_slews] [dict get $grown loads]] \
                [geknee::deck::grid [dict get $grown slews] [dict get $grown added_loads]]]]
            set points [unsimulated $state $points]
            if {[llength $points]} {
                lappend jobs [list $key $points]
            }
            lappend again $key
        }
        set moved [tcl::mathop::+ 0 {*}[lmap key $open {dict get $states $key centre moved}]]
        say "centre decks, round $round: [llength $open] arc(s) judged, $missed with a centre that missed the aim; $moved centre(s) of these arcs moved off the overlay so far"
        phase {promoted rows and columns} {
            simulate states $corner $jobs "promoted rows and columns, round $round"
        }

        # Search again from the start on the larger grids
        set again [lmap key $again {expr {[llength [dict get $states $key failures]] ? [continue] : $key}}]
        set states [search $states $again]
        set states [run_follow_ups $states $corner $again]
        set open [lmap key $again {
            expr {[llength [dict get $states $key failures]] == 0 && [dict get $states $key choice met] ? $key : [continue]}
        }]
    }
    return $states
}

# Decide whether an arc is written: its overlay within the bound, its search met
# the aim, and every centre of its last centre round met the aim
proc geknee::flow::verdict {validation choice check} {
    if {[dict get $validation worst] <= 1.0 && [dict get $choice met]
            && $check ne "" && [dict get $check met]} {
        return written
    }
    return miss
}

# Validate each arc's tables on the overlay and decide its status
proc geknee::flow::validate {states profile} {
    dict for {key state} $states {
        if {[llength [dict get $state failures]]} {
            dict set states $key status failed
            set failures [dict get $state failures]
            foreach failure [lrange $failures 0 4] {
                say "FAILED $key: $failure"
            }
            if {[llength $failures] > 5} {
                say "FAILED $key: [expr {[llength $failures] - 5}] more failed point(s)"
            }
            continue
        }
        set choice [dict get $state choice]
        set samples [dict get $state samples]
        set tables [geknee::optimise::tables $samples [dict get $choice index_1] [dict get $choice index_2]]
        set sets [dict get $state sets]
        set overlay [geknee::deck::grid [dict get $sets overlay_slews] [dict get $sets overlay_loads]]
        set validation [geknee::optimise::validate $tables $samples $overlay]
        dict set states $key tables $tables
        dict set states $key validation $validation
        dict set states $key status [verdict $validation $choice [dict get $state centre check]]
        if {[dict get $profile audit]} {
            set shipped [geknee::optimise::tables $samples [dict get $sets shipped_slews] [dict get $sets shipped_loads]]
            dict set states $key audit [geknee::optimise::validate $shipped $samples $overlay]
        }
    }
    return $states
}

# Error in percent of the larger of |SPICE| and 40 ps, from a share of the bound
proc geknee::flow::percent {score} {
    return [format %.2f [expr {$score * $geknee::optimise::bound_pct}]]
}

# Error in percent of the larger of |SPICE| and 40 ps, from a share of the aim
proc geknee::flow::aim_percent {score} {
    return [format %.2f [expr {$score * $geknee::optimise::aim_pct}]]
}

# A field of a result for the results table, or - when there is no result
#
# An if and not expr's ?: keeps the text of the figure, since expr would
# give 3.80 back as 3.8.
proc geknee::flow::figure {result field {scale ""}} {
    if {$result eq ""} {
        return -
    }
    set value [dict get $result $field]
    if {$scale eq ""} {
        return $value
    }
    return [$scale $value]
}

# Entries of an index, as index_1 by index_2
proc geknee::flow::entries {choice} {
    return "[llength [dict get $choice index_1]]x[llength [dict get $choice index_2]]"
}

# Give the bound or the aim in percent and picoseconds
proc geknee::flow::limit_text {which} {
    return "[set geknee::optimise::${which}_pct]% or [format %g [expr {[set geknee::optimise::${which}_ns] * 1000}]] ps"
}

# Describe a critical band as its edges in ns, or a dash without a ramp
proc geknee::flow::band_text {band} {
    if {$band eq ""} {
        return -
    }
    lassign $band low high
    return [format "%.4g to %.4g" $low $high]
}

# Describe the worst point of a validation, or of a centre check in shares of the aim
proc geknee::flow::worst_text {validation {scale percent}} {
    lassign [dict get $validation point] slew load
    set value [dict get $validation value]
    set spice [dict get $validation spice]
    return [format "%s%% (%.2f ps) at %s ns, %s pF on %s" [$scale [dict get $validation worst]] \
        [expr {abs($value - $spice) * 1000}] $slew $load [dict get $validation kind]]
}

# Say why an arc missed, starting with its error in percent
#
# The overlay over the bound comes first, then a centre over the aim, then a
# search that ran out of candidates, which gives the overlay's worst.
proc geknee::flow::miss_text {validation choice centre} {
    set check [dict get $centre check]
    set over [expr {[dict get $validation worst] > 1.0}]
    set parts {}
    if {$over} {
        lappend parts "[worst_text $validation] on the overlay, over the bound of [limit_text bound]"
    }
    if {$check ne "" && ![dict get $check met]} {
        lappend parts "[worst_text $check aim_percent], the worst centre of centre round [dict get $centre rounds], over the aim of [limit_text aim]"
    }
    if {![dict get $choice met]} {
        if {!$over} {
            lappend parts "[worst_text $validation] on the overlay"
        }
        lappend parts "the search took every candidate before the aim was met"
    }
    if {[llength $parts] == 0} {
        error "miss_text: the arc met the bound, the aim and its centres"
    }
    return [join $parts "; "]
}

# Width in e-folds of an arc's narrowest short band, or - when none is short
proc geknee::flow::narrowest_short {critical coverage} {
    set widths [lmap load [dict get $coverage short] {
        lassign [dict get $critical bands $load] low high
        expr {log(double($high) / $low)}
    }]
    if {[llength $widths] == 0} {
        return -
    }
    return [format %.3f [tcl::mathfunc::min {*}$widths]]
}

# Write Liberty, misses, the arc list and overlay samples
proc geknee::flow::write_results {out infos states header corner profile} {
    set misses {}
    set arcs_lines {}
    set result_lines [list [join {key template stage entries worst_pct median_pct shipped_worst_pct shipped_median_pct region_ns short_bands knee_loads short_band_efolds first_entries centres centre_rounds centre_decks centres_moved centre_worst_pct centre_met first_centre_pct} \t]]
    foreach cell [dict keys $infos] {
        set info [dict get $infos $cell]
        set written {}
        set tables [dict create]
        set overlay_lines {}
        # Take each output's largest load from every arc of the cell, named or not
        set max_capacitance [dict create]
        foreach arc [dict get $info [expr {[dict exists $info all_arcs] ? "all_arcs" : "arcs"}]] {
            dict set max_capacitance [dict get $arc output] [dict get [geknee::deck::range $arc] load_high]
        }
        foreach arc [dict get $info arcs] {
            set key [dict get $arc key]
            set state [dict get $states $key]
            set status [dict get $state status]
            set sets [dict get $state sets]
            lappend arcs_lines "$key\t$status"
            if {$status eq "failed"} {
                continue
            }
            set validation [dict get $state validation]
            set choice [dict get $state choice]
            set entries [entries $choice]
            set audit [expr {[dict exists $state audit] ? [dict get $state audit] : ""}]
            set centre [dict get $state centre]
            set check [dict get $centre check]
            lappend result_lines [join [list $key [dict get $arc template] [dict get $arc stage] $entries \
                [percent [dict get $validation worst]] [percent [dict get $validation median]] \
                [figure $audit worst percent] \
                [figure $audit median percent] \
                [expr {[dict get $state critical region] eq "" ? "none" : [join [dict get $state critical region] -]}] \
                [llength [dict get $state coverage short]] [llength [dict get $state coverage knees]] \
                [narrowest_short [dict get $state critical] [dict get $state coverage]] \
                [entries [dict get $state first_choice]] [dict get $centre simulated] [dict get $centre rounds] [dict get $centre decks] \
                [dict get $centre moved] [figure $check worst aim_percent] \
                [figure $check met] \
                [figure [dict get $centre first] worst aim_percent]] \t]
            if {$status eq "miss"} {
                lappend misses "$key\t[miss_text $validation $choice $centre]"
                continue
            }
            lappend written $arc
            dict set tables [dict get $arc template] [dict get $state tables]
            foreach point [geknee::deck::grid [dict get $sets overlay_slews] [dict get $sets overlay_loads]] {
                set values [dict get $state samples [geknee::optimise::key {*}$point]]
                lappend overlay_lines [join [list $key {*}$point \
                    {*}[lmap kind $geknee::optimise::kinds {dict get $values $kind}]] \t]
            }
        }

        # Write the cell with its written arcs
        set file [file join $out cells $cell.lib]
        file delete $file
        if {[llength $written]} {
            set cellinfo [dict create cell $cell area [geknee::kit::area $cell] \
                inputs [dict get $info inputs] outputs [dict get $info outputs] \
                functions [dict get $info functions] max_capacitance $max_capacitance arcs $written]
            phase {pin capacitance} {
                set pincaps [geknee::pincap::measure $cell $corner \
                    [list geknee::flow::labelled {pin capacitance} "pin capacitance of $cell"]]
            }
            set comment "Geknee: bin/geknee characterise -corner $corner -profile $profile, from [geknee::deck::ngspice_version] runs of the kit's plain netlist; [llength $written] of [llength [dict get $info arcs]] arcs written"
            geknee::liberty::write_cell $file [dict merge $header [dict create corner $corner comment $comment]] \
                $cellinfo $tables $pincaps
        }
        write_lines [file join $out overlay $cell.tsv] $overlay_lines
    }
    set deck_lines [list [join {arc deck key points source cpu_s wall_s} \t]]
    dict for {key state} $states {
        foreach deck [dict get $state decks] {
            lappend deck_lines [join [list $key {*}$deck] \t]
        }
    }
    write_lines [file join $out decks.tsv] $deck_lines
    write_lines [file join $out misses.txt] $misses
    write_lines [file join $out arcs.txt] $arcs_lines
    write_lines [file join $out results.tsv] $result_lines
}

# Write lines to a file through a temporary name
proc geknee::flow::write_lines {file lines} {
    geknee::replace_file $file [join [lmap line $lines {string cat $line \n}] ""]
}

# Build folder of this run
proc geknee::flow::build_root {} {
    variable build
    return [expr {$build eq "" ? [geknee::path build] : $build}]
}

# Show a path below the working folder relative to it
proc geknee::flow::shown {path} {
    set here [pwd]/
    if {[string first $here $path] == 0} {
        return [string range $path [string length $here] end]
    }
    return $path
}
