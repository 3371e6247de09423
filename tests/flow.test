# Characterisation flow suite

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

set scratch [makeDirectory flow_scratch]
geknee::pool::configure -cache [file join $scratch cache] -rundir [file join $scratch run] -jobs 2
set geknee::flow::build [file join $scratch build]

test flow-1.1 {each profile has its own results folder, and the cache is shared} -body {
    list [string map [list $scratch SCRATCH] [geknee::flow::out_dir ci tt_025C_1v80]] \
        [string map [list $scratch SCRATCH] [geknee::flow::out_dir study tt_025C_1v80]]
} -result {SCRATCH/build/ci/lib/tt_025C_1v80 SCRATCH/build/study/lib/tt_025C_1v80}

# Empty the output of every arc deck, as ngspice prints it after failed measurements
rename geknee::pool::run_each geknee::pool::RunEachForReal
proc geknee::pool::run_each {decks} {
    set results {}
    foreach deck $decks result [geknee::pool::RunEachForReal $decks] {
        if {[string match "* Geknee arc deck:*" $deck]} {
            dict set result output "rise 0  1e-12\n"
        }
        lappend results $result
    }
    return $results
}

test flow-2.1 {an arc that fails to simulate or parse fails the command and stays in the arc list} -body {
    puts "flow: clkinv_8 with its arc deck's output emptied, so the FAILED lines below are planted"
    set status [geknee::flow::main {characterise -cell sky130_fd_sc_hd__clkinv_8 -j 2}]
    set out [geknee::flow::out_dir ci tt_025C_1v80]
    set channel [open [file join $out arcs.txt]]
    set arcs [string trim [read $channel]]
    close $channel
    list $status $arcs [file exists [file join $out cells sky130_fd_sc_hd__clkinv_8.lib]] \
        [catch {geknee::check::arcs_files [file join $out arcs.txt] [file join $out cells sky130_fd_sc_hd__clkinv_8.lib]} message] \
        [string match "*A-Y failed to simulate or parse*" $message]
} -result [list 1 "sky130_fd_sc_hd__clkinv_8/A-Y\tfailed" 0 1 1]

test flow-2.2 {merge with no cell library fails} -body {
    geknee::flow::main {merge}
} -result 1

test flow-2.3 {unknown subcommands, checks and options are refused} -body {
    list [geknee::flow::main {frobnicate}] [geknee::flow::main {check nothing}] \
        [geknee::flow::main {characterise -speed 2}]
} -result {2 2 2}

removeDirectory flow_scratch
cleanupTests
