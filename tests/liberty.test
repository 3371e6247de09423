# Liberty writer, reader and merge tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

source [file join $root tests cases liberty_cells.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] geknee_liberty_[pid]]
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

# Replace the first occurrence of a string
proc damage {text old new} {
    set at [string first $old $text]
    if {$at < 0} {
        error "damage: \"$old\" does not occur"
    }
    return [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
}

proc line_of {text pattern} {
    set at [string first $pattern $text]
    return [expr {[regexp -all \n [string range $text 0 $at]] + 1}]
}

# Read a library in OpenSTA and return its output
proc sta_read {file} {
    set script [file join $::work sta_read.tcl]
    spit $script "read_liberty [list $file]\nputs \"@@ cells \[llength \[get_lib_cells */*\]\]\"\n"
    exec sta -no_init -no_splash -exit $script 2>@1
}

proc same_numbers {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {[llength $a] != [llength $b]} {
            return 0
        }
        foreach x $a y $b {
            if {$x != $y} {
                return 0
            }
        }
    }
    return 1
}

set xor2_file [file join $work cells sky130_fd_sc_hd__xor2_1.lib]
set inv_file [file join $work cells sky130_fd_sc_hd__inv_1.lib]
geknee::liberty::write_cell $xor2_file $header $xor2_cell $xor2_tables $xor2_pincaps
geknee::liberty::write_cell $inv_file $header $inv_cell $inv_tables $inv_pincaps
set xor2 [geknee::liberty::read $xor2_file]

# Compare header attributes one by one
test liberty-1.1 {library is named after the corner} -body {
    dict get $xor2 header name
} -result geknee_sky130_fd_sc_hd__tt_025C_1v80

test liberty-1.2 {delay model} -body {
    dict get $xor2 header delay_model
} -result table_lookup

set number 2
foreach key {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit
             default_operating_conditions} {
    test liberty-1.[incr number] "header $key" -body {
        expr {[dict get $xor2 header $key] eq [dict get $header $key]}
    } -result 1
}
test liberty-1.[incr number] {header capacitive_load_unit} -body {
    lassign [dict get $xor2 header capacitive_load_unit] value unit
    list [expr {$value == [lindex [dict get $header capacitive_load_unit] 0]}] \
        [expr {$unit eq [lindex [dict get $header capacitive_load_unit] 1]}]
} -result {1 1}
foreach key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
             output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
             slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library
             nom_process nom_temperature nom_voltage} {
    test liberty-1.[incr number] "header $key" -body {
        expr {[dict get $xor2 header $key] == [dict get $header $key]}
    } -result 1
}
dict for {name volts} [dict get $header voltage_map] {
    test liberty-1.[incr number] "header voltage_map $name" -body {
        expr {[dict get $xor2 header voltage_map $name] == $volts}
    } -result 1
}
dict for {name condition} [dict get $header operating_conditions] {
    dict for {key value} $condition {
        test liberty-1.[incr number] "header operating_conditions $name $key" -body {
            expr {[dict get $xor2 header operating_conditions $name $key] eq $value
                  || [dict get $xor2 header operating_conditions $name $key] == $value}
        } -result 1
    }
}
test liberty-1.[incr number] {no extra voltage_map or operating_conditions entries} -body {
    list [dict size [dict get $xor2 header voltage_map]] \
        [dict size [dict get $xor2 header operating_conditions]]
} -result [list [dict size [dict get $header voltage_map]] [dict size [dict get $header operating_conditions]]]

# Compare the cell
set cell [dict get $xor2 cells sky130_fd_sc_hd__xor2_1]
test liberty-2.1 {area} -body {
    expr {[dict get $cell area] == 8.7584}
} -result 1

test liberty-2.2 {pg_pins and their types} -body {
    set types {}
    dict for {pin attributes} [dict get $cell pg_pins] {
        lappend types $pin [dict get $attributes pg_type] [dict get $attributes voltage_name]
    }
    set types
} -result {VPWR primary_power VPWR VGND primary_ground VGND VPB nwell VPB VNB pwell VNB}

test liberty-2.3 {input capacitances} -body {
    set found {}
    dict for {pin caps} $xor2_pincaps {
        dict for {key value} $caps {
            lappend found [expr {[dict get $cell pins $pin $key] == $value}]
        }
    }
    set found
} -result {1 1 1 1 1 1}

