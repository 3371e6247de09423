# Delay and transition against waveform crossings

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee
source [file join $root tests cases crossing_tool.tcl]

proc say {text} {
    puts "crossing: $text"
    flush stdout
}

set corner tt_025C_1v80
set corner_info [geknee::config::corner $corner]
set vdd [dict get $corner_info vdd]
set header [geknee::kit::header [dict get $corner_info liberty]]
set derate [dict get $header slew_derate_from_library]
set thresholds [dict create \
    input [expr {[dict get $header input_threshold_pct_rise] / 100.0}] \
    output_rise [expr {[dict get $header output_threshold_pct_rise] / 100.0}] \
    output_fall [expr {[dict get $header output_threshold_pct_fall] / 100.0}] \
    lower [expr {[dict get $header slew_lower_threshold_pct_rise] / 100.0}] \
    upper [expr {[dict get $header slew_upper_threshold_pct_rise] / 100.0}]]

# Keep the cache, run folders and waveforms out of build
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] geknee-crossing-[pid]]
file delete -force $scratch
file mkdir $scratch
geknee::pool::configure -cache [file join $scratch cache] -rundir [file join $scratch run]

# Agreement within 1% or 0.5 ps, whichever is larger (values in ns)
proc agree {value reference} {
    expr {abs($value - $reference) <= max(0.01 * abs($reference), 0.5e-3)}
}

# Write rows {time input output} to a waveform file
proc waveform {name rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row]
    }
    close $channel
    return $path
}

proc measure_file {name rows {derate 1.0}} {
    set edge [crossing::edge [crossing::read [waveform $name $rows] 2] 1.8 \
        {input 0.5 output_rise 0.5 output_fall 0.5 lower 0.2 upper 0.8} $derate]
    dict map {key value} $edge {
        expr {$key eq "output" ? $value : [format %.6g $value]}
    }
}

# Crossing routine on hand-made waveforms
say "checking the crossing routine on hand-made waveforms"

# The input reaches 0.9 V at 0.6 between samples 0 and 0.8. The output falls
# linearly from 1.8 V at 2 to 0 V at 4, so it crosses 1.44 V at 2.4, 0.9 V at 3.0
# and 0.36 V at 3.6, and only the samples at 2, 2.5 and 4 are stored.
set falling {
    {0 0 1.8} {0.8 1.2 1.8} {1.2 1.8 1.8} {2 1.8 1.8} {2.5 1.8 1.35} {4 1.8 0} {5 1.8 0}
}
test crossing-1.1 {crossings are interpolated between samples} -body {
    measure_file falling.dat $falling
} -result {output fall delay 2.4 transition 1.2}

test crossing-1.2 {the transition is divided by the slew derate} -body {
    measure_file derate.dat $falling 0.5
} -result {output fall delay 2.4 transition 2.4}

# The output rises from 0 V at 1 to 1.8 V at 2, sampled at 1, 1.25 and 2
test crossing-1.3 {a rising output is read from the waveform} -body {
    measure_file rising.dat {{0 1.8 0} {0.5 0 0} {1 0 0} {1.25 0 0.45} {2 0 1.8} {3 0 1.8}}
} -result {output rise delay 1.25 transition 0.6}

# A glitch through 0.9 V at about 1.5 comes before the edge at 3.0
test crossing-1.4 {a glitch before the edge is passed over} -body {
    measure_file glitch.dat {
        {0 0 1.8} {0.8 1.2 1.8} {1.2 1.8 1.8} {1.5 1.8 0.5} {1.8 1.8 1.8}
        {2 1.8 1.8} {2.5 1.8 1.35} {4 1.8 0} {5 1.8 0}
    }
} -result {output fall delay 2.4 transition 1.2}

# The output falls at 3.0, bounces up through 0.9 V, and falls again at 4.5
test crossing-1.5 {a bounce after the edge gives the later crossing} -body {
    measure_file bounce.dat {
        {0 0 1.8} {0.8 1.2 1.8} {1.2 1.8 1.8} {2 1.8 1.8} {2.5 1.8 1.35} {3.5 1.8 0.45}
        {4 1.8 1.35} {5 1.8 0.45} {6 1.8 0} {7 1.8 0}
    }
} -match glob -result {output fall delay 3.9 transition *}

test crossing-1.6 {an output 1.9% from its rail passes and 2.1% fails} -body {
    set inside [catch {measure_file inside.dat {{0 0 1.8} {1 1.8 1.8} {2 1.8 0.0342}}}]
    set outside [catch {measure_file outside.dat {{0 0 1.8} {1 1.8 1.8} {2 1.8 0.0378}}} message]
    list $inside $outside $message
} -result {0 1 {output end value 0.0378 V is not within 2% of a rail}}

