# Settings bands report suite

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# Run the generator; returns {status stdout stderr}
proc generate {args} {
    set errors [makeFile {} settings_bands_stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root reports settings_bands.tcl] {*}$args 2> $errors} text options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "the generator did not run: $text"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    set channel [open $errors]
    set message [read $channel]
    close $channel
    return [list $status $text $message]
}

# Status, line count and prefix of each refused command line
proc refused {commands} {
    set result {}
    foreach arguments $commands {
        puts "settings bands suite: refusing $arguments"
        lassign [generate {*}$arguments] status text message
        set lines [split [string trimright $message \n] \n]
        lappend result [list $status [llength $lines] [string match "settings bands: *" [lindex $lines 0]]]
    }
    return $result
}

set trap {{method=trap reltol=1e-3 trtol=0.03 chgtol=1e-16} 100e-12}

test settings_bands-1.1 {an unknown option and a missing -try each fail with one line} -body {
    refused [list [list -try $trap -jobs 2] {-cells sky130_fd_sc_hd__inv_1}]
} -result {{1 1 1} {1 1 1}}

test settings_bands-1.2 {a garbled -try fails with one line, whether three items, a bad brace, a step that is no number or none at all} -body {
    refused [list {-try {{method=trap} 1e-10 x}} [list -try "\{method=trap 1e-10"] {-try {{method=trap} ten}} \
        {-try {{method=trap} -1e-10}} {-try {{} 1e-10}} {-try method=trap}]
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1}}

test settings_bands-1.3 {an unknown cell and a garbled job count fail with one line} -body {
    refused [list [list -try $trap -cells sky130_fd_sc_hd__nocell] [list -try $trap -j two]]
} -result {{1 1 1} {1 1 1}}

test settings_bands-1.4 {a missing -try names the option} -body {
    lassign [generate -cells sky130_fd_sc_hd__inv_1] status text message
    string match "settings bands: -try is missing*" $message
} -result 1

cleanupTests
