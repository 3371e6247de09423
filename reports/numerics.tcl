# Numerics study

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee
source [file join $root reports numerics_compare.tcl]

set corner tt_025C_1v80
set timed_arc {sky130_fd_sc_hd__fa_1/A-SUM/!B&CIN}
set report [file join $root reports numerics.md]

# Reference run, with the step the rule names and a tenfold tighter reltol
set reference [dict create name Reference options $geknee::deck::reference_options \
    tmax $geknee::deck::reference_tmax tstep $geknee::deck::tstep]

proc say {text} {
    puts "numerics: $text"
    flush stdout
}

# Let every output through the pool, because the study counts failed points itself; a
# strict reader checks any entry again when it takes it from the cache
proc accept {output} {}

proc usage {} {
    puts stderr "usage: tclsh reports/numerics.tcl ?-jobs N? ?-cells LIST? ?-work DIR? ?-output FILE? ?-try {OPTIONS TMAX}?..."
    exit 1
}

# Read the command line
set jobs 4
set list ci
set work ""
set tries {}
if {[llength $argv] % 2} {
    usage
}
foreach {option value} $argv {
    switch -- $option {
        -jobs {
            if {![string is integer -strict $value] || $value < 1} {
                usage
            }
            set jobs $value
        }
        -cells { set list $value }
        -work { set work $value }
        -output { set report [file normalize $value] }
        -try {
            if {[catch {llength $value} count] || $count != 2 || ![string is double -strict [lindex $value 1]]} {
                puts stderr "numerics: -try takes a list of an option line and a maximum step, not '$value'"
                exit 1
            }
            lappend tries [dict create name "Trial [expr {[llength $tries] + 1}]" \
                options [lindex $value 0] tmax [lindex $value 1] tstep $geknee::deck::tstep]
        }
        default { usage }
    }
}
set command [string trim "tclsh reports/numerics.tcl $argv"]
if {[catch {geknee::config::cells $list} cells]} {
    puts stderr "numerics: $cells"
    exit 1
}
if {[llength $cells] == 0} {
    puts stderr "numerics: the cell list $list holds no cells"
    exit 1
}

# Take a fresh work folder unless one is given, so no run shares a cache
set own_work [expr {$work eq ""}]
if {$own_work} {
    set work [exec mktemp -d]
}
file mkdir $work
geknee::pool::configure -cache [file join $work cache] -rundir [file join $work run] -jobs $jobs
say "work folder $work, $jobs jobs, cell list $list ([llength $cells] cells)"

set deck [dict create name Deck options $geknee::deck::options \
    tmax $geknee::deck::tmax tstep $geknee::deck::tstep]
set settings [list $deck $reference {*}$tries]

# Record the run
set started [clock seconds]
set commit [exec git -C $root rev-parse --short HEAD]
set changed [split [string trimright [exec git -C $root status --porcelain] \n] \n]
set version [geknee::deck::ngspice_version]

# Sample of an arc: its range corners and two inner points of the shipped grid
proc sample_points {arc} {
    set range [geknee::deck::range $arc]
    dict with range {}
    if {[llength $shipped_slews] < 4 || [llength $shipped_loads] < 4} {
        error "[dict get $arc key]: the shipped grid has fewer than four slews or loads"
    }
    set points {}
    foreach slew [list $slew_low $slew_high] {
        foreach load [list $load_low $load_high] {
            lappend points [list $slew $load]
        }
    }
    lappend points [list [lindex $shipped_slews 1] [lindex $shipped_loads 1]]
    lappend points [list [lindex $shipped_slews 3] [lindex $shipped_loads 3]]
    if {[list 0.01 0.0005] ni $points || [list 1.5 $load_high] ni $points} {
        error "[dict get $arc key]: the points miss (0.01 ns, 0.0005 pF) or (1.5 ns, $load_high pF)"
    }
    return $points
}

# Whole shipped grid of an arc, one list of points a slew
proc grid_rows {arc} {
    set range [geknee::deck::range $arc]
    return [lmap slew [dict get $range shipped_slews] {
        lmap load [dict get $range shipped_loads] {list $slew $load}
    }]
}

