# Characterisation flow

namespace eval geknee::flow {
    # Extra decks an arc may get for its critical band
    variable band_rounds 2

    # Centre decks an arc may get, a limit by count
    variable centre_rounds 3

    # Folder of the profiles' results
    variable build ""

    # Profiles that characterise and merge refuse until they are built
    variable unbuilt {study}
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

# Run decks with a progress line as each ends
proc geknee::flow::labelled {label decks checks} {
    return [geknee::pool::run $decks $checks -label $label]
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
# Each phase takes the arcs' states and returns them. Returns a dict: arcs
# (key -> state), failed (count). Writes the per-cell Liberty, the misses
# file, the arc list and the overlay samples.
proc geknee::flow::characterise {cells corner profile_name} {
    set profile [geknee::config::profile $profile_name]
    set header [geknee::kit::header [dict get [geknee::config::corner $corner] liberty]]
    set out [out_dir $profile_name $corner]
    file mkdir [file join $out cells] [file join $out overlay]

    lassign [analyse $cells $corner $profile $header] infos states
    set states [run_first_decks $states $corner $profile]
    set states [run_band_decks $states $corner]
    set states [search $states]
    set states [run_follow_ups $states $corner]
    set states [run_centre_decks $states $corner]
    set states [validate $states $profile]

    write_results $out $infos $states $header $corner $profile_name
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
        set info [geknee::cell::analyse $cell $corner [list geknee::flow::labelled "truth table of $cell"]]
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
    simulate states $corner $jobs "follow-up decks"
    return $states
}

# Points that no deck of an arc has simulated yet
proc geknee::flow::unsimulated {state points} {
    set samples [dict get $state samples]
    return [lmap point $points {
        expr {[dict exists $samples [geknee::optimise::key {*}$point]] ? [continue] : $point}
    }]
}

# Check each chosen index at the centres of its cells, in at most centre_rounds decks an arc
#
# An arc whose search met the aim gets a centre deck. When a centre misses the
# aim, its slew and load join the candidate axes, the new rows and columns are
# simulated, and the search runs again from the start on the larger grid.
proc geknee::flow::run_centre_decks {states corner} {
    variable centre_rounds
    set open {}
    foreach key [dict keys $states] {
        dict set states $key centre [dict create decks 0 simulated 0 moved 0 check {} first {}]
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
            dict set centre decks $round
            dict set centre points $points
            dict incr centre simulated [llength $new]
            dict incr centre moved [llength [lmap point $new {
                expr {$point in [dict get $found moved_points] ? 1 : [continue]}
            }]]
            dict set states $key centre $centre
            if {[llength $new]} {
                lappend jobs [list $key $new]
            }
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
        simulate states $corner $jobs "promoted rows and columns, round $round"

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
# the aim, and every centre of its last centre deck met the aim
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
        lappend parts "[worst_text $validation] on the overlay, over the bound of $geknee::optimise::bound_pct% or [expr {$geknee::optimise::bound_ns * 1000}] ps"
    }
    if {$check ne "" && ![dict get $check met]} {
        lappend parts "[worst_text $check aim_percent], the worst centre of centre deck [dict get $centre decks], over the aim of $geknee::optimise::aim_pct% or [expr {$geknee::optimise::aim_ns * 1000}] ps"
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
    set result_lines [list [join {key template stage entries worst_pct median_pct shipped_worst_pct shipped_median_pct region_ns short_bands knee_loads short_band_efolds first_entries centres centre_decks centres_moved centre_worst_pct centre_met first_centre_pct} \t]]
    foreach cell [dict keys $infos] {
        set info [dict get $infos $cell]
        set written {}
        set tables [dict create]
        set overlay_lines {}
        set max_capacitance [dict create]
        foreach arc [dict get $info arcs] {
            set key [dict get $arc key]
            set state [dict get $states $key]
            set status [dict get $state status]
            set sets [dict get $state sets]
            dict set max_capacitance [dict get $arc output] [dict get $sets load_high]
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
                [entries [dict get $state first_choice]] [dict get $centre simulated] [dict get $centre decks] \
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
            set pincaps [geknee::pincap::measure $cell $corner [list geknee::flow::labelled "pin capacitance of $cell"]]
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

# Usage of the command line
proc geknee::flow::usage {} {
    return "usage: geknee characterise ?-corner NAME? ?-profile NAME? ?-cells LIST|CELL ...? ?-j N? ?-build DIR?
       geknee merge ?-corner NAME? ?-profile NAME? ?-build DIR?
       geknee check arcs|bands|gates|mapping|misses|paths|unseen ?-corner NAME? ?-profile NAME? ?-pending FILE? ?-build DIR?
       geknee kit-median ?-corner NAME? ?-profile NAME? ?-report FILE? ?-build DIR?
       geknee help"
}

# Raise an error of the user's, which main prints as it stands
proc geknee::flow::refuse {text} {
    return -code error -errorcode {GEKNEE USER} $text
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

# Print an error in one line, keeping any longer text in a file
proc geknee::flow::complain {message options} {
    set lines [split [string trim $message] \n]
    set text [expr {[llength $lines] ? [lindex $lines 0] : "failed with an empty message"}]
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "GEKNEE"} {
        puts stderr "geknee: $text"
        return
    }

    # Keep the whole message and its stack when there is more to it than one line
    set more [expr {[llength $lines] - 1}]
    if {$more > 0 || $code ne "NONE"} {
        set file [file join [build_root] error.txt]
        if {[catch {
            file mkdir [file dirname $file]
            write_lines $file [list $message "" [dict get $options -errorinfo]]
        }]} {
            set note "the full text could not be written to [shown $file]"
        } elseif {$more > 0} {
            set note "and $more more line(s), all in [shown $file]"
        } else {
            set note "details in [shown $file]"
        }
        append text " ($note)"
    }
    puts stderr "geknee: $text"
}

# Read the option pairs of a command against the options it takes
proc geknee::flow::read_options {command arguments allowed settings} {
    set count [llength $arguments]
    for {set index 0} {$index < $count} {incr index 2} {
        set name [lindex $arguments $index]
        if {$name ni $allowed} {
            if {[string match -* $name]} {
                refuse "unknown option '$name' for $command; run geknee help for the usage"
            }
            refuse "unexpected argument '$name' for $command; run geknee help for the usage"
        }
        set value [lindex $arguments $index+1]
        if {$index + 1 >= $count || $value eq "" || $value in $allowed} {
            refuse "option $name of $command needs a value; run geknee help for the usage"
        }
        dict set settings $name $value
    }
    return $settings
}

# Check a corner or profile name against the configuration
proc geknee::flow::known {setting table name} {
    geknee::config::load
    set names [dict keys [set geknee::config::$table]]
    if {$name ni $names} {
        refuse "$setting must be one of [join $names {, }], not '$name'"
    }
}

# Turn cell list names and full cell names into cells the kit holds
proc geknee::flow::resolve_cells {names} {
    set lists [lsort [lmap file [glob -nocomplain -directory [geknee::path config cells] *.txt] {
        file rootname [file tail $file]
    }]]
    set cells {}
    set sources [dict create]
    foreach name $names {
        if {$name in $lists} {
            set found [geknee::config::cells $name]
            set source "cell list $name"
        } elseif {[string match sky130_fd_sc_hd__?* $name]} {
            set found [list $name]
            set source CELLS
        } else {
            refuse "CELLS must be a cell list ([join $lists {, }]) or a full cell name such as sky130_fd_sc_hd__inv_1, not '$name'"
        }
        foreach cell $found {
            if {$cell in $cells} {
                refuse "cell $cell is listed twice"
            }
            lappend cells $cell
            dict set sources $cell $source
        }
    }
    if {[llength $cells] == 0} {
        refuse "CELLS names no cell"
    }

    # Look each cell up in the kit before anything runs
    geknee::kit::open
    foreach cell $cells {
        if {[catch {geknee::kit::subckt $cell} message]} {
            if {[dict get $sources $cell] eq "CELLS"} {
                refuse "CELLS must be a cell list ([join $lists {, }]) or a cell of the kit, not '$cell' ($message)"
            }
            refuse "[dict get $sources $cell] names $cell, which the kit cannot give ($message)"
        }
        if {[catch {geknee::cell::unsupported $cell} kind]} {
            refuse "[dict get $sources $cell] names $cell, which the kit cannot give ($kind)"
        }
        if {$kind ne ""} {
            refuse "[dict get $sources $cell] names $cell, $kind, which Geknee cannot characterise yet; it takes combinational cells with inputs and outputs"
        }
    }
    return $cells
}

# Commit and tree state of a checkout, for the record of a run
#
# A build folder inside the checkout is left out of the tree state unless git
# tracks a file in it, since it holds only the outputs of runs.
proc geknee::flow::provenance {root {build ""}} {
    if {[auto_execok git] eq ""} {
        return [dict create commit "none (git is not on the PATH)" tree unknown]
    }
    if {[catch {exec git -C $root rev-parse --show-prefix 2>@1} prefix]} {
        return [dict create commit "none ($root is not a git checkout: [lindex [split $prefix \n] 0])" tree unknown]
    }
    if {$prefix ne ""} {
        return [dict create commit "none ($root is not the top of a git checkout but its folder $prefix)" tree unknown]
    }
    if {[catch {exec git -C $root rev-parse --verify -q HEAD} commit] || ![regexp {^[0-9a-f]{40,64}$} $commit]} {
        set commit "none (the checkout has no commit that HEAD names)"
    }

    # Leave out a build folder inside the checkout in which git tracks nothing
    set paths {}
    set top [file normalize $root]/
    set folder [file normalize $build]
    if {$build ne "" && [string first $top $folder] == 0} {
        set inside [string range $folder [string length $top] end]
        if {![catch {exec git -C $root ls-files -- ":(literal)$inside"} tracked] && $tracked eq ""} {
            set paths [list -- . ":(exclude,literal)$inside"]
        }
    }
    if {[catch {exec git -C $root status --porcelain {*}$paths 2>/dev/null} changes]} {
        set tree "unknown (git status --porcelain failed)"
    } else {
        set tree [expr {[string trim $changes] eq "" ? "clean" : "modified"}]
    }
    return [dict create commit $commit tree $tree]
}

# Refusal of a profile that is not built yet
proc geknee::flow::unbuilt_text {profile} {
    return "PROFILE $profile is not built yet (it stands on signoff/pending), so only ci can be characterised and merged"
}

# Cores that this process may use, which honours an affinity mask such as taskset's
#
# nproc also obeys OMP_NUM_THREADS and OMP_THREAD_LIMIT, so it runs without them.
proc geknee::flow::cores {} {
    if {[auto_execok nproc] eq ""} {
        refuse "nproc is not on the PATH, so the cores of the run cannot be recorded"
    }
    set saved [dict create]
    foreach name {OMP_NUM_THREADS OMP_THREAD_LIMIT} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    set failed [catch {exec nproc} count]
    dict for {name value} $saved {
        set ::env($name) $value
    }
    if {$failed || ![string is integer -strict $count] || $count < 1} {
        refuse "nproc gave '[lindex [split $count \n] 0]', not a count of cores"
    }
    return $count
}

# Count the cell groups of a merged library, or none when there is no library
proc geknee::flow::cell_count {library} {
    if {![file exists $library]} {
        return none
    }
    return [regexp -all -line {^\s*cell\s*\(} [geknee::pool::slurp $library]]
}

# Read the record of a run, a name and a value a line, into a dict
proc geknee::flow::read_record {file} {
    set run [dict create]
    foreach line [geknee::check::lines $file] {
        set fields [split $line \t]
        if {[llength $fields] != 2} {
            error "$file: unreadable line '$line'"
        }
        dict set run {*}$fields
    }
    return $run
}

# Count the arcs of a run by status
proc geknee::flow::arc_counts {file} {
    set counts [dict create written 0 miss 0 failed 0]
    foreach line [geknee::check::lines $file] {
        set fields [split $line \t]
        if {[llength $fields] != 2 || ![dict exists $counts [lindex $fields 1]]} {
            error "$file: unreadable line '$line'"
        }
        dict incr counts [lindex $fields 1]
    }
    return $counts
}

# Describe a run's arcs in the words of its last line
proc geknee::flow::arc_text {counts} {
    return "[dict get $counts written] arc(s) written, [dict get $counts miss] missed, [dict get $counts failed] failed"
}

# Run the command line; returns the exit status
proc geknee::flow::main {arguments} {
    variable build
    set saved [list $build $geknee::pool::cache $geknee::pool::rundir]
    if {[catch {run_command $arguments} status options]} {
        complain $status $options
        set status 1
    }
    lassign $saved build geknee::pool::cache geknee::pool::rundir
    return $status
}

# Run one command; errors go to main
proc geknee::flow::run_command {arguments} {
    variable build
    set arguments [lassign $arguments name]
    switch -- $name {
        help - -help - --help {
            puts [usage]
            return 0
        }
        "" {
            refuse "no command given; run geknee help for the usage"
        }
        characterise {
            set allowed {-corner -profile -cells -j -build}
        }
        merge {
            set allowed {-corner -profile -build}
        }
        kit-median {
            set allowed {-corner -profile -report -build}
        }
        check {
            set allowed {-corner -profile -pending -build}
            set checks {arcs bands centres gates mapping misses paths unseen}
            set arguments [lassign $arguments which]
            if {$which eq ""} {
                refuse "check needs a name ([join $checks {, }])"
            }
            if {$which ni $checks} {
                refuse "unknown check '$which' (known: [join $checks {, }])"
            }
        }
        default {
            refuse "unknown command '$name'; run geknee help for the usage"
        }
    }

    # Read and check the settings
    set defaults [dict create -corner tt_025C_1v80 -profile ci -cells ci -j 2 \
        -pending [geknee::path signoff pending] -report "" -build ""]
    set settings [read_options $name $arguments $allowed $defaults]
    set jobs [dict get $settings -j]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        refuse "JOBS must be a whole number of 1 or more, not '$jobs'"
    }
    set corner [dict get $settings -corner]
    set profile [dict get $settings -profile]
    known CORNER corners $corner
    known PROFILE profiles $profile
    if {[dict get $settings -build] ne ""} {
        set build [file normalize [dict get $settings -build]]
        geknee::pool::configure -cache [file join $build cache] -rundir [file join $build run]
    }

    switch -- $name {
        characterise {
            return [run_characterise $arguments [dict get $settings -cells] $corner $profile $jobs]
        }
        merge {
            return [run_merge $corner $profile]
        }
        kit-median {
            return [run_kit_median $corner $profile [dict get $settings -report]]
        }
        check {
            return [run_check $which $corner $profile [dict get $settings -pending]]
        }
    }
}

# Print the kit median of sign-off's report of the merged library
#
# Sign-off judges the figure against its bound, so this only prints it.
proc geknee::flow::run_kit_median {corner profile report} {
    if {$report eq ""} {
        set report [geknee::check::signoff_report $corner]
    }
    set figure kit_median_error_tt_plain_pct
    if {[catch {geknee::check::signoff_figure $report [library $profile $corner] $figure} value options]} {
        if {[dict get $options -errorcode] ne "NONE"} {
            return -options $options $value
        }
        refuse "kit-median cannot read $figure: [lindex [split $value \n] 0]"
    }
    say [format "%s = %.2f%%, against the bound of %s%% that signoff run judges (%s)" \
        $figure $value $geknee::check::kit_median_bound_pct [shown $report]]
    return 0
}

# Characterise, record the run and print its last line
proc geknee::flow::run_characterise {arguments names corner profile jobs} {
    variable unbuilt
    if {$profile in $unbuilt} {
        refuse [unbuilt_text $profile]
    }
    set cells [resolve_cells $names]
    if {[auto_execok ngspice] eq ""} {
        refuse "ngspice is not on the PATH"
    }
    set cores [cores]
    geknee::pool::configure -jobs $jobs
    set start [clock milliseconds]
    set origin [provenance [geknee::path] [build_root]]
    say "commit [dict get $origin commit], tree [dict get $origin tree]"
    foreach folder [geknee::pool::sweep] {
        say "removed the run folder [shown $folder], whose process no longer runs"
    }

    # Drop the last run's library and cell list, so a failed run leaves neither in place
    set out [out_dir $profile $corner]
    set library [library $profile $corner]
    set before [cell_count $library]
    file delete $library [file join $out cells.txt]

    say "steps: truth tables, first decks, band decks ($geknee::flow::band_rounds rounds), index search, follow-up decks, centre decks (at most $geknee::flow::centre_rounds rounds, each with promoted rows and columns and a new search), validation on the overlay, pin capacitance"
    say "a batch of decks prints a line as each deck ends, so nothing is printed until its first deck ends"
    characterise $cells $corner $profile
    set stats [geknee::pool::stats]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    say [format "%d ngspice run(s), %d cache hit(s), %.1f s" [dict get $stats runs] [dict get $stats hits] $wall]
    write_lines [file join $out run.tsv] [list \
        "command\tbin/geknee characterise [join $arguments]" \
        "date\t[clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC" \
        "commit\t[dict get $origin commit]" "tree\t[dict get $origin tree]" \
        "wall_s\t$wall" "jobs\t$jobs" "cores\t$cores" \
        "runs\t[dict get $stats runs]" "hits\t[dict get $stats hits]" "library_cells_before\t$before"]
    set counts [arc_counts [file join $out arcs.txt]]
    if {[dict get $counts failed]} {
        puts stderr "geknee: [dict get $counts failed] arc(s) failed to simulate or parse, so no library was written ([dict get $counts written] written, [dict get $counts miss] missed)"
        return 1
    }
    write_lines [file join $out cells.txt] $cells
    say "[arc_text $counts]; geknee merge writes the library [shown $library]"
    return 0
}

# Merge the cells of the last completed run into the corner's library
proc geknee::flow::run_merge {corner profile} {
    variable unbuilt
    set out [out_dir $profile $corner]
    set list [file join $out cells.txt]
    if {![file exists $list]} {
        if {$profile in $unbuilt} {
            refuse [unbuilt_text $profile]
        }
        refuse "no completed characterisation in [shown $out] ([file tail $list] is missing); run geknee characterise first"
    }
    set counts [arc_counts [file join $out arcs.txt]]

    # Take the cells of the last run only, leaving out any other per-cell file
    set files {}
    foreach cell [geknee::check::run_cells $list] {
        set file [file join $out cells $cell.lib]
        if {[file exists $file]} {
            lappend files $file
        } else {
            say "$cell has no written arc, so it is not merged"
        }
    }
    if {[llength $files] == 0} {
        refuse "no cell of [shown $list] has a written arc"
    }

    # Take the size of the library before the run from its record, else from the library in place
    set target [library $profile $corner]
    set before [cell_count $target]
    set record [file join $out run.tsv]
    if {[file exists $record]} {
        set run [read_record $record]
        if {[dict exists $run library_cells_before]} {
            set before [dict get $run library_cells_before]
        }
    }
    geknee::liberty::merge $target $files \
        "Geknee: bin/geknee merge -corner $corner -profile $profile, [llength $files] cell(s)"
    if {$before eq "none"} {
        set was "there was no library before this run, and it holds"
    } else {
        set was "the library held $before cell(s) before this run and holds"
    }
    say "merged [llength $files] cell(s); $was [cell_count $target] now"
    say "[arc_text $counts]; library [shown $target]"
    return 0
}

# Run one own check
#
# A check's own error is its verdict and is printed whole, since its lines list the
# failures. An input that is missing before it starts, or an error of Tcl or the
# system inside it, means that it could not run, which is one line like any other error.
proc geknee::flow::run_check {which corner profile pending} {
    set out [out_dir $profile $corner]
    set library [library $profile $corner]
    set inputs [dict get {
        arcs {arcs.txt}
        bands {results.tsv cells.txt pending}
        centres {results.tsv arcs.txt cells.txt}
        gates {pending}
        mapping {library}
        misses {misses.txt cells.txt pending}
        paths {library pending}
        unseen {cells.txt library}
    } $which]
    foreach input $inputs {
        set file [switch -- $input {
            pending { set pending }
            library { set library }
            default { file join $out $input }
        }]
        if {![file isfile $file]} {
            refuse "check $which cannot run: [shown $file] is missing"
        }
    }
    if {$which eq "paths"} {
        foreach tool {sta ngspice} {
            if {[auto_execok $tool] eq ""} {
                refuse "check paths cannot run: $tool is not on the PATH"
            }
        }
        if {[catch {geknee::kit::open} message]} {
            refuse "check paths cannot run: $message"
        }
    }

    set command [expr {$which in {paths mapping} ? "geknee::${which}::check" : "geknee::check::$which"}]
    if {[catch {$command $profile $corner $pending} message options]} {
        if {[dict get $options -errorcode] ne "NONE"} {
            return -options $options "check $which cannot run: $message"
        }
        puts stderr "geknee check $which: FAIL: $message"
        return 1
    }
    puts "geknee check $which: PASS: $message"
    return 0
}
