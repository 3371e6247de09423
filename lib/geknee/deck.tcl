# Deck generator

namespace eval geknee::deck {
    # Transient settings, chosen by the numerics study
    variable options {method=gear reltol=1e-3 trtol=0.05 chgtol=1e-16}
    variable tmax 100e-12
    variable tstep 1e-12

    # Reference settings of the numerics study, with the step its rule names
    variable reference_options {method=gear reltol=1e-4 trtol=0.15 chgtol=1e-16}
    variable reference_tmax 1e-13

    # Numerics rule: a value within this share of the reference or this floor (ns)
    variable rule_share 0.005
    variable rule_floor 0.0002

    # Settling window after the input ramp, as a base plus a share of the largest load
    variable window_base 0.5
    variable window_per_maxload 5.0

    # Clash guard of an overlay coordinate, as a share of it
    variable guard 1e-4

    variable version ""
    variable hashes [dict create]
}

# Hash a text with the system tool, since Tcl's own takes a sixth of a second on a deck
proc geknee::deck::sha256 {text} {
    return [geknee::pool::digest [encoding convertto utf-8 $text]]
}

# Hash files with the system tool, in one call, which is far faster than Tcl's
proc geknee::deck::file_hashes {paths} {
    variable hashes
    set wanted {}
    foreach path $paths {
        if {![dict exists $hashes $path]} {
            if {![file readable $path]} {
                error "cannot read $path"
            }
            lappend wanted $path
        }
    }
    if {[llength $wanted]} {
        foreach line [split [exec sha256sum {*}$wanted] \n] {
            if {![regexp {^([0-9a-f]{64})  (.+)$} $line -> hash path]} {
                error "sha256sum printed an unreadable line '$line'"
            }
            dict set hashes $path $hash
        }
    }
    return [lmap path $paths {dict get $hashes $path}]
}

# Read the ngspice version line
proc geknee::deck::ngspice_version {} {
    variable version
    if {$version eq ""} {
        if {[catch {exec ngspice --version} text]} {
            if {![string match *ngspice-* $text]} {
                error "ngspice --version failed: $text"
            }
        }
        if {![regexp {ngspice-[0-9A-Za-z.+-]+} $text version]} {
            error "ngspice --version printed no version: $text"
        }
    }
    return $version
}

# Format a number for a deck or a table key
proc geknee::deck::num {value} {
    return [format %.6g $value]
}

# Build the common deck head: hashes, models, temperature, options and the cell
proc geknee::deck::preamble {corner cell {options {}}} {
    set corner [geknee::config::corner $corner]
    if {$options eq ""} {
        set options $geknee::deck::options
    }
    set lines [list "* [ngspice_version]"]
    set paths [geknee::kit::model_files [dict get $corner section]]
    foreach path $paths hash [file_hashes $paths] {
        lappend lines "* sha256 $hash $path"
    }
    lappend lines {*}[geknee::kit::model_lines [dict get $corner section]]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option $options seed=1"
    lappend lines [string trimright [dict get [geknee::kit::subckt $cell] text]]
    return [join $lines \n]
}

# Candidate grid of n geometric values from low to high
proc geknee::deck::geometric {low high count} {
    if {$count < 2} {
        error "a geometric axis needs two values or more"
    }
    set values [list $low]
    set ratio [expr {log(double($high) / $low)}]
    for {set i 1} {$i < $count - 1} {incr i} {
        lappend values [expr {$low * exp($ratio * $i / ($count - 1))}]
    }
    lappend values $high
    return [lmap value $values {num $value}]
}

# Overlay axis: geometric centres of count equal steps from low to high
proc geknee::deck::centres {low high count} {
    set ratio [expr {log(double($high) / $low)}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [num [expr {$low * exp($ratio * ($i + 0.5) / $count)}]]
    }
    return $values
}

# Geometric midpoint of two values
proc geknee::deck::midpoint {low high} {
    return [num [expr {sqrt(double($low) * $high)}]]
}

# Arc range from the shipped tt_025C_1v80 breakpoints, at every corner
proc geknee::deck::range {arc} {
    set points [geknee::kit::breakpoints [dict get $arc cell] [dict get $arc output] [dict get $arc pin]]
    set slews [dict get $points index_1]
    set loads [dict get $points index_2]
    return [dict create \
        slew_low [num [lindex $slews 0]] slew_high [num [lindex $slews end]] \
        load_low [num [lindex $loads 0]] load_high [num [lindex $loads end]] \
        shipped_slews [lmap v $slews {num $v}] shipped_loads [lmap v $loads {num $v}]]
}

# Count of a profile's candidates on one axis, slew or load
#
# The slews are the critical-ramp lattice in ci, so only the loads may be fewer.
proc geknee::deck::candidate_count {profile axis} {
    switch -- $axis {
        slew { return [dict get $profile candidates] }
        load {
            if {[dict exists $profile candidate_loads]} {
                return [dict get $profile candidate_loads]
            }
            return [dict get $profile candidates]
        }
        default { error "unknown axis $axis" }
    }
}

