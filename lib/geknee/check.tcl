# Own checks

namespace eval geknee::check {
    # Bound of kit_median_error_tt_plain_pct, which sign-off judges
    variable kit_median_bound_pct 25
}

# Read the lines of a file that must exist
proc geknee::check::lines {file} {
    if {![file exists $file]} {
        error "$file is missing"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return [lmap line [split $text \n] {expr {[string trim $line] eq "" ? [continue] : $line}}]
}

# Read a tab-separated file with a header line; returns the column names and a dict a row
proc geknee::check::table {file} {
    set lines [lines $file]
    if {[llength $lines] == 0} {
        error "$file is empty"
    }
    set names [split [lindex $lines 0] \t]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $names]} {
            error "$file: unreadable line '$line'"
        }
        set row [dict create]
        foreach name $names field $fields {
            dict set row $name $field
        }
        lappend rows $row
    }
    return [list $names $rows]
}

# Arc key of a Liberty timing group
proc geknee::check::arc_key {cell output group} {
    set key "$cell/[dict get $group pin]-$output"
    if {[dict exists $group when] && [dict get $group when] ne ""} {
        append key /[dict get $group when]
    }
    return $key
}

# Timing groups of a library, by arc key
proc geknee::check::library_arcs {library} {
    set parsed [geknee::liberty::read $library]
    set arcs [dict create]
    dict for {cell data} [dict get $parsed cells] {
        foreach group [dict get $data timing] {
            set key [arc_key $cell [dict get $group output] $group]
            if {[dict exists $arcs $key]} {
                error "$library holds $key twice"
            }
            dict set arcs $key [dict get $group tables]
        }
    }
    return $arcs
}

# Unseen points: every written arc within the bound at every overlay point
#
# Each written arc of the run's cells has the profile's whole overlay grid in the
# overlay files, and no other arc has a point there.
proc geknee::check::unseen_files {library overlay_files arcs_file cells profile} {
    set side [dict get [geknee::config::profile $profile] overlay]
    set arcs [library_arcs $library]
    if {[dict size $arcs] == 0} {
        error "$library holds no timing arc"
    }
    set points [dict create]
    set sources [dict create]
    foreach file $overlay_files {
        foreach line [lines $file] {
            set fields [split $line \t]
            if {[llength $fields] != 7} {
                error "$file: unreadable line '$line'"
            }
            set values [lrange $fields 1 end]
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "$file: unreadable line '$line'"
                }
            }
            set key [lindex $fields 0]
            dict lappend points $key $values
            dict lappend sources $key $file
        }
    }

    # Hold the overlay to the run's written arcs
    set problem [held_to_arcs [dict keys $points] [run_arcs $arcs_file] written $cells \
        "the overlay of the run's cells" points $arcs_file]
    if {$problem ne ""} {
        error $problem
    }

    # Hold each arc's points to the profile's grid
    set short {}
    dict for {key rows} $points {
        set slews [lsort -unique -real [lmap row $rows {lindex $row 0}]]
        set loads [lsort -unique -real [lmap row $rows {lindex $row 1}]]
        set distinct [llength [lsort -unique [lmap row $rows {lrange $row 0 1}]]]
        if {[llength $rows] != $side * $side || $distinct != [llength $rows]
                || [llength $slews] != $side || [llength $loads] != $side} {
            lappend short [format "%s holds %d overlay point(s) of %s (%d apart) on %d slew(s) and %d load(s)" \
                [lindex [dict get $sources $key] 0] [llength $rows] $key $distinct \
                [llength $slews] [llength $loads]]
        }
    }
    if {[llength $short]} {
        set more ""
        if {[llength $short] > 1} {
            set more ", and [expr {[llength $short] - 1}] more arc(s) are off the grid"
        }
        error "[lindex $short 0], not the [expr {$side * $side}] of the $side by $side grid of profile $profile$more"
    }

    set worst -1
    set worst_text ""
    set count 0
    set failures {}
    dict for {key tables} $arcs {
        if {![dict exists $points $key]} {
            error "no overlay points for $key"
        }
        foreach row [dict get $points $key] {
            set rest [lassign $row slew load]
            foreach kind $geknee::optimise::kinds spice $rest {
                if {![dict exists $tables $kind]} {
                    error "$key has no $kind table"
                }
                set table [dict get $tables $kind]
                set rule [expr {[string match *transition $kind] ? "transition" : "lookup"}]
                set value [geknee::table::$rule [dict get $table index_1] [dict get $table index_2] \
                    [dict get $table values] $slew $load]
                set score [geknee::optimise::score $value $spice $geknee::optimise::bound_pct $geknee::optimise::bound_ns]
                if {$score > $worst} {
                    set worst $score
                    set worst_text "$key $kind at $slew ns, $load pF"
                }
                if {$score > 1.0} {
                    lappend failures [format "%s %s at %s ns, %s pF: table %.6g ns, SPICE %.6g ns (%s%%)" \
                        $key $kind $slew $load $value $spice [geknee::flow::percent $score]]
                }
            }
            incr count
        }
    }
    dict for {key rows} $points {
        if {![dict exists $arcs $key]} {
            error "overlay points for $key, which the library lacks"
        }
    }
    if {[llength $failures]} {
        error "[llength $failures] overlay value(s) over [geknee::flow::limit_text bound]:\n[join [lrange $failures 0 19] \n]"
    }
    return "[dict size $arcs] arc(s), $count overlay point(s) on $side by $side grids, worst [geknee::flow::percent $worst]% ($worst_text)"
}

