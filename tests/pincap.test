# Pin capacitance tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

proc say {text} {
    puts "pincap: $text"
    flush stdout
}

set corner tt_025C_1v80
set vdd [dict get [geknee::config::corner $corner] vdd]
set inverter sky130_fd_sc_hd__clkinv_8
set adder sky130_fd_sc_hd__fa_1

# Keep the cache and run folders out of build
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] geknee-pincap-[pid]]
file delete -force $scratch
file mkdir $scratch
geknee::pool::configure -cache [file join $scratch cache] -rundir [file join $scratch run]

proc near {actual expected share} {
    expr {abs($actual - $expected) <= $share * abs($expected)}
}

# Sum the oxide capacitance W*L*Cox of every transistor gated by the pin (pF).
# The oxide thicknesses are the toxe values of the kit's tt model cards.
proc oxide {cell pin} {
    set thickness {sky130_fd_pr__nfet_01v8 4.148e-9 sky130_fd_pr__pfet_01v8_hvt 4.23e-9}
    set total 0.0
    foreach device [dict get [geknee::kit::subckt $cell] devices] {
        if {[dict get $device gate] ne $pin} {
            continue
        }
        set model [dict get $device model]
        if {![dict exists $thickness $model]} {
            error "no oxide thickness for $model"
        }
        set area [expr {[dict get $device w] * [dict get $device l] * 1e-12}]
        set total [expr {$total + $area * 3.9 * 8.854e-12 / [dict get $thickness $model]}]
    }
    return [expr {$total * 1e12}]
}

# Check one pin's figures: positive, capacitance the mean, and near the oxide estimate
proc sane {cell values} {
    set problems {}
    dict for {pin figures} $values {
        dict with figures {}
        set estimate [oxide $cell $pin]
        say [format "%s %s: rise %.5f fall %.5f mean %.5f pF, oxide estimate %.5f pF" \
            [string map {sky130_fd_sc_hd__ {}} $cell] $pin $rise_capacitance $fall_capacitance \
            $capacitance $estimate]
        if {$rise_capacitance <= 0 || $fall_capacitance <= 0} {
            lappend problems "$pin: non-positive value"
        }
        if {abs($capacitance - ($rise_capacitance + $fall_capacitance) / 2.0) > 1e-12} {
            lappend problems "$pin: capacitance is not the mean of rise and fall"
        }
        foreach name {rise_capacitance fall_capacitance} {
            set ratio [expr {[set $name] / $estimate}]
            if {$ratio < 0.7 || $ratio > 1.3} {
                lappend problems "$pin: $name is [format %.3f $ratio] times the oxide estimate"
            }
        }
    }
    return [expr {[llength $problems] ? $problems : "ok"}]
}

# Measure both cells through ngspice
say "measuring clkinv_8 and fa_1 through ngspice"
set started [clock milliseconds]
set measured [dict create]
foreach cell [list $inverter $adder] {
    if {[catch {geknee::pincap::measure $cell $corner geknee::pool::run} result]} {
        say "measurement of $cell failed: $result"
        set result {}
    }
    dict set measured $cell $result
}
say "measured in [expr {([clock milliseconds] - $started) / 1000.0}] s"

# The gate charge swing of a static CMOS input is about W*L*Cox of its devices,
# so 0.7 to 1.3 times that sum is a sane range, and it excludes a factor of 2.
test pincap-1.1 {clkinv_8 has its input pin in a sane range} -body {
    set values [dict get $measured $inverter]
    list [dict keys $values] [sane $inverter $values]
} -result {A ok}

test pincap-1.2 {fa_1 has all three input pins in a sane range} -body {
    set values [dict get $measured $adder]
    list [dict keys $values] [sane $adder $values]
} -result {{A B CIN} ok}

