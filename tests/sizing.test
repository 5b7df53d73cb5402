package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing cel2_ss.tcl]
source [file join $here .. sizing saving.tcl]
source [file join $here .. sizing crosscheck.tcl]

proc input {name} {
    file join $::here cases sizing $name
}

set scratch [file join $root build tests sizing]
file delete -force $scratch
file mkdir $scratch
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# BENCH RUNS
# Every ngspice run of this file is written first and run in one pool. The
# behavioural cells stand in for CEL2_SS_X1, so each figure has a known value.
set runs {}
proc flip {tag trise tfall {steps 12}} {
    set folder [file join $::scratch $tag]
    file mkdir $folder
    set text [bench::slurp [input celement.spice]]
    set netlist [file join $folder cell.spice]
    set channel [open $netlist w]
    puts $channel [string map [list TRISE $trise TFALL $tfall] $text]
    close $channel
    set deck [file join $folder cel2_flip.sp]
    set channel [open $deck w]
    puts $channel [string map [list "set steps = 12" "set steps = $steps"] \
        [bench::slurp [file join $::root benches cel2_flip.sp]]]
    close $channel
    bench::write [file join $folder run] $deck $netlist CEL2_SS_X1 CEL2_SS_X1 typ_1p20V_25C
    pool::spiceinit [file join $folder run]
    lappend ::runs [file join $folder run]
}
flip rise_side 0.90 0.50
flip fall_side 0.60 0.20
flip top_inside 1.19 0.50
flip top_past 1.21 0.50
flip bottom_inside 0.60 0.01
flip bottom_past 0.60 -0.01
flip few_steps 0.60 0.50 6

set folder [file join $scratch handshake]
bench::write [file join $folder run] [file join $root benches cel2_handshake.sp] \
    [input capacitive.spice] CEL2_SS_X1 CEL2_SS_X1 typ_1p20V_25C
pool::spiceinit [file join $folder run]
lappend runs [file join $folder run]

set failures [pool::run $runs [pool::cores]]

proc figures {tag keys} {
    bench::figures [file join $::scratch $tag run ngspice.log] $keys
}

# FLIP BENCH
test flip-1.1 {rising side sets the margin} -body {
    set f [figures rise_side {rise_mv fall_mv margin_mv}]
    list [expr {abs([dict get $f rise_mv] - 900) < 1}] [expr {abs([dict get $f fall_mv] - 500) < 1}] \
        [expr {abs([dict get $f margin_mv] - 300) < 1}]
} -result {1 1 1}

test flip-1.2 {falling side sets the margin} -body {
    set f [figures fall_side {rise_mv fall_mv margin_mv}]
    list [expr {abs([dict get $f rise_mv] - 600) < 1}] [expr {abs([dict get $f fall_mv] - 200) < 1}] \
        [expr {abs([dict get $f margin_mv] - 200) < 1}]
} -result {1 1 1}

test flip-1.3 {rising level found just under the supply} -body {
    expr {abs([dict get [figures top_inside rise_mv] rise_mv] - 1190) < 1}
} -result 1

test flip-1.4 {a cell that never rises gives no margin} -body {
    figures top_past margin_mv
} -returnCodes error -match glob -result {bench: *top_past*has no margin_mv}

test flip-1.5 {the ngspice run of a cell that never rises fails} -body {
    expr {[lsearch -exact $failures [file join $scratch top_past run]] >= 0}
} -result 1

test flip-1.6 {falling level found just over ground} -body {
    expr {abs([dict get [figures bottom_inside fall_mv] fall_mv] - 10) < 1}
} -result 1

test flip-1.7 {a cell that never falls gives no margin} -body {
    figures bottom_past margin_mv
} -returnCodes error -match glob -result {bench: *bottom_past*has no margin_mv}

test flip-1.8 {a search that runs out of steps fails} -body {
    list [expr {[lsearch -exact $failures [file join $scratch few_steps run]] >= 0}] \
        [catch {figures few_steps margin_mv}] \
        [regexp {still spans} [bench::slurp [file join $scratch few_steps run ngspice.log]]]
} -result {1 1 1}

test flip-1.9 {every good run passed} -body {
    lmap {folder message} $failures {
        if {[string match *_past/run $folder] || [string match */few_steps/run $folder]} continue
        set folder
    }
} -result {}