test liberty-2.4 {every signal pin has its supplies and direction} -body {
    set found {}
    dict for {pin attributes} [dict get $cell pins] {
        lappend found $pin [dict get $attributes direction] \
            [dict get $attributes related_power_pin] [dict get $attributes related_ground_pin]
    }
    set found
} -result {A input VPWR VGND B input VPWR VGND X output VPWR VGND}

test liberty-2.5 {output function and max_capacitance} -body {
    list [dict get $cell pins X function] [expr {[dict get $cell pins X max_capacitance] == 0.06}]
} -result {{(A&!B) | (!A&B)} 1}

test liberty-2.6 {one timing group per arc, with its state and sense} -body {
    set found {}
    foreach arc [dict get $cell timing] {
        lappend found [dict get $arc pin] [dict get $arc output] [dict get $arc when] \
            [dict get $arc sdf_cond] [dict get $arc sense] [dict get $arc type]
    }
    set found
} -result {A X !B {B == 1'b0} positive_unate combinational A X B {B == 1'b1} negative_unate combinational B X !A {A == 1'b0} positive_unate combinational B X A {A == 1'b1} negative_unate combinational}

test liberty-2.7 {tables read back as written} -body {
    set found {}
    foreach arc [dict get $cell timing] given [dict get $xor2_cell arcs] {
        set table [dict get $xor2_tables [dict get $given template]]
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set read [dict get $arc tables $kind]
            lappend found [expr {[same_numbers [list [dict get $read index_1]] [list [dict get $table index_1]]]
                                 && [same_numbers [list [dict get $read index_2]] [list [dict get $table index_2]]]
                                 && [same_numbers [dict get $read values] [dict get $table $kind]]}]
        }
    }
    lsort -unique $found
} -result 1

test liberty-2.8 {templates name the two variables} -body {
    dict get $xor2 templates xor2_1_X_B_A
} -result {variable_1 input_net_transition variable_2 total_output_net_capacitance index_1 {0.01 1.5} index_2 {0.0005 0.06}}

test liberty-2.9 {arc without a state has no when or sdf_cond} -body {
    set text [slurp $inv_file]
    list [regexp {when :} $text] [regexp {sdf_cond :} $text]
} -result {0 0}

# Check number formatting
test liberty-3.1 {six significant digits} -body {
    set tables [dict create round [dict create index_1 {0.0123456789 1.5} index_2 {0.00050000001 0.09}]]
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        dict set tables round $kind {{0.123456789 1234567.89} {-0.0000123456789 2}}
    }
    set info [dict replace $inv_cell arcs {{output Y pin A when "" sdf_cond "" sense negative_unate template round}}]
    set file [file join $work round.lib]
    geknee::liberty::write_cell $file $header $info $tables $inv_pincaps
    set table [dict get [geknee::liberty::read $file] cells sky130_fd_sc_hd__inv_1 timing]
    set table [dict get [lindex $table 0] tables cell_rise]
    list [dict get $table index_1] [dict get $table index_2] [dict get $table values]
} -result {{0.0123457 1.5} {0.0005 0.09} {{0.123457 1.23457e+06} {-1.23457e-05 2}}}

test liberty-3.2 {only arcs with tables are written} -body {
    set file [file join $work partial.lib]
    geknee::liberty::write_cell $file $header $xor2_cell [dict remove $xor2_tables xor2_1_X_A_B] $xor2_pincaps
    set library [geknee::liberty::read $file]
    list [llength [dict get $library cells sky130_fd_sc_hd__xor2_1 timing]] \
        [lsort [dict keys [dict get $library templates]]]
} -result {3 {xor2_1_X_A_nB xor2_1_X_B_A xor2_1_X_B_nA}}

# Check writer errors
test liberty-4.1 {header without a threshold fails} -body {
    geknee::liberty::write_cell [file join $work bad.lib] [dict remove $header slew_upper_threshold_pct_fall] \
        $inv_cell $inv_tables $inv_pincaps
} -returnCodes error -match glob -result {*header has no slew_upper_threshold_pct_fall*}

test liberty-4.2 {non-numeric header value fails} -body {
    geknee::liberty::write_cell [file join $work bad.lib] [dict replace $header nom_voltage high] \
        $inv_cell $inv_tables $inv_pincaps
} -returnCodes error -match glob -result {*nom_voltage "high" is not a number*}

test liberty-4.3 {voltage_map without VNB fails} -body {
    geknee::liberty::write_cell [file join $work bad.lib] \
        [dict replace $header voltage_map {VPWR 1.8 VGND 0 VPB 1.8}] $inv_cell $inv_tables $inv_pincaps
} -returnCodes error -match glob -result {*voltage_map has no VNB*}