# Find the arcs and their points
#
# The first arc of each output and timing sense of a cell also runs the whole
# shipped grid, because differences inside the range can exceed those at its
# corners. Each slew of a grid gets a deck of its own, so the reference decks
# spread over the workers.
set arcs {}
foreach cell $cells {
    say "analyse $cell"
    set seen {}
    foreach arc [dict get [geknee::cell::analyse $cell $corner geknee::pool::run] arcs] {
        set group [list [dict get $arc output] [dict get $arc sense]]
        if {$group in $seen} {
            set parts [list [sample_points $arc]]
            set grid 0
        } else {
            lappend seen $group
            set parts [grid_rows $arc]
            set grid 1
            foreach point [sample_points $arc] {
                if {$point ni [concat {*}$parts]} {
                    error "[dict get $arc key]: sample point $point is not on the shipped grid"
                }
            }
        }
        lappend arcs [dict create arc $arc cell $cell grid $grid parts $parts]
    }
}
set point_count [llength [concat {*}[concat {*}[lmap item $arcs {dict get $item parts}]]]]
set deck_count [llength [concat {*}[lmap item $arcs {dict get $item parts}]]]
say "[llength $arcs] arcs, $point_count points in $deck_count decks"

# Find the timed arc before the long runs
set timed_item [lsearch -inline -index 1 -exact [lmap item $arcs {list $item [dict get $item arc key]}] $timed_arc]
if {$timed_item eq ""} {
    puts stderr "numerics: the timed arc $timed_arc is not among the arcs of cell list $list"
    exit 1
}
set timed_item [lindex $timed_item 0]
set timed_points [sample_points [dict get $timed_item arc]]
set count [llength $timed_points]

# Run every setting over every arc
set values [dict create]
set parse_failures [dict create]
set cpu [dict create]
set cached [dict create]
foreach setting $settings {
    set name [dict get $setting name]
    set batch {}
    foreach item $arcs {
        foreach points [dict get $item parts] {
            lappend batch [dict create arc [dict get $item arc] cell [dict get $item cell] points $points]
        }
    }
    set decks [lmap job $batch {
        geknee::deck::arc [dict get $job arc] $corner [dict get $job points] \
            -options [dict get $setting options] -tmax [dict get $setting tmax] -tstep [dict get $setting tstep]
    }]
    say "$name: [llength $decks] decks, .option [dict get $setting options], tmax [dict get $setting tmax]"
    set clock [clock milliseconds]
    set runs [geknee::pool::run_each $decks [lrepeat [llength $decks] accept] -label $name \
        -names [lmap job $batch {dict get $job arc key}] -points [lmap job $batch {llength [dict get $job points]}]]
    set outputs {}
    set seconds 0.0
    dict set cached $name [llength [lmap run $runs {expr {[dict exists $run source] && [dict get $run source] eq "cache" ? 1 : [continue]}}]]
    foreach run $runs {
        if {[dict get $run status] ne "ok"} {
            puts stderr "numerics: $name: [dict get $run message]"
            exit 1
        }
        lappend outputs [dict get $run output]
        if {[dict exists $run cpu] && [dict get $run cpu] ne ""} {
            set seconds [expr {$seconds + [dict get $run cpu]}]
        }
    }
    dict set cpu $name $seconds
    say [format "%s: done in %.1f s, %.1f s of CPU" $name [expr {([clock milliseconds] - $clock) / 1000.0}] $seconds]

    foreach cell $cells {
        dict set values $name $cell {}
    }
    foreach job $batch output $outputs {
        set arc [dict get $job arc]
        set parsed [geknee::measure::parse_arc $output [dict get $job points] [dict get $arc sense] 1.0 \
            "$name [dict get $arc key]"]
        foreach failure [dict get $parsed failures] {
            dict lappend parse_failures $name $failure
            say "failed point: $failure"
        }
        dict for {point entry} [dict get $parsed values] {
            dict set values $name [dict get $job cell] [list [dict get $arc key] {*}$point] $entry
        }
    }
}
if {[dict exists $parse_failures Reference]} {
    puts stderr "numerics: the reference run has failed points, so nothing can be compared"
    exit 1
}

