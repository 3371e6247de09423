# Numerics comparison

namespace eval numerics {
    # Allowed difference from the reference, as a share of its value or a floor in ns
    variable share $geknee::deck::rule_share
    variable floor $geknee::deck::rule_floor

    variable kinds {cell_rise delay cell_fall delay rise_transition transition fall_transition transition}
}

# Allowed difference from a reference value, in ns
proc numerics::allowance {reference} {
    variable share
    variable floor
    return [expr {max($share * abs($reference), $floor)}]
}

# Test a value for a finite number
proc numerics::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]}]
}

# Compare trial values with reference values
#
# Both arguments map a location (any list, such as {arc slew load}) to a dict
# of cell_rise, cell_fall, rise_transition and fall_transition in ns. Returns
# a dict: pass (0 or 1), entries, failures (messages), and worst, which maps
# delay and transition to the entry with the largest difference in ps, in
# percent and as a share of the allowance. An entry holds location, quantity,
# reference, trial, ps, pct and ratio.
proc numerics::compare {reference trial} {
    variable kinds
    set failures {}
    set worst [dict create delay {} transition {}]
    set entries {}

    # Check both sides hold the same locations
    if {[dict size $reference] == 0} {
        lappend failures "no reference values to compare"
    }
    dict for {location values} $trial {
        if {![dict exists $reference $location]} {
            lappend failures "$location has trial values but no reference"
        }
    }

    # Compare every quantity of every location
    dict for {location values} $reference {
        foreach {quantity kind} $kinds {
            if {![dict exists $values $quantity] || ![finite [dict get $values $quantity]]} {
                lappend failures "$location $quantity has no reference value"
                continue
            }
            if {![dict exists $trial $location $quantity] || ![finite [dict get $trial $location $quantity]]} {
                lappend failures "$location $quantity has no trial value"
                continue
            }
            set expected [dict get $values $quantity]
            set found [dict get $trial $location $quantity]
            set difference [expr {abs($found - $expected)}]
            set entry [dict create location $location quantity $quantity \
                reference $expected trial $found \
                ps [expr {$difference * 1000.0}] \
                pct [expr {$expected == 0 ? 0.0 : 100.0 * $difference / abs($expected)}] \
                ratio [expr {$difference / [allowance $expected]}]]
            lappend entries $entry
            if {[dict get $entry ratio] > 1.0} {
                lappend failures [format "%s %s differs by %.3f ps (%.3f%%) from the reference %.4f ns" \
                    $location $quantity [dict get $entry ps] [dict get $entry pct] $expected]
            }

            # Keep the largest of each measure
            foreach measure {ps pct ratio} {
                set held [dict get $worst $kind]
                if {![dict exists $held $measure] || [dict get $entry $measure] > [dict get $held $measure $measure]} {
                    dict set worst $kind $measure $entry
                }
            }
        }
    }
    return [dict create pass [expr {[llength $failures] == 0}] entries $entries \
        failures $failures worst $worst]
}
