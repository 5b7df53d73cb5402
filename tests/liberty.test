package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. char cells.tcl]
source [file join $here .. char liberty.tcl]

# SHORT GRID
# Two slews by three loads, so a transposed table shows.
set cells::slews {0.05 0.1}
set cells::loads {0.004 0.012 0.03}

# SCRATCH FOLDER
# The LEF files and the written library go to a fresh folder in the system
# temporary directory, never into the work tree.
close [file tempfile scratch birch-liberty]
file delete $scratch
configure -tmpdir $scratch
makeDirectory build/views/lef
foreach {cell width} {INV_X1 1.44 CEL2_SS_X1 5.76 TAP 0.96 TIEHL 1.44 TH23_SS_X1 3.84} {
    makeFile "MACRO $cell\n  SIZE $width BY 5.040 ;\nEND $cell" $cell.lef \
        [file join $scratch build views lef]
}
namespace eval char {}
set char::root $scratch

# HELPERS
# A 2x3 table whose entry at row r, column c is base + r/10 + c/100.
proc grid {base} {
    lmap r {1 2} {lmap c {1 2 3} {expr {$base + $r / 10.0 + $c / 100.0}}}
}

# Results of a cell as char::collect gives them, with a distinct base per arc.
proc results {cell {leakages {}}} {
    set arcs {}
    set base 1
    foreach arc [cells::get $cell arcs] {
        lappend arcs [dict merge $arc [dict create delay [grid $base] \
            transition [grid [expr {$base + 1}]] power [grid [expr {$base + 2}]]]]
        incr base 3
    }
    set hidden [lmap entry [cells::get $cell hidden] {
        dict merge $entry {power {0.001 0.002}}
    }]
    set number 0
    set states [lmap entry [cells::get $cell states] {
        set value [expr {$number < [llength $leakages] ? [lindex $leakages $number] : 40}]
        incr number
        dict create when [dict get $entry when] value $value
    }]
    set pins {}
    foreach pin [cells::get $cell inputs] {
        dict set pins $pin {rise 0.002 fall 0.004}
    }
    dict create arcs $arcs hidden $hidden states $states pins $pins
}

proc library {{results {}}} {
    if {$results eq ""} {
        set results [dict create INV_X1 [results INV_X1] CEL2_SS_X1 [results CEL2_SS_X1]]
    }
    set path [file join $::scratch birch.lib]
    liberty::write $path typ_1p20V_25C {TAP INV_X1 CEL2_SS_X1} $results
    liberty::parse $path
}

proc cell {name} {
    liberty::child [library] cell $name
}

# Every group below this one that has a values attribute.
proc tables {group} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict exists $child attributes values]} {
            lappend found $child
        }
        lappend found {*}[tables $child]
    }
    return $found
}

proc index {group name} {
    liberty::numbers_of [join [liberty::attribute $group $name] ,]
}

proc increasing {values} {
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        if {$b <= $a} {
            return 0
        }
    }
    return 1
}

proc first {group type} {
    lindex [liberty::children $group $type] 0
}

proc whens {groups} {
    lsort [lmap group $groups {liberty::attribute $group when}]
}

# HEADER
test liberty-1.1 {units} -body {
    set top [library]
    lmap name {time_unit capacitive_load_unit leakage_power_unit} {
        liberty::attribute $top $name
    }
} -result {1ns {1 pf} 1pW}

test liberty-1.2 {templates carry the grid} -body {
    set top [library]
    lmap template [concat [liberty::children $top lu_table_template] \
            [liberty::children $top power_lut_template]] {
        set row [index $template index_1]
        if {[dict exists $template attributes index_2]} {
            lappend row / {*}[index $template index_2]
        }
        set row
    }
} -result {{0.05 0.1 / 0.004 0.012 0.03} {0.05 0.1 / 0.004 0.012 0.03} {0.05 0.1}}

