package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. char datasheet.tcl]

set cases [file join $here cases datasheet]

# SCRATCH ROOT
close [file tempfile scratch birch-datasheet]
file delete $scratch
file mkdir $scratch
set datasheet::root $scratch

proc save {relative data} {
    set path [file join $::scratch $relative]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $data
    close $channel
}

# A 7x7 table that holds value at the stated point and 0 elsewhere
proc table {value} {
    set row [lsearch -real $cells::slews [dict get $cells::stated slew]]
    set column [lsearch -real $cells::loads [dict get $cells::stated load]]
    set rows {}
    for {set r 0} {$r < [llength $cells::slews]} {incr r} {
        set values {}
        for {set c 0} {$c < [llength $cells::loads]} {incr c} {
            lappend values [expr {$r == $row && $c == $column ? $value : 0.0}]
        }
        lappend rows $values
    }
    return $rows
}

# Results of TH23_SS_X1 with the energy of A's two rising arcs in order
proc threshold {first second} {
    set arcs {}
    set energies [dict create "A B&!C" $first "A !B&C" $second "A !B&!C" 0.005 \
        "B A&!C" 0.003 "B !A&C" 0.006 "B !A&!C" 0.003 "C A&!B" 0.006 "C !A&B" 0.003 "C !A&!B" 0.003]
    foreach arc [cells::get TH23_SS_X1 arcs] {
        set energy [dict get $energies "[dict get $arc pin] [dict get $arc when]"]
        lappend arcs [dict merge $arc [dict create power [table $energy]]]
    }
    foreach corner [dict keys $cells::corners] {
        save build/char/$corner/TH23_SS_X1.dict [dict create vdd [cells::corner $corner vdd] \
            arcs $arcs hidden {}]
    }
}

# KIT AREAS
test datasheet-1.1 {areas of the macros in a LEF, a property definition aside} -body {
    dict map {macro area} [datasheet::lef_areas [file join $cases kit.lef]] {format %.4f $area}
} -result {small_nand2 5.4432 small_or3 9.0720}

test datasheet-1.2 {a macro without SIZE fails} -body {
    datasheet::lef_areas [file join $cases nosize.lef]
} -returnCodes error -result {datasheet: kit macro small_nand2 has no SIZE}

test datasheet-1.3 {a macro without END fails} -body {
    datasheet::lef_areas [file join $cases noend.lef]
} -returnCodes error -result {datasheet: kit macro small_nand2 has no END}

test datasheet-1.4 {a LEF without macros fails} -body {
    datasheet::lef_areas [file join $cases nomacro.lef]
} -returnCodes error -match glob -result {datasheet: *nomacro.lef has no macro}

test datasheet-1.5 {a missing LEF fails} -body {
    datasheet::lef_areas [file join $cases absent.lef]
} -returnCodes error -match glob -result {datasheet: no LEF *absent.lef}

test datasheet-1.6 {the kit form adds its cells, repeats included} -body {
    set datasheet::kit_areas [datasheet::lef_areas [file join $cases kit.lef]]
    dict set datasheet::descriptions SMALL_X1 {kit {small_nand2 small_or3 small_nand2} form "a small form"}
    datasheet::kit SMALL_X1 9.9792
} -cleanup {
    unset datasheet::kit_areas
} -result {In the kit's cells, a small form (2 x small_nand2, small_or3) takes 19.96 um2, so this cell takes 50 % of its area.}

test datasheet-1.7 {a kit cell missing from the LEF fails} -body {
    set datasheet::kit_areas [datasheet::lef_areas [file join $cases kit.lef]]
    dict set datasheet::descriptions SMALL_X1 {kit {small_nand4}}
    datasheet::kit SMALL_X1 9.9792
} -cleanup {
    unset datasheet::kit_areas
} -returnCodes error -result {datasheet: no small_nand4 in the kit's LEF}

# CYCLE ENERGY
test datasheet-2.1 {of two rising arcs from one input the cycle takes the greater, first larger} -body {
    threshold 0.009 0.004
    lindex [datasheet::cycle TH23_SS_X1 typ_1p20V_25C] 2 3
} -result [format %.2f [expr {(0.009 + 0.005 + 0.012 * 1.2 ** 2) * 1e3}]]

test datasheet-2.2 {of two rising arcs from one input the cycle takes the greater, second larger} -body {
    threshold 0.004 0.009
    lindex [datasheet::cycle TH23_SS_X1 typ_1p20V_25C] 2 3
} -result [format %.2f [expr {(0.009 + 0.005 + 0.012 * 1.2 ** 2) * 1e3}]]

test datasheet-2.3 {the cycle of each input pairs its costlier rise with its fall} -body {
    threshold 0.004 0.009
    lrange [lindex [datasheet::cycle TH23_SS_X1 slow_1p08V_125C] 2] 3 end
} -result [lmap energy {0.014 0.009 0.009} {
    format %.2f [expr {($energy + 0.012 * 1.08 ** 2) * 1e3}]
}]

# FLIP MARGIN
test datasheet-3.1 {flip figures by corner} -body {
    save build/char/flip/CEL3_SS_X1.dict {typ_1p20V_25C {rise_mv 700 fall_mv 300 margin_mv 300}
        slow_1p08V_125C {rise_mv 650 fall_mv 280 margin_mv 280}}
    lrange [datasheet::flip CEL3_SS_X1] end-1 end
} -result {{| typ_1p20V_25C | 700.0 | 300.0 | 300.0 |} {| slow_1p08V_125C | 650.0 | 280.0 | 280.0 |}}

test datasheet-3.2 {a corner without a margin fails} -body {
    save build/char/flip/CEL3_SS_X1.dict {typ_1p20V_25C {rise_mv 700 fall_mv 300 margin_mv 300}
        slow_1p08V_125C {rise_mv 650 fall_mv 280}}
    datasheet::flip CEL3_SS_X1
} -returnCodes error -result {datasheet: build/char/flip/CEL3_SS_X1.dict has no margin_mv at slow_1p08V_125C}

test datasheet-3.3 {a garbled level fails} -body {
    save build/char/flip/CEL3_SS_X1.dict {typ_1p20V_25C {rise_mv 7OO fall_mv 300 margin_mv 300}
        slow_1p08V_125C {rise_mv 650 fall_mv 280 margin_mv 280}}
    datasheet::flip CEL3_SS_X1
} -returnCodes error -result {datasheet: build/char/flip/CEL3_SS_X1.dict gives rise_mv at typ_1p20V_25C as '7OO'}

test datasheet-3.4 {a missing results file fails} -body {
    file delete [file join $scratch build char flip CEL3_SS_X1.dict]
    datasheet::flip CEL3_SS_X1
} -returnCodes error -result {datasheet: no build/char/flip/CEL3_SS_X1.dict}

file delete -force $scratch
cleanupTests