test liberty-4.4 {short table row fails} -body {
    set tables $inv_tables
    dict set tables inv_1_Y_A cell_fall {{1 2 3 4} {1 2 3} {1 2 3 4} {1 2 3 4}}
    geknee::liberty::write_cell [file join $work bad.lib] $header $inv_cell $tables $inv_pincaps
} -returnCodes error -match glob -result {*inv_1_Y_A cell_fall*row 2 has 3 values*}

test liberty-4.5 {unknown timing sense fails} -body {
    set info [dict replace $inv_cell arcs {{output Y pin A when "" sdf_cond "" sense upward template inv_1_Y_A}}]
    geknee::liberty::write_cell [file join $work bad.lib] $header $info $inv_tables $inv_pincaps
} -returnCodes error -match glob -result {*timing_sense "upward"*}

test liberty-4.6 {input without capacitance fails} -body {
    geknee::liberty::write_cell [file join $work bad.lib] $header $inv_cell $inv_tables {}
} -returnCodes error -match glob -result {*pincaps has no A*}

test liberty-4.8 {unknown operating condition attribute fails} -body {
    geknee::liberty::write_cell [file join $work bad.lib] \
        [dict replace $header operating_conditions {tt_025C_1v80 {process 1 voltage 1.8 temperature 25 corner tt}}] \
        $inv_cell $inv_tables $inv_pincaps
} -returnCodes error -match glob -result {*operating_conditions tt_025C_1v80 has an unknown attribute corner*}

# A puts in the writer's namespace shadows the global one, so the write fails
# after its file is open
test liberty-4.7 {a failed write leaves no file, no temporary file and no open channel} -setup {
    set channels [chan names]
    foreach namespace {geknee geknee::liberty} {
        proc ${namespace}::puts {args} {
            error "disk full"
        }
    }
} -body {
    set failed [catch {geknee::liberty::write_cell [file join $work bad.lib] $header $inv_cell $inv_tables $inv_pincaps} message]
    list $failed $message [file exists [file join $work bad.lib]] \
        [llength [glob -nocomplain -directory $work bad.lib.*.tmp]] [llength [lmap channel [chan names] {expr {$channel in $channels ? [continue] : $channel}}]]
} -cleanup {
    rename geknee::puts {}
    rename geknee::liberty::puts {}
    foreach channel [chan names] {
        if {$channel ni $channels} {
            close $channel
        }
    }
    file delete {*}[glob -nocomplain -directory $work bad.lib.*.tmp]
} -result {1 {disk full} 0 0 0}

test liberty-4.9 {a comment that holds */ anywhere fails, and a clean one is the first line} -body {
    set results {}
    foreach comment {{*/ ends it early} {ends */ it early} {ends it early */}} {
        lappend results [catch {geknee::liberty::write_cell [file join $work comment.lib] \
            [dict replace $header comment $comment] $inv_cell $inv_tables $inv_pincaps} message] $message
    }
    lappend results [catch {geknee::liberty::merge [file join $work bad_merge.lib] [list $inv_file] {*/ merged}} message] $message
    set file [file join $work commented.lib]
    geknee::liberty::write_cell $file [dict replace $header comment {made by geknee}] $inv_cell $inv_tables $inv_pincaps
    lappend results [lindex [split [slurp $file] \n] 0] [file exists [file join $work comment.lib]]
} -result {1 {liberty: a comment cannot hold */} 1 {liberty: a comment cannot hold */} 1 {liberty: a comment cannot hold */} 1 {liberty: a comment cannot hold */} {/* made by geknee */} 0}

# Check the merge
set merged [file join $work merged.lib]
geknee::liberty::merge $merged [list $xor2_file $inv_file]
set both [geknee::liberty::read $merged]

test liberty-5.1 {merge keeps every cell and template} -body {
    list [dict keys [dict get $both cells]] [llength [dict keys [dict get $both templates]]]
} -result {{sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__inv_1} 5}

test liberty-5.2 {merge keeps the header} -body {
    expr {[dict get $both header] eq [dict get $xor2 header]}
} -result 1

test liberty-5.3 {merged cells equal the per-cell files} -body {
    list [expr {[dict get $both cells sky130_fd_sc_hd__xor2_1] eq [dict get $xor2 cells sky130_fd_sc_hd__xor2_1]}] \
        [expr {[dict get $both cells sky130_fd_sc_hd__inv_1]
               eq [dict get [geknee::liberty::read $inv_file] cells sky130_fd_sc_hd__inv_1]}]
} -result {1 1}

