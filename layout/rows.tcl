namespace eval rows {

    # KIT RULES
    variable cut          0.16     ;# Cnt.a
    variable cut_enclosure 0.07    ;# Cnt.c
    variable cut_to_gate  0.11     ;# Cnt.f
    variable gate_endcap  0.18     ;# Gat.c
    variable gate_to_active 0.07   ;# Gat.d
    variable gate_space   0.18     ;# Gat.b
    variable active_width 0.15     ;# Act.a
    variable end_extension 0.23    ;# Act.c
    variable cut_height   0.30     ;# Cnt.a with Cnt.c on both sides
    variable psd_enclosure 0.03    ;# pSD.c1
}

# A row is a list that alternates diffusion nets and device names, starting and
# ending with a net. The N row and the P row are placed column by column, so
# both lists have the same length. A "." in place of a device leaves its column
# empty in that row: the diffusion runs on where the nets on both sides are the
# same, and breaks otherwise. A "|" always breaks it, and a "-" in place of a
# net draws no diffusion.
#
# Options: least {column width ...} widens columns, base moves the N row up
# from the template's edge, split keeps every N and P gate on its own poly,
# and contacted {net ...} cuts nets that meet one column only, such as the
# node of a diode-connected device.
proc rows::columns {nrow prow devices ports {options {}}} {
    variable base $template::nactive_y0
    variable split 0
    set least {}
    set forced {}
    dict for {key value} $options {
        switch -- $key {
            least { set least $value }
            base { set base $value }
            split { set split $value }
            contacted { set forced $value }
            default { error "rows: unknown option '$key'" }
        }
    }
    foreach net $forced {
        if {$net ni $nrow && $net ni $prow} {
            error "rows: $net is in neither row"
        }
    }
    if {[llength $nrow] != [llength $prow]} {
        error "rows: the N row has [llength $nrow] items and the P row [llength $prow]"
    }
    if {[llength $nrow] % 2 == 0 || [llength $nrow] < 3} {
        error "rows: a row needs net, device, net, ... with an odd count of items"
    }

    # CHECK DEVICES AGAINST THE ROWS
    set used {}
    foreach row [list $nrow $prow] type {n p} {
        for {set i 1} {$i < [llength $row]} {incr i 2} {
            set name [lindex $row $i]
            set sides [list [lindex $row [expr {$i - 1}]] [lindex $row [expr {$i + 1}]]]
            if {$name in {. |}} {
                continue
            }
            if {"-" in $sides} {
                error "rows: $name has no diffusion on one side"
            }
            if {![dict exists $devices $name]} {
                error "rows: $name is not in the schematic"
            }
            if {$name in $used} {
                error "rows: $name is placed twice"
            }
            lappend used $name
            set device [dict get $devices $name]
            if {[dict get $device type] ne $type} {
                error "rows: $name is not a [string toupper $type]MOS device"
            }
            if {[dict get $device ng] != 1} {
                error "rows: $name has [dict get $device ng] fingers, which rows do not draw"
            }
            set terminals [list [dict get $device drain] [dict get $device source]]
            if {[lsort $sides] ne [lsort $terminals]} {
                error "rows: $name joins $terminals, not $sides"
            }
        }
    }
    foreach name [dict keys $devices] {
        if {$name ni $used} {
            error "rows: $name is not placed"
        }
    }
    dict for {i width} $least {
        if {![string is integer -strict $i] || $i < 0 || $i >= [llength $nrow]} {
            error "rows: no column $i to widen"
        }
    }

    # CONTACTED NETS
    set count [dict create]
    for {set i 0} {$i < [llength $nrow]} {incr i 2} {
        foreach row [list $nrow $prow] {
            set net [lindex $row $i]
            if {$net ne "-"} {
                dict incr count $net
            }
        }
    }

    set columns {}
    set x 0.0
    for {set i 0} {$i < [llength $nrow]} {incr i} {
        if {$i % 2} {
            set column [rows::gate_column $nrow $prow $i $devices]
        } else {
            set column [rows::diffusion_column $nrow $prow $i $devices [concat $ports $forced] $count]
        }
        set width [dict get $column width]
        set extra 0.0
        if {[dict exists $least $i] && [dict get $least $i] > $width} {
            set extra [expr {[dict get $least $i] - $width}]
            set width [dict get $least $i]
        }
        dict set column width $width
        dict set column x0 $x
        dict set column x1 [expr {$x + $width}]
        if {[dict exists $column left]} {
            # A widened column moves its cut away from the gates beside it,
            # evenly where there are gates on both sides.
            set shift [expr {$extra / 2.0}]
            if {![dict get $column gate_left] && [dict get $column gate_right]} {
                set shift 0.0
            } elseif {![dict get $column gate_right] && [dict get $column gate_left]} {
                set shift $extra
            }
            dict set column cut_x [expr {$x + [dict get $column left] + $shift}]
        } else {
            dict set column centre [expr {$x + $width / 2.0}]
        }
        lappend columns $column
        set x [expr {$x + $width}]
    }
    return $columns
}

