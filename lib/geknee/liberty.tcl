# Liberty writer, reader and merge

namespace eval geknee::liberty {
    variable header_units {
        time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit
    }
    variable header_numbers {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }
    variable table_kinds {cell_rise cell_fall rise_transition fall_transition}
    variable pg_pins {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
    variable senses {positive_unate negative_unate non_unate}
    variable token_pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\\n]|\\.)*"|\\\r?\n|[A-Za-z0-9_.+\-!'\[\]&|^~$<>=@#%?]+|[(){}:;,]|\S}
}

# Write a library holding one cell
proc geknee::liberty::write_cell {file header cellinfo tables pincaps} {
    variable table_kinds

    # Keep the arcs that have tables
    set arcs {}
    foreach arc [Require $cellinfo arcs cellinfo] {
        if {[dict exists $tables [Require $arc template arc]]} {
            lappend arcs $arc
        }
    }

    # Write the templates
    set lines [HeaderLines $header]
    set names {}
    foreach arc $arcs {
        set name [dict get $arc template]
        if {$name in $names} {
            error "liberty: template $name is used by two arcs"
        }
        lappend names $name
        set table [dict get $tables $name]
        foreach kind $table_kinds {
            if {[catch {geknee::table::Check [Require $table index_1 $name] \
                            [Require $table index_2 $name] [Require $table $kind $name]} message]} {
                error "liberty: $name $kind: $message"
            }
        }
        lappend lines "    lu_table_template (\"[Text $name]\") \{" \
            "        variable_1 : input_net_transition ;" \
            "        variable_2 : total_output_net_capacitance ;" \
            "        index_1 (\"[Numbers [dict get $table index_1]]\") ;" \
            "        index_2 (\"[Numbers [dict get $table index_2]]\") ;" \
            "    \}"
    }

    lappend lines {*}[CellLines $cellinfo $arcs $tables $pincaps] "\}"
    set name geknee_sky130_fd_sc_hd__[Require $header corner header]
    set lines [linsert $lines 0 "library (\"$name\") \{"]
    if {[dict exists $header comment]} {
        set lines [linsert $lines 0 [Comment [dict get $header comment]]]
    }
    WriteFile $file [join $lines \n]\n
}

# Write a comment, which must not close itself early
proc geknee::liberty::Comment {text} {
    if {[string first */ $text] >= 0} {
        error "liberty: a comment cannot hold */"
    }
    return "/* $text */"
}

# Join per-cell libraries into one
proc geknee::liberty::merge {out files {comment ""}} {
    if {[llength $files] == 0} {
        error "liberty: nothing to merge"
    }
    set templates {}
    set cells {}
    foreach file $files {
        read $file
        set library [Parse $file]
        set text [dict get $library text]
        set header [HeaderOf $file $library]

        # Compare each header with the first one
        if {![info exists first_header]} {
            set first_file $file
            set first_header $header
            set head {}
            foreach statement [dict get $library statements] {
                if {[dict get $statement name] ni {lu_table_template cell}} {
                    lappend head [Slice $text $statement]
                }
            }
        } else {
            foreach key [lsort -unique [concat [dict keys $header] [dict keys $first_header]]] {
                if {![dict exists $header $key] || ![dict exists $first_header $key]
                    || [dict get $header $key] ne [dict get $first_header $key]} {
                    error "liberty: header attribute $key of $file differs from $first_file"
                }
            }
        }

        # Collect templates and cells, refusing duplicates
        foreach statement [dict get $library statements] {
            set kind [dict get $statement name]
            if {$kind ni {lu_table_template cell}} {
                continue
            }
            set name [lindex [dict get $statement args] 0]
            set seen [expr {$kind eq "cell" ? "cells" : "templates"}]
            if {[dict exists [set $seen] $name]} {
                error "liberty: $kind $name is in both [dict get [set $seen] $name] and $file"
            }
            dict set $seen $name $file
            lappend body($kind) [Slice $text $statement]
        }
    }

    set name [dict get $first_header name]
    set parts [list "library (\"$name\") \{" {*}$head]
    if {$comment ne ""} {
        set parts [linsert $parts 0 [Comment $comment]]
    }
    foreach kind {lu_table_template cell} {
        if {[info exists body($kind)]} {
            lappend parts {*}$body($kind)
        }
    }
    lappend parts "\}"
    WriteFile $out [join $parts \n]\n
}