# HANDSHAKE BENCH
# The cell holds 2 fF on each input and 3 fF on Y, and the bench loads Y with
# 5 fF, so one handshake at 1.2 V takes 8 fF x 1.44 V2 = 11.52 fJ from VDD and
# 2 x 2 fF x 1.44 V2 = 5.76 fJ from the input sources.
test handshake-1.1 {energy of a cell of known capacitance} -body {
    set f [figures handshake {energy_fj supply_fj input_fj load_fj}]
    lmap {key expected} {supply_fj 11.52 input_fj 5.76 energy_fj 17.28 load_fj 7.2} {
        expr {abs([dict get $f $key] - $expected) / $expected < 0.01}
    }
} -result {1 1 1 1}

test handshake-1.2 {rise before fall, both positive} -body {
    set f [figures handshake {delay_rise_ps delay_fall_ps}]
    expr {[dict get $f delay_rise_ps] > 0 && [dict get $f delay_fall_ps] > 0}
} -result 1

# FIGURES
test figures-1.1 {echoed figures only, meas lines left alone} -body {
    bench::figures [input good.txt] {energy_fj supply_fj input_fj}
} -result {energy_fj 35.463 supply_fj 28.243 input_fj 7.22}

test figures-1.2 {missing figure} -body {
    bench::figures [input missing.txt] {energy_fj input_fj}
} -returnCodes error -match glob -result {bench: *missing.txt has no input_fj}

test figures-1.3 {garbled number} -body {
    bench::figures [input garbled.txt] {energy_fj}
} -returnCodes error -match glob -result {spice: *garbled.txt:1: energy_fj is '35.4.63', not a number}

test figures-1.4 {empty value} -body {
    bench::figures [input empty.txt] {energy_fj}
} -returnCodes error -match glob -result {*energy_fj is '', not a number}

test figures-1.5 {printed twice} -body {
    bench::figures [input twice.txt] {energy_fj}
} -returnCodes error -match glob -result {bench: *twice.txt:4: energy_fj is printed twice}

test figures-1.6 {error line} -body {
    bench::figures [input error.txt] {energy_fj}
} -returnCodes error -match glob -result {bench: *error.txt:1: Error: no such vector input_fj}

test figures-1.7 {no log} -body {
    bench::figures [input absent.txt] {energy_fj}
} -returnCodes error -match glob -result {bench: cannot read *absent.txt}

# DECK
test deck-1.1 {instance renamed, header added} -body {
    set folder [file join $scratch deck]
    bench::write $folder [file join $root benches cel2_flip.sp] [input celement.spice] \
        CEL2_SS_X1 CEL2_SS_X1_E07 slow_1p08V_125C
    set lines [split [bench::slurp [file join $folder deck.sp]] \n]
    list [lindex $lines 0] [lrange $lines 1 3] [lsearch -inline $lines xdut*]
} -result {{* cel2_flip: input levels at which CEL2_SS_X1 still flips its keeper, CEL2_SS_X1_E07 at slow_1p08V_125C} {{.lib cornerMOSlv.lib mos_ss} {.temp 125} {.param vdd=1.08}} {xdut a b y vdd vss CEL2_SS_X1_E07}}

test deck-1.2 {bench without the cell} -body {
    bench::write [file join $scratch deck2] [input no_instance.sp] [input celement.spice] \
        CEL2_SS_X1 CEL2_SS_X1_E01 typ_1p20V_25C
} -returnCodes error -match glob -result {bench: *no_instance.sp has no instance of CEL2_SS_X1}

test deck-1.3 {bench without a title line} -body {
    bench::write [file join $scratch deck3] [input no_title.sp] [input celement.spice] \
        CEL2_SS_X1 CEL2_SS_X1_E01 typ_1p20V_25C
} -returnCodes error -match glob -result {bench: *no_title.sp has no title line}

test deck-1.4 {unknown corner} -body {
    bench::write [file join $scratch deck4] [file join $root benches cel2_flip.sp] \
        [input celement.spice] CEL2_SS_X1 CEL2_SS_X1_E01 nokit_corner
} -returnCodes error -match glob -result {*nokit_corner*}

# SCHEMATIC
set start [bench::slurp [file join $root tests cases cel2_ss_start.sch]]

