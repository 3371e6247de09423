# Mapping suite

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

set scratch [makeDirectory mapping_scratch]
set cases [file join $root tests cases]
set library [file join $cases mapping_cells.lib]
set library_name geknee_sky130_fd_sc_hd__tt_025C_1v80.lib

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
    return $file
}

# Map and time designs on a library in a fresh scratch folder; returns {status message}
proc run_check {library designs name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    set status [catch {geknee::mapping::check_files $library $designs $folder} message]
    return [list $status $message]
}

# Case design of this suite
proc case {name} {
    return [file join $::cases mapping_$name.v]
}

# Place a library where bin/geknee check mapping looks for it, with the record of a completed run that merged it
proc build_with {name library} {
    set build [file join $::scratch $name]
    file delete -force $build
    set folder [file join $build ci lib tt_025C_1v80]
    file mkdir $folder
    set record "command\tbin/geknee characterise -cells ci\ncommit\tnone\ntree\tclean\nstate\tcomplete\npid\t[pid]\n"
    if {$library ne ""} {
        file copy $library [file join $folder $::library_name]
        append record "library\t[geknee::pool::digest [geknee::pool::slurp_bytes $library]]\n"
    }
    spit [file join $folder run.tsv] $record
    return $build
}

# Run bin/geknee in a child process, with PATH given; returns {status stdout stderr}
proc geknee {path args} {
    set output [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec env PATH=$path [info nameofexecutable] [file join $::root bin geknee] {*}$args > $output 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "bin/geknee did not run: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status [string trimright [slurp $output] \n] [slurp $errors]]
}

# Write a stand-in for Yosys that prints a text and exits with a status
proc stand_in {name text status} {
    set folder [file join $::scratch $name]
    set file [spit [file join $folder yosys] "#!/bin/sh\ncat <<'END'\n$text\nEND\nexit $status\n"]
    file attributes $file -permissions 0755
    return $folder
}

# Within 1e-4 ns, the precision of the report
proc near {value entry} {
    expr {abs($value - $entry) <= 1e-4}
}

# Map the multiplexer once for the tests that edit a clean run's output
set sample [file join $scratch sample]
set sample_problems [lindex [geknee::mapping::design [file join $root tests cases mapping mux2.v] $library \
    [geknee::mapping::library_cells $library] $sample] 0]
foreach {name file} {sta_output sta.out yosys_log yosys.log} {
    set $name [expr {[file exists [file join $sample $file]] ? [slurp [file join $sample $file]] : ""}]
}

# Mapping on the made-up library

test mapping-1.1 {every design of the check maps and times on the made-up library} -body {
    run_check $library [geknee::mapping::designs] designs
} -match glob -result {0 {3 design(s) mapped and timed with no warning (adder4 *, mux2 *, parity8 * cells)}}

test mapping-1.2 {an inverter maps to one inv_1, whose arrival is the hand-interpolated cell_rise} -body {
    set folder [file join $scratch inverter]
    lassign [geknee::mapping::design [case inverter] $library [geknee::mapping::library_cells $library] $folder] \
        problems counts arrival

    # Interpolate cell_rise of inv_1 at 0.05 ns and 0.005 pF, where cell_fall gives 0.0377 ns
    set s [expr {(0.05 - 0.01) / (1.5 - 0.01)}]
    set c [expr {(0.005 - 0.0005) / (0.1 - 0.0005)}]
    set rise [expr {(1 - $s) * (1 - $c) * 0.0231 + (1 - $s) * $c * 0.6842 + $s * (1 - $c) * 0.1105 + $s * $c * 0.9127}]
    list $problems $counts [format %.4f $rise] [near $arrival $rise]
} -result {{} {sky130_fd_sc_hd__inv_1 1} 0.0555 1}

test mapping-1.3 {bin/geknee check mapping prints each design's cell counts and passes} -body {
    set build [build_with cli_pass $library]
    lassign [geknee $env(PATH) check mapping -build $build] status output errors
    set lines [split $output \n]
    list $status $errors [llength $lines] \
        [regexp {^geknee: mapping adder4: [0-9]+ cell\(s\) \((inv_1|nand2_1|nor2_1|buf_1) [0-9]+(, (inv_1|nand2_1|nor2_1|buf_1) [0-9]+)*\), arrival [0-9.]+ ns$} [lindex $lines 0]] \
        [string match "geknee check mapping: PASS: 3 design(s) *" [lindex $lines end]] \
        [file exists [file join $build ci mapping tt_025C_1v80 parity8 mapped.v]]
} -result {0 {} 4 1 1 1}

test mapping-1.4 {a library that takes an earlier one's place, with an older mtime, maps on its own cells} -body {
    # Drop nor2_1, which the adder uses on the full library
    set text [slurp $library]
    set start [string first {    cell ("sky130_fd_sc_hd__nor2_1")} $text]
    set end [string first {    cell ("sky130_fd_sc_hd__fa_1")} $text]
    set fewer [spit [file join $scratch fewer.lib] [string replace $text $start $end-1]]
    file mtime $fewer [expr {[file mtime $library] - 86400}]

    set adder [file join $root tests cases mapping adder4.v]
    set folder [file join $scratch same_place]
    set cells [geknee::mapping::library_cells $library]
    set first [lindex [geknee::mapping::design $adder $library $cells $folder] 1]
    lassign [geknee::mapping::design $adder $fewer [geknee::mapping::library_cells $fewer] $folder] problems counts
    list [dict exists $first sky130_fd_sc_hd__nor2_1] $problems [dict exists $counts sky130_fd_sc_hd__nor2_1] \
        [lsort [dict keys $counts]]
} -result {1 {} 0 {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}}

test mapping-1.5 {fa_1, whose two outputs ABC cannot map onto, is kept out without a warning} -body {
    list $sample_problems [regexp {sky130_fd_sc_hd__fa_1} [slurp [file join $sample mapped.v]]] \
        [regexp -nocase {warning} $yosys_log]
} -result {{} 0 0}

# Netlists that are not mapped onto the library

test mapping-2.1 {a flop that map.ys leaves as a Yosys internal cell fails} -body {
    run_check $library [list [case flop]] flop
} -result {1 {mapping_flop: 1 cell(s) $_DFF_P_ left unmapped}}

test mapping-2.2 {internal cells in a netlist fail, each by its type, and library cells pass} -body {
    set cells [geknee::mapping::library_cells $library]
    lassign [geknee::mapping::netlist_cells [file join $cases mapping_unmapped.json]] top counts
    list $top $counts [geknee::mapping::cell_problems $counts $cells] \
        [geknee::mapping::cell_problems {sky130_fd_sc_hd__nand2_1 2 sky130_fd_sc_hd__inv_1 1} $cells]
} -result {unmapped {{$_AND_} 2 sky130_fd_sc_hd__inv_1 1 {$lut} 1} {{2 cell(s) $_AND_ left unmapped} {1 cell(s) $lut left unmapped}} {}}

test mapping-2.3 {a cell that the library lacks fails, and OpenSTA is not run on it} -body {
    list {*}[run_check $library [list [case outside]] outside] \
        [file exists [file join $scratch outside mapping_outside sta.tcl]]
} -result {1 {mapping_outside: 1 cell(s) sky130_fd_sc_hd__and2_1, which is not a cell of the library} 0}

test mapping-2.4 {a netlist with no cell fails} -body {
    geknee::mapping::cell_problems {} {sky130_fd_sc_hd__inv_1}
} -result {{the mapped netlist holds no cell}}

test mapping-2.5 {a missing or garbled netlist fails} -body {
    set garbled [spit [file join $scratch garbled.json] "\{\"modules\": \[1, 2"]
    set other [spit [file join $scratch other.json] "{\"creator\": \"nothing\"}"]
    set tops [spit [file join $scratch tops.json] "{\"modules\": {\"a\": {\"attributes\": {}}, \"b\": {\"attributes\": {\"top\": \"0\"}}}}"]
    lmap file [list [file join $scratch none.json] $garbled $other $tops] {
        list [catch {geknee::mapping::netlist_cells $file} message] $message
    }
} -result {{1 {Yosys wrote no none.json}} {1 {garbled.json is not a Yosys netlist}} {1 {other.json is not a Yosys netlist}} {1 {tops.json marks 0 top modules, not one}}}

# OpenSTA's output

test mapping-3.1 {a library on which OpenSTA warns fails, while Yosys maps on it cleanly} -body {
    # Name a pin that nand2_1 lacks in its B arc
    set text [slurp $library]
    set start [string first {cell ("sky130_fd_sc_hd__nand2_1")} $text]
    set at [string first {related_pin : "B"} $text $start]
    set warning [spit [file join $scratch warning.lib] \
        [string replace $text $at [expr {$at + 16}] {related_pin : "C"}]]
    lassign [run_check $warning [list [file join $root tests cases mapping mux2.v]] warning] status message
    list $status [string match "*Warning*port C not found*" $message] \
        [regexp -nocase {warning} [slurp [file join $scratch warning mux2 yosys.log]]]
} -result {1 1 0}


test mapping-3.2 {the output of a clean run gives its arrival and slack} -body {
    lassign [geknee::mapping::sta_result $sta_output] problems arrival slack
    list $problems [expr {$arrival > 0}] [near [expr {$arrival + $slack}] 10.0]
} -result {{} 1 1}

test mapping-3.3 {a missing report section or an output that ends early fails} -body {
    set no_report [regsub {@@ report_checks\n.*@@ done} $sta_output "@@ report_checks\nNo paths found.\n@@ done"]
    set no_slack [regsub -line {^.*slack \(MET\)$} $sta_output ""]
    set early [string range $sta_output 0 [string first "@@ report_checks" $sta_output]-1]
    set no_setup [string map {"@@ check_setup\n" ""} $sta_output]
    lmap text [list $no_report $no_slack $early $no_setup ""] {
        lindex [geknee::mapping::sta_result $text] 0
    }
} -result {{{OpenSTA line 4 is unparsed: No paths found.} {report_checks gives no a startpoint} {report_checks gives no an endpoint} {report_checks gives no a data arrival time} {report_checks gives no a slack}} {{report_checks gives no a slack}} {{the OpenSTA output ends early, inside check_setup}} {{OpenSTA line 2 is unparsed: @@ report_checks} {the OpenSTA output ends early, before check_setup}} {{the OpenSTA output ends early, before its report}}}

test mapping-3.4 {a line of check_setup, a warning or an error inside the report, and a stray line fail} -body {
    set setup [string map {"@@ check_setup\n" "@@ check_setup\nThere are 2 unconstrained endpoints.\n"} $sta_output]
    set warned [string map {"@@ done" "Warning: 4 paths are clipped.\n@@ done"} $sta_output]
    set failed [string map {"@@ begin" "Error: mux2.v line 3, syntax error\n@@ begin"} $sta_output]
    set after "$sta_output\nextra\n"
    lmap text [list $setup $warned $failed $after] {
        lindex [geknee::mapping::sta_result $text] 0
    }
} -match glob -result {{{OpenSTA check_setup: There are 2 unconstrained endpoints.}} {{OpenSTA: Warning: 4 paths are clipped.}} {{OpenSTA: Error: mux2.v line 3, syntax error}} {{OpenSTA line * after the report: extra}}}

test mapping-3.5 {an arrival of 0 fails and one of 0.0001 ns passes} -body {
    set arrival [lindex [geknee::mapping::sta_result $sta_output] 1]
    lmap value {0.0000 0.0001} {
        set text [regsub -line "^(\\s*)${arrival}(\\s+data arrival time)$" $sta_output "\\1$value\\2"]
        lindex [geknee::mapping::sta_result $text] 0
    }
} -result {{{report_checks gives an arrival of 0.0000 ns through the mapped cells}} {}}

# Inputs that are missing or garbled

test mapping-4.1 {a missing library cannot run, in one line} -body {
    set build [build_with cli_missing ""]
    lassign [geknee $env(PATH) check mapping -build $build] status output errors
    list $status $output [string match "geknee: check mapping cannot run: */cli_missing/ci/lib/tt_025C_1v80/$library_name is missing" [string trim $errors]] \
        [llength [split [string trim $errors] \n]]
} -result {1 {} 1 1}

test mapping-4.2 {missing tools cannot run, in one line} -body {
    set build [build_with cli_tools $library]
    set tools [file join $scratch only_sha256sum]
    file mkdir $tools
    file link -symbolic [file join $tools sha256sum] [auto_execok sha256sum]
    set results {}
    foreach path [list $tools [file join $scratch nothing]] {
        lassign [geknee $path check mapping -build $build] status output errors
        lappend results $status $output [string map [list $build BUILD] $errors]
    }
    set results
} -result {1 {} {geknee: check mapping cannot run: yosys is not on the PATH
} 1 {} {geknee: check mapping cannot run: sha256sum is not on the PATH, so BUILD/ci/lib/tt_025C_1v80/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib cannot be held to the last run's record
}}

test mapping-4.3 {a garbled library fails} -body {
    set garbled [spit [file join $scratch garbled.lib] "library (\"x\") \{\n    cell (\"a\") \{\n"]
    lindex [run_check $garbled [geknee::mapping::designs] garbled_library] 0
} -result 1

test mapping-4.4 {a Yosys log without its later sections, or of garbage, fails} -body {
    set log $yosys_log
    set cut [string range $log 0 [string last "Printing statistics" $log]-1]
    list [geknee::mapping::yosys_problems $log] [geknee::mapping::yosys_problems $cut] \
        [geknee::mapping::yosys_problems "garbage\n"]
} -result {{} {{the Yosys log has no 'Printing statistics' section after the ones before it}} {{the Yosys log has no 'Executing ABC pass' section after the ones before it}}}

test mapping-4.5 {a warning of Yosys or ABC fails} -body {
    set log $yosys_log
    set warned [regsub {ABC RESULTS:} $log "ABC: Warning: The network is combinational.\nABC RESULTS:"]
    geknee::mapping::yosys_problems $warned
} -result {{Yosys: ABC: Warning: The network is combinational.}}

test mapping-4.6 {a Yosys that prints garbage and exits 0 fails the check} -body {
    set build [build_with cli_garbage $library]
    set path [stand_in garbage_yosys "garbage" 0]:$env(PATH)
    lassign [geknee $path check mapping -build $build] status output errors
    list $status [lindex [split $errors \n] 0] [lindex [split $errors \n] 1]
} -result {1 {geknee check mapping: FAIL: adder4: the Yosys log has no 'Executing ABC pass' section after the ones before it} {adder4: Yosys wrote no mapped.json}}

test mapping-4.7 {a Yosys that exits with an error fails the check with its ERROR line} -body {
    set build [build_with cli_error $library]
    set path [stand_in error_yosys "1. Executing ABC pass\nERROR: ABC: execution of command failed: return code 6." 1]:$env(PATH)
    lassign [geknee $path check mapping -build $build] status output errors
    list $status [lindex [split $errors \n] 0]
} -result {1 {geknee check mapping: FAIL: adder4: yosys exited with status 1: ERROR: ABC: execution of command failed: return code 6.}}

# Cells that ABC needs

# Write the made-up library without some cells, with some functions changed
proc library_without {name cells {functions {}}} {
    set text [slurp $::library]
    foreach cell $cells {
        set start [string first "    cell (\"$cell\")" $text]
        set end [string first "\n    cell (" $text $start+1]
        if {$end < 0} {
            set end [string last "\}" $text]
        } else {
            incr end
        }
        set text [string replace $text $start $end-1]
    }
    return [spit [file join $::scratch $name.lib] [string map $functions $text]]
}

# Read a library and name what it lacks; returns the status and the message
proc lacking {library} {
    list [catch {geknee::mapping::lacking [geknee::liberty::read $library]} message] $message
}

test mapping-5.1 {bin/geknee check mapping on a library without a buffer cannot run, in one line, before Yosys} -body {
    set build [build_with cli_no_buffer [library_without no_buffer sky130_fd_sc_hd__buf_1]]
    lassign [geknee $env(PATH) check mapping -build $build] status output errors
    list $status $output [string trim [string map [list $build BUILD] $errors]] [llength [split [string trim $errors] \n]] \
        [file exists [file join $build ci mapping]]
} -result {1 {} {geknee: check mapping cannot run: BUILD/ci/lib/tt_025C_1v80/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib has no buffer, which ABC needs to map onto it} 1 0}

test mapping-5.2 {a library without an inverter, without a two-input gate, or without both a buffer and an inverter cannot run} -body {
    lmap {name cells} {no_inverter sky130_fd_sc_hd__inv_1 no_gate {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}
                       no_single {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1}} {
        set status [catch {geknee::mapping::check_files [library_without $name $cells] [geknee::mapping::designs] \
            [file join $scratch $name]} message options]
        list $status [dict get $options -errorcode] [string map [list $scratch SCRATCH] $message] \
            [file exists [file join $scratch $name]]
    }
} -result {{1 {GEKNEE INPUT} {SCRATCH/no_inverter.lib has no inverter, which ABC needs to map onto it} 0} {1 {GEKNEE INPUT} {SCRATCH/no_gate.lib has no two-input AND, NAND, OR or NOR gate, which ABC needs to map onto it} 0} {1 {GEKNEE INPUT} {SCRATCH/no_single.lib has no buffer and no inverter, which ABC needs to map onto it} 0}}

test mapping-5.3 {one two-input gate of either kind is enough, and the whole library lacks nothing} -body {
    list [lacking [library_without only_nor sky130_fd_sc_hd__nand2_1]] \
        [lacking [library_without only_nand sky130_fd_sc_hd__nor2_1]] [lacking $library]
} -result {{0 {}} {0 {}} {0 {}}}

test mapping-5.4 {cells just short of a buffer or a two-input gate do not count} -body {
    # A buffer of two inputs, an inverter named as a buffer, a two-input XOR and an AND with one input inverted
    list [lacking [library_without two_input_buffer sky130_fd_sc_hd__buf_1 {{function : "!(A|B)" ;} {function : "A" ;}}]] \
        [lacking [library_without inverted_buffer {} {{function : "A" ;} {function : "!A" ;}}]] \
        [lacking [library_without xor_gate sky130_fd_sc_hd__nor2_1 {{function : "!(A&B)" ;} {function : "A^B" ;}}]] \
        [lacking [library_without and_not sky130_fd_sc_hd__nor2_1 {{function : "!(A&B)" ;} {function : "A&!B" ;}}]]
} -result {{0 buffer} {0 buffer} {0 {{two-input AND, NAND, OR or NOR gate}}} {0 {{two-input AND, NAND, OR or NOR gate}}}}

test mapping-5.5 {Liberty functions give their truth tables, with each operator and its precedence} -body {
    lmap {function inputs} {A A (!A) A A' A "!(A&B)" {A B} "(!A) | (!B)" {A B} "(!A&!B)" {A B} "A B" {A B}
                            "A*B" {A B} "A+B" {A B} "A^B" {A B} "A^B&A" {A B} "A&B^A" {A B} "!A|B'" {A B}
                            "(A|B)&1" {A B} "A|0" {A B} "A&!B" {B A}} {
        geknee::mapping::truth $function $inputs
    }
} -result {{0 1} {1 0} {1 0} {1 1 1 0} {1 1 1 0} {1 0 0 0} {0 0 0 1} {0 0 0 1} {0 1 1 1} {0 1 1 0} {0 0 1 0} {0 0 1 0} {1 1 1 0} {0 1 1 1} {0 0 1 1} {0 1 0 0}}

test mapping-5.6 {a garbled function fails, and a library with one fails the check} -body {
    set outcome [lmap function {"!(A|B" "A C" "A B)" "" "A &" "A||B"} {
        list [catch {geknee::mapping::truth $function {A B}} message] $message
    }]
    set garbled [library_without garbled_function {} {{function : "!(A&B)" ;} {function : "!(A&C)" ;}}]
    set status [catch {geknee::mapping::check_files $garbled [geknee::mapping::designs] [file join $scratch garbled_function]} message options]
    lappend outcome [list $status [dict get $options -errorcode] $message]
} -result {{1 {unreadable function '!(A|B': a bracket that is not closed}} {1 {unreadable function 'A C': 'C' is not an input of the cell}} {1 {unreadable function 'A B)': ')' where an operator or the end should be}} {1 {unreadable function '': it ends where an input should be}} {1 {unreadable function 'A &': it ends where an input should be}} {1 {unreadable function 'A||B': '|' where an input should be}} {1 NONE {cell sky130_fd_sc_hd__nand2_1: unreadable function '!(A&C)': 'C' is not an input of the cell}}}

removeDirectory mapping_scratch
cleanupTests
