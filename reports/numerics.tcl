# Numerics study

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee
source [file join $root reports numerics_compare.tcl]

set corner tt_025C_1v80
set cells {sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__fa_1}
set timed_arc {sky130_fd_sc_hd__fa_1/A-SUM/!B&CIN}
set report [file join $root reports numerics.md]

# Reference run, with the step the rule names and a tenfold tighter reltol
set reference [dict create name Reference options {method=gear reltol=1e-4 trtol=0.15 chgtol=1e-16} \
    tmax 1e-13 tstep $geknee::deck::tstep]

proc say {text} {
    puts "numerics: $text"
    flush stdout
}

proc usage {} {
    puts stderr "usage: tclsh reports/numerics.tcl ?-jobs N? ?-work DIR? ?-try {OPTIONS TMAX}?..."
    exit 2
}

# Read the command line
set jobs 4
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
        -work { set work $value }
        -try {
            if {[llength $value] != 2 || ![string is double -strict [lindex $value 1]]} {
                puts stderr "numerics: -try takes a list of an option line and a maximum step, not '$value'"
                exit 2
            }
            lappend tries [dict create name "Trial [expr {[llength $tries] + 1}]" \
                options [lindex $value 0] tmax [lindex $value 1] tstep $geknee::deck::tstep]
        }
        default { usage }
    }
}
set command [string trim "tclsh reports/numerics.tcl $argv"]

# Take a fresh work folder unless one is given, so no run shares a cache
set own_work [expr {$work eq ""}]
if {$own_work} {
    set work [exec mktemp -d]
}
file mkdir $work
geknee::pool::configure -cache [file join $work cache] -rundir [file join $work run] -jobs $jobs
say "work folder $work, $jobs jobs"

set deck [dict create name Deck options $geknee::deck::options \
    tmax $geknee::deck::tmax tstep $geknee::deck::tstep]
set settings [list $deck $reference {*}$tries]

# Record the run
set started [clock seconds]
set commit [exec git -C $root rev-parse --short HEAD]
set changed [split [string trimright [exec git -C $root status --porcelain] \n] \n]
set version [geknee::deck::ngspice_version]

# Points of an arc: its range corners and two inner points of the shipped grid
proc study_points {arc} {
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

# Find the arcs and their points
set arcs {}
foreach cell $cells {
    say "analyse $cell"
    foreach arc [dict get [geknee::cell::analyse $cell $corner geknee::pool::run] arcs] {
        lappend arcs [dict create arc $arc cell $cell points [study_points $arc]]
    }
}
set point_count [llength [concat {*}[lmap item $arcs {dict get $item points}]]]
say "[llength $arcs] arcs, $point_count points"

# Run every setting over every arc
set values [dict create]
set parse_failures [dict create]
foreach setting $settings {
    set name [dict get $setting name]
    set decks [lmap item $arcs {
        geknee::deck::arc [dict get $item arc] $corner [dict get $item points] \
            -options [dict get $setting options] -tmax [dict get $setting tmax] -tstep [dict get $setting tstep]
    }]
    say "$name: [llength $decks] decks, .option [dict get $setting options], tmax [dict get $setting tmax]"
    set clock [clock milliseconds]
    set outputs [geknee::pool::run $decks]
    say "$name: done in [format %.1f [expr {([clock milliseconds] - $clock) / 1000.0}]] s"

    foreach item $arcs output $outputs {
        set arc [dict get $item arc]
        set cell [dict get $item cell]
        set parsed [geknee::measure::parse_arc $output [dict get $item points] [dict get $arc sense] 1.0 \
            "$name [dict get $arc key]"]
        foreach failure [dict get $parsed failures] {
            dict lappend parse_failures $name $failure
            say "failed point: $failure"
        }
        dict for {point entry} [dict get $parsed values] {
            dict set values $name $cell [list [dict get $arc key] {*}$point] $entry
        }
        if {![dict exists $values $name $cell]} {
            dict set values $name $cell {}
        }
    }
}
if {[dict exists $parse_failures Reference]} {
    puts stderr "numerics: the reference run has failed points, so nothing can be compared"
    exit 1
}

# Compare each setting with the reference, cell by cell
set results [dict create]
foreach setting $settings {
    set name [dict get $setting name]
    if {$name eq "Reference"} {
        continue
    }
    foreach cell $cells {
        set result [numerics::compare [dict get $values Reference $cell] [dict get $values $name $cell]]
        dict set results $name $cell $result
        set worst 0.0
        foreach kind {delay transition} {
            if {[dict exists $result worst $kind ratio]} {
                set worst [expr {max($worst, [dict get $result worst $kind ratio ratio])}]
            }
        }
        say [format "%s %s: %d values, worst %.2f of the allowance, %s" $name $cell \
            [llength [dict get $result entries]] $worst [expr {[dict get $result pass] ? "pass" : "FAIL"}]]
    }
}

# Run a deck in a folder of its own, returning the CPU seconds of ngspice
proc timed_start {folder text} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    set script "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1; status=\$?; times; exit \$status"
    return [open [list | sh -c $script] r]
}

