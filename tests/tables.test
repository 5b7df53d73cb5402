package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. char tables.tcl]

# HELPERS
# Lists of numbers, nested or flat, match element by element to 1e-9 relative.
proc near {expected actual} {
    set expected [concat {*}$expected]
    set actual [concat {*}$actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a]
                || abs($e - $a) > 1e-9 * max(abs($e), 1e-12)} {
            return 0
        }
    }
    return 1
}
customMatch near near

# One arc point at slew and load. The delay in seconds marks the grid place
# (1.1e-11 is row 1 column 1), so a transposed table shows.
proc point {slew load delay args} {
    dict merge [dict create s $slew c $load d $delay tr 2e-11 \
        qdd -3e-14 qin -2.4e-15 i0 0.0 i1 0.0 t 0.0 tstop 1e-9] $args
}

proc grid {args} {
    list [point 0.2 0.012 2.2e-11 {*}$args] [point 0.1 0.004 1.1e-11 {*}$args] \
        [point 0.2 0.004 2.1e-11 {*}$args] [point 0.1 0.012 1.2e-11 {*}$args]
}

proc edge {slew y0 y1} {
    dict create s $slew c 0.004 qdd -1e-15 qin -2.4e-15 i0 0.0 i1 0.0 \
        y0_0 $y0 y1_0 $y1 t 0.0 tstop 1e-9
}

# ENERGY
# Supply 2e-15 C less a mean leakage of 2e-9 A over 2e-9 s, at 1.2 V.
test tables-1.1 {energy by hand} -body {
    tables::energy {qdd -2e-15 i0 -1e-9 i1 -3e-9 t 1e-9 tstop 3e-9} 1.2
} -match near -result 2.3952e-15

test tables-1.2 {leakage currents in the other order} -body {
    tables::energy {qdd -2e-15 i0 -3e-9 i1 -1e-9 t 1e-9 tstop 3e-9} 1.2
} -match near -result 2.3952e-15

# CAPACITANCE
test tables-2.1 {rising input draws charge} -body {
    tables::capacitance {qin -2.4e-15} 1.2 rise
} -match near -result 0.002

test tables-2.2 {rising input that returns charge} -body {
    tables::capacitance {qin 2.4e-15} 1.2 rise
} -returnCodes error -match glob -result {tables: *wrong sign}

test tables-2.3 {falling input that draws charge} -body {
    tables::capacitance {qin -2.4e-15} 1.2 fall
} -returnCodes error -match glob -result {tables: *wrong sign}

# ARC
test tables-3.1 {delay rows are slews, columns loads, in ns} -body {
    dict get [tables::arc [grid] {0.1 0.2} {0.004 0.012} 1.2 fall rise] delay
} -match near -result {{0.011 0.012} {0.021 0.022}}

test tables-3.2 {table shape} -body {
    set delay [dict get [tables::arc [grid] {0.1 0.2} {0.004 0.012} 1.2 fall rise] delay]
    list [llength $delay] [llength [lindex $delay 0]]
} -result {2 2}

test tables-3.3 {transition in ns} -body {
    dict get [tables::arc [grid] {0.1 0.2} {0.004 0.012} 1.2 fall rise] transition
} -match near -result {{0.02 0.02} {0.02 0.02}}

test tables-3.4 {falling output keeps the whole supply energy} -body {
    dict get [tables::arc [grid] {0.1 0.2} {0.004 0.012} 1.2 fall rise] power
} -match near -result {{0.036 0.036} {0.036 0.036}}

# 0.036 pJ less C * 1.44 V^2 for 0.004 pF and 0.012 pF.
test tables-3.5 {rising output loses the load's C*VDD^2} -body {
    dict get [tables::arc [grid qin 2.4e-15] {0.1 0.2} {0.004 0.012} 1.2 rise fall] power
} -match near -result {{0.03024 0.01872} {0.03024 0.01872}}

# HIDDEN EDGES
test tables-4.1 {output moved just under 10 % of VDD} -body {
    dict get [tables::hidden [list [edge 0.1 0.0 0.119] [edge 0.2 1.2 1.081]] {0.1 0.2} 1.2 rise] power
} -match near -result {0.0012 0.0012}