test crossing-1.7 {an output that does not switch fails} -body {
    list [catch {measure_file flat.dat {{0 0 1.8} {1 1.8 1.8} {2 1.8 1.8}}} message] $message
} -result {1 {output does not switch (from 1.8 V to 1.8 V)}}

test crossing-1.8 {a missing, garbled, short or unordered file fails} -body {
    set results {}
    lappend results [catch {crossing::read [file join $scratch none.dat] 2} message] $message
    lappend results [catch {crossing::read [waveform garbled.dat {{0 0 0} {1 x 1}}] 2} message] \
        [string match {*line 2 holds 'x', not a number} $message]
    lappend results [catch {crossing::read [waveform columns.dat {{0 0 0} {1 1}}] 2} message] \
        [string match {*line 2 has 2 fields, not 3*} $message]
    lappend results [catch {crossing::read [waveform one.dat {{0 0 0}}] 2} message] \
        [string match {*holds 1 samples, too few for a crossing} $message]
    lappend results [catch {crossing::read [waveform order.dat {{0 0 0} {2 1 1} {1 1 1}}] 2} message] \
        [string match {*line 3: time does not increase} $message]
    lappend results [catch {crossing::read [waveform nan.dat {{0 0 0} {1 nan 1}}] 2} message]
} -result [list 1 "waveform file [file join $scratch none.dat] is missing" 1 1 1 1 1 1 1 1 1]

test crossing-1.9 {the agreement bound fails just past 1% and just past 0.5 ps} -body {
    list [agree 0.1009 0.1] [agree 0.1011 0.1] [agree 0.0899 0.0908] [agree 0.0898 0.0908] \
        [agree 0.0104 0.01] [agree 0.0106 0.01]
} -result {1 0 1 0 1 0}

# Arc decks against waveforms

# Run a copy of the arc deck's circuit with one tran per edge and a 0.1 ps
# largest step, writing v(pin) and v(output) for the crossing routine
proc waveforms {arc deck point name} {
    global scratch vdd header
    lassign $point slew load
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    # Build the same ramp from the header, with its own lead and window
    set span [expr {([dict get $header slew_upper_threshold_pct_rise] \
        - [dict get $header slew_lower_threshold_pct_rise]) / 100.0}]
    set ramp [expr {$slew * 1e-9 * [dict get $header slew_derate_from_library] / $span}]
    set lead 50e-12
    set ramp_end [expr {$lead + $ramp}]
    set stop [expr {$ramp_end + 1e-9}]
    set pin [string tolower [dict get $arc pin]]
    set output [string tolower [dict get $arc output]]

    set circuit [string range $deck 0 [string first "\n.control" $deck]]
    if {$circuit eq ""} {
        error "arc deck has no .control section"
    }
    set rise [file join $folder rise.dat]
    set fall [file join $folder fall.dat]
    set control [join [list .control "set noaskquit" "set wr_singlescale" \
        "alter cload ${load}p" \
        "alter @vin\[pwl\] = \[ 0 0 $lead 0 $ramp_end $vdd $stop $vdd \]" \
        "tran 0.1p $stop 0 0.1p" "wrdata $rise v($pin) v($output)" \
        "alter @vin\[pwl\] = \[ 0 $vdd $lead $vdd $ramp_end 0 $stop 0 \]" \
        "tran 0.1p $stop 0 0.1p" "wrdata $fall v($pin) v($output)" \
        quit .endc .end] \n]
    set channel [open [file join $folder wave.sp] w]
    puts $channel $circuit$control
    close $channel
    file delete $rise $fall
    exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b wave.sp > wave.log 2>&1"
    return [list [crossing::read $rise 2] [crossing::read $fall 2]]
}

# Find one arc of a cell by output, pin and side state
proc find_arc {analysis output pin side} {
    foreach arc [dict get $analysis arcs] {
        if {[dict get $arc output] eq $output && [dict get $arc pin] eq $pin
                && [dict get $arc side] eq $side} {
            return $arc
        }
    }
    error "no arc $pin to $output with side state {$side}"
}