# Compare each setting with the reference, cell by cell
proc worst_share {result} {
    set worst 0.0
    foreach kind {delay transition} {
        if {[dict exists $result worst $kind ratio]} {
            set worst [expr {max($worst, [dict get $result worst $kind ratio ratio])}]
        }
    }
    return $worst
}

set results [dict create]
foreach setting $settings {
    set name [dict get $setting name]
    if {$name eq "Reference"} {
        continue
    }
    foreach cell $cells {
        set result [numerics::compare [dict get $values Reference $cell] [dict get $values $name $cell]]
        dict set results $name $cell $result
        say [format "%s %s: %d values, worst %.2f of the allowance, %s" $name $cell \
            [llength [dict get $result entries]] [worst_share $result] [expr {[dict get $result pass] ? "pass" : "FAIL"}]]
    }
}

# Start a deck in a folder of its own
proc timed_start {folder text} {
    geknee::pool::prepare $folder $text
    set script "cd '$folder' && OMP_NUM_THREADS=1 exec ngspice -b deck.sp > ngspice.log 2>&1"
    set channel [open [list | sh -c $script] r]
    fconfigure $channel -blocking 0
    return $channel
}

# Read the counters of a finished deck, after checking it measured every edge
proc timed_finish {folder channel lines} {
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        error "ngspice failed in $folder: $message"
    }
    set log [geknee::pool::slurp [file join $folder ngspice.log]]
    set found [regexp -all -line {^(rise|fall) \d+ \S+ \S+$} $log]
    if {$found != $lines || [regexp -line {^unsettled } $log]} {
        error "$folder: the timing deck printed $found measurement lines, not $lines"
    }
    set counters [dict create]
    foreach {name label} {
        iterations {Transient iterations}
        timepoints {Accepted timepoints}
        seconds {Transient analysis time}
    } {
        if {![regexp -line "^$label = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "$folder: ngspice printed no '$label'"
        }
        dict set counters $name $value
    }
    return $counters
}

# Run timing jobs {lane name text lines}, each lane holding at most its limit at a time
proc timed_run {jobs limits work} {
    set ::timed_queue $jobs
    set ::timed_running [dict map {lane limit} $limits {expr 0}]
    set ::timed_active 0
    set ::timed_slot 0
    set ::timed_counters [dict create]
    set ::timed_error ""
    timed_fill $limits $work
    while {$::timed_active > 0} {
        vwait ::timed_active
    }
    if {$::timed_error ne ""} {
        error $::timed_error
    }
    return $::timed_counters
}

proc timed_fill {limits work} {
    set waiting {}
    foreach job $::timed_queue {
        lassign $job lane name text lines
        if {$::timed_error ne "" || [dict get $::timed_running $lane] >= [dict get $limits $lane]} {
            lappend waiting $job
            continue
        }
        set folder [file join $work timing t[incr ::timed_slot]]
        set channel [timed_start $folder $text]
        fileevent $channel readable [list timed_read $channel $lane $name $folder $lines $limits $work]
        dict incr ::timed_running $lane
        incr ::timed_active
    }
    set ::timed_queue $waiting
}

proc timed_read {channel lane name folder lines limits work} {
    read $channel
    if {![eof $channel]} {
        return
    }
    if {[catch {timed_finish $folder $channel $lines} counters]} {
        set ::timed_error $counters
    } else {
        dict lappend ::timed_counters $name $counters
    }
    dict incr ::timed_running $lane -1
    timed_fill $limits $work
    incr ::timed_active -1
}