# Second method: small-signal capacitance from AC runs over a sweep of the DC
# bias of the pin. Im(I)/(2*pi*f*V) at each bias is dQ/dV along the DC path,
# so its integral over 0 to VDD is the charge the pin draws between the two DC
# states, which is what the transient deck measures. At 1 MHz the cell's own
# poles are far above the test frequency.
proc ac_deck {cell pin state} {
    global corner vdd root
    set channel [open [file join $root tests cases pincap_ac.sp]]
    set template [read $channel]
    close $channel
    set sides [lmap {side value} $state {
        string cat "vside_[string tolower $side] [string tolower $side] 0 " [expr {$value ? $vdd : 0}]
    }]
    set loads [lmap output [geknee::pincap::outputs $cell] {
        string cat "cload_[string tolower $output] [string tolower $output] 0 " $geknee::pincap::load p
    }]
    return [string map [list @CELL@ $cell @PIN@ $pin @STATE@ [geknee::pincap::describe $state] \
        @PREAMBLE@ [geknee::deck::preamble $corner $cell] @VDD@ $vdd \
        @SIDES@ [join $sides \n] @PINNODE@ [string tolower $pin] @LOADS@ [join $loads \n] \
        @PORTS@ [string tolower [join [dict get [geknee::kit::subckt $cell] ports]]] \
        @STEPS@ 180 @FREQUENCY@ 1e6] $template]
}

# Require every bias point of an AC output
proc ac_charge_check {output} {
    ac_charge $output 180
    return
}

# Integrate the AC capacitance over the bias sweep (trapezoid) into charge / VDD (pF)
proc ac_charge {output steps} {
    global vdd
    set samples {}
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "bias"} {
            continue
        }
        if {[llength $fields] != 4} {
            error "garbled AC line '$line'"
        }
        foreach field [lrange $fields 1 end] {
            if {![geknee::measure::is_number $field]} {
                error "non-numeric AC field in '$line'"
            }
        }
        if {[lindex $fields 1] != [llength $samples]} {
            error "AC line out of order: '$line'"
        }
        lappend samples [lrange $fields 2 3]
    }
    if {[llength $samples] != $steps + 1} {
        error "AC output has [llength $samples] bias points, not [expr {$steps + 1}]"
    }
    set charge 0.0
    foreach a [lrange $samples 0 end-1] b [lrange $samples 1 end] {
        set charge [expr {$charge + ([lindex $a 1] + [lindex $b 1]) / 2.0 * ([lindex $b 0] - [lindex $a 0])}]
    }
    set ends [expr {([lindex $samples 0 1] + [lindex $samples end 1]) / 2.0 * 1e12}]
    return [list [expr {$charge / $vdd * 1e12}] $ends]
}

# Run the AC decks of every side state of clkinv_8 A and fa_1 A
say "running AC bias sweeps"
set started [clock milliseconds]
set ac [dict create]
foreach cell [list $inverter $adder] {
    set states [geknee::pincap::states [lrange [geknee::pincap::inputs $cell] 1 end]]
    set decks [lmap state $states {ac_deck $cell A $state}]
    set outputs [geknee::pool::run $decks [lrepeat [llength $decks] {ac_charge_check}]]
    set charges {}
    set ends {}
    foreach output $outputs {
        lassign [ac_charge $output 180] charge end_average
        lappend charges $charge
        lappend ends $end_average
    }
    dict set ac $cell [dict create charge [tcl::mathfunc::max {*}$charges] ends [tcl::mathfunc::max {*}$ends]]
    say [format "%s A: AC charge / VDD %.5f pF, endpoint average %.5f pF" \
        [string map {sky130_fd_sc_hd__ {}} $cell] {*}[dict values [dict get $ac $cell]]]
}
say "AC sweeps done in [expr {([clock milliseconds] - $started) / 1000.0}] s"

# clkinv_8 has no internal node, and the two methods agreed within 0.1% here,
# so 1% leaves room for the transient tolerances and still catches a factor of 2.
test pincap-2.1 {clkinv_8 A agrees with the AC sweep within 1%} -body {
    set values [dict get $measured $inverter A]
    set reference [dict get $ac $inverter charge]
    list [near [dict get $values rise_capacitance] $reference 0.01] \
        [near [dict get $values fall_capacitance] $reference 0.01]
} -result {1 1}