# Point sets of an arc for a profile
proc geknee::deck::point_sets {arc profile} {
    set range [range $arc]
    dict with range {}
    set overlay [dict get $profile overlay]
    set sets [dict create]
    dict set sets candidate_slews [geometric $slew_low $slew_high [candidate_count $profile slew]]
    dict set sets candidate_loads [geometric $load_low $load_high [candidate_count $profile load]]
    dict set sets overlay_slews [centres $slew_low $slew_high $overlay]
    dict set sets overlay_loads [centres $load_low $load_high $overlay]
    dict set sets shipped_slews $shipped_slews
    dict set sets shipped_loads $shipped_loads
    return [dict merge $range $sets]
}

# Coordinates of a list within the clash guard (0.01%) of an overlay coordinate
#
# Points are written with six significant digits, so a coordinate that
# differs only in the last digits is the same point.
proc geknee::deck::clashes {values overlay} {
    variable guard
    set found {}
    foreach value $values {
        foreach coordinate $overlay {
            if {abs($value - $coordinate) <= $guard * abs($coordinate)} {
                lappend found [num $value]
            }
        }
    }
    return [lsort -real -unique $found]
}

# Move a coordinate between two breakpoints off the overlay
#
# A coordinate within the guard of an overlay coordinate goes toward the lower
# breakpoint, to one guard width past the guard's edge (two guard widths below
# the overlay coordinate): one guard width from the coordinate itself could
# leave it on the edge, which still clashes, and six-digit rounding could take
# it back in. Returns the coordinate, moved or not, and whether it moved.
proc geknee::deck::off_overlay {value overlay low high} {
    variable guard
    foreach coordinate $overlay {
        if {abs($value - $coordinate) <= $guard * abs($coordinate)} {
            set moved [num [expr {$coordinate * (1.0 - 2.0 * $guard)}]]
        }
    }
    if {![info exists moved]} {
        return [list $value 0]
    }
    if {!($moved > $low && $moved < $high)} {
        error "the centre $value of $low and $high would leave its interval when moved off the overlay"
    }
    if {[llength [clashes [list $moved] $overlay]]} {
        error "the centre $value of $low and $high still clashes when moved to $moved"
    }
    return [list $moved 1]
}

