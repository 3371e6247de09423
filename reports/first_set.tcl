# First-set report

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

namespace eval first_set {
    variable corner tt_025C_1v80
    variable profile ci
    variable shipped_entries 49
    variable figure kit_median_error_tt_plain_pct
}

proc first_set::say {text} {
    puts "first set: $text"
    flush stdout
}

proc first_set::usage {} {
    return "usage: tclsh reports/first_set.tcl ?-build DIR? ?-signoff REPORT.json? ?-output FILE.md?"
}

# Read a tab-separated file and check that it has the columns the report needs
proc first_set::table {file columns} {
    lassign [geknee::check::table $file] names rows
    foreach column $columns {
        if {$column ni $names} {
            error "$file: the header has no $column column"
        }
    }
    return $rows
}

proc first_set::number {file what value} {
    if {![string is double -strict $value] || $value < 0} {
        error "$file: $what is '$value', not a number of 0 or more"
    }
}

proc first_set::count {file what value} {
    if {![string is digit -strict $value]} {
        error "$file: $what is '$value', not a whole number"
    }
}

# Read the arc results of the run
proc first_set::results {file} {
    set rows [table $file [list key stage entries worst_pct median_pct region_ns short_bands {*}$geknee::check::centre_columns]]
    if {[llength $rows] == 0} {
        error "$file holds no arc"
    }
    set keys {}
    foreach row $rows {
        set key [dict get $row key]
        if {$key in $keys} {
            error "$file holds $key twice"
        }
        lappend keys $key
        if {[dict get $row stage] ni {single multi}} {
            error "$file: stage of $key is '[dict get $row stage]', not single or multi"
        }
        if {![regexp {^([0-9]+)x([0-9]+)$} [dict get $row entries] -> count_1 count_2] || $count_1 < 2 || $count_2 < 2} {
            error "$file: entries of $key are '[dict get $row entries]', not N1xN2 with two or more a side"
        }
        number $file "worst_pct of $key" [dict get $row worst_pct]
        number $file "median_pct of $key" [dict get $row median_pct]
        count $file "short_bands of $key" [dict get $row short_bands]
        geknee::check::centre_fields $file $row
        set region [dict get $row region_ns]
        if {$region ne "none" && !([regexp {^([^-]+)-([^-]+)$} $region -> low high]
                && [string is double -strict $low] && [string is double -strict $high])} {
            error "$file: region_ns of $key is '$region', not none or LOW-HIGH"
        }

        # The ci profile runs no shipped audit, so a figure here would be left out unseen
        foreach column {shipped_worst_pct shipped_median_pct} {
            if {[dict exists $row $column] && [dict get $row $column] ne "-"} {
                error "$file: $column of $key is '[dict get $row $column]', but this report has no shipped-grid column (the ci profile runs no shipped audit)"
            }
        }
    }
    return $rows
}

# Read the misses, each an arc and its worst error with the point where it occurs
proc first_set::misses {file results} {
    set misses [dict create]
    dict for {key miss} [geknee::check::read_misses $file] {
        lassign $miss percent text
        set row [lindex [lmap row $results {expr {[dict get $row key] eq $key ? $row : [continue]}}] 0]
        if {$row eq ""} {
            error "$file names $key, which the results lack"
        }
        if {$percent != [dict get $row worst_pct]} {
            error "$file gives $key $percent%, but the results give [dict get $row worst_pct]%"
        }
        dict set misses $key $text
    }
    return $misses
}

# Read the record of the run
proc first_set::run {file} {
    set run [geknee::cli::read_record $file]
    foreach name {command date commit tree wall_s jobs cores runs hits} {
        if {![dict exists $run $name]} {
            error "$file has no $name line"
        }
    }
    number $file wall_s [dict get $run wall_s]
    foreach name {jobs cores runs hits} {
        count $file $name [dict get $run $name]
    }
    return $run
}

# Sum decks, points and CPU time a cell over the decks that ran ngspice
proc first_set::speed {file results} {
    set rows [table $file {arc points source cpu_s}]
    set keys [lmap row $results {dict get $row key}]
    set cells [dict create]
    foreach key $keys {
        dict set cells [lindex [split $key /] 0] [dict create run 0 cached 0 points 0 cpu 0.0]
    }
    set seen [dict create]
    foreach row $rows {
        set key [dict get $row arc]
        if {$key ni $keys} {
            error "$file holds a deck of $key, which the results lack"
        }
        dict set seen $key 1
        set sums [dict get $cells [lindex [split $key /] 0]]
        count $file "points of a deck of $key" [dict get $row points]
        switch -- [dict get $row source] {
            run {
                number $file "cpu_s of a deck of $key" [dict get $row cpu_s]
                dict incr sums run
                dict incr sums points [dict get $row points]
                dict set sums cpu [expr {[dict get $sums cpu] + [dict get $row cpu_s]}]
            }
            cache {
                dict incr sums cached
            }
            default {
                error "$file: a deck of $key has source '[dict get $row source]', not run or cache"
            }
        }
        dict set cells [lindex [split $key /] 0] $sums
    }
    foreach key $keys {
        if {![dict exists $seen $key]} {
            error "$file holds no deck of $key"
        }
    }
    if {[lsearch -exact [lmap row $rows {dict get $row source}] run] < 0} {
        error "$file: no deck of the run ran ngspice, so no CPU time was measured; empty the cache (make clean-cache) and run again"
    }
    return $cells
}