# TABLES
test liberty-2.1 {two-dimensional tables are slews by loads} -body {
    set wrong {}
    set count 0
    foreach table [tables [library]] {
        if {![dict exists $table attributes index_2]} continue
        incr count
        set rows [liberty::attribute $table values]
        set columns [lsort -unique [lmap row $rows {llength [liberty::numbers_of $row]}]]
        if {[llength $rows] != 2 || $columns ne "3"} {
            lappend wrong [dict get $table type]
        }
    }
    list $count $wrong
} -result {18 {}}

test liberty-2.2 {one-dimensional tables have a value per slew} -body {
    lsort -unique [lmap table [tables [library]] {
        if {[dict exists $table attributes index_2]} continue
        llength [liberty::numbers_of [lindex [liberty::attribute $table values] 0]]
    }]
} -result 2

test liberty-2.3 {every index is the grid and increases} -body {
    set wrong {}
    foreach table [tables [library]] {
        set slews [index $table index_1]
        if {$slews != $cells::slews || ![increasing $slews]} {
            lappend wrong $slews
        }
        if {[dict exists $table attributes index_2]} {
            set loads [index $table index_2]
            if {$loads != $cells::loads || ![increasing $loads]} {
                lappend wrong $loads
            }
        }
    }
    set wrong
} -result {}

# Row 2 is the slew 0.1 and column 2 the load 0.012.
test liberty-2.4 {entry comes back at its slew and load} -body {
    set timing [first [liberty::child [cell INV_X1] pin Y] timing]
    liberty::lookup [first $timing cell_fall] 0.1 0.012
} -result 1.22

# CELLS
test liberty-3.1 {statetable cell} -body {
    set cell [cell CEL2_SS_X1]
    set pin [liberty::child $cell pin Y]
    list [lmap table [liberty::children $cell statetable] {dict get $table args}] \
        [liberty::attribute $pin internal_node] [liberty::attribute $pin state_function] \
        [dict exists $pin attributes function]
} -result {{{{A B} IQ}} IQ IQ 0}

test liberty-3.2 {combinational cell has a function and no statetable} -body {
    set cell [cell INV_X1]
    list [liberty::attribute [liberty::child $cell pin Y] function] \
        [llength [liberty::children $cell statetable]]
} -result {!A 0}

test liberty-3.3 {every arc condition on a timing group} -body {
    whens [liberty::children [liberty::child [cell CEL2_SS_X1] pin Y] timing]
} -result {!A !B A B}

test liberty-3.4 {every arc condition on an output power group} -body {
    whens [liberty::children [liberty::child [cell CEL2_SS_X1] pin Y] internal_power]
} -result {!A !B A B}

# MEANS
test liberty-4.1 {cell leakage is the mean of the states} -body {
    set results [dict create INV_X1 [results INV_X1 {30 70}] CEL2_SS_X1 [results CEL2_SS_X1]]
    liberty::attribute [liberty::child [library $results] cell INV_X1] cell_leakage_power
} -result 50

test liberty-4.2 {same mean in the other order} -body {
    set results [dict create INV_X1 [results INV_X1 {70 30}] CEL2_SS_X1 [results CEL2_SS_X1]]
    liberty::attribute [liberty::child [library $results] cell INV_X1] cell_leakage_power
} -result 50

test liberty-4.3 {pin capacitance is the mean of rise and fall} -body {
    set results [dict create INV_X1 [results INV_X1] CEL2_SS_X1 [results CEL2_SS_X1]]
    set first [liberty::attribute [liberty::child [liberty::child [library $results] cell INV_X1] pin A] capacitance]
    dict set results INV_X1 pins A {rise 0.004 fall 0.002}
    set second [liberty::attribute [liberty::child [liberty::child [library $results] cell INV_X1] pin A] capacitance]
    list $first $second
} -result {0.003 0.003}

# THREE-INPUT AND TIE CELLS
proc later {} {
    set path [file join $::scratch later.lib]
    set results [dict create TH23_SS_X1 [results TH23_SS_X1] TIEHL [results TIEHL {55}]]
    liberty::write $path typ_1p20V_25C {TH23_SS_X1 TIEHL} $results
    liberty::parse $path
}

