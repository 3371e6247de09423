# Characterisation flow

namespace eval geknee::flow {
    # Extra decks an arc may get for its critical band
    variable band_rounds 2

    # Folder of the profiles' results
    variable build ""
}

# Say what the flow does
proc geknee::flow::say {text} {
    puts "geknee: $text"
    flush stdout
}

# Output folder of a profile and corner
proc geknee::flow::out_dir {profile corner} {
    variable build
    set root [expr {$build eq "" ? [geknee::path build] : $build}]
    return [file join $root $profile lib $corner]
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
proc geknee::flow::simulate {statesVar corner jobs label} {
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

        set deck [geknee::deck::arc $arc $corner $points]
        lappend decks $deck
        lappend names "[dict get $arc key] ([string range [geknee::pool::key $deck] 0 11])"
        lappend checks [list geknee::measure::complete_arc $points [dict get $arc sense] \
            [dict get $states $key header slew_derate_from_library] [lindex $names end]]
    }
    set jobs $merged
    say "$label: [llength $decks] deck(s), [llength [concat {*}[lmap job $jobs {lindex $job 1}]]] point(s)"
    set results [geknee::pool::run_each $decks $checks]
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

# Find an arc's critical input ramp on every slew simulated so far
proc geknee::flow::find_critical {statesVar key} {
    upvar $statesVar states
    set state [dict get $states $key]
    set critical [geknee::optimise::critical [dict get $state samples] [dict get $state slews] \
        [dict get $state sets candidate_loads]]
    dict set states $key critical $critical
    return $critical
}

# Characterise cells at one corner in one profile
#
# Returns a dict: arcs (key -> state), failed (count). Writes the per-cell
# Liberty, the misses file, the arc list and the overlay samples.
proc geknee::flow::characterise {cells corner profile_name} {
    variable band_rounds
    set profile [geknee::config::profile $profile_name]
    set corner_info [geknee::config::corner $corner]
    set header [geknee::kit::header [dict get $corner_info liberty]]
    set out [out_dir $profile_name $corner]
    file mkdir [file join $out cells] [file join $out overlay]

    # Analyse the cells
    set infos [dict create]
    set states [dict create]
    foreach cell $cells {
        say "analyse $cell"
        set info [geknee::cell::analyse $cell $corner geknee::pool::run]
        dict set infos $cell $info
        foreach arc [dict get $info arcs] {
            set sets [geknee::deck::point_sets $arc $profile]
            dict set states [dict get $arc key] [dict create arc $arc sets $sets header $header \
                samples [dict create] failures {} decks {} slews [dict get $sets candidate_slews]]
        }
    }

    # Simulate candidates, overlay and shipped points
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

    # Refine the critical bands
    for {set round 1} {$round <= $band_rounds} {incr round} {
        set jobs {}
        dict for {key state} $states {
            if {[llength [dict get $state failures]]} {
                continue
            }
            set loads [dict get $state sets candidate_loads]
            set critical [find_critical states $key]
            set added [geknee::optimise::band_midpoints $critical [dict get $state slews]]
            if {[llength $added]} {
                dict set states $key slews [lsort -real -unique [concat [dict get $state slews] $added]]
                lappend jobs [list $key [geknee::deck::grid $added $loads]]
            }
        }
        simulate states $corner $jobs "band decks, round $round"
    }

    # Choose each index and fill its breakpoints
    set jobs {}
    dict for {key state} $states {
        if {[llength [dict get $state failures]]} {
            continue
        }
        set loads [dict get $state sets candidate_loads]
        set critical [find_critical states $key]
        dict set states $key coverage [geknee::optimise::coverage $critical [dict get $state slews]]
        set choice [geknee::optimise::choose [dict get $state samples] [dict get $state slews] $loads [dict get $critical median]]
        dict set states $key choice $choice
        set missing [geknee::optimise::unsampled [dict get $state samples] [dict get $choice index_1] [dict get $choice index_2]]
        if {[llength $missing]} {
            lappend jobs [list $key $missing]
        }
    }
    simulate states $corner $jobs "follow-up decks"

    # Validate on the overlay
    set failed 0
    dict for {key state} $states {
        if {[llength [dict get $state failures]]} {
            incr failed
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
        if {[dict get $validation worst] <= 1.0 && [dict get $choice met]} {
            dict set states $key status written
        } else {
            dict set states $key status miss
        }
        if {[dict get $profile audit]} {
            set shipped [geknee::optimise::tables $samples [dict get $sets shipped_slews] [dict get $sets shipped_loads]]
            dict set states $key audit [geknee::optimise::validate $shipped $samples $overlay]
        }
    }

    write_results $out $infos $states $header $corner $profile_name
    return [dict create arcs $states failed $failed]
}

# Error in percent of the larger of |SPICE| and 40 ps, from a share of the bound
proc geknee::flow::percent {score} {
    return [format %.2f [expr {$score * $geknee::optimise::bound_pct}]]
}

# Describe the worst point of a validation
proc geknee::flow::worst_text {validation} {
    lassign [dict get $validation point] slew load
    set value [dict get $validation value]
    set spice [dict get $validation spice]
    return [format "%s%% (%.2f ps) at %s ns, %s pF on %s" [percent [dict get $validation worst]] \
        [expr {abs($value - $spice) * 1000}] $slew $load [dict get $validation kind]]
}

# Write Liberty, misses, the arc list and overlay samples
proc geknee::flow::write_results {out infos states header corner profile} {
    set misses {}
    set arcs_lines {}
    set result_lines [list [join {key template stage entries worst_pct median_pct shipped_worst_pct shipped_median_pct region_ns short_bands knee_start knee_end} \t]]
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
            set entries "[llength [dict get $choice index_1]]x[llength [dict get $choice index_2]]"
            set audit [expr {[dict exists $state audit] ? [dict get $state audit] : ""}]
            lappend result_lines [join [list $key [dict get $arc template] [dict get $arc stage] $entries \
                [percent [dict get $validation worst]] [percent [dict get $validation median]] \
                [expr {$audit eq "" ? "-" : [percent [dict get $audit worst]]}] \
                [expr {$audit eq "" ? "-" : [percent [dict get $audit median]]}] \
                [expr {[dict get $state critical region] eq "" ? "none" : [join [dict get $state critical region] -]}] \
                {*}[lmap part {short start end} {llength [dict get $state coverage $part]}]] \t]
            if {$status eq "miss"} {
                set text [worst_text $validation]
                if {![dict get $choice met]} {
                    append text "; the search took every candidate before the aim was met"
                }
                lappend misses "$key\t$text"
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
            set pincaps [geknee::pincap::measure $cell $corner geknee::pool::run]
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

# Run the command line; returns the exit status
proc geknee::flow::main {arguments} {
    set usage "usage: geknee characterise ?-corner NAME? ?-profile NAME? ?-cells LIST|-cell NAME? ?-j N?
       geknee merge ?-corner NAME? ?-profile NAME?
       geknee check unseen|misses|bands|arcs|gates|paths ?-corner NAME? ?-profile NAME? ?-pending FILE?"
    set defaults [dict create -corner tt_025C_1v80 -profile ci -cells ci -cell "" -j 2 \
        -pending [geknee::path signoff pending]]
    set arguments [lassign $arguments command]
    if {$command eq "check"} {
        set arguments [lassign $arguments which]
        if {$which ni {unseen misses bands arcs gates paths}} {
            puts stderr $usage
            return 2
        }
    }
    if {[llength $arguments] % 2} {
        puts stderr $usage
        return 2
    }
    set settings $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name] || $value eq ""} {
            puts stderr "geknee: unknown option or missing value: $name\n$usage"
            return 2
        }
        dict set settings $name $value
    }
    set corner [dict get $settings -corner]
    set profile [dict get $settings -profile]

    switch -- $command {
        characterise {
            set cells [expr {[dict get $settings -cell] ne "" ? [dict get $settings -cell] \
                : [geknee::config::cells [dict get $settings -cells]]}]
            foreach cell [lsort -unique $cells] {
                if {[llength [lsearch -all -exact $cells $cell]] > 1} {
                    puts stderr "geknee: cell $cell is listed twice"
                    return 1
                }
            }
            geknee::pool::configure -jobs [dict get $settings -j]
            set start [clock milliseconds]

            # Drop the last run's library and cell list, so a failed run leaves neither in place
            set out [out_dir $profile $corner]
            file delete [library $profile $corner] [file join $out cells.txt]

            set result [characterise $cells $corner $profile]
            set stats [geknee::pool::stats]
            set wall [expr {([clock milliseconds] - $start) / 1000.0}]
            say [format "%d ngspice run(s), %d cache hit(s), %.1f s" [dict get $stats runs] [dict get $stats hits] $wall]
            write_lines [file join [out_dir $profile $corner] run.tsv] [list \
                "command\tbin/geknee characterise [join $arguments]" \
                "date\t[clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC" \
                "wall_s\t$wall" "jobs\t[dict get $settings -j]" "cores\t[exec getconf _NPROCESSORS_ONLN]" \
                "runs\t[dict get $stats runs]" "hits\t[dict get $stats hits]"]
            if {[dict get $result failed]} {
                puts stderr "geknee: [dict get $result failed] arc(s) failed to simulate or parse"
                return 1
            }
            write_lines [file join $out cells.txt] $cells
        }
        merge {
            set out [out_dir $profile $corner]
            set list [file join $out cells.txt]
            if {![file exists $list]} {
                puts stderr "geknee: no completed characterisation in $out ($list is missing)"
                return 1
            }

            # Take the cells of the last run only, leaving out any other per-cell file
            set files {}
            foreach cell [geknee::check::lines $list] {
                set file [file join $out cells $cell.lib]
                if {[file exists $file]} {
                    lappend files $file
                } else {
                    say "$cell has no written arc, so it is not merged"
                }
            }
            if {[llength $files] == 0} {
                puts stderr "geknee: no cell of $list has a written arc"
                return 1
            }
            set target [library $profile $corner]
            geknee::liberty::merge $target $files \
                "Geknee: bin/geknee merge -corner $corner -profile $profile, [llength $files] cell(s)"
            say "merged [llength $files] cell(s) into $target"
        }
        check {
            set command [expr {$which eq "paths" ? "geknee::paths::check" : "geknee::check::$which"}]
            if {[catch {$command $profile $corner [dict get $settings -pending]} message]} {
                puts stderr "geknee check $which: FAIL: $message"
                return 1
            }
            puts "geknee check $which: PASS: $message"
        }
        default {
            puts stderr $usage
            return 2
        }
    }
    return 0
}