test schematic-1.1 {widths and a length replaced, read back} -body {
    set text [schematic::sizes $start {MP1 {w 1.02} MNO {w 0.5} MPK {l 0.52}}]
    list [schematic::size $text {MP1 MP2 MNO} w] [schematic::size $text {MPK MNK} l]
} -result {{MP1 1.02 MP2 1.26 MNO 0.50} {MPK 0.52 MNK 0.40}}

test schematic-1.2 {the start's own sizes leave the text as it was} -body {
    string equal $start [schematic::sizes $start \
        {MP1 {w 1.26} MP2 {w 1.26} MN1 {w 0.84} MN2 {w 0.84} MPK {w 0.15 l 0.40}}]
} -result 1

test schematic-1.3 {one line changes for one width} -body {
    set before [split $start \n]
    set after [split [schematic::sizes $start {MN2 {w 0.6}}] \n]
    set changed {}
    foreach a $before b $after {
        if {$a ne $b} { lappend changed $a $b }
    }
    set changed
} -result {w=0.84u w=0.60u}

test schematic-1.4 {unknown device} -body {
    schematic::sizes $start {MX9 {w 1.0}}
} -returnCodes error -result {schematic: 0 devices named MX9}

test schematic-1.5 {a name that prefixes another is not matched} -body {
    schematic::sizes $start {MP {w 1.0}}
} -returnCodes error -result {schematic: 0 devices named MP}

test schematic-1.6 {zero width} -body {
    schematic::sizes $start {MP1 {w 0}}
} -returnCodes error -result {schematic: MP1 has a bad w '0'}

test schematic-1.7 {size that is not w or l} -body {
    schematic::sizes $start {MP1 {ng 2}}
} -returnCodes error -result {schematic: MP1 has no size 'ng'}

# SEARCH
proc bowl {point} {
    dict create energy [expr {([dict get $point x] - 0.66) ** 2 + ([dict get $point y] - 0.45) ** 2}]
}
proc plane {point} {
    dict create energy [expr {[dict get $point x] + [dict get $point y]}] \
        x [dict get $point x] y [dict get $point y]
}
proc always {result reference} {
    return 1
}
proc above {result reference} {
    expr {[dict get $result x] >= 0.40 && [dict get $result y] >= 0.30}
}
proc never {result reference} {
    return 0
}
set ranges {x {0.15 1.50} y {0.15 1.50}}
set schedule {0.24 0.12 0.06 0.03}

test search-1.1 {known optimum of a bowl} -body {
    set records [search::run {x 1.26 y 0.84} $ranges $schedule 40 bowl always]
    dict get [lindex $records [search::least $records]] point
} -result {x 0.66 y 0.45}

# The least x on the steps from 1.26 that stays at or above 0.40 is 0.42, and
# the least y from 0.84 at or above 0.30 is 0.30.
test search-1.2 {known optimum on the edge of the feasible region} -body {
    set records [search::run {x 1.26 y 0.84} $ranges $schedule 40 plane above]
    dict get [lindex $records [search::least $records]] point
} -result {x 0.42 y 0.3}

test search-1.3 {infeasible start} -body {
    search::run {x 1.26 y 0.84} $ranges $schedule 24 plane never
} -returnCodes error -result {search: the start point is infeasible}

test search-1.4 {exactly the count of evaluations} -body {
    llength [search::run {x 1.26 y 0.84} $ranges $schedule 7 bowl always]
} -result 7

test search-1.5 {a search with nothing new left stops early} -body {
    llength [search::run {x 0.15 y 0.15} {x {0.15 0.15} y {0.15 0.15}} {0.03} 24 bowl always]
} -result 1

test search-1.6 {start outside its range} -body {
    search::run {x 1.60 y 0.84} $ranges $schedule 24 bowl always
} -returnCodes error -result {search: x starts at 1.60, outside 0.15 to 1.50}

test search-1.7 {a moved point is kept only when feasible and lower} -body {
    set records [search::run {x 1.26 y 0.84} $ranges {0.24} 4 plane above]
    lmap record $records {dict get $record kept}
} -result {1 1 1 1}

test search-1.8 {no point evaluated twice} -body {
    set records [search::run {x 1.26 y 0.84} $ranges $schedule 40 bowl always]
    set keys [lmap record $records {search::key [dict get $record point]}]
    expr {[llength [lsort -unique $keys]] == [llength $keys]}
} -result 1

