# Off-grid dcalc check tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

source [file join $root sta dcalc_check.tcl]
source [file join $root tests cases liberty_cells.tcl]
set case [file join $root tests cases liberty_dcalc.lib]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] geknee_dcalc_test_[pid]]
file delete -force $work
file mkdir $work

proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Run the check as a script and return its exit code and output
proc check {script library args} {
    set saved {}
    foreach {name value} [list TMPDIR $::work {*}$args] {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set code [catch {exec [info nameofexecutable] $script $library 2>@1} output options]
    foreach {name value} [list TMPDIR $::work {*}$args] {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $status 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Shift every Table value line of the numbered points by an amount
proc shift {output shifts} {
    set lines {}
    set point 0
    foreach line [split $output \n] {
        regexp {^@@ point (\d+)$} $line -> point
        if {[dict exists $shifts $point] && [regexp {^Table value = (\S+)$} $line -> value]} {
            set line [format "Table value = %.8f" [expr {$value + [dict get $shifts $point]}]]
        }
        lappend lines $line
    }
    join $lines \n
}

# Run OpenSTA once on the hand-made case for the canned-output tests
set check_script [file join $root sta dcalc_check.tcl]
set library [geknee::liberty::read $case]
set plan [lindex [geknee::dcalc::plan $library] 0]
spit [file join $work case.v] [geknee::dcalc::netlist $plan]
spit [file join $work case.tcl] [geknee::dcalc::script $plan $case [file join $work case.v]]
set output [geknee::run_sta [file join $work case.tcl]]

# Check whole runs
test dcalc-1.1 {hand-made library passes} -body {
    lassign [check $check_script $case] code text
    list $code [regexp {dcalc: sky130_fd_sc_hd__mux2i_1, 4 arcs, 64 values} $text] \
        [regexp {\ndcalc: PASS 64 values on 4 arcs agree within 1e-06 ns} $text]
} -result {0 1 1}

test dcalc-1.2 {written and merged library passes} -body {
    set cells [file join $work cells]
    geknee::liberty::write_cell [file join $cells xor2.lib] $header $xor2_cell $xor2_tables $xor2_pincaps
    geknee::liberty::write_cell [file join $cells inv.lib] $header $inv_cell $inv_tables $inv_pincaps
    geknee::liberty::merge [file join $work merged.lib] [list [file join $cells xor2.lib] [file join $cells inv.lib]]
    lassign [check $check_script [file join $work merged.lib]] code text
    list $code [regexp {\ndcalc: PASS 80 values on 5 arcs} $text]
} -result {0 1}

test dcalc-1.3 {template with swapped variables fails} -body {
    set text [slurp $case]
    set old "lu_table_template (\"a0_high\") \{\n        variable_1 : input_net_transition ;\n        variable_2 : total_output_net_capacitance ;"
    set new "lu_table_template (\"a0_high\") \{\n        variable_1 : total_output_net_capacitance ;\n        variable_2 : input_net_transition ;"
    if {[string first $old $text] < 0} {
        error "template a0_high not found in the case"
    }
    spit [file join $work swapped.lib] [string map [list $old $new] $text]
    lassign [check $check_script [file join $work swapped.lib]] code text
    list $code [regexp {dcalc: FAIL sky130_fd_sc_hd__mux2i_1 A0->Y when "A1&!S" at the inside point \([^)]*\) cell_rise: OpenSTA \S+ ns, Tcl \S+ ns, difference} $text] \
        [regexp {\ndcalc: FAIL 16 disagreements over 64 compared values, tolerance 1e-06 ns} $text]
} -result {1 1 1}

test dcalc-1.4 {interpolator with swapped indices fails} -body {
    set copy [file join $work tree]
    file mkdir $copy
    foreach folder {lib sta tests} {
        file copy [file join $root $folder] $copy
    }
    exec patch -s -d $copy -p1 < [file join $root tests faults swap_index.patch]
    lassign [check [file join $copy sta dcalc_check.tcl] $case] code text
    list $code [regexp {\ndcalc: FAIL \d+ disagreements over 64 compared values} $text]
} -result {1 1}

# Run the check with a PATH and arguments, keeping stdout and stderr apart; returns {code stdout stderr}
proc check_apart {path args} {
    set printed [file join $::work stdout.txt]
    set errors [file join $::work stderr.txt]
    set saved [array get ::env]
    set ::env(PATH) $path
    set ::env(TMPDIR) $::work
    set code [catch {exec [info nameofexecutable] $::check_script {*}$args > $printed 2> $errors}]
    array unset ::env TMPDIR
    array set ::env $saved
    list $code [slurp $printed] [slurp $errors]
}

# Put a stand-in sta first on the PATH
proc stand_in {name body} {
    set folder [file join $::work $name]
    file mkdir $folder
    spit [file join $folder sta] "#!/bin/sh\n$body\n"
    file attributes [file join $folder sta] -permissions 0755
    return $folder:$::env(PATH)
}

test dcalc-1.5 {without sta the check cannot run, in one line on stderr and no verdict} -body {
    file mkdir [file join $work empty]
    check_apart [file join $work empty] $case
} -result {1 {} {geknee: check dcalc cannot run: sta is not on the PATH
}}

test dcalc-1.6 {a missing library means that the check cannot run, in one line on stderr} -body {
    lassign [check_apart $env(PATH) [file join $work none.lib]] code printed errors
    list $code $printed [string match "geknee: check dcalc cannot run: *none.lib is missing\n" $errors]
} -result {1 {} 1}

test dcalc-1.7 {garbled library fails naming the line} -body {
    spit [file join $work garbled.lib] [string map {{area : 10.0096 ;} {area : 10.0096}} [slurp $case]]
    lassign [check $check_script [file join $work garbled.lib]] code text
    list $code [regexp {^dcalc: FAIL liberty: \S+garbled.lib:\d+: expected ";" after area} $text]
} -result {1 1}

test dcalc-1.8 {library in picoseconds fails} -body {
    spit [file join $work ps.lib] [string map {{time_unit : "1ns"} {time_unit : "1ps"}} [slurp $case]]
    lassign [check $check_script [file join $work ps.lib]] code text
    list $code [string trim $text]
} -result {1 {dcalc: FAIL time_unit must be 1ns}}

# Check the usage errors and the failures of sta, which give no verdict
test dcalc-1.9 {no argument means that the check cannot run} -body {
    check_apart $env(PATH)
} -result {1 {} {geknee: check dcalc cannot run: give it one library file, as in tclsh sta/dcalc_check.tcl LIBRARY, not 0 arguments
}}

test dcalc-1.10 {two arguments mean that the check cannot run} -body {
    check_apart $env(PATH) $case $case
} -result {1 {} {geknee: check dcalc cannot run: give it one library file, as in tclsh sta/dcalc_check.tcl LIBRARY, not 2 arguments
}}

test dcalc-1.11 {sta that exits with status 139 means that the check cannot run} -body {
    set path [stand_in sta_status "echo 'Segmentation fault'\nexit 139"]
    lassign [check_apart $path $case] code printed errors
    list $code [regexp {FAIL} $printed] [llength [split [string trim $errors] \n]] \
        [string match {geknee: check dcalc cannot run: sky130_fd_sc_hd__mux2i_1: sta exited with status 139 on *sky130_fd_sc_hd__mux2i_1.tcl: Segmentation fault (files kept in *)} [string trim $errors]]
} -result {1 0 1 1}

test dcalc-1.12 {sta killed by a signal means that the check cannot run} -body {
    set path [stand_in sta_killed "echo 'Segmentation fault (core dumped)'\nkill -SEGV \$\$"]
    lassign [check_apart $path $case] code printed errors
    list $code [regexp {FAIL} $printed] [llength [split [string trim $errors] \n]] \
        [string match {geknee: check dcalc cannot run: sky130_fd_sc_hd__mux2i_1: sta was killed by SIGSEGV on *sky130_fd_sc_hd__mux2i_1.tcl: Segmentation fault (core dumped) (files kept in *)} [string trim $errors]]
} -result {1 0 1 1}

test dcalc-1.13 {sta that prints garbage means that the check cannot run} -body {
    set path [stand_in sta_garbage "echo 'banana split'"]
    lassign [check_apart $path $case] code printed errors
    list $code [regexp {FAIL} $printed] [llength [split [string trim $errors] \n]] \
        [string match {geknee: check dcalc cannot run: sky130_fd_sc_hd__mux2i_1: unparsed line 1 before the first report: banana split (OpenSTA output in *sky130_fd_sc_hd__mux2i_1.out)} [string trim $errors]]
} -result {1 0 1 1}

test dcalc-1.14 {sta that prints nothing means that the check cannot run} -body {
    set path [stand_in sta_silent "exit 0"]
    lassign [check_apart $path $case] code printed errors
    list $code [regexp {FAIL} $printed] \
        [string match {geknee: check dcalc cannot run: sky130_fd_sc_hd__mux2i_1: OpenSTA printed nothing (OpenSTA output in *)} [string trim $errors]]
} -result {1 0 1}

# Check the judgement on canned OpenSTA output
test dcalc-2.1 {unaltered output agrees} -body {
    set result [geknee::dcalc::evaluate $plan $output]
    list [dict get $result compared] [llength [dict get $result failures]] [expr {[dict get $result worst] < 2e-7}]
} -result {64 0 1}

test dcalc-2.2 {table values 0.8e-6 ns off still agree} -body {
    set result [geknee::dcalc::evaluate $plan [shift $output {1 0.8e-6}]]
    llength [dict get $result failures]
} -result 0

test dcalc-2.3 {table values 1.2e-6 ns off disagree} -body {
    set result [geknee::dcalc::evaluate $plan [shift $output {1 1.2e-6}]]
    list [llength [dict get $result failures]] [lindex [dict get $result failures] 0]
} -match glob -result {4 {*A0->Y when "!A1&!S" at the inside point*cell_rise: OpenSTA * ns, Tcl * ns, difference 1.2e-06 ns}}

test dcalc-2.4 {worst difference is the larger one, given first} -body {
    set result [geknee::dcalc::evaluate $plan [shift $output {1 0.7e-6 2 0.5e-6}]]
    list [format %.1e [dict get $result worst]] [string match "*at the inside point*" [dict get $result worst_at]]
} -result {7.0e-07 1}

test dcalc-2.5 {worst difference is the larger one, given second} -body {
    set result [geknee::dcalc::evaluate $plan [shift $output {1 0.5e-6 2 0.7e-6}]]
    list [format %.1e [dict get $result worst]] [string match "*at the last point*" [dict get $result worst_at]]
} -result {7.0e-07 1}

test dcalc-2.6 {a warning line is unparsed and fails} -body {
    geknee::dcalc::evaluate $plan [string map {"@@ point 3\n" "@@ point 3\nWarning: something odd\n"} $output]
} -returnCodes error -match glob -result {unparsed line *: Warning: something odd}

test dcalc-2.7 {output without table values fails} -body {
    geknee::dcalc::evaluate $plan "@@ begin\n@@ done\n"
} -returnCodes error -result {no table values found for sky130_fd_sc_hd__mux2i_1}

test dcalc-2.8 {output that ends early fails} -body {
    geknee::dcalc::evaluate $plan [string range $output 0 [string first "@@ point 5" $output]-1]
} -returnCodes error -result {the OpenSTA output ends early}

test dcalc-2.9 {lines before the first report fail} -body {
    geknee::dcalc::evaluate $plan "Warning: liberty.lib line 3, unknown attribute\n$output"
} -returnCodes error -match glob -result {unparsed line 1 before the first report:*}

test dcalc-2.10 {no edge with the arc's state fails} -body {
    set result [geknee::dcalc::evaluate $plan [string map {"@@ edge A1*!S\n" "@@ edge A1*S\n"} $output]]
    list [llength [dict get $result failures]] [lindex [dict get $result failures] 0]
} -match glob -result {4 {*A0->Y when "A1&!S" at the inside point*0 OpenSTA edges match the when condition}}

test dcalc-2.11 {a missing point fails} -body {
    set start [string first "@@ point 2\n" $output]
    set end [string first "@@ point 3\n" $output]
    geknee::dcalc::evaluate $plan [string replace $output $start [expr {$end - 1}]]
} -returnCodes error -result {OpenSTA reported 15 of 16 points}

test dcalc-2.12 {empty output fails} -body {
    geknee::dcalc::evaluate $plan "\n"
} -returnCodes error -result {OpenSTA printed nothing}

# Check the side-input states
test dcalc-3.1 {conjunction in Liberty or OpenSTA form} -body {
    list [geknee::dcalc::Literals "A1&!S"] [geknee::dcalc::Literals "(A0*!A1)*S"] [geknee::dcalc::Literals ""]
} -result {{A1 1 S 0} {A0 1 A1 0 S 1} {}}

test dcalc-3.2 {disjunction cannot be tied} -body {
    geknee::dcalc::Literals "A|B"
} -returnCodes error -match glob -result {*not a conjunction*}

test dcalc-3.3 {contradiction cannot be tied} -body {
    geknee::dcalc::Literals "A&!A"
} -returnCodes error -match glob -result {*ties A both ways*}

test dcalc-3.4 {script ties and frees side inputs between arcs} -body {
    set lines {}
    foreach line [split [geknee::dcalc::script $plan case.lib case.v] \n] {
        if {[regexp {case_analysis} $line]} {
            lappend lines $line
        }
    }
    set lines
} -result {{set_case_analysis 0 [get_ports A1]} {set_case_analysis 0 [get_ports S]} {set_case_analysis 1 [get_ports A1]} {set_case_analysis 1 [get_ports A0]} {set_case_analysis 0 [get_ports A1]} {unset_case_analysis [get_ports S]} {set_case_analysis 0 [get_ports A0]} {set_case_analysis 1 [get_ports A1]}}

test dcalc-3.5 {points lie off the grid: inside, last interval, above, below} -body {
    list [geknee::dcalc::Points {0.01 0.2 1.0}] [geknee::dcalc::Points {0.02 0.8}] [geknee::dcalc::Points {0.1}]
} -result {{0.0803 0.664 1.16 0.005} {0.3086 0.4724 0.956 0.01} {0.137 0.071 0.19 0.05}}

file delete -force $work
cleanupTests
