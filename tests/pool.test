# Job pool and cache suite

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

set scratch [makeDirectory pool_scratch]
geknee::pool::configure -cache [file join $scratch cache] -rundir [file join $scratch run] -jobs 2

set arc [dict create cell sky130_fd_sc_hd__clkinv_8 output Y pin A side {} when "" sdf_cond "" \
    sense negative_unate stage single template clkinv_8_Y_A key sky130_fd_sc_hd__clkinv_8/A-Y]
set points {{1.5 0.0005} {0.01 0.0005}}

# Run one deck and parse its first point
proc first_point {deck} {
    set output [lindex [geknee::pool::run [list $deck]] 0]
    set parsed [geknee::measure::parse_arc $output $::points negative_unate 1.0 pool]
    if {[llength [dict get $parsed failures]]} {
        error [dict get $parsed failures]
    }
    return [dict get $parsed values {1.5 0.0005}]
}

test pool-1.1 {a deck at 25 C and at 100 C gives two keys, two runs and different results} -body {
    file delete -force [file join $scratch cache]
    geknee::pool::reset_stats
    puts "pool: clkinv_8 at 25 C and 100 C"
    set cold [first_point [geknee::deck::arc $arc tt_025C_1v80 $points]]
    set hot [first_point [geknee::deck::arc $arc tt_100C_1v80 $points]]
    set stats [geknee::pool::stats]
    set shift [expr {abs([dict get $hot cell_rise] - [dict get $cold cell_rise]) * 1000}]
    puts [format "pool: cell_rise at 1.5 ns, 0.0005 pF moves %.1f ps" $shift]
    list [llength [lsort -unique [dict get $stats keys]]] [dict get $stats runs] [expr {$shift > 10.0}]
} -result {2 2 1}

test pool-1.2 {a second run of the same deck is a cache hit with the same result} -body {
    geknee::pool::reset_stats
    set again [first_point [geknee::deck::arc $arc tt_025C_1v80 $points]]
    set stats [geknee::pool::stats]
    list [dict get $stats runs] [dict get $stats hits] [expr {$again eq $cold}]
} -result {0 1 1}

test pool-1.3 {the cache entry is the raw ngspice output, named by the deck's SHA-256} -body {
    set deck [geknee::deck::arc $arc tt_025C_1v80 $points]
    set entry [file join $scratch cache [geknee::pool::key $deck].out]
    set channel [open $entry]
    set text [read $channel]
    close $channel
    list [file exists $entry] [regexp -line {^rise 0 \S+ \S+$} $text] [llength [glob -nocomplain -directory [file join $scratch cache] *.tmp]]
} -result {1 1 0}

test pool-1.4 {a garbled cache entry fails the parse, and is never re-run as a miss} -body {
    set deck [geknee::deck::arc $arc tt_025C_1v80 $points]
    set entry [file join $scratch cache [geknee::pool::key $deck].out]
    set channel [open $entry w]
    puts $channel "rise 0 1.0e-11"
    close $channel
    geknee::pool::reset_stats
    set result [catch {first_point $deck} message]
    list $result [dict get [geknee::pool::stats] runs] [string match "*missing or non-numeric*" $message]
} -result {1 0 1}

test pool-1.5 {a failed ngspice run fails its deck and keeps the log} -body {
    set result [lindex [geknee::pool::run_each [list "* broken deck\nxbad a b nosuchcell\n.end\n"]] 0]
    list [dict get $result status] [file exists [dict get $result log]] \
        [catch {geknee::pool::run [list "* broken deck\nxbad a b nosuchcell\n.end\n"]}]
} -result {failed 1 1}

test pool-1.6 {equal decks run once, and two workers run different decks} -body {
    geknee::pool::reset_stats
    set decks [list "* a\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho done a\nquit\n.endc\n.end\n" \
        "* b\nv1 a 0 1\nr1 a 0 2k\n.control\nop\necho done b\nquit\n.endc\n.end\n"]
    set outputs [geknee::pool::run [list {*}$decks {*}$decks]]
    list [dict get [geknee::pool::stats] runs] [llength $outputs] \
        [regexp {done a} [lindex $outputs 2]] [regexp {done b} [lindex $outputs 3]]
} -result {2 4 1 1}

test pool-1.7 {the worker count takes whole numbers only} -body {
    list [catch {geknee::pool::configure -jobs 0}] [catch {geknee::pool::configure -jobs two}]
} -result {1 1}

test pool-1.8 {each run folder makes ngspice use one thread} -body {
    set channel [open [file join $scratch run w0 .spiceinit]]
    set text [string trim [read $channel]]
    close $channel
    set text
} -result {set num_threads=1}

removeDirectory pool_scratch
cleanupTests
