# Characterisation flow suite

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

set scratch [makeDirectory flow_scratch]
geknee::pool::configure -cache [file join $scratch cache] -rundir [file join $scratch run] -jobs 2
set geknee::flow::build [file join $scratch build]

test flow-1.1 {each profile has its own results folder, and the cache is shared} -body {
    list [string map [list $scratch SCRATCH] [geknee::flow::out_dir ci tt_025C_1v80]] \
        [string map [list $scratch SCRATCH] [geknee::flow::out_dir study tt_025C_1v80]]
} -result {SCRATCH/build/ci/lib/tt_025C_1v80 SCRATCH/build/study/lib/tt_025C_1v80}

# Empty the output of every arc deck, as ngspice prints it after failed measurements
rename geknee::pool::run_each geknee::pool::RunEachForReal
proc geknee::pool::run_each {decks checks args} {
    set results {}
    foreach deck $decks result [geknee::pool::RunEachForReal $decks $checks {*}$args] {
        if {[string match "* Geknee arc deck:*" $deck]} {
            dict set result output "rise 0  1e-12\n"
        }
        lappend results $result
    }
    return $results
}

test flow-2.1 {an arc that fails to simulate or parse fails the command, stays in the arc list and leaves the earlier library, which merge refuses to replace} -body {
    puts "flow: clkinv_8 with its arc deck's output emptied, so the FAILED lines below are planted"
    set out [geknee::flow::out_dir ci tt_025C_1v80]
    file mkdir $out
    foreach name {geknee_sky130_fd_sc_hd__tt_025C_1v80.lib cells.txt} {
        set channel [open [file join $out $name] w]
        puts $channel "left by an earlier run"
        close $channel
    }
    set status [geknee::cli::main {characterise -cells sky130_fd_sc_hd__clkinv_8 -j 2}]
    set channel [open [file join $out arcs.txt]]
    set arcs [string trim [read $channel]]
    close $channel
    list $status $arcs [file exists [file join $out cells sky130_fd_sc_hd__clkinv_8.lib]] \
        [catch {geknee::check::arcs_files [file join $out arcs.txt] [file join $out cells sky130_fd_sc_hd__clkinv_8.lib]} message] \
        [string match "*A-Y failed to simulate or parse*" $message] \
        [file exists [geknee::flow::library ci tt_025C_1v80]] [file exists [file join $out cells.txt]] \
        [geknee::cli::main {merge}] [dict get [geknee::cli::read_record [file join $out run.tsv]] state] \
        [string trim [geknee::pool::slurp [geknee::flow::library ci tt_025C_1v80]]]
} -result [list 1 "sky130_fd_sc_hd__clkinv_8/A-Y\tfailed" 0 1 1 1 0 1 failed "left by an earlier run"]

test flow-2.2 {merge with no cell library fails} -body {
    geknee::cli::main {merge}
} -result 1

# Write two per-cell libraries, as if the second were left from an earlier run
source [file join $root tests cases liberty_cells.tcl]
proc two_cells {out} {
    file mkdir [file join $out cells]
    geknee::liberty::write_cell [file join $out cells sky130_fd_sc_hd__xor2_1.lib] $::header \
        $::xor2_cell $::xor2_tables $::xor2_pincaps
    geknee::liberty::write_cell [file join $out cells sky130_fd_sc_hd__inv_1.lib] $::header \
        $::inv_cell $::inv_tables $::inv_pincaps
}

test flow-3.1 {merge takes the cells of the last run's list, and no other per-cell file} -body {
    set out [geknee::flow::out_dir study tt_025C_1v80]
    two_cells $out
    geknee::flow::write_lines [file join $out cells.txt] {sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__nand2_1}
    geknee::flow::write_lines [file join $out arcs.txt] [list "sky130_fd_sc_hd__xor2_1/A-X/!B\twritten" \
        "sky130_fd_sc_hd__xor2_1/A-X/B\twritten" "sky130_fd_sc_hd__xor2_1/B-X/!A\twritten" \
        "sky130_fd_sc_hd__xor2_1/B-X/A\twritten" "sky130_fd_sc_hd__nand2_1/A-Y\tmiss" "sky130_fd_sc_hd__nand2_1/B-Y\tmiss"]
    geknee::cli::write_record [file join $out run.tsv] [dict create command "bin/geknee characterise" \
        commit none tree unknown state complete pid 1]
    set status [geknee::cli::main {merge -profile study}]
    list $status [dict keys [dict get [geknee::liberty::read [geknee::flow::library study tt_025C_1v80]] cells]]
} -output "*sky130_fd_sc_hd__nand2_1 has no written arc, so it is not merged*merged 1 cell(s)*" \
  -match glob -result {0 sky130_fd_sc_hd__xor2_1}