# Read the cells of the last completed run
proc geknee::check::run_cells {file} {
    set cells [lines $file]
    if {[llength $cells] == 0} {
        error "$file names no cell"
    }
    set seen {}
    foreach cell $cells {
        if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
            error "$file: unreadable line '$cell' (one cell name a line)"
        }
        if {$cell in $seen} {
            error "$file names $cell twice"
        }
        lappend seen $cell
    }
    return $cells
}

# Read the run's arc list: the status of each analysed arc, by arc key
proc geknee::check::run_arcs {file} {
    set status [dict create]
    foreach line [lines $file] {
        set fields [split $line \t]
        if {[llength $fields] != 2 || [lindex $fields 1] ni {written miss failed}} {
            error "$file: unreadable line '$line'"
        }
        lassign $fields key state
        if {[dict exists $status $key]} {
            error "$file names $key twice"
        }
        dict set status $key $state
    }
    if {[dict size $status] == 0} {
        error "$file names no arc"
    }
    return $status
}

# Hold the arcs that a file gives figures for to the run's arcs of the wanted statuses
#
# keys are the arcs that the file gives, in its order. Returns one line that counts and
# names the first wanted arc of the run's cells without figures and the first arc with
# figures that is not wanted, or nothing when they agree.
proc geknee::check::held_to_arcs {keys status wanted cells where noun arcs_file} {
    set seen [dict create]
    foreach key $keys {
        if {[dict exists $seen $key]} {
            error "$where holds $key twice"
        }
        dict set seen $key 1
    }
    set expected [dict create]
    dict for {key state} $status {
        if {$state in $wanted && [lindex [split $key /] 0] in $cells} {
            dict set expected $key 1
        }
    }
    set missing [lmap key [dict keys $expected] {expr {[dict exists $seen $key] ? [continue] : $key}}]
    set extra [lmap key $keys {expr {[dict exists $expected $key] ? [continue] : $key}}]
    if {[llength $missing] == 0 && [llength $extra] == 0} {
        return ""
    }

    # Count and name the first of each kind
    set kinds [join [lmap state $wanted {dict get {written written miss missed} $state}] " or "]
    set parts {}
    if {[llength $missing]} {
        lappend parts "no $noun for [llength $missing] of them, the first [lindex $missing 0]"
    }
    if {[llength $extra]} {
        set first [lindex $extra 0]
        set given [expr {[dict exists $status $first] ? "gives as [dict get $status $first]" : "does not name"}]
        lappend parts "$noun of [llength $extra] other arc(s), the first $first, which $arcs_file $given"
    }
    return "$where holds $noun of [llength $keys] arc(s), while $arcs_file gives [dict size $expected] $kinds arc(s) of the run's cells: [join $parts {, and }]"
}

