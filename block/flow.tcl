set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]
source [file join $root block violations.tcl]

if {![info exists ::env(DESIGN)]} {
    puts stderr "flow: set DESIGN to the block's name"
    exit 1
}
set design $::env(DESIGN)
set out [file join $root build block $design]
file mkdir $out

proc step {name script} {
    set start [clock milliseconds]
    uplevel #0 $script
    puts [format "flow: %s took %.2f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc microns {value} {
    ord::dbu_to_microns $value
}

# READ
step read {
    read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    read_lef [file join $root build views lef $template::site.lef]
    foreach lef [lsort [glob [file join $root build views lef *.lef]]] {
        if {[file tail $lef] ne "$template::site.lef"} {
            read_lef $lef
        }
    }
    read_verilog [file join $root block $design $design.v]
    link_design $design
}

# FLOORPLAN
# The core is near square at the template's utilisation, with room for a TAP
# at both ends of every row, and starts on both track grids.
step floorplan {
    set site $template::site_width
    set height $template::height
    set area 0.0
    foreach inst [[ord::get_db_block] getInsts] {
        set master [$inst getMaster]
        set area [expr {$area + [microns [$master getWidth]] * [microns [$master getHeight]]}]
    }
    set core [expr {$area / $template::block_utilisation}]
    set rows [expr {max(1, round(sqrt($core) / $height))}]
    set sites [expr {int(ceil($core / ($rows * $height) / $site)) + 4}]
    set x0 [expr {$template::block_margin_sites * $site}]
    set y0 [expr {$template::block_margin_rows * $height}]
    set x1 [expr {$x0 + $sites * $site}]
    set y1 [expr {$y0 + $rows * $height}]
    initialize_floorplan -site $template::site \
        -die_area [list 0 0 [expr {$x1 + $x0}] [expr {$y1 + $y0}]] \
        -core_area [list $x0 $y0 $x1 $y1]

    # Horizontal layers take the Metal1 pitch and vertical ones the Metal2
    # pitch, which are also the technology LEF's.
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        make_tracks $layer -x_pitch $template::m2_pitch -x_offset $template::m2_offset \
            -y_pitch $template::m1_pitch -y_offset 0
    }
}

# TAPS
step taps {
    tapcell -tapcell_master TAP -endcap_master TAP \
        -distance [expr {$template::tap_sites * $template::site_width}]
}

# POWER
step power {
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
    set_voltage_domain -power VDD -ground VSS
    define_pdn_grid -name core -pins $template::stripe_layer
    add_pdn_stripe -grid core -layer Metal1 -width $template::rail_width -followpins
    add_pdn_stripe -grid core -layer $template::stripe_layer -width $template::stripe_width \
        -pitch $template::stripe_pitch -offset $template::stripe_offset
    add_pdn_connect -grid core -layers [list Metal1 $template::stripe_layer]
    pdngen
}

# PLACEMENT
step place {
    lassign $template::pin_layers horizontal vertical
    place_pins -hor_layers $horizontal -ver_layers $vertical
    global_placement
    detailed_placement
    filler_placement FILL1
    check_placement
}

# ROUTING
step route {
    set_routing_layers -signal $template::signal_layers
    global_route
    set report [file join $out $design.drc]
    file delete $report
    detailed_route -output_drc $report -verbose 1
    set count [violations::count $report]
    puts "flow: $count router violations"
    if {$count > 0} {
        exit 1
    }
}

# REPORT
# Utilisation counts the netlist's cells against the core, with the taps and
# fillers left out.
step report {
    set block [ord::get_db_block]
    set die [$block getDieArea]
    set core [$block getCoreArea]
    puts [format "flow: die %.2f x %.2f um, core %.2f x %.2f um" \
        [microns [$die dx]] [microns [$die dy]] [microns [$core dx]] [microns [$core dy]]]
    set counts [dict create]
    set area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        dict incr counts [$master getName]
        if {[$master getName] ni {TAP FILL1}} {
            set area [expr {$area + [microns [$master getWidth]] * [microns [$master getHeight]]}]
        }
    }
    set core_area [expr {[microns [$core dx]] * [microns [$core dy]]}]
    puts [format "flow: utilisation %.1f %% (%.2f um2 of cells in %.2f um2 of core)" \
        [expr {100.0 * $area / $core_area}] $area $core_area]
    dict for {name count} [lsort -stride 2 $counts] {
        puts "flow: $count $name"
    }
}

# OUTPUT
step write {
    write_db [file join $out $design.odb]
    write_def [file join $out $design.def]
}
