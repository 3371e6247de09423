# Start-state report suite

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee
source [file join $root reports start_state_deck.tcl]

set scratch [makeDirectory start_state_scratch]
set mux {sky130_fd_sc_hd__mux2i_4/A1-Y/!A0&S}
set adder {sky130_fd_sc_hd__fa_1/A-COUT/!B&CIN}

proc say {text} {
    puts "start state: $text"
    flush stdout
}

# Run the generator with its output and build in the scratch folder; returns {status stdout stderr}
proc generate {args} {
    set errors [makeFile {} start_state_stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root reports start_state.tcl] \
            -build [file join $::scratch build] -output [file join $::scratch start_state.md] {*}$args 2> $errors} text options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "the generator did not run: $text"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $text [geknee::pool::slurp $errors]]
}

test start_state-1.1 {a bad option, a garbled number and an unknown cell or arc each fail with one line and write nothing} -body {
    set result {}
    foreach arguments {
        {-jobs 2} {-j} {-j two} {-j 0} {-arcs "\{"} {-arcs {}}
        {-arcs sky130_fd_sc_hd__nocell/A-Y} {-arcs sky130_fd_sc_hd__mux2i_4/A1-Y/A0&S}
        {-arcs {sky130_fd_sc_hd__mux2i_4/A1-Y/!A0&S sky130_fd_sc_hd__mux2i_4/A1-Y/!A0&S}}
    } {
        file delete [file join $scratch start_state.md]
        lassign [generate {*}$arguments] status text message
        set lines [split [string trimright $message \n] \n]
        lappend result [list $status [llength $lines] [string match "start state: *" [lindex $lines 0]] \
            [file exists [file join $scratch start_state.md]]]
    }
    lsort -unique $result
} -result {{1 1 1 0}}

test start_state-1.2 {an unknown cell and an unknown arc are named as such} -body {
    list [string match "*has no cell sky130_fd_sc_hd__nocell*" [lindex [generate -arcs sky130_fd_sc_hd__nocell/A-Y] 2]] \
        [string match "*A1-Y/A0&S is not an arc of the study*" [lindex [generate -arcs sky130_fd_sc_hd__mux2i_4/A1-Y/A0&S] 2]]
} -result {1 1}

# Parse a case output, changed by regsub pairs; returns {status values-or-message}
proc parse_case {changes {derate 1.0}} {
    set text [geknee::pool::slurp [file join $::root tests cases start_state_good.out]]
    foreach {pattern replacement} $changes {
        if {![regsub -line $pattern $text $replacement text]} {
            error "the case holds no line matching $pattern"
        }
    }
    list [catch {start_state::parse $text {dc 0.25 20} $derate case} result] $result
}

test start_state-2.1 {a complete output gives every start in ns, with the transition over the derate} -body {
    lassign [parse_case {}] status values
    lassign [parse_case {} 0.5] status_half half
    list $status [dict keys $values] \
        [lmap start {dc 0.25 20} {lmap value [dict get $values $start] {format %.6g $value}}] \
        $status_half [format %.6g [lindex [dict get $half 0.25] 1]]
} -result {0 {dc 0.25 20} {{0.05 0.06 1e-08} {0.04 0.05 0.0004} {0.045 0.055 2e-06}} 0 0.1}

test start_state-2.2 {a missing line fails and names its start} -body {
    parse_case {{^measured 1 .*$} {}}
} -result {1 {case: start 0.25 has no line}}

test start_state-2.3 {an empty measurement, as ngspice echoes a missing vector, fails} -body {
    lindex [parse_case {{^measured 1 4E-11 } {measured 1  }}] 0
} -result 1

test start_state-2.4 {a non-numeric or non-finite measurement fails} -body {
    list [lindex [parse_case {{^measured 2 4.5E-11} {measured 2 x}}] 0] \
        [lindex [parse_case {{^measured 2 4.5E-11 5.5E-11} {measured 2 4.5E-11 nan}}] 0] \
        [lindex [parse_case {{ 2E-06$} { inf}}] 0] \
        [lindex [parse_case {{ 2E-06$} { 2E-06 1}}] 0]
} -result {1 1 1 1}

