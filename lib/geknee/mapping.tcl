# Mapping check

namespace eval geknee::mapping {
    # Constraints of the timing run (ns, ns, pF)
    variable period 10.0
    variable slew 0.05
    variable load 0.005

    # Sections of the Yosys log, in their order
    variable yosys_sections {
        {Executing ABC pass} {^[0-9.]+ Executing ABC pass}
        {ABC RESULTS} {^ABC RESULTS:}
        {Printing statistics} {^[0-9.]+ Printing statistics}
        {End of script} {^End of script\.}
    }

    # Cells that ABC needs to map, by their count of inputs and the truth tables that serve
    #
    # A truth table gives the output for each input pattern in counting order, with the
    # first input as the high bit. ABC finds these cells by their functions, and without
    # one of them it stops inside its mapper with an assertion or a crash.
    variable needs {
        buffer {1 {{0 1}}}
        inverter {1 {{1 0}}}
        {two-input AND, NAND, OR or NOR gate} {2 {{0 0 0 1} {1 1 1 0} {0 1 1 1} {1 0 0 0}}}
    }
}

# Designs of the check, one top module a file
proc geknee::mapping::designs {} {
    return [lsort [glob -nocomplain -directory [geknee::path tests cases mapping] *.v]]
}

# Cell names of a library
proc geknee::mapping::library_cells {library} {
    return [dict keys [dict get [geknee::liberty::read $library] cells]]
}

# Truth table of a Liberty function over its inputs, in the order of needs
proc geknee::mapping::truth {function inputs} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $function]
    set count [llength $inputs]
    set table {}
    for {set pattern 0} {$pattern < (1 << $count)} {incr pattern} {
        set values [dict create 0 0 1 1]
        set shift $count
        foreach input $inputs {
            incr shift -1
            dict set values $input [expr {($pattern >> $shift) & 1}]
        }
        set position 0
        if {[catch {Or $tokens position $values} value]} {
            error "unreadable function '$function': $value"
        }
        if {$position != [llength $tokens]} {
            error "unreadable function '$function': '[lindex $tokens $position]' where an operator or the end should be"
        }
        lappend table $value
    }
    return $table
}

# Read the terms of an OR, the lowest precedence of a Liberty function
proc geknee::mapping::Or {tokens positionName values} {
    upvar 1 $positionName position
    set value [And $tokens position $values]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set value [expr {$value | [And $tokens position $values]}]
    }
    return $value
}

# Read the factors of an AND, written with & or * or side by side
proc geknee::mapping::And {tokens positionName values} {
    upvar 1 $positionName position
    set value [Xor $tokens position $values]
    while 1 {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {$token eq "" || $token in {| + ^ ) '}} {
            return $value
        }
        set value [expr {$value & [Xor $tokens position $values]}]
    }
}

# Read the factors of an XOR, which binds more tightly than AND
proc geknee::mapping::Xor {tokens positionName values} {
    upvar 1 $positionName position
    set value [Factor $tokens position $values]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set value [expr {$value ^ [Factor $tokens position $values]}]
    }
    return $value
}

# Read an input, a constant, a negation with ! or a bracket, each maybe negated with '
proc geknee::mapping::Factor {tokens positionName values} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        set value [expr {![Factor $tokens position $values]}]
    } elseif {$token eq "("} {
        set value [Or $tokens position $values]
        if {[lindex $tokens $position] ne ")"} {
            error "a bracket that is not closed"
        }
        incr position
    } elseif {$token eq ""} {
        error "it ends where an input should be"
    } elseif {[dict exists $values $token]} {
        set value [dict get $values $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        error "'$token' is not an input of the cell"
    } else {
        error "'$token' where an input should be"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set value [expr {!$value}]
    }
    return $value
}

# Name the cells of needs that a read library lacks
proc geknee::mapping::lacking {parsed} {
    variable needs

    # Find the truth table of each cell of one output and at most two inputs
    set found {}
    dict for {cell data} [dict get $parsed cells] {
        set pins [dict get $data pins]
        set inputs {}
        set outputs {}
        dict for {pin attributes} $pins {
            if {[dict exists $attributes direction]} {
                switch -- [dict get $attributes direction] {
                    input { lappend inputs $pin }
                    output { lappend outputs $pin }
                }
            }
        }
        if {[llength $outputs] != 1 || [llength $inputs] > 2 || ![dict exists $pins [lindex $outputs 0] function]} {
            continue
        }
        if {[catch {truth [dict get $pins [lindex $outputs 0] function] $inputs} table]} {
            error "cell $cell: $table"
        }
        lappend found [list [llength $inputs] $table]
    }

    set lacking {}
    dict for {name need} $needs {
        lassign $need count tables
        set present 0
        foreach cell $found {
            lassign $cell inputs table
            if {$inputs == $count && $table in $tables} {
                set present 1
                break
            }
        }
        if {!$present} {
            lappend lacking $name
        }
    }
    return $lacking
}

# Short cell name for the progress lines
proc geknee::mapping::short {cell} {
    return [regsub {^sky130_fd_sc_hd__} $cell ""]
}