test liberty-5.4 {merge fails on a duplicate cell} -body {
    set tables [dict create inv_1_Y_A_copy [dict get $inv_tables inv_1_Y_A]]
    set info [dict replace $inv_cell arcs {{output Y pin A when "" sdf_cond "" sense negative_unate template inv_1_Y_A_copy}}]
    set copy [file join $work copy inv_1.lib]
    geknee::liberty::write_cell $copy $header $info $tables $inv_pincaps
    geknee::liberty::merge [file join $work bad_merge.lib] [list $xor2_file $inv_file $copy]
} -returnCodes error -match glob -result {*cell sky130_fd_sc_hd__inv_1 is in both*}

test liberty-5.5 {merge fails on a duplicate template} -body {
    set info [dict replace $inv_cell cell sky130_fd_sc_hd__inv_2]
    set copy [file join $work copy inv_2.lib]
    geknee::liberty::write_cell $copy $header $info $inv_tables $inv_pincaps
    geknee::liberty::merge [file join $work bad_merge.lib] [list $inv_file $copy]
} -returnCodes error -match glob -result {*lu_table_template inv_1_Y_A is in both*}

test liberty-5.6 {merge fails on headers that differ} -body {
    set copy [file join $work copy inv_hot.lib]
    geknee::liberty::write_cell $copy [dict replace $header nom_temperature 100.00000000] \
        $xor2_cell $xor2_tables $xor2_pincaps
    geknee::liberty::merge [file join $work bad_merge.lib] [list $inv_file $copy]
} -returnCodes error -match glob -result {*nom_temperature*differs*}

test liberty-5.7 {failed merges leave no file} -body {
    file exists [file join $work bad_merge.lib]
} -result 0

