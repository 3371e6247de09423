# Measurement parser suite

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

set points {{0.01 0.0005} {1.5 0.0005}}

# Build an ngspice-like output
proc output {lines} {
    return "Circuit: test\n\nNo. of Data Rows : 211\n[join $lines \n]\nngspice-45 done\n"
}

test measure-1.1 {a negative unate arc maps the rising input to cell_fall} -body {
    set parsed [geknee::measure::parse_arc [output {
        "rise 0 1.16e-11 4.3e-12" "fall 0 1.5e-11 6.1e-12"
        "rise 1 -2.32e-11 1.03e-10" "fall 1 9.0e-11 2.0e-10"}] $points negative_unate 1.0 d]
    set values [dict get $parsed values]
    list [dict get $parsed failures] \
        [format %.4f [dict get $values {0.01 0.0005} cell_fall]] \
        [format %.4f [dict get $values {0.01 0.0005} fall_transition]] \
        [format %.4f [dict get $values {0.01 0.0005} cell_rise]] \
        [format %.4f [dict get $values {1.5 0.0005} cell_fall]]
} -result {{} 0.0116 0.0043 0.0150 -0.0232}

test measure-1.2 {a positive unate arc maps the rising input to cell_rise} -body {
    set parsed [geknee::measure::parse_arc [output {
        "rise 0 1.0e-11 2.0e-12" "fall 0 3.0e-11 4.0e-12"
        "rise 1 5.0e-11 6.0e-12" "fall 1 7.0e-11 8.0e-12"}] $points positive_unate 1.0 d]
    set values [dict get $parsed values {1.5 0.0005}]
    lmap kind {cell_rise rise_transition cell_fall fall_transition} {format %.4f [dict get $values $kind]}
} -result {0.0500 0.0060 0.0700 0.0080}

test measure-1.3 {the transition is divided by the slew derate} -body {
    set parsed [geknee::measure::parse_arc [output {
        "rise 0 1.0e-11 2.0e-12" "fall 0 3.0e-11 4.0e-12"
        "rise 1 5.0e-11 6.0e-12" "fall 1 7.0e-11 8.0e-12"}] $points positive_unate 0.5 d]
    format %.4f [dict get $parsed values {0.01 0.0005} rise_transition]
} -result 0.0040

test measure-2.1 {an empty field after a failed measure fails the point and names the deck} -body {
    set parsed [geknee::measure::parse_arc [output {
        "rise 0  4.3e-12" "fall 0 1.5e-11 6.1e-12"
        "rise 1 -2.32e-11 1.03e-10" "fall 1 9.0e-11 2.0e-10"}] $points negative_unate 1.0 deckA]
    list [dict keys [dict get $parsed values]] [llength [dict get $parsed failures]] \
        [string match "deckA: point 0.01 0.0005 rise edge has a missing*" [lindex [dict get $parsed failures] 0]]
} -result {{{1.5 0.0005}} 1 1}

test measure-2.2 {a non-numeric field fails the point} -body {
    set parsed [geknee::measure::parse_arc [output {
        "rise 0 1e-11 4.3e-12" "fall 0 1.5e-11 garbage"
        "rise 1 -2.32e-11 1.03e-10" "fall 1 9.0e-11 2.0e-10"}] $points negative_unate 1.0 d]
    llength [dict get $parsed failures]
} -result 1

test measure-2.3 {a missing line fails the point} -body {
    set parsed [geknee::measure::parse_arc [output {
        "rise 0 1e-11 4.3e-12" "fall 0 1.5e-11 6e-12" "rise 1 -2.32e-11 1.03e-10"}] $points negative_unate 1.0 d]
    dict get $parsed failures
} -result {{d: point 1.5 0.0005 has no fall line}}

test measure-2.4 {an unsettled edge fails the point} -body {
    set parsed [geknee::measure::parse_arc [output {
        "rise 0 1e-11 4.3e-12" "fall 0 1.5e-11 6e-12" "unsettled 1 rise" "fall 1 9.0e-11 2.0e-10"}] $points negative_unate 1.0 d]
    list [dict size [dict get $parsed values]] [string match "*did not settle*" [lindex [dict get $parsed failures] 0]]
} -result {1 1}

test measure-2.5 {a repeated line fails the point} -body {
    set parsed [geknee::measure::parse_arc [output {
        "rise 0 1e-11 4.3e-12" "rise 0 1e-11 4.3e-12" "fall 0 1.5e-11 6e-12"
        "rise 1 -2.32e-11 1.03e-10" "fall 1 9.0e-11 2.0e-10"}] $points negative_unate 1.0 d]
    llength [dict get $parsed failures]
} -result 1

test measure-2.6 {nan, a point index out of range and an empty output all fail} -body {
    set a [geknee::measure::parse_arc [output {
        "rise 0 nan 4.3e-12" "fall 0 1.5e-11 6e-12" "rise 7 1e-11 1e-11"
        "rise 1 -2.32e-11 1.03e-10" "fall 1 9.0e-11 2.0e-10"}] $points negative_unate 1.0 d]
    set b [geknee::measure::parse_arc "" $points negative_unate 1.0 d]
    list [llength [dict get $a failures]] [dict size [dict get $b values]] [llength [dict get $b failures]]
} -result {2 0 4}

test measure-2.7 {a zero transition fails the point} -body {
    set parsed [geknee::measure::parse_arc [output {
        "rise 0 1e-11 0" "fall 0 1.5e-11 6e-12"
        "rise 1 -2.32e-11 1.03e-10" "fall 1 9.0e-11 2.0e-10"}] $points negative_unate 1.0 d]
    llength [dict get $parsed failures]
} -result 1

test measure-2.8 {an unknown sense and a bad derate are refused} -body {
    list [catch {geknee::measure::parse_arc "" $points non_unate 1.0 d}] \
        [catch {geknee::measure::parse_arc "" $points negative_unate 0 d}]
} -result {1 1}

cleanupTests