# Compare one point of each arc deck
set cases {
    clkinv_8 {sky130_fd_sc_hd__clkinv_8 Y A {} {0.1 0.01}}
    fa_1 {sky130_fd_sc_hd__fa_1 SUM A {B 0 CIN 0} {0.1 0.01}}
}
set results [dict create]
foreach {name case} $cases {
    lassign $case cell output pin side point
    set started [clock milliseconds]
    say "$name: $pin to $output, side {$side}, point $point"
    set arc [find_arc [geknee::cell::analyse $cell $corner geknee::pool::run] $output $pin $side]
    set points [list $point]
    set deck [geknee::deck::arc $arc $corner $points]
    set check [list geknee::measure::complete_arc $points [dict get $arc sense] $derate "$name arc deck"]
    set output_text [lindex [geknee::pool::run [list $deck] [list $check]] 0]
    set parsed [geknee::measure::parse_arc $output_text $points [dict get $arc sense] $derate "$name arc deck"]
    if {[llength [dict get $parsed failures]]} {
        error [join [dict get $parsed failures] \n]
    }
    set deck_values [dict get $parsed values $point]

    # Measure both edges of the waveforms, naming each by its output edge
    set wave_values [dict create]
    foreach rows [waveforms $arc $deck $point $name] {
        set edge [crossing::edge $rows $vdd $thresholds $derate]
        set out [dict get $edge output]
        dict set wave_values cell_$out [expr {[dict get $edge delay] * 1e9}]
        dict set wave_values ${out}_transition [expr {[dict get $edge transition] * 1e9}]
    }
    dict set results $name [dict create arc $arc deck $deck_values wave $wave_values]
    foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
        say [format "%s %-15s deck %.5f ns, waveform %.5f ns" $name $quantity \
            [dict get $deck_values $quantity] [dict get $wave_values $quantity]]
    }
    say "$name done in [expr {([clock milliseconds] - $started) / 1000.0}] s"
}

proc compare {name} {
    set deck [dict get $::results $name deck]
    set wave [dict get $::results $name wave]
    lmap quantity {cell_rise cell_fall rise_transition fall_transition} {
        agree [dict get $deck $quantity] [dict get $wave $quantity]
    }
}

test crossing-2.1 {clkinv_8 delays and transitions agree with the waveforms} -body {
    compare clkinv_8
} -result {1 1 1 1}

test crossing-2.2 {fa_1 A to SUM delays and transitions agree with the waveforms} -body {
    compare fa_1
} -result {1 1 1 1}

# Compare each deck value with the waveform value of the other output edge
test crossing-2.3 {a swapped edge is caught} -body {
    lmap name {clkinv_8 fa_1} {
        set deck [dict get $results $name deck]
        set wave [dict get $results $name wave]
        list [agree [dict get $deck cell_rise] [dict get $wave cell_fall]] \
            [agree [dict get $deck cell_fall] [dict get $wave cell_rise]] \
            [agree [dict get $deck rise_transition] [dict get $wave fall_transition]] \
            [agree [dict get $deck fall_transition] [dict get $wave rise_transition]]
    }
} -result {{0 0 0 0} {0 0 0 0}}

test crossing-2.4 {a factor of 2 is caught} -body {
    lmap name {clkinv_8 fa_1} {
        set deck [dict get $results $name deck]
        set wave [dict get $results $name wave]
        lmap quantity {cell_rise cell_fall rise_transition fall_transition} {
            expr {[agree [expr {2 * [dict get $deck $quantity]}] [dict get $wave $quantity]]
                || [agree [expr {0.5 * [dict get $deck $quantity]}] [dict get $wave $quantity]]}
        }
    }
} -result {{0 0 0 0} {0 0 0 0}}

test crossing-2.5 {the waveforms read the senses that cell analysis gave} -body {
    lmap name {clkinv_8 fa_1} {
        dict get $results $name arc sense
    }
} -result {negative_unate positive_unate}

# An arc deck of one point, as a follow-up deck can be, against a deck of two
test crossing-3.1 {a deck of one point and a deck of two agree at their shared point} -body {
    set arc [dict get $results clkinv_8 arc]
    set points {{0.1 0.01} {0.5 0.05}}
    set check [list geknee::measure::complete_arc $points [dict get $arc sense] $derate "two-point deck"]
    set output_text [lindex [geknee::pool::run [list [geknee::deck::arc $arc $corner $points]] [list $check]] 0]
    set parsed [geknee::measure::parse_arc $output_text $points [dict get $arc sense] $derate "two-point deck"]
    if {![dict exists $parsed values {0.1 0.01}]} {
        return [dict get $parsed failures]
    }
    list [dict get $parsed failures] [lmap quantity {cell_rise cell_fall rise_transition fall_transition} {
        agree [dict get $parsed values {0.1 0.01} $quantity] [dict get $results clkinv_8 deck $quantity]
    }]
} -result {{} {1 1 1 1}}

file delete -force $scratch
cleanupTests