# Run Yosys with map.ys in a folder that holds design.v and library.lib
#
# Each run gets its own short folder in /tmp as TMPDIR. ABC hangs on this machine
# when TMPDIR is long, and Yosys keeps its Liberty-to-SCL cache under TMPDIR keyed by
# the library's path and its mtime in whole seconds, so a shared cache can give ABC
# an earlier library that stood at the same path.
proc geknee::mapping::run_yosys {folder} {
    set temporary [exec mktemp -d /tmp/geknee-yosys.XXXXXX]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec env TMPDIR=$temporary yosys -s [geknee::path yosys map.ys] 2>@1} output options]
    } finally {
        cd $here
        file delete -force $temporary
    }
    geknee::replace_file [file join $folder yosys.log] $output\n
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error -errorcode {GEKNEE TOOL} "yosys could not run: [lindex [split $output \n] 0]"
        }
        set errors [lsearch -all -inline -regexp [split $output \n] {^ERROR:}]
        set last [expr {[llength $errors] ? [lindex $errors end] : [lindex [split [string trim $output] \n] end]}]
        error "yosys exited with status [lindex $code 2]: $last"
    }
    return $output
}

# Read a Yosys log; returns its failure lines, empty when it is clean and whole
proc geknee::mapping::yosys_problems {output} {
    variable yosys_sections
    set problems {}
    set sections $yosys_sections
    foreach line [split $output \n] {
        if {[regexp -nocase {\m(warning|error)} $line]} {
            lappend problems "Yosys: [string trim $line]"
        }
        if {[llength $sections] && [regexp [lindex $sections 1] $line]} {
            set sections [lrange $sections 2 end]
        }
    }
    if {[llength $sections]} {
        lappend problems "the Yosys log has no '[lindex $sections 0]' section after the ones before it"
    }
    return $problems
}

# Read the mapped netlist; returns the top module and its count of each cell type
proc geknee::mapping::netlist_cells {json_file} {
    package require json
    if {![file exists $json_file]} {
        error "Yosys wrote no [file tail $json_file]"
    }
    if {[catch {json::json2dict [geknee::pool::slurp $json_file]} netlist] || ![dict exists $netlist modules]} {
        error "[file tail $json_file] is not a Yosys netlist"
    }
    set tops {}
    dict for {name module} [dict get $netlist modules] {
        if {[dict exists $module attributes top] && [string trimleft [dict get $module attributes top] 0] ne ""} {
            lappend tops $name
        }
    }
    if {[llength $tops] != 1} {
        error "[file tail $json_file] marks [llength $tops] top modules, not one"
    }
    set top [lindex $tops 0]
    set counts [dict create]
    set module [dict get $netlist modules $top]
    if {[dict exists $module cells]} {
        dict for {instance cell} [dict get $module cells] {
            dict incr counts [dict get $cell type]
        }
    }
    return [list $top $counts]
}

# Hold each cell type to the library; returns the failure lines
proc geknee::mapping::cell_problems {counts cells} {
    set problems {}
    if {[dict size $counts] == 0} {
        lappend problems "the mapped netlist holds no cell"
    }
    foreach type [lsort [dict keys $counts]] {
        set count [dict get $counts $type]
        if {[string match {$*} $type]} {
            lappend problems "$count cell(s) $type left unmapped"
        } elseif {$type ni $cells} {
            lappend problems "$count cell(s) $type, which is not a cell of the library"
        }
    }
    return $problems
}

# Write the script that sets the variables of sta/mapping.tcl and runs it
proc geknee::mapping::driver {library netlist top} {
    variable period
    variable slew
    variable load
    set lines [list \
        [list set library $library] \
        [list set netlist $netlist] \
        [list set top $top] \
        [list set period $period] \
        [list set slew $slew] \
        [list set load $load] \
        [list source [geknee::path sta mapping.tcl]]]
    return [join $lines \n]\n
}

