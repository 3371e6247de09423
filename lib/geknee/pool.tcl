# Job pool and cache

namespace eval geknee::pool {
    variable jobs 2
    variable cache ""
    variable rundir ""
    variable runs 0
    variable hits 0
    variable bad {}
    variable keys {}
    variable queue {}
    variable busy [dict create]
    variable results [dict create]
    variable done 0
    variable waiting [dict create]
    variable progress [dict create]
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
    variable bad {}
    variable keys {}
}

proc geknee::pool::stats {} {
    variable runs
    variable hits
    variable bad
    variable keys
    return [dict create runs $runs hits $hits bad $bad keys $keys]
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

# Run folder of one worker of this process
proc geknee::pool::worker_dir {worker} {
    return [file join [run_dir] [pid]-w$worker]
}

# Remove the run folders of processes that no longer run; returns the folders removed
#
# A folder is named PID-wN after the process that made it, which removes it at the
# end of its batch unless it was stopped first. A process that still runs, or any
# process that took over its id, keeps its folders.
proc geknee::pool::sweep {} {
    set removed {}
    foreach folder [lsort [glob -nocomplain -types d -directory [run_dir] {[0-9]*-w[0-9]*}]] {
        if {![regexp {^([0-9]+)-w[0-9]+$} [file tail $folder] -> owner] || [running $owner]} {
            continue
        }
        file delete -force $folder
        lappend removed $folder
    }
    return $removed
}

# Tell whether a process runs, from /proc where there is one, else from kill -0
proc geknee::pool::running {process} {
    if {[file isdirectory /proc/self]} {
        return [file exists /proc/$process]
    }
    return [expr {![catch {exec kill -0 $process 2>@1}]}]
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

# Read a whole file as bytes
proc geknee::pool::slurp_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# SHA-256 of bytes, from the system tool, because Tcl's own takes seconds on a deck's output
proc geknee::pool::digest {bytes} {
    set pipe [open |sha256sum r+]
    fconfigure $pipe -translation binary
    puts -nonewline $pipe $bytes
    chan close $pipe write
    set line [read $pipe]
    close $pipe
    if {![regexp {^([0-9a-f]{64}) } $line -> hash]} {
        error "sha256sum printed '[string trim $line]'"
    }
    return $hash
}

# Store an output that has parsed, under a temporary name
#
# The first line holds the SHA-256 of the rest and the deck's own key, so an
# entry copied onto another deck's name is caught as well.
proc geknee::pool::store {key output} {
    set entry [file join [cache_dir] $key.out]
    return [geknee::replace_file $entry "sha256 [digest $output] deck $key\n$output" binary]
}

# Read a cache entry; returns {output} when its hash and parse hold, else {} after moving it aside
proc geknee::pool::fetch {key check} {
    variable bad
    set entry [file join [cache_dir] $key.out]
    if {![file exists $entry]} {
        return {}
    }

    # Check the hash line, then parse
    set problem ""
    if {[file type $entry] ne "file"} {
        set problem "is a [file type $entry], not a file"
    } elseif {[catch {slurp_bytes $entry} bytes]} {
        set problem "cannot be read ($bytes)"
    } elseif {[set newline [string first \n $bytes]] < 0
              || ![regexp {^sha256 ([0-9a-f]{64}) deck ([0-9a-f]{64})$} [string range $bytes 0 $newline-1] -> stored owner]} {
        set problem "has no hash line"
    } elseif {$owner ne $key} {
        set problem "holds the output of deck $owner"
    } else {
        set output [string range $bytes $newline+1 end]
        if {[digest $output] ne $stored} {
            set problem "does not match its hash"
        } elseif {[catch {{*}$check $output} message]} {
            set problem "does not parse ([lindex [split $message \n] 0])"
        }
    }
    if {$problem eq ""} {
        return [list $output]
    }

    # Move the entry aside, so it can never reach a table or block a rerun
    set folder [file join [cache_dir] bad]
    set moved [file join $folder $key.out]
    if {[catch {file mkdir $folder; file delete -force $moved; file rename $entry $moved} reason]} {
        if {[file exists $entry]} {
            error "cache entry $entry $problem, and it cannot be moved to $folder: $reason"
        }
        set moved "nowhere, because another run moved it first"
    }
    set text "cache entry $entry $problem; moved to $moved, and its deck runs again"
    lappend bad $text
    puts "geknee: $text"
    flush stdout
    return {}
}

# Run decks; each check is a command prefix called with the deck's output,
# which raises an error unless the output parsed completely
#
# Each result is a dict with status ok (output, source) or failed (message, log,
# and for a deck that ran, error: its first ngspice error). A deck that ran and
# failed prints its log and that error in one line. With -label, a line is printed
# as each deck ends; -names and -points give each deck's name and point count for
# those lines.
proc geknee::pool::run_each {decks checks args} {
    variable jobs
    variable queue
    variable busy
    variable results
    variable done
    variable hits
    variable keys
    variable waiting

    if {[llength $checks] != [llength $decks]} {
        error "[llength $decks] deck(s) but [llength $checks] check(s)"
    }
    track $decks $args
    set results [dict create]
    set queue {}
    set busy [dict create]
    set waiting [dict create]

    # Take sound cache entries, and queue each other deck once
    set index -1
    foreach text $decks check $checks {
        incr index
        set key [key $text]
        lappend keys $key
        if {[dict exists $waiting $key]} {
            dict lappend waiting $key $index
            continue
        }
        set hit [fetch $key $check]
        if {[llength $hit]} {
            incr hits
            dict set results $index [dict create status ok output [lindex $hit 0] source cache key $key]
        } else {
            dict set waiting $key [list $index]
            lappend queue [list $key $text $check]
        }
    }
    report_hits

    # Give each worker a fresh folder of its own, and run the queue
    set done 0
    set total [llength $queue]
    set count [expr {min($jobs, $total)}]
    for {set worker 0} {$worker < $count} {incr worker} {
        file delete -force [worker_dir $worker]
        file mkdir [worker_dir $worker]
        start $worker
    }
    while {$done < $total} {
        vwait geknee::pool::done
    }
    for {set worker 0} {$worker < $count} {incr worker} {
        file delete -force [worker_dir $worker]
    }

    return [lmap index [lsort -integer [dict keys $results]] {dict get $results $index}]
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
#
# This runs inside the event loop, so a deck that cannot start becomes a failed
# result instead of an error that would leave the pool waiting for ever.
proc geknee::pool::start {worker} {
    variable queue
    variable busy
    if {[llength $queue] == 0} {
        return
    }
    set queue [lassign $queue job]
    lassign $job key text check
    set folder [worker_dir $worker]
    if {[catch {launch $folder $text} pipe]} {
        record $key [dict create status failed key $key log "" \
            message "deck $key could not start in $folder: $pipe"]
        tailcall start $worker
    }
    dict set busy $worker [list $key $check $pipe $folder [clock milliseconds]]
    fileevent $pipe readable [list geknee::pool::finish $worker]
}

# Start ngspice on a deck in a run folder; returns the pipe
proc geknee::pool::launch {folder text} {
    prepare $folder $text
    file delete [file join $folder ngspice.log] [file join $folder errors.log] [file join $folder cpu.txt]

    # Time the run with the shell's own timer, which gives user and system seconds.
    # ngspice writes its errors and warnings to stderr, kept apart to name the first.
    set command "cd '$folder' && { TIMEFORMAT='%U %S'; time OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2> errors.log ; } 2> cpu.txt"
    set pipe [open [list | bash -c $command] r]
    fconfigure $pipe -blocking 0
    return $pipe
}

# Give a result to every deck of its key, and count the key done
proc geknee::pool::record {key result} {
    variable results
    variable waiting
    variable done
    foreach index [dict get $waiting $key] {
        dict set results $index $result
    }
    incr done

    # Keep the pool going when the progress line cannot be printed
    if {[catch {report_deck [dict get $waiting $key] $result} message]} {
        catch {puts stderr "geknee: the progress line of deck $key could not be printed: $message"}
    }
    if {[dict exists $result error]} {
        set first [dict get $result error]
        puts "geknee: deck [string range $key 0 11] failed, log [geknee::flow::shown [dict get $result log]]: [expr {$first eq "" ? "ngspice wrote no error" : "first ngspice error '$first'"}]"
        flush stdout
    }
}

# Take the progress options of a batch
proc geknee::pool::track {decks options} {
    variable progress
    set count [llength $decks]
    set progress [dict create label "" names {} points {} decks 0 done_points 0 \
        total_decks $count total_points ""]
    if {[llength $options] % 2} {
        error "option [lindex $options end] has no value"
    }
    foreach {option value} $options {
        switch -- $option {
            -label {
                dict set progress label $value
            }
            -names - -points {
                if {[llength $value] != $count} {
                    error "$count deck(s) but [llength $value] value(s) of $option"
                }
                if {$option eq "-points"} {
                    foreach number $value {
                        if {![string is integer -strict $number] || $number < 0} {
                            error "-points takes whole numbers of 0 or more, not '$number'"
                        }
                    }
                    dict set progress total_points [tcl::mathop::+ 0 {*}$value]
                }
                dict set progress [string range $option 1 end] $value
            }
            default {
                error "unknown option $option (known: -label, -names, -points)"
            }
        }
    }
}

# Count decks done, and describe the batch so far
proc geknee::pool::advance {indices} {
    variable progress
    dict incr progress decks [llength $indices]
    set text "[dict get $progress decks]/[dict get $progress total_decks] decks"
    if {[dict get $progress total_points] ne ""} {
        foreach index $indices {
            dict incr progress done_points [lindex [dict get $progress points] $index]
        }
        append text ", [dict get $progress done_points]/[dict get $progress total_points] points"
    }
    return $text
}

# Print the cache hits of a batch in one line
proc geknee::pool::report_hits {} {
    variable progress
    variable results
    if {[dict get $progress label] eq "" || [dict size $results] == 0} {
        return
    }
    puts "geknee: [dict get $progress label]: [advance [dict keys $results]] from the cache"
    flush stdout
}

# Print the line of a deck that has ended
proc geknee::pool::report_deck {indices result} {
    variable progress
    if {[dict get $progress label] eq ""} {
        return
    }
    set first [lindex $indices 0]
    set name [expr {[llength [dict get $progress names]] ? [lindex [dict get $progress names] $first] \
        : "deck [string range [dict get $result key] 0 11]"}]
    if {[llength $indices] > 1} {
        append name " and [expr {[llength $indices] - 1}] equal deck(s)"
    }
    set details [list $name]
    if {[dict get $result status] ne "ok"} {
        lappend details failed
    }
    if {[dict exists $result wall] && [dict get $result wall] ne ""} {
        lappend details [format "%.1f s" [dict get $result wall]]
    }
    puts "geknee: [dict get $progress label]: [advance $indices] ([join $details {, }])"
    flush stdout
}

# Take a finished run when its pipe ends
proc geknee::pool::finish {worker} {
    variable busy
    variable runs
    lassign [dict get $busy $worker] key check pipe folder started
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    dict unset busy $worker
    incr runs
    if {[catch {collect $key $check $folder $started $status $message} result]} {
        set result [dict create status failed key $key log "" \
            message "the run of deck $key in $folder could not be collected: $result"]
    }
    record $key $result
    start $worker
}

# Judge a finished run, and cache its output only when it parses completely
proc geknee::pool::collect {key check folder started status message} {
    set log [file join $folder ngspice.log]
    set output [expr {[file exists $log] ? [slurp_bytes $log] : ""}]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set cpu ""
    set timing [file join $folder cpu.txt]
    if {[file exists $timing] && [regexp {([0-9.]+) ([0-9.]+)\s*$} [slurp $timing] -> user system]} {
        set cpu [expr {$user + $system}]
    }

    # Judge the run, keeping the log of a failure
    set problem ""
    if {$status} {
        set problem "ngspice failed on deck $key: [string range $message 0 200]"
    } elseif {[catch {{*}$check $output} message]} {
        set problem $message
    }
    if {$problem ne ""} {
        # Keep what ngspice wrote to stderr ahead of its output
        set stderr [file join $folder errors.log]
        set errors [expr {[file exists $stderr] ? [slurp_bytes $stderr] : ""}]
        set kept [file join [run_dir] failed $key.log]
        geknee::replace_file $kept $errors$output binary
        set result [dict create status failed key $key log $kept cpu $cpu wall $wall \
            error [first_error $errors] message $problem]
    } else {
        store $key $output
        set result [dict create status ok output $output source run key $key cpu $cpu wall $wall]
    }
    return $result
}

# First error line of what ngspice wrote to stderr, passing over warnings and notes
# unless nothing else is there
proc geknee::pool::first_error {text} {
    set lines [lmap line [split $text \n] {
        expr {[string trim $line] eq "" ? [continue] : [string trim $line]}
    }]
    foreach line $lines {
        if {![regexp -nocase {^(warning|note)\M} $line]} {
            return $line
        }
    }
    return [lindex $lines 0]
}

# Run decks and return their raw outputs, failing on any failed run
proc geknee::pool::run {decks checks args} {
    return [outputs [run_each $decks $checks {*}$args]]
}

# Take the raw outputs of a batch's results, failing on any failed run
proc geknee::pool::outputs {results} {
    set outputs {}
    set failures {}
    foreach result $results {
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
