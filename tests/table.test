# Interpolation tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

# Build the surface f = 3 + x1*x1 + 2*x2 + x2*x2 + 5*x1*x2 on a 3 x 4 grid.
# Bilinear interpolation reproduces every term but the two squares. On the cell
# [a,b] x [c,d] each square is replaced by its chord, so the expected value is
#   g = 3 + (a+b)*x1 - a*b + 2*x2 + (c+d)*x2 - c*d + 5*x1*x2
# and outside the table the same g holds with the edge cell's a, b, c and d.
set index_1 {1 2 4}
set index_2 {0 1 3 6}
set values {
    {4 12 34 82}
    {7 20 52 115}
    {19 42 94 187}
}

proc near {expected actual} {
    expr {abs($expected - $actual) <= 1e-9 * max(1.0, abs($expected))}
}

proc check {x1 x2 expected} {
    set actual [geknee::table::lookup $::index_1 $::index_2 $::values $x1 $x2]
    if {[near $expected $actual]} {
        return ok
    }
    return "got $actual, expected $expected"
}

# Check the grid itself
test table-1.1 {grid points give the grid values} -body {
    list [check 1 0 4] [check 2 3 52] [check 4 6 187] [check 4 0 19] [check 1 6 82]
} -result {ok ok ok ok ok}

test table-1.2 {table corners all differ} -body {
    llength [lsort -unique -real [list [lindex $values 0 0] [lindex $values 0 end] \
        [lindex $values end 0] [lindex $values end end]]]
} -result 4

# Check points off the grid in both axes
test table-2.1 {first cell, centre} -body {
    # a=1 b=2 c=0 d=1: 3 + 3*1.5 - 2 + 2*0.5 + 1*0.5 - 0 + 5*0.75 = 10.75
    # corner mean (4 + 7 + 12 + 20) / 4 = 10.75
    check 1.5 0.5 10.75
} -result ok

test table-2.2 {unequal fractions, d1 = 0.25 and d2 = 0.5} -body {
    # a=2 b=4 c=1 d=3: 3 + 6*2.5 - 8 + 2*2 + 4*2 - 3 + 5*5 = 44
    # 0.375*20 + 0.125*42 + 0.125*94 + 0.375*52 = 7.5 + 5.25 + 11.75 + 19.5 = 44
    check 2.5 2 44
} -result ok

test table-2.3 {first index_1 interval, middle index_2 interval} -body {
    # a=1 b=2 c=3 d=6: 3 + 3*1.25 - 2 + 2*4 + 9*4 - 18 + 5*5 = 55.75
    check 1.25 4 55.75
} -result ok

test table-2.4 {last interval in both axes} -body {
    # a=2 b=4 c=3 d=6: 3 + 6*3 - 8 + 2*4.5 + 9*4.5 - 18 + 5*13.5 = 112
    # corner mean (52 + 115 + 94 + 187) / 4 = 112
    check 3 4.5 112
} -result ok

# Check extrapolation on both sides of each axis
test table-3.1 {index_1 below the table} -body {
    # a=1 b=2 c=1 d=3: 3 + 3*0.5 - 2 + 2*2 + 4*2 - 3 + 5*1 = 16.5
    check 0.5 2 16.5
} -result ok

test table-3.2 {index_1 above the table} -body {
    # a=2 b=4 c=1 d=3: 3 + 6*5 - 8 + 2*2 + 4*2 - 3 + 5*10 = 84
    check 5 2 84
} -result ok

test table-3.3 {index_2 below the table} -body {
    # a=1 b=2 c=0 d=1: 3 + 3*1.5 - 2 + 2*(-1) + 1*(-1) - 0 + 5*(-1.5) = -5
    check 1.5 -1 -5
} -result ok

test table-3.4 {index_2 above the table} -body {
    # a=1 b=2 c=3 d=6: 3 + 3*1.5 - 2 + 2*8 + 9*8 - 18 + 5*12 = 135.5
    check 1.5 8 135.5
} -result ok

test table-3.5 {both axes below the table} -body {
    # a=1 b=2 c=0 d=1: 3 + 3*0.5 - 2 + 2*(-1) + 1*(-1) - 0 + 5*(-0.5) = -3
    check 0.5 -1 -3
} -result ok

