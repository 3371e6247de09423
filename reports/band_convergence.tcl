# Band convergence report

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

set corner tt_025C_1v80
set profile_name ci
set dense_count 64
set shifts {0.25 0.5 0.75}
set heavy_count 3

proc say {text} {
    puts "band convergence: $text"
    flush stdout
}

proc refuse {text} {
    puts stderr "band convergence: $text"
    exit 1
}

proc usage {} {
    refuse "usage: tclsh reports/band_convergence.tcl ?-j N? ?-cells LIST? ?-build DIR? ?-output FILE?"
}

# Read the command line
set jobs 2
set list {sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__fa_1}
set build [file join $root build]
set output [file join $root reports band_convergence.md]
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
        -cells { set list $value }
        -build { set build [file normalize $value] }
        -output { set output [file normalize $value] }
        default { usage }
    }
}
set command [string trim "tclsh reports/band_convergence.tcl $argv"]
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
say "commit [dict get $origin commit], tree [dict get $origin tree], [llength $cells] cell(s), $jobs job(s), cache [file join $build cache]"

# Simulate the first decks and the band decks, as the flow does
set profile [geknee::config::profile $profile_name]
set header [geknee::kit::header [dict get [geknee::config::corner $corner] liberty]]
lassign [geknee::flow::analyse $cells $corner $profile $header] infos first
set first [geknee::flow::run_first_decks $first $corner $profile]
set states [geknee::flow::run_band_decks $first $corner]

# Simulate the dense slews at the candidate loads of every arc
set dense_states $first
set dense_jobs {}
set dense [dict create]
dict for {key state} $first {
    set sets [dict get $state sets]
    dict set dense $key [geknee::deck::geometric [dict get $sets slew_low] [dict get $sets slew_high] $dense_count]
    lappend dense_jobs [list $key [geknee::deck::grid [dict get $dense $key] [dict get $sets candidate_loads]]]
}
geknee::flow::simulate dense_states $corner $dense_jobs "dense decks of $dense_count slews"

# Simulate the lattice at the heaviest candidate loads with the numerics study's reference settings
set reference_states [dict map {key state} $first {
    dict merge $state [dict create samples [dict create] failures {} decks {}]
}]
set reference_jobs {}
set heavy [dict create]
dict for {key state} $first {
    set sets [dict get $state sets]
    set lattice [geknee::optimise::lattice [dict get $sets slew_low] [dict get $sets slew_high]]
    dict set heavy $key [lrange [dict get $sets candidate_loads] end-[expr {$heavy_count - 1}] end]
    foreach load [dict get $heavy $key] {
        lappend reference_jobs [list $key [geknee::deck::grid $lattice [list $load]]]
    }
}
geknee::flow::simulate reference_states $corner $reference_jobs "reference decks" \
    -options $geknee::deck::reference_options -tmax $geknee::deck::reference_tmax

# Stop on any deck that failed, because a band needs every sample
foreach batch [list $states $dense_states $reference_states] {
    set failure [geknee::flow::first_failure $batch]
    if {$failure ne ""} {
        refuse $failure
    }
}

# Judge every load on the shifted lattices, and the heaviest loads against the reference settings
set shifted_rows [dict create]
set reference_rows [dict create]
set band_points 0
set short 0
dict for {key state} $states {
    set slews [dict get $state slews]
    set loads [dict get $state loads]
    incr band_points [expr {([llength $slews] - [llength [dict get $first $key slews]]) * [llength $loads]}]
    set critical [geknee::optimise::critical [dict get $state samples] $slews $loads]
    incr short [llength [dict get [geknee::optimise::coverage $critical $slews] short]]
    set samples [dict merge [dict get $dense_states $key samples] [dict get $state samples]]
    dict set shifted_rows $key [geknee::optimise::converge $samples $slews [dict get $dense $key] $loads $shifts]
    dict set reference_rows $key [geknee::optimise::agree [dict get $state samples] $slews \
        [dict get $reference_states $key samples] [dict get $heavy $key]]
}
set stats [geknee::pool::stats]
set wall [expr {([clock milliseconds] - $started) / 1000.0}]


# Count the verdicts of a set of rows, whose verdict is the last field
proc count_verdicts {rows_by_arc names} {
    set counts [dict create]
    foreach name $names {
        dict set counts $name 0
    }
    dict for {key rows} $rows_by_arc {
        foreach row $rows {
            dict incr counts [lindex $row end]
        }
    }
    return $counts
}