proc timed_finish {folder channel lines} {
    set text [read $channel]
    if {[catch {close $channel} message]} {
        error "ngspice failed in $folder: $message"
    }
    set times [lindex [split [string trim $text] \n] end]
    if {![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} $times -> user_m user_s system_m system_s]} {
        error "cannot read the CPU time from '$times'"
    }
    set log [geknee::pool::slurp [file join $folder ngspice.log]]
    set found [regexp -all -line {^(rise|fall) \d+ \S+ \S+$} $log]
    if {$found != $lines || [regexp -line {^unsettled } $log]} {
        error "$folder: the timing deck printed $found measurement lines, not $lines"
    }
    return [expr {60 * $user_m + $user_s + 60 * $system_m + $system_s}]
}

# Time one fa_1 arc at its points and at its points twice, so the deck start drops out
set item [lsearch -inline -index 1 -exact [lmap item $arcs {list $item [dict get $item arc key]}] $timed_arc]
if {$item eq ""} {
    error "arc $timed_arc is not among the arcs"
}
set item [lindex $item 0]
set timed_points [dict get $item points]
set count [llength $timed_points]
set queue {}
foreach setting $settings {
    foreach copies {1 2} {
        set points [concat {*}[lrepeat $copies $timed_points]]
        set text [geknee::deck::arc [dict get $item arc] $corner $points \
            -options [dict get $setting options] -tmax [dict get $setting tmax] -tstep [dict get $setting tstep]]
        lappend queue [list [dict get $setting name] $copies $text]
    }
}
say "time $timed_arc: [llength $queue] decks of $count and [expr {2 * $count}] points"
set running {}
set cpu [dict create]
set slot 0
while {[llength $queue] || [llength $running]} {
    while {[llength $queue] && [llength $running] < $jobs} {
        set queue [lassign $queue job]
        lassign $job name copies text
        set folder [file join $work timing t[incr slot]]
        lappend running [list $name $copies $folder [timed_start $folder $text]]
    }
    set job [lindex $running 0]
    set running [lrange $running 1 end]
    lassign $job name copies folder channel
    dict set cpu $name $copies [timed_finish $folder $channel [expr {2 * $copies * $count}]]
}
set costs [dict create]
foreach setting $settings {
    set name [dict get $setting name]
    set once [dict get $cpu $name 1]
    set twice [dict get $cpu $name 2]
    set per_point [expr {($twice - $once) / $count}]
    set start [expr {2 * $once - $twice}]
    dict set costs $name [dict create point $per_point start $start]
    say [format "%s: %.3f s CPU a point, %.2f s to start a deck" $name $per_point $start]
}

# Write the report
proc short {cell key} {
    return [string range $key [string length $cell/] end]
}

proc where {cell entry} {
    lassign [dict get $entry location] key slew load
    set arc [short $cell $key]
    if {$arc eq ""} {
        set arc [lindex [split $key /] end]
    }
    return "`$arc` [dict get $entry quantity] at $slew ns, $load pF"
}

