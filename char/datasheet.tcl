set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {char/cells char/deck char/liberty tech/template} {
    source [file join $root $part.tcl]
}

namespace eval datasheet {
    variable root $::root
    variable keepers [file join build char keeper]     ;# keeper results, from the root
    variable holds [file join build char hold]         ;# hold bench results, from the root
    variable flips [file join build char flip]         ;# flip bench results, from the root

    # What each cell is, and the sign-off bench of a cell without logic
    variable descriptions {
        INV_X1     {summary "an inverter" kit {sg13g2_inv_1}}
        TAP        {summary "a tap cell with the NWell and substrate ties of a row" bench tap_rails tap 1}
        FILL1      {summary "a one-site filler with the rails, NWell and pSD of a row" bench fill_rails}
        TH12_X1 {
            summary "a 1-of-2 threshold cell (static OR2)"
            detail "A NOR2 and an inverter give `Y = A | B`. On the two rails of a dual-rail\
                pair, Y is the pair's validity."
            kit {sg13g2_or2_1}
        }
        CEL2_SS_X1 {
            summary "a two-input C-element (semi-static, weak-inverter keeper)"
            flip {"A and B rise together to a level V" "A and B fall together to V"}
            kit {sg13g2_nand2_1 sg13g2_nand2_1 sg13g2_nand2_1 sg13g2_nand3_1}
            form "the gate-level C-element `Y = A*B + A*Y + B*Y` of three NAND2 and one NAND3"
        }
        CEL2_MAJ_X1 {
            summary "a two-input C-element (Muller's majority gate with feedback)"
            detail "A static complex gate computes `X = !(A*B + A*Y + B*Y)` and an inverter\
                drives Y from X. The feedback from Y holds the state, so the cell has no keeper\
                to overpower."
            kit {sg13g2_nand2_1 sg13g2_nand2_1 sg13g2_nand2_1 sg13g2_nand3_1}
            form "the gate-level C-element `Y = A*B + A*Y + B*Y` of three NAND2 and one NAND3"
        }
        CEL3_SS_X1 {
            summary "a three-input C-element (semi-static, weak-inverter keeper)"
            flip {"A, B and C rise together to a level V" "A, B and C fall together to V"}
            detail "Three series PMOS and three series NMOS drive the inverted node X, an inverter\
                drives Y from X, and a weak inverter from Y holds X."
            kit {sg13g2_nand3_1 sg13g2_or3_1 sg13g2_nand2_1 sg13g2_nand2_1}
            form "the gate-level C-element `Y = A*B*C + Y*(A + B + C)` of a NAND3, an OR3 and two NAND2"
        }
        TH23_SS_X1 {
            summary "a 2-of-3 threshold cell with hysteresis (semi-static, weak-inverter keeper)"
            flip {"A and B rise together to a level V while C stays low (the weakest set)" "A, B and C fall together to V"}
            detail "Three two-device NMOS stacks for `A*B + B*C + A*C` set the inverted node X\
                low, three series PMOS reset it when every input is low, an inverter drives Y from\
                X, and a weak inverter from Y holds X."
            rule "It sets when two or three inputs are high, resets when all three are low and\
                holds its last value otherwise."
            kit {sg13g2_nand2_1 sg13g2_nand2_1 sg13g2_nand2_1 sg13g2_or3_1 sg13g2_nand2_1 sg13g2_nand4_1}
            form "the gate-level threshold cell `Y = A*B + B*C + A*C + Y*(A + B + C)` of four NAND2, an OR3 and a NAND4"
        }
        TIEHL {
            summary "a tie cell"
            detail "A diode-connected NMOS holds low the gate of the PMOS that drives HI, and a\
                diode-connected PMOS holds high the gate of the NMOS that drives LO, so no gate\
                sits on a supply pin. Taken as a rail pair, HI and LO give the dual-rail constant true."
            kit {sg13g2_tiehi sg13g2_tielo}
        }
        DRAND2_DOM_X1 {
            summary "a dual-rail domino AND2"
            detail "The pull-down is footed and sits in a ptap1 guard ring, and each dynamic\
                node has a full keeper."
        }
        DRXOR2_DOM_X1 {
            summary "a dual-rail domino XOR2"
            detail "Each rail pulls down through two branches of the minterms, each with its own\
                foot, in a ptap1 guard ring, and each dynamic node has a full keeper."
        }
    }

    # SOURCES
    proc path {relative} {
        variable root
        set path [file join $root $relative]
        if {![file readable $path]} {
            error "datasheet: no $relative"
        }
        return $path
    }

    proc slurp {relative} {
        set channel [open [path $relative]]
        set text [read $channel]
        close $channel
        return $text
    }

