# First-set report suite

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

set scratch [makeDirectory first_set_scratch]
set cases [file join $root tests cases first_set]
set run_folder [file join ci lib tt_025C_1v80]

# Run the generator; returns {status stdout stderr}
proc generate {build report output} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root reports first_set.tcl] \
            -build $build -signoff $report -output $output 2> $errors} text options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "the generator did not run: $text"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $text [geknee::pool::slurp $errors]]
}

# Judge a failure: exit status, stderr lines, prefix, no stack trace, then the line
proc one_line {result} {
    lassign $result status output errors
    set lines [split [string trimright $errors \n] \n]
    list $status [llength $lines] [string match "first set: *" [lindex $lines 0]] \
        [string match "*while executing*" $errors] [lindex $lines 0]
}

# Generate the report of the made-up run and return its lines
proc made_up_report {} {
    set output [file join $::scratch report.md]
    file delete $output
    lassign [generate $::cases [file join $::cases report.json] $output] status text errors
    if {$status != 0} {
        error "the made-up run gave exit $status: $errors"
    }
    return [split [geknee::pool::slurp $output] \n]
}

# Value column of a two-column row of the report
proc value {lines name} {
    set row [lsearch -inline -glob $lines "| $name |*"]
    if {$row eq ""} {
        error "the report has no row $name"
    }
    return [string trim [lindex [split $row |] 2]]
}