test flow-3.3 {a cell listed twice is refused before anything runs} -body {
    set out [geknee::flow::out_dir ci tt_025C_1v80]
    set channel [open [file join $out cells.txt] w]
    puts $channel "left by an earlier run"
    close $channel
    list [geknee::cli::main {characterise -cells {sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__clkinv_8}}] \
        [file exists [file join $out cells.txt]]
} -result {1 1}

test flow-3.2 {merge with no record of a completed run fails} -body {
    set out [geknee::flow::out_dir study tt_025C_1v80]
    file delete [file join $out cells.txt]
    geknee::cli::main {merge -profile study}
} -result 1

test flow-2.3 {unknown subcommands, checks and options are refused} -body {
    list [geknee::cli::main {frobnicate}] [geknee::cli::main {check nothing}] \
        [geknee::cli::main {characterise -speed 2}]
} -errorOutput "geknee: unknown command 'frobnicate'; run geknee help for the usage
geknee: unknown check 'nothing' (known: arcs, bands, centres, gates, mapping, misses, paths, unseen)
geknee: unknown option '-speed' for characterise; run geknee help for the usage
" -result {1 1 1}

test flow-5.1 {a path below the working folder is shown relative to it, and any other path as it stands} -setup {
    set before [pwd]
    file mkdir [file join $scratch here sub] [file join $scratch here2]
    cd [file join $scratch here]
    set here [pwd]
} -body {
    list [geknee::flow::shown [file join $here sub report.json]] [geknee::flow::shown [file join $here report.json]] \
        [expr {[geknee::flow::shown $here] eq $here}] \
        [expr {[geknee::flow::shown [file join [file dirname $here] here2 report.json]] eq [file join [file dirname $here] here2 report.json]}] \
        [geknee::flow::shown /report.json] [geknee::flow::shown sub/report.json]
} -cleanup {
    cd $before
} -result {sub/report.json report.json 1 1 /report.json sub/report.json}

removeDirectory flow_scratch
# Check the overlay guard of every batch, with the pool replaced by a recorder
set clash_arc [dict create cell sky130_fd_sc_hd__clkinv_8 pin A output Y side {} sense negative_unate \
    when "" key sky130_fd_sc_hd__clkinv_8/A-Y]
proc clash_states {} {
    set sets [dict create overlay_slews {0.0133352 0.0237137} overlay_loads {0.00059 0.00105}]
    set header [geknee::kit::header sky130_fd_sc_hd__tt_025C_1v80.lib]
    return [dict create sky130_fd_sc_hd__clkinv_8/A-Y [dict create arc $::clash_arc sets $sets header $header \
        samples [dict create] failures {} decks {} slews {}]]
}
proc clash_run {jobs label} {
    rename geknee::pool::run_each geknee::pool::Stubbed
    proc geknee::pool::run_each {decks checks args} {
        set ::clash_decks $decks
        return [lmap deck $decks {dict create status failed key none message "not run"}]
    }
    set states [clash_states]
    set ::clash_decks {}
    try {
        geknee::flow::simulate states tt_025C_1v80 $jobs $label
        return ok
    } on error message {
        return $message
    } finally {
        rename geknee::pool::run_each {}
        rename geknee::pool::Stubbed geknee::pool::run_each
    }
}