# fa_1 has nodes between series devices that settle slowly, so a state's rise
# and fall charge after the deck's 1 ns window differ from the DC path. The
# largest gap seen here was 1.0% in one state, which sets the 2% bound.
test pincap-2.2 {fa_1 A agrees with the AC sweep within 2%} -body {
    set values [dict get $measured $adder A]
    set reference [dict get $ac $adder charge]
    list [near [dict get $values rise_capacitance] $reference 0.02] \
        [near [dict get $values fall_capacitance] $reference 0.02]
} -result {1 1}

# The average of the AC capacitance at 0 and at VDD misses the peak near the
# switching threshold, where the output moves and the channel forms, so it lies
# below the charge measure. The ratio was 1.08 (fa_1) and 1.14 (clkinv_8) here,
# and a bound from 1.0 to 1.3 still fails a factor of 2 either way.
test pincap-2.3 {the endpoint average lies a little below the charge measure} -body {
    lmap cell [list $inverter $adder] {
        set ratio [expr {[dict get $measured $cell A capacitance] / [dict get $ac $cell ends]}]
        expr {$ratio >= 1.0 && $ratio <= 1.3}
    }
} -result {1 1}

test pincap-2.4 {a factor of 2 fails the AC comparison} -body {
    set values [dict get $measured $inverter A]
    list [near [expr {2 * [dict get $values rise_capacitance]}] [dict get $ac $inverter charge] 0.01] \
        [near [expr {0.5 * [dict get $values rise_capacitance]}] [dict get $ac $inverter charge] 0.01]
} -result {0 0}

test pincap-2.5 {a garbled or short AC output fails} -body {
    list [catch {ac_charge "bias 0 0 1e-14\nbias 1 0.9 oops" 1} message] $message \
        [catch {ac_charge "bias 0 0 1e-14\n" 1} message] $message
} -result {1 {non-numeric AC field in 'bias 1 0.9 oops'} 1 {AC output has 1 bias points, not 2}}

# The slew comment in pincap.tcl rests on this case
say "measuring fa_1 at 0.01 ns and 1.5 ns"
test pincap-3.1 {fa_1 moves by under 1% between the ends of the slew range} -body {
    set fast [geknee::pincap::measure $adder $corner geknee::pool::run -slew 0.01]
    set slow [geknee::pincap::measure $adder $corner geknee::pool::run -slew 1.5]
    set results {}
    foreach pin {A B CIN} {
        foreach name {rise_capacitance fall_capacitance} {
            lappend results [near [dict get $slow $pin $name] [dict get $fast $pin $name] 0.01]
        }
    }
    set results
} -result {1 1 1 1 1 1}

test pincap-3.2 {a slew that is not a positive number fails} -body {
    list [catch {geknee::pincap::deck $adder $corner A -slew 0} message] $message \
        [catch {geknee::pincap::deck $adder $corner A -slew fast} message] $message
} -result {1 {pincap slew '0' is not a positive number of ns} 1 {pincap slew 'fast' is not a positive number of ns}}

test pincap-3.3 {the deck has a title line and one side state a combination} -body {
    set text [geknee::pincap::deck $adder $corner B]
    list [lindex [split $text \n] 0] [regexp -all -line {^compose side_\S+ values} $text] \
        [regexp -line {^compose side_a values 0 0 1.8 1.8$} $text] \
        [regexp -line {^compose side_cin values 0 1.8 0 1.8$} $text] \
        [regexp -all -line {^cload_\S+ \S+ 0 0.0005p$} $text]
} -result {{* Geknee pin capacitance deck: sky130_fd_sc_hd__fa_1 B} 2 1 1 2}

# Failures with made-up outputs, without ngspice
say "checking made-up deck outputs"

# Build a made-up deck output: per state, rise and fall capacitance in pF and output end levels
proc made_up {rise fall {ends {}}} {
    global vdd
    set lines {}
    set k 0
    foreach up $rise down $fall {
        set levels [expr {$ends eq "" ? [list 0] : $ends}]
        lappend lines "rise $k [expr {-$up * $vdd * 1e-12}] [join $levels]"
        lappend lines "fall $k [expr {$down * $vdd * 1e-12}] [join $levels]"
        incr k
    }
    return "Circuit: made up\n[join $lines \n]\n"
}

