# Start-state report

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee
source [file join $root reports start_state_deck.tcl]

set corner tt_025C_1v80
set gaps {0.25 20}

# Arcs of the study, each at one point {slew_ns load_pf} with the table it reads
set study {
    sky130_fd_sc_hd__mux2i_4/A1-Y/!A0&S {{0.0572 0.00091} rise_transition}
    sky130_fd_sc_hd__fa_1/A-COUT/!B&CIN {{0.01 0.0005} cell_rise}
}

proc say {text} {
    puts "start state: $text"
    flush stdout
}

proc refuse {text} {
    puts stderr "start state: $text"
    exit 1
}

proc usage {} {
    refuse "usage: tclsh reports/start_state.tcl ?-j N? ?-arcs KEYS? ?-build DIR? ?-output FILE?"
}

# Read the command line
set jobs 2
set chosen [dict keys $study]
set build [file join $root build]
set output [file join $root reports start_state.md]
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
        -arcs { set chosen $value }
        -build { set build [file normalize $value] }
        -output { set output [file normalize $value] }
        default { usage }
    }
}
set command [string trim "tclsh reports/start_state.tcl $argv"]

# Check the arcs named before anything runs
if {[catch {llength $chosen}] || [llength $chosen] == 0} {
    refuse "-arcs takes one or more arcs of the study: [join [dict keys $study] {, }]"
}
if {[catch {geknee::kit::open} message]} {
    refuse "the kit cannot be opened: [lindex [split $message \n] 0]"
}
foreach key $chosen {
    if {![regexp {^([^/]+)/[^/]+-[^/]+(/[^/]+)?$} $key -> cell]} {
        refuse "'$key' is not an arc key such as [lindex [dict keys $study] 0]"
    }
    if {[catch {geknee::kit::subckt $cell} message]} {
        refuse "the kit has no cell $cell ([lindex [split $message \n] 0])"
    }
    if {![dict exists $study $key]} {
        refuse "$key is not an arc of the study, which measures [join [dict keys $study] {, }]"
    }
    if {[llength [lsearch -all -exact $chosen $key]] > 1} {
        refuse "$key is named twice"
    }
}
if {[auto_execok ngspice] eq ""} {
    refuse "ngspice is not on the PATH"
}

set geknee::flow::build $build
geknee::pool::configure -cache [file join $build cache] -rundir [file join $build run] -jobs $jobs
set origin [geknee::cli::provenance $root $build]
set version [geknee::deck::ngspice_version]
set started [clock milliseconds]
say "commit [dict get $origin commit], tree [dict get $origin tree], [llength $chosen] arc(s), $jobs job(s), cache [file join $build cache]"

# Find the arcs by cell analysis
set header [geknee::kit::header [dict get [geknee::config::corner $corner] liberty]]
set derate [dict get $header slew_derate_from_library]
set arcs [dict create]
foreach key $chosen {
    set cell [lindex [split $key /] 0]
    say "analyse $cell"
    set info [geknee::cell::analyse $cell $corner [list geknee::flow::labelled {truth tables} "truth table of $cell"]]
    set found [lsearch -inline -exact -index 1 [lmap arc [dict get $info arcs] {list $arc [dict get $arc key]}] $key]
    if {$found eq ""} {
        refuse "cell analysis of $cell finds no arc $key"
    }
    dict set arcs $key [lindex $found 0]
}

# Run each arc's start-state deck and its arc deck at the same point
set starts [concat dc $gaps]
set decks {}
set checks {}
set names {}
foreach key $chosen {
    lassign [dict get $study $key] point quantity
    set arc [dict get $arcs $key]
    lappend decks [start_state::deck $arc $corner $point $quantity $starts]
    lappend checks [list start_state::complete $starts $derate "start-state deck of $key"]
    lappend names "$key, start state"
    lappend decks [geknee::deck::arc $arc $corner [list $point]]
    lappend checks [list geknee::measure::complete_arc [list $point] [dict get $arc sense] $derate "arc deck of $key"]
    lappend names "$key, arc deck"
}
set results [geknee::pool::run_each $decks $checks -label "start-state decks" -names $names]
foreach result $results name $names {
    if {[dict get $result status] ne "ok"} {
        refuse "$name failed: [lindex [split [dict get $result message] \n] 0]"
    }
}