test flow-4.1 {a band or follow-up point on an overlay slew or load is refused} -body {
    list [clash_run {{sky130_fd_sc_hd__clkinv_8/A-Y {{0.0133352 0.0005} {0.05 0.0005}}}} "band decks, round 1"] \
        [clash_run {{sky130_fd_sc_hd__clkinv_8/A-Y {{0.05 0.00105}}}} "follow-up decks"]
} -result {{sky130_fd_sc_hd__clkinv_8/A-Y: band decks, round 1 would simulate overlay slews 0.0133352} {sky130_fd_sc_hd__clkinv_8/A-Y: follow-up decks would simulate overlay loads 0.00105}}

test flow-4.2 {a candidate on an overlay coordinate is refused, even when that point is also an overlay point} -body {
    clash_run {{sky130_fd_sc_hd__clkinv_8/A-Y {{0.0237137 0.0005}} {{0.0237137 0.00059} {0.0237137 0.00105}}}} "first decks"
} -result {sky130_fd_sc_hd__clkinv_8/A-Y: first decks would simulate overlay slews 0.0237137}

test flow-4.3 {overlay points of a first deck are simulated with its candidates, each once} -body {
    set result [clash_run {{sky130_fd_sc_hd__clkinv_8/A-Y {{0.01 0.0005} {0.05 0.0005}} {{0.0133352 0.00059} {0.01 0.0005}}}} "first decks"]
    regexp {compose slews values ([^\n]*)} [lindex $::clash_decks 0] -> slews
    regexp {compose loads values ([^\n]*)} [lindex $::clash_decks 0] -> loads
    list $result [llength $::clash_decks] $slews $loads
} -result {ok 1 {1e-11 5e-11 1.33352e-11} {5e-16 5e-16 5.9e-16}}

# Run a script and return the lines that the flow said
proc capture {script} {
    set ::said {}
    rename geknee::flow::say geknee::flow::Say
    proc geknee::flow::say {text} {
        lappend ::said $text
    }
    try {
        uplevel 1 $script
    } finally {
        rename geknee::flow::say {}
        rename geknee::flow::Say geknee::flow::say
    }
    return $::said
}

# Run the centre phase on one made-up arc, with the simulator replaced by a surface
set plane_arc [dict create cell sky130_fd_sc_hd__clkinv_8 pin A output Y side {} sense negative_unate \
    when "" key sky130_fd_sc_hd__clkinv_8/A-Y]
proc surface {points bump} {
    set samples [dict create]
    foreach point $points {
        lassign $point s c
        set key [geknee::optimise::key $s $c]
        set d [expr {0.05 + 0.2 * $s + 3.0 * $c}]
        set t [expr {0.02 + 0.5 * $s + 5.0 * $c}]
        set fall [expr {0.9 * $d * ($key eq $bump ? 1.05 : 1.0)}]
        dict set samples $key [dict create cell_rise $d cell_fall $fall rise_transition $t \
            fall_transition [expr {0.8 * $t}]]
    }
    return $samples
}
proc centre_run {bump {judge ""} {seeded 0}} {
    set slews {0.01 0.1 0.5 1}
    set loads {0.001 0.0316228 0.1}
    set samples [surface [geknee::deck::grid $slews $loads] $bump]
    set choice [geknee::optimise::choose $samples $slews $loads 0.1]
    set sets [dict create overlay_slews {0.0133 0.75} overlay_loads {0.0015 0.05}]

    # Simulate the first centres beforehand when asked, as an earlier deck may have
    if {$seeded} {
        set found [geknee::optimise::centres [dict get $choice index_1] [dict get $choice index_2] \
            [dict get $sets overlay_slews] [dict get $sets overlay_loads]]
        set samples [dict merge $samples [surface [dict get $found points] $bump]]
    }
    set states [dict create k [dict create arc $::plane_arc sets $sets samples $samples failures {} \
        decks {} slews $slews loads $loads choice $choice first_choice $choice]]
    set ::surface_bump $bump
    rename geknee::flow::simulate geknee::flow::Simulate
    proc geknee::flow::simulate {statesVar corner jobs label} {
        upvar $statesVar states
        foreach job $jobs {
            lassign $job key points
            dict set states $key samples [dict merge [dict get $states $key samples] [surface $points $::surface_bump]]
            extend states $key decks [list [list $label [llength $points]]]
        }
    }
    if {$judge ne ""} {
        rename geknee::optimise::judge_centres geknee::optimise::Judge
        proc geknee::optimise::judge_centres {samples index_1 index_2 centres} $judge
    }
    try {
        set ::centre_said [capture {set states [geknee::flow::run_centre_decks $states tt_025C_1v80]}]
        return [dict get $states k]
    } finally {
        rename geknee::flow::simulate {}
        rename geknee::flow::Simulate geknee::flow::simulate
        if {$judge ne ""} {
            rename geknee::optimise::judge_centres {}
            rename geknee::optimise::Judge geknee::optimise::judge_centres
        }
    }
}