# Time one fa_1 arc at its study points under each setting
#
# Add rusage before quit, so ngspice prints its step and iteration counts and
# the CPU time of the transient runs alone, without the deck start. The counts
# do not depend on the load of the machine. The Reference deck runs once,
# beside the others, which run one at a time and three times each, and the
# least CPU time is kept because other work on the machine only ever adds to it.
set queue {}
foreach setting [list $reference {*}[lmap setting $settings {
    expr {[dict get $setting name] eq "Reference" ? [continue] : $setting}
}]] {
    set name [dict get $setting name]
    set text [geknee::deck::arc [dict get $timed_item arc] $corner $timed_points \
        -options [dict get $setting options] -tmax [dict get $setting tmax] -tstep [dict get $setting tstep]]
    if {[regexp -all -line {^quit$} $text] != 1} {
        error "the arc deck has no single quit line to put rusage before"
    }
    regsub -line {^quit$} $text "rusage all\nquit" text
    set lane [expr {$name eq "Reference" && $jobs > 1 ? "reference" : "other"}]
    foreach repeat [expr {$name eq "Reference" ? {1} : {1 2 3}}] {
        lappend queue [list $lane $name $text [expr {2 * $count}]]
    }
}
set limits [dict create reference 1 other 1]
say "time $timed_arc at $count points: [llength $queue] decks, [expr {min($jobs, 2)}] at a time"
set measured [timed_run $queue $limits $work]
set costs [dict create]
foreach setting $settings {
    set name [dict get $setting name]
    set runs [dict get $measured $name]
    set iterations [lsort -unique [lmap run $runs {dict get $run iterations}]]
    set timepoints [lsort -unique [lmap run $runs {dict get $run timepoints}]]
    if {[llength $iterations] != 1 || [llength $timepoints] != 1} {
        error "$name: repeated timing runs took different steps ($iterations iterations, $timepoints timepoints)"
    }
    set seconds [tcl::mathfunc::min {*}[lmap run $runs {dict get $run seconds}]]
    dict set costs $name [dict create point [expr {$seconds / $count}] \
        iterations [expr {double($iterations) / $count}] timepoints [expr {double($timepoints) / $count}]]
    say [format "%s: %.3f s CPU a point, %.0f Newton iterations and %.0f steps a point" $name \
        [dict get $costs $name point] [dict get $costs $name iterations] [dict get $costs $name timepoints]]
}

# Describe the machine
proc machine {} {
    set cores [exec getconf _NPROCESSORS_ONLN]
    set model ""
    if {[file readable /proc/cpuinfo]} {
        regexp -line {^model name\s*:\s*(.*)$} [geknee::pool::slurp /proc/cpuinfo] -> model
    }
    return [string trim "$model, $cores cores" ", "]
}

# Write the report
proc short {cell key} {
    return [string range $key [string length $cell/] end]
}

proc where {cell entry} {
    lassign [dict get $entry location] key slew load
    return "`[short $cell $key]` [dict get $entry quantity] at $slew ns, $load pF"
}

set deck_pass 1
foreach cell $cells {
    if {![dict get $results Deck $cell pass]} {
        set deck_pass 0
    }
}
set total [llength [concat {*}[lmap cell $cells {dict get $results Deck $cell entries}]]]
set failed [concat {*}[lmap cell $cells {
    lmap entry [dict get $results Deck $cell entries] {
        expr {[dict get $entry ratio] > 1.0 ? [list $cell $entry] : [continue]}
    }
}]]
set missing 0
foreach cell $cells {
    foreach failure [dict get $results Deck $cell failures] {
        if {[string match {* has no *} $failure] || [string match {*but no reference} $failure]} {
            incr missing
        }
    }
}

set md {}
lappend md "# Numerics study" ""
lappend md "This page is generated by reports/numerics.tcl. Rerun it whenever you change the transient settings of the arc deck (geknee::deck::options, tmax and tstep in lib/geknee/deck.tcl), the deck template or the simulator, and whenever a new kind of cell joins the ci cell list, because the rule holds cell by cell. The study reads its cells from a cell list in config/cells (ci unless -cells names another)." ""
lappend md "Every point of an arc deck is simulated with the same `.option` line and maximum time step. The study runs the same decks once with those settings and once with a reference maximum step of 0.1 ps and a tighter reltol, and compares every delay and transition. A value passes when it is within 0.5% of the reference value or 0.2 ps, whichever is larger. The deck's settings are fit for characterisation only when every value passes." ""

