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
}

# A row is a list that alternates diffusion nets and device names, starting and
# ending with a net. The N row and the P row are placed column by column, so
# both lists have the same length.
proc rows::columns {nrow prow devices ports} {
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
            set sides [list [lindex $row [expr {$i - 1}]] [lindex $row [expr {$i + 1}]]]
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

    # CONTACTED NETS
    set count [dict create]
    for {set i 0} {$i < [llength $nrow]} {incr i 2} {
        dict incr count [lindex $nrow $i]
        dict incr count [lindex $prow $i]
    }

    set columns {}
    set x 0.0
    for {set i 0} {$i < [llength $nrow]} {incr i} {
        if {$i % 2} {
            set column [rows::gate_column $nrow $prow $i $devices]
        } else {
            set column [rows::diffusion_column $nrow $prow $i $devices $ports $count]
        }
        set width [dict get $column width]
        dict set column x0 $x
        dict set column x1 [expr {$x + $width}]
        if {[dict exists $column left]} {
            dict set column cut_x [expr {$x + [dict get $column left]}]
        } else {
            dict set column centre [expr {$x + $width / 2.0}]
        }
        lappend columns $column
        set x [expr {$x + $width}]
    }
    return $columns
}

proc rows::gate_column {nrow prow i devices} {
    set column [dict create kind gate]
    set width 0.0
    foreach row [list $nrow $prow] side {n p} {
        set device [dict get $devices [lindex $row $i]]
        dict set column $side [dict create \
            device [lindex $row $i] gate [dict get $device gate] \
            w [dict get $device w] l [dict get $device l]]
        set width [rows::greatest $width [dict get $device l]]
    }
    dict set column width $width
    return $column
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
    set column [dict create kind diffusion]
    set left 0.0
    set right 0.0
    set bare 0.0
    foreach row [list $nrow $prow] side {n p} {
        set net [lindex $row $i]
        set contacted [expr {$net in $ports || [dict get $count $net] > 1}]

        # Neighbour gate widths, 0 where the row ends
        set wleft 0.0
        set wright 0.0
        if {$i > 0} {
            set wleft [dict get $devices [lindex $row [expr {$i - 1}]] w]
        }
        if {$i < $last} {
            set wright [dict get $devices [lindex $row [expr {$i + 1}]] w]
        }
        set height [rows::greatest $wleft $wright]
        if {$contacted} {
            set height [rows::greatest $height $cut_height]
        }

        # A gate narrower than its diffusion keeps Gat.d to the taller part.
        set step_left [expr {$i > 0 && $wleft < $height - 1e-9}]
        set step_right [expr {$i < $last && $wright < $height - 1e-9}]

        if {$contacted} {
            set half [expr {$cut / 2.0}]
            if {$i == 0} {
                set need_left [expr {$cut_enclosure + $half}]
            } else {
                set need_left [expr {$half + [rows::greatest $cut_to_gate \
                    [expr {$step_left ? $cut_enclosure + $gate_to_active : 0}]]}]
            }
            if {$i == $last} {
                set need_right [expr {$cut_enclosure + $half}]
            } else {
                set need_right [expr {$half + [rows::greatest $cut_to_gate \
                    [expr {$step_right ? $cut_enclosure + $gate_to_active : 0}]]}]
            }
            set left [rows::greatest $left $need_left]
            set right [rows::greatest $right $need_right]
        } elseif {$i == 0 || $i == $last} {
            set bare [rows::greatest $bare $end_extension]
        } elseif {$step_left || $step_right} {
            set bare [rows::greatest $bare [expr {$gate_to_active + $active_width}]]
        } else {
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
                lassign [rows::span $side [dict get $item w]] y0 y1
                lappend shapes [list ${side}diff "" \
                    [expr {$x0 - $gate_to_active}] $y0 [expr {$x1 + $gate_to_active}] $y1]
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
    if {$side eq "n"} {
        set y0 $template::nactive_y0
        return [list $y0 [expr {$y0 + $h}]]
    }
    set y1 $template::pactive_y1
    return [list [expr {$y1 - $h}] $y1]
}

proc rows::poly {column} {
    variable gate_endcap
    set centre [dict get $column centre]
    set n [dict get $column n]
    set p [dict get $column p]
    lassign [rows::span n [dict get $n w]] ny0 ny1
    lassign [rows::span p [dict get $p w]] py0 py1
    set shapes {}
    if {[dict get $n gate] eq [dict get $p gate]} {
        set half [expr {[rows::least [dict get $n l] [dict get $p l]] / 2.0}]
        lappend shapes [list poly [dict get $n gate] [expr {$centre - $half}] $ny1 \
            [expr {$centre + $half}] $py0]
    }
    foreach item [list $n $p] y0 [list $ny0 $py0] y1 [list $ny1 $py1] {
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
