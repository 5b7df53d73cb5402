set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {char/cells char/spice char/pool sizing/bench} {
    source [file join $root $part.tcl]
}

# The characteriser's own runs of the sign-off hold benches, for the
# datasheets. signoff runs the same decks on the same netlists for its rows.
namespace eval hold {
    variable root $::root
    variable build [file join $::root build char hold]
    variable benches {
        DRAND2_DOM_X1 benches/drand2_hold.sp
        DRXOR2_DOM_X1 benches/drxor2_hold.sp
    }
    variable keys {droop_idle_mv droop_eval_mv droop_release_mv droop_mv kick_mv}

    proc bench {cell} {
        variable benches
        if {![dict exists $benches $cell]} {
            error "hold: no hold bench of $cell"
        }
        dict get $benches $cell
    }

    # Runs the bench of cell at every corner on netlist, each in its own
    # folder under folder, and returns the figures by corner.
    proc measure {cell netlist folder} {
        variable root
        variable keys
        set runs {}
        foreach corner [dict keys $::cells::corners] {
            set run [file join $folder $corner]
            file delete -force $run
            bench::write $run [file join $root [bench $cell]] $netlist $cell $cell $corner
            pool::spiceinit $run
            lappend runs $run
        }
        pool::all $runs "hold: $cell"
        set result {}
        foreach corner [dict keys $::cells::corners] {
            dict set result $corner [bench::figures [file join $folder $corner ngspice.log] $keys]
        }
        return $result
    }

    proc main {names} {
        variable build
        variable root
        if {![info exists ::env(PDK_ROOT)]} {
            set ::env(PDK_ROOT) /opt/pdk
        }
        foreach cell $names {
            file delete [file join $build $cell.dict]
            set folder [file join $build $cell]
            file delete -force $folder
            set result [measure $cell [file join $root build extracted $cell.spice] $folder]
            dict for {corner figures} $result {
                puts [format "hold: %s %s droop %.2f mV (idle %.2f, evaluation %.2f, release %.2f),\
                    kick %.1f mV" $cell $corner [dict get $figures droop_mv] \
                    [dict get $figures droop_idle_mv] [dict get $figures droop_eval_mv] \
                    [dict get $figures droop_release_mv] [dict get $figures kick_mv]]
            }
            set channel [open [file join $build $cell.dict] w]
            puts $channel $result
            close $channel
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh char/hold.tcl CELL ..."
        exit 1
    }
    if {[catch {hold::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