# Read a library into header, templates and cells
proc geknee::liberty::read {file} {
    set library [Parse $file]
    set header [HeaderOf $file $library]

    # Gather templates
    set templates {}
    foreach statement [dict get $library statements] {
        if {[dict get $statement name] eq "lu_table_template"} {
            set template {}
            foreach item [dict get $statement body] {
                set key [dict get $item name]
                switch -- [dict get $item type] {
                    simple {
                        dict set template $key [dict get $item value]
                    }
                    complex {
                        dict set template $key [Axis $file $item]
                    }
                }
            }
            dict set templates [lindex [dict get $statement args] 0] $template
        }
    }

    # Gather cells
    set cells {}
    foreach statement [dict get $library statements] {
        if {[dict get $statement name] ne "cell"} {
            continue
        }
        set cell [lindex [dict get $statement args] 0]
        set area {}
        set pins {}
        set pg_pins {}
        set timing {}
        foreach item [dict get $statement body] {
            set key [dict get $item name]
            if {$key eq "area" && [dict get $item type] eq "simple"} {
                set area [Number $file $item [dict get $item value]]
            }
            if {[dict get $item type] ne "group"} {
                continue
            }
            if {$key eq "pg_pin"} {
                dict set pg_pins [lindex [dict get $item args] 0] [Simple [dict get $item body]]
            }
            if {$key ne "pin"} {
                continue
            }
            foreach pin [dict get $item args] {
                dict set pins $pin [Simple [dict get $item body]]
            }
            foreach group [dict get $item body] {
                if {[dict get $group name] ne "timing" || [dict get $group type] ne "group"} {
                    continue
                }
                lappend timing [Timing $file $templates [lindex [dict get $item args] 0] $group]
            }
        }
        if {$area eq {}} {
            error "liberty: $file:[dict get $statement line]: cell $cell has no area"
        }
        dict set cells $cell [dict create area $area pins $pins pg_pins $pg_pins timing $timing]
    }
    return [dict create header $header templates $templates cells $cells]
}

# Build one timing arc from its group
proc geknee::liberty::Timing {file templates output group} {
    variable table_kinds
    set attributes [Simple [dict get $group body]]
    set arc [dict create output $output pin {} when {} sdf_cond {} sense {} type {} tables {}]
    foreach {key field} {related_pin pin when when sdf_cond sdf_cond timing_sense sense timing_type type} {
        if {[dict exists $attributes $key]} {
            dict set arc $field [dict get $attributes $key]
        }
    }
    if {[dict get $arc pin] eq {}} {
        error "liberty: $file:[dict get $group line]: timing group without related_pin"
    }
    foreach table [dict get $group body] {
        set kind [dict get $table name]
        if {$kind in $table_kinds && [dict get $table type] ne "group"} {
            error "liberty: $file:[dict get $table line]: $kind is an attribute, not a table group"
        }
        if {$kind ni $table_kinds || [dict get $table type] ne "group"} {
            continue
        }
        set where "$file:[dict get $table line]"
        set template [lindex [dict get $table args] 0]
        set index_1 {}
        set index_2 {}
        set variable_1 {}
        set variable_2 {}
        if {![dict exists $templates $template]} {
            error "liberty: $where: $kind uses unknown template \"$template\""
        }
        foreach key {index_1 index_2 variable_1 variable_2} {
            if {[dict exists $templates $template $key]} {
                set $key [dict get $templates $template $key]
            }
        }
        set values {}
        foreach item [dict get $table body] {
            switch -- [dict get $item name] {
                index_1 - index_2 {
                    set [dict get $item name] [Axis $file $item]
                }
                values {
                    set values {}
                    foreach row [dict get $item args] {
                        lappend values [Row $file $item $row]
                    }
                    set where "$file:[dict get $item line]"
                }
            }
        }

        # Accept two-axis tables only, as Geknee writes no other kind
        if {$index_1 eq {} || $index_2 eq {} || $variable_1 eq {} || $variable_2 eq {}} {
            error "liberty: $where: $kind is not a table with two axes"
        }
        if {[catch {geknee::table::Check $index_1 $index_2 $values} message]} {
            error "liberty: $where: $kind: [string map {{table: } {}} $message]"
        }
        dict set arc tables $kind [dict create index_1 $index_1 index_2 $index_2 values $values \
                                       variable_1 $variable_1 variable_2 $variable_2]
    }
    return $arc
}

