# Critical bands under two deck settings

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

set corner tt_025C_1v80
set profile_name ci

proc say {text} {
    puts "settings bands: $text"
    flush stdout
}

proc refuse {text} {
    puts stderr "settings bands: $text"
    exit 1
}

proc usage {} {
    refuse "usage: tclsh reports/settings_bands.tcl -try {OPTIONS TMAX} ?-j N? ?-cells LIST? ?-build DIR? ?-output FILE?"
}

# Read the command line
set jobs 2
set list ci
set try ""
set build [file join $root build]
set output [file join $root reports settings_bands.md]
if {[llength $argv] % 2} {
    usage
}
foreach {option value} $argv {
    switch -- $option {
        -j {
            if {![string is integer -strict $value] || $value < 1} {
                refuse "-j takes a whole number of 1 or more, not '$value'"
            }
            set jobs $value
        }
        -try {
            if {$try ne ""} {
                refuse "-try is given twice; give one trial setting a run"
            }
            set try $value
        }
        -cells { set list $value }
        -build { set build [file normalize $value] }
        -output { set output [file normalize $value] }
        default { usage }
    }
}
if {$try eq ""} {
    refuse "-try is missing; give it a list of an .option line and a maximum step in s, such as -try {{method=trap reltol=1e-3} 100e-12}"
}

# Refuse a trial that is not a list of two, or whose step is not a positive number
set garbled "-try takes a list of an .option line and a maximum step in s, such as {{method=trap reltol=1e-3} 100e-12}, not '[string map {\n { }} $try]'"
if {[catch {llength $try} count] || $count != 2} {
    refuse $garbled
}
lassign $try trial_options trial_tmax
if {[string trim $trial_options] eq "" || [string match *\n* $trial_options]
        || ![string is double -strict $trial_tmax] || !($trial_tmax > 0)} {
    refuse $garbled
}

set command [string trim "tclsh reports/settings_bands.tcl $argv"]
if {[catch {geknee::cli::resolve_cells $list} cells]} {
    refuse [lindex [split $cells \n] 0]
}
if {[auto_execok ngspice] eq ""} {
    refuse "ngspice is not on the PATH"
}
set geknee::flow::build $build
geknee::pool::configure -cache [file join $build cache] -rundir [file join $build run] -jobs $jobs
set origin [geknee::cli::provenance $root $build]
set started [clock milliseconds]
set deck_options $geknee::deck::options
set deck_tmax $geknee::deck::tmax
say "commit [dict get $origin commit], tree [dict get $origin tree], [llength $cells] cell(s), $jobs job(s), cache [file join $build cache]"
say "deck settings .option $deck_options, maximum step $deck_tmax s"
say "trial settings .option $trial_options, maximum step $trial_tmax s"

# Analyse the cells once, since the truth tables do not depend on the settings
set profile [geknee::config::profile $profile_name]
set header [geknee::kit::header [dict get [geknee::config::corner $corner] liberty]]
if {[catch {geknee::flow::analyse $cells $corner $profile $header} analysed]} {
    refuse [lindex [split $analysed \n] 0]
}
lassign $analysed infos first

# Stop on any deck that failed, because a band needs every sample
proc stop_on_failure {side states} {
    set failure [geknee::flow::first_failure $states]
    if {$failure ne ""} {
        refuse "a deck failed with the $side, $failure"
    }
}

# Simulate the first decks and the band decks with the deck's settings
say "first and band decks with the deck's settings"
set first_deck [geknee::flow::run_first_decks $first $corner $profile]
set deck_states [geknee::flow::run_band_decks $first_deck $corner]
stop_on_failure "deck's settings" $deck_states

# Simulate them again with the trial settings, then restore the deck's
#
# The flow's procs read the settings from the deck generator's variables, so
# the trial sets those variables for its run and puts them back even on an error.
say "first and band decks with the trial settings"
set geknee::deck::options $trial_options
set geknee::deck::tmax $trial_tmax
try {
    set first_trial [geknee::flow::run_first_decks $first $corner $profile]
    set trial_states [geknee::flow::run_band_decks $first_trial $corner]
} finally {
    set geknee::deck::options $deck_options
    set geknee::deck::tmax $deck_tmax
}
stop_on_failure "trial settings" $trial_states

# Compare the bands of every arc and candidate load, each side on its own slews
set rows [dict create]
dict for {key state} $deck_states {
    set trial [dict get $trial_states $key]
    if {[catch {geknee::optimise::compare_bands [dict get $state samples] [dict get $state slews] \
            [dict get $trial samples] [dict get $trial slews] [dict get $state loads]} compared]} {
        refuse "$key: [lindex [split $compared \n] 0]"
    }
    dict set rows $key $compared
}
set stats [geknee::pool::stats]
set wall [expr {([clock milliseconds] - $started) / 1000.0}]

# Sum the decks and the CPU time of one side
proc deck_account {states} {
    set account [dict create decks 0 hits 0 timed 0 untimed 0 points 0 cpu 0.0]
    dict for {key state} $states {
        foreach deck [dict get $state decks] {
            lassign $deck label deck_key points source cpu wall
            dict incr account decks
            if {$source eq "cache"} {
                dict incr account hits
            } elseif {$cpu eq ""} {
                dict incr account untimed
            } else {
                dict incr account timed
                dict incr account points $points
                dict set account cpu [expr {[dict get $account cpu] + $cpu}]
            }
        }
    }
    return $account
}