# Return fixed outputs, one a deck
proc fixed {outputs decks checks} {
    if {[llength $outputs] != [llength $decks]} {
        error "test runner holds [llength $outputs] outputs for [llength $decks] decks"
    }
    return $outputs
}

proc inverter_with {output} {
    global inverter corner
    geknee::pincap::measure $inverter $corner [list fixed [list $output]]
}

test pincap-4.1 {a made-up good output parses} -body {
    dict map {name value} [dict get [inverter_with [made_up 0.02 0.018]] A] {format %.6g $value}
} -result {capacitance 0.019 rise_capacitance 0.02 fall_capacitance 0.018}

test pincap-4.2 {a garbled deck output fails and names pin, state and deck} -body {
    list [catch {inverter_with "Error: unknown subckt\n%%%% ???\n"} message] $message
} -match regexp -result {^1 \{pin A, state no side inputs, rise edge, in pincap deck sky130_fd_sc_hd__clkinv_8 A \([0-9a-f]{12}\): no measurement line
pin A, state no side inputs, fall edge, in pincap deck sky130_fd_sc_hd__clkinv_8 A \([0-9a-f]{12}\): no measurement line\}$}

# ngspice leaves the field empty when a measurement in the loop fails
test pincap-4.3 {an empty measurement fails} -body {
    list [catch {inverter_with "rise 0  0\nfall 0 3.2e-14 1.8\n"} message] $message
} -match glob -result {1 {pin A, state no side inputs, rise edge, in pincap deck sky130_fd_sc_hd__clkinv_8 A (*): missing measurement in 'rise 0  0'}}

test pincap-4.4 {a non-numeric measurement fails} -body {
    list [catch {inverter_with "rise 0 -3.2e-14 0\nfall 0 nan 1.8\n"} message] $message
} -match glob -result {1 {pin A, state no side inputs, fall edge, in pincap deck * non-numeric measurement in 'fall 0 nan 1.8'}}

test pincap-4.5 {charge of the wrong sign fails} -body {
    list [catch {inverter_with "rise 0 3.2e-14 0\nfall 0 3.2e-14 1.8\n"} message] $message
} -match glob -result {1 {pin A, state no side inputs, rise edge, * charge of the wrong sign (3.2e-14 C)}}

test pincap-4.6 {an output 1.9% from its rail passes and 2.1% fails} -body {
    set inside [inverter_with "rise 0 -3.2e-14 0.0342\nfall 0 3.2e-14 1.7658\n"]
    set low [catch {inverter_with "rise 0 -3.2e-14 0.0378\nfall 0 3.2e-14 1.8\n"} message_low]
    set high [catch {inverter_with "rise 0 -3.2e-14 0\nfall 0 3.2e-14 1.7622\n"} message_high]
    list [dict get $inside A rise_capacitance] $low $high $message_high
} -match glob -result {0.017777* 1 1 {* fall edge, * outputs not within 2.0% of a rail at the end (Y at 1.7622 V)}}

test pincap-4.7 {two lines for one state and edge fail} -body {
    list [catch {inverter_with "rise 0 -3.2e-14 0\nrise 0 -3.2e-14 0\nfall 0 3.2e-14 1.8\n"} message] $message
} -match glob -result {1 {* rise edge, * two lines}}

test pincap-4.8 {a state index out of range fails} -body {
    list [catch {inverter_with "rise 0 -3.2e-14 0\nfall 0 3.2e-14 1.8\nrise 1 -3.2e-14 0\n"} message] $message
} -match glob -result {1 {pin A: unreadable line 'rise 1 -3.2e-14 0' in pincap deck *}}

