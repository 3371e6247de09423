# Test suites

set root [file dirname [file dirname [file normalize [info script]]]]
set pattern *.test
foreach {option value} $argv {
    switch -- $option {
        -file { set pattern $value }
        default {
            puts stderr "usage: tclsh tests/all.tcl ?-file PATTERN?"
            exit 2
        }
    }
}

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
    set pipe [open [list | [info nameofexecutable] $file -tmpdir $scratch 2>@1] r]
    set summary 0
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^==== (\S+) .*FAILED$} $line -> test] && $test ni $failed} {
            lappend failed $test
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
    if {[string match $pattern $suite] && $test ni $failed} {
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

# Print the closing line
puts "[dict get $totals Passed] passed, [dict get $totals Failed] failed, [dict get $totals Skipped] skipped"
if {[llength $unlisted] || [llength $stale] || [llength $broken] || [dict get $totals Skipped] > 0 || [dict get $totals Total] == 0} {
    exit 1
}
