# Own checks suite

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee
source [file join $root tests cases liberty_cells.tcl]

set scratch [makeDirectory check_scratch]

# Delay and transition planes, which bilinear interpolation reproduces exactly
proc plane {kind slew load} {
    switch -- $kind {
        cell_rise { return [expr {0.05 + 0.2 * $slew + 3.0 * $load}] }
        cell_fall { return [expr {0.04 + 0.1 * $slew + 2.0 * $load}] }
        rise_transition { return [expr {0.02 + 0.05 * $slew + 6.0 * $load}] }
        fall_transition { return [expr {0.01 + 0.04 * $slew + 4.0 * $load}] }
    }
}

# Write a two-arc library on the planes
proc library {file} {
    set index_1 {0.01 0.1 1.5}
    set index_2 {0.0005 0.01 0.1}
    set tables [dict create]
    foreach template {chk_Y_A_nB chk_Y_A_B} {
        set table [dict create index_1 $index_1 index_2 $index_2]
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            dict set table $kind [lmap slew $index_1 {lmap load $index_2 {plane $kind $slew $load}}]
        }
        dict set tables $template $table
    }
    set cell {
        cell sky130_fd_sc_hd__check_1 area 5.0 inputs {A B} outputs Y
        functions {Y "(A&!B) | (!A&B)"} max_capacitance {Y 0.1}
        arcs {
            {output Y pin A when "!B" sdf_cond "B==1'b0" sense positive_unate template chk_Y_A_nB}
            {output Y pin A when "B" sdf_cond "B==1'b1" sense negative_unate template chk_Y_A_B}
        }
    }
    set pincaps {A {capacitance 0.002 rise_capacitance 0.002 fall_capacitance 0.002}
                 B {capacitance 0.002 rise_capacitance 0.002 fall_capacitance 0.002}}
    geknee::liberty::write_cell $file $::header $cell $tables $pincaps
}
set library [file join $scratch chk.lib]
library $library

# Write overlay rows for both arcs, with a planted factor on one value
proc overlay {file planted} {
    set channel [open $file w]
    foreach key {{sky130_fd_sc_hd__check_1/A-Y/!B} {sky130_fd_sc_hd__check_1/A-Y/B}} {
        foreach point {{0.05 0.005} {0.5 0.05}} {
            set values {}
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                set value [plane $kind {*}$point]
                if {[dict exists $planted "$key $point $kind"]} {
                    set value [apply [list v [dict get $planted "$key $point $kind"]] $value]
                }
                lappend values $value
            }
            puts $channel [join [list $key {*}$point {*}$values] \t]
        }
    }
    close $channel
    return $file
}
set rows [file join $scratch overlay.tsv]

test check-1.1 {unseen points pass on exact tables} -body {
    string match "2 arc(s), 4 overlay point(s), worst 0.00%*" [geknee::check::unseen_files $library [overlay $rows {}]]
} -result 1

test check-1.2 {a table value 5.01% from SPICE fails, and 4.99% passes} -body {
    # SPICE = table / (1 + e), so the table lies e of SPICE away
    set over [dict create "sky130_fd_sc_hd__check_1/A-Y/B 0.5 0.05 cell_rise" {expr {$v / 1.0501}}]
    set under [dict create "sky130_fd_sc_hd__check_1/A-Y/B 0.5 0.05 cell_rise" {expr {$v / 1.0499}}]
    list [catch {geknee::check::unseen_files $library [overlay $rows $over]} message] \
        [string match "*A-Y/B cell_rise at 0.5 ns, 0.05 pF*(5.01%)*" $message] \
        [catch {geknee::check::unseen_files $library [overlay $rows $under]}]
} -result {1 1 0}

test check-1.3 {below 40 ps the 2 ps floor governs, just past and just inside} -body {
    # fall_transition at 0.05 ns, 0.005 pF is 32 ps
    set over [dict create "sky130_fd_sc_hd__check_1/A-Y/!B 0.05 0.005 fall_transition" {expr {$v - 0.00201}}]
    set under [dict create "sky130_fd_sc_hd__check_1/A-Y/!B 0.05 0.005 fall_transition" {expr {$v - 0.00199}}]
    list [catch {geknee::check::unseen_files $library [overlay $rows $over]}] \
        [catch {geknee::check::unseen_files $library [overlay $rows $under]}]
} -result {1 0}

