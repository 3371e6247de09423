# Geknee command line

namespace eval geknee::cli {
    namespace path ::geknee::flow

    # Profiles that characterise and merge refuse until they are built
    variable unbuilt {study}

    # Make's variables for the options that it passes
    variable make_names {-corner CORNER -profile PROFILE -cells CELLS -arcs ARCS -j JOBS}

    # Fields of a run's record, in order, with the form of each value
    variable record_forms {
        command {^\S.*$}
        date {^[0-9]{4}-[0-9]{2}-[0-9]{2} [0-9]{2}:[0-9]{2} UTC$}
        commit {^\S.*$}
        tree {^\S.*$}
        state {^(running|complete|failed)$}
        pid {^[1-9][0-9]{0,9}$}
        jobs {^[1-9][0-9]{0,9}$}
        cores {^[1-9][0-9]{0,9}$}
        wall_s {^[0-9]+(\.[0-9]+)?$}
        runs {^[0-9]{1,12}$}
        hits {^[0-9]{1,12}$}
        library {^[0-9a-f]{64}$}
        merged_arcs {^[0-9]{1,12}$}
    }

    # Form of a phase line of the record: decks, cache hits, points, worker-seconds, wall time
    variable phase_form {^[0-9]{1,12} [0-9]{1,12} [0-9]{1,12} [0-9]+\.[0-9] [0-9]+\.[0-9]$}

    # Lock file that this process holds
    variable locked ""
}

# Usage of the command line
proc geknee::cli::usage {} {
    return "usage: geknee characterise ?-corner NAME? ?-profile NAME? ?-cells LIST|CELL ...? ?-arcs KEY,...? ?-j N? ?-build DIR?
       geknee merge ?-corner NAME? ?-profile NAME? ?-build DIR?
       geknee check [join [checks] |] ?-corner NAME? ?-profile NAME? ?-pending FILE? ?-build DIR?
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
            refuse "[setting $name] of $command needs a value; run geknee help for the usage"
        }
        dict set settings $name $value
    }
    return $settings
}

# Name an option with the make variable that passes it
proc geknee::cli::setting {option} {
    variable make_names
    if {[dict exists $make_names $option]} {
        return "[dict get $make_names $option] (option $option)"
    }
    return "option $option"
}

