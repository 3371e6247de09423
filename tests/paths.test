# Timed paths suite

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee
source [file join $root tests cases liberty_cells.tcl]

set scratch [makeDirectory paths_scratch]
geknee::pool::configure -cache [file join $scratch cache] -rundir [file join $scratch run] -jobs 1
set cells [file join $root tests cases paths_cells.lib]
set inverter sky130_fd_sc_hd__clkinv_8
set adder sky130_fd_sc_hd__fa_1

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
    return $file
}

# Write a scratch file
proc scratch {name text} {
    return [spit [file join $::scratch $name] $text]
}

# Drop every block of a Liberty text that opens with a line matching the pattern
# and holds a line matching the filter
proc without {text opening {filter {}}} {
    set kept {}
    set block {}
    set indent ""
    foreach line [split $text \n] {
        if {$indent eq "" && [regexp "^(\\s*)$opening" $line -> spaces]} {
            set indent $spaces
            set block [list $line]
            continue
        }
        if {$indent ne ""} {
            lappend block $line
            if {$line eq "$indent\}"} {
                if {$filter ne "" && ![regexp $filter [join $block \n]]} {
                    lappend kept {*}$block
                }
                set indent ""
            }
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Made-up library without some arcs or cells
proc variant {name args} {
    set text [slurp $::cells]
    foreach {opening filter} $args {
        set text [without $text $opening $filter]
    }
    return [scratch $name $text]
}

# Plan a path on a library, with the arcs and cells that the list leaves out
proc plan_on {path library {listed {}}} {
    set arcs [geknee::paths::library_arcs [geknee::liberty::read $library]]
    return [geknee::paths::plan $path $arcs $listed]
}

# Rows that leave out the A&!B carry arc, both carry arcs, or a whole cell
set ab_row misses:ci:tt_025C_1v80:$adder/CIN-COUT/A&!B
set ba_row misses:ci:tt_025C_1v80:$adder/CIN-COUT/!A&B
set no_ab [dict create $adder/CIN-COUT/A&!B $ab_row]
set no_carry [dict create $adder/CIN-COUT/A&!B $ab_row $adder/CIN-COUT/!A&B $ba_row]
set no_inverter [dict create $inverter hd_tt_025C:liberty:$inverter/tt/present]
set no_adder [dict create $adder hd_tt_025C:liberty:$adder/tt/present]

# Time a plan in OpenSTA and return what it printed
proc sta_run {plan library} {
    set folder [file join $::scratch sta]
    file mkdir $folder
    set name [dict get $plan name]
    set netlist [spit [file join $folder $name.v] [geknee::paths::netlist $plan]]
    set script [spit [file join $folder $name.tcl] [geknee::paths::driver $plan $library $netlist]]
    return [geknee::run_sta $script]
}

# Time a plan in OpenSTA and return the arrivals, in ns
proc sta_arrivals {plan library} {
    set ::sta_output [sta_run $plan $library]
    return [geknee::paths::parse_sta $plan $::sta_output]
}

# Within 1e-6 ns of the table entry
proc near {value entry} {
    expr {abs($value - $entry) <= 1e-6}
}

proc one_stage {name slews load version} {
    return [dict create name $name slews $slews load $load stages [list [list $version]]]
}

set carry [dict get [geknee::paths::read_config [file join $root config paths.tcl]] carry4]

# Configuration

test paths-1.1 {the shipped list holds clkinv_8 into four fa_1 carry stages of alternating state} -body {
    set stages [dict get $carry stages]
    list [dict get $carry slews] [dict get $carry load] [llength $stages] [lindex $stages 0] \
        [lindex $stages 1] [lindex $stages 2] [expr {[lindex $stages 3] eq [lindex $stages 1]}] \
        [expr {[lindex $stages 4] eq [lindex $stages 2]}]
} -result {{0.05 0.5} 0.01 5 {{sky130_fd_sc_hd__clkinv_8 A Y} drop} {{sky130_fd_sc_hd__fa_1 CIN COUT A 1 B 0} {sky130_fd_sc_hd__fa_1 CIN COUT A 0 B 1}} {{sky130_fd_sc_hd__fa_1 CIN COUT A 0 B 1} {sky130_fd_sc_hd__fa_1 CIN COUT A 1 B 0}} 1 1}

test paths-1.2 {a missing path list fails} -body {
    geknee::paths::read_config [file join $scratch none.tcl]
} -returnCodes error -match glob -result {*none.tcl is missing}

test paths-1.3 {garbled entries fail, each with its reason} -body {
    set good "slews {0.05 0.5} load 0.01 stages {{{$inverter A Y}}}"
    set cases [list \
        "path p slews {0.05} load 0.01" {attribute stages is missing} \
        "path p $good extra" {attributes must come in pairs} \
        "path p $good colour red" {unknown attribute 'colour'} \
        "path p slews {0.05 x} load 0.01 stages {{{$inverter A Y}}}" {slew 'x' is not a positive number of ns} \
        "path p slews {0.05 0.05} load 0.01 stages {{{$inverter A Y}}}" {a slew is listed twice} \
        "path p slews {} load 0.01 stages {{{$inverter A Y}}}" {no input slew} \
        "path p slews {0.05} load -0.01 stages {{{$inverter A Y}}}" {load '-0.01' is not a positive number of pF} \
        "path p slews {0.05} load 0.01 stages {}" {no stage} \
        "path p slews {0.05} load 0.01 stages {{}}" {stage 1 lists no version} \
        "path p slews {0.05} load 0.01 stages {{{$inverter A}}}" {is not a cell, pin, output and side levels} \
        "path p slews {0.05} load 0.01 stages {{{$adder CIN COUT A 2 B 0}}}" {holds A at '2', not 0 or 1} \
        "path p $good\npath p $good" {path p is defined twice} \
        "path p $good\nexec ls" {invalid command name "exec"} \
        "path p $good \{" {missing close-brace} \
        "# nothing" {no path is defined}]
    set results {}
    set number 0
    foreach {text reason} $cases {
        incr number
        set file [scratch garbled$number.tcl $text]
        if {![catch {geknee::paths::read_config $file} message]} {
            lappend results "case $number passed"
        } elseif {[string first $reason $message] < 0 || ![string match "config: $file: *" $message]} {
            lappend results "case $number: $message"
        }
    }
    set results
} -result {}

test paths-1.4 {a version that leaves an input free, names a foreign pin or an unknown cell fails} -body {
    set arcs [geknee::paths::library_arcs [geknee::liberty::read $cells]]
    list [catch {geknee::paths::plan [one_stage p 0.05 0.01 [list $adder CIN COUT A 1]] $arcs} first] $first \
        [catch {geknee::paths::plan [one_stage p 0.05 0.01 [list $adder CIN COUT A 1 B 0 C 1]] $arcs} second] $second \
        [catch {geknee::paths::plan [one_stage p 0.05 0.01 [list $adder CIN Y A 1 B 0]] $arcs} third] $third \
        [catch {geknee::paths::plan [one_stage p 0.05 0.01 {sky130_fd_sc_hd__nocell_1 A Y}] $arcs}]
} -result {1 {path p stage 1: sky130_fd_sc_hd__fa_1 input B has no level} 1 {path p stage 1: A B C are not exactly the side inputs of sky130_fd_sc_hd__fa_1} 1 {path p stage 1: Y is not an output of sky130_fd_sc_hd__fa_1} 1}

# Versions

test paths-2.1 {a library with every arc times the path as listed and goes around nothing} -body {
    puts "paths: versions on the made-up library"
    set plan [plan_on $carry $cells]
    list [dict get $plan version] [dict get $plan notes] [lmap stage [dict get $plan chosen] {dict get $stage key}]
} -result {{as listed} {} {sky130_fd_sc_hd__clkinv_8/A-Y sky130_fd_sc_hd__fa_1/CIN-COUT/A&!B sky130_fd_sc_hd__fa_1/CIN-COUT/!A&B sky130_fd_sc_hd__fa_1/CIN-COUT/A&!B sky130_fd_sc_hd__fa_1/CIN-COUT/!A&B}}

test paths-2.2 {without the A&!B carry arc the stages time the other state and name the arc they went around} -body {
    set library [variant no_ab.lib {timing \(\) \{} {when : "A&!B"}]
    set plan [plan_on $carry $library $no_ab]
    set deck [geknee::paths::deck $plan tt_025C_1v80]
    set arrivals [sta_arrivals $plan $library]
    list [dict get $plan version] [join [dict get $plan notes] \n] \
        [lmap stage [dict get $plan chosen] {dict get $stage when}] \
        [regexp -all -line {^vs[2-5]_a s[2-5]_a 0 0$} $deck] [regexp -all -line {^vs[2-5]_b s[2-5]_b 0 1.8$} $deck] \
        [regexp {set sides \{s2_A 0 s2_B 1 s3_A 0 s3_B 1 s4_A 0 s4_B 1 s5_A 0 s5_B 1\}} [slurp [file join $scratch sta carry4.tcl]]] \
        [dict size $arrivals]
} -result {{stage 2 !A&B, stage 4 !A&B} {path carry4 stage 2 goes around sky130_fd_sc_hd__fa_1/CIN-COUT/A&!B, left out by misses:ci:tt_025C_1v80:sky130_fd_sc_hd__fa_1/CIN-COUT/A&!B, and times sky130_fd_sc_hd__fa_1/CIN-COUT/!A&B
path carry4 stage 4 goes around sky130_fd_sc_hd__fa_1/CIN-COUT/A&!B, left out by misses:ci:tt_025C_1v80:sky130_fd_sc_hd__fa_1/CIN-COUT/A&!B, and times sky130_fd_sc_hd__fa_1/CIN-COUT/!A&B} {{} !A&B !A&B !A&B !A&B} 4 4 1 4}

test paths-2.3 {without both carry arcs no version is complete} -body {
    plan_on $carry [variant no_carry.lib {timing \(\) \{} {related_pin : "CIN"}] $no_carry
} -returnCodes error -result {path carry4: no version is complete, because the library holds none of sky130_fd_sc_hd__fa_1/CIN-COUT/A&!B, sky130_fd_sc_hd__fa_1/CIN-COUT/!A&B for stage 2}

test paths-2.4 {without clkinv_8 the input drives the first fa_1 directly, and the note says so} -body {
    set library [variant no_inverter.lib {cell \("sky130_fd_sc_hd__clkinv_8"\) \{}]
    set plan [plan_on $carry $library $no_inverter]
    set deck [geknee::paths::deck $plan tt_025C_1v80]
    set arrivals [sta_arrivals $plan $library]
    list [dict get $plan version] [dict get $plan notes] \
        [regexp {sky130_fd_sc_hd__fa_1 u2 \(\.CIN\(path_in\),} [geknee::paths::netlist $plan]] \
        [regexp -line {^x2 s2_a s2_b in } $deck] [regexp -line {^x1 } $deck] \
        [regexp -line {^@@ pin path_in \^ 0\.0\n@@ pin u2/CIN \^ } $sta_output] \
        [regexp -line {^@@ arrival 0.05 rise \^ } $sta_output] [regexp {\n  if abs\(yend - 1\.8\) .*\n  if abs\(yend - 0\) } $deck]
} -result {{stage 1 dropped} {{path carry4 stage 1 goes around sky130_fd_sc_hd__clkinv_8/A-Y, left out by hd_tt_025C:liberty:sky130_fd_sc_hd__clkinv_8/tt/present, so the stage is dropped and its input drives the next stage directly}} 1 1 0 1 1 1}

test paths-2.5 {a path whose every stage is dropped is not complete} -body {
    set library [variant no_inverter.lib {cell \("sky130_fd_sc_hd__clkinv_8"\) \{}]
    plan_on [dict create name lone slews 0.05 load 0.01 stages [list [list [list $inverter A Y] drop]]] $library $no_inverter
} -returnCodes error -result {path lone: no version is complete, because every stage is dropped}

test paths-2.6 {a dropped middle or last stage wires its neighbours together} -body {
    set library [variant no_inverter.lib {cell \("sky130_fd_sc_hd__clkinv_8"\) \{}]
    set middle [plan_on [dict create name middle slews 0.05 load 0.01 stages [list \
        [list [list $adder CIN COUT A 1 B 0]] [list [list $inverter A Y] drop] [list [list $adder CIN COUT A 0 B 1]]]] $library $no_inverter]
    set deck [geknee::paths::deck $middle tt_025C_1v80]
    sta_arrivals $middle $library
    set first [list [regexp {u1 \(\.CIN\(path_in\), \.COUT\(n1\),.*u3 \(\.CIN\(n1\), \.COUT\(path_out\),} [geknee::paths::netlist $middle]] \
        [regexp -line {^x1 s1_a s1_b in vgnd vnb vpb vpwr n1 x1_sum } $deck] [regexp -line {^x3 s3_a s3_b n1 vgnd vnb vpb vpwr out x3_sum } $deck] \
        [regexp -all {@@ pin } $sta_output]]
    set library [variant no_adder.lib {cell \("sky130_fd_sc_hd__fa_1"\) \{}]
    set last [plan_on [dict create name last slews 0.05 load 0.01 stages [list \
        [list [list $inverter A Y]] [list [list $adder CIN COUT A 1 B 0] drop]]] $library $no_adder]
    set deck [geknee::paths::deck $last tt_025C_1v80]
    sta_arrivals $last $library
    list {*}$first [regexp {u1 \(\.A\(path_in\), \.Y\(path_out\)\)} [geknee::paths::netlist $last]] \
        [regexp -line {^x1 in vgnd vnb vpb vpwr out } $deck] [regexp -all -line {^x} $deck] [regexp -all {@@ pin } $sta_output]
} -result {1 1 1 12 1 1 1 8}

test paths-2.7 {an arc or cell that the library lacks and no row leaves out fails, naming it} -body {
    set library [variant no_ab.lib {timing \(\) \{} {when : "A&!B"}]
    set other_corner [dict create $adder/CIN-COUT/A&!B misses:ci:tt_100C_1v80:$adder/CIN-COUT/A&!B]
    list [catch {plan_on $carry $library} first] $first \
        [catch {plan_on $carry [variant no_inverter.lib {cell \("sky130_fd_sc_hd__clkinv_8"\) \{}] $no_adder} second] $second
} -result {1 {path carry4 stage 2: the library lacks sky130_fd_sc_hd__fa_1/CIN-COUT/A&!B, and no pending row leaves it out as a miss or its cell as absent} 1 {path carry4 stage 1: the library lacks sky130_fd_sc_hd__clkinv_8/A-Y, and no pending row leaves it out as a miss or its cell as absent}}

test paths-2.8 {the rows that leave arcs and cells out are read for the corner only} -body {
    set pending [scratch pending.txt "# Open items
$ab_row  worst 7.12% (3.40 ps); bound 5.0% or 2 ps
misses:ci:tt_100C_1v80:$adder/CIN-COUT/!A&B  worst 6.00%
misses:study-ci:tt_025C_1v80:$inverter/A-Y  worst 5.50%
hd_tt_025C:liberty:sky130_fd_sc_hd__mux2i_4/tt/present  not characterised yet
hd_tt_025C:liberty:sky130_fd_sc_hd__xor3_1/tt/absent  not a presence row
geknee:study  not built yet
"]
    list [geknee::paths::left_out $pending tt_025C_1v80] [catch {geknee::paths::left_out [file join $scratch none.txt] tt_025C_1v80}]
} -result {{sky130_fd_sc_hd__fa_1/CIN-COUT/A&!B misses:ci:tt_025C_1v80:sky130_fd_sc_hd__fa_1/CIN-COUT/A&!B sky130_fd_sc_hd__clkinv_8/A-Y misses:study-ci:tt_025C_1v80:sky130_fd_sc_hd__clkinv_8/A-Y sky130_fd_sc_hd__mux2i_4 hd_tt_025C:liberty:sky130_fd_sc_hd__mux2i_4/tt/present} 1}

# OpenSTA

test paths-3.1 {a one-stage inverter path at grid points arrives at the opposite edge's table entry} -body {
    # cell_fall at 0.01 pF is 0.0418 (0.05 ns) and 0.0942 (0.5 ns), cell_rise 0.0547 and 0.1129
    puts "paths: OpenSTA on one-stage paths of the made-up library"
    set arrivals [sta_arrivals [plan_on [one_stage inv {0.05 0.5} 0.01 [list $inverter A Y]] $cells] $cells]
    list [near [dict get $arrivals {0.05 rise}] 0.0418] [near [dict get $arrivals {0.5 rise}] 0.0942] \
        [near [dict get $arrivals {0.05 fall}] 0.0547] [near [dict get $arrivals {0.5 fall}] 0.1129]
} -result {1 1 1 1}

test paths-3.2 {set_case_analysis makes OpenSTA time the when arc of the held state} -body {
    # At 0.1 pF, A&!B gives cell_rise 0.4127 and 0.4983, cell_fall 0.4565 and 0.5436 at 0.01 and 1.5 ns;
    # !A&B gives 0.4219, 0.5074, 0.4671 and 0.5529
    set first [sta_arrivals [plan_on [one_stage ab {0.01 1.5} 0.1 [list $adder CIN COUT A 1 B 0]] $cells] $cells]
    set second [sta_arrivals [plan_on [one_stage ba {0.01 1.5} 0.1 [list $adder CIN COUT A 0 B 1]] $cells] $cells]
    list [near [dict get $first {0.01 rise}] 0.4127] [near [dict get $first {1.5 rise}] 0.4983] \
        [near [dict get $first {0.01 fall}] 0.4565] [near [dict get $first {1.5 fall}] 0.5436] \
        [near [dict get $second {0.01 rise}] 0.4219] [near [dict get $second {1.5 rise}] 0.5074] \
        [near [dict get $second {0.01 fall}] 0.4671] [near [dict get $second {1.5 fall}] 0.5529]
} -result {1 1 1 1 1 1 1 1}

set inverter_plan [plan_on [one_stage inv {0.05 0.5} 0.01 [list $inverter A Y]] $cells]
set canned [sta_run $inverter_plan $cells]

test paths-3.3 {a warning or an unparsed line in the OpenSTA output fails} -body {
    list [catch {geknee::paths::parse_sta $inverter_plan "Warning: paths_cells.lib line 3, unknown attribute\n$canned"} first] $first \
        [catch {geknee::paths::parse_sta $inverter_plan [string map {"@@ path 0.5 rise 1\n" "@@ path 0.5 rise 1\nWarning: no case analysis\n"} $canned]} second] $second \
        [catch {geknee::paths::parse_sta $inverter_plan "$canned\nError: sta/paths.tcl, 12 unknown"} third] $third
} -result {1 {path inv, OpenSTA line 1 is unparsed: Warning: paths_cells.lib line 3, unknown attribute} 1 {path inv, OpenSTA line 16 is unparsed: Warning: no case analysis} 1 {path inv, OpenSTA line 28 is unparsed: Error: sta/paths.tcl, 12 unknown}}

test paths-3.4 {an early end, a missing point, a second path, a wrong edge, wrong pins or a late start fail} -body {
    set start [string first "@@ path 0.5 fall" $canned]
    set end [string first "@@ done" $canned]
    list [catch {geknee::paths::parse_sta $inverter_plan [string trimright [string range $canned 0 $end-1]]} early] $early \
        [catch {geknee::paths::parse_sta $inverter_plan [string replace $canned $start $end-1]} missing] $missing \
        [catch {geknee::paths::parse_sta $inverter_plan [string map {"@@ path 0.05 fall 1" "@@ path 0.05 fall 2"} $canned]} second] $second \
        [catch {geknee::paths::parse_sta $inverter_plan [string map {"@@ arrival 0.05 rise v" "@@ arrival 0.05 rise ^"} $canned]} edge] $edge \
        [catch {geknee::paths::parse_sta $inverter_plan [string map {"@@ pin u1/Y" "@@ pin u7/Y"} $canned]} pins] $pins \
        [catch {geknee::paths::parse_sta $inverter_plan [regsub {(@@ arrival 0.05 rise v) \S+} $canned {\1 x}]} number] $number \
        [catch {geknee::paths::parse_sta $inverter_plan [regsub {@@ pin path_in \^ \S+} $canned {@@ pin path_in ^ 1e-10}]} late] $late
} -result {1 {path inv: the OpenSTA output ends early} 1 {path inv: OpenSTA gives no arrival at 0.5 ns fall} 1 {path inv: OpenSTA found 2 timed paths from the input at 0.05 ns fall, not one} 1 {path inv: OpenSTA ends the 0.05 ns rise path with ^, not v} 1 {path inv: OpenSTA timed 0.05 ns rise through path_in u1/A u7/Y path_out, not path_in u1/A u1/Y path_out} 1 {path inv: OpenSTA's arrival at 0.05 ns rise is not a number: x} 1 {path inv: OpenSTA starts the 0.05 ns rise path with ^ at 1e-10 s, not ^ at 0}}

test paths-3.5 {a missing sta fails} -body {
    set saved $env(PATH)
    set env(PATH) [file join $scratch empty]
    unset -nocomplain ::auto_execs(sta)
    set code [catch {geknee::run_sta [file join $scratch sta inv.tcl]} message]
    set env(PATH) $saved
    unset -nocomplain ::auto_execs(sta)
    list $code $message
} -result {1 {sta is not on the PATH}}

test paths-3.6 {a tied input's slower arc leaves the next stage the slew of the path's own arc} -body {
    # The nand2_1 A arc at 0.1 ns and 0.006 pF (the inv_1 pin) gives cell_fall 0.0527 with
    # fall_transition 0.048, and cell_rise 0.0619 with rise_transition 0.065. The inv_1 at
    # 0.015 pF then gives cell_rise 0.0764 at 0.048 ns and cell_fall 0.0583 at 0.065 ns.
    # The arc from the tied B would hand on about 0.26 and 0.31 ns, and add 0.04 ns or more.
    puts "paths: OpenSTA on a two-stage path whose tied input has the slower arc"
    set library [file join $root tests cases paths_tied.lib]
    set plan [plan_on [dict create name tied slews 0.1 load 0.015 stages [list \
        [list [list sky130_fd_sc_hd__nand2_1 A Y B 1]] [list [list sky130_fd_sc_hd__inv_1 A Y]]]] $library]
    set arrivals [sta_arrivals $plan $library]
    list [regexp -line {^set tied \{\{u1 B Y\}\}$} [slurp [file join $scratch sta tied.tcl]]] \
        [near [dict get $arrivals {0.1 rise}] [expr {0.0527 + 0.0764}]] \
        [near [dict get $arrivals {0.1 fall}] [expr {0.0619 + 0.0583}]]
} -result {1 1 1}

test paths-3.7 {the path pin's slower arc of a state that the tied levels hold off leaves the next stage the path arc's slew} -body {
    # The mux2i_1 !A1&!S arc at 0.1 ns and 0.006 pF (the inv_1 pin) gives cell_fall 0.0581 with
    # fall_transition 0.054, and cell_rise 0.0734 with rise_transition 0.072. The inv_1 at
    # 0.015 pF then gives cell_rise 0.0781 at 0.054 ns and cell_fall 0.0589 at 0.072 ns.
    # The A1&!S arc would hand on 0.2468 and 0.3068 ns, and add 0.04 ns or more.
    puts "paths: OpenSTA on a two-stage path whose pin has a slower arc in a state held off"
    set library [file join $root tests cases paths_when.lib]
    set plan [plan_on [dict create name when slews 0.1 load 0.015 stages [list \
        [list [list sky130_fd_sc_hd__mux2i_1 A0 Y A1 0 S 0]] [list [list sky130_fd_sc_hd__inv_1 A Y]]]] $library]
    set arrivals [geknee::paths::parse_sta $plan [sta_run $plan $library] disabled]
    list [dict get [lindex [dict get $plan chosen] 0] key] $disabled \
        [near [dict get $arrivals {0.1 rise}] [expr {0.0581 + 0.0781}]] \
        [near [dict get $arrivals {0.1 fall}] [expr {0.0734 + 0.0589}]]
} -result {sky130_fd_sc_hd__mux2i_1/A0-Y/!A1&!S 1 1 1}

test paths-3.8 {the count of disabled edges is read, and a missing, garbled or repeated count fails} -body {
    set count -1
    geknee::paths::parse_sta $inverter_plan $canned count
    list $count \
        [catch {geknee::paths::parse_sta $inverter_plan [string map {"@@ disabled 0\n" ""} $canned]} missing] $missing \
        [catch {geknee::paths::parse_sta $inverter_plan [string map {"@@ disabled 0" "@@ disabled -1"} $canned]} garbled] $garbled \
        [catch {geknee::paths::parse_sta $inverter_plan [string map {"@@ done" "@@ disabled 0\n@@ done"} $canned]} repeated] $repeated \
        [catch {geknee::paths::parse_sta $inverter_plan "@@ begin"} early] $early
} -result {0 1 {path inv, OpenSTA line 2 is not the count of disabled edges: @@ path 0.05 rise 1} 1 {path inv, OpenSTA line 2 is not the count of disabled edges: @@ disabled -1} 1 {path inv, OpenSTA line 27 is unparsed: @@ disabled 0} 1 {path inv: the OpenSTA output ends early}}

# ngspice

set inverter_deck [geknee::paths::deck $inverter_plan tt_025C_1v80]
set inverter_arc [dict create cell $inverter output Y pin A side {} when "" sdf_cond "" \
    sense negative_unate stage single template clkinv_8_Y_A key $inverter/A-Y]
set grid {{0.05 0.005} {0.05 0.01} {0.5 0.005} {0.5 0.01}}

# Parse an arc deck's output, failing on any failed point
proc arc_values {points sense output} {
    set parsed [geknee::measure::parse_arc $output $points $sense 1.0 arc]
    if {[llength [dict get $parsed failures]]} {
        error [join [dict get $parsed failures] \n]
    }
    return [dict get $parsed values]
}

# Within 0.5% or 0.2 ps
proc agree {first second} {
    expr {abs($first - $second) <= max(0.005 * abs($second), 0.0002)}
}

test paths-4.1 {the deck starts with its title, holds each subcircuit once and ties the side inputs} -body {
    set deck [geknee::paths::deck [plan_on $carry $cells] tt_025C_1v80]
    list [lindex [split $deck \n] 0] [regexp -all -line {^\.subckt sky130_fd_sc_hd__clkinv_8 } $deck] \
        [regexp -all -line {^\.subckt sky130_fd_sc_hd__fa_1 } $deck] [regexp -all -line {^x[1-5] } $deck] \
        [regexp -line {^vs2_a s2_a 0 1.8$} $deck] [regexp -line {^vs3_a s3_a 0 0$} $deck] \
        [regexp -line {^cload out 0 0.01p$} $deck] [regexp -line {^compose slews values 5e-11 5e-10$} $deck] \
        [regexp -line {^  let ramp = slews\[k\] \* 1.66667$} $deck]
} -result {{* Geknee path deck: carry4 (as listed)} 1 1 5 1 1 1 1 1}

test paths-4.2 {a one-stage clkinv_8 path deck gives the arc deck's delays, input rise to cell_fall} -body {
    puts "paths: ngspice on a one-stage clkinv_8 path and its arc deck"
    lassign [geknee::paths::run_decks [list $inverter_deck [geknee::deck::arc $inverter_arc tt_025C_1v80 $grid]] \
        [list [list geknee::paths::parse_spice inv {0.05 0.5}] [list arc_values $grid negative_unate]]] path_output arc_output
    set path [geknee::paths::parse_spice inv {0.05 0.5} $path_output]
    set values [arc_values $grid negative_unate $arc_output]
    set results {}
    foreach slew {0.05 0.5} {
        set rise [lindex [dict get $path [list $slew rise]] 0]
        set fall [lindex [dict get $path [list $slew fall]] 0]
        puts [format "paths: %s ns: path deck %.5f and %.5f ns, arc deck cell_fall %.5f, cell_rise %.5f ns" $slew \
            $rise $fall [dict get $values [list $slew 0.01] cell_fall] [dict get $values [list $slew 0.01] cell_rise]]
        lappend results [agree $rise [dict get $values [list $slew 0.01] cell_fall]] \
            [agree $fall [dict get $values [list $slew 0.01] cell_rise]] \
            [agree $rise [dict get $values [list $slew 0.01] cell_rise]]
    }
    set results
} -result {1 1 0 1 1 0}

test paths-4.3 {a one-stage fa_1 path deck gives the arc deck's delays of its own state only} -body {
    puts "paths: ngspice on a one-stage fa_1 path and the arc decks of both states"
    set plan [geknee::paths::plan [one_stage adder 0.05 0.01 [list $adder CIN COUT A 1 B 0]] \
        [list $adder/CIN-COUT/A&!B positive_unate]]
    set decks [list [geknee::paths::deck $plan tt_025C_1v80]]
    foreach {side when} {{A 1 B 0} A&!B {A 0 B 1} !A&B} {
        lappend decks [geknee::deck::arc [dict create cell $adder output COUT pin CIN side $side when $when \
            sdf_cond "" sense positive_unate stage multi template fa_1_COUT_CIN key $adder/CIN-COUT/$when] \
            tt_025C_1v80 {{0.05 0.01}}]
    }
    set checks [list [list geknee::paths::parse_spice adder 0.05] {*}[lrepeat 2 [list arc_values {{0.05 0.01}} positive_unate]]]
    lassign [geknee::paths::run_decks $decks $checks] path_output own_output other_output
    set path [geknee::paths::parse_spice adder 0.05 $path_output]
    set results {}
    foreach output [list $own_output $other_output] {
        set arc [dict get [arc_values {{0.05 0.01}} positive_unate $output] {0.05 0.01}]
        lappend results [agree [lindex [dict get $path {0.05 rise}] 0] [dict get $arc cell_rise]] \
            [agree [lindex [dict get $path {0.05 fall}] 0] [dict get $arc cell_fall]]
    }
    set results
} -result {1 1 0 0}

test paths-4.4 {an ngspice output with a missing, empty, non-numeric, unsettled or repeated point fails naming it} -body {
    set output [lindex [geknee::paths::run_decks [list $inverter_deck] [list [list geknee::paths::parse_spice inv {0.05 0.5}]]] 0]
    set line [lindex [regexp -inline -line {^fall 1 .*$} $output] 0]
    set cases [list \
        [string map [list $line ""] $output] {inv: slew 0.5 ns has no fall line} \
        [string map [list $line "fall 1"] $output] {inv: slew 0.5 ns fall edge has a missing or non-numeric measurement: 'fall 1'} \
        [string map [list $line "fall 1 \$&delay_fall 1e-11"] $output] {inv: slew 0.5 ns fall edge has a missing or non-numeric measurement: 'fall 1 $&delay_fall 1e-11'} \
        [string map [list $line "fall 1 nan 1e-11"] $output] {inv: slew 0.5 ns fall edge has a missing or non-numeric measurement: 'fall 1 nan 1e-11'} \
        [string map [list $line "unsettled 1 fall"] $output] {inv: slew 0.5 ns did not settle within 2% of its rail on the fall edge} \
        [string map [list $line "$line\n$line"] $output] {inv: slew 0.5 ns has two fall lines} \
        [string map [list $line "fall 2 1e-10 1e-11"] $output] {inv: unreadable line 'fall 2 1e-10 1e-11'} \
        "" {inv: slew 0.05 ns has no rise line}]
    set results {}
    foreach {text reason} $cases {
        if {![catch {geknee::paths::parse_spice inv {0.05 0.5} $text} message]} {
            lappend results "passed: $reason"
        } elseif {[string first $reason $message] < 0} {
            lappend results "wrong message: $message"
        }
    }
    list [dict size [geknee::paths::parse_spice inv {0.05 0.5} $output]] $results
} -result {4 {}}

# Comparison

proc row {path slew edge spice sta} {
    dict create path $path version "as listed" slew $slew edge $edge spice $spice sta $sta
}

test paths-5.1 {the 10% limit, just inside and just past, with OpenSTA above and below ngspice} -body {
    lmap sta {1.0999 1.1001 0.9001 0.8999} {
        llength [dict get [geknee::paths::compare [list [row p 0.05 rise 1.0 $sta]]] failures]
    }
} -result {0 1 0 1}

test paths-5.2 {the worst of several rows is reported, in both orders} -body {
    set low [row p 0.05 rise 0.5 0.515]
    set high [row p 0.5 fall 0.8 0.744]
    set middle [row q 0.05 fall 1.0 1.04]
    set first [geknee::paths::compare [list $low $high $middle]]
    set second [geknee::paths::compare [list $middle $high $low]]
    list [format %.4f [dict get $first worst]] [dict get $first worst_row slew] \
        [format %.4f [dict get $second worst]] [dict get $second worst_row slew]
} -result {0.0700 0.5 0.0700 0.5}

test paths-5.3 {a failing row is named with both figures, and a zero delay cannot be judged} -body {
    list [dict get [geknee::paths::compare [list [row p 0.5 fall 0.5 0.56]]] failures] \
        [catch {geknee::paths::compare [list [row p 0.5 fall 0 0.56]]} message] $message
} -result {{{p at 0.5 ns, fall: ngspice 0.5000 ns, OpenSTA 0.5600 ns (12.00%)}} 1 {p at 0.5 ns, fall: ngspice gives a delay of 0}}

# Whole check

# Write a clkinv_8 library from the arc deck at the grid, with the delays scaled
proc own_library {name scale} {
    set output [lindex [geknee::paths::run_decks [list [geknee::deck::arc $::inverter_arc tt_025C_1v80 $::grid]] \
        [list [list arc_values $::grid negative_unate]]] 0]
    set values [arc_values $::grid negative_unate $output]
    set table [dict create index_1 {0.05 0.5} index_2 {0.005 0.01}]
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        set factor [expr {[string match cell_* $kind] ? $scale : 1.0}]
        dict set table $kind [lmap slew {0.05 0.5} {
            lmap load {0.005 0.01} {format %.6g [expr {[dict get $values [list $slew $load] $kind] * $factor}]}
        }]
    }
    set cell [dict create cell $::inverter area 1.0 inputs A outputs Y functions {Y "!A"} max_capacitance {Y 0.01} \
        arcs {{output Y pin A when "" sdf_cond "" sense negative_unate template clkinv_8_Y_A}}]
    set file [file join $::scratch $name]
    geknee::liberty::write_cell $file $::header $cell [dict create clkinv_8_Y_A $table] \
        {A {capacitance 0.02 rise_capacitance 0.02 fall_capacitance 0.02}}
    return $file
}
set empty_pending [scratch empty_pending "# Open items\n"]
set one_stage_config [scratch one_stage.tcl "path inv slews {0.05 0.5} load 0.01 stages {{{$inverter A Y}}}\n"]

test paths-6.1 {a library written from the project's own arc deck passes the one-stage path} -body {
    puts "paths: whole check on a library written from the arc deck"
    set summary [geknee::paths::check_files [own_library own.lib 1.0] $one_stage_config tt_025C_1v80 [file join $scratch check] $empty_pending]
    list [regexp {^1 path\(s\), 4 point\(s\) within 10%, worst (\S+)% \(inv at \S+ ns, \S+\)$} $summary -> worst] \
        [expr {$worst < 0.5}] [file exists [file join $scratch check inv.v]] [file exists [file join $scratch check inv.tcl]]
} -result {1 1 1 1}

test paths-6.2 {the same library with delays 12% long fails on every point} -body {
    geknee::paths::check_files [own_library long.lib 1.12] $one_stage_config tt_025C_1v80 [file join $scratch check] $empty_pending
} -returnCodes error -match glob -result {4 of 4 point(s) over 10%:
inv at 0.05 ns, rise: ngspice * ns, OpenSTA * ns (*%)
*}

test paths-6.3 {a missing or garbled library, or one in picoseconds or with another slew derate, fails} -body {
    set garbled [scratch garbled.lib [string map {{area : 16.2656 ;} {area : 16.2656}} [slurp $cells]]]
    set picoseconds [scratch ps.lib [string map {{time_unit : "1ns"} {time_unit : "1ps"}} [slurp $cells]]]
    set derated [scratch derated.lib [string map {{slew_derate_from_library : 1 ;} {slew_derate_from_library : 0.5 ;}} [slurp $cells]]]
    list [catch {geknee::paths::check_files [file join $scratch none.lib] $one_stage_config tt_025C_1v80 [file join $scratch check] $empty_pending} missing] \
        [string match "*none.lib is missing" $missing] \
        [catch {geknee::paths::check_files $garbled $one_stage_config tt_025C_1v80 [file join $scratch check] $empty_pending} broken] \
        [string match "liberty: *garbled.lib:*" $broken] \
        [catch {geknee::paths::check_files $picoseconds $one_stage_config tt_025C_1v80 [file join $scratch check] $empty_pending} units] $units \
        [catch {geknee::paths::check_files $derated $one_stage_config tt_025C_1v80 [file join $scratch check] $empty_pending} derate] $derate
} -match glob -result {1 1 1 1 1 {*ps.lib: time_unit must be 1ns} 1 {*derated.lib: slew_derate_from_library must be 1.0000000000, as in the shipped header that the decks use}}

test paths-6.4 {the check finds the corner's merged library of the profile} -body {
    set geknee::flow::build [file join $scratch build]
    set code [catch {geknee::paths::check ci tt_025C_1v80 [file join $root signoff pending]} message]
    set geknee::flow::build ""
    list $code $message
} -match glob -result {1 {*/paths_scratch/build/ci/lib/tt_025C_1v80/geknee_sky130_fd_sc_hd__tt_025C_1v80.lib is missing}}

# The made-up library holds only clkinv_8 and fa_1, so this case takes the carry4
# path of config/paths.tcl alone
test paths-6.5 {without the A&!B carry arc the check times the other state, names the arc and fails on made-up tables} -body {
    puts "paths: check of carry4 on the made-up library without the A&!B carry arc"
    regexp {\npath carry4 .*?\n\}\n} [slurp [file join $root config paths.tcl]] carry4
    set folder [file join $scratch build ci paths tt_025C_1v80]
    set code [catch {geknee::paths::check_files [variant no_ab.lib {timing \(\) \{} {when : "A&!B"}] \
        [scratch carry4.tcl $carry4] tt_025C_1v80 $folder [scratch ab_pending "$ab_row  worst 7.12%\n"]} message]
    list $code [lindex [split $message \n] 0] [file exists [file join $folder carry4.v]] [file exists [file join $folder carry4.tcl]]
} -output {*paths: path carry4 stage 2 goes around sky130_fd_sc_hd__fa_1/CIN-COUT/A&!B, left out by misses:ci:tt_025C_1v80:sky130_fd_sc_hd__fa_1/CIN-COUT/A&!B, and times sky130_fd_sc_hd__fa_1/CIN-COUT/!A&B
paths: path carry4 stage 4 goes around sky130_fd_sc_hd__fa_1/CIN-COUT/A&!B, left out by misses:ci:tt_025C_1v80:sky130_fd_sc_hd__fa_1/CIN-COUT/A&!B, and times sky130_fd_sc_hd__fa_1/CIN-COUT/!A&B
*paths: carry4       stage 2 !A&B, stage 4 !A&B      0.05 rise *} -match glob -result {1 {4 of 4 point(s) over 10%:} 1 1}

removeDirectory paths_scratch
cleanupTests
