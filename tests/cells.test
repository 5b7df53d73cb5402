package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. char cells.tcl]

# Corners of the locked limits file, as {name {process P vdd V temp T} ...}.
proc limits {} {
    set channel [open [file join $::here .. signoff birch.limits.toml]]
    set text [read $channel]
    close $channel
    set corners {}
    foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        if {![string match {corner]]*} $block]} continue
        set fields {}
        foreach {- key value} [regexp -all -inline -line {^(\w+)\s*=\s*"?([^"\s]*)"?\s*$} $block] {
            dict set fields $key $value
        }
        dict set corners [dict get $fields name] [dict remove $fields name]
    }
    return $corners
}

test cells-1.1 {same corner names as the limits file} -body {
    set ours [dict keys $cells::corners]
    set locked [dict keys [limits]]
    list [lmap name $ours {if {$name in $locked} continue; set name}] \
        [lmap name $locked {if {$name in $ours} continue; set name}]
} -result {{} {}}

test cells-1.2 {process, supply and temperature match} -body {
    set wrong {}
    dict for {name fields} [limits] {
        if {![dict exists $cells::corners $name]} {
            lappend wrong "$name absent"
            continue
        }
        if {[cells::corner $name process] ne [dict get $fields process]} {
            lappend wrong "$name process"
        }
        foreach key {vdd temp} {
            if {[cells::corner $name $key] != [dict get $fields $key]} {
                lappend wrong "$name $key"
            }
        }
    }
    set wrong
} -result {}

# GRID
test cells-2.1 {stated point lies on the grid} -body {
    list [expr {[dict get $cells::stated slew] in $cells::slews}] \
        [expr {[dict get $cells::stated load] in $cells::loads}]
} -result {1 1}

# OUTPUTS
test cells-3.1 {a single output from output} -body {
    cells::outputs INV_X1
} -result Y

test cells-3.2 {two outputs from outputs, in order} -body {
    cells::outputs DRAND2_DOM_X1
} -result {Y_T Y_F}

test cells-3.3 {function of each domino output} -body {
    list [cells::function DRAND2_DOM_X1 Y_T] [cells::function DRAND2_DOM_X1 Y_F]
} -result {EN&A_T&B_T EN&(A_F|B_F)}

test cells-3.4 {a state-holding output gives its node} -body {
    cells::function CEL2_MAJ_X1 Y
} -result IQ

test cells-3.5 {an arc without to drives the only output} -body {
    cells::target CEL2_SS_X1 {pin A edge rise out rise}
} -result Y

test cells-3.6 {an arc of a two-output cell must name its output} -body {
    cells::target DRAND2_DOM_X1 {pin A_T edge rise out rise}
} -returnCodes error -result {cells: an arc of DRAND2_DOM_X1 names no output}

test cells-3.7 {every domino arc names an output of the cell} -body {
    set wrong {}
    foreach arc [cells::get DRAND2_DOM_X1 arcs] {
        if {[cells::target DRAND2_DOM_X1 $arc] ni [cells::outputs DRAND2_DOM_X1]} {
            lappend wrong $arc
        }
    }
    set wrong
} -result {}

test cells-3.8 {an unknown cell fails} -body {
    cells::outputs NOCELL_X1
} -returnCodes error -result {cells: no characterisation entry for NOCELL_X1}

# THREE-INPUT STATE-HOLDING CELLS
source [file join $here .. char deck.tcl]

# Next state by rule, apart from the tables: a C-element follows all inputs
# when they agree, and the 2-of-3 cell sets on two highs and resets on none.
proc rule {cell levels state} {
    set high [llength [lsearch -all $levels 1]]
    switch $cell {
        CEL3_SS_X1 {
            if {$high == 3} { return 1 }
            if {$high == 0} { return 0 }
        }
        TH23_SS_X1 {
            if {$high >= 2} { return 1 }
            if {$high == 0} { return 0 }
        }
        default { error "no rule for $cell" }
    }
    return $state
}

# Next state from a statetable, which must have exactly one row for each
# input set and state.
proc lookup {table levels state} {
    set found {}
    foreach row $table {
        set match 1
        foreach entry [lrange $row 0 end-2] level $levels {
            if {$entry ne "-" && $entry ne [expr {$level ? "H" : "L"}]} {
                set match 0
            }
        }
        set current [lindex $row end-1]
        if {$current ne "-" && $current ne [expr {$state ? "H" : "L"}]} {
            set match 0
        }
        if {$match} {
            lappend found [lindex $row end]
        }
    }
    if {[llength $found] != 1} {
        return "[llength $found] rows"
    }
    set next [lindex $found 0]
    expr {$next eq "N" ? $state : ($next eq "H" ? 1 : 0)}
}

proc combinations {count} {
    set all {{}}
    for {set i 0} {$i < $count} {incr i} {
        set all [concat [lmap partial $all {linsert $partial end 0}] \
            [lmap partial $all {linsert $partial end 1}]]
    }
    return $all
}

# Input sets and states where the statetable and the rule differ
proc disagreements {cell table} {
    set wrong {}
    foreach levels [combinations 3] {
        foreach state {0 1} {
            set written [lookup $table $levels $state]
            set expected [rule $cell $levels $state]
            if {$written ne $expected} {
                lappend wrong "$levels:$state $written $expected"
            }
        }
    }
    return $wrong
}

# Levels of the inputs and of Y after an entry's start and set, by the rule
proc reached {cell entry} {
    set inputs [cells::get $cell inputs]
    set start [dict get $entry start]
    set levels [lmap pin $inputs {dict get $start $pin}]
    if {[llength [lsort -unique $levels]] != 1} {
        error "start of $entry has unequal inputs"
    }
    set state [lindex $levels 0]
    dict for {pin level} [dict get $entry set] {
        lset levels [lsearch $inputs $pin] $level
        set state [rule $cell $levels $state]
    }
    list $levels $state
}

