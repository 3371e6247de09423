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

# Run OpenSTA on a script and return what it printed
proc geknee::run_sta {script} {
    if {[auto_execok sta] eq {}} {
        error "sta is not on the PATH"
    }
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            # Take sta's own last line, not the line that Tcl adds after it
            set lines [split [string trim [regsub {\s*child process exited abnormally$} $output ""]] \n]
            error "sta exited with status [lindex $code 2] on $script: [lindex $lines end]"
        }
        error "sta could not run on $script: $output"
    }
    return $output
}

# Load the parts
foreach part {config kit cell deck pool measure table optimise liberty pincap flow check paths mapping cli} {
    source [file join [file dirname [info script]] $part.tcl]
}
unset part