test check-1.4 {the worst of two arcs is reported, in both orders} -body {
    set a [dict create "sky130_fd_sc_hd__check_1/A-Y/!B 0.5 0.05 cell_fall" {expr {$v / 1.02}} \
        "sky130_fd_sc_hd__check_1/A-Y/B 0.5 0.05 cell_fall" {expr {$v / 1.01}}]
    set b [dict create "sky130_fd_sc_hd__check_1/A-Y/!B 0.5 0.05 cell_fall" {expr {$v / 1.01}} \
        "sky130_fd_sc_hd__check_1/A-Y/B 0.5 0.05 cell_fall" {expr {$v / 1.02}}]
    list [regexp {worst 2.00% \(\S+/A-Y/!B cell_fall} [geknee::check::unseen_files $library [overlay $rows $a]]] \
        [regexp {worst 2.00% \(\S+/A-Y/B cell_fall} [geknee::check::unseen_files $library [overlay $rows $b]]]
} -result {1 1}

test check-1.5 {missing, garbled and unmatched overlay rows fail} -body {
    set garbled [file join $scratch garbled.tsv]
    set channel [open $garbled w]
    puts $channel "sky130_fd_sc_hd__check_1/A-Y/B\t0.5\t0.05\t0.1\tx\t0.1\t0.1"
    close $channel
    set stranger [file join $scratch stranger.tsv]
    set channel [open $stranger w]
    puts $channel "sky130_fd_sc_hd__check_1/A-Y/C\t0.5\t0.05\t0.1\t0.1\t0.1\t0.1"
    close $channel
    set half [file join $scratch half.tsv]
    set channel [open $half w]
    puts $channel "sky130_fd_sc_hd__check_1/A-Y/B\t0.5\t0.05\t0.2\t0.1\t0.05\t0.03"
    close $channel
    list [catch {geknee::check::unseen_files $library [list [file join $scratch none.tsv]]}] \
        [catch {geknee::check::unseen_files $library [list $garbled]}] \
        [catch {geknee::check::unseen_files $library [list [overlay $rows {}] $stranger]}] \
        [catch {geknee::check::unseen_files $library [list $half]} message] $message \
        [catch {geknee::check::unseen_files [file join $scratch none.lib] [list [overlay $rows {}]]}]
} -result {1 1 1 1 {no overlay points for sky130_fd_sc_hd__check_1/A-Y/!B} 1}

test check-1.6 {the check reads the overlay files of the last run's cells, and no file left from another run} -body {
    set geknee::flow::build [file join $scratch build]
    set out [geknee::flow::out_dir ci tt_025C_1v80]
    file mkdir [file join $out overlay]
    file copy -force $library [geknee::flow::library ci tt_025C_1v80]
    overlay [file join $out overlay sky130_fd_sc_hd__check_1.tsv] {}
    set channel [open [file join $out overlay sky130_fd_sc_hd__clkinv_8.tsv] w]
    puts $channel "sky130_fd_sc_hd__clkinv_8/A-Y\t0.5\t0.05\t0.1\t0.1\t0.1\t0.1"
    close $channel
    set channel [open [file join $out cells.txt] w]
    puts $channel sky130_fd_sc_hd__check_1
    close $channel
    set passed [geknee::check::unseen ci tt_025C_1v80 ""]
    file delete [file join $out cells.txt]
    set missing [catch {geknee::check::unseen ci tt_025C_1v80 ""} message]
    set geknee::flow::build ""
    list [string match "2 arc(s), 4 overlay point(s)*" $passed] $missing [string match "*cells.txt is missing" $message]
} -result {1 1 1}

test check-1.7 {a garbled cell list fails the unseen check} -body {
    set geknee::flow::build [file join $scratch build]
    set out [geknee::flow::out_dir ci tt_025C_1v80]
    set channel [open [file join $out cells.txt] w]
    puts $channel "sky130_fd_sc_hd__check_1 sky130_fd_sc_hd__clkinv_8"
    close $channel
    set failed [catch {geknee::check::unseen ci tt_025C_1v80 ""} message]
    file delete [file join $out cells.txt]
    set geknee::flow::build ""
    list $failed [string match "*cells.txt: unreadable line *" $message]
} -result {1 1}

# Write a misses file and a pending list
proc write {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}
set misses [file join $scratch misses.txt]
set pending [file join $scratch pending]
set run_cells [write [file join $scratch cells.txt] "sky130_fd_sc_hd__fa_1\nsky130_fd_sc_hd__clkinv_8\n"]
set miss "sky130_fd_sc_hd__fa_1/A-SUM/!B&CIN\t7.12% (3.40 ps) at 0.0895447 ns, 0.0160169 pF on cell_rise\n"
set row "misses:ci:tt_025C_1v80:sky130_fd_sc_hd__fa_1/A-SUM/!B&CIN  worst 7.12% (3.40 ps) at 0.0895447 ns, 0.0160169 pF on cell_rise; bound 5.0% or 2 ps\n"

test check-2.1 {a miss on the list with its error passes} -body {
    geknee::check::misses_files [write $misses $miss] $run_cells [write $pending "# Open items\n$row"] ci tt_025C_1v80
} -result {1 miss(es) of ci at tt_025C_1v80 in a run of 2 cell(s), each on the list; 0 row(s) of other cells left out}

test check-2.2 {a miss that is not on the list fails and is named} -body {
    list [catch {geknee::check::misses_files [write $misses $miss] $run_cells [write $pending "# Open items\n"] ci tt_025C_1v80} message] $message
} -match glob -result {1 {misses:ci:tt_025C_1v80:sky130_fd_sc_hd__fa_1/A-SUM/!B&CIN (7.12%) is not on *}}

test check-2.3 {a row with another error, a row without a miss, and another profile's row} -body {
    list [catch {geknee::check::misses_files [write $misses $miss] $run_cells [write $pending [string map {7.12% 6.90%} $row]] ci tt_025C_1v80}] \
        [catch {geknee::check::misses_files [write $misses ""] $run_cells [write $pending $row] ci tt_025C_1v80}] \
        [geknee::check::misses_files [write $misses ""] $run_cells [write $pending [string map {misses:ci: misses:study:} $row]] ci tt_025C_1v80]
} -result {1 1 {0 miss(es) of ci at tt_025C_1v80 in a run of 2 cell(s), each on the list; 0 row(s) of other cells left out}}

test check-2.4 {a missing or garbled misses file fails} -body {
    list [catch {geknee::check::misses_files [file join $scratch none.txt] $run_cells [write $pending ""] ci tt_025C_1v80}] \
        [catch {geknee::check::misses_files [write $misses "sky130_fd_sc_hd__fa_1/A-SUM/!B&CIN worst\n"] $run_cells [write $pending ""] ci tt_025C_1v80}]
} -result {1 1}

test check-2.5 {a row's error is compared as a number, not found as text} -body {
    lmap text {"worst 17.12% (3.40 ps)" "worst 7.120% (3.40 ps)" "worst 7.13% (3.40 ps)" "bound 5.0%, worst 7.12%" "worst 7.12 percent"} {
        list [catch {geknee::check::misses_files [write $misses $miss] $run_cells \
            [write $pending "misses:ci:tt_025C_1v80:sky130_fd_sc_hd__fa_1/A-SUM/!B&CIN  $text\n"] ci tt_025C_1v80} message] \
            [regsub {^row \S+ } $message ""]
    }
} -result {{1 {gives 17.12%, but the run measured 7.12%}} {0 {1 miss(es) of ci at tt_025C_1v80 in a run of 2 cell(s), each on the list; 0 row(s) of other cells left out}} {1 {gives 7.13%, but the run measured 7.12%}} {1 {gives 5.0%, but the run measured 7.12%}} {1 {gives no error in percent}}}

test check-2.6 {a misses file with a garbled error fails} -body {
    catch {geknee::check::misses_files [write $misses "sky130_fd_sc_hd__fa_1/A-SUM/!B&CIN\t7.1.2% (3.40 ps)\n"] $run_cells [write $pending $row] ci tt_025C_1v80} message
    set message
} -match glob -result {*unreadable line*}

# Rows of another cell, as a run of fa_1 alone finds them on the list
set other_rows "misses:ci:tt_025C_1v80:sky130_fd_sc_hd__a2111oi_1/D1-Y/!A1&!A2&!B1&!C1  5.01% (2.01 ps) at 1.09669 ns, 0.00181842 pF on cell_fall\nmisses:ci:tt_025C_1v80:sky130_fd_sc_hd__clkinv_16/A-Y  6.20% (2.50 ps) at 0.5 ns, 0.05 pF on cell_rise\n"
set stale_row "misses:ci:tt_025C_1v80:sky130_fd_sc_hd__fa_1/B-SUM/A&!CIN  5.30% (2.10 ps) at 0.5 ns, 0.05 pF on cell_rise\n"

test check-2.7 {rows of cells outside the run are left out and counted, before or after the run's row} -body {
    set cells [write [file join $scratch cells_fa.txt] "sky130_fd_sc_hd__clkinv_1\nsky130_fd_sc_hd__fa_1\n"]
    list [geknee::check::misses_files [write $misses $miss] $cells [write $pending $other_rows$row] ci tt_025C_1v80] \
        [geknee::check::misses_files [write $misses $miss] $cells [write $pending $row$other_rows] ci tt_025C_1v80]
} -result [lrepeat 2 {1 miss(es) of ci at tt_025C_1v80 in a run of 2 cell(s), each on the list; 2 row(s) of other cells left out}]

test check-2.8 {a row of a run cell without a miss still fails beside rows of other cells, in either order} -body {
    set outcome {}
    foreach text [list $other_rows$row$stale_row $stale_row$row$other_rows] {
        lappend outcome [catch {geknee::check::misses_files [write $misses $miss] $run_cells [write $pending $text] ci tt_025C_1v80} message] $message
    }
    set outcome
} -result [lrepeat 2 1 {row misses:ci:tt_025C_1v80:sky130_fd_sc_hd__fa_1/B-SUM/A&!CIN stands, but the run measured no error in percent for that arc}]

test check-2.9 {a miss of a cell that the run's list does not name fails, and so does a row that names no arc} -body {
    set cells [write [file join $scratch cells_inv.txt] "sky130_fd_sc_hd__clkinv_8\n"]
    list [catch {geknee::check::misses_files [write $misses $miss] $cells [write $pending $row] ci tt_025C_1v80} message] $message \
        [catch {geknee::check::misses_files [write $misses $miss] $run_cells \
            [write $pending "$row[string map {fa_1/A-SUM/!B&CIN fa_1} $row]"] ci tt_025C_1v80} message] $message
} -result {1 {the run measured sky130_fd_sc_hd__fa_1/A-SUM/!B&CIN, but its cell list does not name sky130_fd_sc_hd__fa_1} 1 {row misses:ci:tt_025C_1v80:sky130_fd_sc_hd__fa_1 names no arc (CELL/PIN-OUTPUT)}}

test check-2.10 {a missing, empty or garbled cell list fails} -body {
    set cells [file join $scratch cells_garbled.txt]
    set outcome [list [catch {geknee::check::misses_files [write $misses $miss] [file join $scratch none.txt] [write $pending $row] ci tt_025C_1v80} message] \
        [string match "*none.txt is missing" $message]]
    foreach text {"" "\n\n" "sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__clkinv_8\n" "sky130_fd_sc_hd__fa_1\tdone\n"
                  "sky130_fd_sc_hd__fa_1\nsky130_fd_sc_hd__fa_1\n" "sky130_fd_sc_hd__fa_1/A-SUM\n"} {
        lappend outcome [catch {geknee::check::misses_files [write $misses $miss] [write $cells $text] [write $pending $row] ci tt_025C_1v80} message] \
            [regsub {^\S+cells_garbled.txt:? } $message ""]
    }
    set outcome
} -result {1 1 1 {names no cell} 1 {names no cell} 1 {unreadable line 'sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__clkinv_8' (one cell name a line)} 1 {unreadable line 'sky130_fd_sc_hd__fa_1	done' (one cell name a line)} 1 {names sky130_fd_sc_hd__fa_1 twice} 1 {unreadable line 'sky130_fd_sc_hd__fa_1/A-SUM' (one cell name a line)}}

test check-2.11 {the check reads the cell list of the run folder, and fails without it} -body {
    set geknee::flow::build [file join $scratch build_misses]
    set out [geknee::flow::out_dir ci tt_025C_1v80]
    file mkdir $out
    write [file join $out misses.txt] $miss
    write [file join $out cells.txt] "sky130_fd_sc_hd__fa_1\n"
    set passed [geknee::check::misses ci tt_025C_1v80 [write $pending $other_rows$row]]
    file delete [file join $out cells.txt]
    set missing [catch {geknee::check::misses ci tt_025C_1v80 $pending} message]
    set geknee::flow::build ""
    list $passed $missing [string match "*/build_misses/ci/lib/tt_025C_1v80/cells.txt is missing" $message]
} -result {{1 miss(es) of ci at tt_025C_1v80 in a run of 1 cell(s), each on the list; 2 row(s) of other cells left out} 1 1}

# Write a results file with one short arc and one covered arc
set results [file join $scratch results.tsv]
set columns "key\ttemplate\tstage\tentries\tworst_pct\tmedian_pct\tshipped_worst_pct\tshipped_median_pct\tregion_ns\tshort_bands\tknee_loads\n"
set short_row "sky130_fd_sc_hd__clkinv_8/A-Y\tt1\tsingle\t9x10\t3.33\t0.5\t4.0\t1.0\t0.01-0.6\t8\t0\n"
set covered_row "sky130_fd_sc_hd__fa_1/A-COUT/!B&CIN\tt2\tmulti\t6x5\t2.56\t0.5\t4.0\t1.0\t0.06-1.5\t0\t12\n"
set band_row "bands:ci:tt_025C_1v80:sky130_fd_sc_hd__clkinv_8/A-Y  8 of 12 loads keep a short band after two band decks\n"

test check-5.1 {an arc with short bands passes when listed with its count, and fails when not} -body {
    write $results $columns$short_row$covered_row
    list [geknee::check::bands_files $results $run_cells [write $pending "# Open items\n$band_row"] ci tt_025C_1v80] \
        [catch {geknee::check::bands_files $results $run_cells [write $pending "# Open items\n"] ci tt_025C_1v80} message] $message
} -match glob -result {{2 arc(s) of ci at tt_025C_1v80 in a run of 2 cell(s), 1 with a short band, each on the list; 0 row(s) of other cells left out} 1 {bands:ci:tt_025C_1v80:sky130_fd_sc_hd__clkinv_8/A-Y (8 load(s)) is not on *}}

test check-5.2 {a row's count is compared as a number, and a row without a short band fails} -body {
    write $results $columns$short_row$covered_row
    set outcome {}
    foreach text {"18 of 12 loads" "7 of 12 loads" "08 of 12 loads" "eight loads"} {
        lappend outcome [catch {geknee::check::bands_files $results $run_cells \
            [write $pending "bands:ci:tt_025C_1v80:sky130_fd_sc_hd__clkinv_8/A-Y  $text\n"] ci tt_025C_1v80} message] \
            [regsub {^row \S+ } $message ""]
    }
    lappend outcome [catch {geknee::check::bands_files $results $run_cells [write $pending \
        "$band_row[string map {clkinv_8/A-Y fa_1/A-COUT/!B&CIN} $band_row]"] ci tt_025C_1v80} message] [regsub {^row \S+ } $message ""]
    lappend outcome [geknee::check::bands_files $results $run_cells [write $pending "$band_row[string map {bands:ci: bands:study:} $band_row]"] ci tt_025C_1v80]
} -result {1 {gives 18 load(s), but the run measured 8 load(s)} 1 {gives 7 load(s), but the run measured 8 load(s)} 0 {2 arc(s) of ci at tt_025C_1v80 in a run of 2 cell(s), 1 with a short band, each on the list; 0 row(s) of other cells left out} 1 {gives no count of loads with a short band} 1 {stands, but the run measured no count of loads with a short band for that arc} {2 arc(s) of ci at tt_025C_1v80 in a run of 2 cell(s), 1 with a short band, each on the list; 0 row(s) of other cells left out}}

test check-5.3 {a missing, garbled or empty results file fails} -body {
    write $pending $band_row
    lmap text [list "" $columns [string map {short_bands shortbands} $columns$short_row] \
                   $columns[string map {\t8\t \teight\t} $short_row] $columns[string map {\t8\t \t} $short_row]] {
        list [catch {geknee::check::bands_files [write $results $text] $run_cells $pending ci tt_025C_1v80} message] \
            [regsub {^\S+results.tsv:? } $message ""]
    }
} -result {{1 {is empty}} {1 {holds no arc}} {1 {the header has no short_bands column}} {1 {short_bands of sky130_fd_sc_hd__clkinv_8/A-Y is 'eight', not a whole number}} {1 {unreadable line 'sky130_fd_sc_hd__clkinv_8/A-Y	t1	single	9x10	3.33	0.5	4.0	1.0	0.01-0.6	0'}}}

test check-5.4 {a results file that is missing fails} -body {
    catch {geknee::check::bands_files [file join $scratch none.tsv] $run_cells $pending ci tt_025C_1v80} message
    set message
} -match glob -result {*none.tsv is missing}

test check-5.5 {band rows of other cells are left out, and a row of a run cell without a short band fails, in either order} -body {
    write $results $columns$short_row$covered_row
    set other "bands:ci:tt_025C_1v80:sky130_fd_sc_hd__o311ai_2/A1-Y/!A2&!A3&B1&C1  5 of 12 loads keep a short band\n"
    set stale [string map {clkinv_8/A-Y fa_1/A-COUT/!B&CIN} $band_row]
    set outcome {}
    foreach text [list $other$band_row $band_row$other] {
        lappend outcome [geknee::check::bands_files $results $run_cells [write $pending $text] ci tt_025C_1v80]
    }
    foreach text [list $other$band_row$stale $stale$band_row$other] {
        lappend outcome [catch {geknee::check::bands_files $results $run_cells [write $pending $text] ci tt_025C_1v80} message] $message
    }
    set outcome
} -result [concat [lrepeat 2 {2 arc(s) of ci at tt_025C_1v80 in a run of 2 cell(s), 1 with a short band, each on the list; 1 row(s) of other cells left out}] \
    [lrepeat 2 1 {row bands:ci:tt_025C_1v80:sky130_fd_sc_hd__fa_1/A-COUT/!B&CIN stands, but the run measured no count of loads with a short band for that arc}]]

test check-5.6 {an arc of a cell that the run's list does not name, and a missing or garbled cell list, fail the bands check} -body {
    write $results $columns$short_row$covered_row
    write $pending $band_row
    list [catch {geknee::check::bands_files $results [write [file join $scratch cells_fa.txt] "sky130_fd_sc_hd__fa_1\n"] $pending ci tt_025C_1v80} message] $message \
        [catch {geknee::check::bands_files $results [file join $scratch none.txt] $pending ci tt_025C_1v80} message] [string match "*none.txt is missing" $message] \
        [catch {geknee::check::bands_files $results [write [file join $scratch cells_garbled.txt] "sky130_fd_sc_hd__fa_1 x\n"] $pending ci tt_025C_1v80} message] \
        [string match "*unreadable line*" $message]
} -result {1 {the run measured sky130_fd_sc_hd__clkinv_8/A-Y, but its cell list does not name sky130_fd_sc_hd__clkinv_8} 1 1 1 1}

test check-5.7 {the bands check reads the cell list of the run folder, and fails without it} -body {
    set geknee::flow::build [file join $scratch build_bands]
    set out [geknee::flow::out_dir ci tt_025C_1v80]
    file mkdir $out
    write [file join $out results.tsv] $columns$short_row$covered_row
    write [file join $out cells.txt] "sky130_fd_sc_hd__clkinv_8\nsky130_fd_sc_hd__fa_1\n"
    set passed [geknee::check::bands ci tt_025C_1v80 [write $pending $band_row]]
    file delete [file join $out cells.txt]
    set missing [catch {geknee::check::bands ci tt_025C_1v80 $pending} message]
    set geknee::flow::build ""
    list $passed $missing [string match "*/build_bands/ci/lib/tt_025C_1v80/cells.txt is missing" $message]
} -result {{2 arc(s) of ci at tt_025C_1v80 in a run of 2 cell(s), 1 with a short band, each on the list; 0 row(s) of other cells left out} 1 1}

# Write runs with the centre columns: two written arcs, a missed one and a failed one
set centre_header [join {key template stage entries worst_pct median_pct shipped_worst_pct shipped_median_pct region_ns
    short_bands knee_loads first_entries centres centre_decks centres_moved centre_worst_pct centre_met} \t]\n
set inverter_key sky130_fd_sc_hd__clkinv_8/A-Y
set carry_key {sky130_fd_sc_hd__fa_1/A-COUT/!B&CIN}
set sum_key {sky130_fd_sc_hd__fa_1/CIN-SUM/A&B}
set failed_key {sky130_fd_sc_hd__fa_1/B-SUM/A&!CIN}
set centre_rows [dict create \
    $inverter_key {8x9 86 2 1 3.12 1} \
    $carry_key {5x5 24 3 0 3.87 1} \
    $sum_key {6x6 25 3 2 4.62 0}]
set centre_arcs "$inverter_key\twritten\n$carry_key\twritten\n$sum_key\tmiss\n$failed_key\tfailed\n"
set centre_arcs_file [file join $scratch centre_arcs.txt]
set centre_pass "2 written arc(s) in a run of 2 cell(s) met the aim at every centre of their last centre deck, after 5 centre deck(s) for them with 2 needing a second and 1 a third, 110 centre(s) simulated and 1 moved off the overlay, worst 3.87% ($carry_key); 0 row(s) of other cells left out"

# Change centre columns of one row by name
proc edited {rows key args} {
    set names {first_entries centres centre_decks centres_moved centre_worst_pct centre_met}
    set fields [dict get $rows $key]
    foreach {column value} $args {
        lset fields [lsearch -exact $names $column] $value
    }
    dict set rows $key $fields
    return $rows
}

# Write the results rows in their order and run the check; returns the status and the message
proc centres_check {rows {arcs ""} {header ""}} {
    if {$arcs eq ""} {
        set arcs $::centre_arcs
    }
    if {$header eq ""} {
        set header $::centre_header
    }
    set text $header
    dict for {key fields} $rows {
        append text [join [list $key t1 single 9x10 3.33 1.30 - - 0.01-0.6 0 0 {*}$fields] \t]\n
    }
    write $::results $text
    write $::centre_arcs_file $arcs
    set status [catch {geknee::check::centres_files $::results $::centre_arcs_file $::run_cells} message]
    list $status [string map [list $::scratch SCRATCH] $message]
}

test check-7.1 {written arcs that met the aim at their centres pass, beside a missed and a failed arc} -body {
    centres_check $centre_rows
} -result [list 0 $centre_pass]

test check-7.2 {a written arc whose last centre deck missed the aim fails and is named} -body {
    centres_check [edited $centre_rows $carry_key centre_worst_pct 4.12 centre_met 0]
} -result {1 {sky130_fd_sc_hd__fa_1/A-COUT/!B&CIN was written, but its last centre deck missed the aim at a centre (4.12%)}}

test check-7.3 {a missed arc passes with met 0, met 1 or no centre deck} -body {
    lmap edit {{centre_met 0} {centre_worst_pct 3.50 centre_met 1} {centres 0 centre_decks 0 centres_moved 0 centre_worst_pct - centre_met -}} {
        centres_check [edited $centre_rows $sum_key {*}$edit]
    }
} -result [lrepeat 3 [list 0 $centre_pass]]

test check-7.4 {met 1 beside a worst centre error of 4.00% passes, and beside 4.01% fails} -body {
    list [lindex [centres_check [edited $centre_rows $carry_key centre_worst_pct 4.00]] 0] \
        [centres_check [edited $centre_rows $carry_key centre_worst_pct 4.01]]
} -result {0 {1 {sky130_fd_sc_hd__fa_1/A-COUT/!B&CIN gives centre_met 1 beside a worst centre error of 4.01%, over the aim of 4.0%}}}

test check-7.5 {a written arc with no centre deck or four fails, and so does four on a missed arc} -body {
    list [centres_check [edited $centre_rows $inverter_key centres 0 centre_decks 0 centres_moved 0 centre_worst_pct - centre_met -]] \
        [centres_check [edited $centre_rows $carry_key centre_decks 4]] \
        [centres_check [edited $centre_rows $sum_key centre_decks 4]]
} -result {{1 {sky130_fd_sc_hd__clkinv_8/A-Y was written, but ran no centre deck}} {1 {SCRATCH/results.tsv: centre_decks of sky130_fd_sc_hd__fa_1/A-COUT/!B&CIN is 4, over the limit of 3}} {1 {SCRATCH/results.tsv: centre_decks of sky130_fd_sc_hd__fa_1/CIN-SUM/A&B is 4, over the limit of 3}}}

test check-7.6 {a dash beside centre decks, or a figure without one, fails} -body {
    list [centres_check [edited $centre_rows $carry_key centre_met -]] \
        [centres_check [edited $centre_rows $carry_key centre_worst_pct -]] \
        [centres_check [edited $centre_rows $sum_key centre_decks 0]] \
        [centres_check [edited $centre_rows $sum_key centre_decks 0 centre_worst_pct -]]
} -result {{1 {SCRATCH/results.tsv: centre_met of sky130_fd_sc_hd__fa_1/A-COUT/!B&CIN is '-' after 3 centre deck(s)}} {1 {SCRATCH/results.tsv: centre_worst_pct of sky130_fd_sc_hd__fa_1/A-COUT/!B&CIN is '-' after 3 centre deck(s)}} {1 {SCRATCH/results.tsv: centre_worst_pct of sky130_fd_sc_hd__fa_1/CIN-SUM/A&B is '4.62' after 0 centre deck(s)}} {1 {SCRATCH/results.tsv: centre_met of sky130_fd_sc_hd__fa_1/CIN-SUM/A&B is '0' after 0 centre deck(s)}}}

test check-7.7 {each missing column fails} -body {
    lmap column {key first_entries centres centre_decks centres_moved centre_worst_pct centre_met} {
        set names [split [string trimright $centre_header \n] \t]
        lset names [lsearch -exact $names $column] other
        centres_check $centre_rows "" [join $names \t]\n
    }
} -result {{1 {SCRATCH/results.tsv: the header has no key column}} {1 {SCRATCH/results.tsv: the header has no first_entries column}} {1 {SCRATCH/results.tsv: the header has no centres column}} {1 {SCRATCH/results.tsv: the header has no centre_decks column}} {1 {SCRATCH/results.tsv: the header has no centres_moved column}} {1 {SCRATCH/results.tsv: the header has no centre_worst_pct column}} {1 {SCRATCH/results.tsv: the header has no centre_met column}}}

test check-7.8 {a garbled value in any centre column of any row fails} -body {
    set outcome {}
    foreach {column value} {first_entries 6x first_entries 1x6 first_entries 6x6x6 centres many centres -1 centres 2.0
                            centres "" centre_decks two centre_decks 1.0 centres_moved x centres_moved +1
                            centre_worst_pct 4.6 centre_worst_pct 4.620 centre_worst_pct 4.62% centre_worst_pct -4.62
                            centre_met yes centre_met 2 centre_met ""} {
        lassign [centres_check [edited $centre_rows $sum_key $column $value]] status message
        lappend outcome [list $status [string match "SCRATCH/results.tsv: $column of $sum_key *" $message]]
    }
    lsort -unique $outcome
} -result {{1 1}}

test check-7.9 {a missing or empty results, arc or cell file fails} -body {
    set outcome {}
    set files [dict create results $results arcs $centre_arcs_file cells $run_cells]
    dict for {which file} $files {
        centres_check $centre_rows
        file delete $file
        lappend outcome [catch {geknee::check::centres_files $results $centre_arcs_file $run_cells} message] \
            [string map [list $scratch SCRATCH] $message]
        centres_check $centre_rows
        write $file ""
        lappend outcome [catch {geknee::check::centres_files $results $centre_arcs_file $run_cells} message] \
            [string map [list $scratch SCRATCH] $message]
    }
    write $run_cells "sky130_fd_sc_hd__fa_1\nsky130_fd_sc_hd__clkinv_8\n"
    lappend outcome {*}[centres_check {}]
} -result {1 {SCRATCH/results.tsv is missing} 1 {SCRATCH/results.tsv is empty} 1 {SCRATCH/centre_arcs.txt is missing} 1 {SCRATCH/centre_arcs.txt names no arc} 1 {SCRATCH/cells.txt is missing} 1 {SCRATCH/cells.txt names no cell} 1 {SCRATCH/results.tsv holds no arc}}

test check-7.10 {a written arc without a row fails, and every problem is listed} -body {
    list [centres_check [dict remove $centre_rows $inverter_key]] \
        [centres_check [edited [dict remove $centre_rows $inverter_key] $carry_key centre_worst_pct 4.12 centre_met 0]]
} -result {{1 {sky130_fd_sc_hd__clkinv_8/A-Y was written, but SCRATCH/results.tsv has no row for it}} {1 {sky130_fd_sc_hd__fa_1/A-COUT/!B&CIN was written, but its last centre deck missed the aim at a centre (4.12%)
sky130_fd_sc_hd__clkinv_8/A-Y was written, but SCRATCH/results.tsv has no row for it}}}

test check-7.11 {a row of another cell is left out and counted, before or after the run's rows, but not when garbled} -body {
    set other_key sky130_fd_sc_hd__nand2_1/A-Y
    set other [dict create $other_key {5x4 12 2 0 4.50 0}]
    list [centres_check [dict merge $other $centre_rows] "$centre_arcs$other_key\twritten\n"] \
        [centres_check [dict merge $centre_rows $other]] \
        [centres_check [dict merge $centre_rows [edited $other $other_key centre_met maybe]]]
} -result [list [list 0 [string map {{0 row(s)} {1 row(s)}} $centre_pass]] [list 0 [string map {{0 row(s)} {1 row(s)}} $centre_pass]] \
    {1 {SCRATCH/results.tsv: centre_met of sky130_fd_sc_hd__nand2_1/A-Y is 'maybe', not 0, 1 or -}}]

test check-7.12 {the worst centre error names its arc, for either arc and in either row order} -body {
    set outcome {}
    foreach {inverter carry} {3.12 3.87 3.87 3.12} {
        set rows [edited [edited $centre_rows $inverter_key centre_worst_pct $inverter] $carry_key centre_worst_pct $carry]
        foreach order [list $rows [dict merge [dict create $carry_key {}] $rows]] {
            regexp {worst (\S+) \((\S+)\)} [lindex [centres_check $order] 1] -> percent key
            lappend outcome [list $percent $key]
        }
    }
    set outcome
} -result {{3.87% sky130_fd_sc_hd__fa_1/A-COUT/!B&CIN} {3.87% sky130_fd_sc_hd__fa_1/A-COUT/!B&CIN} {3.87% sky130_fd_sc_hd__clkinv_8/A-Y} {3.87% sky130_fd_sc_hd__clkinv_8/A-Y}}

test check-7.13 {unreadable lines, repeated arcs and rows without a written or missed status fail} -body {
    set short "$centre_header$inverter_key\tt1\tsingle\t9x10\t3.33\t1.30\t-\t-\t0.01-0.6\t0\t0\t8x9\t86\t2\t1\t3.12\n"
    set outcome [list [catch {geknee::check::centres_files [write $results $short] $centre_arcs_file $run_cells} message] \
        [string match "*results.tsv: unreadable line '*'" $message]]
    foreach arcs [list "$centre_arcs$inverter_key written\n" "$centre_arcs$inverter_key\tdone\n" "$centre_arcs$inverter_key\tmiss\n"] {
        lappend outcome {*}[centres_check $centre_rows $arcs]
    }
    lappend outcome {*}[centres_check [dict merge $centre_rows [dict create $failed_key {6x6 25 1 0 2.00 1}]]]
    lappend outcome {*}[centres_check $centre_rows [string map [list "$sum_key\tmiss\n" ""] $centre_arcs]]
    write $results "$centre_header[join [list $inverter_key t1 single 9x10 3.33 1.30 - - 0.01-0.6 0 0 8x9 86 2 1 3.12 1] \t]\n"
    set text [geknee::pool::slurp $results]
    write $results $text[lindex [split $text \n] 1]\n
    write $centre_arcs_file $centre_arcs
    lappend outcome [catch {geknee::check::centres_files $results $centre_arcs_file $run_cells} message] \
        [string map [list $scratch SCRATCH] $message]
} -result {1 1 1 {SCRATCH/centre_arcs.txt: unreadable line 'sky130_fd_sc_hd__clkinv_8/A-Y written'} 1 {SCRATCH/centre_arcs.txt: unreadable line 'sky130_fd_sc_hd__clkinv_8/A-Y	done'} 1 {SCRATCH/centre_arcs.txt names sky130_fd_sc_hd__clkinv_8/A-Y twice} 1 {SCRATCH/results.tsv holds sky130_fd_sc_hd__fa_1/B-SUM/A&!CIN, which SCRATCH/centre_arcs.txt gives as neither written nor missed} 1 {SCRATCH/results.tsv holds sky130_fd_sc_hd__fa_1/CIN-SUM/A&B, which SCRATCH/centre_arcs.txt gives as neither written nor missed} 1 {SCRATCH/results.tsv holds sky130_fd_sc_hd__clkinv_8/A-Y twice}}

test check-7.14 {a run with no written arc of its cells fails} -body {
    centres_check [dict create $sum_key {6x6 25 3 2 4.62 0}] "$sum_key\tmiss\n$failed_key\tfailed\n"
} -result {1 {SCRATCH/centre_arcs.txt names no written arc of the run's cells, so no centre was judged}}

test check-7.15 {the centres check reads the run folder, and fails without its cell list} -body {
    set geknee::flow::build [file join $scratch build_centres]
    set out [geknee::flow::out_dir ci tt_025C_1v80]
    file mkdir $out
    centres_check $centre_rows
    file copy -force $results [file join $out results.tsv]
    file copy -force $centre_arcs_file [file join $out arcs.txt]
    write [file join $out cells.txt] "sky130_fd_sc_hd__clkinv_8\nsky130_fd_sc_hd__fa_1\n"
    set passed [geknee::check::centres ci tt_025C_1v80 $pending]
    file delete [file join $out cells.txt]
    set missing [catch {geknee::check::centres ci tt_025C_1v80 $pending} message]
    set geknee::flow::build ""
    list [expr {$passed eq $centre_pass}] $missing [string match "*/build_centres/ci/lib/tt_025C_1v80/cells.txt is missing" $message]
} -result {1 1 1}

set arcs [file join $scratch arcs.txt]

test check-3.1 {every written arc is in the library, and nothing else is} -body {
    geknee::check::arcs_files [write $arcs "sky130_fd_sc_hd__check_1/A-Y/!B\twritten\nsky130_fd_sc_hd__check_1/A-Y/B\twritten\nsky130_fd_sc_hd__check_1/B-Y/A\tmiss\n"] $library
} -result {2 arc(s) written and 1 missed}

test check-3.2 {a failed arc, a written arc that is absent and an unlisted arc in the library all fail} -body {
    list [catch {geknee::check::arcs_files [write $arcs "sky130_fd_sc_hd__check_1/A-Y/!B\twritten\nsky130_fd_sc_hd__check_1/A-Y/B\tfailed\n"] $library} message] \
        [string match "*A-Y/B failed to simulate or parse*" $message] \
        [catch {geknee::check::arcs_files [write $arcs "sky130_fd_sc_hd__check_1/A-Y/!B\twritten\nsky130_fd_sc_hd__check_1/A-Y/B\twritten\nsky130_fd_sc_hd__check_1/B-Y/A\twritten\n"] $library}] \
        [catch {geknee::check::arcs_files [write $arcs "sky130_fd_sc_hd__check_1/A-Y/!B\twritten\n"] $library}]
} -result {1 1 1 1}

test check-3.3 {a missing or garbled arc list fails} -body {
    list [catch {geknee::check::arcs_files [file join $scratch none.txt] $library}] \
        [catch {geknee::check::arcs_files [write $arcs "sky130_fd_sc_hd__check_1/A-Y/!B\tdone\n"] $library}] \
        [catch {geknee::check::arcs_files [write $arcs "sky130_fd_sc_hd__check_1/A-Y/!B\n"] $library}]
} -result {1 1 1}

# Accuracy gates off the list

set ordinary {# Open items
hd_tt_025C:liberty:sky130_fd_sc_hd__mux2i_4/tt/present  left out, because it pushed the kit median over 25%
misses:ci:tt_025C_1v80:sky130_fd_sc_hd__fa_1/A-SUM/!B&CIN  worst 7.12% (3.40 ps); bound 5.0% or 2 ps
tests:pool-2.6  a listed miss
geknee:study  not built yet
}

test check-4.1 {a list without a gate row passes and counts its rows} -body {
    geknee::check::gates_file [write $pending $ordinary]
} -match glob -result {4 row(s) on *, none for an accuracy gate (reference, arc, unseen, overlay, timedpath, path, kitmedian, median)}

test check-4.2 {a row for an accuracy gate fails and is named, however it is spelled} -body {
    lmap key {geknee:timed-paths geknee:unseen geknee:kit_median hd_tt_025C:reference
              hd_tt_025C:reference:kit_median_error_tt_plain_pct hd_tt_025C:arcs:sky130_fd_sc_hd__fa_1
              geknee:Timed-Paths-first geknee:unseen_points geknee:paths geknee:timed-path geknee:timedpaths
              geknee:kitmedian geknee:median geknee:overlay geknee:unseen.points geknee:kit-median/tt
              hd_tt_025C:reference/tt hd_tt_025C:arcs/tt geknee:timed‑paths geknee:misc:timed-paths} {
        list [catch {geknee::check::gates_file [write $pending "$ordinary$key  not met yet\n"]} message] \
            [string match "row $key stands for the accuracy gate *" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test check-4.3 {keys just short of a gate word pass} -body {
    lmap key {geknee:unsee geknee:media geknee:overla geknee:pat geknee:timed hd_tt_025C:referenc
              geknee:kit geknee:ar geknee:mapping} {
        catch {geknee::check::gates_file [write $pending "$key  not met yet\n"]}
    }
} -result {0 0 0 0 0 0 0 0 0}

test check-4.4 {two gate rows are both named, in either order} -body {
    set first [catch {geknee::check::gates_file [write $pending "geknee:unseen  a\ngeknee:timed-paths  b\n"]} one]
    set second [catch {geknee::check::gates_file [write $pending "geknee:timed-paths  b\ngeknee:unseen  a\n"]} two]
    list $first $second [llength [split $one \n]] [llength [split $two \n]] \
        [string match "*geknee:unseen*" $one] [string match "*geknee:timed-paths*" $two]
} -result {1 1 2 2 1 1}

test check-4.5 {a missing list, a row without a reason and malformed keys fail} -body {
    set results [list [catch {geknee::check::gates_file [file join $scratch none]}] \
        [catch {geknee::check::gates_file [write $pending "geknee:timed-paths\n"]} message] $message]
    foreach key {geknee geknee: geknee::timed-paths misses:timed-paths misses:ci:tt_025C_1v80:kit-median
                 tests:pool-2.1x tests:pool tests:pool- tests:-2.1 tests:pool--2.1 tests:pool-2..1 tests:pool-2.1.
                 tests:Pool-2.1 tests:pool-2.1/x tests:pool:2.1 tests:first-set-1.1 tests:nokit-1.1} {
        lappend results [catch {geknee::check::gates_file [write $pending "$key  not met yet\n"]} message] \
            [string match "*: key '$key' is not *" $message]
    }
    set results
} -match glob -result [list 1 1 {*: unreadable row 'geknee:timed-paths' (a key, then the reason)} {*}[lrepeat 17 1 1]]

test check-4.6 {a listed test miss of each naming form passes} -body {
    lmap name {cli-1.1 first_set-1.1 liberty-6.15 kit-open-1 cell-flat cell-truth-edge-high-exact
               kit-header-100C kit-header-voltage_map cell-analyse-fa_1 cell-stage-kit-a2111oi_1-netlist} {
        geknee::check::gates_file [write $pending "tests:$name  a listed miss\n"]
    }
} -match glob -result [lrepeat 10 {1 row(s) on *, none for an accuracy gate (*)}]

# Write a library and a sign-off report that judged it
set judged_library [write [file join $scratch judged.lib] "library (\"judged\") \{\n\}\n"]
set judged_hash [lindex [exec sha256sum $judged_library] 0]
set report_file [file join $scratch report.json]
proc report_text {path hash figures} {
    return "\{\"verdict\": \"OPEN\", \"figures\": \{$figures\}, \"inputs\": \{\"$path\": \"$hash\"\}\}"
}

test check-6.1 {the kit median is read from a report that judged this library} -body {
    write $report_file [report_text $judged_library $judged_hash {"kit_median_error_tt_plain_pct": 19.068146506500845}]
    geknee::check::signoff_figure $report_file $judged_library kit_median_error_tt_plain_pct
} -result 19.068146506500845

test check-6.2 {a report that judged another library, or none, fails} -body {
    set figures {"kit_median_error_tt_plain_pct": 19.07}
    set outcome {}
    foreach text [list [report_text $judged_library [string repeat 0 64] $figures] \
                      [report_text [file join $scratch other.lib] $judged_hash $figures]] {
        write $report_file $text
        lappend outcome [catch {geknee::check::signoff_figure $report_file $judged_library kit_median_error_tt_plain_pct} message] \
            [string map [list $scratch SCRATCH $judged_hash HASH [string repeat 0 64] ZEROS] $message]
    }
    set outcome
} -result {1 {SCRATCH/report.json judged another SCRATCH/judged.lib (SHA-256 ZEROS, now HASH): run signoff again} 1 {SCRATCH/report.json did not judge SCRATCH/judged.lib}}

test check-6.3 {a missing or garbled report, or a missing figure, fails} -body {
    set outcome {}
    file delete $report_file
    lappend outcome [catch {geknee::check::signoff_figure $report_file $judged_library kit_median_error_tt_plain_pct} message] \
        [string match *missing* $message]
    foreach text [list "\{\"figures\": " [report_text $judged_library $judged_hash {}] \
                      [report_text $judged_library $judged_hash {"kit_median_error_tt_plain_pct": "n/a"}] \
                      "\{\"figures\": \{\"kit_median_error_tt_plain_pct\": 19.07\}\}"] {
        write $report_file $text
        lappend outcome [catch {geknee::check::signoff_figure $report_file $judged_library kit_median_error_tt_plain_pct} message] \
            [regsub { \(.*\)$} [regsub {^\S+ } $message ""] ""]
    }
    set outcome
} -result {1 1 1 {is not readable JSON} 1 {has no figure kit_median_error_tt_plain_pct} 1 {has no figure kit_median_error_tt_plain_pct} 1 {has no inputs or figures}}

removeDirectory check_scratch
cleanupTests
