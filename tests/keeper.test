package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. char keeper.tcl]
source [file join $here .. char datasheet.tcl]

proc input {name} {
    file join $::here cases keeper $name
}

set scratch [file join $root build tests keeper]
file delete -force $scratch
file mkdir $scratch
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# BEHAVIOURAL CELLS
# domino.spice stands in for DRAND2_DOM_X1 with set thresholds and currents,
# which hold at both corners, so every figure is known by hand.
set known {VMT 0.55 VMF 0.65 IKPT 10u IKNT 20u IPRET 50u IEVT 80u
    IKPF 15u IKNF 25u IPREF 40u IAF 30u IBF 60u}

proc measure {tag changes} {
    set folder [file join $::scratch $tag]
    file mkdir $folder
    set netlist [file join $folder cell.spice]
    set channel [open $netlist w]
    puts $channel [string map [dict merge $::known $changes] [bench::slurp [input domino.spice]]]
    close $channel
    keeper::measure DRAND2_DOM_X1 $netlist $folder
}

proc summary {result corner output} {
    set figures [dict get $result $corner $output]
    list [format %.2f [dict get $figures vm_mv]] [dict get $figures weakest] \
        [format %.3f [dict get $figures eval_ratio]] [format %.3f [dict get $figures precharge_ratio]]
}

# RUNS
test keeper-1.1 {threshold and ratios of each rail at both corners} -body {
    set result [measure known {}]
    lmap {corner output} {typ_1p20V_25C Y_T typ_1p20V_25C Y_F slow_1p08V_125C Y_T
            slow_1p08V_125C Y_F} {
        summary $result $corner $output
    }
} -result {{550.00 A_T&B_T 8.000 2.500} {650.00 A_F 2.000 1.600} {550.00 A_T&B_T 8.000 2.500}\
    {650.00 A_F 2.000 1.600}}

test keeper-1.2 {currents behind the ratios, in uA} -body {
    set figures [dict get [measure currents {}] slow_1p08V_125C Y_F]
    lmap key {eval_ua keeperp_ua precharge_ua keepern_ua} {format %.3f [dict get $figures $key]}
} -result {30.000 15.000 40.000 25.000}

test keeper-1.3 {the weaker branch is picked in the other order too} -body {
    set result [measure swapped {IAF 60u IBF 30u}]
    list [summary $result typ_1p20V_25C Y_F] \
        [dict get $result typ_1p20V_25C Y_F branches]
} -result {{650.00 B_F 2.000 1.600} {A_F 60.0 B_F 30.0}}

test keeper-1.4 {threshold just under the slow supply} -body {
    set result [measure top_inside {VMT 1.075}]
    list [format %.2f [dict get $result slow_1p08V_125C Y_T vm_mv]] \
        [format %.2f [dict get $result typ_1p20V_25C Y_T vm_mv]]
} -result {1075.00 1075.00}

test keeper-1.5 {threshold just over the slow supply fails} -body {
    measure top_past {VMT 1.085}
} -returnCodes error -match glob -result {bench: *slow_1p08V_125C*: Error: measure*cross_t*}

test keeper-1.6 {threshold just over ground} -body {
    format %.2f [dict get [measure bottom_inside {VMT 0.005}] typ_1p20V_25C Y_T vm_mv]
} -result 5.00

test keeper-1.7 {threshold just under ground fails} -body {
    measure bottom_past {VMT -0.005}
} -returnCodes error -match glob -result {bench: *typ_1p20V_25C*: Error: measure*cross_t*}

test keeper-1.8 {a keeper PMOS current just over zero is kept} -body {
    format %.0f [dict get [measure keeperp_small {IKPT 1n}] typ_1p20V_25C Y_T eval_ratio]
} -result 80000

