# Cell analysis

namespace eval geknee::cell {
    variable supplies {VPWR VGND VPB VNB}
}

# Simulate the truth table, then derive functions and arcs
proc geknee::cell::analyse {cell corner runner} {
    set subckt [geknee::kit::subckt $cell]
    Flat $cell $subckt
    lassign [Pins $cell $subckt] inputs outputs
    set vdd [dict get [geknee::config::corner $corner] vdd]

    # Run the truth-table deck
    set deck [TruthDeck $cell $corner $subckt $inputs $outputs $vdd]
    set results [{*}$runner [list $deck] [list [list geknee::cell::complete_truth $cell $inputs $outputs $vdd]]]
    if {[llength $results] != 1} {
        error "$cell: the runner returned [llength $results] outputs for one truth-table deck"
    }
    set truth [ReadTruth $cell [lindex $results 0] $inputs $outputs $vdd]

    # Derive functions and arcs
    set functions [dict create]
    foreach output $outputs {
        dict set functions $output [Function $inputs [Minterms [dict get $truth $output]]]
    }
    set arcs [Arcs $cell $inputs $outputs $truth [dict get $subckt devices]]
    return [dict create cell $cell inputs $inputs outputs $outputs \
        functions $functions truth $truth arcs $arcs]
}

# Name the kind of a cell that Geknee cannot characterise yet, or return "" for a
# combinational cell with inputs and outputs
#
# The kind comes from the kit's netlist ports and the cell's groups in the shipped
# Liberty, never from its name. A cell with no signal port (a filler or tap cell)
# may be missing from the shipped Liberty, so the netlist is read first.
proc geknee::cell::unsupported {cell} {
    variable supplies
    set signals [lmap port [dict get [geknee::kit::subckt $cell] ports] {
        expr {$port in $supplies ? [continue] : $port}
    }]
    if {[llength $signals] == 0} {
        return "a cell with no output (no signal port in the kit's netlist), such as a filler or decap"
    }
    set shape [geknee::kit::liberty_cell $cell]
    set state [lmap group [lsort -unique [dict get $shape groups]] {
        expr {$group in {ff latch ff_bank latch_bank statetable} ? $group : [continue]}
    }]
    if {[llength $state]} {
        return "a sequential cell (its shipped Liberty group holds [join $state {, }])"
    }
    if {[llength [dict get $shape three_state]]} {
        return "a three-state cell (its pin [join [dict get $shape three_state] {, }] has three_state in the shipped Liberty)"
    }
    set directions [dict values [dict get $shape pins]]
    if {"output" ni $directions} {
        return "a cell with no output pin in the shipped Liberty, such as a filler or decap"
    }
    if {"input" ni $directions} {
        return "a tie cell with no input pin in the shipped Liberty"
    }
    return ""
}

# Split the signal ports into inputs and outputs, in .subckt order
proc geknee::cell::Pins {cell subckt} {
    variable supplies
    set directions [geknee::kit::directions $cell]
    set inputs {}
    set outputs {}
    foreach port [dict get $subckt ports] {
        if {$port in $supplies} {
            continue
        }
        if {![dict exists $directions $port]} {
            error "$cell: port $port of the netlist is not a signal pin of the LEF"
        }
        switch -- [dict get $directions $port] {
            input { lappend inputs $port }
            output { lappend outputs $port }
            default {
                error "$cell: pin $port is [dict get $directions $port], which the truth table cannot drive"
            }
        }
    }
    dict for {pin direction} $directions {
        if {$pin ni [dict get $subckt ports]} {
            error "$cell: LEF pin $pin is missing from the netlist"
        }
    }
    if {[llength $inputs] == 0 || [llength $outputs] == 0} {
        error "$cell: a combinational cell needs inputs and outputs (inputs '$inputs', outputs '$outputs')"
    }
    return [list $inputs $outputs]
}

# Refuse a netlist with elements other than transistors, because the stage
# class would miss the connections they make
proc geknee::cell::Flat {cell subckt} {
    set elements 0
    foreach line [lrange [split [dict get $subckt text] \n] 1 end-1] {
        set line [string trim $line]
        if {$line ne "" && ![string match {[*.]*} $line]} {
            incr elements
        }
    }
    if {$elements != [llength [dict get $subckt devices]]} {
        error "$cell: the netlist holds elements other than transistors, so no stage class can be given"
    }
}

