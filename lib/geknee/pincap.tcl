# Pin capacitance

namespace eval geknee::pincap {
    # Ramp every pin at 0.05 ns (20-80 by the header's thresholds). The charge is
    # set by the end states, so the slew barely matters and a fast edge keeps the
    # run short. The pincap suite holds fa_1 to 1% between 0.01 and 1.5 ns.
    variable slew 0.05

    # Settling time after the ramp (ns), and the rail band the outputs must reach
    variable window 1.0
    variable settle 0.02

    # Smallest index_2 breakpoint of the shipped library (pF)
    variable load 0.0005

    # Transient step and largest step (s)
    variable tstep 1e-12
    variable tmax 2e-12
}

# List the input pins of a cell
proc geknee::pincap::inputs {cell} {
    set inputs {}
    dict for {pin direction} [geknee::kit::directions $cell] {
        switch -- $direction {
            input { lappend inputs $pin }
            output {}
            default {
                error "$cell pin $pin is $direction, and pin capacitance with the driver off is not built"
            }
        }
    }
    if {[llength $inputs] == 0} {
        error "$cell has no input pins"
    }
    return $inputs
}

proc geknee::pincap::outputs {cell} {
    set outputs {}
    dict for {pin direction} [geknee::kit::directions $cell] {
        if {$direction eq "output"} {
            lappend outputs $pin
        }
    }
    if {[llength $outputs] == 0} {
        error "$cell has no output pins"
    }
    return $outputs
}

# Every state of the side inputs, the first side as the most significant bit
proc geknee::pincap::states {sides} {
    set states {}
    set count [llength $sides]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [dict create]
        for {set i 0} {$i < $count} {incr i} {
            dict set state [lindex $sides $i] [expr {($code >> ($count - 1 - $i)) & 1}]
        }
        lappend states $state
    }
    return $states
}

proc geknee::pincap::describe {state} {
    if {[dict size $state] == 0} {
        return "no side inputs"
    }
    return [join [lmap {pin value} $state {string cat $pin = $value}]]
}

# Write the deck of one input pin
proc geknee::pincap::deck {cell corner pin args} {
    variable slew
    variable window
    variable load
    variable tstep
    variable tmax
    set settings [dict merge [dict create -slew $slew] $args]
    set ramp_slew [dict get $settings -slew]
    if {![string is double -strict $ramp_slew] || $ramp_slew <= 0} {
        error "pincap slew '$ramp_slew' is not a positive number of ns"
    }
    set inputs [inputs $cell]
    if {$pin ni $inputs} {
        error "$pin is not an input pin of $cell (inputs: [join $inputs {, }])"
    }
    set corner_info [geknee::config::corner $corner]
    set vdd [dict get $corner_info vdd]
    set header [geknee::kit::header [dict get $corner_info liberty]]
    set subckt [geknee::kit::subckt $cell]
    set sides [lsearch -all -inline -not -exact $inputs $pin]
    set outputs [outputs $cell]

    # Full ramp from the Liberty slew, as in the arc deck
    set ramp [expr {$ramp_slew * 1e-9 * [geknee::deck::ramp_scale $header]}]

    # Side sources and their state vectors
    set sources {}
    set vectors {}
    set setters {}
    set states [states $sides]
    foreach side $sides {
        set node [string tolower $side]
        lappend sources "vside_$node $node 0 0"
        set values [lmap state $states {expr {[dict get $state $side] ? $vdd : 0}}]
        lappend vectors "compose side_$node values [join $values]"
        lappend setters "  let level = side_$node\[k\]" "  alter vside_$node dc = \$&level"
    }

    # Output loads
    set loads [lmap output $outputs {
        string cat "cload_[string tolower $output] [string tolower $output] 0 " $load p
    }]

    set template [geknee::deck::read_template pincap.sp]
    return [string map [list \
        @CELL@ $cell @PIN@ $pin \
        @PREAMBLE@ [geknee::deck::preamble $corner $cell] \
        @VDD@ $vdd \
        @SIDES@ [join $sources \n] \
        @PINNODE@ [string tolower $pin] \
        @LOADS@ [join $loads \n] \
        @PORTS@ [string tolower [join [dict get $subckt ports]]] \
        @NSTATES@ [llength $states] \
        @STATES@ [join $vectors \n] \
        @SET_SIDES@ [join $setters \n] \
        @RAMP@ [geknee::deck::num $ramp] \
        @WINDOW@ [geknee::deck::num [expr {$window * 1e-9}]] \
        @TSTEP@ $tstep @TMAX@ $tmax \
        @MEAS_RISE@ [measure_block rise $outputs] \
        @MEAS_FALL@ [measure_block fall $outputs]] $template]
}