test keeper-1.9 {a keeper PMOS current just under zero fails} -body {
    measure keeperp_negative {IKPT -1n}
} -returnCodes error -match glob -result {keeper: *gives no keeper PMOS current on Y_T (-1*}

test keeper-1.10 {a keeper NMOS current just under zero fails} -body {
    measure keepern_negative {IKNF -1n}
} -returnCodes error -match glob -result {keeper: *gives no keeper NMOS current on Y_F (-1*}

test keeper-1.11 {a netlist that does not parse fails} -body {
    measure unparsed {IEVT 80u*}
} -returnCodes error -match glob -result {keeper: DRAND2_DOM_X1: 2 ngspice runs failed}

test keeper-1.12 {every deck runs on one thread} -body {
    set deck [bench::slurp [file join $scratch known typ_1p20V_25C deck.sp]]
    regexp -line {^\.control\nset num_threads=1$} $deck
} -result 1

# LOGS
test read-1.1 {figures of a log, the weaker of two branches} -body {
    set result [keeper::read [input good.txt] DRAND2_DOM_X1]
    lmap output {Y_T Y_F} {
        set figures [dict get $result $output]
        list [dict get $figures node] [format %.1f [dict get $figures vm_mv]] \
            [dict get $figures weakest] [format %.3f [dict get $figures eval_ratio]] \
            [format %.3f [dict get $figures precharge_ratio]]
    }
} -result {{DT 600.0 A_T&B_T 8.000 2.500} {DF 620.0 B_F 2.000 1.600}}

test read-1.2 {missing figure} -body {
    keeper::read [input missing.txt] DRAND2_DOM_X1
} -returnCodes error -match glob -result {bench: *missing.txt has no i_pre_f}

test read-1.3 {garbled figure} -body {
    keeper::read [input garbled.txt] DRAND2_DOM_X1
} -returnCodes error -match glob -result {spice: *garbled.txt:7: i_null_t is '1.0E-05.5', not a number}

test read-1.4 {empty threshold, as a failed measure prints it} -body {
    keeper::read [input empty.txt] DRAND2_DOM_X1
} -returnCodes error -match glob -result {spice: *empty.txt:6: vm_f is '', not a number}

test read-1.5 {no keeper PMOS current} -body {
    keeper::read [input keeperp_zero.txt] DRAND2_DOM_X1
} -returnCodes error -match glob -result {keeper: *gives no keeper PMOS current on Y_T (0.0 A)}

test read-1.6 {no keeper NMOS current} -body {
    keeper::read [input keepern_zero.txt] DRAND2_DOM_X1
} -returnCodes error -match glob -result {keeper: *gives no keeper NMOS current on Y_F (-0.0 A)}

test read-1.7 {no log} -body {
    keeper::read [input absent.txt] DRAND2_DOM_X1
} -returnCodes error -match glob -result {bench: cannot read *absent.txt}

# BRANCHES
test weakest-1.1 {least current in either order, the first on a tie} -body {
    list [keeper::weakest {A_F 3e-5 B_F 6e-5}] [keeper::weakest {B_F 6e-5 A_F 3e-5}] \
        [keeper::weakest {A_F 3e-5 B_F 3e-5}]
} -result {{A_F 3e-5} {A_F 3e-5} {A_F 3e-5}}

test weakest-1.2 {no branch} -body {
    keeper::weakest {}
} -returnCodes error -result {keeper: no branch to compare}

test branches-1.1 {series and parallel branches with the foot left out} -body {
    list [keeper::branches DRAND2_DOM_X1 Y_T] [keeper::branches DRAND2_DOM_X1 Y_F]
} -result {{{A_T B_T}} {A_F B_F}}

test branches-1.2 {minterms} -body {
    keeper::expand "EN&(A_T&B_F|A_F&B_T)"
} -result {{EN A_T B_F} {EN A_F B_T}}

test branches-1.3 {an unclosed parenthesis} -body {
    keeper::expand "EN&(A_T|B_T"
} -returnCodes error -result {keeper: cannot read 'EN&(A_T|B_T' as a sum of products of pins}

test branches-1.4 {a negated pin} -body {
    keeper::expand "EN&!A_T"
} -returnCodes error -result {keeper: cannot read 'EN&!A_T' as a sum of products of pins}

test branches-1.5 {a branch without the foot} -setup {
    set saved $cells::cells
    dict set cells::cells TEST_DOM_X1 [dict replace [dict get $cells::cells DRAND2_DOM_X1] \
        outputs {Y_T "EN&A_T&B_T|A_F" Y_F "EN&B_F"}]
} -body {
    keeper::branches TEST_DOM_X1 Y_T
} -cleanup {
    set cells::cells $saved
} -returnCodes error -result {keeper: a branch of Y_T in TEST_DOM_X1 has no EN foot (EN&A_T&B_T|A_F)}

# DATASHEET
proc section {folder} {
    set datasheet::keepers [file join tests cases keeper $folder]
    datasheet::keeper DRAND2_DOM_X1
}

test datasheet-1.1 {table by corner and rail} -body {
    lrange [section good] 4 9
} -result {{| Corner | Rail | VM (mV) | Weakest branch | I_eval / I_keeperP | I_precharge / I_keeperN |}\
    |---|---|---|---|---|---|\
    {| typ_1p20V_25C | Y_T (DT) | 635.9 | A_T&B_T | 9.31 | 2.92 |}\
    {| typ_1p20V_25C | Y_F (DF) | 640.2 | A_F | 13.48 | 2.91 |}\
    {| slow_1p08V_125C | Y_T (DT) | 573.9 | A_T&B_T | 9.98 | 3.36 |}\
    {| slow_1p08V_125C | Y_F (DF) | 580.0 | B_F | 14.43 | 1.01 |}}

test datasheet-1.2 {the margin is the slow corner's} -body {
    lindex [section good] end
} -result {The keeper margin is stated at the slow corner (slow_1p08V_125C), where the weakest\
    branch carries 9.98 (Y_T) and 14.43 (Y_F) times the keeper PMOS current and the precharge\
    PMOS 3.36 (Y_T) and 1.01 (Y_F) times the keeper NMOS current.}

test datasheet-1.3 {a ratio of 1 or less is named} -body {
    lindex [section weak] end
} -match glob -result {* The keeper is not overpowered there in the evaluation of Y_T and the\
    precharge of Y_F.}

test datasheet-1.4 {missing corner} -body {
    section no_corner
} -returnCodes error -match glob -result {datasheet: *no_corner/DRAND2_DOM_X1.dict has no node of Y_T at\
    slow_1p08V_125C}

test datasheet-1.5 {garbled ratio} -body {
    section garbled_ratio
} -returnCodes error -match glob -result {datasheet: * gives eval_ratio of Y_T at slow_1p08V_125C as '9.97.85'}

test datasheet-1.6 {not a dictionary} -body {
    section not_dict
} -returnCodes error -match glob -result {datasheet: *not_dict/DRAND2_DOM_X1.dict is not a dictionary}

test datasheet-1.7 {no results} -body {
    section absent
} -returnCodes error -result {datasheet: no tests/cases/keeper/absent/DRAND2_DOM_X1.dict}

# KICK
# good has the higher VM on Y_F at both corners and rooms on Y_T, so the
# least room above VM comes from each rail in turn.
proc kick {kicks {folder good}} {
    set datasheet::keepers [file join tests cases keeper $folder]
    datasheet::kick DRAND2_DOM_X1 $kicks
}

test kick-1.1 {kick against the least room above VM, Y_F's} -body {
    lrange [kick {typ_1p20V_25C 110 slow_1p08V_125C 104}] 2 end
} -result [list "| Corner | Kick (mV) | VDD \u2212 VM (mV) | Margin (mV) |" \
    |---|---|---|---| \
    {| typ_1p20V_25C | 110.0 | 559.8 | 449.8 |} \
    {| slow_1p08V_125C | 104.0 | 500.0 | 396.0 |}]

test kick-1.2 {the least room is Y_T's in the other order} -body {
    lrange [kick {typ_1p20V_25C 110 slow_1p08V_125C 104} rooms] 4 end
} -result {{| typ_1p20V_25C | 110.0 | 554.8 | 444.8 |} {| slow_1p08V_125C | 104.0 | 499.0 | 395.0 |}}

test kick-1.3 {a kick of zero is kept} -body {
    lindex [kick {typ_1p20V_25C 0 slow_1p08V_125C 0}] end
} -result {| slow_1p08V_125C | 0.0 | 500.0 | 500.0 |}

test kick-1.4 {a kick just under zero fails} -body {
    kick {typ_1p20V_25C 110 slow_1p08V_125C -0.1}
} -returnCodes error -result {datasheet: kick_mv of DRAND2_DOM_X1 at slow_1p08V_125C is '-0.1'}

test kick-1.5 {missing corner} -body {
    kick {typ_1p20V_25C 110}
} -returnCodes error -result {datasheet: no kick_mv of DRAND2_DOM_X1 at slow_1p08V_125C}

test kick-1.6 {garbled kick} -body {
    kick {typ_1p20V_25C 11O slow_1p08V_125C 104}
} -returnCodes error -result {datasheet: kick_mv of DRAND2_DOM_X1 at typ_1p20V_25C is '11O'}

# HOLD
proc hold {folder} {
    set datasheet::keepers [file join tests cases keeper good]
    set datasheet::holds [file join tests cases keeper $folder]
    datasheet::hold DRAND2_DOM_X1
}

test hold-1.1 {droop of each phase by corner, then the kick} -body {
    set lines [hold hold_good]
    list [lrange $lines 4 7] [lrange $lines end-1 end]
} -result {{{| Corner | Idle (mV) | Evaluation (mV) | Release (mV) | Worst (mV) |} |---|---|---|---|---|\
    {| typ_1p20V_25C | 0.05 | 0.80 | 0.16 | 0.80 |} {| slow_1p08V_125C | 0.10 | 0.91 | 1.50 | 1.50 |}}\
    {{| typ_1p20V_25C | 108.3 | 559.8 | 451.5 |} {| slow_1p08V_125C | 103.4 | 500.0 | 396.6 |}}}

test hold-1.2 {missing corner} -body {
    hold hold_no_corner
} -returnCodes error -match glob -result {datasheet: *hold_no_corner/DRAND2_DOM_X1.dict has no droop_idle_mv at slow_1p08V_125C}

test hold-1.3 {garbled droop} -body {
    hold hold_garbled
} -returnCodes error -match glob -result {datasheet: * gives droop_eval_mv at typ_1p20V_25C as '0.8.03'}

test hold-1.4 {a droop just under zero fails} -body {
    hold hold_negative
} -returnCodes error -match glob -result {datasheet: * gives droop_release_mv at typ_1p20V_25C as '-0.01'}

test hold-1.5 {no results} -body {
    hold absent
} -returnCodes error -result {datasheet: no tests/cases/keeper/absent/DRAND2_DOM_X1.dict}

cleanupTests
