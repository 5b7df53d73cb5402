set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing record.tcl]
source [file join $root char crosscheck.tcl]

# The loop's own energy of its final point against the energy that signoff
# measured with the same bench on the committed cell, at the typical corner.
namespace eval energy {
    variable corner typ_1p20V_25C
    variable row cel2_handshake_energy
    variable tolerance 0.02

    proc loop {path corner} {
        record::number [record::marked [record::read $path] final] energy_fj.$corner
    }

    proc main {record values} {
        variable corner
        variable row
        variable tolerance
        set ours [loop $record $corner]
        set theirs [record::value $values $row $corner]
        lassign [crosscheck::judge $ours $theirs $tolerance] ok difference
        puts [format "energy: loop %.3f fJ, signoff %.3f fJ, %.2f %% apart (at most %.0f %%)" \
            $ours $theirs [expr {100.0 * $difference}] [expr {100.0 * $tolerance}]]
        return $ok
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh sizing/crosscheck.tcl RECORD VALUES"
        exit 1
    }
    if {[catch {energy::main {*}$argv} ok]} {
        puts stderr $ok
        exit 1
    }
    exit [expr {!$ok}]
}