    proc size {name} {
        set text [slurp build/views/lef/$name.lef]
        lassign [liberty::size [path build/views/lef/$name.lef]] width height
        set pins [lmap {- pin} [regexp -all -inline -line {^\s*PIN\s+(\S+)} $text] {set pin}]
        dict create width $width height $height pins $pins
    }

    # FORMATS
    proc words {items} {
        if {[llength $items] < 2} {
            return [join $items]
        }
        string cat [join [lrange $items 0 end-1] ", "] " and " [lindex $items end]
    }

    proc grid {header rows} {
        set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
        foreach row $rows {
            lappend lines "| [join [lmap cell $row {string map {| \\|} $cell}] { | }] |"
        }
        return $lines
    }

    proc columns {label unit} {
        lmap corner [dict keys $::cells::corners] {
            string cat $label " " [lindex [split $corner _] 0] " (" $unit ")"
        }
    }

    proc femto {value} {
        format %g [expr {$value * 1e3}]
    }

    # LIBERTY
    proc pinname {group} {
        lindex [dict get $group args] 0
    }

    proc outputs {cell} {
        set found {}
        foreach pin [liberty::children $cell pin] {
            if {[liberty::attribute $pin direction] eq "output"} {
                lappend found $pin
            }
        }
        if {[llength $found] == 0} {
            error "datasheet: [pinname $cell] has no output pin"
        }
        return $found
    }

    proc condition {group} {
        expr {[dict exists $group attributes when] ? [dict get $group attributes when] : ""}
    }

    # Groups of one type under an output pin, by related pin and condition
    proc arcs {cell output type} {
        set arcs {}
        foreach group [liberty::children [liberty::child $cell pin $output] $type] {
            set key [list [liberty::attribute $group related_pin] [condition $group]]
            if {[dict exists $arcs $key]} {
                error "datasheet: [pinname $cell] has two $type groups on $output for $key"
            }
            dict set arcs $key $group
        }
        return $arcs
    }

    # One row per output edge of each arc, with its tables at the stated point
    proc rows {cells output type pattern tables scale format} {
        set slew [dict get $::cells::stated slew]
        set load [dict get $::cells::stated load]
        set rows {}
        dict for {key group} [arcs [lindex $cells 1] $output $type] {
            foreach table [dict get $group groups] {
                if {![regexp $pattern [dict get $table type] - edge]} {
                    continue
                }
                set row [list [lindex $key 0] $edge [lindex $key 1]]
                foreach name [string map [list EDGE $edge] $tables] {
                    foreach {corner cell} $cells {
                        set what "[pinname $cell] $output $name from [lindex $key 0] at $corner"
                        set arcs [arcs $cell $output $type]
                        if {![dict exists $arcs $key]
                                || [set found [liberty::children [dict get $arcs $key] $name]] eq ""} {
                            error "datasheet: no $what"
                        } elseif {[catch {liberty::lookup [lindex $found 0] $slew $load} value]} {
                            error "datasheet: $what lacks the stated point ($value)"
                        }
                        lappend row [format $format [expr {$value * $scale}]]
                    }
                }
                lappend rows $row
            }
        }
        if {[llength $rows] == 0} {
            error "datasheet: [pinname [lindex $cells 1]] has no $type tables on $output"
        }
        return $rows
    }