# Truth-table deck

proc geknee::cell::TruthDeck {cell corner subckt inputs outputs vdd} {
    set count [llength $inputs]
    set sources {}
    set levels {}
    set reads {}
    set fields {}

    # Drive each input from the bits of the vector, first input highest
    for {set i 0} {$i < $count} {incr i} {
        set node [string tolower [lindex $inputs $i]]
        set weight [expr {1 << ($count - 1 - $i)}]
        lappend sources "vin_$node $node 0 0"
        lappend levels "  let level_$node = $vdd * (floor(vector / $weight) - 2 * floor(vector / [expr {2 * $weight}]))"
        lappend levels "  alter vin_$node dc = \$&level_$node"
    }

    # Read inputs back as well, so a stale operating point shows up
    foreach port [concat $inputs $outputs] {
        set node [string tolower $port]
        lappend reads "  let read_$node = v($node)"
        lappend fields "\$&read_$node"
    }

    set channel [open [geknee::path decks truth.sp]]
    set template [read $channel]
    close $channel
    return [string map [list \
        @TITLE@ "* Geknee truth table: $cell at $corner" \
        @PREAMBLE@ [geknee::deck::preamble $corner $cell] \
        @VDD@ $vdd \
        @SOURCES@ [join $sources \n] \
        @PORTS@ [string tolower [join [dict get $subckt ports]]] \
        @CELL@ $cell \
        @COUNT@ [expr {1 << $count}] \
        @LEVELS@ [join $levels \n] \
        @READS@ [join $reads \n] \
        @FIELDS@ [join $fields]] $template]
}

# Truth-table output

# Read a voltage as a logic level: 1 above 90% of VDD, 0 below 10%, else none
proc geknee::cell::Level {volts vdd} {
    if {$volts > 0.9 * $vdd} {
        return 1
    }
    if {$volts < 0.1 * $vdd} {
        return 0
    }
    return ""
}

# Name a vector by its input values
proc geknee::cell::Vector {inputs vector} {
    set count [llength $inputs]
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        lappend names "[lindex $inputs $i]=[expr {($vector >> ($count - 1 - $i)) & 1}]"
    }
    return [join $names " "]
}

# Parse the truth lines into output -> list of bits by vector
proc geknee::cell::ReadTruth {cell raw inputs outputs vdd} {
    set count [llength $inputs]
    set total [expr {1 << $count}]
    set truth [dict create]
    foreach output $outputs {
        dict set truth $output {}
    }
    set next 0
    foreach line [split $raw \n] {
        set line [string trim $line]
        if {![regexp {^truth(\s|$)} $line]} {
            continue
        }
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $fields] != 1 + $count + [llength $outputs]} {
            error "$cell: garbled truth line '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$cell: garbled truth line '$line'"
            }
        }
        if {$next >= $total} {
            error "$cell: truth line '$line' comes after all $total vectors"
        }
        if {[lindex $fields 0] != $next} {
            error "$cell: truth line for vector [lindex $fields 0] where vector $next ([Vector $inputs $next]) was due"
        }

        # Check the inputs read back as driven
        set name [Vector $inputs $next]
        foreach input $inputs volts [lrange $fields 1 $count] {
            set bit [expr {($next >> ($count - 1 - [lsearch -exact $inputs $input])) & 1}]
            if {[Level $volts $vdd] ne $bit} {
                error "$cell: input $input reads $volts V at vector $name"
            }
        }

        # Read the outputs
        foreach output $outputs volts [lrange $fields [expr {1 + $count}] end] {
            set bit [Level $volts $vdd]
            if {$bit eq ""} {
                error "$cell: output $output is at $volts V for vector $name, between 10% and 90% of VDD"
            }
            dict lappend truth $output $bit
        }
        incr next
    }
    if {$next != $total} {
        error "$cell: the truth table stops after $next of $total vectors, before [Vector $inputs $next]"
    }
    return $truth
}

# Require a whole truth table, as the pool's check before caching
proc geknee::cell::complete_truth {cell inputs outputs vdd raw} {
    ReadTruth $cell $raw $inputs $outputs $vdd
    return
}

# Functions

