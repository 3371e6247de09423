# Corners and profiles

namespace eval geknee::config {
    variable corners [dict create]
    variable profiles [dict create]
    variable loaded 0
}

# Read the configuration files once
proc geknee::config::load {} {
    variable corners
    variable profiles
    variable loaded
    if {$loaded} {
        return
    }
    set reader [interp create -safe]
    $reader alias corner geknee::config::Define corners
    $reader alias profile geknee::config::Define profiles
    foreach name {corners profiles} {
        set file [geknee::path config $name.tcl]
        set channel [open $file]
        set text [read $channel]
        close $channel
        if {[catch {$reader eval $text} message]} {
            interp delete $reader
            error "config: $file: $message"
        }
    }
    interp delete $reader
    set loaded 1
}

proc geknee::config::Define {table name args} {
    variable $table
    if {[llength $args] % 2} {
        error "$name: attributes must come in pairs"
    }
    if {[dict exists [set $table] $name]} {
        error "$name is defined twice"
    }
    dict set $table $name [dict merge [dict create name $name] $args]
}

# Look up a corner by name
proc geknee::config::corner {name} {
    variable corners
    load
    if {![dict exists $corners $name]} {
        error "unknown corner $name (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# Look up a profile by name
proc geknee::config::profile {name} {
    variable profiles
    load
    if {![dict exists $profiles $name]} {
        error "unknown profile $name (known: [join [dict keys $profiles] {, }])"
    }
    return [dict get $profiles $name]
}

# Read a cell list, one full cell name a line
proc geknee::config::cells {list} {
    set file [geknee::path config cells $list.txt]
    if {![file exists $file]} {
        error "unknown cell list $list ($file is missing)"
    }
    set channel [open $file]
    set cells {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend cells $line
        }
    }
    close $channel
    return $cells
}
