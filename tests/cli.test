# Command line suite

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

set scratch [makeDirectory cli_scratch]
set build [file join $scratch build]

proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Record a completed run in a run folder, naming the library in place when asked
proc complete_record {out {library ""}} {
    set lines [list "command\tbin/geknee characterise" "commit\tnone (test)" "tree\tunknown" \
        "state\tcomplete" "pid\t1"]
    if {$library ne ""} {
        lappend lines "library\t[lindex [exec sha256sum $library] 0]"
    }
    spit [file join $out run.tsv] [join $lines \n]\n
}

# Run a command in a child process; returns {status stdout stderr}
proc child {args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$args did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output [slurp $errors]]
}

# Run bin/geknee, optionally after a script that stands in for part of the package
proc geknee {args} {
    return [child [info nameofexecutable] [file join $::root bin geknee] {*}$args]
}
proc geknee_with {script args} {
    return [geknee_under {} $script {*}$args]
}
proc geknee_under {prefix script args} {
    set file [file join $::scratch stand_in.tcl]
    spit $file "lappend auto_path [list [file join $::root lib]]
package require geknee
$script
exit \[geknee::cli::main \$argv\]
"
    return [child {*}$prefix [info nameofexecutable] $file {*}$args]
}

# Judge an error: exit status, stderr lines, prefix, no stack trace, then the line
proc one_line {result} {
    lassign $result status output errors
    set lines [split [string trimright $errors \n] \n]
    list $status [llength $lines] [string match "geknee: *" [lindex $lines 0]] \
        [string match "*while executing*" $errors] [lindex $lines 0]
}

# Run with an environment variable set or cleared
proc with_env {name value body} {
    set saved [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
    if {$value eq "-unset"} {
        unset -nocomplain ::env($name)
    } else {
        set ::env($name) $value
    }
    set code [catch {uplevel 1 $body} result]
    if {[llength $saved]} {
        set ::env($name) [lindex $saved 0]
    } else {
        unset -nocomplain ::env($name)
    }
    return -code $code $result
}

# Usage errors

test cli-1.1 {an unknown command is one line with exit 1} -body {
    one_line [geknee frobnicate]
} -result {1 1 1 0 {geknee: unknown command 'frobnicate'; run geknee help for the usage}}

test cli-1.2 {no command at all is one line with exit 1} -body {
    one_line [geknee]
} -result {1 1 1 0 {geknee: no command given; run geknee help for the usage}}

test cli-1.3 {an unknown option is one line with exit 1} -body {
    one_line [geknee characterise -speed 2 -build $build]
} -result {1 1 1 0 {geknee: unknown option '-speed' for characterise; run geknee help for the usage}}

test cli-1.4 {an option of another command is refused} -body {
    one_line [geknee merge -cells ci -build $build]
} -result {1 1 1 0 {geknee: unknown option '-cells' for merge; run geknee help for the usage}}

test cli-1.5 {an option without a value is one line, at the end or before another option} -body {
    list [one_line [geknee characterise -build $build -corner]] \
        [one_line [geknee characterise -build $build -corner -profile ci]] \
        [one_line [geknee characterise -build $build -corner ""]]
} -result [lrepeat 3 {1 1 1 0 {geknee: CORNER (option -corner) of characterise needs a value; run geknee help for the usage}}]

test cli-1.6 {a job count that is not a number names JOBS} -body {
    one_line [geknee characterise -j x -build $build]
} -result {1 1 1 0 {geknee: JOBS (option -j) must be a whole number of 1 or more, not 'x'}}

test cli-1.7 {a job count of 0 or below names JOBS} -body {
    list [one_line [geknee characterise -j 0 -build $build]] [one_line [geknee characterise -j -3 -build $build]]
} -result {{1 1 1 0 {geknee: JOBS (option -j) must be a whole number of 1 or more, not '0'}} {1 1 1 0 {geknee: JOBS (option -j) must be a whole number of 1 or more, not '-3'}}}

test cli-1.19 {a job count above the cores that the process may use is refused as such, however large, and leading zeros are read as decimal} -body {
    set cores [geknee::cli::cores]
    set results {}
    foreach jobs [list [expr {$cores + 1}] 99999999999999999999 0[expr {$cores + 1}]] {
        lappend results [lindex [one_line [geknee characterise -cells sky130_fd_sc_hd__inv_1 -j $jobs -build $build]] 4]
    }
    lappend results [file exists $build]
    string map [list "the $cores core" "the CORES core" "not [expr {$cores + 1}]," "not MORE,"] $results
} -result {{geknee: JOBS (option -j) must be at most the CORES core(s) that this process may use, not MORE, since each worker runs one ngspice on one thread} {geknee: JOBS (option -j) must be at most the CORES core(s) that this process may use, not 99999999999999999999, since each worker runs one ngspice on one thread} {geknee: JOBS (option -j) must be at most the CORES core(s) that this process may use, not MORE, since each worker runs one ngspice on one thread} 0}

test cli-1.20 {an empty, padded or repeated arc key names ARCS in one line, before anything runs, and merge takes no -arcs} -body {
    set results {}
    foreach arcs {{a/A-Y,,b/A-Y} {a/A-Y, b/A-Y} {a/A-Y,a/A-Y}} {
        lappend results [lindex [one_line [geknee characterise -cells sky130_fd_sc_hd__inv_1 -arcs $arcs -build $build]] 4]
    }
    lappend results [lindex [one_line [geknee merge -arcs a/A-Y -build $build]] 4] [file exists $build]
} -result {{geknee: ARCS (option -arcs) holds an empty key in 'a/A-Y,,b/A-Y'; give arc keys separated by commas} {geknee: ARCS (option -arcs) holds the key ' b/A-Y', which starts or ends with a space} {geknee: ARCS (option -arcs) names an arc twice in 'a/A-Y,a/A-Y'} {geknee: unknown option '-arcs' for merge; run geknee help for the usage} 0}

test cli-1.8 {an unknown corner names CORNER and the known corners} -body {
    one_line [geknee characterise -corner ff_n40C_1v95 -build $build]
} -result {1 1 1 0 {geknee: CORNER (option -corner) must be one of tt_025C_1v80, tt_100C_1v80, not 'ff_n40C_1v95'}}

test cli-1.9 {an unknown profile names PROFILE and the known profiles} -body {
    one_line [geknee merge -profile quick -build $build]
} -result {1 1 1 0 {geknee: PROFILE (option -profile) must be one of ci, study, not 'quick'}}

test cli-1.10 {a name that is neither a cell list nor a cell names both and the known lists} -body {
    one_line [geknee characterise -cells nolist -build $build]
} -result {1 1 1 0 {geknee: CELLS (option -cells) must be a cell list (basic, ci, first) or a full cell name such as sky130_fd_sc_hd__inv_1, not 'nolist'}}

test cli-1.11 {a full cell name that the kit lacks is refused before anything runs} -body {
    set result [one_line [geknee characterise -cells sky130_fd_sc_hd__nocell_1 -build $build]]
    list {*}[lrange $result 0 3] [string match "geknee: CELLS (option -cells) must be a cell list (basic, ci, first) or a cell of the kit, not 'sky130_fd_sc_hd__nocell_1' (cell sky130_fd_sc_hd__nocell_1 not found in *)" [lindex $result 4]] \
        [file exists $build]
} -result {1 1 1 0 1 0}

test cli-1.12 {a cell listed twice is one line} -body {
    one_line [geknee characterise -cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_1} -build $build]
} -result {1 1 1 0 {geknee: cell sky130_fd_sc_hd__inv_1 is listed twice}}