    # PRECHARGED CELLS
    # The clock pin and the level at which the cell evaluates
    proc clock {name} {
        set precharge [cells::get $name precharge]
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $precharge - bar pin]} {
            error "datasheet: cannot read the precharge condition '$precharge' of $name"
        }
        list $pin [expr {$bar eq "!"}]
    }

    # True and false rails among the pins, paired by their _T and _F suffixes
    proc rails {pins} {
        set pairs {}
        foreach pin $pins {
            if {[regexp {^(.*)_T$} $pin - stem] && "${stem}_F" in $pins} {
                lappend pairs [list $pin ${stem}_F]
            }
        }
        return $pairs
    }

    # SECTIONS
    proc heading {name cell size} {
        variable descriptions
        set sentence "$name is [dict get $descriptions $name summary]"
        set pins [lmap pin [liberty::children $cell pin] {pinname $pin}]
        if {[llength $pins] > 0} {
            set outputs [lmap pin [outputs $cell] {pinname $pin}]
            set inputs [lmap pin $pins {expr {$pin in $outputs ? [continue] : $pin}}]
            set what [expr {[llength $outputs] > 1 ? "outputs [words $outputs]" : "output $outputs"}]
            if {[llength $inputs] == 0} {
                append sentence " with $what"
            } else {
                append sentence " with [expr {[llength $inputs] > 1 ? "inputs" : "input"}] [words $inputs]"
                append sentence [expr {[llength $outputs] > 1 ? ", and $what" : " and $what"}]
            }
        }
        append sentence .
        if {[dict exists $descriptions $name detail]} {
            append sentence " " [dict get $descriptions $name detail]
        }
        set width [dict get $size width]
        set lines [list "# $name" "" $sentence "" "!\[$name layout\]($name.svg)" "" \
            [format "The cell is %.2f x %.2f um (%d sites of %s) with an area of %.2f um2." \
                $width [dict get $size height] [template::sites $width] $template::site \
                [liberty::attribute $cell area]]]
        if {[dict exists $descriptions $name kit]} {
            lappend lines "" [kit $name [liberty::attribute $cell area]]
        }
        if {[llength $pins] == 0} {
            return $lines
        }
        set corners [lmap {corner entry} $::cells::corners {
            format "%s (%s, %.2f V, %s C)" [lindex [split $corner _] 0] \
                [dict get $entry process] [dict get $entry vdd] [dict get $entry temp]
        }]
        set sentence "Figures are given at the corners [words $corners]"
        if {[cells::get [pinname $cell] inputs] ne ""} {
            append sentence ", and tables are read at input slew\
                [dict get $::cells::stated slew] ns and load\
                [femto [dict get $::cells::stated load]] fF"
        }
        lappend lines "" "$sentence."
    }

    # KIT
    # Boundary area of each cell in the kit's LEF, by name
    proc kit_areas {} {
        variable kit_areas
        if {![info exists kit_areas]} {
            set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
            set kit_areas [lef_areas \
                [file join $root ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]]
        }
        return $kit_areas
    }

    proc lef_areas {path} {
        if {![file readable $path]} {
            error "datasheet: no LEF $path"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set areas {}
        foreach chunk [regexp -all -inline -indices -line {^MACRO\s+\S+\s*$} $text] {
            lassign $chunk first
            set rest [string range $text $first end]
            regexp {^MACRO\s+(\S+)} $rest - macro
            if {![regexp -indices "\n\\s*END\\s+$macro\\M" $rest end]} {
                error "datasheet: kit macro $macro has no END"
            }
            set body [string range $rest 0 [lindex $end 0]]
            if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $body - width height]} {
                error "datasheet: kit macro $macro has no SIZE"
            }
            dict set areas $macro [expr {$width * $height}]
        }
        if {[dict size $areas] == 0} {
            error "datasheet: $path has no macro"
        }
        return $areas
    }

    # The cell's area against the nearest form in kit cells. Both are
    # boundaries, the figure that signoff's lvs check reports.
    proc kit {name area} {
        variable descriptions
        set areas [kit_areas]
        set total 0.0
        set counts {}
        foreach macro [dict get $descriptions $name kit] {
            if {![dict exists $areas $macro]} {
                error "datasheet: no $macro in the kit's LEF"
            }
            set total [expr {$total + [dict get $areas $macro]}]
            dict incr counts $macro
        }
        set parts [lmap {macro count} $counts {
            expr {$count > 1 ? "$count x $macro" : $macro}
        }]
        set share [format %.0f [expr {100.0 * $area / $total}]]
        if {[dict exists $descriptions $name form]} {
            return [format "In the kit's cells, %s (%s) takes %.2f um2, so this cell takes %s %% of\
                its area." [dict get $descriptions $name form] [join $parts ", "] $total $share]
        }
        if {[llength $parts] > 1} {
            return [format "The kit's %s take %.2f um2 together, so this cell takes %s %% of\
                their area." [words $parts] $total $share]
        }
        format "The kit's %s takes %.2f um2, so this cell takes %s %% of its area." \
            [words $parts] $total $share
    }

    proc function {name cell} {
        if {[cells::get $name precharge] ne ""} {
            return [domino $name $cell]
        }
        set outputs [outputs $cell]
        set statetables [liberty::children $cell statetable]
        if {[llength $statetables] == 0} {
            set lines [list "## Function"]
            foreach output $outputs {
                lappend lines "" "`[pinname $output] = [liberty::attribute $output function]`"
            }
            return $lines
        }
        if {[llength $outputs] != 1} {
            error "datasheet: $name has a statetable and more than one output"
        }
        set output [lindex $outputs 0]
        set pin [pinname $output]
        lassign [dict get [lindex $statetables 0] args] inputs node
        if {[liberty::attribute $output state_function] ne $node} {
            error "datasheet: $pin is not the statetable node $node"
        }
        set rows {}
        foreach row [split [liberty::attribute [lindex $statetables 0] table] ,] {
            if {![regexp {^\s*(.*?)\s*:\s*-\s*:\s*(\S+)\s*$} $row - levels next]} {
                error "datasheet: statetable row '$row' is garbled or depends on the state"
            }
            lappend rows [string map {L 0 H 1 - x N holds} [linsert $levels end $next]]
        }
        variable descriptions
        set rule "It follows the inputs when they agree and holds its last value otherwise."
        if {[dict exists $descriptions $name rule]} {
            set rule [dict get $descriptions $name rule]
        }
        list "## Function" "" "$pin is the state of the internal node $node. $rule" "" \
            {*}[grid [linsert $inputs end "$pin next"] $rows]
    }

    # Each legal input set has every dual-rail pair null, true or false, and
    # the outputs are read from the Liberty functions with the clock at its
    # evaluate level.
    proc domino {name cell} {
        lassign [clock $name] clock evaluate
        set outputs [lmap pin [outputs $cell] {pinname $pin}]
        set inputs {}
        foreach pin [liberty::children $cell pin] {
            if {[pinname $pin] ni $outputs} {
                lappend inputs [pinname $pin]
            }
        }
        if {$clock ni $inputs} {
            error "datasheet: $name precharges on $clock, which is not an input"
        }
        set data [lsearch -all -inline -not -exact $inputs $clock]
        set pairs [rails $data]
        set single [lmap pin $data {expr {$pin in [join $pairs] ? [continue] : $pin}}]
        if {[llength $single] > 0} {
            error "datasheet: [words $single] of $name [expr {[llength $single] > 1 ? "are" : "is"}]\
                not on a dual rail"
        }
        set functions [lmap output $outputs {
            liberty::attribute [liberty::child $cell pin $output] function
        }]

        set sets {{}}
        foreach pair $pairs {
            set sets [concat {*}[lmap partial $sets {
                lmap levels {{0 0} {1 0} {0 1}} {concat $partial $levels}
            }]]
        }
        set rows {}
        foreach values $sets {
            set levels [dict create $clock $evaluate]
            foreach pin [join $pairs] value $values {
                dict set levels $pin $value
            }
            set results {}
            foreach output $outputs function $functions {
                dict set results $output [deck::logic $function $levels]
            }
            foreach pair [rails $outputs] {
                lassign $pair true false
                if {[dict get $results $true] && [dict get $results $false]} {
                    error "datasheet: $name raises both $true and $false for $levels"
                }
            }
            lappend rows [concat $values [dict values $results]]
        }

        set high [expr {$evaluate ? "high" : "low"}]
        set low [expr {$evaluate ? "low" : "high"}]
        set ending [expr {$evaluate ? "falls" : "rises"}]
        set equations [lmap output $outputs function $functions {string cat ` $output " = " $function `}]
        list "## Function" "" "$clock $low precharges the dynamic nodes, so [words $outputs]\
            [expr {[llength $outputs] > 1 ? "are" : "is"}] 0 (null). With $clock $high the cell\
            evaluates, and each output rises once its function is true ([words $equations]). The\
            output then holds until $clock $ending, even when the inputs return to null. Legal\
            inputs never have both rails of a pair high, and they rise only while $clock is $high." \
            "" "The table gives the outputs reached from precharge for each legal input set with\
            $clock $high." "" {*}[grid [concat [join $pairs] $outputs] $rows]
    }

    proc pins {cells} {
        set rows {}
        foreach pin [liberty::children [lindex $cells 1] pin] {
            set row [list [pinname $pin] [liberty::attribute $pin direction]]
            set limits {}
            foreach {corner cell} $cells {
                set group [liberty::child $cell pin [pinname $pin]]
                if {[liberty::attribute $pin direction] eq "input"} {
                    lappend row [format %.2f [expr {[liberty::attribute $group capacitance] * 1e3}]]
                } else {
                    lappend row ""
                    lappend limits [femto [liberty::attribute $group max_capacitance]]
                }
            }
            lappend rows [linsert $row end [join [lsort -unique $limits] " / "]]
        }
        list "## Pins" "" {*}[grid [list Pin Direction {*}[columns C fF] "Max. load (fF)"] $rows]
    }

    proc timing {top cells} {
        set outputs [lmap pin [outputs [lindex $cells 1]] {pinname $pin}]
        set target [expr {[llength $outputs] > 1 ? "the output" : $outputs}]
        lassign [lmap name {input_threshold_pct_rise output_threshold_pct_rise \
            slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise} {
                liberty::attribute $top $name
            }] input delay lower upper
        set lines [list "## Timing" "" "Delay runs from $input % of the input to $delay % of\
            $target, and transition is the $lower % to $upper % time of $target."]
        foreach output $outputs {
            lappend lines "" {*}[grid \
                [list From "$output edge" When {*}[columns Delay ps] {*}[columns Transition ps]] \
                [rows $cells $output timing {^cell_(rise|fall)$} {cell_EDGE EDGE_transition} 1e3 %.1f]]
        }
        return $lines
    }

    # The characteriser's arc energy leaves out the C*VDD^2 that a rising
    # output draws for its load, so a full cycle adds it back once. A cycle
    # pairs the rise and fall of one output, from the same input in a static
    # cell and from the clock under the same condition in a precharged one.
    proc cycle {name corner} {
        set data [slurp build/char/$corner/$name.dict]
        set row [lsearch -real $::cells::slews [dict get $::cells::stated slew]]
        set column [lsearch -real $::cells::loads [dict get $::cells::stated load]]
        set vdd [dict get $data vdd]
        set load [expr {[dict get $::cells::stated load] * $vdd ** 2}]
        set precharged [expr {[cells::get $name precharge] ne ""}]
        if {$precharged} {
            lassign [clock $name] clock evaluate
            set rising [expr {$evaluate ? "rise" : "fall"}]
        }

        set pairs {}
        foreach arc [dict get $data arcs] {
            set energy [lindex [dict get $arc power] $row $column]
            if {$row < 0 || $column < 0 || ![string is double -strict $energy]} {
                error "datasheet: $name.dict at $corner lacks the stated point"
            }
            set output [cells::target $name $arc]
            set out [dict get $arc out]
            if {!$precharged} {
                set key [list $output [dict get $arc pin]]
            } elseif {[dict get $arc pin] ne $clock} {
                continue
            } elseif {([dict get $arc edge] eq $rising) != ($out eq "rise")} {
                error "datasheet: $name.dict at $corner has a $out of $output on the wrong edge of $clock"
            } else {
                set key [list $output [dict get $arc when]]
            }
            # A threshold cell has two rising arcs from each input, and the cycle
            # takes the costlier.
            if {[dict exists $pairs $key $out]} {
                if {$precharged} {
                    error "datasheet: $name.dict at $corner has two $out arcs for $key"
                }
                set energy [greater [dict get $pairs $key $out] $energy]
            }
            dict set pairs $key $out $energy
        }

        set outputs [cells::outputs $name]
        set figures [list $corner [format %.2f $vdd] [format %.2f [expr {$load * 1e3}]]]
        set headers {}
        dict for {key energy} $pairs {
            lassign $key output from
            if {[dict size $energy] != 2} {
                error "datasheet: $name needs one rising and one falling arc of $output\
                    for $from at $corner"
            }
            lappend figures [format %.2f [expr {([dict get $energy rise] \
                + [dict get $energy fall] + $load) * 1e3}]]
            if {$precharged} {
                set label "Cycle of $output"
                if {[llength [lsearch -all -index 0 [dict keys $pairs] $output]] > 1} {
                    append label " when $from"
                }
            } elseif {[llength $outputs] > 1} {
                set label "Cycle of $output by $from"
            } else {
                set label "Cycle by $from"
            }
            lappend headers "$label (fJ)"
        }
        foreach output $outputs {
            if {[lsearch -index 0 [dict keys $pairs] $output] < 0} {
                error "datasheet: $name.dict at $corner has no cycle of $output"
            }
        }
        list $headers [llength [dict get $data hidden]] $figures
    }

    proc greater {a b} {
        expr {$a >= $b ? $a : $b}
    }

    proc energy {name cells} {
        set outputs [lmap pin [outputs [lindex $cells 1]] {pinname $pin}]
        set square "C\u00b7VDD\u00b2"
        set load [femto [dict get $::cells::stated load]]
        set cycles {}
        foreach corner [dict keys $::cells::corners] {
            lassign [cycle $name $corner] found hidden figures
            if {[info exists headers] && $found ne $headers} {
                error "datasheet: $name has different cycles at different corners"
            }
            set headers $found
            lappend cycles $figures
        }

        set lines [list "## Energy" "" "Internal energy of each arc, from the Liberty rise_power\
            and fall_power tables, leaves out the energy that charges the load."]
        foreach output $outputs {
            lappend lines "" {*}[grid [list From "$output edge" When {*}[columns Energy fJ]] \
                [rows $cells $output internal_power {^(rise|fall)_power$} EDGE_power 1e3 %.2f]]
        }
        lappend lines ""
        if {[cells::get $name precharge] ne ""} {
            lassign [clock $name] clock evaluate
            lassign [expr {$evaluate ? {rising falling} : {falling rising}}] rising falling
            lappend lines "The energy drawn from VDD for one precharge-evaluate cycle of each rail\
                into $load fF was computed from the characteriser's results as the internal\
                energies of the evaluate arc ($clock $rising) and the precharge arc ($clock\
                $falling) under the same condition plus $square of the load. The evaluate arc is\
                characterised with the data inputs already high, so the cycle leaves out their\
                own edges."
        } else {
            set what [expr {[llength $outputs] > 1 ? "each output" : $outputs}]
            lappend lines "The energy drawn from VDD for one full cycle of $what (a rise and a\
                fall) into $load fF was computed from the characteriser's results as the internal\
                energies of the rise and fall arcs from one input plus $square of the load."
            if {[several $cells]} {
                lappend lines "Where an input has two arcs of one edge, the cycle takes the one\
                    of greater energy."
            }
        }
        if {$hidden > 0} {
            set what [expr {[llength $outputs] > 1 ? "move no output" : "leave $outputs where it is"}]
            lappend lines "Input edges that $what are not counted, and Liberty gives their\
                energy as internal power on the input pins."
        }
        concat $lines [list ""] [grid [list Corner "VDD (V)" "$square (fJ)" {*}$headers] $cycles]
    }

    # Whether some input has two timing groups of one edge on an output
    proc several {cells} {
        set cell [lindex $cells 1]
        foreach output [outputs $cell] {
            set seen {}
            dict for {key group} [arcs $cell [pinname $output] timing] {
                foreach table [dict get $group groups] {
                    if {[regexp {^cell_(rise|fall)$} [dict get $table type] - edge]} {
                        if {[dict exists $seen [lindex $key 0] $edge]} {
                            return 1
                        }
                        dict set seen [lindex $key 0] $edge 1
                    }
                }
            }
        }
        return 0
    }

    proc leakage {cells} {
        set states {}
        foreach {corner cell} $cells {
            foreach group [liberty::children $cell leakage_power] {
                dict lappend states [condition $group] [format %.1f [liberty::attribute $group value]]
            }
            dict lappend states Mean [format %.1f [liberty::attribute $cell cell_leakage_power]]
        }
        set rows [lmap {when values} $states {
            if {[llength $values] != [dict size $::cells::corners]} {
                error "datasheet: leakage state $when is not given at every corner"
            }
            linsert $values 0 $when
        }]
        list "## Leakage" "" {*}[grid [list State {*}[columns Leakage pW]] $rows]
    }

    # A results file of our own runs, as a dictionary
    proc results {relative} {
        set data [string trim [slurp $relative]]
        if {[catch {dict size $data}]} {
            error "datasheet: $relative is not a dictionary"
        }
        return $data
    }

    # KEEPER
    # The keeper results of a domino cell, by corner and output, checked for
    # every figure that the page prints.
    proc margins {name} {
        variable keepers
        set relative [file join $keepers $name.dict]
        set data [results $relative]
        foreach corner [dict keys $::cells::corners] {
            foreach output [cells::outputs $name] {
                foreach key {node vm_mv weakest eval_ratio precharge_ratio} {
                    if {![dict exists $data $corner $output $key]} {
                        error "datasheet: $relative has no $key of $output at $corner"
                    }
                }
                foreach key {vm_mv eval_ratio precharge_ratio} {
                    set value [dict get $data $corner $output $key]
                    if {![string is double -strict $value] || $value != $value} {
                        error "datasheet: $relative gives $key of $output at $corner as '$value'"
                    }
                }
            }
        }
        return $data
    }

    # The corner of the slow process, where the keeper margins are stated
    proc slowest {} {
        set found [lmap {corner entry} $::cells::corners {
            expr {[dict get $entry process] eq "ss" ? $corner : [continue]}
        }]
        if {[llength $found] != 1} {
            error "datasheet: the corners have [llength $found] of the ss process, not one"
        }
        lindex $found 0
    }

    proc keeper {name} {
        set data [margins $name]
        lassign [clock $name] clock evaluate
        set high [expr {$evaluate ? "high" : "low"}]
        set low [expr {$evaluate ? "low" : "high"}]
        set outputs [cells::outputs $name]

        set rows {}
        foreach corner [dict keys $::cells::corners] {
            foreach output $outputs {
                set figures [dict get $data $corner $output]
                lappend rows [list $corner "$output ([dict get $figures node])" \
                    [format %.1f [dict get $figures vm_mv]] [dict get $figures weakest] \
                    [format %.2f [dict get $figures eval_ratio]] \
                    [format %.2f [dict get $figures precharge_ratio]]]
            }
        }

        set slow [slowest]
        set evaluation {}
        set precharge {}
        set losing {}
        foreach output $outputs {
            set figures [dict get $data $slow $output]
            lappend evaluation [format "%.2f (%s)" [dict get $figures eval_ratio] $output]
            lappend precharge [format "%.2f (%s)" [dict get $figures precharge_ratio] $output]
            foreach {key what} {eval_ratio "the evaluation of" precharge_ratio "the precharge of"} {
                if {[dict get $figures $key] <= 1} {
                    lappend losing "$what $output"
                }
            }
        }
        set margin "The keeper margin is stated at the slow corner ($slow), where the weakest\
            branch carries [words $evaluation] times the keeper PMOS current and the precharge\
            PMOS [words $precharge] times the keeper NMOS current."
        if {[llength $losing] > 0} {
            append margin " The keeper is not overpowered there in [words $losing]."
        }

        list "## Keeper" "" "Each rail's keeper is ratioed against two devices. When the rail\
            evaluates, the weakest single branch of its pull-down must overpower the keeper PMOS,\
            and when $clock goes $low on an evaluated node, the precharge PMOS must overpower the\
            keeper NMOS. The currents were taken from ngspice operating points on the extracted\
            netlist with the dynamic node held at VM, the level at which the output inverter,\
            with its output free, gives an output equal to its input. With $clock $high and the\
            output held low, I_keeperP is the node current with the inputs null and I_eval is its\
            change when the branch's inputs rise. With the output held high, I_keeperN is the\
            node current with $clock $high and I_precharge is its change when $clock goes $low." \
            "" {*}[grid {Corner Rail "VM (mV)" "Weakest branch" "I_eval / I_keeperP" \
                "I_precharge / I_keeperN"} $rows] "" $margin
    }

    # HOLD
    # The hold bench's figures by corner, from the characteriser's own runs
    # Our own bench figures by corner, each a number of at least zero
    proc measured {relative keys} {
        set data [results $relative]
        foreach corner [dict keys $::cells::corners] {
            foreach key $keys {
                if {![dict exists $data $corner $key]} {
                    error "datasheet: $relative has no $key at $corner"
                }
                set value [dict get $data $corner $key]
                if {![string is double -strict $value] || $value != $value || $value < 0} {
                    error "datasheet: $relative gives $key at $corner as '$value'"
                }
            }
        }
        return $data
    }

    # FLIP MARGIN
    proc flip {name} {
        variable descriptions
        variable flips
        set data [measured [file join $flips $name.dict] {rise_mv fall_mv margin_mv}]
        lassign [dict get $descriptions $name flip] rising falling
        set rows [lmap corner [dict keys $::cells::corners] {
            set figures [dict get $data $corner]
            list $corner {*}[lmap key {rise_mv fall_mv margin_mv} {
                format %.1f [dict get $figures $key]
            }]
        }]
        list "## Keeper" "" "The stack must overpower the keeper. With Y settled low, $rising,\
            and the least V at which Y has risen 2 ns later is the rise level. With Y high,\
            $falling, and the greatest V at which Y has fallen is the fall level. The flip\
            margin is the lesser of VDD less the rise level and the fall level, and the\
            specification asks 150 mV at every corner." "" \
            {*}[grid {Corner "Rise level (mV)" "Fall level (mV)" "Margin (mV)"} $rows]
    }

    proc hold {name} {
        variable holds
        set data [measured [file join $holds $name.dict] \
            {droop_idle_mv droop_eval_mv droop_release_mv droop_mv kick_mv}]
        lassign [clock $name] clock evaluate
        set high [expr {$evaluate ? "high" : "low"}]
        set rows [lmap corner [dict keys $::cells::corners] {
            set figures [dict get $data $corner]
            list $corner {*}[lmap key {droop_idle_mv droop_eval_mv droop_release_mv droop_mv} {
                format %.2f [dict get $figures $key]
            }]
        }]
        set kicks [dict map {corner figures} $data {dict get $figures kick_mv}]
        concat [list "## Hold" "" "The hold bench precharges the cell, raises $clock with the\
            inputs null (idle), applies each input set that evaluates a rail (evaluation) and\
            returns the inputs to null with $clock still $high (release), each phase 100 us. The\
            droop is the worst excursion of a held node or output from its rail, read from 10 ns\
            after the phase's last input edge to its end, over every input set. The\
            specification allows 100 mV." "" \
            {*}[grid {Corner "Idle (mV)" "Evaluation (mV)" "Release (mV)" "Worst (mV)"} $rows] ""] \
            [kick $name $kicks]
    }

    # The hold bench's kick_mv by corner, the dip that an input edge couples
    # into a held high node through the top series device, set against the
    # least room between VDD and the VM of either rail.
    proc kick {name kicks} {
        set data [margins $name]
        set rows {}
        foreach corner [dict keys $::cells::corners] {
            if {![dict exists $kicks $corner]} {
                error "datasheet: no kick_mv of $name at $corner"
            }
            set kick [dict get $kicks $corner]
            if {![string is double -strict $kick] || $kick != $kick || $kick < 0} {
                error "datasheet: kick_mv of $name at $corner is '$kick'"
            }
            set room {}
            foreach output [cells::outputs $name] {
                set space [expr {[cells::corner $corner vdd] * 1e3 - [dict get $data $corner $output vm_mv]}]
                if {$room eq "" || $space < $room} {
                    set room $space
                }
            }
            lappend rows [list $corner [format %.1f $kick] [format %.1f $room] \
                [format %.1f [expr {$room - $kick}]]]
        }
        set nodes [lmap output [cells::outputs $name] {
            dict get $data [lindex [dict keys $::cells::corners] 0] $output node
        }]
        list "An input edge couples into a held high node ([join $nodes " or "]) through the top device\
            of a series stack that it turns on or off. The bench reads this dip in the first 10 ns\
            after each edge as kick_mv, and leaves it out of the droop. The node must stay above\
            VM, so the margin is the least room between VDD and the VM of either rail, less the\
            kick." \
            "" {*}[grid [list Corner "Kick (mV)" "VDD \u2212 VM (mV)" "Margin (mV)"] $rows]
    }

    proc closing {name logic} {
        set sources [lmap corner [dict keys $::cells::corners] {string cat birch_ $corner .lib}]
        lappend sources $name.lef
        if {!$logic} {
            return [list "Generated by char/datasheet.tcl from [words $sources]."]
        }
        lappend sources "the characteriser's ngspice runs on the extracted netlist"
        if {[cells::get $name inputs] eq ""} {
            return [list "Generated by char/datasheet.tcl from [words $sources]."]
        }
        list "Generated by char/datasheet.tcl from [words $sources], at the stated point (slew\
            [dict get $::cells::stated slew] ns, load [femto [dict get $::cells::stated load]] fF)."
    }

    # PAGES
    proc page {name folder libraries} {
        variable descriptions
        if {![dict exists $descriptions $name]} {
            error "datasheet: no description of $name in char/datasheet.tcl"
        }
        if {![file readable [file join $folder $name.svg]]} {
            error "datasheet: no $name.svg in $folder"
        }
        set found {}
        foreach {corner top} $libraries {
            if {[catch {liberty::child $top cell $name} cell]} {
                error "datasheet: $name is not in birch_$corner.lib"
            }
            lappend found $corner $cell
        }
        set size [size $name]
        set first [lindex $found 1]
        set logic [expr {[llength [liberty::children $first pin]] > 0}]
        set sections [list [heading $name $first $size]]
        if {$logic && [cells::get $name inputs] eq ""} {
            lappend sections [function $name $first] [pins $found] \
                [list "$name has no inputs and no timing arcs, and Liberty gives its outputs\
                    as constants."] [leakage $found]
        } elseif {$logic} {
            lappend sections [function $name $first] [pins $found] \
                [timing [lindex $libraries 1] $found] [energy $name $found] [leakage $found]
            if {[cells::get $name precharge] ne ""} {
                lappend sections [keeper $name] [hold $name]
            }
            if {[dict exists $descriptions $name flip]} {
                lappend sections [flip $name]
            }
        } else {
            set sentence "$name has no logic and no pins other than [words [dict get $size pins]]."
            if {[dict exists $descriptions $name bench]} {
                append sentence " The sign-off bench [dict get $descriptions $name bench]\
                    measures the current between its rails in place of Liberty tables."
            }
            if {[dict exists $descriptions $name tap]} {
                append sentence " A row needs one at both ends and at most every\
                    $template::tap_sites sites, which keeps every device within the kit's\
                    latch-up distance of a tie."
            }
            lappend sections [list $sentence]
        }
        lappend sections [closing $name $logic]
        join [lmap section $sections {join $section \n}] \n\n
    }

    proc write {folder names} {
        set libraries {}
        foreach corner [dict keys $::cells::corners] {
            lappend libraries $corner [liberty::parse [path build/views/lib/birch_$corner.lib]]
        }
        set pages [lmap name $names {page $name $folder $libraries}]
        file mkdir $folder
        foreach name $names text $pages {
            set channel [open [file join $folder $name.md] w]
            fconfigure $channel -encoding utf-8 -translation lf
            puts $channel $text
            close $channel
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh char/datasheet.tcl FOLDER CELL ..."
        exit 1
    }
    if {[catch {datasheet::write [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr $message
        exit 1
    }
}
