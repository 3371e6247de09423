# Test suites

set root [file dirname [file dirname [file normalize [info script]]]]
set pattern *.test
set match ""
foreach {option value} $argv {
    switch -- $option {
        -file { set pattern $value }
        -match { set match $value }
        default {
            puts stderr "usage: tclsh tests/all.tcl ?-file PATTERN? ?-match TESTS?"
            exit 2
        }
    }
}

# Pass a choice of tests on, and have each test skipped for another reason say so
set choice [expr {$match eq "" ? {} : [list -match $match -verbose bs]}]

# Read the listed misses (rows tests:NAME of the pending list)
set listed [dict create]
set pending [file join $root signoff pending]
if {[file exists $pending]} {
    set channel [open $pending]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:(\S+)\s+(.*)$} $line -> name reason]} {
            dict set listed $name $reason
        }
    }
    close $channel
}

# Keep scratch folders out of the tree
set scratch [exec mktemp -d]

# Run each suite in its own process and collect its failures
set totals [dict create Total 0 Passed 0 Skipped 0 Failed 0]
set skips {}
set failed {}
set broken {}
set files [lsort [glob -nocomplain -directory [file join $root tests] {*}$pattern]]
if {[llength $files] == 0} {
    puts stderr "all.tcl: no suite matches $pattern"
    exit 1
}
foreach file $files {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set pipe [open [list | [info nameofexecutable] $file -tmpdir $scratch {*}$choice 2>@1] r]
    set summary 0
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^==== (\S+) .*FAILED$} $line -> test] && $test ni $failed} {
            lappend failed $test
        }
        if {[regexp {^\+\+\+\+ (\S+) SKIPPED:} $line -> test]} {
            lappend skips $test
        }
        if {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $line -> total passed skipped failures]} {
            dict incr totals Total $total
            dict incr totals Passed $passed
            dict incr totals Skipped $skipped
            dict incr totals Failed $failures
            set summary 1
        }
    }
    if {[catch {close $pipe} message] || !$summary} {
        lappend broken "$name ended without its summary: $message"
    }
}

file delete -force $scratch

# Hold failures against the listed misses
set unlisted [lmap test $failed {expr {[dict exists $listed $test] ? [continue] : $test}}]
set stale {}
dict for {test reason} $listed {
    set suite [lindex [split $test -] 0].test
    if {[string match $pattern $suite] && ($match eq "" || [string match $match $test]) && $test ni $failed} {
        lappend stale $test
    }
}
foreach test $failed {
    if {[dict exists $listed $test]} {
        puts "all.tcl: listed miss $test: [dict get $listed $test]"
    }
}
foreach test $unlisted {
    puts "all.tcl: FAILED $test, which is not a listed miss"
}
foreach test $stale {
    puts "all.tcl: $test is listed as a miss in signoff/pending but passed; remove its row"
}
foreach line $broken {
    puts "all.tcl: $line"
}

# Count the tests that a choice left out as not run, and any other skip as a failure
set ran [expr {[dict get $totals Passed] + [dict get $totals Failed]}]
if {$match ne ""} {
    foreach test $skips {
        puts "all.tcl: $test was skipped"
    }
    if {$ran == 0} {
        puts "all.tcl: no test matches $match"
    }
    set left_out [llength $skips]
} else {
    set left_out [dict get $totals Skipped]
}

# Print the closing line
if {$match eq ""} {
    puts "[dict get $totals Passed] passed, [dict get $totals Failed] failed, [dict get $totals Skipped] skipped"
} else {
    puts "[dict get $totals Passed] passed, [dict get $totals Failed] failed, $left_out skipped, [expr {[dict get $totals Skipped] - $left_out}] not chosen by -match"
}
if {[llength $unlisted] || [llength $stale] || [llength $broken] || $left_out > 0 || $ran == 0} {
    exit 1
}