# Read what sta/mapping.tcl printed; returns the failure lines and the arrival and slack in ns
proc geknee::mapping::sta_result {output} {
    set problems {}
    set state before
    set figures [dict create]
    set number 0
    foreach line [split $output \n] {
        incr number
        set line [string trimright $line]
        if {[regexp -nocase {\m(warning|error)} $line]} {
            lappend problems "OpenSTA: [string trim $line]"
            continue
        }
        switch -- $state {
            before {
                if {$line eq "@@ begin"} {
                    set state begun
                } elseif {$line ne ""} {
                    lappend problems "OpenSTA line $number before the report: $line"
                }
            }
            begun {
                if {$line ne "@@ check_setup"} {
                    lappend problems "OpenSTA line $number is unparsed: $line"
                    break
                }
                set state setup
            }
            setup {
                if {$line eq "@@ report_checks"} {
                    set state report
                } elseif {$line ne ""} {
                    lappend problems "OpenSTA check_setup: $line"
                }
            }
            report {
                if {$line eq "@@ done"} {
                    set state done
                } elseif {[regexp {^\s*(-?[0-9.]+)\s+data arrival time$} $line -> value]} {
                    if {![dict exists $figures arrival]} {
                        dict set figures arrival $value
                    }
                } elseif {[regexp {^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)$} $line -> value]} {
                    dict set figures slack $value
                } elseif {[regexp {^(Startpoint|Endpoint): } $line -> field]} {
                    dict set figures [string tolower $field] 1
                } elseif {![regexp {^(|Path (Group|Type): .*|\s*Cap\s+Slew\s+Delay\s+Time\s+Description|-+|\s*(-?[0-9.]+\s+)+\S.*)$} $line]} {
                    lappend problems "OpenSTA line $number is unparsed: $line"
                }
            }
            done {
                if {$line ne ""} {
                    lappend problems "OpenSTA line $number after the report: $line"
                }
            }
        }
    }
    if {$state ne "done"} {
        lappend problems "the OpenSTA output ends early, [dict get {before {before its report} begun {before check_setup} setup {inside check_setup} report {inside report_checks}} $state]"
    } else {
        foreach {figure text} {startpoint "a startpoint" endpoint "an endpoint" arrival "a data arrival time" slack "a slack"} {
            if {![dict exists $figures $figure]} {
                lappend problems "report_checks gives no $text"
            }
        }
        if {[dict exists $figures arrival] && [dict get $figures arrival] <= 0} {
            lappend problems "report_checks gives an arrival of [dict get $figures arrival] ns through the mapped cells"
        }
    }
    return [list $problems [expr {[dict exists $figures arrival] ? [dict get $figures arrival] : ""}] \
        [expr {[dict exists $figures slack] ? [dict get $figures slack] : ""}]]
}

# Map and time one design in its own folder; returns {problems counts arrival}
proc geknee::mapping::design {design library cells folder} {
    file delete -force $folder
    file mkdir $folder
    file copy $design [file join $folder design.v]
    file copy $library [file join $folder library.lib]
    set copy [file join $folder library.lib]

    # Map in Yosys
    if {[catch {run_yosys $folder} output options]} {
        if {[dict get $options -errorcode] ne "NONE"} {
            return -options $options $output
        }
        return [list [list $output] {} ""]
    }
    set problems [yosys_problems $output]
    if {[catch {netlist_cells [file join $folder mapped.json]} netlist]} {
        return [list [concat $problems [list $netlist]] {} ""]
    }
    lassign $netlist top counts
    lappend problems {*}[cell_problems $counts $cells]
    if {[llength $problems]} {
        return [list $problems $counts ""]
    }

    # Time in OpenSTA
    set script [file join $folder sta.tcl]
    geknee::replace_file $script [driver $copy [file join $folder mapped.v] $top]
    if {[catch {geknee::run_sta $script} output]} {
        return [list [list $output] $counts ""]
    }
    geknee::replace_file [file join $folder sta.out] $output\n
    lassign [sta_result $output] problems arrival slack
    return [list $problems $counts $arrival]
}

# Map and time every design on a library, with a folder each under root
proc geknee::mapping::check_files {library designs root} {
    if {![file isfile $library]} {
        return -code error -errorcode {GEKNEE INPUT} "[geknee::flow::shown $library] is missing"
    }
    if {[llength $designs] == 0} {
        return -code error -errorcode {GEKNEE INPUT} "no design to map"
    }
    foreach tool {yosys sta} {
        if {[auto_execok $tool] eq ""} {
            return -code error -errorcode {GEKNEE TOOL} "$tool is not on the PATH"
        }
    }
    set parsed [geknee::liberty::read $library]
    set cells [dict keys [dict get $parsed cells]]

    # Refuse a library that ABC cannot map onto before it crashes on it
    set lacking [lacking $parsed]
    if {[llength $lacking]} {
        return -code error -errorcode {GEKNEE INPUT} \
            "[geknee::flow::shown $library] has no [join $lacking { and no }], which ABC needs to map onto it"
    }

    set failures {}
    set summary {}
    foreach design $designs {
        set name [file rootname [file tail $design]]
        lassign [design $design $library $cells [file join $root $name]] problems counts arrival
        set total 0
        set parts {}
        foreach type [lsort [dict keys $counts]] {
            incr total [dict get $counts $type]
            lappend parts "[short $type] [dict get $counts $type]"
        }
        set text "$name: $total cell(s) ([join $parts {, }])"
        if {[llength $parts] == 0} {
            set text "$name: no mapped cell"
        }
        if {$arrival ne ""} {
            append text ", arrival $arrival ns"
        }
        geknee::flow::say "mapping $text"
        lappend summary "$name $total"
        foreach problem $problems {
            lappend failures "$name: $problem"
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return "[llength $designs] design(s) mapped and timed with no warning ([join $summary {, }] cells)"
}

proc geknee::mapping::check {profile corner pending} {
    set root [file join [geknee::flow::build_root] $profile mapping $corner]
    return [check_files [geknee::flow::library $profile $corner] [designs] $root]
}