# Write the charge and settling measurements of one edge
proc geknee::pincap::measure_block {edge outputs} {
    set lines [list "  meas tran ${edge}_charge integ i(vin) from=0 to=\$&tend"]
    set fields [list $edge "\$&k" "\$&${edge}_charge"]
    foreach output $outputs {
        set node [string tolower $output]
        lappend lines "  let ${edge}_end_$node = v($node)\[length(time) - 1\]"
        lappend fields "\$&${edge}_end_$node"
    }
    lappend lines "  echo \"[join $fields]\""
    return [join $lines \n]
}

# Parse one pin's deck output into capacitances (pF) for each state
#
# Returns a list, one dict rise fall a state. Any missing, garbled or
# unsettled measurement raises an error naming the pin, state and deck.
proc geknee::pincap::parse {output cell corner pin deck} {
    variable settle
    set vdd [dict get [geknee::config::corner $corner] vdd]
    set sides [lsearch -all -inline -not -exact [inputs $cell] $pin]
    set outputs [outputs $cell]
    set states [states $sides]
    set count [llength $states]
    set failures {}

    # Collect the lines of each state and edge
    set seen [dict create]
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        set edge [lindex $fields 0]
        if {$edge ni {rise fall}} {
            continue
        }
        set index [lindex $fields 1]
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            lappend failures "pin $pin: unreadable line '[string trim $line]' in $deck"
            continue
        }
        set where "pin $pin, state [describe [lindex $states $index]], $edge edge, in $deck"
        if {[dict exists $seen $index,$edge]} {
            lappend failures "$where: two lines"
            continue
        }
        dict set seen $index,$edge failed
        set values [lrange $fields 2 end]
        if {[llength $values] != 1 + [llength $outputs]} {
            lappend failures "$where: missing measurement in '[string trim $line]'"
            continue
        }
        set numeric 1
        foreach value $values {
            if {![geknee::measure::is_number $value]} {
                set numeric 0
            }
        }
        if {!$numeric} {
            lappend failures "$where: non-numeric measurement in '[string trim $line]'"
            continue
        }

        # Check the outputs reached a rail
        set unsettled {}
        foreach name $outputs value [lrange $values 1 end] {
            if {min(abs($value), abs($value - $vdd)) > $settle * $vdd} {
                lappend unsettled "$name at $value V"
            }
        }
        if {[llength $unsettled]} {
            lappend failures "$where: outputs not within [expr {$settle * 100}]% of a rail at the end ([join $unsettled {, }])"
            continue
        }

        # Convert the charge, which the source delivers as negative current on a rising edge
        set charge [lindex $values 0]
        if {$edge eq "rise"} {
            set charge [expr {-$charge}]
        }
        if {$charge <= 0} {
            lappend failures "$where: charge of the wrong sign ([lindex $values 0] C)"
            continue
        }
        dict set seen $index,$edge [expr {$charge / $vdd * 1e12}]
    }

    # Require both edges of every state
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set entry [dict create]
        foreach edge {rise fall} {
            if {![dict exists $seen $index,$edge]} {
                lappend failures "pin $pin, state [describe [lindex $states $index]], $edge edge, in $deck: no measurement line"
            } elseif {[dict get $seen $index,$edge] ne "failed"} {
                dict set entry $edge [dict get $seen $index,$edge]
            }
        }
        lappend result $entry
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $result
}

# Require every state of a pin's deck output, as the pool's check before caching
proc geknee::pincap::complete {cell corner pin deck output} {
    parse $output $cell $corner $pin $deck
    return
}

# Measure every input pin of a cell, running the decks through runner
proc geknee::pincap::measure {cell corner runner args} {
    set pins [inputs $cell]
    set decks {}
    set names {}
    set checks {}
    foreach pin $pins {
        set text [deck $cell $corner $pin {*}$args]
        lappend decks $text
        lappend names "pincap deck $cell $pin ([string range [geknee::deck::sha256 $text] 0 11])"
        lappend checks [list geknee::pincap::complete $cell $corner $pin [lindex $names end]]
    }

    set outputs [{*}$runner $decks $checks]
    if {[llength $outputs] != [llength $decks]} {
        error "pincap runner returned [llength $outputs] outputs for [llength $decks] decks of $cell"
    }

    # Take the largest value over the side states
    set result [dict create]
    foreach pin $pins output $outputs name $names {
        set rise 0.0
        set fall 0.0
        foreach entry [parse $output $cell $corner $pin $name] {
            set rise [expr {max($rise, [dict get $entry rise])}]
            set fall [expr {max($fall, [dict get $entry fall])}]
        }
        dict set result $pin [dict create \
            capacitance [expr {($rise + $fall) / 2.0}] \
            rise_capacitance $rise fall_capacitance $fall]
    }
    return $result
}
