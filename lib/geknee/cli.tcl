# Geknee command line

namespace eval geknee::cli {
    namespace path ::geknee::flow

    # Profiles that characterise and merge refuse until they are built
    variable unbuilt {study}
}

# Usage of the command line
proc geknee::cli::usage {} {
    return "usage: geknee characterise ?-corner NAME? ?-profile NAME? ?-cells LIST|CELL ...? ?-j N? ?-build DIR?
       geknee merge ?-corner NAME? ?-profile NAME? ?-build DIR?
       geknee check arcs|bands|gates|mapping|misses|paths|unseen ?-corner NAME? ?-profile NAME? ?-pending FILE? ?-build DIR?
       geknee kit-median ?-corner NAME? ?-profile NAME? ?-report FILE? ?-build DIR?
       geknee help"
}

# Raise an error of the user's, which main prints as it stands
proc geknee::cli::refuse {text} {
    return -code error -errorcode {GEKNEE USER} $text
}

# Print an error in one line, keeping any longer text in a file
proc geknee::cli::complain {message options} {
    set lines [split [string trim $message] \n]
    set text [expr {[llength $lines] ? [lindex $lines 0] : "failed with an empty message"}]
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "GEKNEE"} {
        puts stderr "geknee: $text"
        return
    }

    # Keep the whole message and its stack when there is more to it than one line
    set more [expr {[llength $lines] - 1}]
    if {$more > 0 || $code ne "NONE"} {
        set file [file join [build_root] error.txt]
        if {[catch {
            file mkdir [file dirname $file]
            write_lines $file [list $message "" [dict get $options -errorinfo]]
        }]} {
            set note "the full text could not be written to [shown $file]"
        } elseif {$more > 0} {
            set note "and $more more line(s), all in [shown $file]"
        } else {
            set note "details in [shown $file]"
        }
        append text " ($note)"
    }
    puts stderr "geknee: $text"
}

# Read the option pairs of a command against the options it takes
proc geknee::cli::read_options {command arguments allowed settings} {
    set count [llength $arguments]
    for {set index 0} {$index < $count} {incr index 2} {
        set name [lindex $arguments $index]
        if {$name ni $allowed} {
            if {[string match -* $name]} {
                refuse "unknown option '$name' for $command; run geknee help for the usage"
            }
            refuse "unexpected argument '$name' for $command; run geknee help for the usage"
        }
        set value [lindex $arguments $index+1]
        if {$index + 1 >= $count || $value eq "" || $value in $allowed} {
            refuse "option $name of $command needs a value; run geknee help for the usage"
        }
        dict set settings $name $value
    }
    return $settings
}

# Check a corner or profile name against the configuration
proc geknee::cli::known {setting table name} {
    geknee::config::load
    set names [dict keys [set geknee::config::$table]]
    if {$name ni $names} {
        refuse "$setting must be one of [join $names {, }], not '$name'"
    }
}

# Turn cell list names and full cell names into cells the kit holds
proc geknee::cli::resolve_cells {names} {
    set lists [lsort [lmap file [glob -nocomplain -directory [geknee::path config cells] *.txt] {
        file rootname [file tail $file]
    }]]
    set cells {}
    set sources [dict create]
    foreach name $names {
        if {$name in $lists} {
            set found [geknee::config::cells $name]
            set source "cell list $name"
        } elseif {[string match sky130_fd_sc_hd__?* $name]} {
            set found [list $name]
            set source CELLS
        } else {
            refuse "CELLS must be a cell list ([join $lists {, }]) or a full cell name such as sky130_fd_sc_hd__inv_1, not '$name'"
        }
        foreach cell $found {
            if {$cell in $cells} {
                refuse "cell $cell is listed twice"
            }
            lappend cells $cell
            dict set sources $cell $source
        }
    }
    if {[llength $cells] == 0} {
        refuse "CELLS names no cell"
    }

    # Look each cell up in the kit before anything runs
    geknee::kit::open
    foreach cell $cells {
        if {[catch {geknee::kit::subckt $cell} message]} {
            if {[dict get $sources $cell] eq "CELLS"} {
                refuse "CELLS must be a cell list ([join $lists {, }]) or a cell of the kit, not '$cell' ($message)"
            }
            refuse "[dict get $sources $cell] names $cell, which the kit cannot give ($message)"
        }
        if {[catch {geknee::cell::unsupported $cell} kind]} {
            refuse "[dict get $sources $cell] names $cell, which the kit cannot give ($kind)"
        }
        if {$kind ne ""} {
            refuse "[dict get $sources $cell] names $cell, $kind, which Geknee cannot characterise yet; it takes combinational cells with inputs and outputs"
        }
    }
    return $cells
}