# Check a corner or profile name against the configuration
proc geknee::cli::known {option table name} {
    geknee::config::load
    set names [dict keys [set geknee::config::$table]]
    if {$name ni $names} {
        refuse "[setting $option] must be one of [join $names {, }], not '$name'"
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
            set source [setting -cells]
        } else {
            refuse "[setting -cells] must be a cell list ([join $lists {, }]) or a full cell name such as sky130_fd_sc_hd__inv_1, not '$name'"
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
        refuse "[setting -cells] names no cell"
    }

    # Look each cell up in the kit before anything runs
    geknee::kit::open
    foreach cell $cells {
        if {[catch {geknee::kit::subckt $cell} message]} {
            if {[dict get $sources $cell] eq [setting -cells]} {
                refuse "[setting -cells] must be a cell list ([join $lists {, }]) or a cell of the kit, not '$cell' ($message)"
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
    return "[setting -profile] $profile is not built yet (it stands on signoff/pending), so only ci can be characterised and merged"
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
#
# Every name has its form, so a damaged record is refused rather than repeated back.
proc geknee::cli::read_record {file} {
    variable record_forms
    variable phase_form
    set run [dict create]
    foreach line [geknee::check::lines $file] {
        set fields [split $line \t]
        lassign $fields name value
        if {[llength $fields] != 2 || !([dict exists $record_forms $name] || [regexp {^phase [a-z -]+$} $name])} {
            error "$file: unreadable line '$line'"
        }
        if {[dict exists $run $name]} {
            error "$file: $name is given twice"
        }
        set form [expr {[dict exists $record_forms $name] ? [dict get $record_forms $name] : $phase_form}]
        if {![regexp -- $form $value]} {
            error "$file: $name is '$value', which is not what a run records there"
        }
        dict set run $name $value
    }
    foreach name {command commit tree state pid} {
        if {![dict exists $run $name]} {
            error "$file has no $name line"
        }
    }
    return $run
}

# Write the record of a run in the order of its fields
proc geknee::cli::write_record {file run} {
    variable record_forms
    set lines {}
    foreach name [dict keys $record_forms] {
        if {[dict exists $run $name]} {
            lappend lines "$name\t[dict get $run $name]"
        }
    }
    dict for {name value} $run {
        if {[string match "phase *" $name]} {
            lappend lines "$name\t$value"
        }
    }
    write_lines $file $lines
}

# Read the last run's record and refuse unless the run completed
proc geknee::cli::last_run {out action} {
    set file [file join $out run.tsv]
    if {![file exists $file]} {
        refuse "$action: no run is recorded in [shown $out] ([file tail $file] is missing); run geknee characterise first"
    }
    if {[catch {read_record $file} run]} {
        refuse "$action: the record of the last run is damaged ([shown $run]); run geknee characterise again"
    }
    set pid [dict get $run pid]
    switch -- [dict get $run state] {
        complete {
            return $run
        }
        failed {
            refuse "$action: the last run in [shown $out] failed, so its results are incomplete; run geknee characterise again"
        }
        running {
            if {[geknee::pool::running $pid] && $pid != [pid]} {
                refuse "$action: the last run in [shown $out] is still going (pid $pid); wait for it to end"
            }
            refuse "$action: the last run in [shown $out] (pid $pid) stopped before it ended, so its results are incomplete; run geknee characterise again"
        }
    }
}

# Refuse a library that the last run's record does not name
proc geknee::cli::held_library {run library action} {
    if {![dict exists $run library]} {
        refuse "$action: [shown $library] is not the last run's, which geknee merge has not merged yet"
    }
    if {[auto_execok sha256sum] eq ""} {
        refuse "$action: sha256sum is not on the PATH, so [shown $library] cannot be held to the last run's record"
    }
    set hash [geknee::pool::digest [geknee::pool::slurp_bytes $library]]
    if {$hash ne [dict get $run library]} {
        refuse "$action: [shown $library] is not the library that the last run merged (SHA-256 [string range $hash 0 11], recorded [string range [dict get $run library] 0 11])"
    }
}

# Take the lock of the build folder, or refuse while another run holds it
#
# A lock left by a stopped run names a process that no longer runs, and is taken over.
proc geknee::cli::lock {command} {
    variable locked
    set root [build_root]
    set file [file join $root lock]
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        if {![catch {open $file {WRONLY CREAT EXCL}} channel]} {
            puts $channel "pid\t[pid]\ncommand\t$command\nstarted\t[now]"
            close $channel
            set locked $file
            return
        }
        if {![file exists $file]} {
            refuse "cannot take the lock of [shown $root] ([lindex [split $channel \n] 0])"
        }
        set holder [dict create]
        foreach line [split [geknee::pool::slurp $file] \n] {
            if {[regexp {^(pid|command|started)\t(.+)$} $line -> name value]} {
                dict set holder $name $value
            }
        }
        if {![dict exists $holder pid] || ![string is integer -strict [dict get $holder pid]]} {
            refuse "the lock [shown $file] is unreadable; remove it if no run uses [shown $root]"
        }
        set pid [dict get $holder pid]
        if {[geknee::pool::running $pid]} {
            set started [expr {[dict exists $holder started] ? ", started [dict get $holder started]" : ""}]
            set holding [expr {[dict exists $holder command] ? " ([dict get $holder command])" : ""}]
            refuse "[shown $root] is in use by the run of pid $pid$started$holding; wait for it to end or give this run another -build folder"
        }
        say "took over the lock of [shown $root] from pid $pid, whose process no longer runs"
        file delete $file
    }
    refuse "cannot take the lock of [shown $root]"
}

# Release the lock that this process holds
proc geknee::cli::unlock {} {
    variable locked
    if {$locked ne ""} {
        file delete $locked
        set locked ""
    }
}

# Split the arc keys of option -arcs, which are separated by commas
proc geknee::cli::arc_keys {text} {
    if {$text eq ""} {
        return {}
    }
    set keys [split $text ,]
    foreach key $keys {
        if {[string trim $key] eq ""} {
            refuse "[setting -arcs] holds an empty key in '$text'; give arc keys separated by commas"
        }
        if {[string trim $key] ne $key} {
            refuse "[setting -arcs] holds the key '$key', which starts or ends with a space"
        }
    }
    if {[llength [lsort -unique $keys]] != [llength $keys]} {
        refuse "[setting -arcs] names an arc twice in '$text'"
    }
    return $keys
}

# Date and time of day, in UTC
proc geknee::cli::now {} {
    return "[clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
}

# Count the arcs of a run by status
proc geknee::cli::arc_counts {arcs} {
    set counts [dict create written 0 miss 0 failed 0]
    foreach status [dict values $arcs] {
        dict incr counts $status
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
    try {
        set status [run_command $arguments]
    } on error {message options} {
        complain $message $options
        set status 1
    } finally {
        unlock
        lassign $saved build geknee::pool::cache geknee::pool::rundir
    }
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
            set allowed {-corner -profile -cells -arcs -j -build}
        }
        merge {
            set allowed {-corner -profile -build}
        }
        kit-median {
            set allowed {-corner -profile -report -build}
        }
        check {
            set allowed {-corner -profile -pending -build}
            set checks [checks]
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
    set defaults [dict create -corner tt_025C_1v80 -profile ci -cells ci -arcs "" -j 2 \
        -pending [geknee::path signoff pending] -report "" -build ""]
    set settings [read_options $name $arguments $allowed $defaults]
    set jobs [dict get $settings -j]
    if {![regexp {^0*([0-9]+)$} $jobs -> count] || $count < 1} {
        refuse "[setting -j] must be a whole number of 1 or more, not '$jobs'"
    }
    set jobs $count
    set corner [dict get $settings -corner]
    set profile [dict get $settings -profile]
    known -corner corners $corner
    known -profile profiles $profile
    if {[dict get $settings -build] ne ""} {
        set build [file normalize [dict get $settings -build]]
        geknee::pool::configure -cache [file join $build cache] -rundir [file join $build run]
    }

    switch -- $name {
        characterise {
            set arcs [arc_keys [dict get $settings -arcs]]
            return [run_characterise $arguments [dict get $settings -cells] $arcs $corner $profile $jobs]
        }
        merge {
            return [run_merge $arguments $corner $profile]
        }
        kit-median {
            return [run_kit_median $corner $profile [dict get $settings -report] [dict get $settings -build]]
        }
        check {
            return [run_check $which $corner $profile [dict get $settings -pending]]
        }
    }
}

# Print the kit median of sign-off's report of the merged library
#
# Sign-off judges the figure against its bound, so this only prints it. Its
# configurations read the library of the project's own build folder, so a report
# of a library in another build folder must be named with -report.
proc geknee::cli::run_kit_median {corner profile report build} {
    if {$report eq ""} {
        if {$build ne "" && [file normalize $build] ne [geknee::path build]} {
            refuse "kit-median reads sign-off's report of the library in [shown [geknee::path build]], not of [shown [file normalize $build]]; give that library's report with -report FILE"
        }
        set report [geknee::check::signoff_report $corner]
        set name [file tail [file dirname $report]]
        if {![file exists [geknee::path signoff $name.toml]]} {
            set configured [lmap file [lsort [glob -nocomplain -directory [geknee::path signoff] *.toml]] {file rootname [file tail $file]}]
            refuse "kit-median: corner $corner has no sign-off configuration (signoff/$name.toml is missing; there is [join $configured {, }])"
        }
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
#
# The library in place is left alone: merge replaces it, and until then the
# record names no library, so the own checks refuse the earlier one.
proc geknee::cli::run_characterise {arguments names arcs corner profile jobs} {
    variable unbuilt
    if {$profile in $unbuilt} {
        refuse [unbuilt_text $profile]
    }
    set cells [resolve_cells $names]
    if {[auto_execok ngspice] eq ""} {
        refuse "ngspice is not on the PATH"
    }
    set cores [cores]
    if {$jobs > $cores} {
        refuse "[setting -j] must be at most the $cores core(s) that this process may use, not $jobs, since each worker runs one ngspice on one thread"
    }
    file mkdir [build_root]
    lock "bin/geknee characterise [join $arguments]"
    geknee::pool::configure -jobs $jobs
    set start [clock milliseconds]
    set origin [provenance [geknee::path] [build_root]]
    say "commit [dict get $origin commit], tree [dict get $origin tree]"
    foreach folder [geknee::pool::sweep] {
        say "removed the run folder [shown $folder], whose process no longer runs"
    }

    # Record the run as going, and drop the cell list of the last completed run
    set out [out_dir $profile $corner]
    set library [library $profile $corner]
    set record [file join $out run.tsv]
    set run [dict create command "bin/geknee characterise [join $arguments]" date [now] \
        commit [dict get $origin commit] tree [dict get $origin tree] jobs $jobs cores $cores \
        pid [pid] state running]
    file mkdir $out
    file delete [file join $out cells.txt]
    write_record $record $run

    say "steps: truth tables, first decks, band decks ($geknee::flow::band_rounds rounds), index search, follow-up decks, centre decks (at most $geknee::flow::centre_rounds rounds, each with promoted rows and columns and a new search), validation on the overlay, pin capacitance"
    say "a batch of decks prints a line as each deck ends, so nothing is printed until its first deck ends"
    open_account
    try {
        characterise $cells $corner $profile $arcs
    } on error {message options} {
        dict set run state failed
        write_record $record $run
        if {[file exists $library]} {
            set lines [split $message \n]
            lset lines 0 "[lindex $lines 0]; the library of an earlier run stays at [shown $library], and the own checks refuse it"
            set message [join $lines \n]
        }
        return -options $options $message
    }
    set stats [geknee::pool::stats]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    say [format "%d ngspice run(s), %d cache hit(s), %.1f s" [dict get $stats runs] [dict get $stats hits] $wall]

    # Give the cost of each phase
    set rows [account_rows $geknee::flow::account $wall [dict get $stats runs] [dict get $stats hits]]
    foreach line [account_lines $rows] {
        say "cost: $line"
    }
    foreach row $rows {
        lassign $row phase decks hits points cpu phase_wall
        dict set run "phase $phase" [format "%d %d %d %.1f %.1f" $decks $hits $points $cpu $phase_wall]
    }
    set counts [arc_counts [geknee::check::run_arcs [file join $out arcs.txt]]]
    dict set run wall_s $wall
    dict set run runs [dict get $stats runs]
    dict set run hits [dict get $stats hits]
    if {[dict get $counts failed]} {
        dict set run state failed
        write_record $record $run
        set kept [expr {[file exists $library] ? "; the library of an earlier run stays at [shown $library], and the own checks refuse it" : ""}]
        puts stderr "geknee: [dict get $counts failed] arc(s) failed to simulate or parse, so no library can be merged ([dict get $counts written] written, [dict get $counts miss] missed)$kept"
        return 1
    }
    write_lines [file join $out cells.txt] $cells
    dict set run state complete
    write_record $record $run
    say "[arc_text $counts]; geknee merge writes the library [shown $library]"
    return 0
}

# Merge the cells of the last completed run into the corner's library
#
# The library is written under a temporary name and takes the library's name only
# once it holds every written arc of the run, so a merge that fails leaves the
# earlier library in place.
proc geknee::cli::run_merge {arguments corner profile} {
    variable unbuilt
    set out [out_dir $profile $corner]
    set list [file join $out cells.txt]
    set record [file join $out run.tsv]
    if {$profile in $unbuilt && ![file exists $record]} {
        refuse [unbuilt_text $profile]
    }
    if {[file isdirectory [build_root]]} {
        lock "bin/geknee merge [join $arguments]"
    }
    set run [last_run $out "merge cannot run"]
    if {![file exists $list]} {
        refuse "merge cannot run: the last run in [shown $out] has no cell list ([file tail $list] is missing); run geknee characterise again"
    }

    # Hold the cell list to the arcs of the run
    set arcs_file [file join $out arcs.txt]
    set arcs [geknee::check::run_arcs $arcs_file]
    set cells [geknee::check::run_cells $list]
    set written [dict create]
    set listed [dict create]
    dict for {key status} $arcs {
        set cell [lindex [split $key /] 0]
        dict incr listed $cell
        if {$status eq "written"} {
            dict lappend written $cell $key
        }
    }
    foreach cell [dict keys $listed] {
        if {$cell ni $cells} {
            refuse "merge cannot run: [shown $list] leaves out $cell, of which [file tail $arcs_file] lists [dict get $listed $cell] arc(s)"
        }
    }
    foreach cell $cells {
        if {![dict exists $listed $cell]} {
            refuse "merge cannot run: [shown $list] names $cell, of which [file tail $arcs_file] lists no arc"
        }
    }

    # Take the per-cell library of each cell with a written arc
    set files {}
    foreach cell $cells {
        if {![dict exists $written $cell]} {
            say "$cell has no written arc, so it is not merged"
            continue
        }
        set file [file join $out cells $cell.lib]
        if {![file exists $file]} {
            refuse "merge cannot run: [shown $file] is missing, while [file tail $arcs_file] lists [llength [dict get $written $cell]] written arc(s) of $cell"
        }
        lappend files $file
    }
    if {[llength $files] == 0} {
        refuse "merge cannot run: no cell of [shown $list] has a written arc"
    }

    # Merge under a temporary name and hold the result to the written arcs
    set target [library $profile $corner]
    set before [cell_count $target]
    set temporary $target.[pid].new
    set wanted [concat {*}[dict values $written]]
    try {
        geknee::liberty::merge $temporary $files \
            "Geknee: bin/geknee merge -corner $corner -profile $profile, [llength $files] cell(s)"
        set merged [dict keys [geknee::check::library_arcs $temporary]]
        set missing [lmap key $wanted {expr {$key in $merged ? [continue] : $key}}]
        set extra [lmap key $merged {expr {$key in $wanted ? [continue] : $key}}]
        if {[llength $missing]} {
            refuse "merge failed: the merged library lacks [llength $missing] of the [llength $wanted] written arc(s) of the run, the first [lindex $missing 0]"
        }
        if {[llength $extra]} {
            refuse "merge failed: the merged library holds [llength $extra] arc(s) that the run did not write, the first [lindex $extra 0]"
        }
    } on error {message options} {
        file delete $temporary
        if {[file exists $target]} {
            append message "; the earlier library stays at [shown $target]"
        }
        return -options $options $message
    }
    file rename -force $temporary $target
    dict set run library [geknee::pool::digest [geknee::pool::slurp_bytes $target]]
    dict set run merged_arcs [llength $merged]
    write_record $record $run

    if {$before eq "none"} {
        set was "there was no library before, and it holds"
    } else {
        set was "the library held $before cell(s) before and holds"
    }
    say "merged [llength $files] cell(s) and [llength $merged] arc(s); $was [cell_count $target] now"
    say "[arc_text [arc_counts $arcs]]; library [shown $target]"
    return 0
}

# Names of the own checks
proc geknee::cli::checks {} {
    return {arcs bands centres gates mapping misses paths unseen}
}

# Run one own check
#
# A check's own error is its verdict and is printed whole, since its lines list the
# failures. An input that is missing before it starts, a record of a run that did
# not complete, a library that the record does not name, or an error of Tcl or the
# system inside it, means that it could not run, which is one line like any other error.
proc geknee::cli::run_check {which corner profile pending} {
    set out [out_dir $profile $corner]
    set library [library $profile $corner]
    set inputs [dict get {
        arcs {arcs.txt library}
        bands {results.tsv arcs.txt cells.txt pending}
        centres {results.tsv arcs.txt cells.txt}
        gates {pending}
        mapping {library}
        misses {misses.txt cells.txt pending}
        paths {library pending}
        unseen {cells.txt arcs.txt library}
    } $which]
    # Read the record first, since a run that failed or stopped leaves its other files half written
    set run ""
    if {$which ne "gates" && [file exists [file join $out run.tsv]]} {
        set run [last_run $out "check $which cannot run"]
    }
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

    # Refuse a missing record, and hold the library to the record
    if {$which ne "gates" && $run eq ""} {
        set run [last_run $out "check $which cannot run"]
    }
    if {"library" in $inputs} {
        held_library $run $library "check $which cannot run"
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
