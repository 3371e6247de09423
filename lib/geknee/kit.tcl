# Kit reader

namespace eval geknee::kit {
    variable library sky130_fd_sc_hd
    variable supplies {VPWR VGND VPB VNB}
    variable kit {}

    # Caches, cleared whenever a kit is opened
    variable cells {}
    variable sections {}
    variable includes {}
    variable macros {}
    variable lef_text {}
    variable headers {}
    variable liberty_text {}
    variable timing {}
}

# Select a kit below PDK_ROOT and check the files Geknee reads
proc geknee::kit::open {{name sky130A}} {
    variable library
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so kit $name cannot be found"
    }
    set root [file normalize [file join $::env(PDK_ROOT) $name]]
    if {![file isdirectory $root]} {
        error "kit $name not found: $root is not a folder"
    }
    set reference [file join $root libs.ref $library]
    set files [dict create \
        netlist [file join $reference spice $library.spice] \
        lef [file join $reference lef $library.lef] \
        models [file join $root libs.tech combined sky130.lib.spice]]
    dict for {role path} $files {
        if {![file isfile $path]} {
            error "kit $name is missing its $role file $path"
        }
    }
    set liberty [file join $reference lib]
    if {![file isdirectory $liberty]} {
        error "kit $name is missing its Liberty folder $liberty"
    }

    Forget
    set kit [dict merge [dict create name $name root $root liberty $liberty] $files]
    return $root
}

proc geknee::kit::Forget {} {
    foreach cache {cells sections includes macros lef_text headers liberty_text timing} {
        variable $cache
        set $cache {}
    }
}

# Return one attribute of the open kit, opening the default kit first
proc geknee::kit::Kit {item} {
    variable kit
    if {$kit eq ""} {
        open
    }
    return [dict get $kit $item]
}

# Read a whole file; the namespace has its own open, so Tcl's is named in full
proc geknee::kit::Slurp {path} {
    if {![file isfile $path]} {
        error "cannot read $path: no such file"
    }
    set channel [::open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Convert a SPICE number with its scale suffix
proc geknee::kit::Number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> value suffix]} {
        error "not a SPICE number: '$text'"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double([format %.12g $value])}]
}

# Netlist

# Split the kit netlist into subcircuits, joining continuation lines first
proc geknee::kit::Netlist {} {
    variable cells
    if {[dict size $cells]} {
        return
    }
    set path [Kit netlist]
    set text [string map [list "\r" ""] [Slurp $path]]
    regsub -all {\n\+[ \t]*} $text " " text

    set found {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> next ports]} {
            if {$name ne ""} {
                error "subcircuit $name in $path has no .ends before $next"
            }
            set name $next
            set body [list $line]
            set ports [regexp -all -inline {\S+} $ports]
            continue
        }
        if {$name eq ""} {
            continue
        }
        lappend body $line
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            dict set found $name [dict create ports [lsearch -all -inline -not -glob $ports *=*] lines $body]
            set name ""
        }
    }
    if {$name ne ""} {
        error "subcircuit $name in $path has no .ends"
    }
    set cells $found
}

proc geknee::kit::subckt {cell} {
    variable cells
    Netlist
    if {![dict exists $cells $cell]} {
        error "cell $cell not found in [Kit netlist]"
    }
    set entry [dict get $cells $cell]
    if {[dict exists $entry devices]} {
        return [dict create name $cell ports [dict get $entry ports] \
            text [dict get $entry text] devices [dict get $entry devices]]
    }

    # Collect the transistors; the models set scale=1u, so w and l are in microns
    set devices {}
    foreach line [dict get $entry lines] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^[xm]} [lindex $words 0]]} {
            continue
        }
        set parameters [lsearch -all -inline -glob $words *=*]
        set terminals [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        set model [lindex $terminals end]
        if {[llength $terminals] != 5 || ![string match -nocase *fet* $model]} {
            continue
        }
        set device [dict create name [lindex $words 0]]
        foreach key {drain gate source bulk} node [lrange $terminals 0 3] {
            dict set device $key $node
        }
        dict set device model $model
        foreach key {w l} {
            set value ""
            foreach parameter $parameters {
                lassign [split $parameter =] parameter_name text
                if {[string equal -nocase $parameter_name $key]} {
                    if {[catch {Number $text} value]} {
                        error "device [lindex $words 0] of $cell: $value"
                    }
                }
            }
            if {$value eq ""} {
                error "device [lindex $words 0] of $cell has no $key"
            }
            dict set device $key $value
        }
        lappend devices $device
    }
    dict set entry text [join [dict get $entry lines] \n]
    dict set entry devices $devices
    dict set cells $cell $entry
    return [subckt $cell]
}