lappend md "## Settings" ""
lappend md "| Setting | .option line | Maximum step (s) | Print step (s) |" "|---|---|---|---|"
foreach setting $settings {
    lappend md "| [dict get $setting name] | `[dict get $setting options]` | [dict get $setting tmax] | [dict get $setting tstep] |"
}
lappend md ""
lappend md "Every deck also carries `seed=1` on its `.option` line. The Deck row holds the settings that lib/geknee/deck.tcl gives every arc deck." ""

lappend md "## Points" ""
lappend md "Every arc is simulated at the four corners of its range, which include (0.01 ns, 0.0005 pF) and (1.5 ns, the last load), and at two inner points of the shipped grid (its second slew with its second load, and its fourth slew with its fourth load). The first arc of each output and timing sense of a cell also runs the whole shipped grid, because differences inside the range can exceed those at its corners. Every point runs both input edges. Transitions are read with a slew derate of 1.0, the value in the shipped header." ""
lappend md "| Cell | Arcs | Arcs on the whole shipped grid | Points | Last load (pF) |" "|---|---|---|---|---|"
foreach cell $cells {
    set cell_arcs [lmap item $arcs {expr {[dict get $item cell] eq $cell ? $item : [continue]}}]
    set points [concat {*}[concat {*}[lmap item $cell_arcs {dict get $item parts}]]]
    set last [lsort -real -unique [lmap item $cell_arcs {dict get [geknee::deck::range [dict get $item arc]] load_high}]]
    set full [lmap item $cell_arcs {expr {[dict get $item grid] ? "`[short $cell [dict get $item arc key]]`" : [continue]}}]
    lappend md "| $cell | [llength $cell_arcs] | [join $full {, }] | [llength $points] | [join $last {, }] |"
}
lappend md ""

lappend md "## Results" ""
lappend md "The table gives, for each cell, the largest difference between the Deck and Reference settings in ps and in percent of the reference value, with the arc, quantity and point where it occurs. The last column gives the largest difference as a share of its allowance, so a value above 1.00 breaks the rule." ""
lappend md "| Cell | Quantity | Values | Largest (ps) | Where | Largest (%) | Where | Share of allowance |" "|---|---|---|---|---|---|---|---|"
foreach cell $cells {
    set result [dict get $results Deck $cell]
    foreach kind {delay transition} {
        set count_kind [llength [lmap entry [dict get $result entries] {
            expr {[string match *transition [dict get $entry quantity]] == ($kind eq "transition") ? 1 : [continue]}
        }]]
        if {![dict exists $result worst $kind ps]} {
            lappend md "| $cell | $kind | 0 | none | | none | | none |"
            continue
        }
        set ps [dict get $result worst $kind ps]
        set pct [dict get $result worst $kind pct]
        set ratio [dict get $result worst $kind ratio]
        lappend md [format "| %s | %s | %d | %.3f | %s | %.3f | %s | %.2f |" $cell $kind $count_kind \
            [dict get $ps ps] [where $cell $ps] [dict get $pct pct] [where $cell $pct] [dict get $ratio ratio]]
    }
}
lappend md ""
if {$deck_pass} {
    lappend md "The deck's settings pass the rule at all $total compared values." ""
} else {
    lappend md "The deck's settings fail the rule at [llength $failed] of $total compared values, and $missing values are missing. The worst are listed below." ""
    lappend md "| Cell | Arc | Point | Quantity | Reference (ns) | Deck (ns) | Difference (ps) | Difference (%) | Share of allowance |" "|---|---|---|---|---|---|---|---|---|"
    set sorted [lsort -decreasing -command {apply {{a b} {
        expr {[dict get [lindex $a 1] ratio] < [dict get [lindex $b 1] ratio] ? -1 : [dict get [lindex $a 1] ratio] > [dict get [lindex $b 1] ratio]}
    }}} $failed]
    foreach pair [lrange $sorted 0 9] {
        lassign $pair cell entry
        lassign [dict get $entry location] key slew load
        lappend md [format "| %s | `%s` | %s ns, %s pF | %s | %.5f | %.5f | %.3f | %.3f | %.2f |" $cell [short $cell $key] \
            $slew $load [dict get $entry quantity] [dict get $entry reference] [dict get $entry trial] \
            [dict get $entry ps] [dict get $entry pct] [dict get $entry ratio]]
    }
    foreach cell $cells {
        foreach failure [dict get $results Deck $cell failures] {
            if {[string match {* has no *} $failure]} {
                lappend md "" "Missing: $failure"
            }
        }
    }
    lappend md ""
}