# All grid points of two axes
proc geknee::deck::grid {slews loads} {
    set points {}
    foreach slew $slews {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    return $points
}

# Drop repeated points, keeping the first order
proc geknee::deck::unique {points} {
    set seen [dict create]
    set kept {}
    foreach point $points {
        set key [lmap v $point {num $v}]
        if {![dict exists $seen $key]} {
            dict set seen $key 1
            lappend kept $key
        }
    }
    return $kept
}

# Write the deck of one arc over a list of points {slew_ns load_pf}
proc geknee::deck::arc {arc corner points args} {
    variable tmax
    variable tstep
    set settings [dict merge [dict create -options "" -tmax $tmax -tstep $tstep] $args]
    if {[llength $points] == 0} {
        error "no points for [dict get $arc key]"
    }
    set cell [dict get $arc cell]
    set corner_info [geknee::config::corner $corner]
    set vdd [dict get $corner_info vdd]
    set header [geknee::kit::header [dict get $corner_info liberty]]
    set range [range $arc]
    set subckt [geknee::kit::subckt $cell]
    set pin [dict get $arc pin]
    set output [dict get $arc output]

    # Side inputs and other outputs
    lassign [fixture $arc $vdd $range] sides others

    # Points, in seconds and farads, with windows scaled to the largest load
    set slews {}
    set loads {}
    set windows {}
    foreach point $points {
        lassign $point slew load
        lappend slews [num [expr {$slew * 1e-9}]]
        lappend loads [num [expr {$load * 1e-12}]]
        lappend windows [window $load $range]
    }

    # Repeat a lone point, because compose makes a scalar of one value; the loop still runs once
    set count [llength $points]
    if {$count == 1} {
        lappend slews [lindex $slews 0]
        lappend loads [lindex $loads 0]
        lappend windows [lindex $windows 0]
    }

    # Thresholds from the shipped header
    set lower_rise [fraction $header slew_lower_threshold_pct_rise]
    set upper_rise [fraction $header slew_upper_threshold_pct_rise]
    set lower_fall [fraction $header slew_lower_threshold_pct_fall]
    set upper_fall [fraction $header slew_upper_threshold_pct_fall]
    set ramp_scale [num [ramp_scale $header]]
    if {[dict get $header input_threshold_pct_rise] != [dict get $header input_threshold_pct_fall]} {
        error "input thresholds differ for rise and fall"
    }

    # Measurements of each input edge
    set in [string tolower $pin]
    set out [string tolower $output]
    set positive [expr {[dict get $arc sense] eq "positive_unate"}]
    set out_rise [expr {$positive ? "rise" : "fall"}]
    set out_fall [expr {$positive ? "fall" : "rise"}]
    set measure_rise [measure_block rise $out_rise $in $out]
    set measure_fall [measure_block fall $out_fall $in $out]

    set template [read_template arc.sp]
    set state [expr {[dict get $arc when] eq "" ? "" : "when [dict get $arc when]"}]
    return [string map [list \
        @CELL@ $cell @PIN@ $pin @OUTPUT@ $output @STATE@ $state \
        @PREAMBLE@ [preamble $corner $cell [dict get $settings -options]] \
        @VDD@ $vdd \
        @SIDES@ [join $sides \n] \
        @PINNODE@ $in @OUTNODE@ $out \
        @OTHERLOADS@ [join $others \n] \
        @PORTS@ [string tolower [join [dict get $subckt ports]]] \
        @SLEWS@ [join $slews] @LOADS@ [join $loads] @WINDOWS@ [join $windows] @COUNT@ $count \
        @IN_TH@ [fraction $header input_threshold_pct_rise] \
        @OUT_TH_RISE@ [fraction $header output_threshold_pct_rise] \
        @OUT_TH_FALL@ [fraction $header output_threshold_pct_fall] \
        @LOW_RISE@ $lower_rise @HIGH_RISE@ $upper_rise \
        @LOW_FALL@ $lower_fall @HIGH_FALL@ $upper_fall \
        @RAMP_SCALE@ $ramp_scale \
        @TSTEP@ [dict get $settings -tstep] @TMAX@ [dict get $settings -tmax] \
        @FINAL_RISE@ [expr {$positive ? $vdd : 0}] \
        @FINAL_FALL@ [expr {$positive ? 0 : $vdd}] \
        @MEAS_RISE@ $measure_rise @MEAS_FALL@ $measure_fall] $template]
}

# Side-input sources at the arc's state, and the smallest load on every other output
proc geknee::deck::fixture {arc vdd range} {
    set sides {}
    dict for {side value} [dict get $arc side] {
        lappend sides "vside_[string tolower $side] [string tolower $side] 0 [expr {$value ? $vdd : 0}]"
    }
    set others {}
    dict for {port direction} [geknee::kit::directions [dict get $arc cell]] {
        if {$direction ne "input" && $port ne [dict get $arc output]} {
            lappend others "cother_[string tolower $port] [string tolower $port] 0 [dict get $range load_low]p"
        }
    }
    return [list $sides $others]
}

# Settling window of a point in seconds, a base plus a share of the arc's largest load
proc geknee::deck::window {load range} {
    variable window_base
    variable window_per_maxload
    return [num [expr {($window_base + $window_per_maxload * $load / [dict get $range load_high]) * 1e-9}]]
}

# Full ramp time per ns of Liberty slew, from the derate and the slew thresholds
proc geknee::deck::ramp_scale {header} {
    set span_rise [expr {[fraction $header slew_upper_threshold_pct_rise] - [fraction $header slew_lower_threshold_pct_rise]}]
    set span_fall [expr {[fraction $header slew_upper_threshold_pct_fall] - [fraction $header slew_lower_threshold_pct_fall]}]
    if {abs($span_rise - $span_fall) > 1e-9} {
        error "rise and fall slew thresholds span different shares of the swing"
    }
    if {$span_rise <= 0} {
        error "the slew thresholds span no share of the swing"
    }
    return [expr {[dict get $header slew_derate_from_library] / $span_rise}]
}

# Threshold as a share of the swing
proc geknee::deck::fraction {header name} {
    return [expr {[dict get $header $name] / 100.0}]
}

# Write the measurements of one input edge
proc geknee::deck::measure_block {edge out_edge in out} {
    set delay delay_$edge
    set slew slew_$edge
    if {$out_edge eq "rise"} {
        set lines [list \
            "    meas tran $delay trig v($in) val=\$&vin_th $edge=1 targ v($out) val=\$&vout_rise rise=last" \
            "    meas tran $slew trig v($out) val=\$&low_rise rise=last targ v($out) val=\$&high_rise rise=last"]
    } else {
        set lines [list \
            "    meas tran $delay trig v($in) val=\$&vin_th $edge=1 targ v($out) val=\$&vout_fall fall=last" \
            "    meas tran $slew trig v($out) val=\$&high_fall fall=last targ v($out) val=\$&low_fall fall=last"]
    }
    lappend lines "    echo \"$edge \$&k \$&$delay \$&$slew\""
    return [join $lines \n]
}

# Read a deck template
proc geknee::deck::read_template {name} {
    set channel [open [geknee::path decks $name]]
    set text [read $channel]
    close $channel
    return $text
}