# Write the report
set shifted_counts [count_verdicts $shifted_rows {within apart {one ramp} none}]
set reference_counts [count_verdicts $reference_rows {overlap apart {one ramp} none}]
set lines [list "# Band convergence" "" \
    "This report is generated by \`reports/band_convergence.tcl\`, which writes it whole. Command: \`$command\`, run on [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1] at commit [string range [dict get $origin commit] 0 6] (tree [dict get $origin tree]), $jobs job(s), $cells at $corner in the \`$profile_name\` profile. [dict get $stats runs] ngspice run(s) and [dict get $stats hits] cache hit(s), [format %.0f $wall] s." "" \
    "The critical band of each arc and candidate load is found on the \`ci\` slews, the 12 candidates with the midpoints of the flow's own band decks, as the flow finds it. Two tests then ask whether it stays in place when the slews change." "" \
    "1. Shifted lattices. One dense deck an arc runs $dense_count geometric slews across the same range at the candidate loads. On those slews the half-bend point is found three times, with the lattice shifted by [join $shifts {, }] of a step, each shifted lattice keeping both range ends. A load passes when all three lie within half a lattice step, in ln s, of its band on the \`ci\` slews. A load with a ramp on the \`ci\` slews and not on every shifted lattice, or the other way round, sits near the floor of 0.02 and is counted apart with its totals." \
    "2. Reference settings. At the $heavy_count heaviest candidate loads of every arc, the 12 lattice slews are simulated with the numerics study's reference settings (\`.option $geknee::deck::reference_options\` and a maximum step of $geknee::deck::reference_tmax s). The band found on them must overlap the band on the \`ci\` slews. Bands that only touch at one slew do not overlap." "" \
    "## Summary" "" \
    "| Test | Loads with a ramp on both grids | Pass | Fail | Ramp on one grid only | No ramp on either |" \
    "|---|---|---|---|---|---|" \
    [format "| Shifted lattices | %d | %d | %d | %d | %d |" \
        [expr {[dict get $shifted_counts within] + [dict get $shifted_counts apart]}] \
        [dict get $shifted_counts within] [dict get $shifted_counts apart] \
        [dict get $shifted_counts {one ramp}] [dict get $shifted_counts none]] \
    [format "| Reference settings | %d | %d | %d | %d | %d |" \
        [expr {[dict get $reference_counts overlap] + [dict get $reference_counts apart]}] \
        [dict get $reference_counts overlap] [dict get $reference_counts apart] \
        [dict get $reference_counts {one ramp}] [dict get $reference_counts none]] \
    "" "The band decks of these arcs added $band_points point(s), and $short load(s) keep a short band after them." ""]

# Compare the totals of the shifted lattices with those of the ci slews
lappend lines "The total bend of a load is the sum of its net bends. The shifted lattices read the dense slews, so their totals show how much the bend depends on where the lattice falls. The ratio of each shifted lattice's total to that of the \`ci\` slews:" "" \
    "| Loads | Ratios | Least | Median | Greatest |" "|---|---|---|---|---|"
foreach {verdicts label} {within "Within" {apart {one ramp}} "Apart, or a ramp on one grid only"} {
    set ratios {}
    dict for {key rows} $shifted_rows {
        foreach row $rows {
            lassign $row load band total points totals verdict
            if {$verdict in $verdicts && $total > 0} {
                foreach value $totals {
                    lappend ratios [expr {$value / $total}]
                }
            }
        }
    }
    if {[llength $ratios] == 0} {
        lappend lines "| $label | 0 | - | - | - |"
        continue
    }
    lappend lines [format "| %s | %d | %.2f | %.2f | %.2f |" $label [llength $ratios] {*}[geknee::optimise::spread $ratios]]
}
lappend lines ""

# List every load that fails either test, and every load with a ramp on one grid only
foreach {verdicts title} {apart "Loads that fail" {{one ramp}} "Loads with a ramp on one grid only"} {
    lappend lines "## $title" ""
    set listed {}
    dict for {key rows} $shifted_rows {
        foreach row $rows {
            lassign $row load band total points totals verdict
            if {$verdict in $verdicts} {
                lappend listed [format "- %s at %s pF, shifted lattices: band %s ns on the \`ci\` slews, half-bend points %s ns; totals %.3f and %s" \
                    $key $load [geknee::flow::band_text $band] [join [lmap point $points {expr {$point eq "" ? "-" : $point}}] {, }] \
                    $total [join [lmap value $totals {format %.3f $value}] {, }]]
            }
        }
    }
    dict for {key rows} $reference_rows {
        foreach row $rows {
            lassign $row load band other total other_total verdict
            if {$verdict in $verdicts} {
                lappend listed [format "- %s at %s pF, reference settings: band %s ns on the \`ci\` slews, %s ns with the reference settings; totals %.3f and %.3f" \
                    $key $load [geknee::flow::band_text $band] [geknee::flow::band_text $other] $total $other_total]
            }
        }
    }
    if {[llength $listed] == 0} {
        lappend lines "None." ""
    } else {
        lappend lines {*}$listed ""
    }
}

# Give every load of every arc
lappend lines "## Shifted lattices, every load" "" \
    "Bands and half-bend points are in ns, in the order of the shifts [join $shifts {, }]." "" \
    "| Arc | Load (pF) | Band, ci slews | Total | Half-bend points, dense slews | Totals | Verdict |" \
    "|---|---|---|---|---|---|---|"
dict for {key rows} $shifted_rows {
    foreach row $rows {
        lassign $row load band total points totals verdict
        lappend lines [format "| %s | %s | %s | %.3f | %s | %s | %s |" $key $load [geknee::flow::band_text $band] $total \
            [join [lmap point $points {expr {$point eq "" ? "-" : [format %.4g $point]}}] {, }] \
            [join [lmap value $totals {format %.3f $value}] {, }] $verdict]
    }
}
lappend lines "" "## Reference settings, the heaviest loads" "" \
    "| Arc | Load (pF) | Band, ci slews | Band, reference settings | Totals | Verdict |" \
    "|---|---|---|---|---|---|"
dict for {key rows} $reference_rows {
    foreach row $rows {
        lassign $row load band other total other_total verdict
        lappend lines [format "| %s | %s | %s | %s | %.3f, %.3f | %s |" $key $load [geknee::flow::band_text $band] \
            [geknee::flow::band_text $other] $total $other_total $verdict]
    }
}
geknee::flow::write_lines $output $lines
say "wrote $output ([format %.0f $wall] s)"