proc geknee::cell::Minterms {bits} {
    set minterms {}
    set index 0
    foreach bit $bits {
        if {$bit} {
            lappend minterms $index
        }
        incr index
    }
    return $minterms
}

# Prime implicants as patterns of 1, 0 and - over the inputs, first input first
proc geknee::cell::Primes {count minterms} {
    set current {}
    foreach minterm $minterms {
        set pattern ""
        for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
            append pattern [expr {($minterm >> $i) & 1}]
        }
        lappend current $pattern
    }
    set current [lsort -unique $current]
    set primes {}
    while {[llength $current]} {
        set merged {}
        set used [dict create]
        set size [llength $current]
        for {set a 0} {$a < $size} {incr a} {
            for {set b [expr {$a + 1}]} {$b < $size} {incr b} {
                set first [lindex $current $a]
                set second [lindex $current $b]
                set differ -1
                set ok 1
                for {set i 0} {$i < $count} {incr i} {
                    set x [string index $first $i]
                    set y [string index $second $i]
                    if {$x eq $y} {
                        continue
                    }
                    if {$x eq "-" || $y eq "-" || $differ >= 0} {
                        set ok 0
                        break
                    }
                    set differ $i
                }
                if {$ok && $differ >= 0} {
                    lappend merged [string replace $first $differ $differ -]
                    dict set used $first 1
                    dict set used $second 1
                }
            }
        }
        foreach pattern $current {
            if {![dict exists $used $pattern]} {
                lappend primes $pattern
            }
        }
        set current [lsort -unique $merged]
    }
    return [lsort -unique $primes]
}

proc geknee::cell::Covers {pattern minterm} {
    set count [string length $pattern]
    for {set i 0} {$i < $count} {incr i} {
        set x [string index $pattern $i]
        if {$x ne "-" && $x != (($minterm >> ($count - 1 - $i)) & 1)} {
            return 0
        }
    }
    return 1
}

# Order key of a pattern: 1 before 0 before -, so A comes before !A and both
# before a missing literal
proc geknee::cell::Rank {pattern} {
    return [string map {1 a 0 b - c} $pattern]
}

# Minimal cover: fewest products, then fewest literals, then the smallest
# sorted list of ranked patterns, so equal covers always resolve the same way
proc geknee::cell::Cover {count minterms} {
    if {[llength $minterms] == 0} {
        return {}
    }
    set primes [lsort -command {apply {{a b} {
        string compare [geknee::cell::Rank $a] [geknee::cell::Rank $b]
    }}} [Primes $count $minterms]]
    set table [dict create]
    foreach minterm $minterms {
        dict set table $minterm [lmap prime $primes {
            if {[Covers $prime $minterm]} { set prime } else { continue }
        }]
    }
    variable best {}
    Search $table $minterms {}
    set cover [dict get $best patterns]
    unset best
    return $cover
}

proc geknee::cell::Cost {patterns} {
    set literals 0
    foreach pattern $patterns {
        incr literals [string length [string map {- ""} $pattern]]
    }
    set sorted [lsort -command {apply {{a b} {
        string compare [geknee::cell::Rank $a] [geknee::cell::Rank $b]
    }}} $patterns]
    return [list [llength $patterns] $literals [join [lmap pattern $sorted {Rank $pattern}]] $sorted]
}

proc geknee::cell::Better {cost best} {
    if {$best eq ""} {
        return 1
    }
    lassign $cost count literals key
    lassign [dict get $best cost] best_count best_literals best_key
    if {$count != $best_count} {
        return [expr {$count < $best_count}]
    }
    if {$literals != $best_literals} {
        return [expr {$literals < $best_literals}]
    }
    return [expr {[string compare $key $best_key] < 0}]
}

# Branch on the primes that cover the hardest uncovered minterm
proc geknee::cell::Search {table uncovered chosen} {
    variable best
    if {[llength $uncovered] == 0} {
        set cost [Cost $chosen]
        if {[Better $cost $best]} {
            set best [dict create cost $cost patterns [lindex $cost 3]]
        }
        return
    }
    if {$best ne "" && [llength $chosen] >= [lindex [dict get $best cost] 0]} {
        return
    }
    set pick ""
    foreach minterm $uncovered {
        set options [llength [dict get $table $minterm]]
        if {$pick eq "" || $options < $fewest} {
            set pick $minterm
            set fewest $options
        }
    }
    foreach prime [dict get $table $pick] {
        set left [lmap minterm $uncovered {
            if {[Covers $prime $minterm]} { continue } else { set minterm }
        }]
        Search $table $left [concat $chosen [list $prime]]
    }
}

