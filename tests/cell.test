# Cell analysis tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require geknee

set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] geknee-cell-[pid]]

# Run each deck in its own folder with one ngspice thread
proc runner {decks checks} {
    set outputs {}
    set index 0
    foreach deck $decks {
        set folder [file join $::scratch run$index]
        file mkdir $folder
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set num_threads=1"
        close $channel
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel $deck
        close $channel
        set here [pwd]
        cd $folder
        set ::env(OMP_NUM_THREADS) 1
        set status [catch {exec ngspice -b deck.sp 2>@1} output]
        cd $here
        if {$status} {
            error "ngspice failed in $folder: $output"
        }
        lappend outputs $output
        incr index
    }
    return $outputs
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A transistor from its four terminals
proc fet {name drain gate source} {
    set bulk [expr {[string match p* $name] ? "VPB" : "VNB"}]
    set model [expr {[string match p* $name] ? "sky130_fd_pr__pfet_01v8_hvt" : "sky130_fd_pr__nfet_01v8"}]
    return [dict create name $name drain $drain gate $gate source $source bulk $bulk model $model w 0.42 l 0.15]
}

# One pull-down transistor per input on Y, so every arc is single stage
proc direct {inputs} {
    lmap input $inputs {fet n$input Y $input VGND}
}

# Functions

foreach {name inputs bits expected} {
    inverter {A} {1 0} {(!A)}
    buffer {A} {0 1} {(A)}
    and2 {A B} {0 0 0 1} {(A&B)}
    nand2 {A B} {1 1 1 0} {(!A) | (!B)}
    nor2 {A B} {1 0 0 0} {(!A&!B)}
    xor2 {A B} {0 1 1 0} {(A&!B) | (!A&B)}
    xnor2 {A B} {1 0 0 1} {(A&B) | (!A&!B)}
    majority {A B CIN} {0 0 0 1 0 1 1 1} {(A&B) | (A&CIN) | (B&CIN)}
    xor3 {A B CIN} {0 1 1 0 1 0 0 1} {(A&B&CIN) | (A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN)}
    mux2i {A0 A1 S} {1 1 1 0 0 1 0 0} {(!A0&!S) | (!A1&S)}
    low {A B} {0 0 0 0} 0
    high {A B} {1 1 1 1} 1
} {
    test cell-function-$name "minimal sum of products of $name" -body {
        geknee::cell::Function $inputs [geknee::cell::Minterms $bits]
    } -result $expected
}

# The function of minterms 0 1 2 5 6 7 has two covers of three products and six
# literals. The rank order puts 1 before 0 before a missing literal, so the
# cover with 11- (A&B) wins over the one with 1-1 (A&C).
test cell-function-equal-covers {equal covers resolve by rank} -body {
    set first [geknee::cell::Cover 3 {0 1 2 5 6 7}]
    set shuffled [geknee::cell::Cover 3 {7 2 5 0 6 1}]
    set other {00- -10 1-1}
    list [lsort $first] [string equal $first $shuffled] \
        [lrange [geknee::cell::Cost $first] 0 1] [lrange [geknee::cell::Cost $other] 0 1] \
        [geknee::cell::Function {A B C} {0 1 2 5 6 7}]
} -result {{-01 0-0 11-} 1 {3 6} {3 6} {(A&B) | (!A&!C) | (!B&C)}}

test cell-function-redundant-prime {a prime that the others cover is left out} -body {
    # Primes 0-, -1 and 1- where 0- and 1- cover everything
    geknee::cell::Function {A B} {0 1 2 3}
} -result 1

test cell-function-consensus {the consensus term is left out} -body {
    # A&B | !A&C has the redundant consensus B&C
    geknee::cell::Function {A B C} {1 3 6 7}
} -result {(A&B) | (!A&C)}

foreach {name cost best expected} {
    fewer-products {2 9 x} {3 3 a} 1
    more-products {3 3 a} {2 9 x} 0
    fewer-literals {3 5 x} {3 6 a} 1
    more-literals {3 6 a} {3 5 x} 0
    smaller-key {3 6 aac} {3 6 aca} 1
    larger-key {3 6 aca} {3 6 aac} 0
} {
    test cell-better-$name "cover comparison, $name" -body {
        geknee::cell::Better $cost [dict create cost $best]
    } -result $expected
}

# Arcs from a hand-written truth table

# Y = S ? A1 : A0 over inputs A0 A1 S, vector index with A0 highest
set mux [dict create Y {0 0 0 1 1 0 1 1}]

test cell-arcs-mux {sense, when and sdf_cond of each mux arc} -body {
    set arcs [geknee::cell::Arcs sky130_fd_sc_hd__mux2_1 {A0 A1 S} Y $mux [direct {A0 A1 S}]]
    lmap arc $arcs {
        list [dict get $arc pin] [dict get $arc when] [dict get $arc sdf_cond] [dict get $arc sense]
    }
} -result {{A0 !A1&!S {A1==1'b0 & S==1'b0} positive_unate} {A0 A1&!S {A1==1'b1 & S==1'b0} positive_unate} {A1 !A0&S {A0==1'b0 & S==1'b1} positive_unate} {A1 A0&S {A0==1'b1 & S==1'b1} positive_unate} {S !A0&A1 {A0==1'b0 & A1==1'b1} positive_unate} {S A0&!A1 {A0==1'b1 & A1==1'b0} negative_unate}}

test cell-arcs-names {template, key and side of one mux arc} -body {
    set arc [lindex [geknee::cell::Arcs sky130_fd_sc_hd__mux2_1 {A0 A1 S} Y $mux [direct {A0 A1 S}]] end]
    list [dict get $arc template] [dict get $arc key] [dict get $arc side] [dict get $arc cell] [dict get $arc output]
} -result {mux2_1_Y_S_A0_nA1 sky130_fd_sc_hd__mux2_1/S-Y/A0&!A1 {A0 1 A1 0} sky130_fd_sc_hd__mux2_1 Y}

test cell-arcs-single-input {one input gives an empty when} -body {
    set arc [lindex [geknee::cell::Arcs sky130_fd_sc_hd__inv_1 A Y [dict create Y {1 0}] [direct A]] 0]
    list [dict get $arc when] [dict get $arc sdf_cond] [dict get $arc side] [dict get $arc key] \
        [dict get $arc template] [dict get $arc sense] [dict get $arc stage]
} -result {{} {} {} sky130_fd_sc_hd__inv_1/A-Y inv_1_Y_A negative_unate single}

test cell-arcs-none {an input that never toggles the output has no arc} -body {
    # Y = A, with B ignored
    llength [geknee::cell::Arcs case__ignore_1 {A B} Y [dict create Y {0 0 1 1}] [direct {A B}]]
} -result 2

test cell-arcs-templates-unique {templates and keys are unique within a cell} -body {
    set arcs [geknee::cell::Arcs sky130_fd_sc_hd__fa_1 {A B CIN} {COUT SUM} \
        [dict create COUT {0 0 0 1 0 1 1 1} SUM {0 1 1 0 1 0 0 1}] [direct {A B CIN}]]
    set templates [lmap arc $arcs {dict get $arc template}]
    set keys [lmap arc $arcs {dict get $arc key}]
    list [llength $arcs] [llength [lsort -unique $templates]] [llength [lsort -unique $keys]]
} -result {18 18 18}

# Stage class from hand-written transistor lists

set nand2 [list \
    [fet pa Y A VPWR] [fet pb Y B VPWR] [fet na Y A mid] [fet nb mid B VGND]]
set buffer [list \
    [fet pa inner A VPWR] [fet na inner A VGND] [fet px X inner VPWR] [fet nx X inner VGND]]
set mux2i [list \
    [fet pa0 Y A0 up0] [fet ps up0 S VPWR] [fet na0 Y A0 down0] [fet nsb down0 sb VGND] \
    [fet pa1 Y A1 up1] [fet psb up1 sb VPWR] [fet na1 Y A1 down1] [fet ns down1 S VGND] \
    [fet pinv sb S VPWR] [fet ninv sb S VGND]]

test cell-stage-single {both nand2 inputs are single stage} -body {
    list [geknee::cell::Stage $nand2 Y A] [geknee::cell::Stage $nand2 Y B]
} -result {single single}

test cell-stage-multi {a buffer input is multi stage, because supplies do not join components} -body {
    geknee::cell::Stage $buffer X A
} -result multi

test cell-stage-mixed {a select that also drives an inverter is multi stage} -body {
    list [geknee::cell::Stage $mux2i Y A0] [geknee::cell::Stage $mux2i Y A1] [geknee::cell::Stage $mux2i Y S]
} -result {single single multi}

test cell-stage-supplies {a transistor between two supplies lies in no component} -body {
    geknee::cell::Stage [concat $nand2 [list [fet nc VGND A VGND]]] Y A
} -result multi

test cell-stage-no-gate {a pin that gates nothing fails} -body {
    geknee::cell::Stage $nand2 Y C
} -returnCodes error -result {pin C gates no transistor, so its stage class toward Y is undefined}

test cell-flat {a netlist with an instance that is not a transistor fails} -body {
    set text ".subckt case A Y VGND VNB VPB VPWR\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\nX1 Y VGND sky130_fd_pr__res_generic_po w=1 l=1\n.ends"
    geknee::cell::Flat case [dict create text $text devices [list [fet X0 Y A VGND]]]
} -returnCodes error -result {case: the netlist holds elements other than transistors, so no stage class can be given}

# Stage class of kit cells, from transistor lists copied off the kit netlist as
# name, drain, gate and source

proc kit_fets {text} {
    lmap {name drain gate source} $text {
        dict create name $name drain $drain gate $gate source $source
    }
}

# a2111oi_1: every input gates a pull-down on Y and a pull-up chain that ends on Y
set a2111oi_1 [kit_fets {
    X0 Y C1 VGND  X1 VGND B1 Y  X2 a_316_297# B1 a_420_297#  X3 Y A1 a_568_47#
    X4 Y D1 a_217_297#  X5 a_420_297# A1 VPWR  X6 a_568_47# A2 VGND  X7 VGND D1 Y
    X8 a_217_297# C1 a_316_297#  X9 VPWR A2 a_420_297#
}]

# buf_1: A gates only the inner inverter, whose output a_27_47# drives X
set buf_1 [kit_fets {
    X0 VGND a_27_47# X  X1 a_27_47# A VPWR  X2 a_27_47# A VGND  X3 VPWR a_27_47# X
}]

# mux2i_4: S gates the stacks on Y's side (X0, X5, X12, X13, ...) and the inverter
# X11 and X29 that makes a_1191_21#, so S is multi stage while A0 and A1 gate only Y's stacks
set mux2i_4 [kit_fets {
    X0 VGND S a_445_47#  X1 Y A1 a_445_47#  X2 VGND a_1191_21# a_109_47#  X3 Y A1 a_445_47#
    X4 VPWR a_1191_21# a_445_297#  X5 VGND S a_445_47#  X6 a_445_297# A1 Y  X7 a_445_297# A1 Y
    X8 a_109_47# A0 Y  X9 Y A1 a_445_297#  X10 a_445_47# A1 Y  X11 VPWR S a_1191_21#
    X12 a_109_297# S VPWR  X13 VPWR S a_109_297#  X14 Y A0 a_109_47#  X15 a_109_297# S VPWR
    X16 a_109_47# A0 Y  X17 Y A0 a_109_297#  X18 Y A0 a_109_47#  X19 VPWR S a_109_297#
    X20 VGND a_1191_21# a_109_47#  X21 Y A1 a_445_297#  X22 a_445_297# a_1191_21# VPWR
    X23 Y A0 a_109_297#  X24 VPWR a_1191_21# a_445_297#  X25 a_109_297# A0 Y
    X26 a_445_47# S VGND  X27 a_445_47# A1 Y  X28 a_109_47# a_1191_21# VGND
    X29 VGND S a_1191_21#  X30 a_109_297# A0 Y  X31 a_109_47# a_1191_21# VGND
    X32 a_445_297# a_1191_21# VPWR  X33 a_445_47# S VGND
}]

# xor3_1: X is driven by the inverter X2 and X21 from a_112_21#, which no input gates
set xor3_1 [kit_fets {
    X0 a_112_21# a_266_93# a_404_49#  X1 a_386_325# a_827_297# a_1198_49#  X2 X a_112_21# VPWR
    X3 a_386_325# a_827_297# a_931_365#  X4 a_404_49# a_827_297# a_931_365#  X5 a_931_365# B a_404_49#
    X6 a_404_49# C a_112_21#  X7 a_931_365# A VPWR  X8 a_404_49# a_827_297# a_1198_49#
    X9 a_386_325# C a_112_21#  X10 VGND a_931_365# a_1198_49#  X11 VPWR a_931_365# a_1198_49#
    X12 VPWR B a_827_297#  X13 VGND C a_266_93#  X14 a_112_21# a_266_93# a_386_325#
    X15 VGND B a_827_297#  X16 a_931_365# B a_386_325#  X17 a_1198_49# B a_404_49#
    X18 a_1198_49# B a_386_325#  X19 a_931_365# A VGND  X20 VPWR C a_266_93#  X21 X a_112_21# VGND
}]

set stage_kinds {
    sky130_fd_sc_hd__a2111oi_1 a2111oi_1 Y {A1 single A2 single B1 single C1 single D1 single}
    sky130_fd_sc_hd__buf_1 buf_1 X {A multi}
    sky130_fd_sc_hd__mux2i_4 mux2i_4 Y {A0 single A1 single S multi}
    sky130_fd_sc_hd__xor3_1 xor3_1 X {A multi B multi C multi}
}

foreach {cell list output expected} $stage_kinds {
    test cell-stage-kit-$list "$list: the class of each pin, read off its transistor list" -body {
        set devices [set $list]
        lmap {pin class} $expected {list $pin [geknee::cell::Stage $devices $output $pin]}
    } -result [lmap {pin class} $expected {list $pin $class}]

    test cell-stage-kit-$list-netlist "$list: the kit reader gives the transistor list written here" -body {
        set subckt [geknee::kit::subckt $cell]
        set read [lmap device [dict get $subckt devices] {
            dict create name [dict get $device name] drain [dict get $device drain] \
                gate [dict get $device gate] source [dict get $device source]
        }]
        expr {$read eq [set $list]}
    } -result 1
}

test cell-stage-kit-analyse {analysing mux2i_4 and buf_1 gives each arc the class of its pin} -body {
    set classes {}
    foreach cell {sky130_fd_sc_hd__mux2i_4 sky130_fd_sc_hd__buf_1} {
        set result [geknee::cell::analyse $cell tt_025C_1v80 runner]
        foreach arc [dict get $result arcs] {
            dict set classes [dict get $arc pin]-[dict get $arc output]/[dict get $arc sense] [dict get $arc stage]
        }
    }
    lsort -stride 2 $classes
} -result {A-X/positive_unate multi A0-Y/negative_unate single A1-Y/negative_unate single S-Y/negative_unate multi S-Y/positive_unate multi}

# Reading the truth-table output

test cell-truth-read {a nand2 output reads as its truth table} -body {
    geknee::cell::ReadTruth nand2 [slurp [file join $cases cell_truth_nand2.out]] {A B} Y 1.8
} -result {Y {1 1 1 0}}

test cell-truth-between {an output between 10% and 90% fails and names the vector} -body {
    geknee::cell::ReadTruth nand2 [slurp [file join $cases cell_truth_between.out]] {A B} Y 1.8
} -returnCodes error -result {nand2: output Y is at 0.95 V for vector A=1 B=0, between 10% and 90% of VDD}

test cell-truth-garbled {a garbled output line fails} -body {
    geknee::cell::ReadTruth nand2 [slurp [file join $cases cell_truth_garbled.out]] {A B} Y 1.8
} -returnCodes error -result {nand2: garbled truth line 'truth 2 1.8 0 v(y)'}

test cell-truth-failed-op {a failed operating point leaves a short line, which fails} -body {
    geknee::cell::ReadTruth case [slurp [file join $cases cell_truth_failed.out]] A Y 1.8
} -returnCodes error -result {case: garbled truth line 'truth 0'}

# Each limit at 1.8 V, just inside and just outside
foreach {name volts expected} {
    high-inside 1.6201 {Y {1 0}}
    high-outside 1.6199 {error}
    low-inside 0.1799 {Y {0 0}}
    low-outside 0.1801 {error}
} {
    test cell-truth-limit-$name "an output at $volts V" -body {
        set raw "truth 0 0 $volts\ntruth 1 1.8 0\n"
        if {[catch {geknee::cell::ReadTruth case $raw A Y 1.8} result]} {
            set result error
        }
        set result
    } -result $expected
}

# Each limit at 2.0 V, where 90% and 10% of VDD are exact in binary: a level
# exactly at a limit is neither 1 nor 0
foreach {name volts expected} {
    high-above 1.8002 {Y {1 0}}
    high-exact 1.8 none
    high-below 1.7998 none
    low-above 0.2002 none
    low-exact 0.2 none
    low-below 0.1998 {Y {0 0}}
} {
    test cell-truth-edge-$name "an output at $volts V of 2.0 V" -body {
        set raw "truth 0 0 $volts\ntruth 1 2.0 0\n"
        if {[catch {geknee::cell::ReadTruth case $raw A Y 2.0} result]
            && [string match "case: output Y is at $volts V for vector A=0, between 10% and 90% of VDD" $result]} {
            set result none
        }
        set result
    } -result $expected
}

test cell-truth-missing {a table that stops early fails} -body {
    geknee::cell::ReadTruth case "truth 0 0 0 1.8\ntruth 1 0 1.8 1.8\n" {A B} Y 1.8
} -returnCodes error -result {case: the truth table stops after 2 of 4 vectors, before A=1 B=0}

test cell-truth-order {a vector out of order fails} -body {
    geknee::cell::ReadTruth case "truth 1 1.8 0\ntruth 0 0 1.8\n" A Y 1.8
} -returnCodes error -result {case: truth line for vector 1 where vector 0 (A=0) was due}

test cell-truth-extra {a line after the last vector fails} -body {
    geknee::cell::ReadTruth case "truth 0 0 1.8\ntruth 1 1.8 0\ntruth 2 0 1.8\n" A Y 1.8
} -returnCodes error -result {case: truth line 'truth 2 0 1.8' comes after all 2 vectors}

test cell-truth-stale {an input that reads back wrong fails} -body {
    geknee::cell::ReadTruth case "truth 0 0 1.8\ntruth 1 0 1.8\n" A Y 1.8
} -returnCodes error -result {case: input A reads 0 V at vector A=1}

test cell-truth-empty {an empty output fails} -body {
    geknee::cell::ReadTruth case "" A Y 1.8
} -returnCodes error -result {case: the truth table stops after 0 of 2 vectors, before A=0}

test cell-runner-count {a runner that returns two outputs for one deck fails} -body {
    geknee::cell::analyse sky130_fd_sc_hd__clkinv_8 tt_025C_1v80 {apply {{decks checks} {list a b}}}
} -returnCodes error -result {sky130_fd_sc_hd__clkinv_8: the runner returned 2 outputs for one truth-table deck}

# Truth-table deck

test cell-deck {the deck has its title first, supplies at VDD and one loop} -body {
    set subckt [geknee::kit::subckt sky130_fd_sc_hd__fa_1]
    set deck [geknee::cell::TruthDeck sky130_fd_sc_hd__fa_1 tt_025C_1v80 $subckt {A B CIN} {COUT SUM} 1.80]
    set lines [split $deck \n]
    list [lindex $lines 0] \
        [llength [lsearch -all -regexp $lines {^\.lib}]] \
        [lsearch -inline $lines {vpwr *}] [lsearch -inline $lines {vpb *}] \
        [lsearch -inline $lines {vgnd *}] [lsearch -inline $lines {vnb *}] \
        [lsearch -inline $lines {while *}] [llength [lsearch -all $lines {  op}]] \
        [llength [lsearch -all -regexp $lines {^  alter vin_\w+ dc = \$&level_\w+$}]] \
        [string match *@* $deck]
} -result {{* Geknee truth table: sky130_fd_sc_hd__fa_1 at tt_025C_1v80} 0 {vpwr vpwr 0 1.80} {vpb vpb 0 1.80} {vgnd vgnd 0 0} {vnb vnb 0 0} {while vector < 8} 1 3 0}

# Real analyses through ngspice

test cell-analyse-clkinv_8 {clkinv_8 has one single-stage inverting arc} -body {
    set start [clock milliseconds]
    set result [geknee::cell::analyse sky130_fd_sc_hd__clkinv_8 tt_025C_1v80 runner]
    puts "cell.test: clkinv_8 analysed in [expr {[clock milliseconds] - $start}] ms"
    set arc [lindex [dict get $result arcs] 0]
    list [dict get $result inputs] [dict get $result outputs] [dict get $result functions] \
        [dict get $result truth] [llength [dict get $result arcs]] \
        [dict get $arc sense] [dict get $arc stage] [dict get $arc key]
} -result {A Y {Y (!A)} {Y {1 0}} 1 negative_unate single sky130_fd_sc_hd__clkinv_8/A-Y}

test cell-analyse-fa_1 {fa_1 has 18 multi-stage arcs} -body {
    set start [clock milliseconds]
    set result [geknee::cell::analyse sky130_fd_sc_hd__fa_1 tt_025C_1v80 runner]
    puts "cell.test: fa_1 analysed in [expr {[clock milliseconds] - $start}] ms"
    set count [dict create]
    set senses [dict create]
    foreach arc [dict get $result arcs] {
        dict incr count [dict get $arc output]
        dict incr senses [dict get $arc sense]
    }
    set stages [lsort -unique [lmap arc [dict get $result arcs] {dict get $arc stage}]]
    set sum [lmap arc [dict get $result arcs] {
        if {[dict get $arc output] ne "SUM" || [dict get $arc pin] ne "A"} { continue }
        list [dict get $arc when] [dict get $arc sense]
    }]
    list [dict get $result inputs] [dict get $result outputs] [dict get $result functions] \
        [llength [dict get $result arcs]] $count $senses $stages $sum
} -result {{A B CIN} {COUT SUM} {COUT {(A&B) | (A&CIN) | (B&CIN)} SUM {(A&B&CIN) | (A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN)}} 18 {COUT 6 SUM 12} {positive_unate 12 negative_unate 6} multi {{!B&!CIN positive_unate} {!B&CIN negative_unate} {B&!CIN negative_unate} {B&CIN positive_unate}}}

# Kinds of cell that cannot be characterised yet, from the kit's own data

test cell-kind-sequential {a flop, a latch and a clock gate are sequential, from the groups of the shipped Liberty} -body {
    lmap cell {dfxtp_1 dlxtp_1 sdlclkp_1} {geknee::cell::unsupported sky130_fd_sc_hd__$cell}
} -result {{a sequential cell (its shipped Liberty group holds ff)} {a sequential cell (its shipped Liberty group holds latch)} {a sequential cell (its shipped Liberty group holds statetable)}}

test cell-kind-tie {conb_1 has outputs and no input, so it is a tie cell} -body {
    geknee::cell::unsupported sky130_fd_sc_hd__conb_1
} -result {a tie cell with no input pin in the shipped Liberty}

test cell-kind-no-output {decap_3 and fill_1 have no signal port, and diode_2 has an input and no output} -body {
    lmap cell {decap_3 fill_1 diode_2} {geknee::cell::unsupported sky130_fd_sc_hd__$cell}
} -result {{a cell with no output (no signal port in the kit's netlist), such as a filler or decap} {a cell with no output (no signal port in the kit's netlist), such as a filler or decap} {a cell with no output pin in the shipped Liberty, such as a filler or decap}}

test cell-kind-three-state {ebufn_1 and einvp_1 have a three-state output, read from the shipped Liberty} -body {
    lmap cell {ebufn_1 einvp_1} {geknee::cell::unsupported sky130_fd_sc_hd__$cell}
} -result {{a three-state cell (its pin Z has three_state in the shipped Liberty)} {a three-state cell (its pin Z has three_state in the shipped Liberty)}}

test cell-kind-combinational {every cell of the ci list is taken} -body {
    lmap cell [geknee::config::cells ci] {geknee::cell::unsupported $cell}
} -result [lrepeat 10 {}]

file delete -force $scratch
cleanupTests
