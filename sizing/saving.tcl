set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {char/cells.tcl char/spice.tcl char/pool.tcl sizing/bench.tcl sizing/record.tcl} {
    source [file join $root $part]
}

# Run by signoff as the cel2_sizing bench. It simulates the handshake of the
# committed CEL2_SS_X1 on signoff's own header and netlist, and gives its
# saving against the start point of the sizing loop's record at the same
# corner.
namespace eval saving {
    variable cell CEL2_SS_X1

    # Energy of the record's start point at a corner; the start is its first row.
    proc start {path corner} {
        set start [lindex [record::read $path] 0]
        if {[dict get $start step] ne "0"} {
            error "saving: the first row of $path is no start point"
        }
        record::number $start energy_fj.$corner
    }

    proc percent {start energy} {
        if {$start <= 0 || $energy <= 0} {
            error "saving: energies must be positive, not $start and $energy"
        }
        expr {100.0 * ($start - $energy) / $start}
    }

    proc energy {folder header netlist} {
        variable cell
        set run [file join $folder handshake]
        bench::deck $run [file join $::root benches cel2_handshake.sp] $cell $cell \
            "committed cell" [list ".include $header" ".include $netlist"]
        pool::spiceinit $run
        set failures [pool::run [list $run] 1]
        if {[llength $failures] > 0} {
            error "saving: ngspice failed: [lindex $failures 1]"
        }
        dict get [bench::figures [file join $run ngspice.log] energy_fj] energy_fj
    }

    proc main {record} {
        foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![info exists ::env($name)]} {
                error "saving: $name is not set; signoff runs this bench"
            }
        }
        set first [start $record $::env(SIGNOFF_CORNER)]
        set energy [energy $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
        puts [format "start_fj = %.3f" $first]
        puts [format "energy_fj = %.3f" $energy]
        puts [format "saving_pct = %.2f" [percent $first $energy]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh sizing/saving.tcl RECORD"
        exit 1
    }
    if {[catch {saving::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