# Write a cover as a Liberty function, such as "(A&!B) | (!A&B)"
proc geknee::cell::Function {inputs minterms} {
    set count [llength $inputs]
    if {[llength $minterms] == 0} {
        return 0
    }
    set products {}
    foreach pattern [Cover $count $minterms] {
        set literals {}
        foreach input $inputs value [split $pattern ""] {
            switch -- $value {
                1 { lappend literals $input }
                0 { lappend literals !$input }
            }
        }
        if {[llength $literals] == 0} {
            return 1
        }
        lappend products "([join $literals &])"
    }
    return [join $products " | "]
}

# Arcs

# Stage class from channel-connected components, which join drain and source
# but never pass through a supply
proc geknee::cell::Stage {devices output pin} {
    variable supplies
    set parent [dict create]
    set find {{parent node} {
        while {[dict exists $parent $node] && [dict get $parent $node] ne $node} {
            set node [dict get $parent $node]
        }
        return $node
    }}
    foreach device $devices {
        set drain [dict get $device drain]
        set source [dict get $device source]
        if {$drain in $supplies || $source in $supplies} {
            continue
        }
        set a [apply $find $parent $drain]
        set b [apply $find $parent $source]
        if {$a ne $b} {
            dict set parent $a $b
        }
    }
    set home [apply $find $parent $output]

    set gated 0
    set single 1
    foreach device $devices {
        if {[dict get $device gate] ne $pin} {
            continue
        }
        incr gated
        set inside 0
        foreach terminal {drain source} {
            set node [dict get $device $terminal]
            if {$node ni $supplies && [apply $find $parent $node] eq $home} {
                set inside 1
            }
        }
        if {!$inside} {
            set single 0
        }
    }
    if {$gated == 0} {
        error "pin $pin gates no transistor, so its stage class toward $output is undefined"
    }
    return [expr {$single ? "single" : "multi"}]
}

# List one arc for every output, pin and side state where the pin toggles the output
proc geknee::cell::Arcs {cell inputs outputs truth devices} {
    set count [llength $inputs]
    regsub {^.*__} $cell "" short
    set arcs {}
    foreach output $outputs {
        set bits [dict get $truth $output]
        foreach pin $inputs {
            set position [expr {$count - 1 - [lsearch -exact $inputs $pin]}]
            set others [lsearch -all -inline -not -exact $inputs $pin]
            set stage ""
            for {set state 0} {$state < (1 << ($count - 1))} {incr state} {

                # Place the side state around the pin
                set side [dict create]
                set vector 0
                set shift [llength $others]
                foreach other $others {
                    incr shift -1
                    set value [expr {($state >> $shift) & 1}]
                    dict set side $other $value
                    if {$value} {
                        set vector [expr {$vector | (1 << ($count - 1 - [lsearch -exact $inputs $other]))}]
                    }
                }
                set low [lindex $bits $vector]
                set high [lindex $bits [expr {$vector | (1 << $position)}]]
                if {$low == $high} {
                    continue
                }

                if {$stage eq ""} {
                    set stage [Stage $devices $output $pin]
                }
                lappend arcs [Arc $cell $short $output $pin $side \
                    [expr {$high ? "positive_unate" : "negative_unate"}] $stage]
            }
        }
    }
    return $arcs
}

proc geknee::cell::Arc {cell short output pin side sense stage} {
    set when {}
    set sdf {}
    set names [list $short $output $pin]
    dict for {other value} $side {
        lappend when [expr {$value ? $other : "!$other"}]
        lappend sdf "$other==1'b$value"
        lappend names [expr {$value ? $other : "n$other"}]
    }
    set when [join $when &]
    set key [expr {$when eq "" ? "$cell/$pin-$output" : "$cell/$pin-$output/$when"}]
    return [dict create cell $cell output $output pin $pin side $side \
        when $when sdf_cond [join $sdf " & "] sense $sense stage $stage \
        template [join $names _] key $key]
}