# Count the verdicts of each cell and of all cells
set verdicts {overlap apart {one ramp} none}
set counts [dict create]
foreach name [concat $cells all] {
    dict set counts $name [dict create loads 0 {*}[concat {*}[lmap verdict $verdicts {list $verdict 0}]]]
}
dict for {key arc_rows} $rows {
    set cell [dict get $deck_states $key arc cell]
    foreach row $arc_rows {
        foreach name [list $cell all] {
            foreach field [list loads [lindex $row end]] {
                dict set counts $name $field [expr {[dict get $counts $name $field] + 1}]
            }
        }
    }
}
set failing [expr {[dict get $counts all apart] + [dict get $counts all {one ramp}]}]

# Write the header and the settings
set lines [list "# Critical bands under two deck settings" "" \
    "This report is generated by \`reports/settings_bands.tcl\`, which writes it whole. Command: \`$command\`, run on [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1] at commit [string range [dict get $origin commit] 0 6] (tree [dict get $origin tree]), $jobs job(s), [join $cells {, }] at $corner in the \`$profile_name\` profile. [dict get $stats runs] ngspice run(s) and [dict get $stats hits] cache hit(s), [format %.0f $wall] s." "" \
    "The flow's first decks and band decks ran twice, once with the deck's settings and once with the trial settings. Each run found its own band midpoints. For every arc and candidate load, the critical band is found on the slews that run simulated. Two bands overlap when they share a stretch of slew, and bands that only touch at one slew lie apart. A load has a ramp on one side only when its total bend reaches the floor of $geknee::optimise::bend_floor under one setting and not under the other. You may keep a setting only where every critical band overlaps its band under the other settings." "" \
    "| Settings | .option line | Maximum step (s) |" "|---|---|---|" \
    "| Deck | \`$deck_options\` | $deck_tmax |" \
    "| Trial | \`$trial_options\` | $trial_tmax |" "" \
    "## Summary" "" \
    "| Cell | Loads compared | Overlap | Apart | Ramp on one side only | No ramp on either |" \
    "|---|---|---|---|---|---|"]
foreach name [concat $cells all] {
    set count [dict get $counts $name]
    lappend lines [format "| %s | %d | %d | %d | %d | %d |" [expr {$name eq "all" ? "All cells" : $name}] \
        [dict get $count loads] [dict get $count overlap] [dict get $count apart] \
        [dict get $count {one ramp}] [dict get $count none]]
}
if {$failing == 0} {
    lappend lines "" "Every critical band overlaps its band under the other settings, so on these cells you may take the trial settings by this test."
} else {
    lappend lines "" "$failing load(s) lie apart or have a ramp on one side only, so on these cells you may not take the trial settings as they stand."
}

# List the loads that lie apart or have a ramp on one side only
lappend lines "" "## Loads apart or with a ramp on one side only" ""
set listed {}
dict for {key arc_rows} $rows {
    foreach row $arc_rows {
        lassign $row load band other_band total other_total verdict
        if {$verdict in {apart {one ramp}}} {
            lappend listed [format "| %s | %s | %s | %s | %.3f | %.3f | %s |" $key $load \
                [geknee::flow::band_text $band] [geknee::flow::band_text $other_band] $total $other_total $verdict]
        }
    }
}
if {[llength $listed] == 0} {
    lappend lines "None."
} else {
    lappend lines "| Arc | Load (pF) | Band, deck (ns) | Band, trial (ns) | Total, deck | Total, trial | Verdict |" \
        "|---|---|---|---|---|---|---|" {*}$listed
}

# Give the CPU time of the decks that ran
lappend lines "" "## CPU time" "" \
    "The CPU time is the user and system time of each ngspice run. A deck taken from the cache was not run here, so it has no time, and the figure a point covers only the decks that ran. To time every deck, you run the report on an empty build folder." "" \
    "| Settings | Decks | Cache hits, not timed | Ran without a time | Ran and timed | Points timed | CPU (s) | CPU a point (ms) |" \
    "|---|---|---|---|---|---|---|---|"
foreach {name states} [list Deck $deck_states Trial $trial_states] {
    set account [deck_account $states]
    set points [dict get $account points]
    lappend lines [format "| %s | %d | %d | %d | %d | %d | %s | %s |" $name [dict get $account decks] \
        [dict get $account hits] [dict get $account untimed] [dict get $account timed] $points \
        [expr {[dict get $account timed] ? [format %.1f [dict get $account cpu]] : "-"}] \
        [expr {$points ? [format %.2f [expr {1000.0 * [dict get $account cpu] / $points}]] : "-"}]]
}

# Give every load of every arc
lappend lines "" "## Every load" "" \
    "| Arc | Load (pF) | Band, deck (ns) | Band, trial (ns) | Total, deck | Total, trial | Verdict |" \
    "|---|---|---|---|---|---|---|"
dict for {key arc_rows} $rows {
    foreach row $arc_rows {
        lassign $row load band other_band total other_total verdict
        lappend lines [format "| %s | %s | %s | %s | %.3f | %.3f | %s |" $key $load \
            [geknee::flow::band_text $band] [geknee::flow::band_text $other_band] $total $other_total $verdict]
    }
}
geknee::flow::write_lines $output $lines
say "wrote $output, $failing load(s) apart or with a ramp on one side only ([format %.0f $wall] s)"