# Whether a row runs on through the empty gate column i: the same net on both
# sides.
proc rows::bridged {row i} {
    set left [lindex $row [expr {$i - 1}]]
    set right [lindex $row [expr {$i + 1}]]
    expr {[lindex $row $i] eq "." && $left ne "-" && $left eq $right}
}

proc rows::gate_column {nrow prow i devices} {
    variable active_width
    variable end_extension
    set column [dict create kind gate]
    set width 0.0
    foreach row [list $nrow $prow] side {n p} {
        set name [lindex $row $i]
        if {$name in {. |}} {
            set bridge [rows::bridged $row $i]
            dict set column $side [dict create device "" bridge $bridge]
            if {!$bridge && [lindex $row [expr {$i - 1}]] ne "-"
                    && [lindex $row [expr {$i + 1}]] ne "-"} {
                set width [rows::greatest $width 0.21]   ;# Act.b
            }
            continue
        }
        set device [dict get $devices $name]
        dict set column $side [dict create             device $name gate [dict get $device gate]             w [dict get $device w] l [dict get $device l] bridge 0]
        set width [rows::greatest $width [dict get $device l]]
    }
    dict set column width $width
    return $column
}

# Width of the device on side i of a diffusion column, 0 where there is none
proc rows::neighbour {row i devices} {
    if {$i < 0 || $i >= [llength $row] || [lindex $row $i] in {. |}} {
        return 0.0
    }
    dict get $devices [lindex $row $i] w
}

proc rows::diffusion_column {nrow prow i devices ports count} {
    variable cut
    variable cut_enclosure
    variable cut_to_gate
    variable gate_to_active
    variable active_width
    variable end_extension
    variable gate_space
    variable cut_height

    set last [expr {[llength $nrow] - 1}]
    set column [dict create kind diffusion gate_left 0 gate_right 0]
    set left 0.0
    set right 0.0
    set bare 0.0
    foreach row [list $nrow $prow] side {n p} {
        set net [lindex $row $i]
        if {$net eq "-"} {
            dict set column $side [dict create net - contacted 0 height 0.0                 step_left 0 step_right 0]
            continue
        }
        set contacted [expr {$net in $ports || [dict get $count $net] > 1}]

        # Each side is a gate, a bridge to more diffusion, or the end
        set gate_left [expr {$i > 0 && [lindex $row [expr {$i - 1}]] ni {. |}}]
        set gate_right [expr {$i < $last && [lindex $row [expr {$i + 1}]] ni {. |}}]
        set bridge_left [expr {$i > 0 && [rows::bridged $row [expr {$i - 1}]]}]
        set bridge_right [expr {$i < $last && [rows::bridged $row [expr {$i + 1}]]}]
        set end_left [expr {!$gate_left && !$bridge_left}]
        set end_right [expr {!$gate_right && !$bridge_right}]
        if {$gate_left} { dict set column gate_left 1 }
        if {$gate_right} { dict set column gate_right 1 }

        set wleft [rows::neighbour $row [expr {$i - 1}] $devices]
        set wright [rows::neighbour $row [expr {$i + 1}] $devices]
        set height [rows::greatest $wleft $wright]
        if {$contacted} {
            set height [rows::greatest $height $cut_height]
        }
        if {$height == 0} {
            error "rows: $net in column $i has no device beside it"
        }

        # A gate narrower than its diffusion keeps Gat.d to the taller part.
        set step_left [expr {$gate_left && $wleft < $height - 1e-9}]
        set step_right [expr {$gate_right && $wright < $height - 1e-9}]

        if {$contacted} {
            set half [expr {$cut / 2.0}]
            foreach edge {left right} gate [list $gate_left $gate_right]                     end [list $end_left $end_right] step [list $step_left $step_right] {
                if {$gate} {
                    set need [expr {$half + [rows::greatest $cut_to_gate                         [expr {$step ? $cut_enclosure + $gate_to_active : 0}]]}]
                } elseif {$end} {
                    set need [expr {$cut_enclosure + $half}]
                } else {
                    set need $half
                }
                set $edge [rows::greatest [set $edge] $need]
            }
        } elseif {$end_left || $end_right} {
            set bare [rows::greatest $bare $end_extension]
        } elseif {$step_left || $step_right} {
            set bare [rows::greatest $bare [expr {$gate_to_active + $active_width}]]
        } elseif {$gate_left && $gate_right} {
            set bare [rows::greatest $bare $gate_space]
        }
        dict set column $side [dict create net $net contacted $contacted height $height \
            step_left $step_left step_right $step_right]
    }
    if {$left > 0} {
        dict set column left $left
    }
    dict set column width [rows::greatest [expr {$left + $right}] $bare]
    return $column
}