# Collect the header attributes of a parsed library
proc geknee::liberty::HeaderOf {file library} {
    set header [dict create name [lindex [dict get $library args] 0]]
    foreach item [dict get $library statements] {
        set key [dict get $item name]
        switch -- [dict get $item type] {
            simple {
                dict set header $key [dict get $item value]
            }
            complex {
                if {$key eq "voltage_map"} {
                    if {[llength [dict get $item args]] != 2} {
                        error "liberty: $file:[dict get $item line]: voltage_map needs a name and a voltage"
                    }
                    dict set header voltage_map {*}[dict get $item args]
                } elseif {$key ne "define"} {
                    dict set header $key [dict get $item args]
                }
            }
            group {
                if {$key eq "operating_conditions"} {
                    dict set header operating_conditions [lindex [dict get $item args] 0] \
                        [Simple [dict get $item body]]
                }
            }
        }
    }
    return $header
}

# Read an index list
proc geknee::liberty::Axis {file item} {
    if {[llength [dict get $item args]] != 1} {
        error "liberty: $file:[dict get $item line]: [dict get $item name] needs one quoted list"
    }
    set axis [Row $file $item [lindex [dict get $item args] 0]]
    if {[llength $axis] == 0} {
        error "liberty: $file:[dict get $item line]: [dict get $item name] is empty"
    }
    set previous {}
    foreach value $axis {
        if {$previous ne {} && $value <= $previous} {
            error "liberty: $file:[dict get $item line]: [dict get $item name] is not increasing at $value"
        }
        set previous $value
    }
    return $axis
}

# Read one comma-separated row of numbers
proc geknee::liberty::Row {file item text} {
    set row {}
    foreach field [split $text ,] {
        set field [string trim $field]
        lappend row [Number $file $item $field]
    }
    return $row
}

# Accept one finite number
proc geknee::liberty::Number {file item text} {
    if {![geknee::table::Finite $text]} {
        error "liberty: $file:[dict get $item line]: \"$text\" in [dict get $item name] is not a number"
    }
    return $text
}

# Keep the simple attributes of a group body
proc geknee::liberty::Simple {body} {
    set attributes {}
    foreach item $body {
        if {[dict get $item type] eq "simple"} {
            dict set attributes [dict get $item name] [dict get $item value]
        }
    }
    return $attributes
}