proc worst_share {result} {
    set worst 0.0
    foreach kind {delay transition} {
        if {[dict exists $result worst $kind ratio]} {
            set worst [expr {max($worst, [dict get $result worst $kind ratio ratio])}]
        }
    }
    return $worst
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
lappend md "This page is generated by reports/numerics.tcl. Rerun it whenever you change the transient settings of the arc deck (geknee::deck::options, tmax and tstep in lib/geknee/deck.tcl), the deck template or the simulator." ""
lappend md "Every point of an arc deck is simulated with the same `.option` line and maximum time step. The study runs the same decks once with those settings and once with a reference maximum step of 0.1 ps and a tighter reltol, and compares every delay and transition. A value passes when it is within 0.5% of the reference value or 0.2 ps, whichever is larger. The deck's settings are fit for characterisation only when every value passes." ""

lappend md "## Settings" ""
lappend md "| Setting | .option line | Maximum step (s) | Print step (s) |" "|---|---|---|---|"
foreach setting $settings {
    lappend md "| [dict get $setting name] | `[dict get $setting options]` | [dict get $setting tmax] | [dict get $setting tstep] |"
}
lappend md ""
lappend md "Every deck also carries `seed=1` on its `.option` line. The Deck row holds the settings that lib/geknee/deck.tcl gives every arc deck." ""

lappend md "## Points" ""
lappend md "Each arc is simulated at the four corners of its range, which include (0.01 ns, 0.0005 pF) and (1.5 ns, the last load), and at two inner points of the shipped grid (its second slew with its second load, and its fourth slew with its fourth load). Every point runs both input edges. The input slew is used as given, with a slew derate of 1.0." ""
lappend md "| Cell | Arcs | Points | Slews (ns) | Loads (pF) |" "|---|---|---|---|---|"
foreach cell $cells {
    set cell_arcs [lmap item $arcs {expr {[dict get $item cell] eq $cell ? $item : [continue]}}]
    set points [concat {*}[lmap item $cell_arcs {dict get $item points}]]
    set slews [lsort -real -unique [lmap point $points {lindex $point 0}]]
    set loads [lsort -real -unique [lmap point $points {lindex $point 1}]]
    lappend md "| $cell | [llength $cell_arcs] | [llength $points] | [join $slews {, }] | [join $loads {, }] |"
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
    lappend md "| Cell | Arc | Point | Quantity | Reference (ns) | Deck (ns) | Difference (ps) | Difference (%) |" "|---|---|---|---|---|---|---|---|"
    set sorted [lsort -decreasing -command {apply {{a b} {
        expr {[dict get [lindex $a 1] ratio] < [dict get [lindex $b 1] ratio] ? -1 : [dict get [lindex $a 1] ratio] > [dict get [lindex $b 1] ratio]}
    }}} $failed]
    foreach pair [lrange $sorted 0 9] {
        lassign $pair cell entry
        lassign [dict get $entry location] key slew load
        lappend md [format "| %s | `%s` | %s ns, %s pF | %s | %.5f | %.5f | %.3f | %.3f |" $cell [short $cell $key] \
            $slew $load [dict get $entry quantity] [dict get $entry reference] [dict get $entry trial] \
            [dict get $entry ps] [dict get $entry pct]]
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
    lappend md "Each trial was compared with the same reference at the same points. The columns give the largest difference of each cell as a share of its allowance." ""
    lappend md "| Setting | Share of allowance, [join [lmap cell $cells {string range $cell [string length sky130_fd_sc_hd__] end}] {, }] | Verdict |" "|---|---|---|"
    foreach setting $tries {
        set name [dict get $setting name]
        set shares [lmap cell $cells {format %.2f [worst_share [dict get $results $name $cell]]}]
        set pass [expr {[lsearch -exact [lmap cell $cells {dict get $results $name $cell pass}] 0] < 0}]
        lappend md "| $name | [join $shares {, }] | [expr {$pass ? "pass" : "fail"}] |"
    }
    lappend md ""
}

lappend md "## Cost" ""
lappend md "The cost is the ngspice CPU time of one point with both edges, measured on the arc `$timed_arc` at its $count study points. Each setting runs that deck once with the points and once with the points repeated, and the difference gives the cost of a point without the deck start. Times come from separate ngspice processes with one thread each, run up to $jobs at a time." ""
lappend md "| Setting | CPU a point (s) | CPU to start a deck (s) | Against the Deck setting |" "|---|---|---|---|"
set base [dict get $costs Deck point]
foreach setting $settings {
    set name [dict get $setting name]
    set point [dict get $costs $name point]
    lappend md [format "| %s | %.3f | %.2f | %.1fx |" $name $point [dict get $costs $name start] [expr {$point / $base}]]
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
lappend md "| Date | [clock format $started -format {%Y-%m-%d %H:%M %Z}] |"
lappend md "| Commit | $commit |"
lappend md "| Uncommitted changes in the tree | $dirty |"
lappend md "| Uncommitted changes under lib/ or decks/ | [expr {[llength $touched] ? [join $touched {, }] : "none"}] |"
lappend md "| Simulator | $version |"
lappend md "| Corner | $corner |"
lappend md "| Jobs | $jobs |"
lappend md "| Wall time | [expr {([clock seconds] - $started + 30) / 60}] min |"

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
