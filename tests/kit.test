# Kit reader tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

set cases [file join $root tests cases]
set library sky130_fd_sc_hd
set inv ${library}__clkinv_8
set adder ${library}__fa_1

# Build a kit folder from links to the real kit, leaving out or replacing files
proc fake_kit {folder args} {
    set real [file join $::env(PDK_ROOT) sky130A]
    set files [dict create \
        netlist libs.ref/$::library/spice/$::library.spice \
        lef libs.ref/$::library/lef/$::library.lef \
        models libs.tech/combined/sky130.lib.spice]
    set options [dict merge {-omit {} -liberty {} -models {} -netlist {} -lef {}} $args]
    file delete -force $folder
    file mkdir [file join $folder sky130A libs.ref $::library lib]
    dict for {role path} $files {
        if {$role in [dict get $options -omit]} {
            continue
        }
        set target [file join $folder sky130A $path]
        file mkdir [file dirname $target]
        if {[dict get $options -$role] ne ""} {
            file copy [dict get $options -$role] $target
        } else {
            file link -symbolic $target [file join $real $path]
        }
    }
    dict for {name source} [dict get $options -liberty] {
        file copy $source [file join $folder sky130A libs.ref $::library lib $name]
    }
    return $folder
}

# Run a script with PDK_ROOT pointing at another folder, then restore the kit
proc with_root {folder script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $folder
    set status [catch {uplevel 1 $script} result options]
    set ::env(PDK_ROOT) $saved
    geknee::kit::open
    return -options $options $result
}

# Every number written inside the values statements of a Liberty file
proc values_numbers {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set numbers {}
    set inside 0
    foreach line $lines {
        if {[regexp {^\s*values\s*\(} $line]} {
            set inside 1
        }
        if {$inside} {
            foreach number [regexp -all -inline {[0-9]+\.[0-9]+} $line] {
                lappend numbers [expr {double($number)}]
            }
            if {[string index [string trimright $line] end] ne "\\"} {
                set inside 0
            }
        }
    }
    return [lsort -unique -real $numbers]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] geknee-kit-[pid]]
puts "kit.test: PDK_ROOT [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : {is not set}}]"

# Opening the kit

test kit-open-1 {the default kit opens below PDK_ROOT} -body {
    file tail [geknee::kit::open]
} -result sky130A

test kit-open-2 {an unknown kit name fails} -body {
    geknee::kit::open nokit
} -returnCodes error -match glob -result {kit nokit not found: */nokit is not a folder}

test kit-open-3 {an unset PDK_ROOT fails} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set status [catch {geknee::kit::open} message]
    set env(PDK_ROOT) $saved
    geknee::kit::open
    list $status $message
} -result {1 {PDK_ROOT is not set, so kit sky130A cannot be found}}

test kit-open-4 {a kit without its LEF fails and names the file} -body {
    with_root [fake_kit [file join $scratch nolef] -omit lef] {
        geknee::kit::open
    }
} -returnCodes error -match glob -result {kit sky130A is missing its lef file */lef/sky130_fd_sc_hd.lef}

test kit-open-5 {a kit without its model library fails} -body {
    with_root [fake_kit [file join $scratch nomodels] -omit models] {
        geknee::kit::open
    }
} -returnCodes error -match glob -result {kit sky130A is missing its models file */combined/sky130.lib.spice}

# Netlist

test kit-subckt-1 {clkinv_8 ports and devices} -body {
    set subckt [geknee::kit::subckt $inv]
    list [dict get $subckt name] [dict get $subckt ports] [llength [dict get $subckt devices]]
} -result [list $inv {A VGND VNB VPB VPWR Y} 20]

