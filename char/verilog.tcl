set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {cells deck liberty} {
    source [file join $root char $part.tcl]
}

namespace eval verilog {

    # FUNCTIONS
    proc expression {function} {
        if {[regexp {'} $function]} {
            error "verilog: postfix negation in '$function' is not supported"
        }
        if {$function in {0 1}} {
            return "1'b$function"
        }
        string map {! ~ * & + |} $function
    }

    # Input and state values of each statetable row, as 0, 1 or the letters
    # N (hold) and - (any).
    proc rows {table} {
        set result {}
        foreach row [split $table ,] {
            if {![regexp {^\s*(.*?)\s*:\s*(\S+)\s*:\s*(\S+)\s*$} $row - inputs state next]} {
                error "verilog: garbled statetable row '$row'"
            }
            lappend result [list [string map {L 0 H 1} $inputs] \
                [string map {L 0 H 1} $state] [string map {L 0 H 1} $next]]
        }
        return $result
    }

    proc next {rows inputs state} {
        foreach row $rows {
            lassign $row levels current next
            set match 1
            foreach level $levels input $inputs {
                if {$level ne "-" && $level ne $input} {
                    set match 0
                }
            }
            if {$current ne "-" && $current ne $state} {
                set match 0
            }
            if {$match} {
                return [expr {$next eq "N" ? $state : $next}]
            }
        }
        error "verilog: the statetable has no row for $inputs : $state"
    }

    proc expand {values} {
        set result {{}}
        foreach value $values {
            set options [expr {$value eq "x" ? {0 1} : [list $value]}]
            set grown {}
            foreach partial $result {
                foreach option $options {
                    lappend grown [linsert $partial end $option]
                }
            }
            set result $grown
        }
        return $result
    }

    # UDP rows for every input and state value, x included. A row is written
    # only where every 0/1 choice for the x values gives the same next state,
    # so the rest reads x. The rule is a command prefix that takes the input
    # levels and the state and returns the next state.
    proc primitive {name inputs rule} {
        set lines [list "primitive $name (Q, [join $inputs {, }]);" \
            "  output Q;" "  reg Q;" "  input [join $inputs {, }];" "  table"]
        set all {{}}
        for {set i 0} {$i <= [llength $inputs]} {incr i} {
            set grown {}
            foreach partial $all {
                foreach level {0 1 x} {
                    lappend grown [linsert $partial end $level]
                }
            }
            set all $grown
        }
        foreach entry $all {
            set values [lrange $entry 0 end-1]
            set state [lindex $entry end]
            set results {}
            foreach choice [expand $entry] {
                lappend results [{*}$rule [lrange $choice 0 end-1] [lindex $choice end]]
            }
            set results [lsort -unique $results]
            if {[llength $results] == 1} {
                lappend lines "    [join $values { }] : $state : [lindex $results 0] ;"
            }
        }
        lappend lines "  endtable" "endprimitive"
        return $lines
    }

    proc udp {name inputs table} {
        primitive $name $inputs [list verilog::next [rows $table]]
    }

    # SPECIFY
    # Delays are read at the stated index point of the typical corner. Where
    # several conditions give one edge of a path, the slowest is written. A
    # domino input has only the rising edge, and the path carries it for both.
    proc delays {cell output} {
        variable slew
        variable load
        set paths {}
        set pin [liberty::child $cell pin $output]
        foreach timing [liberty::children $pin timing] {
            set related [liberty::attribute $timing related_pin]
            if {![dict exists $paths $related]} {
                dict set paths $related {}
            }
            foreach table [dict get $timing groups] {
                switch -- [dict get $table type] {
                    cell_rise {set edge rise}
                    cell_fall {set edge fall}
                    default {continue}
                }
                set delay [liberty::lookup $table $slew $load]
                if {![dict exists $paths $related $edge]
                        || $delay > [dict get $paths $related $edge]} {
                    dict set paths $related $edge $delay
                }
            }
        }
        set name [lindex [dict get $cell args] 0]
        set lines {}
        dict for {related edges} $paths {
            if {![dict exists $edges fall] && [dict exists $edges rise]
                    && [precharge $name] ne ""} {
                dict set edges fall [dict get $edges rise]
            }
            foreach edge {rise fall} {
                if {![dict exists $edges $edge]} {
                    error "verilog: no cell_$edge from $related to $output"
                }
            }
            lappend lines [format "    (%s => %s) = (%.3f, %.3f);" $related $output \
                [dict get $edges rise] [dict get $edges fall]]
        }
        return $lines
    }

    # DOMINO
    proc precharge {name} {
        if {$name ni [cells::names]} {
            return ""
        }
        cells::get $name precharge
    }

    # Pins named in a function, in the cell's input order
    proc support {inputs functions} {
        set names {}
        foreach function $functions {
            lappend names {*}[regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]
        }
        lmap input $inputs {expr {$input in $names ? $input : [continue]}}
    }

    # Next state of a domino output: low while precharged, set where its
    # function holds, otherwise kept.
    proc evaluate {precharge function pins values state} {
        set levels {}
        foreach pin $pins value $values {
            dict set levels $pin $value
        }
        if {[deck::logic $precharge $levels]} {
            return 0
        }
        if {[deck::logic $function $levels]} {
            return 1
        }
        return $state
    }

    proc domino {name pins precharge function} {
        primitive $name $pins [list verilog::evaluate $precharge $function $pins]
    }

    proc module {cell} {
        set name [lindex [dict get $cell args] 0]
        set inputs {}
        set outputs {}
        foreach pin [liberty::children $cell pin] {
            set pinname [lindex [dict get $pin args] 0]
            switch -- [liberty::attribute $pin direction] {
                input {lappend inputs $pinname}
                output {lappend outputs $pinname}
                default {error "verilog: $name pin $pinname is neither input nor output"}
            }
        }
        if {[llength $outputs] == 0} {
            error "verilog: $name has no output"
        }
        set pins [concat $inputs $outputs]
        set lines [list "// $name, written by char/verilog.tcl from the typical Liberty." \
            "`timescale 1ns / 1ps" "" "`celldefine"]

        set statetables [liberty::children $cell statetable]
        set precharge [precharge $name]
        set body {}
        if {[llength $statetables] > 0} {
            if {[llength $outputs] != 1} {
                error "verilog: $name has a statetable and [llength $outputs] outputs"
            }
            set output [lindex $outputs 0]
            set table [lindex $statetables 0]
            if {[dict get $table args] ne [list [join $inputs " "] [lindex [dict get $table args] 1]]} {
                error "verilog: $name statetable inputs are not its input pins"
            }
            lappend lines {*}[udp ${name}_state $inputs [liberty::attribute $table table]] ""
            lappend body "  ${name}_state state ($output, [join $inputs {, }]);"
        } elseif {$precharge ne ""} {
            foreach output $outputs {
                set function [liberty::attribute [liberty::child $cell pin $output] function]
                set used [support $inputs [list $precharge $function]]
                lappend lines {*}[domino ${name}_$output $used $precharge $function] ""
                lappend body "  ${name}_$output rail_$output ($output, [join $used {, }]);"
            }
        } else {
            foreach output $outputs {
                set function [liberty::attribute [liberty::child $cell pin $output] function]
                lappend body "  assign $output = [expression $function];"
            }
        }

        lappend lines "module $name ([join $pins {, }]);"
        if {[llength $inputs] > 0} {
            lappend lines "  input [join $inputs {, }];"
        }
        lappend lines "  output [join $outputs {, }];" "" {*}$body

        # A tie cell has no timing, so it has no specify block.
        set paths {}
        foreach output $outputs {
            lappend paths {*}[delays $cell $output]
        }
        if {[llength $paths] > 0} {
            lappend lines "" "  specify" {*}$paths "  endspecify"
        } elseif {[llength $inputs] > 0} {
            error "verilog: $name has inputs and no timing"
        }
        lappend lines "endmodule" "`endcelldefine"
        return $lines
    }

    proc write {library folder names} {
        variable slew [dict get $::cells::stated slew]
        variable load [dict get $::cells::stated load]
        set top [liberty::parse $library]
        file mkdir $folder
        foreach name $names {
            set channel [open [file join $folder $name.v] w]
            puts $channel [join [module [liberty::child $top cell $name]] \n]
            close $channel
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh char/verilog.tcl LIBERTY FOLDER CELL ..."
        exit 1
    }
    if {[catch {verilog::write [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr $message
        exit 1
    }
}
