set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {char/cells char/liberty tech/template} {
    source [file join $root $part.tcl]
}

namespace eval datasheet {
    variable root $::root

    # What each cell is, and the sign-off bench of a cell without logic
    variable descriptions {
        INV_X1     {summary "an inverter"}
        TAP        {summary "a tap cell with the NWell and substrate ties of a row" bench tap_rails tap 1}
        CEL2_SS_X1 {summary "a two-input C-element (semi-static, weak-inverter keeper)"}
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
            lappend lines "| [join $row { | }] |"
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

    proc output {cell} {
        foreach pin [liberty::children $cell pin] {
            if {[liberty::attribute $pin direction] eq "output"} {
                return $pin
            }
        }
        error "datasheet: [pinname $cell] has no output pin"
    }

    proc condition {group} {
        expr {[dict exists $group attributes when] ? [dict get $group attributes when] : ""}
    }

    # Groups of one type under the output pin, by related pin and condition
    proc arcs {cell type} {
        set arcs {}
        foreach group [liberty::children [output $cell] $type] {
            dict set arcs [list [liberty::attribute $group related_pin] [condition $group]] $group
        }
        return $arcs
    }

    # One row per output edge of each arc, with its tables at the stated point
    proc rows {cells type pattern tables scale format} {
        set slew [dict get $::cells::stated slew]
        set load [dict get $::cells::stated load]
        set rows {}
        dict for {key group} [arcs [lindex $cells 1] $type] {
            foreach table [dict get $group groups] {
                if {![regexp $pattern [dict get $table type] - edge]} {
                    continue
                }
                set row [list [lindex $key 0] $edge [lindex $key 1]]
                foreach name [string map [list EDGE $edge] $tables] {
                    foreach {corner cell} $cells {
                        set what "[pinname $cell] $name from [lindex $key 0] at $corner"
                        set arcs [arcs $cell $type]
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
        return $rows
    }

    # SECTIONS
    proc heading {name cell size} {
        variable descriptions
        set sentence "$name is [dict get $descriptions $name summary]"
        set pins [lmap pin [liberty::children $cell pin] {pinname $pin}]
        if {[llength $pins] > 0} {
            set output [pinname [output $cell]]
            set inputs [lsearch -all -inline -not -exact $pins $output]
            append sentence " with [expr {[llength $inputs] > 1 ? "inputs" : "input"}]\
                [words $inputs] and output $output"
        }
        set width [dict get $size width]
        set lines [list "# $name" "" "$sentence." "" "!\[$name layout\]($name.svg)" "" \
            [format "The cell is %.2f x %.2f um (%d sites of %s) with an area of %.2f um2." \
                $width [dict get $size height] [template::sites $width] $template::site \
                [liberty::attribute $cell area]]]
        if {[llength $pins] == 0} {
            return $lines
        }
        set corners [lmap {corner entry} $::cells::corners {
            format "%s (%s, %.2f V, %s C)" [lindex [split $corner _] 0] \
                [dict get $entry process] [dict get $entry vdd] [dict get $entry temp]
        }]
        lappend lines "" "Figures are given at the corners [words $corners], and tables are read\
            at input slew [dict get $::cells::stated slew] ns and load\
            [femto [dict get $::cells::stated load]] fF."
    }

    proc function {cell} {
        set output [output $cell]
        set name [pinname $output]
        set statetables [liberty::children $cell statetable]
        if {[llength $statetables] == 0} {
            return [list "## Function" "" "`$name = [liberty::attribute $output function]`"]
        }
        lassign [dict get [lindex $statetables 0] args] inputs node
        if {[liberty::attribute $output state_function] ne $node} {
            error "datasheet: $name is not the statetable node $node"
        }
        set rows {}
        foreach row [split [liberty::attribute [lindex $statetables 0] table] ,] {
            if {![regexp {^\s*(.*?)\s*:\s*-\s*:\s*(\S+)\s*$} $row - levels next]} {
                error "datasheet: statetable row '$row' is garbled or depends on the state"
            }
            lappend rows [string map {L 0 H 1 - x N holds} [linsert $levels end $next]]
        }
        list "## Function" "" "$name is the state of the internal node $node. It follows the\
            inputs when they agree and holds its last value otherwise." "" \
            {*}[grid [linsert $inputs end "$name next"] $rows]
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
        set output [pinname [output [lindex $cells 1]]]
        lassign [lmap name {input_threshold_pct_rise output_threshold_pct_rise \
            slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise} {
                liberty::attribute $top $name
            }] input delay lower upper
        list "## Timing" "" "Delay runs from $input % of the input to $delay % of $output, and\
            transition is the $lower % to $upper % time of $output." "" \
            {*}[grid [list From "$output edge" When {*}[columns Delay ps] {*}[columns Transition ps]] \
                [rows $cells timing {^cell_(rise|fall)$} {cell_EDGE EDGE_transition} 1e3 %.1f]]
    }

    # The characteriser's arc energy leaves out the C*VDD^2 that a rising
    # output draws for its load, so a full cycle adds it back once.
    proc cycle {name corner} {
        set data [slurp build/char/$corner/$name.dict]
        set row [lsearch -real $::cells::slews [dict get $::cells::stated slew]]
        set column [lsearch -real $::cells::loads [dict get $::cells::stated load]]
        set vdd [dict get $data vdd]
        set load [expr {[dict get $::cells::stated load] * $vdd ** 2}]
        set edges {}
        foreach arc [dict get $data arcs] {
            set energy [lindex [dict get $arc power] $row $column]
            if {$row < 0 || $column < 0 || ![string is double -strict $energy]} {
                error "datasheet: $name.dict at $corner lacks the stated point"
            }
            dict set edges [dict get $arc pin] [dict get $arc out] $energy
        }
        set figures [list $corner [format %.2f $vdd] [format %.2f [expr {$load * 1e3}]]]
        dict for {pin energy} $edges {
            if {[dict size $energy] != 2 || [llength [dict get $data arcs]] != 2 * [dict size $edges]} {
                error "datasheet: $name needs one rising and one falling arc from $pin at $corner"
            }
            lappend figures [format %.2f [expr {([dict get $energy rise] \
                + [dict get $energy fall] + $load) * 1e3}]]
        }
        list [dict keys $edges] [llength [dict get $data hidden]] $figures
    }

    proc energy {name cells} {
        set output [pinname [output [lindex $cells 1]]]
        set square "C\u00b7VDD\u00b2"
        set cycles [lmap corner [dict keys $::cells::corners] {
            lassign [cycle $name $corner] inputs hidden figures
            set figures
        }]
        set lines [list "## Energy" "" "Internal energy of each arc, from the Liberty rise_power\
            and fall_power tables, leaves out the energy that charges the load." "" \
            {*}[grid [list From "$output edge" When {*}[columns Energy fJ]] \
                [rows $cells internal_power {^(rise|fall)_power$} EDGE_power 1e3 %.2f]] "" \
            "The energy drawn from VDD for one full cycle of $output (a rise and a fall) into\
            [femto [dict get $::cells::stated load]] fF was computed from the characteriser's\
            results as the internal energies of the rise and fall arcs from one input plus\
            $square of the load."]
        if {$hidden > 0} {
            lappend lines "Input edges that leave $output where it is are not counted, and\
                Liberty gives their energy as internal power on the input pins."
        }
        set header [list Corner "VDD (V)" "$square (fJ)" \
            {*}[lmap pin $inputs {string cat "Cycle by " $pin " (fJ)"}]]
        concat $lines [list ""] [grid $header $cycles]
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

    proc closing {name logic} {
        set sources [lmap corner [dict keys $::cells::corners] {string cat birch_ $corner .lib}]
        lappend sources $name.lef
        if {!$logic} {
            return [list "Generated by char/datasheet.tcl from [words $sources]."]
        }
        lappend sources "the characteriser's ngspice runs on the extracted netlist"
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
        if {$logic} {
            lappend sections [function $first] [pins $found] \
                [timing [lindex $libraries 1] $found] [energy $name $found] [leakage $found]
        } else {
            set sentence "$name has no logic and no pins other than [words [dict get $size pins]]."
            if {[dict exists $descriptions $name bench]} {
                append sentence " Its figures are covered by the sign-off bench\
                    [dict get $descriptions $name bench] instead of Liberty tables."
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