# Parse a file into its library group
proc geknee::liberty::Parse {file} {
    variable token_pattern
    set channel [open $file]
    set text [::read $channel]
    close $channel

    # Split into tokens, tracking line numbers
    set tokens {}
    set line 1
    set last 0
    foreach span [regexp -all -indices -inline $token_pattern $text] {
        lassign $span start end
        incr line [regexp -all \n [string range $text $last $start]]
        set last $start
        set word [string range $text $start $end]
        switch -glob -- $word {
            {/\**} {
                continue
            }
            {\\*} {
                if {![regexp {^\\\r?\n$} $word]} {
                    error "liberty: $file:$line: unexpected \"\\\""
                }
                continue
            }
            {"*} {
                if {[string length $word] < 2} {
                    error "liberty: $file:$line: unterminated string"
                }
                lappend tokens [list string [string range $word 1 end-1] $line $start $end]
            }
            {[(){}:;,]} {
                lappend tokens [list $word $word $line $start $end]
            }
            default {
                if {![regexp {^[A-Za-z0-9_.+\-!'\[\]&|^~$<>=@#%?]+$} $word]} {
                    error "liberty: $file:$line: unexpected \"$word\""
                }
                lappend tokens [list word $word $line $start $end]
            }
        }
    }

    # Expect exactly one library group
    set position 0
    set statements [Statements $file $tokens position]
    if {[llength $statements] != 1 || [dict get [lindex $statements 0] name] ne "library"
        || [dict get [lindex $statements 0] type] ne "group"} {
        error "liberty: $file: expected one library group"
    }
    if {$position < [llength $tokens]} {
        error "liberty: $file:[lindex $tokens $position 2]: text after the library group"
    }
    set library [lindex $statements 0]
    return [dict create args [dict get $library args] statements [dict get $library body] \
                text $text line [dict get $library line]]
}

# Parse statements up to a closing brace or the end
proc geknee::liberty::Statements {file tokens positionName} {
    upvar 1 $positionName position
    set statements {}
    while {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] type word line start
        if {$type eq "\}"} {
            break
        }
        if {$type ne "word"} {
            error "liberty: $file:$line: expected an attribute or group name, found \"$word\""
        }
        incr position
        set next [lindex $tokens $position 0]
        if {$next eq ":"} {

            # Read a simple attribute
            incr position
            if {[lindex $tokens $position 0] ni {word string}} {
                error "liberty: $file:$line: $word has no value"
            }
            set value [lindex $tokens $position 1]
            incr position
            Expect $file $tokens position ";" $word
            lappend statements [dict create type simple name $word value $value \
                                    line $line start $start end [lindex $tokens $position-1 4]]
        } elseif {$next eq "("} {

            # Read a complex attribute or a group
            incr position
            set args [Arguments $file $tokens position $word]
            if {[lindex $tokens $position 0] eq "\{"} {
                incr position
                set body [Statements $file $tokens position]
                Expect $file $tokens position "\}" $word
                lappend statements [dict create type group name $word args $args body $body \
                                        line $line start $start end [lindex $tokens $position-1 4]]
            } else {
                if {[lindex $tokens $position 0] eq ";"} {
                    incr position
                }
                lappend statements [dict create type complex name $word args $args \
                                        line $line start $start end [lindex $tokens $position-1 4]]
            }
        } else {
            error "liberty: $file:$line: expected \":\" or \"(\" after $word"
        }
    }
    return $statements
}

# Parse a bracketed argument list
proc geknee::liberty::Arguments {file tokens positionName word} {
    upvar 1 $positionName position
    set args {}
    while {1} {
        lassign [lindex $tokens $position] type text line
        if {$type eq ")"} {
            incr position
            return $args
        }
        if {$type ni {word string}} {
            if {$type eq {}} {
                error "liberty: $file:[lindex $tokens end 2]: $word is not closed"
            }
            error "liberty: $file:$line: unexpected \"$text\" in the arguments of $word"
        }
        lappend args $text
        incr position
        if {[lindex $tokens $position 0] eq ","} {
            incr position
        } elseif {[lindex $tokens $position 0] ne ")"} {
            set found [lindex $tokens $position 1]
            error "liberty: $file:[lindex $tokens $position 2]: expected \",\" or \")\" in $word, found \"$found\""
        }
    }
}

# Consume the token that must come next
proc geknee::liberty::Expect {file tokens positionName wanted word} {
    upvar 1 $positionName position
    lassign [lindex $tokens $position] type text line
    if {$type ne $wanted} {
        if {$type eq {}} {
            set line [lindex $tokens end 2]
            error "liberty: $file:$line: $word ends without \"$wanted\""
        }
        error "liberty: $file:$line: expected \"$wanted\" after $word, found \"$text\""
    }
    incr position
}

# Copy one statement with its indentation
proc geknee::liberty::Slice {text statement} {
    set start [dict get $statement start]
    set begin [expr {[string last \n $text $start] + 1}]
    set indent [string range $text $begin $start-1]
    if {[string trim $indent] ne {}} {
        set indent "    "
    }
    return $indent[string range $text $start [dict get $statement end]]
}

# Write the library header
proc geknee::liberty::HeaderLines {header} {
    variable header_units
    variable header_numbers
    variable pg_pins
    set lines {"    delay_model : table_lookup ;"}
    foreach key $header_units {
        lappend lines "    $key : \"[Text [Require $header $key header]]\" ;"
    }
    set unit [Require $header capacitive_load_unit header]
    if {[llength $unit] != 2 || ![geknee::table::Finite [lindex $unit 0]]} {
        error "liberty: capacitive_load_unit \"$unit\" is not a number and a unit"
    }
    lappend lines "    capacitive_load_unit ([lindex $unit 0], [Text [lindex $unit 1]]) ;"
    foreach key $header_numbers {
        lappend lines "    $key : [Decimal $key [Require $header $key header]] ;"
    }

    # Write the supplies
    set voltages [Require $header voltage_map header]
    foreach {pin type} $pg_pins {
        if {![dict exists $voltages $pin]} {
            error "liberty: voltage_map has no $pin"
        }
    }
    dict for {name volts} $voltages {
        lappend lines "    voltage_map (\"[Text $name]\", [Decimal voltage_map $volts]) ;"
    }

    # Write the operating conditions
    set conditions [Require $header operating_conditions header]
    set default [Require $header default_operating_conditions header]
    if {![dict exists $conditions $default]} {
        error "liberty: default_operating_conditions $default is not defined"
    }
    dict for {name condition} $conditions {
        lappend lines "    operating_conditions (\"[Text $name]\") \{"
        foreach key {process voltage temperature} {
            Require $condition $key $name
        }
        dict for {key value} $condition {
            switch -- $key {
                process - voltage - temperature {
                    lappend lines "        $key : [Decimal $key $value] ;"
                }
                tree_type {
                    lappend lines "        tree_type : [Text $value] ;"
                }
                default {
                    error "liberty: operating_conditions $name has an unknown attribute $key"
                }
            }
        }
        lappend lines "    \}"
    }
    lappend lines "    default_operating_conditions : \"[Text $default]\" ;"
    return $lines
}

# Write one cell group
proc geknee::liberty::CellLines {cellinfo arcs tables pincaps} {
    variable table_kinds
    variable pg_pins
    variable senses
    set cell [Text [Require $cellinfo cell cellinfo]]
    set inputs [Require $cellinfo inputs cellinfo]
    set outputs [Require $cellinfo outputs cellinfo]
    set lines [list "    cell (\"$cell\") \{" \
                   "        area : [Significant area [Require $cellinfo area cellinfo]] ;"]
    foreach {pin type} $pg_pins {
        lappend lines "        pg_pin (\"$pin\") \{" \
            "            voltage_name : $pin ;" \
            "            pg_type : $type ;" \
            "        \}"
    }

    # Write the inputs
    foreach pin $inputs {
        set caps [Require $pincaps $pin pincaps]
        lappend lines "        pin (\"[Text $pin]\") \{" "            direction : input ;"
        foreach key {capacitance rise_capacitance fall_capacitance} {
            lappend lines "            $key : [Significant $key [Require $caps $key $pin]] ;"
        }
        lappend lines "            related_power_pin : VPWR ;" \
            "            related_ground_pin : VGND ;" "        \}"
    }

    # Write the outputs and their arcs
    foreach output $outputs {
        set function [Require [Require $cellinfo functions cellinfo] $output functions]
        set load [Require [Require $cellinfo max_capacitance cellinfo] $output max_capacitance]
        lappend lines "        pin (\"[Text $output]\") \{" \
            "            direction : output ;" \
            "            function : \"[Text $function]\" ;" \
            "            max_capacitance : [Significant max_capacitance $load] ;" \
            "            related_power_pin : VPWR ;" \
            "            related_ground_pin : VGND ;"
        foreach arc $arcs {
            if {[Require $arc output arc] ne $output} {
                continue
            }
            set pin [Require $arc pin arc]
            set sense [Require $arc sense arc]
            set when [Require $arc when arc]
            set template [dict get $arc template]
            if {$pin ni $inputs} {
                error "liberty: arc $template starts at $pin, which is not an input"
            }
            if {$sense ni $senses} {
                error "liberty: arc $template has timing_sense \"$sense\""
            }
            lappend lines "            timing () \{" \
                "                related_pin : \"[Text $pin]\" ;" \
                "                timing_sense : $sense ;" \
                "                timing_type : combinational ;"
            if {$when ne {}} {
                lappend lines "                when : \"[Text $when]\" ;" \
                    "                sdf_cond : \"[Text [Require $arc sdf_cond arc]]\" ;"
            }
            set table [dict get $tables $template]
            foreach kind $table_kinds {
                lappend lines "                $kind (\"$template\") \{" \
                    "                    index_1 (\"[Numbers [dict get $table index_1]]\") ;" \
                    "                    index_2 (\"[Numbers [dict get $table index_2]]\") ;"
                set rows {}
                foreach row [dict get $table $kind] {
                    lappend rows "\"[Numbers $row]\""
                }
                lappend lines "                    values ([join $rows ", \\\n                            "]) ;" \
                    "                \}"
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    foreach arc $arcs {
        if {[dict get $arc output] ni $outputs} {
            error "liberty: arc [dict get $arc template] drives [dict get $arc output], which is not an output"
        }
    }
    lappend lines "    \}"
    return $lines
}

# Format numbers to six significant digits
proc geknee::liberty::Numbers {values} {
    set texts {}
    foreach value $values {
        lappend texts [format %.6g $value]
    }
    return [join $texts ", "]
}

# Format one number to six significant digits
proc geknee::liberty::Significant {name value} {
    if {![geknee::table::Finite $value]} {
        error "liberty: $name \"$value\" is not a number"
    }
    return [format %.6g $value]
}

# Copy a header number as it was given
proc geknee::liberty::Decimal {name value} {
    if {![geknee::table::Finite $value]} {
        error "liberty: $name \"$value\" is not a number"
    }
    return $value
}

# Refuse text that would break a quoted Liberty string
proc geknee::liberty::Text {value} {
    if {$value eq {} || [regexp {["\\\n]} $value]} {
        error "liberty: \"$value\" cannot be written as a Liberty name or string"
    }
    return $value
}

# Fetch a key that must be present
proc geknee::liberty::Require {dictionary key what} {
    if {![dict exists $dictionary $key]} {
        error "liberty: $what has no $key"
    }
    return [dict get $dictionary $key]
}

# Write through a temporary name, so a failed run leaves no partial file
proc geknee::liberty::WriteFile {file text} {
    geknee::replace_file $file $text
}
