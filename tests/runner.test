# Test runner suite

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# Copy the runner beside a made-up suite, with a listed miss; returns the copy's root
proc copy_runner {} {
    set top [makeDirectory runner_copy]
    file delete -force $top
    file mkdir [file join $top tests] [file join $top signoff]
    file copy [file join $::root tests all.tcl] [file join $top tests all.tcl]
    set channel [open [file join $top tests made.test] w]
    puts $channel {package require tcltest
namespace import ::tcltest::*
testConstraint never 0
test made-1.1 {passes} -body {set a 1} -result 1
test made-1.2 {skipped by a constraint} -constraints never -body {set a 1} -result 1
test made-2.1 {passes too} -body {set a 1} -result 1
test made-3.1 {a listed miss} -body {set a 1} -result 2
cleanupTests}
    close $channel
    set channel [open [file join $top signoff pending] w]
    puts $channel "tests:made-3.1  a made-up listed miss"
    close $channel
    return $top
}

# Run the copy; returns its exit status and its last line
proc runner {top args} {
    set status [catch {exec [info nameofexecutable] [file join $top tests all.tcl] {*}$args} output]
    set lines [lmap line [split [string trim $output] \n] {
        expr {$line eq "child process exited abnormally" ? [continue] : $line}
    }]
    return [list $status [lindex $lines end]]
}

test runner-1.1 {a choice of tests runs only those, and a listed miss outside the choice is not called stale} -body {
    runner [copy_runner] -match made-2.*
} -result {0 {1 passed, 0 failed, 0 skipped, 3 not chosen by -match}}

test runner-1.2 {a chosen test that a constraint skips fails the run, as a skip does without a choice} -body {
    set top [copy_runner]
    list [runner $top -match made-1.*] [runner $top -match made-3.*]
} -result {{1 {1 passed, 0 failed, 1 skipped, 2 not chosen by -match}} {0 {0 passed, 1 failed, 0 skipped, 3 not chosen by -match}}}

test runner-1.3 {a choice that matches no test fails and says so} -body {
    set top [copy_runner]
    set status [catch {exec [info nameofexecutable] [file join $top tests all.tcl] -match nokit-*} output]
    list $status [lsearch -inline [split $output \n] "all.tcl: no test*"] [lindex [runner $top -match nokit-*] 1]
} -result {1 {all.tcl: no test matches nokit-*} {0 passed, 0 failed, 0 skipped, 4 not chosen by -match}}

cleanupTests