# Take the overlay files of the last run's cells only, as the merge takes their libraries
proc geknee::check::unseen {profile corner pending} {
    set out [geknee::flow::out_dir $profile $corner]
    set cells [run_cells [file join $out cells.txt]]
    set files [lmap cell $cells {file join $out overlay $cell.tsv}]
    return [unseen_files [geknee::flow::library $profile $corner] $files [file join $out arcs.txt] $cells $profile]
}

# Misses against the list: every miss listed with its error, and no row of a run cell without a miss
proc geknee::check::misses_files {misses_file cells_file pending_file profile corner} {
    set cells [run_cells $cells_file]
    set misses [dict map {key miss} [read_misses $misses_file] {lindex $miss 0}]

    # Compare the row's first percentage as a number, so 17.12% never passes for 7.12%
    set others [held_to_list $misses $cells $pending_file "misses:$profile:$corner:" \
        {(?:^|[^0-9.])([0-9]+(?:\.[0-9]+)?)%} "error in percent" "%"]
    return "[dict size $misses] miss(es) of $profile at $corner in a run of [llength $cells] cell(s), each on the list; $others row(s) of other cells left out"
}

# Read a misses file: each arc with its worst error in percent and the text that gives it
proc geknee::check::read_misses {file} {
    set misses [dict create]
    foreach line [lines $file] {
        set fields [split $line \t]
        if {[llength $fields] != 2 || ![regexp {^([0-9]+(?:\.[0-9]+)?)%} [lindex $fields 1] -> percent]} {
            error "$file: unreadable line '$line'"
        }
        lassign $fields key text
        if {[dict exists $misses $key]} {
            error "$file names $key twice"
        }
        dict set misses $key [list $percent $text]
    }
    return $misses
}

