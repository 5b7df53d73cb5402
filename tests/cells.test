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

cleanupTests
