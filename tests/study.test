package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set argv0 tests/study.test
source [file join $here .. study naive_cel.tcl]

proc input {name} {
    file join $::here cases study $name
}

set scratch [file join $root build tests study]
file delete -force $scratch
file mkdir $scratch
set study::signoff [input good]

proc row {name corner d holds} {
    list $name $corner $d 1.0 $holds 1.2
}

# SIGNOFF FIGURES
test study-1.1 {one row at one corner} -body {
    study::value naive_cel naive_delay1_min slow_1p08V_125C
} -result 25.69

test study-1.2 {a corner with no row fails} -body {
    study::value naive_cel naive_delay2 fast_1p32V_m40C
} -returnCodes error -match glob -result {record: *values.csv has 0 values of naive_delay2 at fast_1p32V_m40C}

test study-1.3 {a row given twice fails} -body {
    study::value naive_cel naive_delay2 typ_1p20V_25C
} -returnCodes error -match glob -result {record: *has 2 values of naive_delay2 at typ_1p20V_25C}

test study-1.4 {a garbled value fails} -body {
    study::value naive_cel naive_slow_env typ_1p20V_25C
} -returnCodes error -result {record: value is 'O', not a number}

test study-1.5 {a configuration that has not run fails} -body {
    study::value birch cel2_ss_env typ_1p20V_25C
} -returnCodes error -match glob -result {record: cannot read *birch/spec/values.csv}

test study-1.6 {an area from the report} -body {
    study::figure birch CEL2_MAJ_X1.area_um2
} -result 19.3536

test study-1.7 {a figure the report lacks fails} -body {
    study::figure birch NAIVE_CEL.area_um2
} -returnCodes error -match glob -result {study: *report.json has no figure NAIVE_CEL.area_um2}

test study-1.8 {a garbled report fails} -body {
    set study::signoff [input garbled]
    study::figure birch CEL2_SS_X1.area_um2
} -cleanup {
    set study::signoff [input good]
} -returnCodes error -match glob -result *

# BRACKET OF THE SWEEP
test study-2.1 {greatest failing and least holding d, rows rising} -body {
    study::bracket [list [row NAIVE_CEL typ 0 0] [row NAIVE_CEL typ 5 0] [row NAIVE_CEL typ 10 1] \
        [row NAIVE_CEL typ 15 1] [row NAIVE_CEL slow 20 0]] NAIVE_CEL typ
} -result {5 10}

test study-2.2 {greatest failing and least holding d, rows falling} -body {
    study::bracket [list [row NAIVE_CEL typ 15 1] [row NAIVE_CEL typ 10 1] [row NAIVE_CEL typ 5 0] \
        [row NAIVE_CEL typ 0 0] [row CEL2_SS_X1 typ 0 1]] NAIVE_CEL typ
} -result {5 10}

test study-2.3 {delay1_min inside the bracket} -body {
    study::agree [list [row NAIVE_CEL typ 5 0] [row NAIVE_CEL typ 10 1]] NAIVE_CEL typ 9.6
} -result 1

test study-2.4 {delay1_min just inside the resolution over the holding end} -body {
    study::agree [list [row NAIVE_CEL typ 5 0] [row NAIVE_CEL typ 10 1]] NAIVE_CEL typ 10.9
} -result 1

test study-2.5 {delay1_min just past the holding end} -body {
    study::agree [list [row NAIVE_CEL typ 5 0] [row NAIVE_CEL typ 10 1]] NAIVE_CEL typ 11.1
} -output "study: the sweep of NAIVE_CEL at typ fails at '5' ps and holds at '10' ps, which does not bracket delay1_min = 11.1 ps\n" -result 0

test study-2.6 {delay1_min just past the failing end} -body {
    study::agree [list [row NAIVE_CEL typ 5 0] [row NAIVE_CEL typ 10 1]] NAIVE_CEL typ 3.9
} -match glob -output {*does not bracket delay1_min = 3.9 ps*} -result 0

test study-2.7 {a sweep that holds above a failing point does not bracket} -body {
    study::agree [list [row NAIVE_CEL typ 0 1] [row NAIVE_CEL typ 5 0] [row NAIVE_CEL typ 10 1]] \
        NAIVE_CEL typ 7
} -match glob -output {*does not bracket*} -result 0

test study-2.8 {a sweep that never fails} -body {
    study::agree [list [row NAIVE_CEL typ 5 1]] NAIVE_CEL typ 5
} -match glob -output {*fails at '' ps and holds at '5' ps*} -result 0

test study-2.9 {a library cell that fails at a d of zero or more} -body {
    study::holds_from_zero [list [row CEL2_SS_X1 typ -5 0] [row CEL2_SS_X1 typ 0 1] \
        [row CEL2_SS_X1 typ 5 0]] CEL2_SS_X1 typ
} -result 0

test study-2.10 {a library cell that fails only below zero} -body {
    study::holds_from_zero [list [row CEL2_SS_X1 typ -5 0] [row CEL2_SS_X1 typ 0 1]] CEL2_SS_X1 typ
} -result 1

# SWEEP GRID
# good/naive_cel holds B-to-y delays and delay1_min for the grid's ends.
test study-2.11 {grid from the least B-to-y delay to past the greatest delay1_min} -body {
    set grid [study::grid]
    list [lindex $grid 0] [lindex $grid end] [llength $grid]
} -result {-75 60 28}

# PLOT
proc plot {name} {
    set svg [file join $::scratch $name.svg]
    file delete $svg
    set failed [catch {exec $study::python [file join $::root study plot.py] [input $name.csv] $svg \
        "a test"} message]
    list $failed [file exists $svg] [lindex [split $message \n] 0]
}

test study-3.1 {a sweep is plotted} -body {
    lrange [plot sweep_good] 0 1
} -result {0 1}

test study-3.2 {a garbled dip fails} -body {
    plot sweep_garbled
} -match glob -result {1 0 {plot.py: *sweep_garbled.csv:2: garbled row*}}

test study-3.3 {a missing column fails} -body {
    plot sweep_no_column
} -match glob -result {1 0 {plot.py: *has no column holds}}

test study-3.4 {an unknown corner fails} -body {
    plot sweep_unknown_corner
} -match glob -result {1 0 {plot.py: *unknown corner warm_1p00V_50C}}

test study-3.5 {a missing sweep fails} -body {
    plot sweep_missing
} -match glob -result {1 0 {plot.py: cannot read*}}

test study-3.6 {the plot names its run} -body {
    plot sweep_good
    regexp {in a test} [bench::slurp [file join $scratch sweep_good.svg]]
} -result 1

cleanupTests