if {[llength $tries]} {
    lappend md "## Other settings tried" ""
    lappend md "Each trial was compared with the same reference at the same points as the Deck setting. The table gives the largest difference of each cell as a share of its allowance, delay and transition together, with the Deck setting for comparison." ""
    set names [concat Deck [lmap setting $tries {dict get $setting name}]]
    lappend md "| Cell | [join $names { | }] |" "|---[string repeat |--- [llength $names]]|"
    foreach cell $cells {
        lappend md "| $cell | [join [lmap name $names {format %.2f [worst_share [dict get $results $name $cell]]}] { | }] |"
    }
    set verdicts [lmap name $names {
        expr {[lsearch -exact [lmap cell $cells {dict get $results $name $cell pass}] 0] < 0 ? "pass" : "fail"}
    }]
    lappend md "| Verdict | [join $verdicts { | }] |"
    lappend md ""
}

lappend md "## Cost" ""
lappend md "The cost of a point is given for both edges, on the arc `$timed_arc` at its $count sample points (the corners of its range and the two inner points). The deck of each setting runs with `rusage all` added before `quit`, and ngspice then prints its accepted time steps, its Newton iterations and the CPU time of the transient runs, which leaves out the deck start. The step and iteration counts are exact and do not depend on the machine, while the CPU times vary with other work on it, so compare settings by their iteration counts. The Reference deck runs once, and every other deck three times, one at a time, keeping the least CPU time." ""
lappend md "| Setting | CPU a point (s) | Newton iterations a point | Time steps a point | CPU against the Deck setting |" "|---|---|---|---|---|"
set base [dict get $costs Deck point]
foreach setting $settings {
    set name [dict get $setting name]
    set cost [dict get $costs $name]
    lappend md [format "| %s | %.3f | %.0f | %.0f | %.2fx |" $name [dict get $cost point] \
        [dict get $cost iterations] [dict get $cost timepoints] [expr {[dict get $cost point] / $base}]]
}
lappend md ""

lappend md "## Run" ""
set dirty [expr {[llength $changed] ? "yes ([llength $changed] paths)" : "no"}]
set touched [lmap line $changed {
    set path [string range $line 3 end]
    expr {[string match lib/* $path] || [string match decks/* $path] ? $path : [continue]}
}]
lappend md "| Item | Value |" "|---|---|"
lappend md "| Command | `$command` |"
lappend md "| Cell list | $list ([llength $cells] cells) |"
lappend md "| Date | [clock format $started -format {%Y-%m-%d %H:%M %Z}] |"
lappend md "| Commit | $commit |"
lappend md "| Uncommitted changes in the tree | $dirty |"
lappend md "| Uncommitted changes under lib/ or decks/ | [expr {[llength $touched] ? [join $touched {, }] : "none"}] |"
lappend md "| Simulator | $version |"
lappend md "| Corner | $corner |"
lappend md "| Machine | [info hostname], [machine] |"
lappend md "| Jobs | $jobs |"
lappend md "| Wall time | [expr {([clock seconds] - $started + 30) / 60}] min |"
lappend md "| CPU time of the study decks that ran | [join [lmap setting $settings {
    set name [dict get $setting name]
    format "%s %.1f min (%d of the decks from the cache)" $name [expr {[dict get $cpu $name] / 60.0}] [dict get $cached $name]
}] {, }] |"

set channel [open $report w]
puts $channel [join $md \n]
close $channel
say "wrote $report"

if {$own_work} {
    file delete -force $work
}
if {!$deck_pass} {
    say "FAIL: the deck's settings break the rule at [llength $failed] of $total values"
    exit 1
}
say "pass: the deck's settings meet the rule at all $total values"
