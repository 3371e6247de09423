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
proc geknee::pool::run_each {decks checks args} {
    set results {}
    foreach deck $decks result [geknee::pool::RunEachForReal $decks $checks {*}$args] {
        if {[string match "* Geknee arc deck:*" $deck]} {
            dict set result output "rise 0  1e-12\n"
        }
        lappend results $result
    }
    return $results
}

test flow-2.1 {an arc that fails to simulate or parse fails the command, stays in the arc list and removes the last library} -body {
    puts "flow: clkinv_8 with its arc deck's output emptied, so the FAILED lines below are planted"
    set out [geknee::flow::out_dir ci tt_025C_1v80]
    file mkdir $out
    foreach name {geknee_sky130_fd_sc_hd__tt_025C_1v80.lib cells.txt} {
        set channel [open [file join $out $name] w]
        puts $channel "left by an earlier run"
        close $channel
    }
    set status [geknee::flow::main {characterise -cells sky130_fd_sc_hd__clkinv_8 -j 2}]
    set channel [open [file join $out arcs.txt]]
    set arcs [string trim [read $channel]]
    close $channel
    list $status $arcs [file exists [file join $out cells sky130_fd_sc_hd__clkinv_8.lib]] \
        [catch {geknee::check::arcs_files [file join $out arcs.txt] [file join $out cells sky130_fd_sc_hd__clkinv_8.lib]} message] \
        [string match "*A-Y failed to simulate or parse*" $message] \
        [file exists [geknee::flow::library ci tt_025C_1v80]] [file exists [file join $out cells.txt]] \
        [geknee::flow::main {merge}]
} -result [list 1 "sky130_fd_sc_hd__clkinv_8/A-Y\tfailed" 0 1 1 0 0 1]

test flow-2.2 {merge with no cell library fails} -body {
    geknee::flow::main {merge}
} -result 1

# Write two per-cell libraries, as if the second were left from an earlier run
source [file join $root tests cases liberty_cells.tcl]
proc two_cells {out} {
    file mkdir [file join $out cells]
    geknee::liberty::write_cell [file join $out cells sky130_fd_sc_hd__xor2_1.lib] $::header \
        $::xor2_cell $::xor2_tables $::xor2_pincaps
    geknee::liberty::write_cell [file join $out cells sky130_fd_sc_hd__inv_1.lib] $::header \
        $::inv_cell $::inv_tables $::inv_pincaps
}

test flow-3.1 {merge takes the cells of the last run's list, and no other per-cell file} -body {
    set out [geknee::flow::out_dir study tt_025C_1v80]
    two_cells $out
    geknee::flow::write_lines [file join $out cells.txt] {sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__nand2_1}
    geknee::flow::write_lines [file join $out arcs.txt] [list "sky130_fd_sc_hd__xor2_1/A-X/!B\twritten" \
        "sky130_fd_sc_hd__xor2_1/A-X/B\twritten" "sky130_fd_sc_hd__xor2_1/B-X/!A\twritten" \
        "sky130_fd_sc_hd__xor2_1/B-X/A\twritten" "sky130_fd_sc_hd__nand2_1/A-Y\tmiss" "sky130_fd_sc_hd__nand2_1/B-Y\tmiss"]
    set status [geknee::flow::main {merge -profile study}]
    list $status [dict keys [dict get [geknee::liberty::read [geknee::flow::library study tt_025C_1v80]] cells]]
} -output "*sky130_fd_sc_hd__nand2_1 has no written arc, so it is not merged*merged 1 cell(s)*" \
  -match glob -result {0 sky130_fd_sc_hd__xor2_1}

test flow-3.3 {a cell listed twice is refused before anything runs} -body {
    set out [geknee::flow::out_dir ci tt_025C_1v80]
    set channel [open [file join $out cells.txt] w]
    puts $channel "left by an earlier run"
    close $channel
    list [geknee::flow::main {characterise -cells {sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__clkinv_8}}] \
        [file exists [file join $out cells.txt]]
} -result {1 1}

test flow-3.2 {merge with no record of a completed run fails} -body {
    set out [geknee::flow::out_dir study tt_025C_1v80]
    file delete [file join $out cells.txt]
    geknee::flow::main {merge -profile study}
} -result 1

