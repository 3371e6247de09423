# Written header against the shipped header

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee
source [file join $root tests cases liberty_cells.tcl]

# Read the shipped header's text, up to the first cell
set shipped_file [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set channel [open $shipped_file]
set text [read $channel 200000]
close $channel
set text [string range $text 0 [string first "cell (" $text]]

# Find one simple attribute in the shipped text
proc shipped {name} {
    if {![regexp -line "^\\s*$name\\s*:\\s*\"?(\[^\";\]+?)\"?\\s*;" $::text -> value]} {
        error "the shipped header has no $name"
    }
    return [string trim $value]
}

# Write a cell with the kit reader's header and read it back
set work [makeDirectory header_work]
set written_file [file join $work sky130_fd_sc_hd__xor2_1.lib]
set kit_header [dict merge [geknee::kit::header sky130_fd_sc_hd__tt_025C_1v80.lib] [dict create corner tt_025C_1v80]]
geknee::liberty::write_cell $written_file $kit_header $xor2_cell $xor2_tables $xor2_pincaps
set written [dict get [geknee::liberty::read $written_file] header]

set number 0
foreach name {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit
              default_operating_conditions} {
    test header-1.[incr number] "$name matches the shipped header" -body {
        expr {[dict get $written $name] eq [shipped $name]}
    } -result 1
}
foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
              output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
              slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library
              nom_process nom_temperature nom_voltage} {
    test header-1.[incr number] "$name matches the shipped header" -body {
        expr {[dict get $written $name] == [shipped $name]}
    } -result 1
}

test header-2.1 {capacitive_load_unit matches the shipped header} -body {
    regexp {capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(\w+)"?\s*\)} $text -> value unit
    lassign [dict get $written capacitive_load_unit] written_value written_unit
    list [expr {$written_value == $value}] [string equal -nocase $written_unit $unit]
} -result {1 1}

test header-2.2 {every voltage_map entry matches the shipped header} -body {
    set shipped_map [dict create]
    foreach {all name volts} [regexp -all -inline {voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([0-9.]+)\s*\)} $text] {
        dict set shipped_map $name $volts
    }
    set differ {}
    dict for {name volts} $shipped_map {
        if {![dict exists $written voltage_map $name] || [dict get $written voltage_map $name] != $volts} {
            lappend differ $name
        }
    }
    list [dict size $shipped_map] [dict size [dict get $written voltage_map]] $differ
} -result {8 8 {}}

test header-2.3 {the operating conditions match the shipped header} -body {
    regexp {operating_conditions\s*\(\s*"(\w+)"\s*\)\s*\{([^\}]*)\}} $text -> name body
    set differ {}
    foreach key {voltage process temperature} {
        regexp "$key\\s*:\\s*(\[0-9.\]+)" $body -> value
        if {[dict get $written operating_conditions $name $key] != $value} {
            lappend differ $key
        }
    }
    regexp {tree_type\s*:\s*"?(\w+)"?} $body -> tree
    list $name $differ [expr {[dict get $written operating_conditions $name tree_type] eq $tree}]
} -result {tt_025C_1v80 {} 1}

test header-3.1 {a missing shipped attribute is an error, not a pass} -body {
    catch {shipped no_such_attribute}
} -result 1

removeDirectory header_work
cleanupTests