# Rows of the table under a heading, as lists of trimmed cells
proc section_rows {lines heading} {
    set start [lsearch -exact $lines "## $heading"]
    if {$start < 0} {
        error "the report has no section $heading"
    }
    set rows {}
    foreach line [lrange $lines $start+1 end] {
        if {[string match "## *" $line]} {
            break
        }
        if {[string match "| *" $line] && ![string match "|---*" $line]} {
            lappend rows [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    return $rows
}

# Copy the made-up run into the scratch folder to break one of its files
proc broken_copy {} {
    set copy [file join $::scratch broken]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::cases ci] [file join $copy ci]
    return [file join $copy $::run_folder]
}

proc spit {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Write sign-off's report of the copy's library, which lies elsewhere
proc copy_report {folder} {
    set library [file join $folder geknee_sky130_fd_sc_hd__tt_025C_1v80.lib]
    set report [file join $::scratch report_copy.json]
    spit $report "\{\"figures\": \{\"kit_median_error_tt_plain_pct\": 20.0\}, \"inputs\": \{\"$library\": \"[lindex [exec sha256sum $library] 0]\"\}\}"
    return $report
}

# Totals

test first_set-1.1 {the totals equal a hand count of the made-up run} -body {
    set lines [made_up_report]
    list [value $lines Arcs] [value $lines "Entries a table, summed over the written arcs"] \
        [value $lines "Kit median (kit_median_error_tt_plain_pct, sign-off)"]
} -result [list \
    "6, of which 5 written and 1 missed" \
    "200, against 245 for the shipped grid's 49" \
    "21.46%, against the bound of 25% for plain netlists"]
# Written entries: clkinv_8 9 x 10 = 90, nand2_1 5 x 4 = 20, mux2i_4 A0 4 x 6 = 24, fa_1 A-COUT
# 6 x 5 = 30 and CIN-SUM 6 x 6 = 36, so 200; mux2i_4 S (7 x 7) missed. Shipped: 5 x 49 = 245.

test first_set-1.2 {the miss is named with its error, and its arc row says that it was left out} -body {
    set lines [made_up_report]
    set miss {sky130_fd_sc_hd__mux2i_4/S-Y/!A0&A1}
    list [lsearch -inline -all -glob $lines "| $miss | 5.41% (2.17 ps)*"] \
        [lindex [lsearch -inline -index 0 -exact [section_rows $lines "Multi-stage arcs"] $miss] end]
} -result {{{| sky130_fd_sc_hd__mux2i_4/S-Y/!A0&A1 | 5.41% (2.17 ps) at 0.480 ns, 0.0213 pF on cell_fall |}} {missed, left out}}

test first_set-1.3 {the benchmarks equal a hand count over every cell's decks that ran} -body {
    section_rows [made_up_report] Benchmarks
} -result {{Cell {Decks run} {Decks from the cache} {Points run} {CPU time (s)} {Points per CPU-second}} {sky130_fd_sc_hd__clkinv_8 2 0 224 28 8.0} {sky130_fd_sc_hd__nand2_1 0 1 0 0 {none ran}} {sky130_fd_sc_hd__mux2i_4 3 0 428 54 7.9} {sky130_fd_sc_hd__fa_1 2 1 244 30 8.1} {{All cells} 7 2 896 112 8.0}}
# clkinv_8 200 + 24 points in 25 + 3 s; mux2i_4 208 + 12 + 208 in 30 + 2 + 22 s (7.93);
# fa_1 208 + 36 in 26 + 4 s (8.13); all 896 points in 112 s. Two decks came from the cache.

test first_set-1.4 {the run is named from its record} -body {
    set lines [made_up_report]
    lmap name {Command Date Commit Machine "ngspice runs" "Wall time of characterisation"} {value $lines $name}
} -result {{`bin/geknee characterise -corner tt_025C_1v80 -profile ci -cells ci -j 2`} {2026-12-20 09:00 UTC} {0123456 (tree clean)} {8 cores, 2 workers} {9, with 2 cache hits} {1234 s}}

test first_set-1.5 {no shipped-grid column is given} -body {
    set lines [made_up_report]
    list [llength [lsearch -all -glob $lines "*hipped grid worst*"]] [lindex [section_rows $lines "Single-stage arcs"] 0]
} -result {0 {Arc Entries Worst Median {Critical region (ns)} {Short bands} Centres {Centre rounds (decks)} Moved {Worst centre error} Library}}

test first_set-1.6 {the centre totals equal a hand count of the made-up run} -body {
    set lines [made_up_report]
    lmap name {"Centres simulated over all arcs" "Centre rounds over all arcs" "Centre decks run over all arcs"
               "Arcs that needed a second centre round" "Arcs that needed a third centre round" "Centres moved off the overlay"
               "Arcs whose entries changed after the first search"} {
        value $lines $name
    }
} -result {209 10 9 3 1 4 3}
# Centres 86 + 12 + 47 + 15 + 24 + 25 = 209, rounds 2 + 1 + 3 + 1 + 2 + 1 = 10 and decks 2 + 1 + 2 + 1 + 2 + 1 = 9,
# the missed mux2i_4 S arc included, whose third round ran no deck. Second round: clkinv_8, mux2i_4 S
# and fa_1 A-COUT; third: mux2i_4 S. Moved 1 + 2 + 1.
# Entries changed: clkinv_8 8x9 to 9x10, mux2i_4 S 6x6 to 7x7, fa_1 A-COUT 5x5 to 6x5.

test first_set-1.7 {each arc row gives its centres, centre rounds and decks, moves and worst centre error} -body {
    set lines [made_up_report]
    lmap row [concat [lrange [section_rows $lines "Single-stage arcs"] 1 end] [lrange [section_rows $lines "Multi-stage arcs"] 1 end]] {
        list [lindex $row 0] {*}[lrange $row 6 9]
    }
} -result {{sky130_fd_sc_hd__clkinv_8/A-Y 86 {2 (2)} 1 3.12%} {sky130_fd_sc_hd__nand2_1/A-Y 12 {1 (1)} 0 2.45%} {sky130_fd_sc_hd__mux2i_4/A0-Y/!S 15 {1 (1)} 0 1.98%} {sky130_fd_sc_hd__mux2i_4/S-Y/!A0&A1 47 {3 (2)} 2 3.95%} {sky130_fd_sc_hd__fa_1/A-COUT/!B&CIN 24 {2 (2)} 0 3.87%} {sky130_fd_sc_hd__fa_1/CIN-SUM/A&B 25 {1 (1)} 1 2.60%}}

# Stage classes

test first_set-2.1 {a single-stage and a multi-stage arc land in their own tables} -body {
    set lines [made_up_report]
    set single [lmap row [lrange [section_rows $lines "Single-stage arcs"] 1 end] {lindex $row 0}]
    set multi [lmap row [lrange [section_rows $lines "Multi-stage arcs"] 1 end] {lindex $row 0}]
    list [expr {"sky130_fd_sc_hd__clkinv_8/A-Y" in $single}] [expr {"sky130_fd_sc_hd__clkinv_8/A-Y" in $multi}] \
        [expr {"sky130_fd_sc_hd__fa_1/CIN-SUM/A&B" in $multi}] [expr {"sky130_fd_sc_hd__fa_1/CIN-SUM/A&B" in $single}] \
        [llength $single] [llength $multi]
} -result {1 0 1 0 3 3}

test first_set-2.2 {a run with no arc of a class says so under its heading} -body {
    set folder [broken_copy]

    # Drop the single-stage arcs and their decks
    set results [file join $folder results.tsv]
    set kept {}
    set dropped {}
    foreach line [split [string trim [geknee::pool::slurp $results]] \n] {
        if {[lindex [split $line \t] 2] eq "single"} {
            lappend dropped [lindex [split $line \t] 0]
        } else {
            lappend kept $line
        }
    }
    spit $results [join $kept \n]\n
    set decks [file join $folder decks.tsv]
    set kept [lmap line [split [string trim [geknee::pool::slurp $decks]] \n] {
        expr {[lindex [split $line \t] 0] in $dropped ? [continue] : $line}
    }]
    spit $decks [join $kept \n]\n

    set output [file join $::scratch class.md]
    lassign [generate [file join $::scratch broken] [copy_report $folder] $output] status
    set lines [split [geknee::pool::slurp $output] \n]
    list $status [llength $dropped] [lindex $lines [lsearch -exact $lines "## Single-stage arcs"]+2] \
        [llength [section_rows $lines "Multi-stage arcs"]] [value $lines Arcs]
} -result {0 3 {The run has no single-stage arc.} 4 {3, of which 2 written and 1 missed}}

test first_set-2.3 {an arc never judged at its centres keeps its dashes and drops out of the centre totals} -body {
    set folder [broken_copy]
    set results [file join $folder results.tsv]
    spit $results [string map [list "\t7x7\t5.41\t2.02\t-\t-\t0.0618452-1.5\t2\t1\t6x6\t47\t3\t2\t2\t3.95\t1" \
        "\t7x7\t5.41\t2.02\t-\t-\t0.0618452-1.5\t2\t1\t7x7\t0\t0\t0\t0\t-\t-"] [geknee::pool::slurp $results]]
    set output [file join $::scratch dashes.md]
    lassign [generate [file join $::scratch broken] [copy_report $folder] $output] status
    set lines [split [geknee::pool::slurp $output] \n]
    list $status [lrange [lsearch -inline -index 0 -exact [section_rows $lines "Multi-stage arcs"] {sky130_fd_sc_hd__mux2i_4/S-Y/!A0&A1}] 6 9] \
        {*}[lmap name {"Centres simulated over all arcs" "Centre rounds over all arcs" "Centre decks run over all arcs"
                       "Arcs that needed a second centre round" "Arcs that needed a third centre round" "Centres moved off the overlay"
                       "Arcs whose entries changed after the first search"} {
            value $lines $name
        }]
} -result {0 {0 {0 (0)} 0 -} 162 7 7 2 0 2 2}
# Without mux2i_4 S: centres 209 - 47, rounds 10 - 3, decks 9 - 2, moved 4 - 2, and only clkinv_8 and
# fa_1 A-COUT needed a second round or changed their entries.

# Inputs

test first_set-3.1 {each missing input file fails in one line and writes no report} -body {
    set outcome {}
    foreach name {results.tsv decks.tsv run.tsv misses.txt} {
        set folder [broken_copy]
        file delete [file join $folder $name]
        set output [file join $::scratch missing.md]
        file delete $output
        lappend outcome [one_line [generate [file join $::scratch broken] [file join $::cases report.json] $output]] \
            [file exists $output]
    }
    string map [list $::scratch SCRATCH] $outcome
} -result {{1 1 1 0 {first set: SCRATCH/broken/ci/lib/tt_025C_1v80/results.tsv is missing}} 0 {1 1 1 0 {first set: SCRATCH/broken/ci/lib/tt_025C_1v80/decks.tsv is missing}} 0 {1 1 1 0 {first set: SCRATCH/broken/ci/lib/tt_025C_1v80/run.tsv is missing}} 0 {1 1 1 0 {first set: SCRATCH/broken/ci/lib/tt_025C_1v80/misses.txt is missing}} 0}

test first_set-3.2 {each garbled input file fails in one line} -body {
    set edits {
        results.tsv {\tsingle\t} {\tsingel\t}
        results.tsv {\t9x10\t} {\t9x\t}
        results.tsv {\t9x10\t} {\t1x10\t}
        results.tsv {\t3.33\t} {\t3.33%\t}
        results.tsv {\t8\t0} {\t8}
        results.tsv {\t-\t-\t0.01-0.603168} {\t3.10\t-\t0.01-0.603168}
        results.tsv {\tcentre_met} {\tcentre_meet}
        results.tsv {\tcentres_moved\t} {\tmoved\t}
        results.tsv {\t8x9\t86\t} {\t8x\t86\t}
        results.tsv {\t8x9\t86\t} {\t8x9\teighty\t}
        results.tsv {\t86\t2\t2\t1\t} {\t86\t4\t2\t1\t}
        results.tsv {\t86\t2\t2\t1\t} {\t86\t2\tone\t1\t}
        results.tsv {\t86\t2\t2\t1\t} {\t86\t2\t3\t1\t}
        results.tsv {\t86\t2\t2\t1\t} {\t86\ttwo\t2\t1\t}
        results.tsv {\t3.12\t1} {\t3.12%\t1}
        results.tsv {\t3.12\t1} {\t3.1\t1}
        results.tsv {\t3.12\t1} {\t3.12\tyes}
        results.tsv {\t12\t1\t1\t0\t2.45\t1} {\t12\t1\t1\t0\t-\t1}
        results.tsv {\t12\t1\t1\t0\t2.45\t1} {\t12\t0\t0\t0\t2.45\t1}
        decks.tsv {\trun\t25.0} {\tran\t25.0}
        decks.tsv {\t25.0\t} {\t\t}
        decks.tsv {sky130_fd_sc_hd__nand2_1/A-Y\t} {sky130_fd_sc_hd__nand2_1/B-Y\t}
        run.tsv {jobs\t2} {jobs\ttwo}
        run.tsv {hits\t2} {hits 2}
        run.tsv {state\tcomplete} {state\tdone}
        misses.txt {\t5.41%} {\t5.14%}
        misses.txt {\t5.41%} { 5.41%}
        misses.txt {mux2i_4/S-Y} {mux2i_4/S-X}
    }
    set outcome {}
    foreach {name from to} $edits {
        set folder [broken_copy]
        set file [file join $folder $name]
        set text [geknee::pool::slurp $file]
        set changed [string map [list [subst -nocommands -novariables $from] [subst -nocommands -novariables $to]] $text]
        if {$changed eq $text} {
            error "the edit of $name from $from found nothing to change"
        }
        spit $file $changed
        lassign [one_line [generate [file join $::scratch broken] [file join $::cases report.json] \
            [file join $::scratch garbled.md]]] status lines prefix stack line
        lappend outcome [list $status $lines $prefix $stack [string match "first set: *$name*" $line]]
    }
    lsort -unique $outcome
} -result {{1 1 1 0 1}}

test first_set-3.3 {a decks file whose every deck came from the cache fails} -body {
    set folder [broken_copy]
    set decks [file join $folder decks.tsv]
    spit $decks [regsub -all {\trun\t[0-9.]+\t[0-9.]+} [geknee::pool::slurp $decks] "\tcache\t\t"]
    lindex [one_line [generate [file join $::scratch broken] [file join $::cases report.json] [file join $::scratch cached.md]]] 4
} -match glob -result {first set: */decks.tsv: no deck of the run ran ngspice, so no CPU time was measured; empty the cache (make clean-cache) and run again}

test first_set-3.4 {a sign-off report of another library, of an earlier library or of none fails} -body {
    set outcome {}
    foreach name {report_other.json report_earlier.json none.json} {
        set output [file join $::scratch refused.md]
        set result [one_line [generate $::cases [file join $::cases $name] $output]]
        lappend outcome [lrange $result 0 3] \
            [string map [list $::root ROOT] [regsub {^first set: \S+} [lindex $result 4] REPORT]] [file exists $output]
    }
    set outcome
} -result {{1 1 1 0} {REPORT did not judge ROOT/tests/cases/first_set/ci/lib/tt_025C_1v80/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib} 0 {1 1 1 0} {REPORT judged another ROOT/tests/cases/first_set/ci/lib/tt_025C_1v80/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib (SHA-256 0000000000000000000000000000000000000000000000000000000000000000, now 750ebd84276709ca7fd659279aa2762d8c2373065de464eeb787dbb40062d29c): run signoff again} 0 {1 1 1 0} {REPORT is missing: run signoff first} 0}

test first_set-3.5 {an unknown option is one line} -body {
    set errors [file join $::scratch stderr.txt]
    catch {exec [info nameofexecutable] [file join $::root reports first_set.tcl] -cells ci 2> $errors}
    geknee::pool::slurp $errors
} -result "first set: usage: tclsh reports/first_set.tcl ?-build DIR? ?-signoff REPORT.json? ?-output FILE.md?\n"

removeDirectory first_set_scratch
cleanupTests