# Commit and tree state of a checkout, for the record of a run
#
# A build folder inside the checkout is left out of the tree state unless git
# tracks a file in it, since it holds only the outputs of runs.
proc geknee::cli::provenance {root {build ""}} {
    if {[auto_execok git] eq ""} {
        return [dict create commit "none (git is not on the PATH)" tree unknown]
    }
    if {[catch {exec git -C $root rev-parse --show-prefix 2>@1} prefix]} {
        return [dict create commit "none ($root is not a git checkout: [lindex [split $prefix \n] 0])" tree unknown]
    }
    if {$prefix ne ""} {
        return [dict create commit "none ($root is not the top of a git checkout but its folder $prefix)" tree unknown]
    }
    if {[catch {exec git -C $root rev-parse --verify -q HEAD} commit] || ![regexp {^[0-9a-f]{40,64}$} $commit]} {
        set commit "none (the checkout has no commit that HEAD names)"
    }

    # Leave out a build folder inside the checkout in which git tracks nothing
    set paths {}
    set top [file normalize $root]/
    set folder [file normalize $build]
    if {$build ne "" && [string first $top $folder] == 0} {
        set inside [string range $folder [string length $top] end]
        if {![catch {exec git -C $root ls-files -- ":(literal)$inside"} tracked] && $tracked eq ""} {
            set paths [list -- . ":(exclude,literal)$inside"]
        }
    }
    if {[catch {exec git -C $root status --porcelain {*}$paths 2>/dev/null} changes]} {
        set tree "unknown (git status --porcelain failed)"
    } else {
        set tree [expr {[string trim $changes] eq "" ? "clean" : "modified"}]
    }
    return [dict create commit $commit tree $tree]
}

# Refusal of a profile that is not built yet
proc geknee::cli::unbuilt_text {profile} {
    return "PROFILE $profile is not built yet (it stands on signoff/pending), so only ci can be characterised and merged"
}

# Cores that this process may use, which honours an affinity mask such as taskset's
#
# nproc also obeys OMP_NUM_THREADS and OMP_THREAD_LIMIT, so it runs without them.
proc geknee::cli::cores {} {
    if {[auto_execok nproc] eq ""} {
        refuse "nproc is not on the PATH, so the cores of the run cannot be recorded"
    }
    set saved [dict create]
    foreach name {OMP_NUM_THREADS OMP_THREAD_LIMIT} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    set failed [catch {exec nproc} count]
    dict for {name value} $saved {
        set ::env($name) $value
    }
    if {$failed || ![string is integer -strict $count] || $count < 1} {
        refuse "nproc gave '[lindex [split $count \n] 0]', not a count of cores"
    }
    return $count
}

