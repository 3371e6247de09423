# Band convergence report suite

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# Run the generator; returns {status stdout stderr}
proc generate {args} {
    set errors [makeFile {} band_convergence_stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root reports band_convergence.tcl] {*}$args 2> $errors} text options]} {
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

test band_convergence-1.1 {an unknown option, a garbled job count and an unknown cell each fail with one line} -body {
    set result {}
    foreach arguments {{-jobs 2} {-j two} {-cells sky130_fd_sc_hd__nocell}} {
        lassign [generate {*}$arguments] status text message
        set lines [split [string trimright $message \n] \n]
        lappend result $status [llength $lines] [string match "band convergence: *" [lindex $lines 0]]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1}

cleanupTests
