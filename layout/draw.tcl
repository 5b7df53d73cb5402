set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir .. tech template.tcl]
source [file join $layout_dir netlist.tcl]
source [file join $layout_dir rows.tcl]

namespace eval cell {
    variable build               ;# output folder, build unless set before a cell is sourced
    variable rename              ;# {CELL NEW} draws CELL under the name NEW
    variable name
    variable netlist
    variable width
    variable offset
    variable columns {}
    variable cuts {}
    variable pins {}

    # KIT RULES
    variable wire        0.16      ;# M1.a
    variable endcap      0.05      ;# M1.c1
    variable poly_pad    0.30      ;# Cnt.a with Cnt.d on both sides
    variable gate_cut    0.16      ;# Cnt.a
    variable poly_wire   0.16
}

# Rounds to the 5 nm grid of the kit.
proc cell::grid {value} {
    expr {round($value * 200.0) / 200.0}
}

proc cell::rect {layer x0 y0 x1 y1} {
    set x0 [cell::grid $x0]
    set y0 [cell::grid $y0]
    set x1 [cell::grid $x1]
    set y1 [cell::grid $y1]
    if {$x1 < $x0} { lassign [list $x1 $x0] x0 x1 }
    if {$y1 < $y0} { lassign [list $y1 $y0] y0 y1 }
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# STEP 1: new cell, sized from its schematic netlist
proc cell::start {cellname sites shift} {
    variable build
    variable rename
    if {![info exists build]} {
        set build build
    }
    if {[info exists rename] && [dict exists $rename $cellname]} {
        set cellname [dict get $rename $cellname]
    }
    variable name $cellname
    variable netlist [netlist::read $build/schematic/$cellname.spice $cellname]
    variable width [expr {$sites * $template::site_width}]
    variable offset $shift
    variable columns {}
    variable cuts {}
    variable pins {}
    variable hints {}
    drc off
    snap internal
    load $cellname -silent
    select top cell
    erase *
}

# STEP 2: transistor rows and their diffusion straps. A net cut in both rows of
# one column is strapped across the gap unless it is listed as apart.
proc cell::rows {nrow prow {apart {}} {options {}}} {
    variable netlist
    variable offset
    variable columns
    variable cuts
    variable wire
    variable endcap

    set columns [rows::columns $nrow $prow [dict get $netlist devices] \
        [dict get $netlist ports] $options]
    set shapes [rows::shapes $columns]

    # Diffusion and poly first, cuts over them
    foreach pass {{ndiff pdiff poly} {ndc pdc}} {
        foreach shape $shapes {
            lassign $shape layer net x0 y0 x1 y1
            if {$layer ni $pass} continue
            cell::rect $layer [expr {$x0 + $offset}] $y0 [expr {$x1 + $offset}] $y1
            if {$layer in {ndc pdc}} {
                lappend cuts [list [expr {$x0 + $offset}] $y0 [expr {$x1 + $offset}] $y1]
            }
        }
    }

    # Straps: each cut column gets Metal1 with an end cap past its cuts, and
    # rails are reached straight down or up.
    set half [expr {$wire / 2.0}]
    foreach column $columns {
        if {[dict get $column kind] ne "diffusion"} continue
        if {![dict exists $column cut_x]} continue
        set cx [expr {[dict get $column cut_x] + $offset}]
        set ends {}
        foreach side {n p} {
            set item [dict get $column $side]
            if {![dict get $item contacted]} {
                dict set ends $side {}
                continue
            }
            lassign [rows::span $side [dict get $item height]] y0 y1
            set y0 [expr {$y0 + $rows::cut_enclosure - $endcap}]
            set y1 [expr {$y1 - $rows::cut_enclosure + $endcap}]
            if {$side eq "n" && [dict get $item net] eq "VSS"} {
                set y0 0.0
            }
            if {$side eq "p" && [dict get $item net] eq "VDD"} {
                set y1 $template::height
            }
            cell::rect metal1 [expr {$cx - $half}] $y0 [expr {$cx + $half}] $y1
            dict set ends $side [list $y0 $y1]
        }
        set n [dict get $column n]
        set p [dict get $column p]
        if {[dict get $n contacted] && [dict get $p contacted]
                && [dict get $n net] eq [dict get $p net]
                && [dict get $n net] ni $apart} {
            cell::rect metal1 [expr {$cx - $half}] [lindex [dict get $ends n] 1] \
                [expr {$cx + $half}] [lindex [dict get $ends p] 0]
        }
    }
}

# X of a column's cut (c3) or gate centre (g5), of an access column (k2), any
# of them with an offset in microns (g7-0.145), or plain microns
proc cell::x {spec} {
    variable columns
    variable offset
    if {[string is double -strict $spec]} {
        return $spec
    }
    if {![regexp {^([cgk])(\d+)([-+][0-9.]+)?$} $spec -> kind index shift]} {
        error "cell: bad x '$spec'"
    }
    if {$shift eq ""} {
        set shift 0
    }
    switch $kind {
        k { set x [template::column_x $index] }
        c { set x [expr {[dict get [lindex $columns $index] cut_x] + $offset}] }
        g { set x [expr {[dict get [lindex $columns $index] centre] + $offset}] }
    }
    return [expr {$x + $shift}]
}

# Y of a Metal1 track (t4), of the middle of a diffusion column's N or P
# strap (n4, p4), or microns. A wire that starts on a strap follows its
# device's width.
proc cell::y {spec} {
    variable columns
    if {[regexp {^t(\d+)$} $spec -> j]} {
        return [template::track_y $j]
    }
    if {[regexp {^([np])(\d+)$} $spec -> side index]} {
        set column [lindex $columns $index]
        if {$column eq "" || [dict get $column kind] ne "diffusion"
                || ![dict get $column $side contacted]} {
            error "cell: column $index has no [string toupper $side] strap"
        }
        lassign [rows::span $side [dict get $column $side height]] y0 y1
        return [expr {($y0 + $y1) / 2.0}]
    }
    if {[string is double -strict $spec]} {
        return $spec
    }
    error "cell: bad y '$spec'"
}

# STEP 3: gate contact on the poly of gate column i, at a track (4) or at y in
# microns (1.64). The cut can sit beside the gate at x, joined by a poly bar as
# tall as its pad. Where the column's N and P gates are apart, side picks one,
# and its poly runs on from the device to the pad.
proc cell::gate {i track {at ""} {side ""}} {
    variable columns

    set column [lindex $columns $i]
    if {[dict get $column kind] ne "gate"} {
        error "cell: column $i is not a gate"
    }
    set centre [cell::x g$i]
    set x [expr {$at eq "" ? $centre : [cell::x $at]}]
    set y [cell::level $track]
    if {$side eq ""} {
        if {![rows::joined $column]} {
            error "cell: column $i has its N and P gates apart; name the side"
        }
    } else {
        if {$side ni {n p}} {
            error "cell: side is n or p, not '$side'"
        }
        cell::stem $i $side $y
    }
    cell::contact $x $y
    if {abs($x - $centre) > 1e-9} {
        variable poly_pad
        set half [expr {$poly_pad / 2.0}]
        cell::rect poly $x [expr {$y - $half}] $centre [expr {$y + $half}]
    }
}

# Gate poly of one side of column i, run on from its device to y
proc cell::stem {i side y} {
    variable columns
    set column [lindex $columns $i]
    if {[dict get $column kind] ne "gate" || $side ni {n p}} {
        error "cell: no gate on side '$side' of column $i"
    }
    set item [dict get $column $side]
    if {[dict get $item device] eq ""} {
        error "cell: column $i has no [string toupper $side] device"
    }
    lassign [rows::span $side [dict get $item w]] y0 y1
    set edge [expr {$side eq "n" ? $y1 : $y0}]
    set half [expr {[dict get $item l] / 2.0}]
    set centre [cell::x g$i]
    cell::rect poly [expr {$centre - $half}] $edge [expr {$centre + $half}] [cell::level $y]
}

# Track number or microns
proc cell::level {spec} {
    if {[string is integer -strict $spec]} {
        return [template::track_y $spec]
    }
    if {[string is double -strict $spec]} {
        return $spec
    }
    error "cell: bad level '$spec'"
}

# Poly contact with its pad and Metal1
proc cell::contact {x y} {
    variable cuts
    variable poly_pad
    variable gate_cut
    variable endcap
    set half [expr {$poly_pad / 2.0}]
    cell::rect poly [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$gate_cut / 2.0}]
    cell::rect metal1 [expr {$x - $half}] [expr {$y - $half - $endcap}] \
        [expr {$x + $half}] [expr {$y + $half + $endcap}]
    cell::rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    lappend cuts [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Poly path through points {x y x y ...}, each leg straight
proc cell::poly {points} {
    variable poly_wire
    cell::path poly $poly_wire $points
}

# STEP 4: Metal1 path through points {x y x y ...}, each leg straight
proc cell::wire {points {width ""}} {
    variable wire
    if {$width eq ""} {
        set width $wire
    }
    cell::path metal1 $width $points
}

proc cell::path {layer width points} {
    set half [expr {$width / 2.0}]
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs [cell::x $x]
        lappend ys [cell::y $y]
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set y0 [lindex $ys [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        set y1 [lindex $ys $i]
        if {abs($x0 - $x1) > 1e-9 && abs($y0 - $y1) > 1e-9} {
            error "cell: $layer leg ($x0 $y0) to ($x1 $y1) is not straight"
        }
        cell::rect $layer [expr {[rows::least $x0 $x1] - $half}] [expr {[rows::least $y0 $y1] - $half}] \
            [expr {[rows::greatest $x0 $x1] + $half}] [expr {[rows::greatest $y0 $y1] + $half}]
    }
}

# STEP 5: signal pin on an access point (column k, track j). A pad meets M1.d
# on its own; the bare Via1 landing serves where the pin joins a wider wire.
proc cell::pin {net k track class {size pad}} {
    variable pins
    variable netlist
    if {$size eq "pad"} {
        set pad_width 0.32
        set pad_height 0.30
    } elseif {$size eq "landing"} {
        set pad_width $template::access_x
        set pad_height $template::access_y
    } else {
        error "cell: pin size is pad or landing, not '$size'"
    }
    if {$net ni [dict get $netlist ports]} {
        error "cell: $net is not a port of the schematic"
    }
    if {$track < 2 || $track > $template::m1_tracks - 3} {
        error "cell: track $track is taken by a rail"
    }
    set x [template::column_x $k]
    set y [template::track_y $track]
    if {$x - $pad_width / 2.0 < 0 || $x + $pad_width / 2.0 > [set cell::width]} {
        error "cell: pin $net at column $k leaves the cell"
    }
    cell::rect metal1 [expr {$x - $pad_width / 2.0}] [expr {$y - $pad_height / 2.0}] \
        [expr {$x + $pad_width / 2.0}] [expr {$y + $pad_height / 2.0}]
    dict set pins $net [list [cell::label_point $x $y $pad_width] $class signal]
}

# A label over a cut moves onto the contact type, so it goes on bare Metal1.
proc cell::label_point {x y pad_width} {
    variable cuts
    foreach dx [list 0.0 [expr {$pad_width / 2.0 - 0.03}] [expr {0.03 - $pad_width / 2.0}]] {
        set px [expr {$x + $dx}]
        set clear 1
        foreach cut $cuts {
            lassign $cut x0 y0 x1 y1
            if {$px > $x0 - 0.02 && $px < $x1 + 0.02 && $y > $y0 - 0.02 && $y < $y1 + 0.02} {
                set clear 0
            }
        }
        if {$clear} {
            return [list $px $y]
        }
    }
    error "cell: no bare Metal1 for a label at ($x $y)"
}

# Substrate and well ties under the rails, across the whole cell. Each cut sits
# in the middle of its site, because the rows above and below share these ties
# at any offset in sites and cuts that overlap would merge into a bar.
proc cell::ties {} {
    cell::strip psd psc 0.0
    cell::strip nsd nsc $template::height
}

proc cell::strip {diffusion contact y} {
    variable width
    variable cuts
    set tie [expr {$rows::cut_height / 2.0}]
    set half [expr {$rows::cut / 2.0}]
    cell::rect $diffusion 0 [expr {$y - $tie}] $width [expr {$y + $tie}]
    for {set k 0} {$k < [template::sites $width]} {incr k} {
        set x [expr {[template::column_x $k] + $template::site_width / 2.0}]
        cell::rect $contact [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
        lappend cuts [list [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]]
    }
}

# Guard ring round the N diffusion of columns first to last, with its inner top
# edge at top. Its lower side is the substrate tie under VSS, which the row
# below shares.
proc cell::ring {first last top} {
    variable columns
    variable offset
    set space $template::guard_space
    set band $template::guard_width
    set x0 [expr {[dict get [lindex $columns $first] x0] + $offset - $space}]
    set x1 [expr {[dict get [lindex $columns $last] x1] + $offset + $space}]
    foreach index [list $first $last] {
        if {[dict get [lindex $columns $index] kind] ne "diffusion"} {
            error "cell: the guard ring must start and end on diffusion columns"
        }
    }
    set low [expr {$rows::cut_height / 2.0}]
    set base $rows::base
    if {$base < $low + $space - 1e-9} {
        error [format "cell: N diffusion at %.3f is closer than %.2f to the guard ring" \
            $base $space]
    }
    foreach shape [rows::shapes $columns] {
        lassign $shape layer net sx0 sy0 sx1 sy1
        if {$layer eq "ndiff" && $sy1 > $top - $space + 1e-9
                && $sx1 + $offset > $x0 && $sx0 + $offset < $x1} {
            error [format "cell: N diffusion reaches %.3f, closer than %.2f to the ring at %.3f" \
                $sy1 $space $top]
        }
    }
    cell::strip psd psc 0.0
    cell::rect psd [expr {$x0 - $band}] 0 $x0 [expr {$top + $band}]
    cell::rect psd $x1 0 [expr {$x1 + $band}] [expr {$top + $band}]
    cell::rect psd [expr {$x0 - $band}] $top [expr {$x1 + $band}] [expr {$top + $band}]

    # The ring's pSD would end 0.21 under the template's edge (pSD.b), so a
    # hint fills the gap up to it.
    variable hints
    lappend hints [list [expr {$x0 - $band - $rows::psd_enclosure}] [expr {$top + $band}] \
        [expr {$x1 + $band + $rows::psd_enclosure}] $template::psd_y0]
}

# Plain Metal1 label for probing an inner net; not a port or a LEF pin
proc cell::probe {net x y} {
    set x [cell::grid [cell::x $x]]
    set y [cell::grid [cell::y $y]]
    box values $x $y $x $y
    label $net c metal1
}

# STEP 6: rails, well, implant, ports and the files
proc cell::finish {{macro CORE}} {
    variable build
    variable hints
    variable name
    variable width
    variable pins
    variable netlist

    set half [expr {$template::rail_width / 2.0}]
    set top $template::height
    cell::rect metal1 0 [expr {-$half}] $width $half
    cell::rect metal1 0 [expr {$top - $half}] $width [expr {$top + $half}]
    set label_x [expr {$template::active_keepout / 2.0}]
    dict set pins VSS [list [list $label_x 0.0] inout ground]
    dict set pins VDD [list [list $label_x $top] inout power]

    cell::rect nwell [expr {-$template::nwell_side}] $template::nwell_y \
        [expr {$width + $template::nwell_side}] [expr {$top + $template::nwell_top}]

    set ports [dict get $netlist ports]
    foreach net [dict keys $pins] {
        if {$net ni $ports} {
            error "cell: pin $net is not a port of the schematic"
        }
    }
    set index 0
    foreach net $ports {
        if {![dict exists $pins $net]} {
            error "cell: port $net has no pin"
        }
        lassign [dict get $pins $net] point class use
        lassign $point x y
        box values [cell::grid $x] [cell::grid $y] [cell::grid $x] [cell::grid $y]
        label $net c metal1
        port make [incr index]
        port class $class
        port use $use
    }

    property FIXED_BBOX "0 0 $width $top"
    set rectangles [list [list [expr {-$template::psd_side}] $template::psd_y0 \
        [expr {$width + $template::psd_side}] $template::psd_y1] {*}$hints]
    property MASKHINTS_PSD [join [lmap rectangle $rectangles {
        format "%.3f %.3f %.3f %.3f" {*}$rectangle}]]
    property LEFclass $macro
    property LEFsite $template::site
    property LEFsymmetry "X Y"

    select top cell
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    puts "cell: $name Magic DRC pre-check: $count"
    drc off

    # Magic renames a cell saved under a path, so the .mag is written last.
    file mkdir $build/mag $build/gds $build/views/lef
    gds write $build/gds/$name.gds
    lef write $build/views/lef/$name -toplayer
    cell::stamp $build/views/lef/$name.lef
    set here [pwd]
    cd $build/mag
    save $name
    cd $here
}

# The committed copy of a LEF must say which source writes it.
proc cell::stamp {path} {
    variable name
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set handle [open $path w]
    puts $handle "# Generated by Magic lef write from cells/$name/$name.tcl (make views)."
    puts -nonewline $handle $text
    close $handle
}