test start_state-2.5 {an unsettled start, a repeated line and an unknown index fail} -body {
    list [parse_case {{^measured 0 .*$} {unsettled 0}}] \
        [parse_case {{^(measured 2 .*)$} "\\1\n\\1"}] \
        [lindex [parse_case {{^measured 2 } {measured 3 }}] 0] \
        [lindex [parse_case {{^measured 2 } {measured -1 }}] 0]
} -result {{1 {case: start dc did not settle within 2% of its rail}} {1 {case: start 20 has two lines}} 1 1}

test start_state-2.6 {a transition of 0 or below fails} -body {
    list [parse_case {{^measured 1 4E-11 5E-11} {measured 1 4E-11 0}}] \
        [lindex [parse_case {{^measured 1 4E-11 5E-11} {measured 1 4E-11 -5E-11}}] 0]
} -result {{1 {case: start 0.25 has a transition of 0 s}} 1}

test start_state-2.7 {an output just past 2% of VDD from its rail at the start fails, and one just inside passes} -body {
    list [lindex [parse_case {{ 0.0004$} { 0.0199}}] 0] \
        [lindex [parse_case {{ 0.0004$} { 0.02}}] 0] \
        [lindex [parse_case {{ 0.0004$} { 0.0201}}] 0] \
        [lindex [parse_case {{ 0.0004$} { -0.0001}}] 0]
} -result {0 1 1 1}

test start_state-2.8 {an empty output fails on every start} -body {
    list [catch {start_state::parse "" {dc 0.25 20} 1.0 case} message] [llength [split $message \n]]
} -result {1 3}

test start_state-2.9 {a derate of 0 or below is refused} -body {
    list [catch {start_state::parse "" {dc} 0 case}] [catch {start_state::parse "" {dc} -1 case}]
} -result {1 1}

test start_state-3.1 {the DC start agrees with the arc deck up to 0.2 ps, in both orders} -body {
    list [start_state::agree 0.05019 0.05] [start_state::agree 0.05 0.05019] \
        [start_state::agree 0.05021 0.05] [start_state::agree 0.05 0.05021]
} -result {1 1 0 0}

test start_state-3.2 {a table's value is the delay or the transition of its output edge} -body {
    set entry {0.07 0.05 0.001}
    list [start_state::pick cell_rise $entry] [start_state::pick fall_transition $entry] \
        [catch {start_state::pick hold_rise $entry}] \
        [start_state::input_edge negative_unate rise] [start_state::input_edge positive_unate rise] \
        [start_state::input_edge negative_unate fall] [catch {start_state::input_edge non_unate rise}]
} -result {0.07 0.05 1 fall rise rise 1}

# Arcs as cell analysis gives them, written out, so the deck text needs no simulation
set mux_arc [dict create cell sky130_fd_sc_hd__mux2i_4 output Y pin A1 side {A0 0 S 1} when !A0&S \
    sense negative_unate key $mux]
set adder_arc [dict create cell sky130_fd_sc_hd__fa_1 output COUT pin A side {B 0 CIN 1} when !B&CIN \
    sense positive_unate key $adder]

test start_state-4.1 {the deck measures the input edge that makes the named output edge} -body {
    set falling [start_state::deck $mux_arc tt_025C_1v80 {0.0572 0.00091} rise_transition {dc 0.25}]
    set rising [start_state::deck $adder_arc tt_025C_1v80 {0.01 0.0005} cell_rise {dc 0.25}]
    list [regexp -line {^let before = 1\.8\S*$} $falling] [regexp -line {^let after = 0$} $falling] \
        [regexp {trig v\(a1\) val=\$&vin_th fall=1 targ v\(y\) val=\$&vout_th rise=last} $falling] \
        [regexp {trig v\(y\) val=\$&slew_from rise=last targ v\(y\) val=\$&slew_to rise=last} $falling] \
        [regexp -line {^let slew_from = 1\.80 \* 0\.2$} $falling] \
        [regexp -line {^let before = 0$} $rising] \
        [regexp {trig v\(a\) val=\$&vin_th rise=1 targ v\(cout\) val=\$&vout_th rise=last} $rising] \
        [regexp -line {^cother_sum sum 0 0\.0005p$} $rising] [regexp -line {^vside_cin cin 0 1\.80?$} $rising]
} -result {1 1 1 1 1 1 1 1 1}

