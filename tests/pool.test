# Job pool and cache suite

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

set scratch [makeDirectory pool_scratch]
set cache [file join $scratch cache]
geknee::pool::configure -cache $cache -rundir [file join $scratch run] -jobs 2

set arc [dict create cell sky130_fd_sc_hd__clkinv_8 output Y pin A side {} when "" sdf_cond "" \
    sense negative_unate stage single template clkinv_8_Y_A key sky130_fd_sc_hd__clkinv_8/A-Y]
set points {{0.01 0.0005} {1.5 0.0005}}

# Check of a clkinv_8 arc deck, as the flow passes it
proc arc_check {points} {
    return [list geknee::measure::complete_arc $points negative_unate 1.0 pool]
}

# Run one deck and parse all its points
proc values {deck points} {
    set output [lindex [geknee::pool::run [list $deck] [list [arc_check $points]]] 0]
    return [dict get [geknee::measure::parse_arc $output $points negative_unate 1.0 pool] values]
}

# Run one deck and parse its first point
proc first_point {deck} {
    return [dict get [values $deck $::points] {1.5 0.0005}]
}

proc slurp {file} {
    set channel [open $file rb]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {file text} {
    set channel [open $file wb]
    puts -nonewline $channel $text
    close $channel
}

proc entry_of {deck} {
    return [file join $::cache [geknee::pool::key $deck].out]
}

test pool-1.1 {a deck at 25 C and at 100 C gives two keys, two runs and different results} -body {
    file delete -force $cache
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

test pool-1.3 {an entry is a hash line with its deck's key, then the raw ngspice output that the hash covers} -body {
    set deck [geknee::deck::arc $arc tt_025C_1v80 $points]
    set entry [entry_of $deck]
    set lines [split [slurp $entry] \n]

    # Hash the rest of the file apart from the pool, with the system tool
    set rest [lindex [exec sh -c "tail -n +2 '$entry' | sha256sum"] 0]
    list [regexp {^sha256 [0-9a-f]{64} deck [0-9a-f]{64}$} [lindex $lines 0]] \
        [expr {[lindex $lines 0] eq "sha256 $rest deck [geknee::pool::key $deck]"}] \
        [llength [lsearch -all -regexp $lines {^rise 0 \S+ \S+$}]] \
        [llength [glob -nocomplain -directory $cache *.tmp]]
} -result {1 1 1 0}

test pool-1.4 {a failed ngspice run fails its deck, keeps the log and caches nothing} -body {
    set deck "* broken deck\nxbad a b nosuchcell\n.end\n"
    set result [lindex [geknee::pool::run_each [list $deck] [list list]] 0]
    list [dict get $result status] [file exists [dict get $result log]] \
        [catch {geknee::pool::run [list $deck] [list list]}] [file exists [entry_of $deck]]
} -result {failed 1 1 0}

# Two small decks, each with a check that wants its own line
set small [list "* a\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho done a\nquit\n.endc\n.end\n" \
    "* b\nv1 a 0 1\nr1 a 0 2k\n.control\nop\necho done b\nquit\n.endc\n.end\n"]
proc wants {word output} {
    if {![regexp "done $word" $output]} {
        error "no 'done $word' line"
    }
}

test pool-1.5 {equal decks run once, and two workers run different decks} -body {
    geknee::pool::reset_stats
    set outputs [geknee::pool::run [list {*}$small {*}$small] {{wants a} {wants b} {wants a} {wants b}}]
    list [dict get [geknee::pool::stats] runs] [llength $outputs] \
        [regexp {done a} [lindex $outputs 2]] [regexp {done b} [lindex $outputs 3]]
} -result {2 4 1 1}

test pool-1.6 {the worker count takes whole numbers only} -body {
    list [catch {geknee::pool::configure -jobs 0}] [catch {geknee::pool::configure -jobs two}]
} -result {1 1}

test pool-1.7 {a run folder makes ngspice use one thread} -body {
    set folder [file join $scratch prepared]
    geknee::pool::prepare $folder "* deck\n.end\n"
    string trim [slurp [file join $folder .spiceinit]]
} -result {set num_threads=1}

test pool-1.8 {every deck needs a check} -body {
    list [catch {geknee::pool::run_each $small {{wants a}}} message] $message
} -result {1 {2 deck(s) but 1 check(s)}}

# Cases that bad input found: each must end with correct values and name the entry

test pool-2.1 {one digit changed in a cached value is caught, named, moved aside and simulated again} -body {
    set deck [geknee::deck::arc $arc tt_025C_1v80 $points]
    set entry [entry_of $deck]
    set text [slurp $entry]
    # Change 1.16218E-11 to E-10, the first value of clkinv_8's first deck
    if {![regsub -line -nocase {^(rise 0 [0-9.]+e-)11 } $text {\110 } planted]} {
        error "the entry holds no 'rise 0' value in the tens of picoseconds"
    }
    spit $entry $planted
    geknee::pool::reset_stats
    set again [first_point $deck]
    set stats [geknee::pool::stats]
    list [expr {$again eq $cold}] [dict get $stats runs] [file exists [file join $cache bad [file tail $entry]]] \
        [string match "*$entry does not match its hash*" [dict get $stats bad]] [expr {[slurp $entry] ne $planted}]
} -output "*geknee: cache entry * does not match its hash; moved to *bad*" -match glob -result {1 1 1 1 1}

test pool-2.2 {an entry cut to half its lines is caught, named, moved aside and simulated again} -body {
    set deck [geknee::deck::arc $arc tt_025C_1v80 $points]
    set entry [entry_of $deck]
    set lines [split [slurp $entry] \n]
    spit $entry [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]
    geknee::pool::reset_stats
    set again [first_point $deck]
    set stats [geknee::pool::stats]
    list [expr {$again eq $cold}] [dict get $stats runs] [string match "*$entry does not match its hash*" [dict get $stats bad]]
} -output "*geknee: cache entry *.out does not match its hash*" -match glob -result {1 1 1}

test pool-2.3 {an empty entry is caught, named, moved aside and simulated again} -body {
    set deck [geknee::deck::arc $arc tt_025C_1v80 $points]
    set entry [entry_of $deck]
    spit $entry ""
    geknee::pool::reset_stats
    set again [first_point $deck]
    set stats [geknee::pool::stats]
    list [expr {$again eq $cold}] [dict get $stats runs] [string match "*$entry has no hash line*" [dict get $stats bad]]
} -output "*geknee: cache entry *.out has no hash line*" -match glob -result {1 1 1}

test pool-2.4 {an entry whose hash holds but whose output does not parse is moved aside and simulated again} -body {
    set deck [geknee::deck::arc $arc tt_025C_1v80 $points]
    set entry [entry_of $deck]
    set output "rise 0 1.0e-11\n"
    spit $entry "sha256 [geknee::pool::digest $output] deck [geknee::pool::key $deck]\n$output"
    geknee::pool::reset_stats
    set again [first_point $deck]
    set stats [geknee::pool::stats]
    list [expr {$again eq $cold}] [dict get $stats runs] [string match "*$entry does not parse*" [dict get $stats bad]]
} -output "*geknee: cache entry *.out does not parse*" -match glob -result {1 1 1}

test pool-2.5 {an output that ngspice ends with exit 0 but that lacks a point is never cached} -body {
    set deck [lindex $small 0]
    file delete [entry_of $deck]
    geknee::pool::reset_stats
    set first [lindex [geknee::pool::run_each [list $deck] {{wants b}}] 0]
    set second [lindex [geknee::pool::run_each [list $deck] {{wants b}}] 0]
    list [dict get $first status] [dict get $second status] [dict get [geknee::pool::stats] runs] \
        [file exists [entry_of $deck]] [string match "no 'done b' line*" [dict get $first message]]
} -result {failed failed 2 0 1}

# Start a child process that runs one deck on the shared cache and prints its values
proc child {script deck points start} {
    set file [file join $::scratch child.tcl]
    spit $file $script
    return [open [list | [info nameofexecutable] $file $::root $::cache [file join $::scratch run] \
        $deck $points $start 2>@1] r]
}
set child_script {
    lassign $argv root cache run deck points start
    lappend auto_path [file join $root lib]
    package require geknee
    geknee::pool::configure -cache $cache -rundir $run -jobs 1
    after [expr {max(0, $start - [clock milliseconds])}]
    set check [list geknee::measure::complete_arc $points negative_unate 1.0 child]
    if {[catch {lindex [geknee::pool::run [list $deck] [list $check]] 0} output]} {
        puts "failed: [lindex [split $output \n] 0]"
        exit 1
    }
    puts [dict get [geknee::measure::parse_arc $output $points negative_unate 1.0 child] values]
}

test pool-2.6 {two runs at once on one cache each get their own run folders and correct values} -body {
    # Start the second run 0.4 s into the first, whose six points take about a second
    set many {{0.01 0.0005} {0.1 0.0005} {1.5 0.0005} {0.01 0.01} {0.1 0.01} {1.5 0.01}}
    set deck [geknee::deck::arc $arc tt_025C_1v80 $many]
    file delete [entry_of $deck]
    puts "pool: two processes run one clkinv_8 deck at once"
    set start [expr {[clock milliseconds] + 1500}]
    set first [child $child_script $deck $many $start]
    set second [child $child_script $deck $many [expr {$start + 400}]]
    set outputs [list [string trim [read $first]] [string trim [read $second]]]
    set codes [list [catch {close $first}] [catch {close $second}]]
    geknee::pool::reset_stats
    set alone [values $deck $many]
    list $codes [expr {[lindex $outputs 0] eq $alone}] [expr {[lindex $outputs 1] eq $alone}] \
        [dict get [geknee::pool::stats] hits] [glob -nocomplain -tails -directory [file join $scratch run] *-w*]
} -result {{0 0} 1 1 1 {}}

test pool-2.7 {an entry that cannot be read is named, moved aside and simulated again} -body {
    set deck [geknee::deck::arc $arc tt_025C_1v80 $points]
    set entry [entry_of $deck]
    file delete $entry
    file mkdir $entry
    geknee::pool::reset_stats
    set again [first_point $deck]
    set stats [geknee::pool::stats]
    list [expr {$again eq $cold}] [dict get $stats runs] [file isfile $entry] \
        [string match "*$entry is a directory, not a file*" [dict get $stats bad]]
} -output "*geknee: cache entry *.out is a directory, not a file*" -match glob -result {1 1 1 1}

test pool-2.8 {the 100 C entry copied onto the 25 C deck's name is caught, named, moved aside and simulated again} -body {
    set deck [geknee::deck::arc $arc tt_025C_1v80 $points]
    set hot_deck [geknee::deck::arc $arc tt_100C_1v80 $points]
    file copy -force [entry_of $hot_deck] [entry_of $deck]
    geknee::pool::reset_stats
    set again [first_point $deck]
    set stats [geknee::pool::stats]
    list [expr {$again eq $cold}] [dict get $stats runs] \
        [string match "*[entry_of $deck] holds the output of deck [geknee::pool::key $hot_deck]*" [dict get $stats bad]]
} -output "*geknee: cache entry *.out holds the output of deck *" -match glob -result {1 1 1}

test pool-2.9 {an entry that is a named pipe is named and moved aside without being opened} -body {
    set deck [geknee::deck::arc $arc tt_025C_1v80 $points]
    set entry [entry_of $deck]
    file delete $entry
    exec mkfifo $entry
    geknee::pool::reset_stats
    set again [first_point $deck]
    list [expr {$again eq $cold}] [dict get [geknee::pool::stats] runs] [file isfile $entry]
} -output "*geknee: cache entry *.out is a fifo, not a file*" -match glob -result {1 1 1}

# Replace a pool step with one that fails, for the body of a test
proc failing {step body} {
    rename geknee::pool::$step geknee::pool::Saved
    proc geknee::pool::$step args {error "planted failure"}
    set code [catch {uplevel 1 $body} result]
    rename geknee::pool::$step ""
    rename geknee::pool::Saved geknee::pool::$step
    return -code $code $result
}

test pool-3.1 {a run that cannot be collected fails its deck, and the pool goes on to the next} -body {
    foreach deck $small {
        file delete [entry_of $deck]
    }
    failing store {
        set results [geknee::pool::run_each $small {{wants a} {wants b}}]
    }
    list [lmap result $results {dict get $result status}] \
        [string match "the run of deck * could not be collected: planted failure" [dict get [lindex $results 0] message]] \
        [file exists [entry_of [lindex $small 0]]] [glob -nocomplain -tails -directory [file join $scratch run] *-w*]
} -result {{failed failed} 1 0 {}}

test pool-3.2 {a deck that cannot start fails, and the pool goes on to the next} -body {
    failing launch {
        set results [geknee::pool::run_each $small {{wants a} {wants b}}]
    }
    list [lmap result $results {dict get $result status}] \
        [string match "deck * could not start in *: planted failure" [dict get [lindex $results 1] message]]
} -result {{failed failed} 1}

# Progress lines, with one worker so that decks end in queue order
set third "* c\nv1 a 0 1\nr1 a 0 3k\n.control\nop\necho done c\nquit\n.endc\n.end\n"
set broken "* broken deck\nxbad a b nosuchcell\n.end\n"

test pool-4.1 {a labelled batch prints one line as each deck ends, counting equal decks with their key} -setup {
    geknee::pool::configure -jobs 1
    foreach deck $small {
        file delete [entry_of $deck]
    }
} -body {
    set results [geknee::pool::run_each [list {*}$small {*}$small] {{wants a} {wants b} {wants a} {wants b}} \
        -label "test decks" -names {a b a2 b2} -points {3 5 3 5}]
    lmap result $results {dict get $result status}
} -cleanup {
    geknee::pool::configure -jobs 2
} -match glob -output "geknee: test decks: 2/4 decks, 6/16 points (a and 1 equal deck(s), *.* s)
geknee: test decks: 4/4 decks, 16/16 points (b and 1 equal deck(s), *.* s)
" -result {ok ok ok ok}

test pool-4.2 {cache hits are counted in one line when the batch starts} -body {
    geknee::pool::reset_stats
    geknee::pool::run_each [list {*}$small {*}$small] {{wants a} {wants b} {wants a} {wants b}} \
        -label "test decks" -names {a b a2 b2} -points {3 5 3 5}
    dict get [geknee::pool::stats] hits
} -output "geknee: test decks: 4/4 decks, 16/16 points from the cache\n" -result 4

test pool-4.3 {a batch of a hit, a run and a failed deck ends at its totals, naming the failure} -setup {
    geknee::pool::configure -jobs 1
    file delete [entry_of $third]
} -body {
    set results [geknee::pool::run_each [list [lindex $small 0] $third $broken] {{wants a} {wants c} list} \
        -label mix -names {a c broken} -points {3 4 2}]
    lmap result $results {dict get $result status}
} -cleanup {
    geknee::pool::configure -jobs 2
} -match glob -output "geknee: mix: 1/3 decks, 3/9 points from the cache
geknee: mix: 2/3 decks, 7/9 points (c, *.* s)
geknee: mix: 3/3 decks, 9/9 points (broken, failed, *.* s)
geknee: deck [string range [geknee::pool::key $broken] 0 11] failed, log *failed/[geknee::pool::key $broken].log: first ngspice error 'Error: unknown subckt: xbad a b nosuchcell'
" -result {ok ok failed}

test pool-4.4 {a deck that cannot start gets its line too, without a time} -setup {
    geknee::pool::configure -jobs 1
} -body {
    failing launch {
        geknee::pool::run_each [list $broken] {list} -label "no start" -names {broken} -points {7}
    }
} -cleanup {
    geknee::pool::configure -jobs 2
} -match glob -output "geknee: no start: 1/1 decks, 7/7 points (broken, failed)\n" -result *

test pool-4.5 {a label alone counts decks and names each by its key} -body {
    file delete [entry_of $third]
    geknee::pool::run_each [list $third] {{wants c}} -label alone
    return
} -match glob -output "geknee: alone: 1/1 decks (deck [string range [geknee::pool::key $third] 0 11], *.* s)\n"

test pool-4.6 {without a label the pool prints nothing, and both entry points take two arguments as before} -body {
    foreach deck $small {
        file delete [entry_of $deck]
    }
    list [llength [geknee::pool::run_each $small {{wants a} {wants b}}]] \
        [llength [geknee::pool::run $small {{wants a} {wants b}}]]
} -output "" -result {2 2}

test pool-4.7 {progress options that do not fit the batch are refused before any deck runs} -body {
    geknee::pool::reset_stats
    set refused {}
    foreach options {{-points {1 2 3}} {-names {a}} {-points {1 x}} {-points {1 -2}} {-speed 2} {-label}} {
        lappend refused [catch {geknee::pool::run_each $small {{wants a} {wants b}} {*}$options} message] $message
    }
    list $refused [dict get [geknee::pool::stats] runs]
} -result {{1 {2 deck(s) but 3 value(s) of -points} 1 {2 deck(s) but 1 value(s) of -names} 1 {-points takes whole numbers of 0 or more, not 'x'} 1 {-points takes whole numbers of 0 or more, not '-2'} 1 {unknown option -speed (known: -label, -names, -points)} 1 {option -label has no value}} 0}

test pool-4.8 {a progress line that cannot be printed leaves the pool going, and says so} -setup {
    geknee::pool::configure -jobs 1
    foreach deck $small {
        file delete [entry_of $deck]
    }
} -body {
    failing report_deck {
        set results [geknee::pool::run_each $small {{wants a} {wants b}} -label broken]
    }
    lmap result $results {dict get $result status}
} -cleanup {
    geknee::pool::configure -jobs 2
} -match glob -errorOutput "geknee: the progress line of deck * could not be printed: planted failure
geknee: the progress line of deck * could not be printed: planted failure
" -result {ok ok}

# Failed decks and the first ngspice error

# A deck whose control lines give a warning, an error and an unknown command
set bad_control "* bad control line\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet y = nosuch\[2\]\nfrobnicate 2\nquit\n.endc\n.end\n"

test pool-5.1 {a deck with a bad control line prints its log and first ngspice error once, passing over a warning} -body {
    set deck $bad_control
    file delete [entry_of $deck]
    set results [geknee::pool::run_each [list $deck $deck] {{wants a} {wants a}}]
    set result [lindex $results 0]
    set log [slurp [dict get $result log]]
    list [lmap result $results {dict get $result status}] [dict get $result error] \
        [string match "*frobnicate: no such command available in ngspice*Circuit: \* bad control line*" $log] \
        [file exists [entry_of $deck]]
} -match glob -output "geknee: deck [string range [geknee::pool::key $bad_control] 0 11] failed, log *run/failed/[geknee::pool::key $bad_control].log: first ngspice error 'Error: RHS \"nosuch?2?\" invalid'\n" \
  -result {{failed failed} {Error: RHS "nosuch?2?" invalid} 1 0}

test pool-5.2 {a deck whose check fails with nothing on stderr says that ngspice wrote no error} -body {
    set deck [lindex $small 1]
    file delete [entry_of $deck]
    dict get [lindex [geknee::pool::run_each [list $deck] {{wants a}}] 0] error
} -match glob -output "geknee: deck * failed, log *: ngspice wrote no error\n" -result {}

test pool-5.3 {the first error passes over warnings and notes, and takes a warning when nothing else is there} -body {
    list [geknee::pool::first_error "\nWarning: one\nNote: two\ncompose: too many args.\nError: three\n"] \
        [geknee::pool::first_error "  \nWarning from checkvalid: vector x\nWarning: two\n"] \
        [geknee::pool::first_error ""] [geknee::pool::first_error "Warnings are off\n"]
} -result {{compose: too many args.} {Warning from checkvalid: vector x} {} {Warnings are off}}

# Run folders left by stopped runs

test pool-6.1 {a run folder of a process that no longer runs is removed, and one of a process that runs is kept} -body {
    set run [file join $scratch run]
    set gone [exec [info nameofexecutable] << {puts [pid]}]
    set live [exec sleep 60 &]
    foreach folder [list $gone-w0 $gone-w1 $live-w0 [pid]-w3 failed] {
        file mkdir [file join $run $folder]
    }
    set removed [lmap folder [geknee::pool::sweep] {file tail $folder}]
    set left [lsort [glob -nocomplain -tails -directory $run *]]
    exec kill $live
    foreach folder [list $live-w0 [pid]-w3] {
        file delete -force [file join $run $folder]
    }
    list [expr {$removed eq [list $gone-w0 $gone-w1]}] [expr {$left eq [lsort [list $live-w0 [pid]-w3 failed]]}]
} -result {1 1}

removeDirectory pool_scratch
cleanupTests
