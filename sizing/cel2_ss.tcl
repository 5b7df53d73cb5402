set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {char/cells.tcl char/spice.tcl char/pool.tcl char/liberty.tcl
        layout/copy.tcl sizing/bench.tcl sizing/schematic.tcl sizing/search.tcl sizing/record.tcl} {
    source [file join $root $part]
}

namespace eval sizing {
    variable root $::root
    variable cell CEL2_SS_X1
    variable start [file join $::root tests cases cel2_ss_start.sch]
    variable folder [file join $::root build sizing]
    variable limits [file join $::root signoff birch.limits.toml]
    variable typical typ_1p20V_25C

    # SEARCH
    variable count 24
    variable schedule {0.12 0.06 0.03}
    variable delay_factor 1.2      ;# both delays from B, against the start's

    # Each coordinate sets one size of its devices, in microns.
    variable coordinates {
        stack_p {w {MP1 MP2}}
        stack_n {w {MN1 MN2}}
        keeper  {w {MPK MNK}}
        out_p   {w {MPO}}
        out_n   {w {MNO}}
    }

    # Below 0.30 a contacted diffusion is taller than its gate and Magic flags
    # the step. The upper ends are the widest that Magic draws clean with the
    # other devices at the start's widths.
    variable ranges {
        stack_p {0.30 1.50}
        stack_n {0.30 0.87}
        keeper  {0.15 0.45}
        out_p   {0.30 1.29}
        out_n   {0.30 0.90}
    }

    # BENCHES
    variable benches {
        cel2_handshake {energy_fj supply_fj input_fj load_fj delay_rise_ps delay_fall_ps}
        cel2_flip      {rise_mv fall_mv margin_mv}
    }

    variable number 0
}

# A bound of one specification row, read from the locked limits file.
proc sizing::limit {path row key} {
    set text [bench::slurp $path]
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\[" \x02} $block] \x02] 0]
        if {![regexp -line "^name\\s*=\\s*\"$row\"\\s*$" $block]} {
            continue
        }
        if {![regexp -line "^$key\\s*=\\s*(\\S+)\\s*$" $block -> value]} {
            error "sizing: row $row of $path has no $key"
        }
        if {![string is double -strict $value]} {
            error "sizing: $key of row $row is '$value', not a number"
        }
        return $value
    }
    error "sizing: no row $row in $path"
}

proc sizing::sizes {point} {
    variable coordinates
    set sizes {}
    dict for {coordinate value} $point {
        lassign [dict get $coordinates $coordinate] key devices
        foreach device $devices {
            dict set sizes $device $key $value
        }
    }
    return $sizes
}

# EVALUATION
# Each point is drawn, extracted and simulated in its own folder under its own
# cell name, so no two evaluations share a file.
proc sizing::evaluate {point} {
    variable cell
    variable number
    variable folder
    set tag [format E%02d [incr number]]
    set name ${cell}_$tag
    set here [file join $folder eval_[string range $tag 1 end]]
    file delete -force $here
    file mkdir $here

    netlist $here $name $point
    set drawn [draw $here $name]
    set extracted [extract $here $name]
    set result [dict merge [dict create tag $tag] $drawn [simulate $here $name $extracted]]

    variable typical
    dict set result energy [dict get $result energy_fj.$typical]
    puts [format "sizing: %s %s: %.3f fJ, %.1f and %.1f ps, %.1f mV" $tag \
        [join [lmap {coordinate value} $point {format %s=%.2f $coordinate $value}]] \
        [dict get $result energy] [dict get $result delay_rise_ps.$typical] \
        [dict get $result delay_fall_ps.$typical] [dict get $result margin_mv.$typical]]
    return $result
}

# STEP 1: schematic with the point's sizes, and its LVS netlist
proc sizing::netlist {here name point} {
    variable start
    set schematic [file join $here $name.sch]
    set channel [open $schematic w]
    puts -nonewline $channel [schematic::sizes [bench::slurp $start] [sizes $point]]
    close $channel

    file mkdir [file join $here schematic]
    set log [file join $here xschem.log]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    if {[catch {exec xschem -n -s -q -x --rcfile $rc \
            --tcl {set lvs_netlist 1; set top_is_subckt 1; set undo_type memory} \
            -o [file join $here schematic] -N $name.spice $schematic > $log 2>@1} message]} {
        error "sizing: xschem failed on $name, see $log: $message"
    }
    set netlist [file join $here schematic $name.spice]
    if {![file readable $netlist] || ![regexp -line "^\\.subckt $name " [bench::slurp $netlist]]} {
        error "sizing: xschem wrote no subcircuit $name, see $log"
    }
}

# STEP 2: layout by the cell's own script, drawn under the new name
proc sizing::draw {here name} {
    variable root
    variable cell
    set drc [copy::draw $root $here [file join cells $cell $cell.tcl] $cell $name]
    lassign [liberty::size [file join $here views lef $name.lef]] width height
    dict create area [expr {$width * $height}] drc $drc
}

# STEP 3: extraction by signoff on a configuration of this folder. A tapless
# cell needs TAP listed as its tap, or the match finds the well and the
# substrate open.
proc sizing::extract {here name} {
    variable root
    set channel [open [file join $here extract.toml] w]
    puts $channel [join [list \
        {kind = "cells"} {kit = "ihp-sg13g2"} "" {[library]} \
        "cells = \[\"$name\", \"TAP\"\]" \
        {layout = "gds/{cell}.gds"} {schematic = "schematic/{cell}.spice"} {tap = "TAP"} "" \
        {[[cell]]} {name = "TAP"} \
        "layout = \"[file join $root build gds TAP.gds]\"" \
        "schematic = \"[file join $root build schematic TAP.spice]\""] \n]
    close $channel

    set previous [pwd]
    cd $here
    set failed [catch {exec signoff extract extract.toml $name > extract.log 2>@1}]
    cd $previous
    set netlist [file join $here build extracted $name.spice]
    if {$failed || ![file readable $netlist]} {
        error "sizing: signoff extract failed on $name, see [file join $here extract.log]"
    }
    return $netlist
}