# The plane has no critical ramp, so the second search starts from the range ends alone
test flow-6.1 {a centre that misses the aim is promoted, searched again and judged in a second centre round, and no third round starts} -body {
    set state [centre_run {0.316228 0.01}]
    set centre [dict get $state centre]
    list [lmap deck [dict get $state decks] {lindex $deck 0}] [dict get $centre rounds] [dict get $centre decks] \
        [dict get $centre simulated] [dict get $centre moved] [dict get $centre first misses] [dict get $centre check met] \
        [dict get $state choice index_1] [dict get $state choice index_2] [dict get $state first_choice index_1] \
        [lsearch -all -inline $::centre_said "centre decks, round *"]
} -result {{{centre decks, round 1} {promoted rows and columns, round 1} {centre decks, round 2}} 2 2 6 0 {{0.316228 0.01}} 1 {0.01 0.316228 1} {0.001 0.01 0.1} {0.01 0.1 1} {{centre decks, round 1: 1 arc(s) judged, 1 with a centre that missed the aim; 0 centre(s) of these arcs moved off the overlay so far} {centre decks, round 2: 1 arc(s) judged, 0 with a centre that missed the aim; 0 centre(s) of these arcs moved off the overlay so far}}}

test flow-6.8 {a round whose centres were all simulated before is judged and counted as a round, but not as a deck} -body {
    set state [centre_run none "" 1]
    set centre [dict get $state centre]
    list [dict get $state decks] [dict get $centre rounds] [dict get $centre decks] [dict get $centre simulated] \
        [dict get $centre check met] [llength [lsearch -all $::centre_said "centre decks, round *"]]
} -result {{} 1 0 0 1 1}

test flow-6.9 {the limit of centre rounds is a count: an arc that always misses is judged exactly as often as the limit allows} -body {
    set results {}
    foreach limit {1 2 3 4} {
        set geknee::flow::centre_rounds $limit
        set ::judged 0
        try {
            set state [centre_run none {
                incr ::judged
                set result [geknee::optimise::Judge $samples $index_1 $index_2 $centres]
                dict merge $result [dict create met 0 misses [lrange $centres 0 0] worst 1.5 point [lindex $centres 0]]
            }]
        } finally {
            set geknee::flow::centre_rounds 3
        }
        lappend results [list $::judged [dict get $state centre rounds] [llength [lsearch -all $::centre_said "centre decks, round *"]]]
    }
    set results
} -result {{1 1 1} {2 2 2} {3 3 3} {4 4 4}}

test flow-6.2 {an arc judged every time runs at most three centre decks, a limit by count, and is a miss naming its worst centre} -body {
    # Every centre deck misses at its first centre, whatever the surface
    set ::judged 0
    set state [centre_run none {
        incr ::judged
        set result [geknee::optimise::Judge $samples $index_1 $index_2 $centres]
        dict merge $result [dict create met 0 misses [lrange $centres 0 0] worst 1.5 point [lindex $centres 0]]
    }]
    set centre [dict get $state centre]
    set validation [dict create worst 0.5 point {0.1 0.01} kind cell_rise value 0.1 spice 0.1]
    list $::judged [dict get $centre rounds] [dict get $centre check met] \
        [geknee::flow::verdict $validation [dict get $state choice] [dict get $centre check]] \
        [string match "6.00% (*) at [join [dict get $centre check point] " ns, "] pF on *, the worst centre of centre round 3, over the aim*" \
            [geknee::flow::miss_text $validation [dict get $state choice] $centre]]
} -result {3 3 0 miss 1}