# Count the cell groups of a merged library, or none when there is no library
proc geknee::cli::cell_count {library} {
    if {![file exists $library]} {
        return none
    }
    return [regexp -all -line {^\s*cell\s*\(} [geknee::pool::slurp $library]]
}

# Read the record of a run, a name and a value a line, into a dict
proc geknee::cli::read_record {file} {
    set run [dict create]
    foreach line [geknee::check::lines $file] {
        set fields [split $line \t]
        if {[llength $fields] != 2} {
            error "$file: unreadable line '$line'"
        }
        dict set run {*}$fields
    }
    return $run
}

# Count the arcs of a run by status
proc geknee::cli::arc_counts {file} {
    set counts [dict create written 0 miss 0 failed 0]
    foreach line [geknee::check::lines $file] {
        set fields [split $line \t]
        if {[llength $fields] != 2 || ![dict exists $counts [lindex $fields 1]]} {
            error "$file: unreadable line '$line'"
        }
        dict incr counts [lindex $fields 1]
    }
    return $counts
}

# Describe a run's arcs in the words of its last line
proc geknee::cli::arc_text {counts} {
    return "[dict get $counts written] arc(s) written, [dict get $counts miss] missed, [dict get $counts failed] failed"
}

# Run the command line; returns the exit status
proc geknee::cli::main {arguments} {
    upvar ::geknee::flow::build build
    set saved [list $build $geknee::pool::cache $geknee::pool::rundir]
    if {[catch {run_command $arguments} status options]} {
        complain $status $options
        set status 1
    }
    lassign $saved build geknee::pool::cache geknee::pool::rundir
    return $status
}

# Run one command; errors go to main
proc geknee::cli::run_command {arguments} {
    upvar ::geknee::flow::build build
    set arguments [lassign $arguments name]
    switch -- $name {
        help - -help - --help {
            puts [usage]
            return 0
        }
        "" {
            refuse "no command given; run geknee help for the usage"
        }
        characterise {
            set allowed {-corner -profile -cells -j -build}
        }
        merge {
            set allowed {-corner -profile -build}
        }
        kit-median {
            set allowed {-corner -profile -report -build}
        }
        check {
            set allowed {-corner -profile -pending -build}
            set checks {arcs bands centres gates mapping misses paths unseen}
            set arguments [lassign $arguments which]
            if {$which eq ""} {
                refuse "check needs a name ([join $checks {, }])"
            }
            if {$which ni $checks} {
                refuse "unknown check '$which' (known: [join $checks {, }])"
            }
        }
        default {
            refuse "unknown command '$name'; run geknee help for the usage"
        }
    }

    # Read and check the settings
    set defaults [dict create -corner tt_025C_1v80 -profile ci -cells ci -j 2 \
        -pending [geknee::path signoff pending] -report "" -build ""]
    set settings [read_options $name $arguments $allowed $defaults]
    set jobs [dict get $settings -j]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        refuse "JOBS must be a whole number of 1 or more, not '$jobs'"
    }
    set corner [dict get $settings -corner]
    set profile [dict get $settings -profile]
    known CORNER corners $corner
    known PROFILE profiles $profile
    if {[dict get $settings -build] ne ""} {
        set build [file normalize [dict get $settings -build]]
        geknee::pool::configure -cache [file join $build cache] -rundir [file join $build run]
    }

    switch -- $name {
        characterise {
            return [run_characterise $arguments [dict get $settings -cells] $corner $profile $jobs]
        }
        merge {
            return [run_merge $corner $profile]
        }
        kit-median {
            return [run_kit_median $corner $profile [dict get $settings -report]]
        }
        check {
            return [run_check $which $corner $profile [dict get $settings -pending]]
        }
    }
}

# Print the kit median of sign-off's report of the merged library
#
# Sign-off judges the figure against its bound, so this only prints it.
proc geknee::cli::run_kit_median {corner profile report} {
    if {$report eq ""} {
        set report [geknee::check::signoff_report $corner]
    }
    set figure kit_median_error_tt_plain_pct
    if {[catch {geknee::check::signoff_figure $report [library $profile $corner] $figure} value options]} {
        if {[dict get $options -errorcode] ne "NONE"} {
            return -options $options $value
        }
        refuse "kit-median cannot read $figure: [lindex [split $value \n] 0]"
    }
    say [format "%s = %.2f%%, against the bound of %s%% that signoff run judges (%s)" \
        $figure $value $geknee::check::kit_median_bound_pct [shown $report]]
    return 0
}

# Characterise, record the run and print its last line
proc geknee::cli::run_characterise {arguments names corner profile jobs} {
    variable unbuilt
    if {$profile in $unbuilt} {
        refuse [unbuilt_text $profile]
    }
    set cells [resolve_cells $names]
    if {[auto_execok ngspice] eq ""} {
        refuse "ngspice is not on the PATH"
    }
    set cores [cores]
    geknee::pool::configure -jobs $jobs
    set start [clock milliseconds]
    set origin [provenance [geknee::path] [build_root]]
    say "commit [dict get $origin commit], tree [dict get $origin tree]"
    foreach folder [geknee::pool::sweep] {
        say "removed the run folder [shown $folder], whose process no longer runs"
    }

    # Drop the last run's library and cell list, so a failed run leaves neither in place
    set out [out_dir $profile $corner]
    set library [library $profile $corner]
    set before [cell_count $library]
    file delete $library [file join $out cells.txt]

    say "steps: truth tables, first decks, band decks ($geknee::flow::band_rounds rounds), index search, follow-up decks, centre decks (at most $geknee::flow::centre_rounds rounds, each with promoted rows and columns and a new search), validation on the overlay, pin capacitance"
    say "a batch of decks prints a line as each deck ends, so nothing is printed until its first deck ends"
    characterise $cells $corner $profile
    set stats [geknee::pool::stats]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    say [format "%d ngspice run(s), %d cache hit(s), %.1f s" [dict get $stats runs] [dict get $stats hits] $wall]
    write_lines [file join $out run.tsv] [list \
        "command\tbin/geknee characterise [join $arguments]" \
        "date\t[clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC" \
        "commit\t[dict get $origin commit]" "tree\t[dict get $origin tree]" \
        "wall_s\t$wall" "jobs\t$jobs" "cores\t$cores" \
        "runs\t[dict get $stats runs]" "hits\t[dict get $stats hits]" "library_cells_before\t$before"]
    set counts [arc_counts [file join $out arcs.txt]]
    if {[dict get $counts failed]} {
        puts stderr "geknee: [dict get $counts failed] arc(s) failed to simulate or parse, so no library was written ([dict get $counts written] written, [dict get $counts miss] missed)"
        return 1
    }
    write_lines [file join $out cells.txt] $cells
    say "[arc_text $counts]; geknee merge writes the library [shown $library]"
    return 0
}

