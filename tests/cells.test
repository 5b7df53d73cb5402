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

cleanupTests
