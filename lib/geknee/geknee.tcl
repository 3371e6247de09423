# Geknee package

package require Tcl 8.6
package provide geknee 0.1

namespace eval geknee {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Return a path below the project root
proc geknee::path {args} {
    variable home
    return [file join $home {*}$args]
}

# Replace a file through a temporary name, so a failed write leaves the old file or none
proc geknee::replace_file {file text {translation auto}} {
    file mkdir [file dirname $file]
    set temporary $file.[pid].tmp
    set channel [open $temporary w]
    try {
        fconfigure $channel -translation $translation
        puts -nonewline $channel $text
        close $channel
    } on error {message options} {
        catch {close $channel}
        file delete $temporary
        return -options $options $message
    }
    file rename -force $temporary $file
    return $file
}

# Run OpenSTA on a script and return what it printed, keeping it in a log file when one is named
proc geknee::run_sta {script {log ""}} {
    if {[auto_execok sta] eq {}} {
        error "sta is not on the PATH"
    }
    set failed [catch {exec sta -no_init -no_splash -exit $script 2>@1} output options]

    # Drop the line that Tcl adds after a failed child's own output
    if {$failed} {
        set output [regsub {\n?(child process exited abnormally|child killed: [^\n]*)$} $output ""]
    }
    if {$log ne ""} {
        geknee::replace_file $log $output
    }
    if {!$failed} {
        return $output
    }
    set code [dict get $options -errorcode]
    set last [lindex [split [string trim $output] \n] end]
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            error "sta exited with status [lindex $code 2] on $script: $last"
        }
        CHILDKILLED {
            error "sta was killed by [lindex $code 2] on $script: $last"
        }
    }
    error "sta could not run on $script: [lindex [split [string trim $output] \n] 0]"
}

# Load the parts
foreach part {config kit cell deck pool measure table optimise liberty pincap flow check paths mapping cli} {
    source [file join [file dirname [info script]] $part.tcl]
}
unset part