test flow-2.3 {unknown subcommands, checks and options are refused} -body {
    list [geknee::flow::main {frobnicate}] [geknee::flow::main {check nothing}] \
        [geknee::flow::main {characterise -speed 2}]
} -errorOutput "geknee: unknown command 'frobnicate'; run geknee help for the usage
geknee: unknown check 'nothing' (known: arcs, bands, gates, mapping, misses, paths, unseen)
geknee: unknown option '-speed' for characterise; run geknee help for the usage
" -result {1 1 1}

test flow-5.1 {a path below the working folder is shown relative to it, and any other path as it stands} -setup {
    set before [pwd]
    file mkdir [file join $scratch here sub] [file join $scratch here2]
    cd [file join $scratch here]
    set here [pwd]
} -body {
    list [geknee::flow::shown [file join $here sub report.json]] [geknee::flow::shown [file join $here report.json]] \
        [expr {[geknee::flow::shown $here] eq $here}] \
        [expr {[geknee::flow::shown [file join [file dirname $here] here2 report.json]] eq [file join [file dirname $here] here2 report.json]}] \
        [geknee::flow::shown /report.json] [geknee::flow::shown sub/report.json]
} -cleanup {
    cd $before
} -result {sub/report.json report.json 1 1 /report.json sub/report.json}

removeDirectory flow_scratch
# Check the overlay guard of every batch, with the pool replaced by a recorder
set clash_arc [dict create cell sky130_fd_sc_hd__clkinv_8 pin A output Y side {} sense negative_unate \
    when "" key sky130_fd_sc_hd__clkinv_8/A-Y]
proc clash_states {} {
    set sets [dict create overlay_slews {0.0133352 0.0237137} overlay_loads {0.00059 0.00105}]
    set header [geknee::kit::header sky130_fd_sc_hd__tt_025C_1v80.lib]
    return [dict create sky130_fd_sc_hd__clkinv_8/A-Y [dict create arc $::clash_arc sets $sets header $header \
        samples [dict create] failures {} decks {} slews {}]]
}
proc clash_run {jobs label} {
    rename geknee::pool::run_each geknee::pool::Stubbed
    proc geknee::pool::run_each {decks checks args} {
        set ::clash_decks $decks
        return [lmap deck $decks {dict create status failed key none message "not run"}]
    }
    set states [clash_states]
    set ::clash_decks {}
    try {
        geknee::flow::simulate states tt_025C_1v80 $jobs $label
        return ok
    } on error message {
        return $message
    } finally {
        rename geknee::pool::run_each {}
        rename geknee::pool::Stubbed geknee::pool::run_each
    }
}

test flow-4.1 {a band or follow-up point on an overlay slew or load is refused} -body {
    list [clash_run {{sky130_fd_sc_hd__clkinv_8/A-Y {{0.0133352 0.0005} {0.05 0.0005}}}} "band decks, round 1"] \
        [clash_run {{sky130_fd_sc_hd__clkinv_8/A-Y {{0.05 0.00105}}}} "follow-up decks"]
} -result {{sky130_fd_sc_hd__clkinv_8/A-Y: band decks, round 1 would simulate overlay slews 0.0133352} {sky130_fd_sc_hd__clkinv_8/A-Y: follow-up decks would simulate overlay loads 0.00105}}

test flow-4.2 {a candidate on an overlay coordinate is refused, even when that point is also an overlay point} -body {
    clash_run {{sky130_fd_sc_hd__clkinv_8/A-Y {{0.0237137 0.0005}} {{0.0237137 0.00059} {0.0237137 0.00105}}}} "first decks"
} -result {sky130_fd_sc_hd__clkinv_8/A-Y: first decks would simulate overlay slews 0.0237137}

test flow-4.3 {overlay points of a first deck are simulated with its candidates, each once} -body {
    set result [clash_run {{sky130_fd_sc_hd__clkinv_8/A-Y {{0.01 0.0005} {0.05 0.0005}} {{0.0133352 0.00059} {0.01 0.0005}}}} "first decks"]
    regexp {compose slews values ([^\n]*)} [lindex $::clash_decks 0] -> slews
    regexp {compose loads values ([^\n]*)} [lindex $::clash_decks 0] -> loads
    list $result [llength $::clash_decks] $slews $loads
} -result {ok 1 {1e-11 5e-11 1.33352e-11} {5e-16 5e-16 5.9e-16}}

cleanupTests
