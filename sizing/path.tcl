set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing record.tcl]

# Prints the path of the sizing search from its record as a Markdown table,
# for doc/sizing/cel2_ss.md.
proc path {path} {
    set rows [record::read $path]
    set lines [list \
        "| Eval | Move | stack_p | stack_n | keeper | out_p | out_n | Energy (fJ) | B to Y rise (ps) | B to Y fall (ps) | Margin, slow (mV) | Result |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set move start
        if {[dict get $row step] ne "0"} {
            set move "[dict get $row coordinate], [dict get $row step]"
        }
        if {[dict get $row final]} {
            set result final
        } elseif {[dict get $row step] eq "0"} {
            set result start
        } elseif {[dict get $row kept]} {
            set result kept
        } elseif {[dict get $row feasible]} {
            set result "no lower"
        } else {
            set result infeasible
        }
        set fields [list [dict get $row eval] $move]
        foreach key {stack_p stack_n keeper out_p out_n energy_fj.typ_1p20V_25C
                delay_rise_ps.typ_1p20V_25C delay_fall_ps.typ_1p20V_25C margin_mv.slow_1p08V_125C} {
            record::number $row $key
            lappend fields [dict get $row $key]
        }
        lappend fields $result
        lappend lines "| [join $fields { | }] |"
    }
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh sizing/path.tcl RECORD"
        exit 1
    }
    if {[catch {path [lindex $argv 0]} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
}