test table-3.6 {both axes above the table} -body {
    # a=2 b=4 c=3 d=6: 3 + 6*5 - 8 + 2*8 + 9*8 - 18 + 5*40 = 295
    check 5 8 295
} -result ok

# Check single-breakpoint axes
test table-4.1 {one index_1 entry interpolates along index_2 only} -body {
    # 20 + (52 - 20) * (2 - 1) / 2 = 36, whatever x1 is
    # 52 + (115 - 52) * (8 - 3) / 3 = 157
    set row {{7 20 52 115}}
    list \
        [geknee::table::lookup {2} $index_2 $row 2 2] \
        [geknee::table::lookup {2} $index_2 $row 9 2] \
        [geknee::table::lookup {2} $index_2 $row 2 8]
} -result {36.0 36.0 157.0}

test table-4.2 {one index_2 entry interpolates along index_1 only} -body {
    # 52 + (94 - 52) * (3 - 2) / 2 = 73, whatever x2 is
    # 34 + (52 - 34) * (0.5 - 1) / 1 = 25
    set column {{34} {52} {94}}
    list \
        [geknee::table::lookup $index_1 {3} $column 3 3] \
        [geknee::table::lookup $index_1 {3} $column 3 0.001] \
        [geknee::table::lookup $index_1 {3} $column 0.5 3]
} -result {73.0 73.0 25.0}

test table-4.3 {one entry on both axes gives that entry} -body {
    list [geknee::table::lookup {2} {3} {{52}} 0.1 0.1] \
        [geknee::table::lookup {2} {3} {{52}} 7 9]
} -result {52.0 52.0}

# Check the transition clip
test table-5.1 {negative transition becomes zero} -body {
    # lookup gives -5 here (table-3.3)
    geknee::table::transition $index_1 $index_2 $values 1.5 -1
} -result 0.0

test table-5.2 {positive transition is unchanged} -body {
    near 10.75 [geknee::table::transition $index_1 $index_2 $values 1.5 0.5]
} -result 1

# Check garbled input
test table-6.1 {non-numeric axis entry} -body {
    geknee::table::lookup {1 x 4} $index_2 $values 2 2
} -returnCodes error -match glob -result {*index_1 holds "x"*}

test table-6.2 {non-numeric table value} -body {
    geknee::table::lookup $index_1 $index_2 {{4 12 34 82} {7 20 five 115} {19 42 94 187}} 2 2
} -returnCodes error -match glob -result {*row 2 holds "five"*}

test table-6.3 {NaN table value} -body {
    geknee::table::lookup $index_1 $index_2 {{4 12 34 82} {7 20 NaN 115} {19 42 94 187}} 2 2
} -returnCodes error -match glob -result {*row 2 holds "NaN"*}

test table-6.4 {row one value short} -body {
    geknee::table::lookup $index_1 $index_2 {{4 12 34 82} {7 20 52} {19 42 94 187}} 2 2
} -returnCodes error -match glob -result {*row 2 has 3 values for 4*}

test table-6.5 {row one value long} -body {
    geknee::table::lookup $index_1 $index_2 {{4 12 34 82} {7 20 52 115 1} {19 42 94 187}} 2 2
} -returnCodes error -match glob -result {*row 2 has 5 values for 4*}

test table-6.6 {one row missing} -body {
    geknee::table::lookup $index_1 $index_2 {{4 12 34 82} {7 20 52 115}} 2 2
} -returnCodes error -match glob -result {*2 rows for 3*}

test table-6.7 {repeated breakpoint} -body {
    geknee::table::lookup {1 2 2} $index_2 $values 2 2
} -returnCodes error -match glob -result {*index_1 is not increasing*}

test table-6.8 {decreasing breakpoint} -body {
    geknee::table::lookup $index_1 {0 3 1 6} $values 2 2
} -returnCodes error -match glob -result {*index_2 is not increasing*}

test table-6.9 {empty axis} -body {
    geknee::table::lookup $index_1 {} $values 2 2
} -returnCodes error -match glob -result {*index_2 is empty*}