# STEP 4: both benches at both corners, in parallel up to the cores
proc sizing::simulate {here name netlist} {
    variable root
    variable cell
    variable benches
    set runs {}
    foreach bench [dict keys $benches] {
        foreach corner [dict keys $::cells::corners] {
            set run [file join $here $bench.$corner]
            bench::write $run [file join $root benches $bench.sp] $netlist $cell $name $corner
            pool::spiceinit $run
            lappend runs $run
        }
    }
    set failures [pool::run $runs [pool::cores]]
    if {[llength $failures] > 0} {
        error "sizing: ngspice failed on $name: $failures"
    }
    set result {}
    dict for {bench keys} $benches {
        foreach corner [dict keys $::cells::corners] {
            dict for {key value} [bench::figures [file join $here $bench.$corner ngspice.log] $keys] {
                dict set result $key.$corner $value
            }
        }
    }
    return $result
}

# A point is feasible when it meets the flip margin at every corner, keeps
# both delays within the factor of the start's at every corner, draws no
# larger than the start and is clean in Magic's DRC.
proc sizing::feasible {margin result reference} {
    variable delay_factor
    foreach corner [dict keys $::cells::corners] {
        if {[dict get $result margin_mv.$corner] < $margin} {
            return 0
        }
        foreach key {delay_rise_ps delay_fall_ps} {
            if {[dict get $result $key.$corner]
                    > $delay_factor * [dict get $reference $key.$corner]} {
                return 0
            }
        }
    }
    expr {[dict get $result area] <= [dict get $reference area] + 1e-6
        && [dict get $result drc] == 0}
}

# RECORD
proc sizing::record {path records final} {
    variable coordinates
    variable typical
    set corners [dict keys $::cells::corners]
    set header [list eval step coordinate {*}[dict keys $coordinates]]
    foreach corner $corners {
        lappend header energy_fj.$corner delay_rise_ps.$corner delay_fall_ps.$corner \
            margin_mv.$corner
    }
    lappend header supply_fj.$typical input_fj.$typical load_fj.$typical area_um2 drc \
        feasible kept final
    set rows {}
    set index 0
    foreach record $records {
        set result [dict get $record result]
        set row [list [dict get $result tag] [dict get $record step] [dict get $record coordinate]]
        foreach coordinate [dict keys $coordinates] {
            lappend row [format %.2f [dict get $record point $coordinate]]
        }
        foreach corner $corners {
            lappend row [format %.3f [dict get $result energy_fj.$corner]] \
                [format %.2f [dict get $result delay_rise_ps.$corner]] \
                [format %.2f [dict get $result delay_fall_ps.$corner]] \
                [format %.1f [dict get $result margin_mv.$corner]]
        }
        lappend row [format %.3f [dict get $result supply_fj.$typical]] \
            [format %.3f [dict get $result input_fj.$typical]] \
            [format %.3f [dict get $result load_fj.$typical]] \
            [format %.4f [dict get $result area]] [dict get $result drc] \
            [dict get $record feasible] [dict get $record kept] [expr {$index == $final}]
        lappend rows $row
        incr index
    }
    record::write $path $header $rows
}

proc sizing::main {} {
    variable root
    variable cell
    variable start
    variable folder
    variable limits
    variable count
    variable schedule
    variable coordinates
    variable ranges
    variable typical
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(PDK) ihp-sg13g2
    file mkdir [file join $::env(HOME) .xschem]
    foreach needed [list [file join $root build gds TAP.gds] [file join $root build schematic TAP.spice]] {
        if {![file readable $needed]} {
            error "sizing: no $needed; build TAP first"
        }
    }
    file delete -force $folder
    file mkdir $folder
    set begin [clock seconds]

    set text [bench::slurp $start]
    set point {}
    dict for {coordinate entry} $coordinates {
        lassign $entry key devices
        set values [lsort -unique [dict values [schematic::size $text $devices $key]]]
        if {[llength $values] != 1} {
            error "sizing: the devices of $coordinate start at different sizes: $values"
        }
        dict set point $coordinate [lindex $values 0]
    }
    set margin [limit $limits cel2_flip_margin min]

    set records [search::run $point $ranges $schedule $count sizing::evaluate \
        [list sizing::feasible $margin]]
    set final [search::least $records]
    record [file join $folder record.csv] $records $final

    set best [lindex $records $final]
    set text [schematic::sizes [bench::slurp $start] [sizes [dict get $best point]]]
    set channel [open [file join $folder $cell.sch] w]
    puts -nonewline $channel $text
    close $channel

    set first [dict get [lindex $records 0] result energy]
    set last [dict get $best result energy]
    puts [format "sizing: %d evaluations in %d s" [llength $records] [expr {[clock seconds] - $begin}]]
    puts [format "sizing: start %.3f fJ, final %.3f fJ at %s (%s), %.1f %% less" $first $last \
        [dict get $best result tag] [dict get $best point] [expr {100.0 * ($first - $last) / $first}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main} message]} {
        puts stderr $message
        exit 1
    }
}