test kit-subckt-2 {fa_1 ports, devices and one transistor in full} -body {
    set subckt [geknee::kit::subckt $adder]
    set device [lsearch -inline -index 1 [dict get $subckt devices] X14]
    list [dict get $subckt ports] [llength [dict get $subckt devices]] $device
} -result {{A B CIN VGND VNB VPB VPWR COUT SUM} 28 {name X14 drain VPWR gate a_995_47# source SUM bulk VPB model sky130_fd_pr__pfet_01v8_hvt w 1.0 l 0.15}}

test kit-subckt-3 {the text runs from .subckt to .ends} -body {
    set lines [split [dict get [geknee::kit::subckt $adder] text] \n]
    list [lindex $lines 0] [lindex $lines end] [llength $lines]
} -result [list ".subckt $adder A B CIN VGND VNB VPB VPWR COUT SUM" .ends 30]

test kit-subckt-4 {continuation lines are joined} -body {
    set subckt [geknee::kit::subckt ${library}__sdfbbn_1]
    list [lrange [dict get $subckt ports] end-2 end] [string match "*\n+*" [dict get $subckt text]]
} -result {{VPWR Q Q_N} 0}

test kit-subckt-5 {an unknown cell fails and names the netlist} -body {
    geknee::kit::subckt ${library}__nosuchcell_1
} -returnCodes error -match glob -result "cell ${library}__nosuchcell_1 not found in */spice/$library.spice"

test kit-subckt-6 {a case netlist with continuation lines inside a device} -body {
    with_root [fake_kit [file join $scratch cells] -netlist [file join $cases kit_cells.spice]] {
        geknee::kit::open
        set subckt [geknee::kit::subckt case_inv]
        list [dict get $subckt ports] [lindex [dict get $subckt devices] 1]
    }
} -result {{A VGND VNB VPB VPWR Y} {name X1 drain Y gate A source VPWR bulk VPB model sky130_fd_pr__pfet_01v8_hvt w 1.0 l 0.15}}

test kit-subckt-7 {a transistor without a width or with a garbled one fails} -body {
    with_root [fake_kit [file join $scratch cells] -netlist [file join $cases kit_cells.spice]] {
        geknee::kit::open
        lmap cell {case_nowidth case_badwidth} {
            catch {geknee::kit::subckt $cell} message
            set message
        }
    }
} -result {{device X0 of case_nowidth has no w} {device X0 of case_badwidth: not a SPICE number: 'wide'}}

test kit-subckt-8 {a subcircuit without .ends fails} -body {
    with_root [fake_kit [file join $scratch open] -netlist [file join $cases kit_open.spice]] {
        geknee::kit::open
        geknee::kit::subckt case_open
    }
} -returnCodes error -match glob -result {subcircuit case_open in */sky130_fd_sc_hd.spice has no .ends}

test kit-number-1 {SPICE numbers with scale suffixes} -body {
    lmap text {1e+06u 420000u 150000u 2.5meg 3k 7} {geknee::kit::Number $text}
} -result {1.0 0.42 0.15 2500000.0 3000.0 7.0}

test kit-number-2 {a garbled SPICE number fails} -body {
    geknee::kit::Number w42
} -returnCodes error -result {not a SPICE number: 'w42'}

# Models

test kit-models-1 {the tt section keeps its parameters and has absolute includes} -body {
    set lines [geknee::kit::model_lines tt]
    set problems {}
    foreach line $lines {
        if {[regexp -nocase {^\.lib} $line]} {
            lappend problems "lib: $line"
        } elseif {[regexp {^\.include "(.*)"$} $line -> path]} {
            if {[file pathtype $path] ne "absolute" || ![file isfile $path]} {
                lappend problems "include: $line"
            }
        } elseif {![string match .param* $line]} {
            lappend problems "other: $line"
        }
    }
    list [llength [lsearch -all $lines .param*]] [llength [lsearch -all $lines .include*]] $problems
} -result {5 13 {}}

test kit-models-2 {model files are closed under .include} -body {
    set files [geknee::kit::model_files tt]
    set problems {}
    foreach path $files {
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach {- name} [regexp -all -inline -nocase -line {^[ \t]*\.include[ \t]+(\S+)} $text] {
            set target [file normalize [file join [file dirname $path] [string trim $name {"}]]]
            if {$target ni $files} {
                lappend problems "$path includes $target"
            }
        }
    }
    set nested [lsearch -all -inline $files */corners/all.spice]
    list [expr {[llength $files] > 13}] [expr {[llength [lsort -unique $files]] == [llength $files]}] \
        [llength $nested] $problems
} -result {1 1 1 {}}

test kit-models-3 {nested includes resolve from their own folder} -body {
    set files [geknee::kit::model_files tt]
    set deep [lsearch -inline $files */sky130_fd_pr__special_nfet_pass_lvt__tt.corner.spice]
    list [file isfile $deep] [string match */libs.ref/sky130_fd_pr/spice/* $deep]
} -result {1 1}

test kit-models-4 {an unknown section fails} -body {
    geknee::kit::model_lines nosection
} -returnCodes error -match glob -result {model section nosection not found in */sky130.lib.spice}

test kit-models-5 {a missing include, a stray statement and an open section fail} -body {
    with_root [fake_kit [file join $scratch models] -models [file join $cases kit_models.spice]] {
        geknee::kit::open
        lmap section {tt odd open} {
            catch {geknee::kit::model_lines $section} message
            regsub -all {/\S*/} $message {.../} message
            set message
        }
    }
} -result {{section tt of .../sky130.lib.spice includes .../missing.spice, which is missing} {line 10 of .../sky130.lib.spice is neither .param nor .include: .option scale=1e-6} {model section open in .../sky130.lib.spice has no .endl}}

# Liberty header

set header [geknee::kit::header ${library}__tt_025C_1v80.lib]

foreach {name expected} {
    time_unit 1ns
    voltage_unit 1V
    current_unit 1mA
    pulling_resistance_unit 1kohm
    leakage_power_unit 1nW
    default_operating_conditions tt_025C_1v80
    library sky130_fd_sc_hd__tt_025C_1v80
} {
    test kit-header-$name "header $name" -body {
        dict get $header $name
    } -result $expected
}

foreach {name expected} {
    input_threshold_pct_rise 50
    input_threshold_pct_fall 50
    output_threshold_pct_rise 50
    output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 20
    slew_lower_threshold_pct_fall 20
    slew_upper_threshold_pct_rise 80
    slew_upper_threshold_pct_fall 80
    slew_derate_from_library 1
    nom_process 1
    nom_temperature 25
    nom_voltage 1.8
} {
    test kit-header-$name "header $name" -body {
        expr {[dict get $header $name] == $expected}
    } -result 1
}

test kit-header-capacitive_load_unit {the number as written and the unit} -body {
    dict get $header capacitive_load_unit
} -result {1.0000000000 pf}

test kit-header-operating_conditions {operating conditions by name} -body {
    set conditions [dict get $header operating_conditions tt_025C_1v80]
    list [dict keys [dict get $header operating_conditions]] \
        [expr {[dict get $conditions voltage] == 1.8}] [expr {[dict get $conditions process] == 1}] \
        [expr {[dict get $conditions temperature] == 25}] [dict get $conditions tree_type]
} -result {tt_025C_1v80 1 1 1 balanced_tree}

test kit-header-voltage_map {supply voltages} -body {
    set map [dict get $header voltage_map]
    lmap supply {VPWR VPB VGND VNB} {expr {double([dict get $map $supply])}}
} -result {1.8 1.8 0.0 0.0}

test kit-header-100C {the 100 C header has its own temperature} -body {
    set hot [geknee::kit::header ${library}__tt_100C_1v80.lib]
    list [expr {[dict get $hot nom_temperature] == 100}] [dict get $hot default_operating_conditions]
} -result {1 tt_100C_1v80}

test kit-header-case {a header whose values statement is not Liberty still reads} -body {
    with_root [fake_kit [file join $scratch header] -liberty [list case.lib [file join $cases kit_values.lib]]] {
        geknee::kit::open
        set case [geknee::kit::header case.lib]
        list [dict get $case library] [dict get $case nom_temperature] \
            [dict get $case input_threshold_pct_rise] [dict get $case slew_upper_threshold_pct_fall]
    }
} -result {case_values 31.000000000 52.000000000 90.000000000}

test kit-header-missing-attribute {a header without slew_derate_from_library fails} -body {
    with_root [fake_kit [file join $scratch missing] -liberty [list case.lib [file join $cases kit_header_missing.lib]]] {
        geknee::kit::open
        geknee::kit::header case.lib
    }
} -returnCodes error -match glob -result {*/case.lib: attribute slew_derate_from_library missing from the header}

test kit-header-garbled {an unparsed header line fails} -body {
    with_root [fake_kit [file join $scratch garbled] -liberty [list case.lib [file join $cases kit_header_garbled.lib]]] {
        geknee::kit::open
        geknee::kit::header case.lib
    }
} -returnCodes error -match glob -result {*/case.lib: cannot parse line 3: time_unit "1ns";}

test kit-header-text {a threshold that is not a number fails} -body {
    with_root [fake_kit [file join $scratch text] -liberty [list case.lib [file join $cases kit_header_text.lib]]] {
        geknee::kit::open
        geknee::kit::header case.lib
    }
} -returnCodes error -match glob -result {*/case.lib: attribute nom_voltage is not a number: 'low'}

test kit-header-nofile {a missing Liberty file fails} -body {
    geknee::kit::header ${library}__tt_025C_0v00.lib
} -returnCodes error -match glob -result "Liberty file ${library}__tt_025C_0v00.lib not found in */lib"

# Breakpoints

test kit-breakpoints-1 {clkinv_8 Y from A} -body {
    set points [geknee::kit::breakpoints $inv Y A]
    set slews [dict get $points index_1]
    set loads [dict get $points index_2]
    list [dict keys $points] [llength $slews] [llength $loads] \
        [lindex $slews 0] [lindex $slews end] [lindex $loads 0] [lindex $loads end]
} -result {{index_1 index_2} 7 7 0.01 1.5 0.0005 1.38154}

test kit-breakpoints-2 {fa_1 SUM from A} -body {
    set points [geknee::kit::breakpoints $adder SUM A]
    set loads [dict get $points index_2]
    list [llength [dict get $points index_1]] [llength $loads] [lindex $loads 0] [lindex $loads end]
} -result {7 7 0.0005 0.15565}

test kit-breakpoints-3 {an unknown cell, output or pin fails} -body {
    lmap call [list [list ${library}__nosuchcell_1 Y A] [list $inv X A] [list $inv Y B]] {
        catch {geknee::kit::breakpoints {*}$call} message
        regsub -all {/\S*/} $message {.../} message
        set message
    }
} -result [list \
    "cell ${library}__nosuchcell_1 not found in .../${library}__tt_025C_1v80.lib" \
    "cell $inv has no timing group on output X in .../${library}__tt_025C_1v80.lib" \
    "cell $inv output Y has no cell_rise timing group related to pin B in .../${library}__tt_025C_1v80.lib"]

# The case file writes unparseable text inside its values statements, puts one
# values statement ahead of the indexes, and gives internal power its own indexes.
test kit-breakpoints-no-values {breakpoints hold no number that only a values table holds} -body {
    set file [file join $cases kit_values.lib]
    with_root [fake_kit [file join $scratch values] -liberty [list ${library}__tt_025C_1v80.lib $file]] {
        geknee::kit::open
        set points [geknee::kit::breakpoints case_inv Y A]
    }
    set tables [values_numbers $file]
    set leaked [lmap number [concat {*}[dict values $points]] {
        if {$number in $tables} { set number } else { continue }
    }]
    list [llength $tables] $points $leaked
} -result {47 {index_1 {0.01 0.2 1.5} index_2 {0.0005 0.04 0.3}} {}}

test kit-breakpoints-conflict {two timing groups of one pin with different breakpoints fail} -body {
    with_root [fake_kit [file join $scratch conflict] -liberty [list ${library}__tt_025C_1v80.lib [file join $cases kit_values.lib]]] {
        geknee::kit::open
        geknee::kit::breakpoints case_twice X A
    }
} -returnCodes error -match glob -result {cell case_twice output X pin A: timing groups in */lib/sky130_fd_sc_hd__tt_025C_1v80.lib disagree on their breakpoints}

test kit-breakpoints-garbled {an unparsed line in the cell group fails} -body {
    with_root [fake_kit [file join $scratch cellgarbled] -liberty [list ${library}__tt_025C_1v80.lib [file join $cases kit_values.lib]]] {
        geknee::kit::open
        geknee::kit::breakpoints case_garbled Y A
    }
} -returnCodes error -match glob -result {* cell case_garbled: cannot parse line 9: index_1("0.0100000000, 0.2000000000, 1.5000000000")}

test kit-breakpoints-text {a breakpoint that is not a number fails} -body {
    with_root [fake_kit [file join $scratch celltext] -liberty [list ${library}__tt_025C_1v80.lib [file join $cases kit_values.lib]]] {
        geknee::kit::open
        geknee::kit::breakpoints case_text Y A
    }
} -returnCodes error -result {index_1 of cell_rise holds 'fast', not a number}

# Groups and pin directions

test kit-shape-1 {dfxtp_1, conb_1, decap_3 and ebufn_1 in the shipped Liberty} -body {
    lmap cell {dfxtp_1 conb_1 decap_3 ebufn_1} {
        set shape [geknee::kit::liberty_cell ${library}__$cell]
        list [lsort -unique [dict get $shape groups]] [dict get $shape pins] [dict get $shape three_state]
    }
} -result {{{ff leakage_power pg_pin pin} {CLK input D input Q output} {}} {{pg_pin pin} {HI output LO output} {}} {pg_pin {} {}} {{leakage_power pg_pin pin} {A input TE_B input Z output} Z}}

test kit-shape-2 {a case cell gives its groups in order and every pin direction, internal included} -body {
    with_root [fake_kit [file join $scratch kinds] -liberty [list ${library}__tt_025C_1v80.lib [file join $cases kit_kinds.lib]]] {
        geknee::kit::open
        geknee::kit::liberty_cell case_latch
    }
} -result {groups {latch pg_pin pin pin pin pin} pins {D input GATE input M0 internal Q output} three_state {}}

test kit-shape-3 {a cell missing from the shipped Liberty, a garbled line and an open group fail} -body {
    with_root [fake_kit [file join $scratch kinds] -liberty [list ${library}__tt_025C_1v80.lib [file join $cases kit_kinds.lib]]] {
        geknee::kit::open
        lmap cell {case_none case_garbled case_open} {
            catch {geknee::kit::liberty_cell $cell} message
            regsub -all {/\S*/} $message {.../} message
            set message
        }
    }
} -result [list "cell case_none not found in .../${library}__tt_025C_1v80.lib" \
    ".../${library}__tt_025C_1v80.lib cell case_garbled: cannot parse line 3: direction \"input\";" \
    ".../${library}__tt_025C_1v80.lib: cell case_open group is not closed"]

# LEF

test kit-area-1 {clkinv_8 area from the LEF size} -body {
    geknee::kit::area $inv
} -result 16.2656

test kit-area-2 {fa_1 area from the LEF size} -body {
    geknee::kit::area $adder
} -result 20.0192

test kit-directions-1 {signal pins of fa_1 without supplies} -body {
    geknee::kit::directions $adder
} -result {A input B input CIN input COUT output SUM output}

test kit-directions-2 {signal pins of clkinv_8} -body {
    geknee::kit::directions $inv
} -result {A input Y output}

test kit-lef-unknown {an unknown cell fails in the LEF} -body {
    geknee::kit::area ${library}__nosuchcell_1
} -returnCodes error -match glob -result "cell ${library}__nosuchcell_1 not found in */lef/$library.lef"

test kit-lef-case {area and directions of a case macro with a three-state output} -body {
    with_root [fake_kit [file join $scratch lef] -lef [file join $cases kit_cells.lef]] {
        geknee::kit::open
        list [geknee::kit::area case_area] [geknee::kit::directions case_area]
    }
} -result {3.085 {A input Z output}}

test kit-lef-garbled {a macro without a size, with a garbled size or without a direction fails} -body {
    with_root [fake_kit [file join $scratch lef] -lef [file join $cases kit_cells.lef]] {
        geknee::kit::open
        lmap cell {case_nosize case_badsize case_nodirection} {
            catch {geknee::kit::directions $cell} message
            regsub -all {/\S*/} $message {.../} message
            set message
        }
    }
} -result {{MACRO case_nosize in .../sky130_fd_sc_hd.lef has no SIZE} {MACRO case_badsize in .../sky130_fd_sc_hd.lef has a garbled SIZE:   SIZE 1.380 BY ;} {pin A of case_nodirection in .../sky130_fd_sc_hd.lef has direction ''}}

file delete -force $scratch
cleanupTests