test table-6.10 {non-numeric point} -body {
    geknee::table::lookup $index_1 $index_2 $values 2 {}
} -returnCodes error -match glob -result {*x2 "" is not a number*}

test table-6.11 {garbled input also fails the transition lookup} -body {
    geknee::table::transition $index_1 $index_2 {{4 12 34 82}} 2 2
} -returnCodes error -match glob -result {*1 rows for 3*}

test table-6.12 {infinite table value} -body {
    geknee::table::lookup $index_1 $index_2 {{4 12 34 82} {7 20 52 115} {19 42 Inf 187}} 2 2
} -returnCodes error -match glob -result {*row 3 holds "Inf"*}

# Check the list form
test table-7.1 {list of points gives the single-point values} -body {
    # 10.75 (table-2.1), 112 (table-2.4), -3 (table-3.5)
    set found {}
    foreach value [geknee::table::lookup_all $index_1 $index_2 $values {{1.5 0.5} {3 4.5} {0.5 -1}}] \
        expected {10.75 112 -3} {
        lappend found [near $expected $value]
    }
    set found
} -result {1 1 1}

test table-7.2 {point that is not a pair fails} -body {
    geknee::table::lookup_all $index_1 $index_2 $values {{1.5 0.5} {3}}
} -returnCodes error -match glob -result {*point "3" is not an {x1 x2} pair*}

test table-7.3 {garbled table fails in the list form} -body {
    geknee::table::lookup_all {1 2 2} $index_2 $values {{1.5 0.5}}
} -returnCodes error -match glob -result {*index_1 is not increasing*}


# Grid form, which the index search uses

# The grid crosses off-grid points of both axes (1.5, 3 and 4.5 off index_1; 0.5, 2 and
# 4.5 off index_2) with the last interval of each (2 to 4, and 3 to 6), a breakpoint
# and points outside the table on both sides, where the edge formula continues.
test table-8.1 {the grid form gives the values of the list form exactly, off the grid in both axes, in the last interval and outside} -body {
    set xs {0.5 1.5 2 3 4.5}
    set ys {-1 0.5 2 4.5 7}
    set rows [geknee::table::lookup_grid $index_1 $index_2 $values $xs $ys]
    set points [concat {*}[lmap x $xs {lmap y $ys {list $x $y}}]]
    list [expr {[concat {*}$rows] eq [geknee::table::lookup_all $index_1 $index_2 $values $points]}] \
        [llength $rows] [llength [lindex $rows 0]]
} -result {1 5 5}

# 10.75 at (1.5, 0.5) and 44 at (2.5, 2), as in table-2.1 and table-2.2; at (3, 4.5),
# in the last interval of both axes: a=2 b=4 c=3 d=6, 3 + 6*3 - 8 + 2*4.5 + 9*4.5 - 18 + 5*13.5 = 112
test table-8.2 {the grid form meets the hand values off the grid and in the last interval of both axes} -body {
    set rows [geknee::table::lookup_grid $index_1 $index_2 $values {1.5 2.5 3} {0.5 2 4.5}]
    list [near 10.75 [lindex $rows 0 0]] [near 44 [lindex $rows 1 1]] [near 112 [lindex $rows 2 2]]
} -result {1 1 1}

test table-8.3 {the grid form on a single-breakpoint axis gives the list form's values} -body {
    set rows [geknee::table::lookup_grid {2} $index_2 {{7 20 52 115}} {1 3} {0.5 4.5}]
    set listed [geknee::table::lookup_all {2} $index_2 {{7 20 52 115}} {{1 0.5} {1 4.5} {3 0.5} {3 4.5}}]
    expr {[concat {*}$rows] eq $listed}
} -result 1

test table-8.4 {the grid form fails on a garbled table or coordinate} -body {
    list [catch {geknee::table::lookup_grid {1 2 2} $index_2 $values {1.5} {0.5}} message] $message \
        [catch {geknee::table::lookup_grid $index_1 $index_2 $values {1.5} {x}} message] $message
} -result {1 {table: index_1 is not increasing at 2} 1 {table: x2 "x" is not a number}}

cleanupTests