test cli-1.13 {a cell list that shares a cell with another list is one line} -body {
    one_line [geknee characterise -cells {first ci} -build $build]
} -match glob -result {1 1 1 0 {geknee: cell sky130_fd_sc_hd__* is listed twice}}

test cli-1.14 {a stray word is one line} -body {
    one_line [geknee characterise stray -build $build]
} -result {1 1 1 0 {geknee: unexpected argument 'stray' for characterise; run geknee help for the usage}}

test cli-1.15 {a check with no name or an unknown name is one line} -body {
    list [one_line [geknee check]] [one_line [geknee check nothing]]
} -result {{1 1 1 0 {geknee: check needs a name (arcs, bands, centres, gates, mapping, misses, paths, unseen)}} {1 1 1 0 {geknee: unknown check 'nothing' (known: arcs, bands, centres, gates, mapping, misses, paths, unseen)}}}

test cli-1.16 {help prints the usage on stdout with exit 0} -body {
    lassign [geknee help] status output errors
    list $status [string match "usage: geknee characterise *\n*geknee merge *\n*geknee check arcs|bands|centres|gates|mapping|misses|paths|unseen *\n*geknee help" $output] $errors
} -result {0 1 {}}

test cli-1.17 {the study profile is refused by characterise and merge in one line, before anything runs} -body {
    set text "geknee: PROFILE (option -profile) study is not built yet (it stands on signoff/pending), so only ci can be characterised and merged"
    list [expr {[one_line [geknee characterise -profile study -cells sky130_fd_sc_hd__inv_1 -build $build]] eq [list 1 1 1 0 $text]}] \
        [expr {[one_line [geknee merge -profile study -build $build]] eq [list 1 1 1 0 $text]}] [file exists $build]
} -result {1 1 0}

# Leave a library and cell list as a completed run and merge leave them
proc earlier_run {} {
    set out [file join $::build ci lib tt_025C_1v80]
    foreach name {geknee_sky130_fd_sc_hd__tt_025C_1v80.lib cells.txt} {
        spit [file join $out $name] "left by an earlier run\n"
    }
    return $out
}