# Describe the commit of the run and the state of its tree
proc first_set::commit_text {run} {
    set commit [dict get $run commit]
    if {[regexp {^[0-9a-f]{40,64}$} $commit]} {
        set commit [string range $commit 0 6]
    }
    return "$commit (tree [dict get $run tree])"
}

# Write the report's lines
proc first_set::report {results misses run cells kit_median overlay} {
    variable shipped_entries
    variable figure
    set lines {}
    lappend lines "# First set at tt_025C_1v80" ""
    lappend lines "This report is generated by `reports/first_set.tcl` from the last `ci` run in `build/` and sign-off's report of it. Regenerate it after such a run with `tclsh reports/first_set.tcl`." ""
    lappend lines "Errors are given as a percentage of the larger of |SPICE| and 40 ps, so 5.0% is the bound at every point (5.0% of SPICE or 2 ps, whichever is larger). The worst and median are taken over the $overlay x $overlay overlay points of each arc, which no deck used as a breakpoint, candidate or centre. Short bands counts the loads whose critical band still holds fewer than three slews after the band decks, on the grid of the arc's last search, which holds the loads that its centre decks promoted. Centres counts the centre points simulated over the centre decks of an arc, and moved counts those that the clash guard moved off an overlay coordinate. Centre rounds counts the times that the arc's index was judged at its centres, with the centre decks that ran in parentheses, because a round whose centres were all simulated before runs no deck. The worst centre error is taken at the centres of the last centre round, where the aim is 4.0% (4.0% of SPICE or 1.6 ps), and a dash means that the arc was never judged at its centres. The `ci` profile runs no shipped audit, so the shipped grid's error on the overlay is not given here." ""
    lappend lines "A missed arc has a row in its table but no table in the library, because the writer leaves it out. Its entries are those of the index that missed."  ""

    lappend lines "## The run" ""
    lappend lines "| Item | Value |" "|---|---|"
    lappend lines "| Command | `[dict get $run command]` |"
    lappend lines "| Date | [dict get $run date] |"
    lappend lines "| Commit | [commit_text $run] |"
    lappend lines "| Machine | [dict get $run cores] cores, [dict get $run jobs] workers |"
    lappend lines "| ngspice runs | [dict get $run runs], with [dict get $run hits] cache hits |"
    lappend lines "| Wall time of characterisation | [format %.0f [dict get $run wall_s]] s |"
    lappend lines ""

    # Write the arc tables by stage class
    set entries 0
    set written 0
    set centres [dict create centres 0 centre_rounds 0 centre_decks 0 second 0 third 0 centres_moved 0 changed 0]
    foreach class {single multi} {
        set rows [lmap row $results {expr {[dict get $row stage] eq $class ? $row : [continue]}}]
        lappend lines "## [string totitle $class]-stage arcs" ""
        if {[llength $rows] == 0} {
            lappend lines "The run has no $class-stage arc." ""
            continue
        }
        lappend lines "| Arc | Entries | Worst | Median | Critical region (ns) | Short bands | Centres | Centre rounds (decks) | Moved | Worst centre error | Library |"
        lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
        foreach row $rows {
            set key [dict get $row key]
            lassign [split [dict get $row entries] x] count_1 count_2
            if {[dict exists $misses $key]} {
                set status "missed, left out"
            } else {
                set status written
                incr written
                incr entries [expr {$count_1 * $count_2}]
            }
            set rounds [scan [dict get $row centre_rounds] %d]
            set decks [scan [dict get $row centre_decks] %d]
            foreach name {centres centre_rounds centre_decks centres_moved} {
                dict incr centres $name [scan [dict get $row $name] %d]
            }
            dict incr centres second [expr {$rounds >= 2}]
            dict incr centres third [expr {$rounds >= 3}]
            dict incr centres changed [expr {[dict get $row entries] ne [dict get $row first_entries]}]
            set centre_worst [dict get $row centre_worst_pct]
            if {$centre_worst ne "-"} {
                append centre_worst %
            }
            lappend lines "| $key | $count_1 x $count_2 | [dict get $row worst_pct]% | [dict get $row median_pct]% | [dict get $row region_ns] | [dict get $row short_bands] | [dict get $row centres] | $rounds ($decks) | [dict get $row centres_moved] | $centre_worst | $status |"
        }
        lappend lines ""
    }

    lappend lines "## Totals" ""
    lappend lines "| Figure | Value |" "|---|---|"
    lappend lines "| Arcs | [llength $results], of which $written written and [dict size $misses] missed |"
    lappend lines "| Entries a table, summed over the written arcs | $entries, against [expr {$written * $shipped_entries}] for the shipped grid's $shipped_entries |"
    lappend lines "| Centres simulated over all arcs | [dict get $centres centres] |"
    lappend lines "| Centre rounds over all arcs | [dict get $centres centre_rounds] |"
    lappend lines "| Centre decks run over all arcs | [dict get $centres centre_decks] |"
    lappend lines "| Arcs that needed a second centre round | [dict get $centres second] |"
    lappend lines "| Arcs that needed a third centre round | [dict get $centres third] |"
    lappend lines "| Centres moved off the overlay | [dict get $centres centres_moved] |"
    lappend lines "| Arcs whose entries changed after the first search | [dict get $centres changed] |"
    lappend lines "| Kit median ($figure, sign-off) | [format %.2f $kit_median]%, against the bound of $geknee::check::kit_median_bound_pct% for plain netlists |"
    lappend lines ""
    if {[dict size $misses]} {
        lappend lines "| Missed arc | Worst error and where it occurs |" "|---|---|"
        dict for {key text} $misses {
            lappend lines "| $key | $text |"
        }
    } else {
        lappend lines "No arc missed."
    }
    lappend lines ""

    # Rate each cell over its decks that ran, since a cached deck has no CPU time
    lappend lines "## Benchmarks" ""
    lappend lines "These are measurements of this run on a shared machine, not timed tests. A point holds both edges. Decks taken from the cache have no CPU time, so they are counted apart and left out of the rates." ""
    lappend lines "| Cell | Decks run | Decks from the cache | Points run | CPU time (s) | Points per CPU-second |"
    lappend lines "|---|---|---|---|---|---|"
    set total [dict create run 0 cached 0 points 0 cpu 0.0]
    dict for {cell sums} $cells {
        lappend lines "| $cell | [rates $sums] |"
        foreach name {run cached points} {
            dict incr total $name [dict get $sums $name]
        }
        dict set total cpu [expr {[dict get $total cpu] + [dict get $sums cpu]}]
    }
    lappend lines "| All cells | [rates $total] |"
    return $lines
}