# Read the values in ps, and hold the DC start to the arc deck
set vdd [dict get [geknee::config::corner $corner] vdd]
set rows {}
set starts_rows {}
foreach key $chosen {state arc_run} $results {
    lassign [dict get $study $key] point quantity
    set arc [dict get $arcs $key]
    set values [start_state::parse [dict get $state output] $starts $derate "start-state deck of $key"]
    set parsed [geknee::measure::parse_arc [dict get $arc_run output] [list $point] [dict get $arc sense] $derate \
        "arc deck of $key"]
    if {[llength [dict get $parsed failures]]} {
        refuse [lindex [dict get $parsed failures] 0]
    }
    set reference [dict get $parsed values $point $quantity]
    set opposite_delay [dict get $parsed values $point \
        [expr {[start_state::output_edge $quantity] eq "rise" ? "cell_fall" : "cell_rise"}]]
    set measured [lmap start $starts {start_state::pick $quantity [dict get $values $start]}]
    set offsets [lmap start $starts {expr {[lindex [dict get $values $start] 2] * $vdd * 1e3}}]
    if {![start_state::agree [lindex $measured 0] $reference]} {
        refuse [format "%s: the DC start gives %.3f ps and the arc deck %.3f ps, more than %.1f ps apart" \
            $key [expr {[lindex $measured 0] * 1e3}] [expr {$reference * 1e3}] [expr {$start_state::agreement * 1e3}]]
    }
    lappend rows [list $key $point $quantity [expr {$reference * 1e3}] {*}[lmap value $measured {expr {$value * 1e3}}]]
    lappend starts_rows [list $key [expr {$opposite_delay * 1e3}] {*}$offsets]
    say [format "%s at %s ns, %s pF: %s %.2f ps from DC, %.2f ps after %s ns, %.2f ps after %s ns" \
        $key {*}$point $quantity [expr {[lindex $measured 0] * 1e3}] [expr {[lindex $measured 1] * 1e3}] [lindex $gaps 0] \
        [expr {[lindex $measured 2] * 1e3}] [lindex $gaps 1]]
}
set stats [geknee::pool::stats]
set wall [expr {([clock milliseconds] - $started) / 1000.0}]

# Write the report
set date [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
set commit [dict get $origin commit]
set short [expr {[regexp {^[0-9a-f]{40,64}$} $commit] ? [string range $commit 0 6] : $commit}]
set limit [format %.1f [expr {$start_state::agreement * 1e3}]]
lassign $gaps near far
set lines [list "# Start state" "" \
    "This report is generated by \`reports/start_state.tcl\`, which writes it whole. Command: \`$command\`, run on $date at commit $short (tree [dict get $origin tree])." "" \
    "A weakly held internal node keeps the charge of the last transition for a long time, so an edge of a running circuit starts anywhere between just after the opposite edge and a long idle. Each arc below is measured three ways at one point, with the ramp, thresholds, load, \`.option\` line, maximum step and print step of its arc deck. From DC, the measured edge starts 10 ps into the run from the DC operating point of its start state, as the arc deck runs it. After $near ns and after $far ns, the opposite input edge runs first, from its own DC operating point, and the measured edge starts that long after the opposite edge ends. The output must be within 2% of its rail where the measured edge starts and at the end of the run, which is run once more with a doubled window when it has not settled, as in the arc deck, or the start fails." "" \
    "The arc deck column gives the arc deck's own value at the same point, from a run beside the study. The value from DC must lie within $limit ps of it, or the generator writes no report." "" \
    "## Results" "" \
    "Values and differences are in ps. A difference is the value after the opposite edge less the value from DC." "" \
    "| Arc | Point | Quantity | Arc deck | From DC | After $near ns | After $far ns | Difference after $near ns | Difference after $far ns |" \
    "|---|---|---|---|---|---|---|---|---|"]
foreach row $rows {
    lassign $row key point quantity reference dc first second
    lappend lines [format "| `%s` | %s ns, %s pF | %s | %.2f | %.2f | %.2f | %.2f | %+.2f | %+.2f |" \
        $key {*}$point $quantity $reference $dc $first $second [expr {$first - $dc}] [expr {$second - $dc}]]
}
lappend lines "" "## Output at the start" "" \
    "The table gives the output's distance from its rail where the measured edge starts, with the delay of the opposite edge from DC in the arc deck. A start fails at [format %.0f [expr {$start_state::rail_share * 100}]]% of VDD ([format %.0f [expr {$start_state::rail_share * $vdd * 1e3}]] mV) or more. The gap counts from the end of the opposite input edge, so when that edge's delay comes near the gap, the measured edge starts on the tail of the opposite output edge." "" \
    "| Arc | Delay of the opposite edge (ps) | From DC (mV) | After $near ns (mV) | After $far ns (mV) |" \
    "|---|---|---|---|---|"
foreach row $starts_rows {
    lassign $row key opposite_delay dc first second
    lappend lines [format "| `%s` | %.2f | %.3f | %.3f | %.3f |" $key $opposite_delay $dc $first $second]
}
lappend lines "" "## Run" "" "| Item | Value |" "|---|---|" \
    "| Command | `$command` |" \
    "| Date | $date |" \
    "| Commit | $commit |" \
    "| Tree | [dict get $origin tree] |" \
    "| Simulator | $version |" \
    "| Corner | $corner |" \
    "| Jobs | $jobs |" \
    "| Decks, truth tables included | [dict get $stats runs] ngspice run(s), [dict get $stats hits] cache hit(s) |" \
    "| Wall time | [format %.0f $wall] s |"
geknee::flow::write_lines $output $lines
say "wrote $output ([format %.0f $wall] s)"
