set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {cells deck spice tables liberty pool} {
    source [file join $root char $part.tcl]
}

namespace eval char {
    variable root $::root
    variable build [file join $::root build char]

    proc netlist {cell} {
        variable root
        set path [file join $root build extracted $cell.spice]
        if {![file readable $path]} {
            error "char: no extracted netlist $path; run signoff extract first"
        }
        return $path
    }

    # JOBS
    # One job is one ngspice run: a whole delay table, the hidden edges of a
    # cell, or its leakage states.
    proc jobs {cells} {
        set jobs {}
        foreach corner [dict keys $::cells::corners] {
            foreach cell $cells {
                if {![cells::characterised $cell]} {
                    continue
                }
                set number 0
                foreach arc [cells::get $cell arcs] {
                    lappend jobs [list $corner $cell arc$number [list [list arc arc$number $arc]]]
                    incr number
                }
                set sweeps {}
                set number 0
                foreach entry [cells::get $cell hidden] {
                    lappend sweeps [list hidden hidden$number $entry]
                    incr number
                }
                if {[llength $sweeps] > 0} {
                    lappend jobs [list $corner $cell hidden $sweeps]
                }
                set sweeps {}
                set number 0
                foreach entry [cells::get $cell states] {
                    lappend sweeps [list state state$number $entry]
                    incr number
                }
                lappend jobs [list $corner $cell states $sweeps]
            }
        }
        return $jobs
    }

    # Longest runs first, so that no long table is left for one core at the
    # end: the domino cells' tables and hidden edges (their falling arcs wait
    # for a set phase), then the others, and the DC points of the states last.
    # lsort keeps the list order within a weight.
    proc weight {job} {
        lassign $job corner cell name
        if {$name eq "states"} {
            return 0
        }
        expr {[cells::get $cell precharge] ne "" ? 2 : 1}
    }

    proc order {jobs} {
        set weighted [lmap job $jobs {list [weight $job] $job}]
        lmap entry [lsort -integer -decreasing -index 0 $weighted] {lindex $entry 1}
    }

    proc folder {corner cell name} {
        variable build
        file join $build $corner $cell $name
    }

    proc prepare {job} {
        lassign $job corner cell name sweeps
        set folder [folder $corner $cell $name]
        file delete -force $folder
        file mkdir $folder
        deck::write [file join $folder deck.sp] $cell $corner [netlist $cell] $sweeps
        pool::spiceinit $folder
        return $folder
    }

    # A job whose deck cannot be written counts as failed, like a run that fails.
    proc pool {jobs workers} {
        set owners {}
        set failed {}
        foreach job $jobs {
            if {[catch {prepare $job} folder]} {
                lappend failed [list $job $folder]
            } else {
                dict set owners $folder $job
            }
        }
        foreach {folder message} [pool::run [dict keys $owners] $workers] {
            lappend failed [list [dict get $owners $folder] $message]
        }
        foreach entry $failed {
            lassign $entry job message
            lassign $job corner cell name
            puts stderr "char: ngspice failed on $corner $cell $name: $message"
        }
        if {[llength $failed] > 0} {
            error "char: [llength $failed] ngspice runs failed"
        }
    }

    # RESULTS
    proc log {corner cell name} {
        spice::read [file join [folder $corner $cell $name] ngspice.log]
    }

    # Capacitance entries by pin, each tagged with the edge of its run.
    proc gather {varname entry caps} {
        upvar $varname result
        foreach item $caps {
            dict lappend result [dict get $entry pin] [linsert $item end [dict get $entry edge]]
        }
    }

    proc collect {corner cell} {
        set slews $::cells::slews
        set loads $::cells::loads
        set vdd [cells::corner $corner vdd]
        set count [expr {[llength $slews] * [llength $loads]}]
        set keys {d tr qdd qin i0 i1 t tstop}
        set caps {}
        set arcs {}
        set number 0
        foreach arc [cells::get $cell arcs] {
            set points [spice::points [log $corner $cell arc$number] arc$number $count $keys]
            set table [tables::arc $points $slews $loads $vdd [dict get $arc out] [dict get $arc edge]]
            lappend arcs [dict merge $arc [dict remove $table caps]]
            gather caps $arc [dict get $table caps]
            incr number
        }

        set hidden {}
        set number 0
        if {[llength [cells::get $cell hidden]] > 0} {
            set result [log $corner $cell hidden]
        }
        set outputs [cells::outputs $cell]
        set levels {}
        for {set index 0} {$index < [llength $outputs]} {incr index} {
            lappend levels y0_$index y1_$index
        }
        foreach entry [cells::get $cell hidden] {
            set points [spice::points $result hidden$number [llength $slews] \
                [list qdd qin i0 i1 {*}$levels t tstop]]
            set table [tables::hidden $points $slews $vdd [dict get $entry edge] [llength $outputs]]
            lappend hidden [dict merge $entry [dict remove $table caps]]
            gather caps $entry [dict get $table caps]
            incr number
        }

        set states {}
        set result [log $corner $cell states]
        set number 0
        set keys pleak
        for {set index 0} {$index < [llength $outputs]} {incr index} {
            lappend keys y_$index
        }
        foreach entry [cells::get $cell states] {
            set point [lindex [spice::points $result state$number 1 $keys] 0]
            set held [lmap output $outputs {deck::held $cell $output [dict get $entry when]}]
            lappend states [list when [dict get $entry when] \
                value [tables::leakage $point $vdd $held]]
            incr number
        }

        set pins {}
        set slew [dict get $::cells::stated slew]
        set load [lindex $loads 0]
        foreach pin [cells::get $cell inputs] {
            foreach edge {rise fall} {
                set list {}
                foreach entry [dict get $caps $pin] {
                    if {[lindex $entry 3] eq $edge} {
                        lappend list $entry
                    }
                }
                dict set pins $pin $edge [tables::pin $list $slew $load]
            }
        }
        dict create corner $corner vdd $vdd arcs $arcs hidden $hidden states $states pins $pins
    }

    proc save {path data} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel $data
        close $channel
    }

    proc main {cells} {
        variable build
        variable root
        if {![info exists ::env(PDK_ROOT)]} {
            set ::env(PDK_ROOT) /opt/pdk
        }
        set workers [pool::cores]

        set start [clock seconds]
        set jobs [order [jobs $cells]]
        pool $jobs $workers
        puts "char: [llength $jobs] ngspice runs on $workers cores in\
            [expr {[clock seconds] - $start}] s"

        foreach corner [dict keys $::cells::corners] {
            set results {}
            foreach cell $cells {
                if {[cells::characterised $cell]} {
                    set data [collect $corner $cell]
                    save [file join $build $corner $cell.dict] $data
                    dict set results $cell $data
                }
            }
            set lib [file join $root build views lib birch_$corner.lib]
            liberty::write $lib $corner $cells $results
            puts "char: wrote $lib"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cells $argv
    if {[llength $cells] == 0} {
        set cells [cells::names]
    }
    if {[catch {char::main $cells} message]} {
        puts stderr $message
        exit 1
    }
}