# Check the reader on garbled files, each naming the line where it fails
set text [slurp $xor2_file]
foreach {number name old new offset pattern} {
    1 {missing semicolon} {area : 8.7584 ;} {area : 8.7584} 1 {*expected ";" after area*}
    2 {non-numeric value} {0.0586619} {0.05x6619} 0 {*"0.05x6619" in values is not a number*}
    3 {short row} {"0.048675, 0.0757741, 0.149923, 0.332443"} {"0.048675, 0.0757741, 0.149923"} -1 {*row 2 has 3 values for 4*}
    8 {stray backslash} {direction : output ;} {direction : output ; \ } 0 {*unexpected "\\"*}
    7 {empty index} {index_2 ("0.0005, 0.005, 0.02, 0.06") ;} {index_2 ("") ;} 0 {*index_2 is empty*}
    4 {unknown template} {cell_fall ("xor2_1_X_B_A")} {cell_fall ("xor2_1_X_B_Z")} 0 {*unknown template "xor2_1_X_B_Z"*}
    5 {unterminated string} {function : "(A&!B) | (!A&B)" ;} {function : "(A&!B) | (!A&B) ;} 0 {*unterminated string*}
    6 {decreasing index} {index_1 ("0.01, 0.3, 1.5") ;} {index_1 ("0.01, 1.5, 0.3") ;} 0 {*index_1 is not increasing*}
} {
    set garbled [damage $text $old $new]
    set line [expr {[line_of $garbled $new] + $offset}]
    set file [file join $work garbled_$number.lib]
    spit $file $garbled
    test liberty-6.$number "garbled file fails at line $line: $name" -body {
        list [catch {geknee::liberty::read $file} message] [string match $pattern $message] \
            [string match "*garbled_$number.lib:$line:*" $message]
    } -result {1 1 1}
}

test liberty-6.10 {truncated file fails} -body {
    set file [file join $work truncated.lib]
    spit $file [string range $text 0 [expr {[string length $text] / 2}]]
    geknee::liberty::read $file
} -returnCodes error -match glob -result {liberty: *truncated.lib:*}

test liberty-6.11 {missing file fails} -body {
    geknee::liberty::read [file join $work none.lib]
} -returnCodes error -match glob -result {*none.lib*}

test liberty-6.12 {two libraries in one file fail} -body {
    set file [file join $work twice.lib]
    spit $file $text$text
    geknee::liberty::read $file
} -returnCodes error -match glob -result {*expected one library group*}

test liberty-6.13 {table with one axis fails} -body {
    set file [file join $work one_axis.lib]
    spit $file [string map {"variable_2 : total_output_net_capacitance ;\n        index_1 (\"0.01, 0.07, 0.4, 1.5\") ;\n        index_2 (\"0.0005, 0.01, 0.03, 0.09\") ;" "index_1 (\"0.01, 0.07, 0.4, 1.5\") ;"} [slurp $inv_file]]
    geknee::liberty::read $file
} -returnCodes error -match glob -result {*one_axis.lib:*: cell_rise is not a table with two axes}

test liberty-6.14 {merge fails on a garbled cell file, naming the line} -body {
    geknee::liberty::merge [file join $work bad_merge.lib] [list $inv_file [file join $work garbled_2.lib]]
} -returnCodes error -match glob -result {*garbled_2.lib:105: "0.05x6619" in values is not a number}

# Drop every line that names one axis, in the template and in each table
set two_axes [slurp $inv_file]
foreach {number missing} {1 index_1 2 index_2 3 variable_1 4 variable_2} {
    test liberty-6.[expr {14 + $number}] "a table without $missing fails" -body {
        set file [file join $work no_$missing.lib]
        spit $file [join [lsearch -all -inline -not -regexp [split $two_axes \n] "^\\s*$missing\\M"] \n]
        geknee::liberty::read $file
    } -returnCodes error -match glob -result "*no_$missing.lib:*: cell_rise is not a table with two axes"
}

# Check the reader on a hand-written library
test liberty-7.1 {quoted names, comments and a table-level index_2} -body {
    set library [geknee::liberty::read [file join $root tests cases liberty_dcalc.lib]]
    set timing [dict get $library cells sky130_fd_sc_hd__mux2i_1 timing]
    set last [dict get [lindex $timing 3] tables fall_transition]
    set single [dict get [lindex $timing 2] tables cell_rise]
    list [dict get $library header name] [dict get [lindex $timing 1] when] \
        [dict get $last index_1] [dict get $last index_2] [dict get $last values] \
        [dict get $single index_1] [dict get $single values]
} -result {geknee_dcalc_case A1&!S {0.01 0.3 1.2} {0.003 0.05} {{0.020 0.238} {0.047 0.259} {0.161 0.359}} 0.1 {{0.054 0.139 0.344}}}

# Read the arc of the case whose timing group holds other groups between its tables
proc other_groups {text} {
    set file [file join $::work other_groups.lib]
    spit $file $text
    set timing [dict get [geknee::liberty::read $file] cells sky130_fd_sc_hd__inv_1 timing]
    if {[llength $timing] != 1} {
        error "[llength $timing] arcs, not 1"
    }
    set arc [lindex $timing 0]
    set tables [dict get $arc tables]
    list [dict get $arc pin] [dict get $arc sense] [lsort [dict keys $tables]] \
        [lsort -unique [lmap {kind table} $tables {list [dict get $table index_1] [dict get $table index_2]}]] \
        [lmap kind {cell_rise cell_fall rise_transition fall_transition} {lindex [dict get $tables $kind values] end end}]
}

set other_groups_text [slurp [file join $root tests cases liberty_other_groups.lib]]
set other_groups_tables {A negative_unate {cell_fall cell_rise fall_transition rise_transition} {{{0.01 0.3 1.5} {0.0005 0.01 0.05}}} {0.464 0.362 0.458 0.331}}

test liberty-7.2 {receiver capacitance and OCV sigma groups in a timing group are passed over} -body {
    other_groups $other_groups_text
} -result $other_groups_tables

test liberty-7.3 {other groups are passed over also when their template is an lu_table_template} -body {
    other_groups [damage $other_groups_text {ocv_table_template ("sigma_2x2")} {lu_table_template ("sigma_2x2")}]
} -result $other_groups_tables

test liberty-7.4 {a simple attribute in a timing group with the name of a table kind is refused, naming its line} -body {
    set text [damage $other_groups_text {timing_type : "combinational" ;} {timing_type : "combinational" ;
                cell_fall : 0.5 ;}]
    list [catch {other_groups $text} message] \
        [string match "liberty: *other_groups.lib:[line_of $text {cell_fall : 0.5}]: cell_fall is an attribute, not a table group" $message]
} -result {1 1}

# Check that OpenSTA reads the written files cleanly
foreach {number file count} [list 1 $xor2_file 1 2 $inv_file 1 3 $merged 2] {
    test liberty-8.$number "OpenSTA reads [file tail $file] without a warning or error" -body {
        set output [sta_read $file]
        list [regexp -nocase {warning|error} $output] [string trim $output]
    } -result [list 0 "@@ cells $count"]
}

file delete -force $work
cleanupTests