proc holds {cell when levels state} {
    set values [dict create Y $state]
    foreach pin [cells::get $cell inputs] level $levels {
        dict set values $pin $level
    }
    deck::logic $when $values
}

# Problems with the arcs, hidden edges and states of a cell: a condition
# that the reached levels do not meet, or an edge that does not move Y as
# the arc says or moves it where it must not.
proc problems {cell {entry ""}} {
    if {$entry eq ""} {
        set entry [cells::get $cell]
    }
    set inputs [dict get $entry inputs]
    set wrong {}
    foreach kind {arcs hidden} {
        foreach item [dict get $entry $kind] {
            lassign [reached $cell $item] levels state
            set pin [dict get $item pin]
            set index [lsearch $inputs $pin]
            set before [expr {[dict get $item edge] eq "rise" ? 0 : 1}]
            if {[lindex $levels $index] != $before} {
                lappend wrong "$kind $pin: starts at [lindex $levels $index]"
                continue
            }
            if {![holds $cell [dict get $item when] $levels $state]} {
                lappend wrong "$kind $pin [dict get $item when]: not met"
            }
            set after [rule $cell [lreplace $levels $index $index [expr {1 - $before}]] $state]
            if {$kind eq "arcs"} {
                set out [expr {[dict get $item out] eq "rise" ? 1 : 0}]
                if {$state == $out || $after != $out} {
                    lappend wrong "arcs $pin [dict get $item when]: Y $state to $after"
                }
            } elseif {$after != $state} {
                lappend wrong "hidden $pin [dict get $item when]: Y $state to $after"
            }
        }
    }
    foreach item [dict get $entry states] {
        lassign [reached $cell $item] levels state
        if {![holds $cell [dict get $item when] $levels $state]} {
            lappend wrong "state [dict get $item when]: not met"
        }
    }
    return $wrong
}

test cells-4.1 {CEL3_SS_X1 statetable against the C-element rule} -body {
    disagreements CEL3_SS_X1 [cells::get CEL3_SS_X1 table]
} -result {}

test cells-4.2 {TH23_SS_X1 statetable against the threshold rule, hysteresis included} -body {
    disagreements TH23_SS_X1 [cells::get TH23_SS_X1 table]
} -result {}

test cells-4.3 {a hold row that sets is caught} -body {
    set table [cells::get TH23_SS_X1 table]
    disagreements TH23_SS_X1 [lreplace $table 4 4 {H L L - H}]
} -result {{1 0 0:0 1 0}}

test cells-4.4 {overlapping rows are caught} -body {
    set table [cells::get TH23_SS_X1 table]
    disagreements TH23_SS_X1 [linsert $table end {H H H - H}]
} -result {{1 1 1:0 2 rows 1} {1 1 1:1 2 rows 1}}

test cells-4.5 {three-input conditions of CEL3_SS_X1 meet their levels and move Y as stated} -body {
    problems CEL3_SS_X1
} -result {}

test cells-4.6 {three-input conditions of TH23_SS_X1 meet their levels and move Y as stated} -body {
    problems TH23_SS_X1
} -result {}

test cells-4.7 {each input of TH23_SS_X1 has two rising arcs and one falling arc} -body {
    lmap pin {A B C} {
        set arcs [lsearch -all -inline -index 1 [cells::get TH23_SS_X1 arcs] $pin]
        list [llength [lsearch -all -inline -index 3 $arcs rise]] \
            [llength [lsearch -all -inline -index 3 $arcs fall]]
    }
} -result {{2 1} {2 1} {2 1}}

test cells-4.8 {a rising arc whose other inputs are both high is caught} -body {
    set entry [cells::get TH23_SS_X1]
    dict set entry arcs [list {pin A edge rise out rise when "B&C" start {A 0 B 0 C 0} set {B 1 C 1}}]
    problems TH23_SS_X1 $entry
} -result {{arcs A B&C: Y 1 to 1}}

test cells-4.9 {a condition that the set levels do not meet is caught} -body {
    set entry [cells::get CEL3_SS_X1]
    dict set entry arcs [list {pin A edge rise out rise when "B&C" start {A 0 B 0 C 0} set {B 1}}]
    problems CEL3_SS_X1 $entry
} -result {{arcs A B&C: not met} {arcs A B&C: Y 0 to 0}}

test cells-4.10 {every state gives Y to the leakage run} -body {
    lmap cell {CEL3_SS_X1 TH23_SS_X1} {
        lmap item [cells::get $cell states] {deck::held $cell Y [dict get $item when]}
    }
} -result {{0 1 0 0 0 0 0 0 1 1 1 1 1 1} {0 1 0 0 0 1 1 1 1 1 1}}

test cells-4.11 {a start with unequal inputs fails} -body {
    reached TH23_SS_X1 {start {A 1 B 0 C 0} set {}}
} -returnCodes error -match glob -result {start of * has unequal inputs}

# TIE CELL
test cells-5.1 {TIEHL has two constant outputs, one state and no arcs} -body {
    list [cells::outputs TIEHL] [cells::function TIEHL HI] [cells::function TIEHL LO] \
        [llength [cells::get TIEHL states]] [llength [cells::get TIEHL arcs]] \
        [cells::characterised TIEHL] [cells::characterised TAP]
} -result {{HI LO} 1 0 1 0 1 0}

test cells-5.2 {TIEHL outputs in its state} -body {
    list [deck::held TIEHL HI ""] [deck::held TIEHL LO ""]
} -result {1 0}

cleanupTests