test liberty-7.1 {a tie cell has constant outputs and no timing} -body {
    set cell [liberty::child [later] cell TIEHL]
    lmap name {HI LO} {
        set pin [liberty::child $cell pin $name]
        list [liberty::attribute $pin direction] [liberty::attribute $pin function] \
            [llength [liberty::children $pin timing]] [llength [liberty::children $pin internal_power]]
    }
} -result {{output 1 0 0} {output 0 0 0}}

test liberty-7.2 {a tie cell's one state is its cell leakage, with no condition} -body {
    set cell [liberty::child [later] cell TIEHL]
    list [liberty::attribute $cell cell_leakage_power] [llength [liberty::children $cell leakage_power]] \
        [llength [liberty::children $cell statetable]]
} -result {55 0 0}

test liberty-7.3 {three-input statetable keeps its hold rows} -body {
    set table [lindex [liberty::children [liberty::child [later] cell TH23_SS_X1] statetable] 0]
    list [dict get $table args] [lmap row [split [liberty::attribute $table table] ,] {string trim $row}]
} -result {{{A B C} IQ} {{L L L : - : L} {H H - : - : H} {H L H : - : H} {L H H : - : H} {H L L : - : N} {L H L : - : N} {L L H : - : N}}}

test liberty-7.4 {two rising arcs of one input keep their own three-input conditions} -body {
    set pin [liberty::child [liberty::child [later] cell TH23_SS_X1] pin Y]
    set found {}
    foreach timing [liberty::children $pin timing] {
        if {[liberty::attribute $timing related_pin] eq "A"} {
            lappend found [liberty::attribute $timing when] [liberty::attribute $timing timing_sense]
        }
    }
    set found
} -result {B&!C positive_unate !B&C positive_unate !B&!C positive_unate}

test liberty-7.5 {a tie cell without results fails} -body {
    liberty::write [file join $scratch tie.lib] typ_1p20V_25C {TIEHL} {}
} -returnCodes error -result {liberty: no results for TIEHL at typ_1p20V_25C}

# WRITER FAILURES
test liberty-5.1 {cell without results} -body {
    library [dict create INV_X1 [results INV_X1]]
} -returnCodes error -result {liberty: no results for CEL2_SS_X1 at typ_1p20V_25C}

test liberty-5.2 {cell without a LEF} -body {
    set char::root [file join $scratch absent]
    library
} -cleanup {
    set char::root $scratch
} -returnCodes error -match glob -result {liberty: no LEF *absent/build/views/lef/TAP.lef *}

# READER FAILURES
proc input {name} {
    file join $::here cases liberty $name.lib
}

test liberty-6.1 {missing ;} -body {
    liberty::parse [input no_semicolon]
} -returnCodes error -result {liberty: no ; after time_unit}

test liberty-6.2 {unbalanced brace} -body {
    liberty::parse [input unbalanced]
} -returnCodes error -result {liberty: unexpected end of file}

test liberty-6.3 {text after the library group} -body {
    liberty::parse [input trailing]
} -returnCodes error -match glob -result {liberty: * has text after its library group}

test liberty-6.4 {word in a values row} -body {
    set table [first [liberty::child [liberty::parse [input bad_number]] cell SMALL_X1] cell_rise]
    liberty::lookup $table 0.1 0.012
} -returnCodes error -result {liberty: 'x0.2' in a table is not a number}

test liberty-6.7 {stray character} -body {
    liberty::parse [input stray]
} -returnCodes error -match glob -result {liberty: * has a stray '#'}

test liberty-6.5 {lookup between index points} -body {
    set table [first [liberty::child [liberty::parse [input good]] cell SMALL_X1] cell_rise]
    liberty::lookup $table 0.1 0.01
} -returnCodes error -result {liberty: 0.01 is not an index point}

test liberty-6.6 {lookup at an index point} -body {
    set table [first [liberty::child [liberty::parse [input good]] cell SMALL_X1] cell_rise]
    liberty::lookup $table 0.2 0.004
} -result 0.21

file delete -force $scratch
cleanupTests