# Rectangles of active, poly and diffusion cuts, in microns from the left edge
# of the active. Each item is {layer net x0 y0 x1 y1}.
proc rows::shapes {columns} {
    variable cut
    variable cut_enclosure
    variable gate_to_active

    set shapes {}
    set last [expr {[llength $columns] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        set column [lindex $columns $i]
        set x0 [dict get $column x0]
        set x1 [dict get $column x1]
        foreach side {n p} {
            set item [dict get $column $side]
            if {[dict get $column kind] eq "gate"} {
                if {[dict get $item device] ne ""} {
                    lassign [rows::span $side [dict get $item w]] y0 y1
                    lappend shapes [list ${side}diff "" \
                        [expr {$x0 - $gate_to_active}] $y0 [expr {$x1 + $gate_to_active}] $y1]
                } elseif {[dict get $item bridge]} {
                    set height [rows::least \
                        [dict get [lindex $columns [expr {$i - 1}]] $side height] \
                        [dict get [lindex $columns [expr {$i + 1}]] $side height]]
                    lassign [rows::span $side $height] y0 y1
                    lappend shapes [list ${side}diff "" $x0 $y0 $x1 $y1]
                }
                continue
            }
            if {[dict get $item net] eq "-"} {
                continue
            }
            lassign [rows::span $side [dict get $item height]] y0 y1
            set left [expr {[dict get $item step_left] ? $x0 + $gate_to_active : $x0}]
            set right [expr {[dict get $item step_right] ? $x1 - $gate_to_active : $x1}]
            lappend shapes [list ${side}diff [dict get $item net] $left $y0 $right $y1]
            if {[dict get $item contacted]} {
                set cx [dict get $column cut_x]
                lappend shapes [list ${side}dc [dict get $item net] \
                    [expr {$cx - $cut / 2.0}] [expr {$y0 + $cut_enclosure}] \
                    [expr {$cx + $cut / 2.0}] [expr {$y1 - $cut_enclosure}]]
            }
        }
        if {[dict get $column kind] eq "gate"} {
            lappend shapes {*}[rows::poly $column]
        }
    }
    rows::check_span $shapes
    return $shapes
}

# Vertical extent of a diffusion of height h in row side n or p
proc rows::span {side h} {
    variable base
    if {$side eq "n"} {
        if {![info exists base]} {
            set base $template::nactive_y0
        }
        return [list $base [expr {$base + $h}]]
    }
    set y1 $template::pactive_y1
    return [list [expr {$y1 - $h}] $y1]
}

# Whether the N and P gates of a column share one poly line
proc rows::joined {column} {
    variable split
    set n [dict get $column n]
    set p [dict get $column p]
    expr {!$split && [dict get $n device] ne "" && [dict get $p device] ne ""
        && [dict get $n gate] eq [dict get $p gate]}
}

proc rows::poly {column} {
    variable gate_endcap
    set centre [dict get $column centre]
    set n [dict get $column n]
    set p [dict get $column p]
    set shapes {}
    if {[rows::joined $column]} {
        lassign [rows::span n [dict get $n w]] ny0 ny1
        lassign [rows::span p [dict get $p w]] py0 py1
        set half [expr {[rows::least [dict get $n l] [dict get $p l]] / 2.0}]
        lappend shapes [list poly [dict get $n gate] [expr {$centre - $half}] $ny1 \
            [expr {$centre + $half}] $py0]
    }
    foreach item [list $n $p] side {n p} {
        if {[dict get $item device] eq ""} {
            continue
        }
        lassign [rows::span $side [dict get $item w]] y0 y1
        set half [expr {[dict get $item l] / 2.0}]
        lappend shapes [list poly [dict get $item gate] \
            [expr {$centre - $half}] [expr {$y0 - $gate_endcap}] \
            [expr {$centre + $half}] [expr {$y1 + $gate_endcap}]]
    }
    return $shapes
}

proc rows::check_span {shapes} {
    foreach shape $shapes {
        lassign $shape layer net x0 y0 x1 y1
        if {$layer eq "ndiff" && $y1 > $template::nactive_y1 + 1e-9} {
            error [format "rows: N diffusion reaches %.3f, above the template's %.3f" \
                $y1 $template::nactive_y1]
        }
        if {$layer eq "pdiff" && $y0 < $template::pactive_y0 - 1e-9} {
            error [format "rows: P diffusion reaches %.3f, below the template's %.3f" \
                $y0 $template::pactive_y0]
        }
    }
}

# PICKERS
proc rows::greatest {a b} {
    expr {$a >= $b ? $a : $b}
}

proc rows::least {a b} {
    expr {$a <= $b ? $a : $b}
}
