package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. char crosscheck.tcl]

set library [file join $here cases crosscheck inv.lib]
set cells::loads {0.001 0.004 0.012}

# INTERPOLATION
# At slew 0.05 and 5 fF, one eighth of the way from 4 fF to 12 fF:
# rise 0.005 + (0.013 - 0.005) / 8 = 0.006, fall 0.001 + (0.0018 - 0.001) / 8 = 0.0011.
test crosscheck-1.1 {internal energy between index points} -body {
    format %.4e [crosscheck::internal $library]
} -result 7.1000e-15

test crosscheck-1.2 {load past the index} -body {
    set crosscheck::load 0.02
    crosscheck::internal $library
} -cleanup {
    set crosscheck::load 0.005
} -returnCodes error -result {crosscheck: load 0.02 lies outside the index}

test crosscheck-1.3 {slew that is no index point} -body {
    set crosscheck::slew 0.06
    crosscheck::internal $library
} -cleanup {
    set crosscheck::slew 0.05
} -returnCodes error -result {liberty: 0.06 is not an index point}

# JUDGEMENT
test crosscheck-2.1 {just inside above} -body {
    lindex [crosscheck::judge 10.999 10.0 0.10] 0
} -result 1

test crosscheck-2.2 {just past above} -body {
    lindex [crosscheck::judge 11.001 10.0 0.10] 0
} -result 0

test crosscheck-2.3 {just inside below} -body {
    lindex [crosscheck::judge 9.001 10.0 0.10] 0
} -result 1

test crosscheck-2.4 {just past below} -body {
    lindex [crosscheck::judge 8.999 10.0 0.10] 0
} -result 0

test crosscheck-2.5 {a factor of two fails} -body {
    list [lindex [crosscheck::judge 20.0 10.0 0.10] 0] [lindex [crosscheck::judge 10.0 20.0 0.10] 0]
} -result {0 0}

test crosscheck-2.6 {energy of no sign} -body {
    crosscheck::judge 0 10.0 0.10
} -returnCodes error -match glob -result {crosscheck: energies must be positive*}

cleanupTests