test start_state-4.2 {the deck carries the arc deck's option line, steps, ramp and load} -body {
    set deck [start_state::deck $mux_arc tt_025C_1v80 {0.0572 0.00091} rise_transition {dc 0.25 20}]
    set arc [geknee::deck::arc $mux_arc tt_025C_1v80 {{0.0572 0.00091}}]
    regexp -line {^\.option .*$} $arc option
    regexp -line {^    tran .*$} $arc tran
    list [expr {[string first $option\n $deck] >= 0}] [expr {[string first $tran\n $deck] >= 0}] \
        [regexp -line {^let ramp = 5\.72e-11 \* 1\.66667$} $deck] [regexp -line {^cload y 0 9\.1e-16$} $deck] \
        [regexp -line {^compose gaps values 0 2\.5e-10 2e-08$} $deck] [regexp -line {^compose opposite values 0 1 1$} $deck] \
        [string equal [lindex [split $deck \n] 0] "* Geknee start-state deck: sky130_fd_sc_hd__mux2i_4 A1 to Y when !A0&S, fall input edge"]
} -result {1 1 1 1 1 1 1}

test start_state-4.3 {a start that is neither dc nor a gap above 0, or one listed twice, is refused} -body {
    lmap starts {{dc 0} {dc -1} {dc x} {} {dc dc} {0.25 0.25}} {
        catch {start_state::deck $mux_arc tt_025C_1v80 {0.0572 0.00091} rise_transition $starts}
    }
} -result {1 1 1 1 1 1}

# Second simulation: the generator on one arc against Geknee's own arc deck
say "running the generator on $mux"
set started [clock milliseconds]
if {[catch {generate -arcs $mux -j 1} generated]} {
    set generated [list crashed "" $generated]
}
say "generator ended with status [lindex $generated 0] in [expr {([clock milliseconds] - $started) / 1000.0}] s"

# Values of an arc's row of the Results table, in ps
proc results_row {key} {
    set text [geknee::pool::slurp [file join $::scratch start_state.md]]
    if {![regexp "\n## Results\n(.*?)\n## " $text -> section]} {
        error "the report has no Results section"
    }
    foreach line [split $section \n] {
        set fields [lmap field [split [string trim $line |] |] {string trim $field}]
        if {[lindex $fields 0] eq "`$key`"} {
            return [lrange $fields 3 end]
        }
    }
    error "the Results table has no row for $key"
}

test start_state-5.1 {the generator on one arc writes its report with every section and its run} -body {
    set text [geknee::pool::slurp [file join $scratch start_state.md]]
    list [lindex $generated 0] [regexp -line {^# Start state$} $text] \
        [regexp -line {^This report is generated by `reports/start_state\.tcl`, which writes it whole\.} $text] \
        [lmap heading {Results {Output at the start} Run} {regexp -line "^## $heading\$" $text}] \
        [lmap item {Command Date Commit Tree Simulator} {regexp -line "^\\| $item \\| \\S" $text}] \
        [expr {[string first "| Simulator | [geknee::deck::ngspice_version] |" $text] >= 0}] \
        [llength [results_row $mux]]
} -result {0 1 1 {1 1 1} {1 1 1 1 1} 1 6}

test start_state-5.2 {the value from DC equals the arc deck's in a second simulation, and the value after 0.25 ns does not} -body {
    say "running the arc deck of $mux in a cache of its own"
    set started [clock milliseconds]
    geknee::pool::configure -cache [file join $scratch second cache] -rundir [file join $scratch second run] -jobs 1
    set info [geknee::cell::analyse sky130_fd_sc_hd__mux2i_4 tt_025C_1v80 geknee::pool::run]
    set arc [lsearch -inline -exact -index 1 [lmap arc [dict get $info arcs] {list $arc [dict get $arc key]}] $mux]
    set arc [lindex $arc 0]
    set point {0.0572 0.00091}
    set check [list geknee::measure::complete_arc [list $point] negative_unate 1.0 second]
    set run [lindex [geknee::pool::run_each [list [geknee::deck::arc $arc tt_025C_1v80 [list $point]]] [list $check]] 0]
    set parsed [geknee::measure::parse_arc [dict get $run output] [list $point] negative_unate 1.0 second]
    set second [expr {[dict get $parsed values $point rise_transition] * 1e3}]
    say [format "arc deck %.3f ps in %.1f s" $second [expr {([clock milliseconds] - $started) / 1000.0}]]
    lassign [results_row $mux] reported dc near far
    list [dict get $run source] [expr {abs($dc - $second) <= 0.2}] [expr {abs($near - $second) > 0.2}] \
        [expr {abs($reported - $second) <= 0.2}]
} -result {run 1 1 1}

cleanupTests