# Give the deck counts, points, CPU time and rate of a row of the benchmarks
proc first_set::rates {sums} {
    set run [dict get $sums run]
    set points [dict get $sums points]
    set cpu [dict get $sums cpu]
    set rate [expr {$run ? [format %.1f [expr {$points / $cpu}]] : "none ran"}]
    return "$run | [dict get $sums cached] | $points | [format %.0f $cpu] | $rate"
}

proc first_set::main {arguments} {
    variable corner
    variable profile
    variable figure
    package require geknee

    # Read the command line
    set build ""
    set report_file ""
    set output [file join $::root reports first_set_tt_025C.md]
    if {[llength $arguments] % 2} {
        error [usage]
    }
    foreach {option value} $arguments {
        switch -- $option {
            -build { set build [file normalize $value] }
            -signoff { set report_file [file normalize $value] }
            -output { set output [file normalize $value] }
            default { error [usage] }
        }
    }
    if {$build ne ""} {
        set geknee::flow::build $build
    }
    if {$report_file eq ""} {
        set report_file [geknee::check::signoff_report $corner]
    }

    set out [geknee::flow::out_dir $profile $corner]
    say "reading [geknee::flow::shown $out]"
    set results [results [file join $out results.tsv]]
    set misses [misses [file join $out misses.txt] $results]
    set run [run [file join $out run.tsv]]
    set cells [speed [file join $out decks.tsv] $results]

    # Read the kit median from sign-off's report, which must have judged this run's library
    say "reading [geknee::flow::shown $report_file]"
    set kit_median [geknee::check::signoff_figure $report_file [geknee::flow::library $profile $corner] $figure]

    set lines [report $results $misses $run $cells $kit_median [dict get [geknee::config::profile $profile] overlay]]
    geknee::flow::write_lines $output $lines
    say "wrote [geknee::flow::shown $output]"
}

# Keep every error to one line
if {[catch {first_set::main $argv} message]} {
    puts stderr "first set: [lindex [split $message \n] 0]"
    exit 1
}