test cli-1.18 {a sequential cell, a tie cell and a decap are refused in one line that names the kind, before anything is removed} -body {
    set out [earlier_run]
    set results {}
    foreach cell {dfxtp_1 conb_1 decap_3} {
        lappend results [one_line [geknee characterise -cells sky130_fd_sc_hd__$cell -build $build]]
    }
    lappend results [file exists [file join $out geknee_sky130_fd_sc_hd__tt_025C_1v80.lib]] [file exists [file join $out cells.txt]] \
        [glob -nocomplain -tails -directory $build *]
    file delete -force $build
    set results
} -result {{1 1 1 0 {geknee: CELLS (option -cells) names sky130_fd_sc_hd__dfxtp_1, a sequential cell (its shipped Liberty group holds ff), which Geknee cannot characterise yet; it takes combinational cells with inputs and outputs}} {1 1 1 0 {geknee: CELLS (option -cells) names sky130_fd_sc_hd__conb_1, a tie cell with no input pin in the shipped Liberty, which Geknee cannot characterise yet; it takes combinational cells with inputs and outputs}} {1 1 1 0 {geknee: CELLS (option -cells) names sky130_fd_sc_hd__decap_3, a cell with no output (no signal port in the kit's netlist), such as a filler or decap, which Geknee cannot characterise yet; it takes combinational cells with inputs and outputs}} 1 1 ci}

# Errors raised in the library

test cli-2.1 {merge with no recorded run is one line, and makes no build folder} -body {
    list {*}[one_line [geknee merge -build $build]] [file exists $build]
} -match glob -result {1 1 1 0 {geknee: merge cannot run: no run is recorded in *cli_scratch/build/ci/lib/tt_025C_1v80 (run.tsv is missing); run geknee characterise first} 0}

test cli-2.2 {a check whose inputs are missing cannot run, in one line} -body {
    list [one_line [geknee check unseen -build $build]] [one_line [geknee check arcs -build $build]] \
        [one_line [geknee check paths -build $build]] \
        [one_line [geknee check gates -pending [file join $scratch none.txt]]] \
        [one_line [geknee check bands -build $build]] [one_line [geknee check misses -build $build]]
} -match glob -result {{1 1 1 0 {geknee: check unseen cannot run: */build/ci/lib/tt_025C_1v80/cells.txt is missing}} {1 1 1 0 {geknee: check arcs cannot run: */build/ci/lib/tt_025C_1v80/arcs.txt is missing}} {1 1 1 0 {geknee: check paths cannot run: */build/ci/lib/tt_025C_1v80/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib is missing}} {1 1 1 0 {geknee: check gates cannot run: */none.txt is missing}} {1 1 1 0 {geknee: check bands cannot run: */build/ci/lib/tt_025C_1v80/results.tsv is missing}} {1 1 1 0 {geknee: check misses cannot run: */build/ci/lib/tt_025C_1v80/misses.txt is missing}}}

test cli-2.3 {a kit folder without the kit is one line, before any deck runs} -body {
    set empty [file join $scratch empty_pdk]
    file mkdir $empty
    with_env PDK_ROOT $empty {
        set result [one_line [geknee characterise -cells sky130_fd_sc_hd__inv_1 -build $build]]
    }
    list $result [glob -nocomplain -directory $build *]
} -match glob -result {{1 1 1 0 {geknee: kit sky130A not found: */empty_pdk/sky130A is not a folder}} {}}

test cli-2.4 {an unset PDK_ROOT is one line} -body {
    with_env PDK_ROOT -unset {
        one_line [geknee characterise -build $build]
    }
} -result {1 1 1 0 {geknee: PDK_ROOT is not set, so kit sky130A cannot be found}}

test cli-2.5 {a kit that lacks a file is one line, for a run and for the timed-path check} -body {
    set partial [file join $scratch partial_pdk]
    file mkdir [file join $partial sky130A libs.ref sky130_fd_sc_hd spice]
    spit [file join $build ci lib tt_025C_1v80 geknee_sky130_fd_sc_hd__tt_025C_1v80.lib] "library (x) { }\n"
    complete_record [file join $build ci lib tt_025C_1v80] [file join $build ci lib tt_025C_1v80 geknee_sky130_fd_sc_hd__tt_025C_1v80.lib]
    with_env PDK_ROOT $partial {
        set results [list [one_line [geknee characterise -cells sky130_fd_sc_hd__inv_1 -build $build]] \
            [one_line [geknee check paths -build $build -pending [file join $root signoff pending]]]]
    }
    file delete -force $build
    set results
} -match glob -result {{1 1 1 0 {geknee: kit sky130A is missing its netlist file */partial_pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}} {1 1 1 0 {geknee: check paths cannot run: kit sky130A is missing its netlist file *}}}

test cli-2.6 {a library error of several lines is cut to its first, and the whole text is kept in a file} -body {
    set result [one_line [geknee_with {
        proc geknee::flow::characterise {args} {
            error "three decks failed:\nfirst\nsecond"
        }
    } characterise -cells sky130_fd_sc_hd__inv_1 -build $build]]
    set file [file join $build error.txt]
    list $result [string match "three decks failed:\nfirst\nsecond\n*" [slurp $file]]
} -match glob -result {{1 1 1 0 {geknee: three decks failed: (and 2 more line(s), all in *build/error.txt)}} 1}

test cli-2.7 {an error of Tcl itself is one line, and its stack goes to a file} -body {
    file delete [file join $build error.txt]
    set result [one_line [geknee_with {
        proc geknee::flow::characterise {args} {
            expr {1 / 0}
        }
    } characterise -cells sky130_fd_sc_hd__inv_1 -build $build]]
    list $result [string match {*(procedure "characterise" line *} [slurp [file join $build error.txt]]]
} -match glob -result {{1 1 1 0 {geknee: divide by zero (details in *build/error.txt)}} 1}

test cli-2.8 {an error of Tcl inside a check means that it cannot run, in one line} -body {
    one_line [geknee_with {
        proc geknee::check::gates_file {args} {
            expr {1 / 0}
        }
    } check gates -build $build]
} -match glob -result {1 1 1 0 {geknee: check gates cannot run: divide by zero (details in *build/error.txt)}}

test cli-2.9 {a check that runs and fails keeps its verdict and every listed failure} -body {
    set pending [file join $scratch gates_pending]
    spit $pending "tests:kit-1.1 listed miss\nunseen:ci:all worst 6%\nkitmedian:ci:tt worst 3%\n"
    lassign [geknee check gates -pending $pending] status output errors
    set lines [split [string trimright $errors \n] \n]
    list $status [llength $lines] [lindex $lines 0] [lindex $lines 1]
} -result {1 2 {geknee check gates: FAIL: row unseen:ci:all stands for the accuracy gate 'unseen', which fails CI when missed and is never pending} {row kitmedian:ci:tt stands for the accuracy gate 'kitmedian', which fails CI when missed and is never pending}}

test cli-2.10 {make passes JOBS and CELLS through, and each error is one geknee line} -body {
    set results {}
    foreach setting {JOBS=x CELLS=nolist CELLS= CORNER= PROFILE= JOBS=} {
        with_env MAKEFLAGS -unset {
            with_env MAKELEVEL -unset {
                lassign [child make -s -C $root characterise $setting] status output errors
            }
        }
        lappend results $status [lsearch -all -inline [split $errors \n] geknee:*]
    }
    set results
} -result {2 {{geknee: JOBS (option -j) must be a whole number of 1 or more, not 'x'}} 2 {{geknee: CELLS (option -cells) must be a cell list (basic, ci, first) or a full cell name such as sky130_fd_sc_hd__inv_1, not 'nolist'}} 2 {{geknee: CELLS (option -cells) of characterise needs a value; run geknee help for the usage}} 2 {{geknee: CORNER (option -corner) of characterise needs a value; run geknee help for the usage}} 2 {{geknee: PROFILE (option -profile) of characterise needs a value; run geknee help for the usage}} 2 {{geknee: JOBS (option -j) of characterise needs a value; run geknee help for the usage}}}

test cli-2.11 {a package that cannot load is one line} -body {
    set copy [file join $scratch copy]
    file mkdir [file join $copy bin] [file join $copy lib]
    file copy [file join $root bin geknee] [file join $copy bin geknee]
    set result [child [info nameofexecutable] [file join $copy bin geknee] help]
    list {*}[lrange [one_line $result] 0 3] [string match "geknee: cannot load the geknee package from *copy/lib: can't find package geknee" [lindex [one_line $result] 4]]
} -result {1 1 1 0 1}

test cli-2.12 {the misses and bands checks cannot run without the run's cell list} -body {
    set out [file join $scratch listless ci lib tt_025C_1v80]
    file mkdir $out
    spit [file join $out results.tsv] ""
    spit [file join $out arcs.txt] ""
    spit [file join $out misses.txt] ""
    list [one_line [geknee check bands -build [file join $scratch listless]]] \
        [one_line [geknee check misses -build [file join $scratch listless]]]
} -cleanup {
    file delete -force [file join $scratch listless]
} -match glob -result {{1 1 1 0 {geknee: check bands cannot run: */listless/ci/lib/tt_025C_1v80/cells.txt is missing}} {1 1 1 0 {geknee: check misses cannot run: */listless/ci/lib/tt_025C_1v80/cells.txt is missing}}}

test cli-2.13 {a merge refuses a garbled cell list in one line} -body {
    set out [file join $scratch garbled ci lib tt_025C_1v80]
    file mkdir $out
    spit [file join $out cells.txt] "sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1\n"
    spit [file join $out arcs.txt] "sky130_fd_sc_hd__inv_1/A-Y\twritten\n"
    complete_record $out
    one_line [geknee merge -build [file join $scratch garbled]]
} -cleanup {
    file delete -force [file join $scratch garbled]
} -match glob -result {1 1 1 0 {geknee: */garbled/ci/lib/tt_025C_1v80/cells.txt: unreadable line 'sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1' (one cell name a line)}}

# Last lines of a run

# Write a run folder of two cells, as a completed characterisation leaves it
source [file join $root tests cases liberty_cells.tcl]
proc fake_run {out statuses} {
    file mkdir [file join $out cells]
    geknee::liberty::write_cell [file join $out cells sky130_fd_sc_hd__xor2_1.lib] $::header \
        $::xor2_cell $::xor2_tables $::xor2_pincaps
    geknee::liberty::write_cell [file join $out cells sky130_fd_sc_hd__inv_1.lib] $::header \
        $::inv_cell $::inv_tables $::inv_pincaps
    geknee::flow::write_lines [file join $out cells.txt] {sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__inv_1}
    set keys {sky130_fd_sc_hd__xor2_1/A-X/!B sky130_fd_sc_hd__xor2_1/A-X/B sky130_fd_sc_hd__xor2_1/B-X/!A
        sky130_fd_sc_hd__xor2_1/B-X/A sky130_fd_sc_hd__inv_1/A-Y}
    geknee::flow::write_lines [file join $out arcs.txt] [lmap key $keys status $statuses {string cat $key \t $status}]
    complete_record $out
}

test cli-3.1 {merge ends with the arcs written, missed and failed of the run and the library's path} -body {
    set out [file join $build ci lib tt_025C_1v80]
    fake_run $out {written written written written written}
    spit [file join $out arcs.txt] "[slurp [file join $out arcs.txt]]sky130_fd_sc_hd__inv_1/B-Y\tmiss\n"
    lassign [geknee merge -build $build] status output errors
    list $status [lindex [split [string trim $output] \n] end] $errors
} -match glob -result {0 {geknee: 5 arc(s) written, 1 missed, 0 failed; library *build/ci/lib/tt_025C_1v80/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib} {}}

test cli-3.2 {merge fails in one line when the run's arc list is missing or garbled} -body {
    set out [file join $build ci lib tt_025C_1v80]
    fake_run $out {written written miss written written}
    spit [file join $out arcs.txt] "sky130_fd_sc_hd__inv_1/A-Y\tdone\n"
    set garbled [one_line [geknee merge -build $build]]
    file delete [file join $out arcs.txt]
    list $garbled [one_line [geknee merge -build $build]]
} -match glob -result {{1 1 1 0 {geknee: */arcs.txt: unreadable line 'sky130_fd_sc_hd__inv_1/A-Y	done'}} {1 1 1 0 {geknee: */arcs.txt is missing}}}

# Stand in for characterisation with a run that writes only its arc list
set characterise_stand_in {
    proc geknee::flow::characterise {cells corner profile {arcs {}}} {
        set out [geknee::flow::out_dir $profile $corner]
        file mkdir $out
        geknee::flow::write_lines [file join $out arcs.txt] [split $::env(GEKNEE_TEST_ARCS) ,]
        return [dict create arcs {} failed 0]
    }
}

test cli-3.3 {a characterisation with failed arcs ends by counting them and saying that no library was written} -body {
    set out [file join $build ci lib tt_025C_1v80]
    file delete [file join $out cells.txt]
    with_env GEKNEE_TEST_ARCS "a/A-Y\twritten,b/A-Y\tfailed,c/A-Y\tmiss,d/A-Y\tfailed" {
        set result [geknee_with $characterise_stand_in characterise -cells sky130_fd_sc_hd__inv_1 -build $build]
    }
    list {*}[one_line $result] [file exists [file join $out cells.txt]]
} -match glob -result {1 1 1 0 {geknee: 2 arc(s) failed to simulate or parse, so no library can be merged (1 written, 1 missed); the library of an earlier run stays at *build/ci/lib/tt_025C_1v80/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib, and the own checks refuse it} 0}

test cli-3.4 {a characterisation ends with its arcs and the library that merge writes, and records commit and tree} -body {
    set out [file join $build ci lib tt_025C_1v80]
    with_env GEKNEE_TEST_ARCS "a/A-Y\twritten,c/A-Y\tmiss" {
        lassign [geknee_with $characterise_stand_in characterise -cells sky130_fd_sc_hd__inv_1 -build $build] \
            status output errors
    }
    set lines [split [string trim $output] \n]
    set record [dict create {*}[split [string map {\n \t} [string trim [slurp [file join $out run.tsv]]]] \t]]
    set origin [geknee::cli::provenance $root]
    list $status $errors [lindex $lines 0] [lindex $lines end] [slurp [file join $out cells.txt]] \
        [dict get $record commit] [dict get $record tree] \
        [expr {[dict get $origin commit] eq [exec git -C $root rev-parse HEAD]}] \
        [expr {[dict get $origin tree] eq ([exec git -C $root status --porcelain] eq "" ? "clean" : "modified")}]
} -match glob -result [list 0 {} "geknee: commit [dict get [geknee::cli::provenance $root] commit], tree [dict get [geknee::cli::provenance $root] tree]" \
    {geknee: 1 arc(s) written, 1 missed, 0 failed; geknee merge writes the library *build/ci/lib/tt_025C_1v80/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib} \
    "sky130_fd_sc_hd__inv_1\n" [dict get [geknee::cli::provenance $root] commit] [dict get [geknee::cli::provenance $root] tree] 1 1]

test cli-3.5 {a run records the cores that its affinity mask allows, leaves the library in place and removes stale run folders} -body {
    set out [file join $build ci lib tt_025C_1v80]
    spit [file join $out geknee_sky130_fd_sc_hd__tt_025C_1v80.lib] "library (x) \{\n  cell (\"a\") \{\n  \}\n  cell (\"b\") \{\n  \}\n  cell (\"c\") \{\n  \}\n\}\n"
    set gone [exec [info nameofexecutable] << {puts [pid]}]
    file mkdir [file join $build run $gone-w0]

    # Pin the run to the first core that this process may use
    regexp {:\s*(\d+)} [exec taskset -pc [pid]] -> first
    with_env GEKNEE_TEST_ARCS "a/A-Y\twritten" {
        lassign [geknee_under [list taskset -c $first] $characterise_stand_in characterise -cells sky130_fd_sc_hd__inv_1 -j 1 -build $build] \
            status output errors
    }
    set record [dict create {*}[split [string map {\n \t} [string trim [slurp [file join $out run.tsv]]]] \t]]
    set lines [split [string trim $output] \n]
    list $status $errors [dict get $record cores] [dict get $record state] \
        [geknee::cli::cell_count [file join $out geknee_sky130_fd_sc_hd__tt_025C_1v80.lib]] \
        [string match "geknee: removed the run folder */run/$gone-w0, whose process no longer runs" [lindex $lines 1]] \
        [file exists [file join $build run $gone-w0]] [lrange $lines 2 3]
} -result {0 {} 1 complete 3 1 0 {{geknee: steps: truth tables, first decks, band decks (2 rounds), index search, follow-up decks, centre decks (at most 3 rounds, each with promoted rows and columns and a new search), validation on the overlay, pin capacitance} {geknee: a batch of decks prints a line as each deck ends, so nothing is printed until its first deck ends}}}

test cli-3.6 {a missing nproc, or one that gives no count, fails in one line before anything is removed} -body {
    set out [earlier_run]
    set tools [file join $scratch tools]
    file mkdir $tools
    file link -symbolic [file join $tools ngspice] [auto_execok ngspice]
    set results {}
    with_env PATH $tools {
        lappend results [one_line [geknee characterise -cells sky130_fd_sc_hd__inv_1 -build $build]]
        spit [file join $tools nproc] "#!/bin/sh\necho 0\n"
        file attributes [file join $tools nproc] -permissions 0755
        lappend results [one_line [geknee characterise -cells sky130_fd_sc_hd__inv_1 -build $build]]
    }
    file delete -force $tools
    lappend results [file exists [file join $out cells.txt]]
} -result {{1 1 1 0 {geknee: nproc is not on the PATH, so the cores of the run cannot be recorded}} {1 1 1 0 {geknee: nproc gave '0', not a count of cores}} 1}

test cli-3.7 {OMP_NUM_THREADS, which nproc obeys, leaves the count of cores alone} -body {
    set alone [with_env OMP_NUM_THREADS -unset {exec nproc}]
    expr {[with_env OMP_NUM_THREADS 1 {geknee::cli::cores}] == $alone}
} -result 1

test cli-3.8 {merge says how many cells the library in place held and holds now} -body {
    file delete -force $build
    set out [file join $build ci lib tt_025C_1v80]
    fake_run $out {written written written written written}
    set results {}
    foreach step {none again ten} {
        if {$step eq "ten"} {
            spit [file join $out geknee_sky130_fd_sc_hd__tt_025C_1v80.lib] [string repeat "cell (x) \{\n\}\n" 10]
        }
        lassign [geknee merge -build $build] status output errors
        lappend results $status [lsearch -inline [split $output \n] "geknee: merged *"]
    }
    set results
} -result {0 {geknee: merged 2 cell(s) and 5 arc(s); there was no library before, and it holds 2 now} 0 {geknee: merged 2 cell(s) and 5 arc(s); the library held 2 cell(s) before and holds 2 now} 0 {geknee: merged 2 cell(s) and 5 arc(s); the library held 10 cell(s) before and holds 2 now}}

test cli-3.9 {merge refuses a garbled record of the run in one line, a phase line included} -body {
    file delete -force $build
    set out [file join $build ci lib tt_025C_1v80]
    fake_run $out {written written written written written}
    set good [slurp [file join $out run.tsv]]
    set results {}
    foreach damage [list "cores 2\n" "library_cells_before\t10\n" "cores\tbanana\n" "state\tdone\n" "tree\tclean\n" \
            "pid\t99999999999999999999\n" "phase candidates\t71 0 10224 1505.2\n" "phase Candidates\t71 0 10224 1505.2 1.0\n"] {
        spit [file join $out run.tsv] $good$damage
        lappend results [lindex [one_line [geknee merge -build $build]] 4]
    }
    spit [file join $out run.tsv] [string map [list "state\tcomplete\n" ""] $good]
    lappend results [lindex [one_line [geknee merge -build $build]] 4]
    string map [list $out OUT] $results
} -result {{geknee: merge cannot run: the record of the last run is damaged (OUT/run.tsv: unreadable line 'cores 2'); run geknee characterise again} {geknee: merge cannot run: the record of the last run is damaged (OUT/run.tsv: unreadable line 'library_cells_before	10'); run geknee characterise again} {geknee: merge cannot run: the record of the last run is damaged (OUT/run.tsv: cores is 'banana', which is not what a run records there); run geknee characterise again} {geknee: merge cannot run: the record of the last run is damaged (OUT/run.tsv: state is given twice); run geknee characterise again} {geknee: merge cannot run: the record of the last run is damaged (OUT/run.tsv: tree is given twice); run geknee characterise again} {geknee: merge cannot run: the record of the last run is damaged (OUT/run.tsv: pid is given twice); run geknee characterise again} {geknee: merge cannot run: the record of the last run is damaged (OUT/run.tsv: phase candidates is '71 0 10224 1505.2', which is not what a run records there); run geknee characterise again} {geknee: merge cannot run: the record of the last run is damaged (OUT/run.tsv: unreadable line 'phase Candidates	71 0 10224 1505.2 1.0'); run geknee characterise again} {geknee: merge cannot run: the record of the last run is damaged (OUT/run.tsv has no state line); run geknee characterise again}}

test cli-3.10 {merge refuses a run whose per-cell library is gone or whose cell list is cut, and keeps the earlier library} -body {
    file delete -force $build
    set out [file join $build ci lib tt_025C_1v80]
    set library [file join $out geknee_sky130_fd_sc_hd__tt_025C_1v80.lib]
    fake_run $out {written written written written written}
    spit $library "left by an earlier run\n"
    set results {}
    file delete [file join $out cells sky130_fd_sc_hd__inv_1.lib]
    lappend results [lindex [one_line [geknee merge -build $build]] 4]
    fake_run $out {written written written written written}
    spit [file join $out cells.txt] "sky130_fd_sc_hd__xor2_1\n"
    lappend results [lindex [one_line [geknee merge -build $build]] 4]
    spit [file join $out cells.txt] "sky130_fd_sc_hd__xor2_1\nsky130_fd_sc_hd__inv_1\nsky130_fd_sc_hd__buf_1\n"
    lappend results [lindex [one_line [geknee merge -build $build]] 4]
    lappend results [slurp $library] [glob -nocomplain -tails -directory $out *.new]
    string map [list $out OUT] $results
} -result {{geknee: merge cannot run: OUT/cells/sky130_fd_sc_hd__inv_1.lib is missing, while arcs.txt lists 1 written arc(s) of sky130_fd_sc_hd__inv_1} {geknee: merge cannot run: OUT/cells.txt leaves out sky130_fd_sc_hd__inv_1, of which arcs.txt lists 1 arc(s)} {geknee: merge cannot run: OUT/cells.txt names sky130_fd_sc_hd__buf_1, of which arcs.txt lists no arc} {left by an earlier run
} {}}

test cli-3.11 {merge fails when the merged library lacks a written arc or holds one that was not written, and keeps the earlier library} -body {
    file delete -force $build
    set out [file join $build ci lib tt_025C_1v80]
    set library [file join $out geknee_sky130_fd_sc_hd__tt_025C_1v80.lib]
    set results {}
    foreach statuses {{written written written written written} {written written written miss written}} extra {1 0} {
        fake_run $out $statuses
        if {$extra} {
            spit [file join $out arcs.txt] "[slurp [file join $out arcs.txt]]sky130_fd_sc_hd__inv_1/B-Y\twritten\n"
        }
        spit $library "left by an earlier run\n"
        lappend results [lindex [one_line [geknee merge -build $build]] 4] [slurp $library] \
            [glob -nocomplain -tails -directory $out *.new]
    }
    string map [list $out OUT] $results
} -result {{geknee: merge failed: the merged library lacks 1 of the 6 written arc(s) of the run, the first sky130_fd_sc_hd__inv_1/B-Y; the earlier library stays at OUT/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib} {left by an earlier run
} {} {geknee: merge failed: the merged library holds 1 arc(s) that the run did not write, the first sky130_fd_sc_hd__xor2_1/B-X/A; the earlier library stays at OUT/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib} {left by an earlier run
} {}}

test cli-3.12 {a second run in the same build folder is refused in one line that names the first, and a stale or garbled lock is handled} -body {
    file delete -force $build
    file mkdir $build
    # Start the holder from a shell that leaves it, so that it is never a zombie of this process
    set holder [exec sh -c {sleep 60 > /dev/null 2>&1 & echo $!}]
    spit [file join $build lock] "pid\t$holder\ncommand\tbin/geknee characterise -cells ci\nstarted\t2026-12-21 09:00 UTC\n"
    set results [list [lindex [one_line [geknee characterise -cells sky130_fd_sc_hd__inv_1 -j 1 -build $build]] 4] \
        [lindex [one_line [geknee merge -build $build]] 4]]
    exec kill $holder
    for {set wait 0} {$wait < 100 && [geknee::pool::running $holder]} {incr wait} {
        after 20
    }
    with_env GEKNEE_TEST_ARCS "a/A-Y\twritten" {
        lassign [geknee_with $characterise_stand_in characterise -cells sky130_fd_sc_hd__inv_1 -j 1 -build $build] status output
    }
    lappend results $status [lindex [split $output \n] 0] [file exists [file join $build lock]]
    spit [file join $build lock] "garbled\n"
    lappend results [lindex [one_line [geknee merge -build $build]] 4]
    file delete [file join $build lock]
    string map [list $build BUILD $holder PID] $results
} -result {{geknee: BUILD is in use by the run of pid PID, started 2026-12-21 09:00 UTC (bin/geknee characterise -cells ci); wait for it to end or give this run another -build folder} {geknee: BUILD is in use by the run of pid PID, started 2026-12-21 09:00 UTC (bin/geknee characterise -cells ci); wait for it to end or give this run another -build folder} 0 {geknee: took over the lock of BUILD from pid PID, whose process no longer runs} 0 {geknee: the lock BUILD/lock is unreadable; remove it if no run uses BUILD}}

test cli-3.13 {a run that fails or stops keeps the earlier library and says so, and the own checks refuse that library} -body {
    file delete -force $build
    set out [file join $build ci lib tt_025C_1v80]
    set library [file join $out geknee_sky130_fd_sc_hd__tt_025C_1v80.lib]
    fake_run $out {written written written written written}
    lassign [geknee merge -build $build] merged
    set before [slurp $library]
    set results [list $merged [lindex [split [lindex [geknee check arcs -build $build] 1] \n] 0]]

    # Fail a run partway
    lappend results [one_line [geknee_with {
        proc geknee::flow::characterise {args} {
            error "a deck failed"
        }
    } characterise -cells sky130_fd_sc_hd__inv_1 -j 1 -build $build]]
    lappend results [expr {[slurp $library] eq $before}] [lindex [one_line [geknee check arcs -build $build]] 4] \
        [lindex [one_line [geknee merge -build $build]] 4]

    # Leave a record of a run whose process is gone, as a stopped run does
    set gone [exec [info nameofexecutable] << {puts [pid]}]
    set run [geknee::cli::read_record [file join $out run.tsv]]
    geknee::cli::write_record [file join $out run.tsv] [dict merge $run [dict create state running pid $gone]]
    lappend results [lindex [one_line [geknee check unseen -build $build]] 4]

    # Complete a run without merging it, then merge and change the library
    fake_run $out {written written written written written}
    lappend results [lindex [one_line [geknee check arcs -build $build]] 4]
    geknee merge -build $build
    spit $library "[slurp $library]\n"
    lappend results [lindex [one_line [geknee check unseen -build $build]] 4]
    string map [list $out OUT] $results
} -match glob -result {0 {geknee check arcs: PASS: *} {1 1 1 0 {geknee: a deck failed; the library of an earlier run stays at OUT/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib, and the own checks refuse it}} 1 {geknee: check arcs cannot run: the last run in OUT failed, so its results are incomplete; run geknee characterise again} {geknee: merge cannot run: the last run in OUT failed, so its results are incomplete; run geknee characterise again} {geknee: check unseen cannot run: the last run in OUT (pid *) stopped before it ended, so its results are incomplete; run geknee characterise again} {geknee: check arcs cannot run: OUT/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib is not the last run's, which geknee merge has not merged yet} {geknee: check unseen cannot run: OUT/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib is not the library that the last run merged (SHA-256 *, recorded *)}}

test cli-3.14 {a run records the wall time that it took} -body {
    file delete -force $build
    set out [file join $build ci lib tt_025C_1v80]
    set start [clock milliseconds]
    with_env GEKNEE_TEST_ARCS "a/A-Y\twritten" {
        geknee_with "$characterise_stand_in
            rename geknee::flow::characterise geknee::flow::Characterise
            proc geknee::flow::characterise {args} {
                after 400
                geknee::flow::Characterise {*}\$args
            }" characterise -cells sky130_fd_sc_hd__inv_1 -j 1 -build $build
    }
    set took [expr {([clock milliseconds] - $start) / 1000.0}]
    set wall [dict get [geknee::cli::read_record [file join $out run.tsv]] wall_s]
    list [expr {$wall >= 0.4}] [expr {$wall <= $took}]
} -result {1 1}

test cli-3.15 {an sta that exits with an error or is killed is named in one line with its own last line, and its output is kept} -body {
    set tools [file join $scratch sta_tools]
    set log [file join $scratch sta.out]
    set results {}
    foreach ending {{exit 3} {kill -TERM $$}} {
        spit [file join $tools sta] "#!/bin/sh\necho 'Warning: first'\necho 'Error: last words'\n$ending\n"
        file attributes [file join $tools sta] -permissions 0755
        unset -nocomplain ::auto_execs(sta)
        with_env PATH $tools:$::env(PATH) {
            catch {geknee::run_sta script.tcl $log} message
        }
        lappend results $message [slurp $log]
    }
    unset -nocomplain ::auto_execs(sta)
    file delete -force $tools
    set results
} -result {{sta exited with status 3 on script.tcl: Error: last words} {Warning: first
Error: last words} {sta was killed by SIGTERM on script.tcl: Error: last words} {Warning: first
Error: last words}}

# Provenance

# Run git in a scratch checkout
proc scratch_git {folder args} {
    exec git -C $folder -c user.name=geknee -c user.email=geknee@localhost {*}$args 2>@1
}

test cli-4.1 {a clean checkout gives its commit and tree clean, and the run's own outputs under build keep it clean} -body {
    set checkout [file join $scratch checkout]
    file mkdir $checkout
    scratch_git $checkout init -q
    file copy [file join $root .gitignore] [file join $checkout .gitignore]
    spit [file join $checkout Makefile] "all:\n"
    scratch_git $checkout add .gitignore Makefile
    scratch_git $checkout commit -q -m "Add the files"
    set clean [geknee::cli::provenance $checkout]
    foreach file {ci/lib/tt_025C_1v80/run.tsv ci/lib/tt_025C_1v80/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib cache/x.out run/1-w0/deck.sp error.txt} {
        spit [file join $checkout build $file] "output\n"
    }
    set built [geknee::cli::provenance $checkout]
    list [expr {[dict get $clean commit] eq [scratch_git $checkout rev-parse HEAD]}] [dict get $clean tree] \
        [dict get $built tree]
} -result {1 clean clean}

test cli-4.2 {a changed or new file makes the tree modified} -body {
    spit [file join $checkout Makefile] "all:\n\ttrue\n"
    set changed [dict get [geknee::cli::provenance $checkout] tree]
    scratch_git $checkout checkout -q Makefile
    spit [file join $checkout notes.txt] "new\n"
    set added [dict get [geknee::cli::provenance $checkout] tree]
    file delete [file join $checkout notes.txt]
    list $changed $added [dict get [geknee::cli::provenance $checkout] tree]
} -result {modified modified clean}

test cli-4.3 {the project's own build folder is ignored by git} -body {
    lmap file {build/ci/lib/tt_025C_1v80/run.tsv build/cache/x.out build/error.txt} {
        expr {[catch {exec git -C $root check-ignore -q $file}] ? "tracked" : "ignored"}
    }
} -result {ignored ignored ignored}

test cli-4.4 {a folder that is not a checkout, or one inside another checkout, gives commit none with the reason} -body {
    # Take a folder outside any checkout, which the suite's own scratch folder need not be
    set plain [exec mktemp -d]
    set outside [geknee::cli::provenance $plain]
    file delete -force $plain
    set inside [geknee::cli::provenance [file join $checkout build]]
    list [dict get $outside tree] [string match "none ($plain is not a git checkout: fatal: *)" [dict get $outside commit]] \
        [dict get $inside tree] [string match "none (*build is not the top of a git checkout but its folder build/)" [dict get $inside commit]]
} -result {unknown 1 unknown 1}

test cli-4.5 {without git on the PATH the commit is none with the reason} -body {
    set empty [file join $scratch no_tools]
    file mkdir $empty
    unset -nocomplain ::auto_execs(git)
    with_env PATH $empty {
        set origin [geknee::cli::provenance $root]
    }
    unset -nocomplain ::auto_execs(git)
    set origin
} -result {commit {none (git is not on the PATH)} tree unknown}

test cli-4.6 {a checkout with no commit yet gives commit none and still its tree} -body {
    set fresh [file join $scratch fresh]
    file mkdir $fresh
    scratch_git $fresh init -q
    geknee::cli::provenance $fresh
} -result {commit {none (the checkout has no commit that HEAD names)} tree clean}

test cli-4.7 {a build folder inside the checkout is left out of the tree, unless git tracks a file in it} -body {
    spit [file join $checkout out b1 cache x.out] "output\n"
    set results [list [dict get [geknee::cli::provenance $checkout] tree] \
        [dict get [geknee::cli::provenance $checkout [file join $checkout out b1]] tree]]
    spit [file join $checkout out notes.txt] "new\n"
    lappend results [dict get [geknee::cli::provenance $checkout [file join $checkout out b1]] tree]
    file delete -force [file join $checkout out]
    spit [file join $checkout kept keep.txt] "kept\n"
    scratch_git $checkout add kept/keep.txt
    scratch_git $checkout commit -q -m "Add a kept file"
    spit [file join $checkout kept run.tsv] "output\n"
    lappend results [dict get [geknee::cli::provenance $checkout [file join $checkout kept]] tree] \
        [dict get [geknee::cli::provenance $checkout [file join $scratch elsewhere]] tree]
    file delete [file join $checkout kept run.tsv]
    lappend results [dict get [geknee::cli::provenance $checkout [file join $checkout kept]] tree]
} -result {modified clean modified modified modified clean}

# Kit median of sign-off's report

set median_build [file join $scratch median_build]
set median_library [file join $median_build ci lib tt_025C_1v80 geknee_sky130_fd_sc_hd__tt_025C_1v80.lib]
spit $median_library "library (\"median\") \{\n\}\n"
set median_hash [lindex [exec sha256sum $median_library] 0]
set median_report [file join $scratch median report.json]

# Write a sign-off report with one input and the given figures
proc median_report {path hash figures} {
    spit $::median_report "\{\"verdict\": \"OPEN\", \"figures\": \{$figures\}, \"inputs\": \{\"$path\": \"$hash\"\}\}"
}
proc kit_median {} {
    return [geknee kit-median -build $::median_build -report $::median_report]
}

test cli-5.1 {the kit median is printed with its bound and the report it came from} -body {
    median_report $median_library $median_hash {"kit_median_error_tt_plain_pct": 19.068146506500845}
    # Run alone, the suite's scratch folder lies below the working folder and is shown relative
    string map [list $scratch SCRATCH [geknee::flow::shown $scratch] SCRATCH] [kit_median]
} -result {0 {geknee: kit_median_error_tt_plain_pct = 19.07%, against the bound of 25% that signoff run judges (SCRATCH/median/report.json)} {}}

test cli-5.2 {a figure over the bound is printed with exit 0, because sign-off judges it} -body {
    median_report $median_library $median_hash {"kit_median_error_tt_plain_pct": 25.01}
    lrange [kit_median] 0 1
} -match glob -result {0 {geknee: kit_median_error_tt_plain_pct = 25.01%, against the bound of 25% *}}

test cli-5.3 {a missing report, a report of another or an earlier library, and a report without the figure fail in one line} -body {
    set outcome {}
    file delete $median_report
    lappend outcome [one_line [kit_median]]
    foreach case [list \
            [list [file join $median_build ci lib tt_100C_1v80 other.lib] $median_hash {"kit_median_error_tt_plain_pct": 19.07}] \
            [list $median_library [string repeat 0 64] {"kit_median_error_tt_plain_pct": 19.07}] \
            [list $median_library $median_hash {"kit_median_error_tt_median_pct": 19.07}] \
            [list $median_library $median_hash {"kit_median_error_tt_plain_pct": null}]] {
        median_report {*}$case
        lappend outcome [one_line [kit_median]]
    }
    spit $median_report "\{\"figures\": "
    set result [one_line [kit_median]]
    lappend outcome [lreplace $result 4 4 [regsub { \(.*\)$} [lindex $result 4] ""]]
    string map [list $scratch SCRATCH $median_hash HASH] $outcome
} -result {{1 1 1 0 {geknee: kit-median cannot read kit_median_error_tt_plain_pct: SCRATCH/median/report.json is missing: run signoff first}} {1 1 1 0 {geknee: kit-median cannot read kit_median_error_tt_plain_pct: SCRATCH/median/report.json did not judge SCRATCH/median_build/ci/lib/tt_025C_1v80/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib}} {1 1 1 0 {geknee: kit-median cannot read kit_median_error_tt_plain_pct: SCRATCH/median/report.json judged another SCRATCH/median_build/ci/lib/tt_025C_1v80/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib (SHA-256 0000000000000000000000000000000000000000000000000000000000000000, now HASH): run signoff again}} {1 1 1 0 {geknee: kit-median cannot read kit_median_error_tt_plain_pct: SCRATCH/median/report.json has no figure kit_median_error_tt_plain_pct}} {1 1 1 0 {geknee: kit-median cannot read kit_median_error_tt_plain_pct: SCRATCH/median/report.json has no figure kit_median_error_tt_plain_pct}} {1 1 1 0 {geknee: kit-median cannot read kit_median_error_tt_plain_pct: SCRATCH/median/report.json is not readable JSON}}}

test cli-5.4 {without -report the corner's own sign-off report is read, and a corner without a sign-off configuration or another build folder is refused} -body {
    list [string map [list $root ROOT] [lindex [one_line [geknee kit-median -corner tt_100C_1v80]] 4]] \
        [string map [list $root ROOT $scratch SCRATCH] [lindex [one_line [geknee kit-median -build $median_build]] 4]] \
        [geknee::check::signoff_report tt_025C_1v80] [catch {geknee::check::signoff_report nokit} message] $message
} -result [list "geknee: kit-median: corner tt_100C_1v80 has no sign-off configuration (signoff/hd_tt_100C.toml is missing; there is hd_tt_025C)" \
    "geknee: kit-median reads sign-off's report of the library in [geknee::flow::shown [file join $root build]], not of SCRATCH/median_build; give that library's report with -report FILE" \
    [file join $root build signoff hd_tt_025C report.json] 1 {corner nokit has no sign-off name}]

test cli-5.5 {make prints the kit median right after sign-off} -body {
    set text [slurp [file join $root Makefile]]
    regexp {\nsignoff: merge\n\t\$\(STAGE\) signoff signoff run signoff/hd_tt_025C\.toml\n\t\$\(STAGE\) kit-median \$\(TCLSH\) bin/geknee kit-median -corner tt_025C_1v80 -profile ci\n} $text
} -result 1

removeDirectory cli_scratch
cleanupTests
