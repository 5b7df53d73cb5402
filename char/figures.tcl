set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {char/cells char/spice char/pool sizing/bench} {
    source [file join $root $part.tcl]
}

# The characteriser's own runs of the sign-off benches, for the datasheets.
# signoff runs the same decks on the same netlists for its rows.
namespace eval figures {
    variable root $::root
    variable kinds {
        hold {
            keys {droop_idle_mv droop_eval_mv droop_release_mv droop_mv kick_mv}
            benches {
                DRAND2_DOM_X1 benches/drand2_hold.sp
                DRXOR2_DOM_X1 benches/drxor2_hold.sp
            }
        }
        flip {
            keys {rise_mv fall_mv margin_mv}
            benches {
                CEL2_SS_X1 benches/cel2_flip.sp
                CEL3_SS_X1 benches/cel3_flip.sp
                TH23_SS_X1 benches/th23_flip.sp
            }
        }
    }

    proc kind {kind key} {
        variable kinds
        if {![dict exists $kinds $kind]} {
            error "figures: no bench kind '$kind'"
        }
        dict get $kinds $kind $key
    }

    proc bench {kind cell} {
        set benches [kind $kind benches]
        if {![dict exists $benches $cell]} {
            error "figures: no $kind bench of $cell"
        }
        dict get $benches $cell
    }

    # Runs the bench of cell at every corner on netlist, each in its own
    # folder under folder, and returns the figures by corner.
    proc measure {kind cell netlist folder} {
        variable root
        set runs {}
        foreach corner [dict keys $::cells::corners] {
            set run [file join $folder $corner]
            file delete -force $run
            bench::write $run [file join $root [bench $kind $cell]] $netlist $cell $cell $corner
            pool::spiceinit $run
            lappend runs $run
        }
        pool::all $runs "$kind: $cell"
        set result {}
        foreach corner [dict keys $::cells::corners] {
            dict set result $corner [bench::figures [file join $folder $corner ngspice.log] \
                [kind $kind keys]]
        }
        return $result
    }

    proc line {kind cell corner figures} {
        if {$kind eq "hold"} {
            return [format "hold: %s %s droop %.2f mV (idle %.2f, evaluation %.2f, release %.2f),\
                kick %.1f mV" $cell $corner [dict get $figures droop_mv] \
                [dict get $figures droop_idle_mv] [dict get $figures droop_eval_mv] \
                [dict get $figures droop_release_mv] [dict get $figures kick_mv]]
        }
        format "flip: %s %s margin %.1f mV (rise at %.1f mV, fall at %.1f mV)" $cell $corner \
            [dict get $figures margin_mv] [dict get $figures rise_mv] [dict get $figures fall_mv]
    }

    proc main {kind names} {
        variable root
        if {![info exists ::env(PDK_ROOT)]} {
            set ::env(PDK_ROOT) /opt/pdk
        }
        kind $kind keys
        set build [file join $root build char $kind]
        file mkdir $build
        foreach cell $names {
            file delete [file join $build $cell.dict]
            set folder [file join $build $cell]
            file delete -force $folder
            set result [measure $kind $cell [file join $root build extracted $cell.spice] $folder]
            dict for {corner figures} $result {
                puts [line $kind $cell $corner $figures]
            }
            set channel [open [file join $build $cell.dict] w]
            puts $channel $result
            close $channel
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh char/figures.tcl hold|flip CELL ..."
        exit 1
    }
    if {[catch {figures::main [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr $message
        exit 1
    }
}
