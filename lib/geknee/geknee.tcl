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

# Load the parts
foreach part {config kit cell deck pool measure table optimise liberty pincap flow check paths} {
    source [file join [file dirname [info script]] $part.tcl]
}
unset part