test search-2.1 {least energy, lower one second} -body {
    search::least {
        {point {x 1} result {energy 3.0} feasible 1}
        {point {x 2} result {energy 2.0} feasible 1}
    }
} -result 1

test search-2.2 {least energy, lower one first} -body {
    search::least {
        {point {x 1} result {energy 2.0} feasible 1}
        {point {x 2} result {energy 3.0} feasible 1}
    }
} -result 0

test search-2.3 {an infeasible point of lower energy is passed over} -body {
    search::least {
        {point {x 1} result {energy 3.0} feasible 1}
        {point {x 2} result {energy 1.0} feasible 0}
    }
} -result 0

test search-2.4 {no feasible point} -body {
    search::least {{point {x 1} result {energy 1.0} feasible 0}}
} -returnCodes error -result {search: no feasible point}

test search-2.5 {energy that is not a number} -body {
    search::least {{point {x 1} result {energy abc} feasible 1}}
} -returnCodes error -result {search: energy 'abc' is not a number}

# FEASIBILITY
proc result {args} {
    set result {area 14.5152 drc 0}
    foreach corner [dict keys $::cells::corners] {
        dict set result margin_mv.$corner 300.0
        dict set result delay_rise_ps.$corner 100.0
        dict set result delay_fall_ps.$corner 100.0
    }
    dict merge $result $args
}
set reference [result]

test feasible-1.1 {the start itself} -body {
    sizing::feasible 150 $reference $reference
} -result 1

test feasible-1.2 {margin at the limit and just under it, either corner} -body {
    list [sizing::feasible 150 [result margin_mv.slow_1p08V_125C 150.0] $reference] \
        [sizing::feasible 150 [result margin_mv.slow_1p08V_125C 149.9] $reference] \
        [sizing::feasible 150 [result margin_mv.typ_1p20V_25C 149.9] $reference]
} -result {1 0 0}

test feasible-1.3 {delays just inside and just past 1.2 times the start's} -body {
    list [sizing::feasible 150 [result delay_rise_ps.typ_1p20V_25C 119.9] $reference] \
        [sizing::feasible 150 [result delay_rise_ps.typ_1p20V_25C 120.1] $reference] \
        [sizing::feasible 150 [result delay_fall_ps.slow_1p08V_125C 120.1] $reference] \
        [sizing::feasible 150 [result delay_fall_ps.typ_1p20V_25C 120.1] $reference] \
        [sizing::feasible 150 [result delay_rise_ps.slow_1p08V_125C 120.1] $reference]
} -result {1 0 0 0 0}

test feasible-1.4 {larger area or a Magic DRC error} -body {
    list [sizing::feasible 150 [result area 16.9344] $reference] \
        [sizing::feasible 150 [result drc 1] $reference]
} -result {0 0}

# LIMITS
set limits [file join $root signoff birch.limits.toml]

test limit-1.1 {flip margin of the specification} -body {
    sizing::limit $limits cel2_flip_margin min
} -result 150

test limit-1.2 {row that is not there} -body {
    sizing::limit $limits nokit_row min
} -returnCodes error -match glob -result {sizing: no row nokit_row in *}

test limit-1.3 {bound that the row does not have} -body {
    sizing::limit $limits cel2_flip_margin max
} -returnCodes error -match glob -result {sizing: row cel2_flip_margin of * has no max}

test limit-1.4 {bound that is not a number} -body {
    sizing::limit [input garbled.limits.toml] cel2_flip_margin min
} -returnCodes error -result {sizing: min of row cel2_flip_margin is '15O', not a number}

# SAVING
test saving-1.1 {start energy of the record at a corner} -body {
    saving::start [input record_good.csv] typ_1p20V_25C
} -result 40.000

test saving-1.2 {a lower energy saves, a higher one does not} -body {
    list [saving::percent 40.0 30.0] [format %.2f [saving::percent 30.0 40.0]]
} -result {25.0 -33.33}

test saving-1.3 {energy of no sign} -body {
    saving::percent 40.0 0
} -returnCodes error -result {saving: energies must be positive, not 40.0 and 0}

test saving-1.4 {garbled start energy} -body {
    saving::start [input record_garbled_start.csv] typ_1p20V_25C
} -returnCodes error -result {record: energy_fj.typ_1p20V_25C is '4O.000', not a number}

test saving-1.5 {corner that the record does not hold} -body {
    saving::start [input record_good.csv] slow_1p08V_125C
} -returnCodes error -result {record: no column energy_fj.slow_1p08V_125C}

