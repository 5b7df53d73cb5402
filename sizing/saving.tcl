set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing record.tcl]

# The saving of the loop's final point against its start, at the typical
# corner, in percent. The start is the record's first row.
proc saving {path} {
    set rows [record::read $path]
    set start [lindex $rows 0]
    if {[dict get $start step] ne "0"} {
        error "saving: the first row of $path is no start point"
    }
    set key energy_fj.typ_1p20V_25C
    set first [record::number $start $key]
    set last [record::number [record::marked $rows final] $key]
    if {$first <= 0 || $last <= 0} {
        error "saving: energies must be positive, not $first and $last"
    }
    expr {100.0 * ($first - $last) / $first}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh sizing/saving.tcl RECORD"
        exit 1
    }
    if {[catch {saving [lindex $argv 0]} result]} {
        puts stderr $result
        exit 1
    }
    puts [format "saving_pct = %.2f" $result]
}