# Hold the measured figure of each arc to its row on the list, and fail on a row without a figure
#
# measured maps an arc key to its figure, and pattern takes the listed figure from a reason.
# Rows of cells outside the run are left alone, since a run by cell list measures only its
# own cells; their count is returned.
proc geknee::check::held_to_list {measured cells pending_file prefix pattern what unit} {
    set problems {}
    set rows [dict create]
    set others 0
    dict for {key reason} [listed $pending_file $prefix] {
        if {![regexp {^([^/]+)/} $key -> cell]} {
            lappend problems "row $prefix$key names no arc (CELL/PIN-OUTPUT)"
        } elseif {$cell in $cells} {
            dict set rows $key $reason
        } else {
            incr others
        }
    }
    dict for {key value} $measured {
        set cell [lindex [split $key /] 0]
        if {$cell ni $cells} {
            lappend problems "the run measured $key, but its cell list does not name $cell"
            continue
        }
        if {![dict exists $rows $key]} {
            lappend problems "$prefix$key ($value$unit) is not on $pending_file"
        } elseif {![regexp $pattern [dict get $rows $key] -> listed]} {
            lappend problems "row $prefix$key gives no $what"
        } elseif {$listed != $value} {
            lappend problems "row $prefix$key gives $listed$unit, but the run measured $value$unit"
        }
    }
    dict for {key reason} $rows {
        if {![dict exists $measured $key]} {
            lappend problems "row $prefix$key stands, but the run measured no $what for that arc"
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $others
}

# Reasons of the rows on the list whose key starts with a prefix, by the rest of the key
proc geknee::check::listed {pending_file prefix} {
    set rows [dict create]
    foreach line [lines $pending_file] {
        if {[string match #* [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s*(.*)$} $line -> name reason]} {
            continue
        }
        if {[string match $prefix* $name]} {
            dict set rows [string range $name [string length $prefix] end] $reason
        }
    }
    return $rows
}

proc geknee::check::misses {profile corner pending} {
    set out [geknee::flow::out_dir $profile $corner]
    return [misses_files [file join $out misses.txt] [file join $out cells.txt] $pending $profile $corner]
}

# Short bands against the list: every arc whose critical bands stay short, listed with its count
proc geknee::check::bands_files {results_file arcs_file cells_file pending_file profile corner} {
    set cells [run_cells $cells_file]
    set status [run_arcs $arcs_file]
    lassign [table $results_file] columns rows
    foreach column {key short_bands} {
        if {$column ni $columns} {
            error "$results_file: the header has no $column column"
        }
    }
    if {[llength $rows] == 0} {
        error "$results_file holds no arc"
    }

    # Hold the rows of the run's cells to its written and missed arcs
    set run_rows [lmap row $rows {expr {[lindex [split [dict get $row key] /] 0] in $cells ? $row : [continue]}}]
    set problem [held_to_arcs [lmap row $run_rows {dict get $row key}] $status {written miss} $cells \
        $results_file rows $arcs_file]
    if {$problem ne ""} {
        error $problem
    }

    set short [dict create]
    foreach row $rows {
        set value [dict get $row short_bands]
        if {![string is digit -strict $value]} {
            error "$results_file: short_bands of [dict get $row key] is '$value', not a whole number"
        }
        if {$value > 0} {
            dict set short [dict get $row key] [scan $value %d]
        }
    }

    # Compare each row's count, the first word of its reason, as a number
    set others [held_to_list $short $cells $pending_file "bands:$profile:$corner:" {^0*([0-9]+)\M} \
        "count of loads with a short band" " load(s)"]
    return "[llength $run_rows] written or missed arc(s) of $profile at $corner in a run of [llength $cells] cell(s), a row each, [dict size $short] with a short band, each on the list; $others row(s) of other cells left out"
}

proc geknee::check::bands {profile corner pending} {
    set out [geknee::flow::out_dir $profile $corner]
    return [bands_files [file join $out results.tsv] [file join $out arcs.txt] [file join $out cells.txt] \
        $pending $profile $corner]
}

# Centre columns of the results
namespace eval geknee::check {
    variable centre_columns {first_entries centres centre_rounds centre_decks centres_moved centre_worst_pct centre_met}
}

# Read a whole number of a results field, or fail naming it
proc geknee::check::whole {file what value} {
    if {![regexp {^[0-9]+$} $value]} {
        error "$file: $what is '$value', not a whole number"
    }
    return [scan $value %d]
}

# Check the overlay worst and the centre columns of a results row
proc geknee::check::centre_fields {file row} {
    set round_limit $geknee::flow::centre_rounds
    set key [dict get $row key]
    set first [dict get $row first_entries]
    if {![regexp {^([0-9]+)x([0-9]+)$} $first -> count_1 count_2] || $count_1 < 2 || $count_2 < 2} {
        error "$file: first_entries of $key are '$first', not N1xN2 with two or more a side"
    }
    foreach column {centres centres_moved} {
        whole $file "$column of $key" [dict get $row $column]
    }
    set rounds [whole $file "centre_rounds of $key" [dict get $row centre_rounds]]
    if {$rounds > $round_limit} {
        error "$file: centre_rounds of $key is $rounds, over the limit of $round_limit"
    }
    set decks [whole $file "centre_decks of $key" [dict get $row centre_decks]]
    if {$decks > $rounds} {
        error "$file: centre_decks of $key is $decks, more than its $rounds centre round(s)"
    }
    set worst [dict get $row centre_worst_pct]
    if {$worst ne "-" && ![regexp {^[0-9]+\.[0-9]{2}$} $worst]} {
        error "$file: centre_worst_pct of $key is '$worst', not - or a percentage with two decimals"
    }
    set met [dict get $row centre_met]
    if {$met ni {0 1 -}} {
        error "$file: centre_met of $key is '$met', not 0, 1 or -"
    }
    set overlay [dict get $row worst_pct]
    if {![regexp {^[0-9]+\.[0-9]{2}$} $overlay]} {
        error "$file: worst_pct of $key is '$overlay', not a percentage with two decimals"
    }

    # Put a dash exactly where the arc was never judged at its centres
    foreach column {centre_worst_pct centre_met} {
        if {($rounds == 0) != ([dict get $row $column] eq "-")} {
            error "$file: $column of $key is '[dict get $row $column]' after $rounds centre round(s)"
        }
    }
}

# Verdicts that a row's figures allow under the flow's rule
#
# A percentage of two decimals stands for any error within half a hundredth of it, so a
# row allows each verdict that an error of that range gives. A centre round runs only
# after a search that met the aim, and a last centre round that met the aim ends the
# search, so centre_met 1 shows that the search met the aim.
proc geknee::check::row_verdicts {row} {
    set met [dict get $row centre_met]
    set check [expr {$met eq "-" ? "" : [dict create met $met]}]
    set verdicts {}
    foreach edge {-0.005 0.005} {
        set worst [expr {([dict get $row worst_pct] + $edge) / $geknee::optimise::bound_pct}]
        lappend verdicts [geknee::flow::verdict [dict create worst $worst] [dict create met [expr {$met eq "1"}]] $check]
    }
    return [lsort -unique $verdicts]
}

# Find where centre_met contradicts the worst centre error of its row, or nothing
#
# A centre round met the aim when every centre is within it, a share of 1 or less.
proc geknee::check::met_problem {row} {
    set met [dict get $row centre_met]
    set percent [dict get $row centre_worst_pct]
    if {$met eq "-"} {
        return ""
    }
    set low [expr {($percent - 0.005) / $geknee::optimise::aim_pct}]
    set high [expr {($percent + 0.005) / $geknee::optimise::aim_pct}]
    if {$met eq "1" && $low > 1.0} {
        return "[dict get $row key] gives centre_met 1 beside a worst centre error of $percent%, over the aim of [geknee::flow::limit_text aim]"
    }
    if {$met eq "0" && $high <= 1.0} {
        return "[dict get $row key] gives centre_met 0 beside a worst centre error of $percent%, within the aim of [geknee::flow::limit_text aim]"
    }
    return ""
}

# Centres: every written arc met the aim at every centre of its last centre round, and
# every missed arc's figures give a miss
proc geknee::check::centres_files {results_file arcs_file cells_file} {
    variable centre_columns
    set cells [run_cells $cells_file]
    set status [run_arcs $arcs_file]
    lassign [table $results_file] columns rows
    foreach column [list key worst_pct {*}$centre_columns] {
        if {$column ni $columns} {
            error "$results_file: the header has no $column column"
        }
    }
    if {[llength $rows] == 0} {
        error "$results_file holds no arc"
    }

    # Read every row, and hold the rows of the run's cells to its written and missed arcs
    set seen [dict create]
    set run_rows {}
    foreach row $rows {
        centre_fields $results_file $row
        set key [dict get $row key]
        if {[dict exists $seen $key]} {
            error "$results_file holds $key twice"
        }
        dict set seen $key 1
        if {[lindex [split $key /] 0] in $cells} {
            lappend run_rows $row
        }
    }
    set others [expr {[llength $rows] - [llength $run_rows]}]
    set problems {}
    set problem [held_to_arcs [lmap row $run_rows {dict get $row key}] $status {written miss} $cells \
        $results_file rows $arcs_file]
    if {$problem ne ""} {
        lappend problems $problem
    }

    # Judge each row by its verdict
    set judged 0
    set missed 0
    set rounds_run 0
    set decks_run 0
    set second 0
    set third 0
    set simulated 0
    set moved 0
    set worst -1
    set worst_key ""
    foreach row $run_rows {
        set key [dict get $row key]
        set state [expr {[dict exists $status $key] ? [dict get $status $key] : ""}]
        if {$state ni {written miss}} {
            continue
        }
        set rounds [scan [dict get $row centre_rounds] %d]
        set decks [scan [dict get $row centre_decks] %d]
        set met [dict get $row centre_met]
        set percent [dict get $row centre_worst_pct]
        set problem [met_problem $row]
        if {$problem ne ""} {
            lappend problems $problem
        }
        if {$state eq "miss"} {
            if {"miss" ni [row_verdicts $row]} {
                lappend problems "$key was missed, but its row gives an overlay worst of [dict get $row worst_pct]%, within the bound of [geknee::flow::limit_text bound], and a last centre round that met the aim at every centre ($percent%)"
            }
            incr missed
            continue
        }
        if {$rounds == 0} {
            lappend problems "$key was written, but was never judged at its centres"
            continue
        }
        if {$met ne "1"} {
            lappend problems "$key was written, but its last centre round missed the aim at a centre ($percent%)"
        } elseif {"written" ni [row_verdicts $row]} {
            lappend problems "$key was written, but its row gives an overlay worst of [dict get $row worst_pct]%, over the bound of [geknee::flow::limit_text bound]"
        }
        incr judged
        incr rounds_run $rounds
        incr decks_run $decks
        incr second [expr {$rounds >= 2}]
        incr third [expr {$rounds >= 3}]
        incr simulated [scan [dict get $row centres] %d]
        incr moved [scan [dict get $row centres_moved] %d]
        if {$percent > $worst} {
            set worst $percent
            set worst_key $key
        }
    }
    if {$judged == 0 && [llength $problems] == 0} {
        lappend problems "$arcs_file names no written arc of the run's cells, so no centre was judged"
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return "$judged written arc(s) in a run of [llength $cells] cell(s) met the aim at every centre of their last centre round, after $rounds_run centre round(s) for them, which ran $decks_run centre deck(s), with $second needing a second round and $third a third, $simulated centre(s) simulated and $moved moved off the overlay, worst $worst% ($worst_key); $missed missed arc(s) with figures that give a miss; $others row(s) of other cells left out"
}

proc geknee::check::centres {profile corner pending} {
    set out [geknee::flow::out_dir $profile $corner]
    return [centres_files [file join $out results.tsv] [file join $out arcs.txt] [file join $out cells.txt]]
}

# Every analysed arc is written or missed, and the library holds exactly the written ones
proc geknee::check::arcs_files {arcs_file library} {
    set written {}
    set missed 0
    set problems {}
    dict for {key status} [run_arcs $arcs_file] {
        switch -- $status {
            written { lappend written $key }
            miss { incr missed }
            failed { lappend problems "$key failed to simulate or parse" }
        }
    }
    if {[catch {dict keys [library_arcs $library]} present]} {
        error [join [concat $problems [list $present]] \n]
    }
    foreach key $written {
        if {$key ni $present} {
            lappend problems "$key was written but is not in $library"
        }
    }
    foreach key $present {
        if {$key ni $written} {
            lappend problems "$library holds $key, which is not a written arc"
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return "[llength $written] arc(s) written and $missed missed"
}

proc geknee::check::arcs {profile corner pending} {
    set out [geknee::flow::out_dir $profile $corner]
    return [arcs_files [file join $out arcs.txt] [geknee::flow::library $profile $corner]]
}

# Accuracy gates off the list: no row may stand for a gate that fails CI when missed
#
# A key is NAME:CHECK or NAME:CHECK:ITEM. Every field is compared lower-cased and with
# everything but letters and digits taken out, so other spellings of a gate match too.
# Arc misses and listed test misses are rows of their own shape and are not gates.
namespace eval geknee::check {
    variable gates {reference arc unseen overlay timedpath path kitmedian median}

    # Test case names as the suites give them (cli-1.1, kit-open-1, cell-truth-edge-high-exact,
    # kit-header-100C), whose suite file is the part before the first dash
    variable test_name {^tests:([a-z][a-z0-9_]*)-(?:[0-9]+(?:\.[0-9]+)*|[A-Za-z0-9_]+)(?:-(?:[0-9]+(?:\.[0-9]+)*|[A-Za-z0-9_]+))*$}
}

proc geknee::check::gates_file {pending_file} {
    variable gates
    variable test_name
    set count 0
    set problems {}
    foreach line [lines $pending_file] {
        if {[string match #* [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+\S} $line -> key]} {
            error "$pending_file: unreadable row '$line' (a key, then the reason)"
        }
        incr count
        set fields [split $key :]
        if {[llength $fields] < 2 || "" in $fields} {
            error "$pending_file: key '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
        }

        # Hold arc rows and test rows to their own shape
        switch -- [lindex $fields 0] {
            misses - bands {
                if {[llength $fields] < 4 || ![string match */* [join [lrange $fields 3 end] :]]} {
                    error "$pending_file: key '$key' is not [lindex $fields 0]:PROFILE:CORNER:CELL/PIN-OUTPUT"
                }
                continue
            }
            tests {
                if {![regexp $test_name $key -> suite]} {
                    error "$pending_file: key '$key' is not tests:SUITE-NAME (such as tests:cli-1.1 or tests:kit-open-1)"
                }
                if {![file isfile [geknee::path tests $suite.test]]} {
                    error "$pending_file: key '$key' is not tests:SUITE-NAME of a suite, since tests/$suite.test is missing"
                }
                continue
            }
        }

        # Find a gate word at the start of any field
        foreach field $fields {
            set word [regsub -all {[^a-z0-9]} [string tolower $field] ""]
            foreach gate $gates {
                if {[string match $gate* $word]} {
                    lappend problems "row $key stands for the accuracy gate '$gate', which fails CI when missed and is never pending"
                    break
                }
            }
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return "$count row(s) on $pending_file, none for an accuracy gate ([join $gates {, }])"
}

proc geknee::check::gates {profile corner pending} {
    return [gates_file $pending]
}

# Sign-off's report of a corner's library (tt_025C_1v80 is judged by hd_tt_025C)
proc geknee::check::signoff_report {corner} {
    if {![regexp {^([a-z]+_[0-9]+C)_} $corner -> short]} {
        error "corner $corner has no sign-off name"
    }
    return [geknee::path build signoff hd_$short report.json]
}

# Read a figure of sign-off's report, after checking that the report judged this library
proc geknee::check::signoff_figure {report_file library figure} {
    package require json
    if {![file exists $report_file]} {
        error "$report_file is missing: run signoff first"
    }
    if {[catch {json::json2dict [geknee::pool::slurp $report_file]} report]} {
        error "$report_file is not readable JSON ([lindex [split $report \n] 0])"
    }
    if {![dict exists $report inputs] || ![dict exists $report figures]} {
        error "$report_file has no inputs or figures"
    }

    # Find the library among the report's inputs by its path from the project root
    set wanted [file normalize $library]
    set judged ""
    dict for {path hash} [dict get $report inputs] {
        if {[file normalize [geknee::path $path]] eq $wanted} {
            set judged $hash
        }
    }
    if {$judged eq ""} {
        error "$report_file did not judge $library"
    }
    if {![file exists $library]} {
        error "$library is missing"
    }
    set hash [geknee::pool::digest [geknee::pool::slurp_bytes $library]]
    if {$judged ne $hash} {
        error "$report_file judged another $library (SHA-256 $judged, now $hash): run signoff again"
    }
    if {![dict exists $report figures $figure] || ![string is double -strict [dict get $report figures $figure]]} {
        error "$report_file has no figure $figure"
    }
    return [dict get $report figures $figure]
}
