set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizing/record.tcl char/liberty.tcl char/expose.tcl} {
    source [file join $root $part]
}

namespace eval delay2 {
    variable corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}
    variable delay_row naive_delay2
    variable slew_row naive_y_slew

    # y rises, so nby falls through x3 from its pin B. The first arc takes the
    # measured slew of y, and each later arc the transition of the one before.
    variable path {
        {cell sg13g2_nand2_1 pin Y related B table cell_fall net nby loads {{sg13g2_nand3_1 C}}}
    }

    # Our own runs of the extracted NAIVE_CEL, with 60 ps input ramps and 5 fF
    # on y, read 4 to 6 % under the kit's cell_fall at the three corners and
    # 13 to 17 % over cell_rise of the same arc. The bound lies midway, so
    # the swapped edge fails at every corner.
    variable tolerance 0.09

    variable libraries {}          ;# Liberty file with CORNER in its name, the kit's when empty

    # Units and thresholds that the measured figures assume
    variable library_settings {
        time_unit 1ns
        capacitive_load_unit {1 pf}
        input_threshold_pct_rise 50
        input_threshold_pct_fall 50
        output_threshold_pct_rise 50
        output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20
        slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80
        slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1
    }

    proc kit {corner} {
        variable libraries
        set pattern $libraries
        if {$pattern eq ""} {
            set pattern [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
                sg13g2_stdcell_CORNER.lib]
        }
        string map [list CORNER $corner] $pattern
    }

    # MEASURED FIGURES
    # One value in ps of one row at one corner, from a signoff spec/values.csv
    proc figure {rows path row corner} {
        set found {}
        foreach entry $rows {
            if {[dict get $entry row] eq $row && [dict get $entry where] eq $corner} {
                lappend found $entry
            }
        }
        if {[llength $found] != 1} {
            error "delay2: $path has [llength $found] values of $row at $corner"
        }
        set entry [lindex $found 0]
        set value [dict get $entry value]
        if {![string is double -strict $value] || $value != $value || $value <= 0} {
            error "delay2: $row at $corner is '$value', not a positive number"
        }
        if {[dict get $entry unit] ne "ps"} {
            error "delay2: $row at $corner is in '[dict get $entry unit]', not ps"
        }

        # The load is taken from the extracted netlist, so a figure of the
        # schematic would be compared with the wrong load.
        if {[dict get $entry netlist] ne "layout"} {
            error "delay2: $row at $corner was measured on the [dict get $entry netlist], not the layout"
        }
        return $value
    }

    proc measured {path corner} {
        variable delay_row
        variable slew_row
        set rows [record::read $path]
        foreach column {row where value unit netlist} {
            if {![dict exists [lindex $rows 0] $column]} {
                error "delay2: $path has no column $column"
            }
        }
        dict create delay [figure $rows $path $delay_row $corner] \
            slew [figure $rows $path $slew_row $corner]
    }

    # NETLIST LOAD
    proc farads {path number value} {
        set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
        if {[regexp -nocase {^c=(.*)$} $value - inner]} {
            set value $inner
        }
        if {![regexp -nocase {^([-+0-9.e]+?)([afpnum]?)f?$} $value - mantissa prefix]
                || ![string is double -strict $mantissa] || $mantissa < 0} {
            error "delay2: $path:$number: capacitance '$value' is not a number"
        }
        set factor 1.0
        if {$prefix ne ""} {
            set factor [dict get $scale [string tolower $prefix]]
        }
        expr {$mantissa * $factor}
    }

    # A resistive extraction splits a net into pieces named NET__N, which
    # count as the net.
    proc on {name net} {
        set name [string tolower $name]
        set net [string tolower $net]
        expr {$name eq $net || [string match "${net}__*" $name]}
    }

    # Wiring capacitance in F on net, every capacitor with an end on it once.
    # One with both ends on the net carries no charge and is left out.
    proc wire {path net} {
        lassign [expose::lines $path] - logical
        set sum 0.0
        set count 0
        foreach entry $logical {
            lassign $entry indices text
            set words [expose::words $text]
            if {![string match -nocase c* [lindex $words 0]]} {
                continue
            }
            set number [expr {[lindex $indices 0] + 1}]
            if {[llength $words] < 4} {
                error "delay2: $path:$number: capacitor line with [llength $words] fields"
            }
            lassign $words - first second value
            set farads [farads $path $number $value]
            set ends [expr {[on $first $net] + [on $second $net]}]
            if {$ends == 1} {
                set sum [expr {$sum + $farads}]
                incr count
            }
        }
        if {$count == 0} {
            error "delay2: $path has no capacitor on $net"
        }
        return $sum
    }

    # LIBERTY
    proc library {path} {
        variable library_settings
        if {![file readable $path]} {
            error "delay2: no Liberty file $path"
        }
        set top [liberty::parse $path]
        dict for {name expected} $library_settings {
            if {![dict exists $top attributes $name]} {
                error "delay2: $path has no $name"
            }
            set value [dict get $top attributes $name]
            if {![string equal -nocase [string map {" " ""} $value] [string map {" " ""} $expected]]} {
                error "delay2: $path has $name '$value', not '$expected'"
            }
        }
        return $top
    }

    proc cell {top name} {
        foreach group [liberty::children $top cell] {
            if {[lindex [dict get $group args] 0] eq $name} {
                return $group
            }
        }
        error "delay2: no cell $name in the Liberty"
    }

    proc pin {top cell name} {
        foreach group [liberty::children [delay2::cell $top $cell] pin] {
            if {[lindex [dict get $group args] 0] eq $name} {
                return $group
            }
        }
        error "delay2: $cell has no pin $name"
    }

    proc edge {table} {
        if {![regexp {^cell_(rise|fall)$} $table - edge]} {
            error "delay2: table $table is neither cell_rise nor cell_fall"
        }
        return $edge
    }

    # The table of one arc. Exactly one combinational timing group of the
    # related pin may hold it.
    proc table {top arc name} {
        set cell [dict get $arc cell]
        set related [dict get $arc related]
        set found {}
        foreach timing [liberty::children [pin $top $cell [dict get $arc pin]] timing] {
            if {![dict exists $timing attributes related_pin]} {
                continue
            }
            if {$related ni [split [dict get $timing attributes related_pin]]} {
                continue
            }
            if {[dict exists $timing attributes timing_type]
                    && [dict get $timing attributes timing_type] ne "combinational"} {
                continue
            }
            lappend found {*}[liberty::children $timing $name]
        }
        if {[llength $found] == 0} {
            error "delay2: $cell has no $name from $related to [dict get $arc pin]"
        }
        if {[llength $found] > 1} {
            error "delay2: $cell has [llength $found] tables $name from $related to [dict get $arc pin]"
        }
        lindex $found 0
    }

    # An index of a table, or of its template when the table has none
    proc index {top table name} {
        set where $table
        if {![dict exists $table attributes $name]} {
            set template [lindex [dict get $table args] 0]
            set where {}
            foreach group [liberty::children $top lu_table_template] {
                if {[lindex [dict get $group args] 0] eq $template} {
                    set where $group
                }
            }
            if {$where eq "" || ![dict exists $where attributes $name]} {
                error "delay2: table [dict get $table type] has no $name"
            }
        }
        set values [numbers $table [join [dict get $where attributes $name] ,]]
        foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
            if {$b <= $a} {
                error "delay2: $name of table [dict get $table type] does not increase"
            }
        }
        return $values
    }

    proc numbers {table text} {
        set values [split [string map {" " "" "\t" ""} $text] ,]
        foreach value $values {
            if {![string is double -strict $value] || $value != $value} {
                error "delay2: '$value' in table [dict get $table type] is not a number"
            }
        }
        return $values
    }

    # The template must give the input slew first and the load second.
    proc variables {top table} {
        set template [lindex [dict get $table args] 0]
        foreach group [liberty::children $top lu_table_template] {
            if {[lindex [dict get $group args] 0] ne $template} {
                continue
            }
            set first [expr {[dict exists $group attributes variable_1]
                ? [dict get $group attributes variable_1] : ""}]
            set second [expr {[dict exists $group attributes variable_2]
                ? [dict get $group attributes variable_2] : ""}]
            if {$first ne "input_net_transition" || $second ne "total_output_net_capacitance"} {
                error "delay2: template $template has variables '$first' and '$second'"
            }
            return
        }
        error "delay2: no template $template for table [dict get $table type]"
    }

    # The two index points round value. A value outside the index fails,
    # because the tables bend most at their ends.
    proc bracket {index value what} {
        if {$value < [lindex $index 0] || $value > [lindex $index end]} {
            error "delay2: $what [format %.6g $value] lies outside the index\
                [lindex $index 0] to [lindex $index end]"
        }
        set upper [lsearch -bisect -real $index $value]
        if {$upper >= [llength $index] - 1} {
            set upper [expr {[llength $index] - 2}]
        }
        list $upper [expr {$upper + 1}]
    }

    # Bilinear between the four entries round (slew, load), in the
    # table's units
    proc interpolate {top table slew load} {
        set slews [index $top $table index_1]
        set loads [index $top $table index_2]
        if {![dict exists $table attributes values]} {
            error "delay2: table [dict get $table type] has no values"
        }
        set rows [dict get $table attributes values]
        if {[llength $rows] != [llength $slews]} {
            error "delay2: table [dict get $table type] has [llength $rows] rows for\
                [llength $slews] slews"
        }
        set grid {}
        foreach row $rows {
            set values [numbers $table $row]
            if {[llength $values] != [llength $loads]} {
                error "delay2: table [dict get $table type] has a row of [llength $values]\
                    values for [llength $loads] loads"
            }
            lappend grid $values
        }
        lassign [bracket $slews $slew slew] i0 i1
        lassign [bracket $loads $load load] j0 j1
        set s [expr {($slew - [lindex $slews $i0]) / ([lindex $slews $i1] - [lindex $slews $i0])}]
        set t [expr {($load - [lindex $loads $j0]) / ([lindex $loads $j1] - [lindex $loads $j0])}]
        set low [expr {[lindex $grid $i0 $j0] + $t * ([lindex $grid $i0 $j1] - [lindex $grid $i0 $j0])}]
        set high [expr {[lindex $grid $i1 $j0] + $t * ([lindex $grid $i1 $j1] - [lindex $grid $i1 $j0])}]
        expr {$low + $s * ($high - $low)}
    }

    # A load pin sees the same edge as its net, so a falling net takes the
    # pin's fall_capacitance. The plain capacitance is the mean of both edges.
    proc pin_load {top cell name edge} {
        set group [pin $top $cell $name]
        set attribute ${edge}_capacitance
        if {![dict exists $group attributes $attribute]} {
            error "delay2: pin $name of $cell has no $attribute"
        }
        set value [dict get $group attributes $attribute]
        if {![string is double -strict $value] || $value != $value || $value <= 0} {
            error "delay2: $attribute of $cell pin $name is '$value'"
        }
        return $value
    }

    # ESTIMATE
    # Sum of the path's delays in ns at an input slew in ns, with each net
    # loaded by its pins and its wiring from the netlist. Returns the sum and
    # one dict per arc.
    proc estimate {top path slew netlist} {
        set total 0.0
        set arcs {}
        foreach arc $path {
            set edge [edge [dict get $arc table]]
            set pins 0.0
            foreach entry [dict get $arc loads] {
                lassign $entry cell name
                set pins [expr {$pins + [pin_load $top $cell $name $edge]}]
            }
            set wires [expr {[wire $netlist [dict get $arc net]] * 1e12}]
            set load [expr {$pins + $wires}]
            set delay_table [table $top $arc [dict get $arc table]]
            variables $top $delay_table
            set delay [interpolate $top $delay_table $slew $load]
            lappend arcs [dict create net [dict get $arc net] slew $slew pins $pins \
                wires $wires delay $delay]
            set total [expr {$total + $delay}]
            if {[llength $arcs] < [llength $path]} {
                set transition_table [table $top $arc ${edge}_transition]
                variables $top $transition_table
                set slew [interpolate $top $transition_table $slew $load]
            }
        }
        list $total $arcs
    }

    # JUDGEMENT
    proc judge {measured expected tolerance} {
        if {$measured <= 0 || $expected <= 0} {
            error "delay2: delays must be positive, got $measured and $expected"
        }
        set gap [expr {abs($measured - $expected) / $expected}]
        list [expr {$gap <= $tolerance}] $gap
    }

    # The corner furthest apart, from a dict of corner to gap
    proc worst {gaps} {
        set worst {}
        dict for {corner gap} $gaps {
            if {$worst eq "" || $gap > [dict get $gaps $worst]} {
                set worst $corner
            }
        }
        return $worst
    }

    proc compare {corner measured top netlist} {
        variable path
        variable tolerance
        set slew [expr {[dict get $measured slew] * 1e-3}]
        lassign [estimate $top $path $slew $netlist] expected arcs
        set expected [expr {$expected * 1e3}]
        lassign [judge [dict get $measured delay] $expected $tolerance] good gap
        set loads [lmap arc $arcs {
            format "%s %.3f fF (pins %.3f, wires %.3f)" [dict get $arc net] \
                [expr {1e3 * ([dict get $arc pins] + [dict get $arc wires])}] \
                [expr {1e3 * [dict get $arc pins]}] [expr {1e3 * [dict get $arc wires]}]
        }]
        puts [format "delay2: %s: measured %.2f ps, Liberty %.2f ps at y slew %.2f ps into %s,\
            %.1f %% apart (at most %.0f %%)" $corner [dict get $measured delay] $expected \
            [dict get $measured slew] [join $loads ", then "] [expr {100 * $gap}] \
            [expr {100 * $tolerance}]]
        return $gap
    }

    proc main {values netlist} {
        variable corners
        variable tolerance
        if {![file readable $netlist]} {
            error "delay2: no extracted netlist $netlist"
        }
        set gaps {}
        foreach corner $corners {
            set measured [measured $values $corner]
            set top [library [kit $corner]]
            dict set gaps $corner [compare $corner $measured $top $netlist]
        }
        set worst [worst $gaps]
        set good [expr {[dict get $gaps $worst] <= $tolerance}]
        puts [format "delay2: worst %s, %.1f %% apart: %s" $worst \
            [expr {100 * [dict get $gaps $worst]}] [expr {$good ? "pass" : "fail"}]]
        return $good
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/delay2.tcl VALUES NETLIST"
        exit 1
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {[catch {delay2::main {*}$argv} good]} {
        puts stderr $good
        exit 1
    }
    exit [expr {$good ? 0 : 1}]
}