test flow-6.3 {an arc is written at exactly the bound, and missed just past it, after a centre miss or a search out of candidates} -body {
    set met [dict create met 1]
    set missed [dict create met 0]
    lmap case [list [list 1.0 $met $met] [list 1.0000001 $met $met] [list 1.0 $met $missed] \
        [list 1.0 $missed $met] [list 0.5 $met ""]] {
        lassign $case worst choice check
        geknee::flow::verdict [dict create worst $worst] $choice $check
    }
} -result {written miss miss miss miss}

test flow-6.4 {a miss's text starts with its error in percent, whichever reasons it has} -body {
    set over [dict create worst 1.1 point {0.1 0.01} kind cell_fall value 0.105 spice 0.1]
    set under [dict create worst 0.5 point {0.2 0.02} kind rise_transition value 0.1 spice 0.1]
    set check [dict create met 0 worst 1.2 point {0.3 0.03} kind cell_rise value 0.1048 spice 0.1]
    set centre [dict create rounds 2 check $check]
    set good [dict create rounds 1 check [dict create met 1]]
    lmap case [list [list $over 1 $good] [list $under 1 $centre] [list $under 0 $good] [list $over 0 $centre]] {
        lassign $case validation met centre
        regexp -inline {^[0-9.]+%} [geknee::flow::miss_text $validation [dict create met $met] $centre]
    }
} -result {5.50% 4.80% 2.50% 5.50%}

test flow-6.5 {a figure of the results keeps its two decimals, and a missing result is a dash} -body {
    list [geknee::flow::figure [dict create worst 0.95] worst aim_percent] \
        [geknee::flow::figure [dict create worst 0.76] worst percent] \
        [geknee::flow::figure [dict create met 1] met] [geknee::flow::figure "" worst aim_percent]
} -result {3.80 3.80 1 -}

test flow-6.6 {the narrowest short band is given in e-folds, whichever load comes first, and a dash when none is short} -body {
    # ln(0.2 / 0.1) = 0.693 and ln(0.3 / 0.1) = 1.099; the load of 0.03 pF is covered and wider
    set critical [dict create bands {0.001 {0.1 0.3} 0.01 {0.1 0.2} 0.03 {0.01 1}}]
    list [geknee::flow::narrowest_short $critical {short {0.001 0.01}}] \
        [geknee::flow::narrowest_short $critical {short {0.01 0.001}}] \
        [geknee::flow::narrowest_short $critical {short {}}]
} -result {0.693 0.693 -}

test flow-6.7 {a report refuses the first arc whose deck failed, and nothing when none did} -body {
    set sound [dict create failures {}]
    set failed [dict create failures {{deck 1a2b failed: no point 3} {second line}}]
    list [geknee::flow::first_failure [dict create a/A-Y $sound b/B-Y $sound]] \
        [geknee::flow::first_failure [dict create a/A-Y $sound b/B-Y $failed]] \
        [geknee::flow::first_failure [dict create b/B-Y $failed a/A-Y $sound]]
} -result {{} {b/B-Y: deck 1a2b failed: no point 3} {b/B-Y: deck 1a2b failed: no point 3}}


# Account of a run

# The first decks ran 400 points, 300 of them candidates, in 20 s of wall time, so the
# candidates take 15 s and the overlay 5 s. The phases then hold 2 + 15 + 5 + 5 = 27 s,
# and the other 13 s of the run's 40 s are the parent's own. Worker-seconds add up to
# 1.5 + 30 + 10 = 41.5, points to 400, and the decks are the pool's 4 runs and 1 hit.
test flow-7.1 {the account splits the first decks by points, gives the rest of the wall time as other, and sums by hand} -body {
    set account [dict create \
        {truth tables} [dict create decks 2 hits 1 points 0 cpu 1.5 wall 2.0] \
        candidates [dict create decks 3 hits 0 points 300 cpu 30.0 wall 0.0] \
        overlay [dict create decks 3 hits 0 points 100 cpu 10.0 wall 0.0] \
        {first decks} [dict create wall 20.0] \
        {index search} [dict create wall 5.0]]
    lmap row [geknee::flow::account_rows $account 40.0 4 1] {
        lassign $row phase decks hits points cpu wall
        format "%s %d %d %d %.1f %.1f" $phase $decks $hits $points $cpu $wall
    }
} -result {{truth tables 2 1 0 1.5 2.0} {candidates 3 0 300 30.0 15.0} {overlay 3 0 100 10.0 5.0} {index search 0 0 0 0.0 5.0} {other 0 0 0 0.0 13.0} {total 5 1 400 41.5 40.0}}