# Merge the cells of the last completed run into the corner's library
proc geknee::cli::run_merge {corner profile} {
    variable unbuilt
    set out [out_dir $profile $corner]
    set list [file join $out cells.txt]
    if {![file exists $list]} {
        if {$profile in $unbuilt} {
            refuse [unbuilt_text $profile]
        }
        refuse "no completed characterisation in [shown $out] ([file tail $list] is missing); run geknee characterise first"
    }
    set counts [arc_counts [file join $out arcs.txt]]

    # Take the cells of the last run only, leaving out any other per-cell file
    set files {}
    foreach cell [geknee::check::run_cells $list] {
        set file [file join $out cells $cell.lib]
        if {[file exists $file]} {
            lappend files $file
        } else {
            say "$cell has no written arc, so it is not merged"
        }
    }
    if {[llength $files] == 0} {
        refuse "no cell of [shown $list] has a written arc"
    }

    # Take the size of the library before the run from its record, else from the library in place
    set target [library $profile $corner]
    set before [cell_count $target]
    set record [file join $out run.tsv]
    if {[file exists $record]} {
        set run [read_record $record]
        if {[dict exists $run library_cells_before]} {
            set before [dict get $run library_cells_before]
        }
    }
    geknee::liberty::merge $target $files \
        "Geknee: bin/geknee merge -corner $corner -profile $profile, [llength $files] cell(s)"
    if {$before eq "none"} {
        set was "there was no library before this run, and it holds"
    } else {
        set was "the library held $before cell(s) before this run and holds"
    }
    say "merged [llength $files] cell(s); $was [cell_count $target] now"
    say "[arc_text $counts]; library [shown $target]"
    return 0
}

# Run one own check
#
# A check's own error is its verdict and is printed whole, since its lines list the
# failures. An input that is missing before it starts, or an error of Tcl or the
# system inside it, means that it could not run, which is one line like any other error.
proc geknee::cli::run_check {which corner profile pending} {
    set out [out_dir $profile $corner]
    set library [library $profile $corner]
    set inputs [dict get {
        arcs {arcs.txt}
        bands {results.tsv cells.txt pending}
        centres {results.tsv arcs.txt cells.txt}
        gates {pending}
        mapping {library}
        misses {misses.txt cells.txt pending}
        paths {library pending}
        unseen {cells.txt library}
    } $which]
    foreach input $inputs {
        set file [switch -- $input {
            pending { set pending }
            library { set library }
            default { file join $out $input }
        }]
        if {![file isfile $file]} {
            refuse "check $which cannot run: [shown $file] is missing"
        }
    }
    if {$which eq "paths"} {
        foreach tool {sta ngspice} {
            if {[auto_execok $tool] eq ""} {
                refuse "check paths cannot run: $tool is not on the PATH"
            }
        }
        if {[catch {geknee::kit::open} message]} {
            refuse "check paths cannot run: $message"
        }
    }

    set command [expr {$which in {paths mapping} ? "geknee::${which}::check" : "geknee::check::$which"}]
    if {[catch {$command $profile $corner $pending} message options]} {
        if {[dict get $options -errorcode] ne "NONE"} {
            return -options $options "check $which cannot run: $message"
        }
        puts stderr "geknee check $which: FAIL: $message"
        return 1
    }
    puts "geknee check $which: PASS: $message"
    return 0
}
