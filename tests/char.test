package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. char run.tcl]

proc names {jobs} {
    lmap job $jobs {lrange $job 1 2}
}

set mixed {
    {typ INV_X1 arc0 {}}
    {typ INV_X1 states {}}
    {typ DRXOR2_DOM_X1 arc0 {}}
    {typ CEL3_SS_X1 hidden {}}
    {typ DRXOR2_DOM_X1 states {}}
    {typ DRXOR2_DOM_X1 hidden {}}
}

test char-1.1 {domino tables first, leakage states last, list order kept within a weight} -body {
    names [char::order $mixed]
} -result {{DRXOR2_DOM_X1 arc0} {DRXOR2_DOM_X1 hidden} {INV_X1 arc0} {CEL3_SS_X1 hidden} {INV_X1 states} {DRXOR2_DOM_X1 states}}

test char-1.2 {the same weights from the reversed list} -body {
    names [char::order [lreverse $mixed]]
} -result {{DRXOR2_DOM_X1 hidden} {DRXOR2_DOM_X1 arc0} {CEL3_SS_X1 hidden} {INV_X1 arc0} {DRXOR2_DOM_X1 states} {INV_X1 states}}

test char-1.3 {every job of the library is kept once} -body {
    set jobs [char::jobs [cells::names]]
    expr {[lsort [char::order $jobs]] eq [lsort $jobs] && [llength $jobs] > 100}
} -result 1

test char-1.4 {a job of an unknown cell fails} -body {
    char::order {{typ NOCELL_X1 arc0 {}}}
} -returnCodes error -result {cells: no characterisation entry for NOCELL_X1}

# LARGEST STEP
test char-2.1 {a delay table's largest step grows with the load from a floor} -body {
    set arc [lindex [cells::get INV_X1 arcs] 0]
    set lines [deck::arc arc0 INV_X1 typ_1p20V_25C $arc]
    lrange $lines [lsearch $lines {let maxstep*}] [lsearch $lines {tran *}]
} -result {{let maxstep = $c * 80e-12} {if maxstep lt 5e-12} {let maxstep = 5e-12} end reset {tran 1p $&tstop 0 $&maxstep}}

test char-2.2 {hidden edges keep the floor, at the smallest load} -body {
    set entry [lindex [cells::get CEL3_SS_X1 hidden] 0]
    lsearch -inline [deck::hidden hidden0 CEL3_SS_X1 typ_1p20V_25C $entry] {tran *}
} -result {tran 1p $&tstop 0 5e-12}

cleanupTests