# A first deck of 208 points, 64 of them overlay, ran in 20.8 s, so the candidates take
# 144 / 208 of it (14.4 s) and the overlay 64 / 208 (6.4 s); a cached deck adds a hit and no time.
test flow-7.2 {a deck's worker-seconds follow its points between phases, and a cached deck counts as a hit} -body {
    geknee::flow::open_account
    geknee::flow::charge_decks [list [dict create source run cpu 20.8] [dict create source cache]] \
        [list [dict create candidates 144 overlay 64] [dict create {band decks} 36]]
    lmap phase {candidates overlay {band decks}} {
        set entry [dict get $geknee::flow::account $phase]
        format "%d %d %d %.1f" [dict get $entry decks] [dict get $entry hits] [dict get $entry points] [dict get $entry cpu]
    }
} -result {{1 0 144 14.4} {1 0 64 6.4} {1 1 36 0.0}}

test flow-7.3 {a phase inside another charges its own wall time, and the outer phase only the rest} -body {
    geknee::flow::open_account
    geknee::flow::phase outer {
        after 200
        geknee::flow::phase inner {
            after 300
        }
    }
    set outer [dict get $geknee::flow::account outer wall]
    set inner [dict get $geknee::flow::account inner wall]
    list [expr {$inner >= 0.3}] [expr {$outer >= 0.2 && $outer < 0.45}]
} -result {1 1}

test flow-7.4 {a phase whose script fails still charges its time and passes the error on} -body {
    geknee::flow::open_account
    list [catch {geknee::flow::phase broken {error "no deck"}} message] $message \
        [dict exists $geknee::flow::account broken wall]
} -result {1 {no deck} 1}

test flow-7.5 {a band is given by its edges to four digits, and a load without a ramp as a dash} -body {
    list [geknee::flow::band_text {0.480314 0.848806}] [geknee::flow::band_text {0.01 1.5}] [geknee::flow::band_text ""]
} -result {{0.4803 to 0.8488} {0.01 to 1.5} -}

# Selection of arcs

set pick_infos [dict create cell_a [dict create arcs {{key a/A-Y} {key a/B-Y}}] cell_b [dict create arcs {{key b/A-X}}]]
set pick_states [dict create a/A-Y 1 a/B-Y 2 b/A-X 3]

test flow-8.1 {the arcs named are kept, with every arc of the cell beside them, and no name keeps all} -body {
    lassign [geknee::flow::select $pick_infos $pick_states {a/B-Y b/A-X}] infos states
    lassign [geknee::flow::select $pick_infos $pick_states {}] all_infos all_states
    list [dict keys $states] [dict get $infos cell_a arcs] [dict get $infos cell_a all_arcs] \
        [dict keys $all_states] [dict exists $all_infos cell_a all_arcs]
} -result {{a/B-Y b/A-X} {{key a/B-Y}} {{key a/A-Y} {key a/B-Y}} {a/A-Y a/B-Y b/A-X} 0}

test flow-8.2 {a key that no cell has, and a cell of which no arc is named, are refused as the user's errors} -body {
    set results {}
    foreach keys {{a/A-Y nokit/A-Y} {a/A-Y}} {
        lappend results [catch {geknee::flow::select $pick_infos $pick_states $keys} message options] \
            [dict get $options -errorcode] $message
    }
    set results
} -result {1 {GEKNEE USER} {ARCS (option -arcs) names 'nokit/A-Y', which no arc of the cells has (their arcs are named as in arcs.txt, such as a/A-Y)} 1 {GEKNEE USER} {ARCS (option -arcs) names no arc of cell_b; name one of its arcs or leave the cell out}}

cleanupTests
