# Job pool and cache

namespace eval geknee::pool {
    variable jobs 2
    variable cache ""
    variable rundir ""
    variable runs 0
    variable hits 0
    variable keys {}
    variable queue {}
    variable busy [dict create]
    variable results [dict create]
    variable done 0
    variable waiting [dict create]
}

# Set the worker count and folders
proc geknee::pool::configure {args} {
    variable jobs
    variable cache
    variable rundir
    foreach {option value} $args {
        switch -- $option {
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    error "-jobs takes a whole number of 1 or more, not '$value'"
                }
                set jobs $value
            }
            -cache { set cache [file normalize $value] }
            -rundir { set rundir [file normalize $value] }
            default { error "unknown option $option" }
        }
    }
}

# Clear the counters
proc geknee::pool::reset_stats {} {
    variable runs 0
    variable hits 0
    variable keys {}
}

proc geknee::pool::stats {} {
    variable runs
    variable hits
    variable keys
    return [dict create runs $runs hits $hits keys $keys]
}

proc geknee::pool::cache_dir {} {
    variable cache
    if {$cache eq ""} {
        set cache [geknee::path build cache]
    }
    file mkdir $cache
    return $cache
}

proc geknee::pool::run_dir {} {
    variable rundir
    if {$rundir eq ""} {
        set rundir [geknee::path build run]
    }
    file mkdir $rundir
    return $rundir
}

# Cache key of a deck
proc geknee::pool::key {text} {
    return [geknee::deck::sha256 $text]
}

# Read a whole file
proc geknee::pool::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Run decks; each result is a dict with status ok (output, source) or failed (message, log)
proc geknee::pool::run_each {decks} {
    variable jobs
    variable queue
    variable busy
    variable results
    variable done
    variable hits
    variable keys
    variable waiting

    set results [dict create]
    set queue {}
    set busy [dict create]
    set cache [cache_dir]

    # Take cache hits, and queue each other deck once
    set waiting [dict create]
    set index 0
    foreach text $decks {
        set key [key $text]
        lappend keys $key
        set entry [file join $cache $key.out]
        if {[file exists $entry]} {
            incr hits
            dict set results $index [dict create status ok output [slurp $entry] source cache key $key]
        } elseif {[dict exists $waiting $key]} {
            dict lappend waiting $key $index
        } else {
            dict set waiting $key [list $index]
            lappend queue [list $key $text]
        }
        incr index
    }

    # Run the queue on the workers
    set done 0
    set total [llength $queue]
    for {set worker 0} {$worker < $jobs} {incr worker} {
        start $worker
    }
    while {$done < $total} {
        vwait geknee::pool::done
    }

    # Copy each run's result to its duplicates
    set list {}
    for {set i 0} {$i < [llength $decks]} {incr i} {
        if {![dict exists $results $i]} {
            set key [key [lindex $decks $i]]
            set first [lindex [dict get $waiting $key] 0]
            dict set results $i [dict get $results $first]
        }
        lappend list [dict get $results $i]
    }
    return $list
}

# Write a deck into a run folder whose ngspice uses one thread
proc geknee::pool::prepare {folder text} {
    file mkdir $folder
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1"
    close $init
    set deck [open [file join $folder deck.sp] w]
    puts -nonewline $deck $text
    close $deck
}

# Start the next deck on a free worker
proc geknee::pool::start {worker} {
    variable queue
    variable busy
    if {[llength $queue] == 0} {
        return
    }
    set queue [lassign $queue job]
    lassign $job key text
    set folder [file join [run_dir] w$worker]
    prepare $folder $text
    file delete [file join $folder ngspice.log] [file join $folder cpu.txt]

    # Time the run with the shell's own timer, which gives user and system seconds
    set command "cd '$folder' && { TIMEFORMAT='%U %S'; time OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1 ; } 2> cpu.txt"
    set pipe [open [list | bash -c $command] r]
    fconfigure $pipe -blocking 0
    dict set busy $worker [list $key $pipe $folder [clock milliseconds]]
    fileevent $pipe readable [list geknee::pool::finish $worker]
}

# Collect a finished run and store it in the cache
proc geknee::pool::finish {worker} {
    variable busy
    variable results
    variable done
    variable runs
    lassign [dict get $busy $worker] key pipe folder started
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    dict unset busy $worker
    incr runs

    set log [file join $folder ngspice.log]
    set output [expr {[file exists $log] ? [slurp $log] : ""}]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set cpu ""
    set timing [file join $folder cpu.txt]
    if {[file exists $timing] && [regexp {([0-9.]+) ([0-9.]+)\s*$} [slurp $timing] -> user system]} {
        set cpu [expr {$user + $system}]
    }
    if {$status} {
        set kept [file join [run_dir] failed $key.log]
        file mkdir [file dirname $kept]
        if {[file exists $log]} {
            file copy -force $log $kept
        }
        set result [dict create status failed key $key log $kept cpu $cpu wall $wall \
            message "ngspice failed on deck $key (log $kept): [string range $message 0 200]"]
    } else {
        set entry [file join [cache_dir] $key.out]
        set temporary $entry.[pid].tmp
        set channel [open $temporary w]
        puts -nonewline $channel $output
        close $channel
        file rename -force $temporary $entry
        set result [dict create status ok output $output source run key $key cpu $cpu wall $wall]
    }
    variable waiting
    foreach index [dict get $waiting $key] {
        dict set results $index $result
    }
    incr done
    start $worker
}

# Run decks and return their raw outputs, failing on any failed run
proc geknee::pool::run {decks} {
    set outputs {}
    set failures {}
    foreach result [run_each $decks] {
        if {[dict get $result status] ne "ok"} {
            lappend failures [dict get $result message]
        } else {
            lappend outputs [dict get $result output]
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $outputs
}