test pincap-4.9 {a runner that loses a deck or fails makes the measurement fail} -body {
    list [catch {geknee::pincap::measure $adder $corner [list apply {{decks checks} {lrange {a b c} 0 1}}]} message] \
        $message [catch {geknee::pincap::measure $adder $corner [list apply {{decks checks} {error "ngspice failed on deck x"}}]} message] \
        $message
} -result {1 {pincap runner returned 2 outputs for 3 decks of sky130_fd_sc_hd__fa_1} 1 {ngspice failed on deck x}}

# The largest value over the side states, with the largest state first and last
test pincap-4.10 {the largest state wins in either order, rise and fall apart} -body {
    set outputs [list \
        [made_up {0.004 0.003 0.002 0.001} {0.001 0.002 0.003 0.005} {0 1.8}] \
        [made_up {0.001 0.002 0.003 0.006} {0.007 0.003 0.002 0.001} {0 1.8}] \
        [made_up {0.002 0.002 0.002 0.002} {0.002 0.002 0.002 0.002} {0 1.8}]]
    set values [geknee::pincap::measure $adder $corner [list fixed $outputs]]
    lmap pin {A B CIN} {
        lmap name {rise_capacitance fall_capacitance capacitance} {
            format %.6g [dict get $values $pin $name]
        }
    }
} -result {{0.004 0.005 0.0045} {0.006 0.007 0.0065} {0.002 0.002 0.002}}

test pincap-4.11 {a missing state fails} -body {
    set short [made_up {0.004 0.003 0.002} {0.001 0.002 0.003} {0 1.8}]
    set full [made_up {0.002 0.002 0.002 0.002} {0.002 0.002 0.002 0.002} {0 1.8}]
    list [catch {geknee::pincap::measure $adder $corner [list fixed [list $short $full $full]]} message] $message
} -match glob -result {1 {pin A, state B=1 CIN=1, rise edge, in pincap deck sky130_fd_sc_hd__fa_1 A (*): no measurement line
pin A, state B=1 CIN=1, fall edge, * no measurement line}}

test pincap-4.12 {a pin that is not an input fails} -body {
    list [catch {geknee::pincap::deck $adder $corner SUM} message] $message
} -result {1 {SUM is not an input pin of sky130_fd_sc_hd__fa_1 (inputs: A, B, CIN)}}

# Ramp length in the deck text

# Build a kit of links to the real kit, with a made-up header as the corner's Liberty file
proc header_kit {folder header} {
    set real [file join $::env(PDK_ROOT) sky130A]
    set reference [file join $folder sky130A libs.ref sky130_fd_sc_hd]
    file delete -force $folder
    file mkdir [file join $reference lib]
    foreach part {spice lef} {
        file link -symbolic [file join $reference $part] [file join $real libs.ref sky130_fd_sc_hd $part]
    }
    file link -symbolic [file join $folder sky130A libs.tech] [file join $real libs.tech]
    file copy $header [file join $reference lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    return $folder
}

proc ramp_of {deck} {
    if {![regexp -line {^let t1 = lead \+ (\S+)$} $deck -> ramp]} {
        error "the deck has no ramp line"
    }
    return $ramp
}

# A 0.05 ns slew gives 0.05 * 1.0 / (0.8 - 0.2) = 0.0833333 ns on the kit's
# header, and 0.05 * 0.5 / (0.7 - 0.3) = 0.0625 ns on the made-up one
test pincap-5.1 {the ramp is the slew times the derate over the slew thresholds' span} -setup {
    set saved_root $env(PDK_ROOT)
} -body {
    set kit_ramp [ramp_of [geknee::pincap::deck $inverter $corner A]]
    set env(PDK_ROOT) [header_kit [file join $scratch derate] [file join $root tests cases pincap_header.lib]]
    geknee::kit::open
    set header [geknee::kit::header [dict get [geknee::config::corner $corner] liberty]]
    list $kit_ramp [ramp_of [geknee::pincap::deck $inverter $corner A]] \
        [dict get $header slew_derate_from_library]
} -cleanup {
    set env(PDK_ROOT) $saved_root
    geknee::kit::open
} -result {8.33333e-11 6.25e-11 0.5000000000}

file delete -force $scratch
cleanupTests
