package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. char figures.tcl]

test figures-1.1 {each kind names its bench by cell} -body {
    list [figures::bench hold DRXOR2_DOM_X1] [figures::bench flip TH23_SS_X1]
} -result {benches/drxor2_hold.sp benches/th23_flip.sp}

test figures-1.2 {every bench of every kind is in the repository} -body {
    set missing {}
    foreach kind {hold flip} {
        foreach {cell bench} [figures::kind $kind benches] {
            if {![file readable [file join $here .. $bench]]} {
                lappend missing $bench
            }
        }
    }
    set missing
} -result {}

test figures-1.3 {an unknown kind fails} -body {
    figures::main droop {DRAND2_DOM_X1}
} -returnCodes error -result {figures: no bench kind 'droop'}

test figures-1.4 {a cell without a bench of the kind fails} -body {
    figures::bench flip DRAND2_DOM_X1
} -returnCodes error -result {figures: no flip bench of DRAND2_DOM_X1}

test figures-1.5 {one line per corner names the figures} -body {
    figures::line flip CEL3_SS_X1 slow_1p08V_125C {rise_mv 650.04 fall_mv 280.2 margin_mv 280.2}
} -result {flip: CEL3_SS_X1 slow_1p08V_125C margin 280.2 mV (rise at 650.0 mV, fall at 280.2 mV)}

cleanupTests