# Models

# Read one .lib section of sky130.lib.spice with absolute include paths
proc geknee::kit::model_lines {section} {
    variable sections
    if {[dict exists $sections $section]} {
        return [dict get $sections $section]
    }
    set path [Kit models]
    set folder [file dirname $path]
    set inside 0
    set found 0
    set lines {}
    set number 0
    foreach line [split [string map [list "\r" ""] [Slurp $path]] \n] {
        incr number
        if {!$inside} {
            if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name] && $name eq $section} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[regexp -nocase {^\s*\.endl\M} $line]} {
            set inside 0
            break
        }
        if {[string trim $line] eq "" || [string match {[*]*} [string trim $line]]} {
            continue
        }
        if {[regexp -nocase {^\s*\.param\M} $line]} {
            lappend lines [string trim $line]
        } elseif {[regexp -nocase {^\s*\.inc(?:lude)?\s+(\S+)\s*$} $line -> file]} {
            set file [file normalize [file join $folder [string trim $file {"'}]]]
            if {![file isfile $file]} {
                error "section $section of $path includes $file, which is missing"
            }
            lappend lines ".include \"$file\""
        } else {
            error "line $number of $path is neither .param nor .include: $line"
        }
    }
    if {!$found} {
        error "model section $section not found in $path"
    }
    if {$inside} {
        error "model section $section in $path has no .endl"
    }
    dict set sections $section $lines
    return $lines
}

# Every file a section includes, and those they include in turn
proc geknee::kit::model_files {section} {
    set files {}
    foreach line [model_lines $section] {
        if {[regexp {^\.include "(.*)"$} $line -> file]} {
            Includes $file files
        }
    }
    return $files
}

proc geknee::kit::Includes {path listName} {
    variable includes
    upvar 1 $listName files
    if {$path in $files} {
        return
    }
    lappend files $path
    if {![dict exists $includes $path]} {
        set text [Slurp $path]
        if {[regexp -nocase -line {^[ \t]*\.lib[ \t]+\S.*$} $text statement]} {
            error "$path loads a library section ($statement), which the kit reader does not expand"
        }
        set nested {}
        foreach {- file} [regexp -all -inline -nocase -line {^[ \t]*\.inc(?:lude)?[ \t]+(\S+)} $text] {
            set file [file normalize [file join [file dirname $path] [string trim $file {"'}]]]
            if {![file isfile $file]} {
                error "$path includes $file, which is missing"
            }
            lappend nested $file
        }
        dict set includes $path $nested
    }
    foreach file [dict get $includes $path] {
        Includes $file files
    }
}

# Liberty

# Walk Liberty text line by line, calling back on groups and attributes.
# Statements that hold values(...) are stepped over by their continuation marks
# and never parsed, so no table value is read. With single set, the walk ends
# where its first group closes.
proc geknee::kit::Walk {text origin callback {single 0}} {
    set lines [split [string map [list "\r" ""] $text] \n]
    set count [llength $lines]
    set stack {}
    for {set i 0} {$i < $count} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^\s*values\s*\(} $line]} {
            while {[string index [string trimright $line] end] eq "\\"} {
                incr i
                if {$i >= $count} {
                    error "$origin: values statement runs past the end"
                }
                set line [lindex $lines $i]
            }
            if {![string match *)\; [string trimright $line]]} {
                error "$origin: values statement ending at line [expr {$i + 1}] is not closed"
            }
            continue
        }
        regsub {/\*.*?\*/} $line "" line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^(\w+)\s*\((.*)\)\s*\{$} $line -> group argument]} {
            set argument [join [lmap item [split $argument ,] {string trim [string trim $item] {"}}] ,]
            lappend stack [list $group $argument]
            {*}$callback open $stack $group $argument
        } elseif {$line eq "\}"} {
            if {[llength $stack] == 0} {
                error "$origin: unbalanced '\}' at line [expr {$i + 1}]"
            }
            {*}$callback close $stack {*}[lindex $stack end]
            set stack [lrange $stack 0 end-1]
            if {$single && [llength $stack] == 0} {
                return 0
            }
        } elseif {[regexp {^(\w+)\s*:\s*(.*?)\s*;$} $line -> name value]} {
            {*}$callback simple $stack $name [string trim $value {"}]
        } elseif {[regexp {^(\w+)\s*\((.*)\)\s*;$} $line -> name value]} {
            set items [lmap item [split $value ,] {string trim [string trim $item] {"}}]
            {*}$callback complex $stack $name $items
        } else {
            error "$origin: cannot parse line [expr {$i + 1}]: $line"
        }
    }
    return [llength $stack]
}

# Read the header of a shipped Liberty file, before its first cell group
proc geknee::kit::header {libfile} {
    variable headers
    if {[dict exists $headers $libfile]} {
        return [dict get $headers $libfile]
    }
    set path [file join [Kit liberty] $libfile]
    if {![file isfile $path]} {
        error "Liberty file $libfile not found in [Kit liberty]"
    }

    # Read only up to the first cell group
    set channel [::open $path]
    set text ""
    set end -1
    while {![eof $channel]} {
        append text [read $channel 65536]
        if {[regexp -indices {\n[ \t]*cell[ \t]*\(} $text match]} {
            set end [lindex $match 0]
            break
        }
    }
    close $channel
    if {$end < 0} {
        error "$path has no cell group"
    }

    variable collected [dict create]
    Walk [string range $text 0 $end] $path geknee::kit::HeaderItem
    set found $collected
    unset collected

    # Pick the attributes Geknee uses
    set header [dict create]
    set simple {
        time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
        default_operating_conditions library capacitive_load_unit
        operating_conditions voltage_map
    }
    set numeric {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }
    foreach name $simple {
        if {![dict exists $found $name]} {
            error "$path: attribute $name missing from the header"
        }
        set value [dict get $found $name]
        if {$name in $numeric && ![string is double -strict $value]} {
            error "$path: attribute $name is not a number: '$value'"
        }
        dict set header $name $value
    }
    set unit [dict get $header capacitive_load_unit]
    if {[llength $unit] != 2 || ![string is double -strict [lindex $unit 0]]} {
        error "$path: capacitive_load_unit is garbled: '$unit'"
    }
    dict for {name conditions} [dict get $header operating_conditions] {
        foreach key {voltage process temperature tree_type} {
            if {![dict exists $conditions $key]} {
                error "$path: operating_conditions $name lacks $key"
            }
        }
    }
    dict for {name volts} [dict get $header voltage_map] {
        if {![string is double -strict $volts]} {
            error "$path: voltage_map $name is not a number: '$volts'"
        }
    }
    dict set headers $libfile $header
    return $header
}

proc geknee::kit::HeaderItem {kind stack name value} {
    variable collected
    set depth [llength $stack]
    set top [lindex $stack end 0]
    switch -- $kind {
        open {
            if {$depth == 1 && $name eq "library"} {
                dict set collected library $value
            } elseif {$depth == 2 && $name eq "operating_conditions"} {
                dict set collected operating_conditions $value {}
            }
        }
        simple {
            if {$depth == 1} {
                dict set collected $name $value
            } elseif {$depth == 2 && $top eq "operating_conditions"} {
                set conditions [lindex $stack end 1]
                if {$name in {voltage process temperature tree_type}} {
                    dict set collected operating_conditions $conditions $name $value
                }
            }
        }
        complex {
            if {$depth == 1 && $name eq "capacitive_load_unit"} {
                dict set collected capacitive_load_unit $value
            } elseif {$depth == 1 && $name eq "voltage_map"} {
                if {[llength $value] != 2} {
                    error "voltage_map is garbled: $value"
                }
                dict set collected voltage_map [lindex $value 0] [lindex $value 1]
            }
        }
    }
}

# Breakpoints of the shipped tt_025C_1v80 timing group for output and pin
proc geknee::kit::breakpoints {cell output pin} {
    variable timing
    variable library
    if {![dict exists $timing $cell]} {
        dict set timing $cell [CellTiming $cell]
    }
    set file [file join [Kit liberty] ${library}__tt_025C_1v80.lib]
    set arcs [dict get $timing $cell]
    if {![dict exists $arcs $output]} {
        error "cell $cell has no timing group on output $output in $file"
    }
    if {![dict exists $arcs $output $pin]} {
        error "cell $cell output $output has no cell_rise timing group related to pin $pin in $file"
    }
    set points [dict get $arcs $output $pin]
    if {[dict exists $points conflict]} {
        error "cell $cell output $output pin $pin: timing groups in $file disagree on their breakpoints"
    }
    return $points
}

# Find the cell group in the shipped file and collect its cell_rise indexes
proc geknee::kit::CellTiming {cell} {
    lassign [CellGroup $cell] text path
    variable found [dict create]
    variable group [dict create]
    set open [Walk $text "$path cell $cell" geknee::kit::TimingItem 1]
    if {$open} {
        error "$path: cell $cell group is not closed"
    }
    set result $found
    unset found group
    return $result
}

# Text of a cell's group in the shipped tt_025C_1v80 file, and the file
proc geknee::kit::CellGroup {cell} {
    variable liberty_text
    variable library
    set path [file join [Kit liberty] ${library}__tt_025C_1v80.lib]
    if {$liberty_text eq ""} {
        set liberty_text [Slurp $path]
    }

    # Locate the group by string search, checking each hit is a cell header
    set start -1
    set from 0
    while {[set hit [string first "\"$cell\"" $liberty_text $from]] >= 0} {
        set line_start [expr {[string last \n $liberty_text $hit] + 1}]
        set line_end [string first \n $liberty_text $hit]
        set line [string range $liberty_text $line_start [expr {$line_end - 1}]]
        if {[regexp {^\s*cell\s*\(\s*"([^"]*)"\s*\)\s*\{\s*$} $line -> name] && $name eq $cell} {
            set start $line_start
            break
        }
        set from [expr {$hit + 1}]
    }
    if {$start < 0} {
        error "cell $cell not found in $path"
    }
    if {[regexp -indices -start [expr {$start + 1}] {\n[ \t]*cell[ \t]*\(} $liberty_text match]} {
        set end [lindex $match 0]
    } else {
        set end [string length $liberty_text]
    }

    return [list [string range $liberty_text $start $end] $path]
}

# Groups and pin directions of a cell in the shipped tt_025C_1v80 file
#
# Returns a dict: groups (the name of each group right inside the cell group,
# such as pin, ff or latch), pins (pin -> direction) and three_state (the pins
# that carry a three_state attribute).
proc geknee::kit::liberty_cell {cell} {
    lassign [CellGroup $cell] text path
    variable shape [dict create groups {} pins [dict create] three_state {}]
    set open [Walk $text "$path cell $cell" geknee::kit::ShapeItem 1]
    if {$open} {
        error "$path: cell $cell group is not closed"
    }
    set result $shape
    unset shape
    return $result
}

proc geknee::kit::ShapeItem {kind stack name value} {
    variable shape
    set path [lmap level $stack {lindex $level 0}]
    if {$kind eq "open" && [llength $path] == 2} {
        dict lappend shape groups $name
    } elseif {$kind eq "simple" && $path eq {cell pin} && $name eq "direction"} {
        dict set shape pins [lindex $stack 1 1] $value
    } elseif {$kind eq "simple" && $path eq {cell pin} && $name eq "three_state"} {
        dict lappend shape three_state [lindex $stack 1 1]
    }
}

proc geknee::kit::TimingItem {kind stack name value} {
    variable found
    variable group
    set path [lmap level $stack {lindex $level 0}]
    switch -- $kind {
        open {
            if {$path eq {cell pin timing}} {
                set group [dict create pin [lindex $stack 1 1] related {}]
            }
        }
        simple {
            if {$path eq {cell pin timing} && $name eq "related_pin"} {
                dict set group related [lsearch -all -inline -not [split $value] {}]
            }
        }
        complex {
            if {$path eq {cell pin timing cell_rise} && $name in {index_1 index_2}} {
                set numbers {}
                foreach item $value {
                    if {![string is double -strict $item]} {
                        error "$name of cell_rise holds '$item', not a number"
                    }
                    lappend numbers [expr {double($item)}]
                }
                dict set group $name $numbers
            }
        }
        close {
            if {$path ne {cell pin timing}} {
                return
            }
            if {![dict exists $group index_1] || ![dict exists $group index_2]} {
                return
            }
            set output [dict get $group pin]
            set points [dict create index_1 [dict get $group index_1] index_2 [dict get $group index_2]]
            foreach pin [dict get $group related] {
                if {[dict exists $found $output $pin] && [dict get $found $output $pin] ne $points} {
                    dict set found $output $pin conflict 1
                } else {
                    dict set found $output $pin $points
                }
            }
        }
    }
}

# LEF

# Read a MACRO's size and signal pins
proc geknee::kit::Macro {cell} {
    variable macros
    variable supplies
    variable lef_text
    if {[dict exists $macros $cell]} {
        return [dict get $macros $cell]
    }
    set path [Kit lef]
    if {![regexp {^\w+$} $cell]} {
        error "'$cell' is not a cell name"
    }
    if {$lef_text eq ""} {
        set lef_text [string map [list "\r" ""] [Slurp $path]]
    }
    if {![regexp -indices -line [format {^MACRO[ \t]+%s[ \t]*$} $cell] $lef_text begin]} {
        error "cell $cell not found in $path"
    }
    if {![regexp -indices -line -start [lindex $begin 1] [format {^END[ \t]+%s[ \t]*$} $cell] $lef_text finish]} {
        error "MACRO $cell in $path has no END"
    }
    set body [string range $lef_text [lindex $begin 1] [lindex $finish 0]]

    set size {}
    set pins [dict create]
    set pin ""
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$pin eq ""} {
            if {$first eq "SIZE"} {
                if {[llength $words] != 5 || [lindex $words 2] ne "BY"} {
                    error "MACRO $cell in $path has a garbled SIZE: $line"
                }
                set size [list [lindex $words 1] [lindex $words 3]]
            } elseif {$first eq "PIN"} {
                set pin [lindex $words 1]
                set direction ""
                set use SIGNAL
            }
            continue
        }
        switch -- $first {
            DIRECTION { set direction [lindex $words 1] }
            USE { set use [lindex $words 1] }
            END {
                if {[lindex $words 1] eq $pin} {
                    if {$use ni {POWER GROUND} && $pin ni $supplies} {
                        switch -- $direction {
                            INPUT { dict set pins $pin input }
                            OUTPUT { dict set pins $pin output }
                            INOUT { dict set pins $pin inout }
                            default { error "pin $pin of $cell in $path has direction '$direction'" }
                        }
                    }
                    set pin ""
                }
            }
        }
    }
    if {[llength $size] != 2} {
        error "MACRO $cell in $path has no SIZE"
    }
    foreach value $size {
        if {![string is double -strict $value]} {
            error "MACRO $cell in $path has a garbled SIZE: $size"
        }
    }
    set macro [dict create size $size pins $pins]
    dict set macros $cell $macro
    return $macro
}

# Area as the exact decimal product of the LEF width and height
proc geknee::kit::area {cell} {
    lassign [dict get [Macro $cell] size] width height
    set places 0
    foreach value [list $width $height] {
        if {[regexp {\.([0-9]+)$} $value -> fraction]} {
            incr places [string length $fraction]
        }
    }
    set area [format %.${places}f [expr {$width * $height}]]
    if {[string first . $area] >= 0} {
        set area [string trimright [string trimright $area 0] .]
    }
    return $area
}

proc geknee::kit::directions {cell} {
    return [dict get [Macro $cell] pins]
}