test tables-4.2 {output rose past 10 % of VDD} -body {
    tables::hidden [list [edge 0.1 0.0 0.05] [edge 0.2 0.0 0.121]] {0.1 0.2} 1.2 rise
} -returnCodes error -match glob -result {tables: output 0 moved from 0.0 to 0.121 *}

test tables-4.3 {output fell past 10 % of VDD} -body {
    tables::hidden [list [edge 0.1 1.2 1.079] [edge 0.2 1.2 1.2]] {0.1 0.2} 1.2 rise
} -returnCodes error -match glob -result {tables: output 0 moved from 1.2 to 1.079 *}

test tables-4.4 {second output of two moved past 10 % of VDD} -body {
    set points [lmap point [list [edge 0.1 0.0 0.0] [edge 0.2 0.0 0.0]] {
        dict merge $point {y0_1 1.2 y1_1 1.2}}]
    lset points 1 [dict merge [lindex $points 1] {y1_1 1.05}]
    tables::hidden $points {0.1 0.2} 1.2 rise 2
} -returnCodes error -match glob -result {tables: output 1 moved from 1.2 to 1.05 *}

test tables-4.5 {second output missing} -body {
    tables::hidden [list [edge 0.1 0.0 0.0]] {0.1} 1.2 rise 2
} -returnCodes error -match glob -result {*y0_1*}

# LEAKAGE
test tables-5.5 {two outputs held low and high} -body {
    tables::leakage {pleak 5e-11 y_0 0.01 y_1 1.19} 1.2 {0 1}
} -match near -result 50.0

test tables-5.6 {second of two outputs at the wrong level} -body {
    tables::leakage {pleak 5e-11 y_0 0.01 y_1 0.2} 1.2 {0 1}
} -returnCodes error -match glob -result {tables: output 1 at 0.2 V*}

test tables-5.1 {held high} -body {
    tables::leakage {pleak 5e-11 y_0 1.19} 1.2 1
} -match near -result 50.0

test tables-5.2 {output low in a high state} -body {
    tables::leakage {pleak 5e-11 y_0 0.0} 1.2 1
} -returnCodes error -match glob -result {tables: output 0 at 0.0 V*}

test tables-5.3 {output high in a low state} -body {
    tables::leakage {pleak 5e-11 y_0 1.2} 1.2 0
} -returnCodes error -match glob -result {tables: output 0 at 1.2 V*}

test tables-5.4 {negative power} -body {
    tables::leakage {pleak -5e-11 y_0 1.2} 1.2 1
} -returnCodes error -match glob -result {tables: leakage power -5e-11 *}

# PIN CAPACITANCE
test tables-6.1 {mean of the matching entries} -body {
    tables::pin {{0.1 0.004 0.002} {0.2 0.004 0.009} {0.1 0.004 0.003}
        {0.1 0.004 0.007} {0.1 0.012 0.009}} 0.1 0.004
} -match near -result 0.004

test tables-6.2 {same mean in the other order} -body {
    tables::pin {{0.1 0.012 0.009} {0.1 0.004 0.007} {0.1 0.004 0.003}
        {0.2 0.004 0.009} {0.1 0.004 0.002}} 0.1 0.004
} -match near -result 0.004

test tables-6.3 {no entry at the slew and load} -body {
    tables::pin {{0.2 0.004 0.002} {0.1 0.012 0.004}} 0.1 0.004
} -returnCodes error -result {tables: no capacitance at slew 0.1 load 0.004}

# FIND
test tables-7.1 {point inside the tolerance} -body {
    dict get [tables::find {{s 0.1000000005 c 0.012 d 1}} 0.1 0.012] d
} -result 1

test tables-7.2 {slew just past the tolerance} -body {
    tables::find {{s 0.100000002 c 0.012 d 1}} 0.1 0.012
} -returnCodes error -result {tables: no point at slew 0.1 load 0.012}

test tables-7.3 {load just past the tolerance} -body {
    tables::find {{s 0.1 c 0.012000002 d 1}} 0.1 0.012
} -returnCodes error -result {tables: no point at slew 0.1 load 0.012}

cleanupTests
