set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]
source [file join $root block violations.tcl]

if {![info exists ::env(DESIGN)]} {
    puts stderr "flow: set DESIGN to the block's name"
    exit 1
}
set design $::env(DESIGN)

# BLOCK SETTINGS
# A block's own settings.tcl may name another top module, the kit's library
# and its own stripe pitch and offset.
set top $design
set library birch
set stripe_pitch $template::stripe_pitch
set stripe_offset $template::stripe_offset
set settings [file join $root block $design settings.tcl]
if {[file exists $settings]} {
    source $settings
}
if {$library ni {birch kit}} {
    puts stderr "flow: unknown library $library in $settings"
    exit 1
}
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

# LIBRARIES
# Our cells sit on the template's site and need TAP. The kit's cells tie their
# own NWell and substrate, so a block of them has no tap cell.
set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
switch $library {
    birch {
        set site $template::site
        set lefs [list [file join $root build views lef $template::site.lef]]
        foreach lef [lsort [glob [file join $root build views lef *.lef]]] {
            if {[file tail $lef] ne "$template::site.lef"} {
                lappend lefs $lef
            }
        }
        set tap TAP
        set fillers {FILL1}
    }
    kit {
        set site CoreSite
        set lefs [list [file join $stdcell lef sg13g2_stdcell.lef]]
        set tap ""
        set fillers {sg13g2_fill_1 sg13g2_fill_2}
    }
}

proc master {name} {
    set found [[ord::get_db] findMaster $name]
    if {$found eq "NULL"} {
        error "flow: no cell $name in the $::library library"
    }
    return $found
}

# Height of the ground rail, from the filler's pin that spans its width.
proc rail_width {} {
    set filler [master [lindex $::fillers 0]]
    foreach mterm [$filler getMTerms] {
        if {[$mterm getSigType] ne "GROUND"} {
            continue
        }
        foreach mpin [$mterm getMPins] {
            foreach box [$mpin getGeometry] {
                if {[$box xMin] <= 0 && [$box xMax] >= [$filler getWidth]} {
                    return [microns [$box getDY]]
                }
            }
        }
    }
    error "flow: [$filler getName] has no ground rail across its width"
}

# Our cells are drawn on the template's Metal1 and Metal2 grid, which every
# layer takes. On the kit's, a layer takes its own PITCH and OFFSET from the
# technology LEF along its direction, and across it those of the layer below
# (Metal2 for Metal1), so that vias land on both layers' tracks.
proc make_template_tracks {} {
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        make_tracks $layer -x_pitch $template::m2_pitch -x_offset $template::m2_offset \
            -y_pitch $template::m1_pitch -y_offset 0
    }
}

proc make_lef_tracks {} {
    set layers {}
    foreach layer [[ord::get_db_tech] getLayers] {
        if {[$layer getType] eq "ROUTING"} {
            lappend layers $layer
        }
    }
    set count [llength $layers]
    for {set index 0} {$index < $count} {incr index} {
        set layer [lindex $layers $index]
        set across [lindex $layers [expr {$index > 0 ? $index - 1 : 1}]]
        if {[$layer getDirection] eq [$across getDirection]
                || [$layer getPitch] <= 0 || [$across getPitch] <= 0} {
            error "flow: no crossing layer with a pitch beside [$layer getName]"
        }
        set along [list [microns [$layer getPitch]] [microns [$layer getOffset]]]
        set crossing [list [microns [$across getPitch]] [microns [$across getOffset]]]
        if {[$layer getDirection] eq "HORIZONTAL"} {
            lassign $crossing x_pitch x_offset
            lassign $along y_pitch y_offset
        } else {
            lassign $along x_pitch x_offset
            lassign $crossing y_pitch y_offset
        }
        make_tracks [$layer getName] -x_pitch $x_pitch -x_offset $x_offset \
            -y_pitch $y_pitch -y_offset $y_offset
    }
}

# READ
step read {
    read_lef $stdcell/lef/sg13g2_tech.lef
    foreach lef $lefs {
        read_lef $lef
    }
    read_verilog [file join $root block $design $design.v]
    link_design $top
}

# FLOORPLAN
# The core is near square at the template's utilisation, with room for a tap
# at both ends of every row, and starts on both track grids.
step floorplan {
    set row_site NULL
    foreach lib [[ord::get_db] getLibs] {
        if {[$lib findSite $site] ne "NULL"} {
            set row_site [$lib findSite $site]
        }
    }
    if {$row_site eq "NULL"} {
        error "flow: no site $site"
    }
    set site_width [microns [$row_site getWidth]]
    set height [microns [$row_site getHeight]]
    set tap_sites [expr {$tap eq "" ? 0 : round([microns [[master $tap] getWidth]] / $site_width)}]
    set area 0.0
    foreach inst [[ord::get_db_block] getInsts] {
        set cell [$inst getMaster]
        set area [expr {$area + [microns [$cell getWidth]] * [microns [$cell getHeight]]}]
    }
    set core [expr {$area / $template::block_utilisation}]
    set rows [expr {max(1, round(sqrt($core) / $height))}]
    set sites [expr {int(ceil($core / ($rows * $height) / $site_width)) + 2 * $tap_sites}]
    set x0 [expr {$template::block_margin_sites * $site_width}]
    set y0 [expr {$template::block_margin_rows * $height}]
    set x1 [expr {$x0 + $sites * $site_width}]
    set y1 [expr {$y0 + $rows * $height}]
    initialize_floorplan -site $site \
        -die_area [list 0 0 [expr {$x1 + $x0}] [expr {$y1 + $y0}]] \
        -core_area [list $x0 $y0 $x1 $y1]

    if {$library eq "birch"} {
        make_template_tracks
    } else {
        make_lef_tracks
    }
}

# TAPS
step taps {
    if {$tap ne ""} {
        tapcell -tapcell_master $tap -endcap_master $tap \
            -distance [expr {$template::tap_sites * $site_width}]
    }
}

# POWER
step power {
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
    set_voltage_domain -power VDD -ground VSS
    define_pdn_grid -name core -pins $template::stripe_layer
    add_pdn_stripe -grid core -layer Metal1 -width [rail_width] -followpins
    add_pdn_stripe -grid core -layer $template::stripe_layer -width $template::stripe_width \
        -pitch $stripe_pitch -offset $stripe_offset
    add_pdn_connect -grid core -layers [list Metal1 $template::stripe_layer]
    pdngen
}

# PLACEMENT
step place {
    lassign $template::pin_layers horizontal vertical
    place_pins -hor_layers $horizontal -ver_layers $vertical
    global_placement
    detailed_placement
    filler_placement $fillers
    check_placement
}

# ROUTING
step route {
    set_routing_layers -signal $template::signal_layers
    global_route
    set report [file join $out $top.drc]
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
        set cell [$inst getMaster]
        dict incr counts [$cell getName]
        if {[$cell getName] ni [concat $tap $fillers]} {
            set area [expr {$area + [microns [$cell getWidth]] * [microns [$cell getHeight]]}]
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
    write_db [file join $out $top.odb]
    write_def [file join $out $top.def]
}
