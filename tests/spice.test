package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. char spice.tcl]

proc input {name} {
    return [file join $::here cases spice $name.txt]
}

# GOOD LOG
test spice-1.1 {tags in log order} -body {
    dict keys [spice::read [input good]]
} -result {arc0 state0}

test spice-1.2 {first point of a tag, every number exact} -body {
    lindex [dict get [spice::read [input good]] arc0] 0
} -result {s 0.1 c 0.004 d 1.8621e-11 tr 9.44297e-12 qdd 4.75731e-16 qin -3.85065e-15}

test spice-1.3 {state point} -body {
    dict get [spice::read [input good]] state0
} -result {{s 0.0 c 0.0 pleak 3.74812e-11 y 1.2}}

test spice-1.4 {points with the expected count and keys} -body {
    llength [spice::points [spice::read [input good]] arc0 2 {d tr qdd qin}]
} -result 2

# BAD VALUES
test spice-2.1 {failed measure echoes an empty value} -body {
    spice::read [input empty_measure]
} -returnCodes error -match glob -result {spice: *empty_measure.txt:*: d is '', not a number}

test spice-2.2 {value with two points} -body {
    spice::read [input garbled_value]
} -returnCodes error -match glob -result {spice: *: d is '1.2.3E-11', not a number}

test spice-2.3 {value that is a word} -body {
    spice::read [input word_value]
} -returnCodes error -match glob -result {spice: *: d is 'abc', not a number}

test spice-1.5 {keys with an output index} -body {
    set point [lindex [spice::points [spice::read [input two_outputs]] hidden0 1 \
        {qdd qin i0 i1 y0_0 y1_0 y0_1 y1_1 t tstop}] 0]
    list [dict get $point y1_0] [dict get $point y0_1]
} -result {1.2e-6 9.4e-8}

test spice-2.7 {key that starts with an underscore} -body {
    spice::read [input underscore_first]
} -returnCodes error -match glob -result {spice: *: garbled field '_y=1.2'}

test spice-2.4 {field without =} -body {
    spice::read [input no_equals]
} -returnCodes error -match glob -result {spice: *: garbled field 'd4.34729E-11'}

test spice-2.5 {NaN} -body {
    spice::read [input nan]
} -returnCodes error -match glob -result {spice: *: d is 'nan'}

test spice-2.6 {infinite charge} -body {
    spice::read [input inf]
} -returnCodes error -match glob -result {spice: *: qdd is 'inf'}

# FILES
# The points after the error line are good, so only the error line can fail it.
test spice-3.1 {ngspice error line} -body {
    spice::read [input error_line]
} -returnCodes error -match glob -result {spice: *error_line.txt:*: Error: no such vector tr}

test spice-3.2 {missing file} -body {
    spice::read [input absent]
} -returnCodes error -match glob -result {spice: no ngspice log *absent.txt}

test spice-3.3 {log without points} -body {
    spice::read [input no_points]
} -returnCodes error -match glob -result {spice: *no_points.txt has no points}

# POINT CHECKS
test spice-4.1 {one point short} -body {
    spice::points [spice::read [input good]] arc0 3 {d tr}
} -returnCodes error -result {spice: arc0 has 2 points, not 3}

test spice-4.2 {point without a key} -body {
    spice::points [spice::read [input missing_key]] arc0 2 {d tr qdd qin}
} -returnCodes error -result {spice: arc0 has a point without tr}

cleanupTests