test saving-1.6 {no start row} -body {
    saving::start [input record_no_start.csv] typ_1p20V_25C
} -returnCodes error -match glob -result {saving: the first row of * is no start point}

test saving-1.7 {row cut short} -body {
    saving::start [input record_short_row.csv] typ_1p20V_25C
} -returnCodes error -match glob -result {record: *record_short_row.csv:3 has 4 fields for 5 columns}

test saving-1.8 {no record} -body {
    saving::start [input absent.csv] typ_1p20V_25C
} -returnCodes error -match glob -result {record: cannot read *absent.csv}

test saving-1.9 {run outside signoff} -body {
    saving::main [input record_good.csv]
} -returnCodes error -result {saving: SIGNOFF_CORNER is not set; signoff runs this bench}

# The capacitive cell takes 17.28 fJ a handshake, against the record's 40 fJ.
test saving-2.1 {whole bench on a cell of known energy} -setup {
    set folder [file join $scratch saving]
    file mkdir $folder
    array set ::env [list SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_DIR $folder \
        SIGNOFF_HEADER [input header.spice] SIGNOFF_NETLIST [input capacitive.spice]]
} -body {
    saving::main [input record_good.csv]
} -cleanup {
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        unset ::env($name)
    }
} -output "start_fj = 40.000\nenergy_fj = 17.280\nsaving_pct = 56.80\n"

# RECORD
test record-1.1 {header with a column twice} -body {
    set path [file join $scratch twice.csv]
    set channel [open $path w]
    puts $channel "eval,eval\nE01,E02"
    close $channel
    record::read $path
} -returnCodes error -match glob -result {record: * has no header of distinct columns}

test record-1.2 {header and no rows} -body {
    set path [file join $scratch header.csv]
    set channel [open $path w]
    puts $channel "eval,final"
    close $channel
    record::read $path
} -returnCodes error -match glob -result {record: * has no rows}

test record-1.3 {written and read back} -body {
    set path [file join $scratch back.csv]
    record::write $path {eval final} {{E01 0} {E02 1}}
    dict get [record::marked [record::read $path] final] eval
} -result E02

test record-1.4 {a row that does not fit the header is not written} -body {
    record::write [file join $scratch short.csv] {eval final} {{E01}}
} -returnCodes error -result {record: a row has 1 fields for 2 columns}

# ENERGY CROSS-CHECK
# The loop's final point in record_good.csv takes 30.000 fJ at the typical corner.
# A loop that dropped the input sources' charge (a fifth of the energy) would
# give 24 fJ here and fail.
test energy-1.1 {signoff's value of the typical corner} -body {
    record::value [input values_good.csv] cel2_handshake_energy typ_1p20V_25C
} -result 30.000

test energy-1.2 {equal energies pass} -body {
    energy::main [input record_good.csv] [input values_good.csv]
} -output {energy: loop 30.000 fJ, signoff 30.000 fJ, 0.00 % apart (at most 2 %)
} -result 1

test energy-1.3 {just inside 2 % on both sides} -body {
    list [energy::main [input record_good.csv] [input values_high_inside.csv]] \
        [energy::main [input record_good.csv] [input values_low_inside.csv]]
} -match glob -output * -result {1 1}

test energy-1.4 {just past 2 % on both sides} -body {
    list [energy::main [input record_good.csv] [input values_high.csv]] \
        [energy::main [input record_good.csv] [input values_low.csv]]
} -match glob -output * -result {0 0}

test energy-1.5 {no final point in the loop's record} -body {
    energy::main [input record_no_final.csv] [input values_good.csv]
} -returnCodes error -result {record: 0 rows are marked final}

test energy-1.6 {two final points} -body {
    energy::main [input record_two_finals.csv] [input values_good.csv]
} -returnCodes error -result {record: 2 rows are marked final}

test energy-1.7 {garbled final energy} -body {
    energy::main [input record_garbled.csv] [input values_good.csv]
} -returnCodes error -result {record: energy_fj.typ_1p20V_25C is '3O.000', not a number}

test energy-1.8 {no value from signoff} -body {
    energy::main [input record_good.csv] [input values_missing.csv]
} -returnCodes error -match glob -result {record: *values_missing.csv has 0 values of cel2_handshake_energy at typ_1p20V_25C}

cleanupTests
