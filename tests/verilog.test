package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. char verilog.tcl]

set library [file join $here cases verilog cells.lib]
set domino [file join $here cases verilog domino.lib]

# SCRATCH FOLDER
close [file tempfile scratch birch-verilog]
file delete $scratch
file mkdir $scratch

# HELPERS
proc written {cell {library ""}} {
    if {$library eq ""} {
        set library $::library
    }
    verilog::write $library $::scratch [list $cell]
    set channel [open [file join $::scratch $cell.v]]
    set text [read $channel]
    close $channel
    return $text
}

# Specify paths of a written cell as {from to rise fall ...}.
proc paths {cell {library ""}} {
    set found {}
    foreach {- from to rise fall} [regexp -all -inline \
            {\((\w+) => (\w+)\) = \(([-0-9.eE+]+), ([-0-9.eE+]+)\);} [written $cell $library]] {
        lappend found $from $to $rise $fall
    }
    return $found
}

# The table of one type for a related pin, looked up at the stated point.
proc stated {cell pin type {library ""}} {
    if {$library eq ""} {
        set library $::library
    }
    set group [liberty::child [liberty::parse $library] cell $cell]
    foreach output [liberty::children $group pin] {
        foreach timing [liberty::children $output timing] {
            if {[liberty::attribute $timing related_pin] ne $pin} continue
            foreach table [liberty::children $timing $type] {
                return [liberty::lookup $table \
                    [dict get $cells::stated slew] [dict get $cells::stated load]]
            }
        }
    }
    error "no $type from $pin in $cell"
}

# Compared as numbers; the writer rounds to the picosecond.
proc matches {cell} {
    set wrong {}
    set found [paths $cell]
    if {[llength $found] == 0} {
        error "no specify paths in $cell"
    }
    foreach {from to rise fall} $found {
        foreach type {cell_rise cell_fall} written [list $rise $fall] {
            set expected [stated $cell $from $type]
            if {abs($written - $expected) > 5e-4} {
                lappend wrong "$from $type $written $expected"
            }
        }
    }
    return $wrong
}

proc udp {} {
    set table "L L : - : L, H H : - : H, L H : - : N, H L : - : N"
    set rows {}
    foreach line [verilog::udp CEL2_state {A B} $table] {
        if {[regexp {^\s*(\S) (\S) : (\S) : (\S) ;$} $line - a b state next]} {
            dict set rows "$a $b $state" $next
        }
    }
    return $rows
}

proc outcome {a b state} {
    set rows [udp]
    if {![dict exists $rows "$a $b $state"]} {
        return absent
    }
    dict get $rows "$a $b $state"
}

# Rows of one rail primitive in a model, as {inputs state} -> next.
proc rail {text output} {
    set body ""
    foreach part [split [string map {endprimitive \x01} $text] \x01] {
        if {[string first "primitive DRAND2_DOM_X1_$output " $part] >= 0} {
            set body $part
        }
    }
    if {$body eq ""} {
        error "no primitive for $output"
    }
    set rows {}
    foreach {- inputs state next} [regexp -all -inline -line \
            {^\s*([01x](?: [01x])*) : ([01x]) : ([01x]) ;$} $body] {
        dict set rows "$inputs $state" $next
    }
    return $rows
}

proc settles {output inputs state} {
    set rows [rail [written DRAND2_DOM_X1 $::domino] $output]
    if {![dict exists $rows "$inputs $state"]} {
        return absent
    }
    dict get $rows "$inputs $state"
}

# Next state of each rail for 0/1 levels, with the pins in primitive order
proc trueRail {a b enable state} {
    expr {!$enable ? 0 : ($a && $b) ? 1 : $state}
}

proc falseRail {a b enable state} {
    expr {!$enable ? 0 : ($a || $b) ? 1 : $state}
}

# The full table a rule gives, keeping only rows where every 0/1 choice for
# the x values agrees.
proc closure {rule} {
    set rows {}
    foreach a {0 1 x} {
        foreach b {0 1 x} {
            foreach enable {0 1 x} {
                foreach state {0 1 x} {
                    set results {}
                    foreach a1 [choices $a] {
                        foreach b1 [choices $b] {
                            foreach enable1 [choices $enable] {
                                foreach state1 [choices $state] {
                                    lappend results [$rule $a1 $b1 $enable1 $state1]
                                }
                            }
                        }
                    }
                    set results [lsort -unique $results]
                    if {[llength $results] == 1} {
                        dict set rows "$a $b $enable $state" [lindex $results 0]
                    }
                }
            }
        }
    }
    return $rows
}

proc choices {value} {
    expr {$value eq "x" ? {0 1} : [list $value]}
}

# Rows where two tables differ, as {key first second}
proc differences {first second} {
    set found {}
    foreach key [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        set one [expr {[dict exists $first $key] ? [dict get $first $key] : "absent"}]
        set two [expr {[dict exists $second $key] ? [dict get $second $key] : "absent"}]
        if {$one ne $two} {
            lappend found [list $key $one $two]
        }
    }
    return $found
}

proc model {} {
    set channel [open [file join $::here .. views verilog DRAND2_DOM_X1.v]]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the hold testbench on a model and returns the number of checks and the
# names of those that failed. A missing tool or any message on stderr is an
# error, so the test fails rather than skips.
proc simulate {path {defines {}}} {
    set bench [file join $::here cases verilog domino_hold_tb.v]
    set binary [file join $::scratch domino_hold.vvp]
    file delete $binary
    exec iverilog -gspecify {*}[lmap define $defines {string cat -D $define}] -o $binary $path $bench
    set checks 0
    set failed {}
    foreach line [split [exec vvp -n $binary] \n] {
        if {[regexp {^(pass|FAIL) (\S+)} $line - outcome name]} {
            incr checks
            if {$outcome eq "FAIL"} {
                lappend failed $name
            }
        }
    }
    list $checks $failed
}

# SPECIFY DELAYS
test verilog-1.1 {stated point of the hand-written table} -body {
    stated INV_X1 A cell_rise
} -result 0.122

test verilog-1.2 {inverter delays match the Liberty} -body {
    matches INV_X1
} -result {}

test verilog-1.3 {C-element has a path per input} -body {
    paths CEL2_X1
} -result {A Y 0.322 0.422 B Y 0.522 0.622}

test verilog-1.4 {C-element delays match the Liberty} -body {
    matches CEL2_X1
} -result {}

test verilog-1.5 {table without the stated slew} -body {
    written NOPOINT_X1
} -returnCodes error -result {liberty: 0.1 is not an index point}

test verilog-1.6 {related pin without cell_fall} -body {
    written NOFALL_X1
} -returnCodes error -result {verilog: no cell_fall from A to Y}

test verilog-1.7 {slower condition first} -body {
    paths SLOWFIRST_X1
} -result {A Y 0.252 0.252}

test verilog-1.8 {slower condition last} -body {
    paths SLOWLAST_X1
} -result {A Y 0.252 0.252}

# BODIES
test verilog-2.1 {inverter assign} -body {
    regexp -inline {assign Y = [^;]*;} [written INV_X1]
} -result {{assign Y = ~A;}}

# UDP
test verilog-3.1 {equal inputs set the state from every state} -body {
    list {*}[lmap state {0 1 x} {outcome 0 0 $state}] {*}[lmap state {0 1 x} {outcome 1 1 $state}]
} -result {0 0 0 1 1 1}

test verilog-3.2 {unequal inputs hold the state} -body {
    list [outcome 0 1 0] [outcome 0 1 1] [outcome 1 0 0] [outcome 1 0 1]
} -result {0 1 0 1}

test verilog-3.3 {unequal inputs on an unknown state read x} -body {
    list [outcome 0 1 x] [outcome 1 0 x]
} -result {absent absent}

test verilog-3.4 {unknown input that cannot change a low state} -body {
    list [outcome x 0 0] [outcome 0 x 0]
} -result {0 0}

test verilog-3.5 {unknown input on a high state reads x} -body {
    list [outcome x 0 1] [outcome 0 x 1]
} -result {absent absent}

# DOMINO RAILS
test verilog-6.1 {each rail takes the pins of its function and EN} -body {
    regexp -all -inline {DRAND2_DOM_X1_\w+ rail_\w+ \([^)]*\);} [written DRAND2_DOM_X1 $domino]
} -result {{DRAND2_DOM_X1_Y_T rail_Y_T (Y_T, A_T, B_T, EN);} {DRAND2_DOM_X1_Y_F rail_Y_F (Y_F, A_F, B_F, EN);}}

test verilog-6.2 {true function with EN high sets the output} -body {
    list [settles Y_T {1 1 1} 0] [settles Y_F {0 1 1} 0] [settles Y_F {1 0 1} 0] \
        [settles Y_F {1 1 1} 0]
} -result {1 1 1 1}

test verilog-6.3 {false function with EN high holds the output} -body {
    list [settles Y_T {0 0 1} 1] [settles Y_T {1 0 1} 1] [settles Y_T {0 1 1} 0] \
        [settles Y_F {0 0 1} 1] [settles Y_F {0 0 1} 0]
} -result {1 1 0 1 0}

test verilog-6.4 {EN low clears the output from any state} -body {
    list [settles Y_T {1 1 0} 1] [settles Y_T {1 1 0} x] [settles Y_F {1 1 0} 1] \
        [settles Y_F {0 1 0} x]
} -result {0 0 0 0}

test verilog-6.5 {unknown input that could set a low output is absent} -body {
    list [settles Y_T {1 x 1} 0] [settles Y_T {x 1 1} 0] [settles Y_F {0 x 1} 0]
} -result {absent absent absent}

test verilog-6.6 {unknown EN on a high or set output is absent} -body {
    list [settles Y_T {0 0 x} 1] [settles Y_T {1 1 x} 0] [settles Y_F {0 1 x} x]
} -result {absent absent absent}

test verilog-6.7 {held unknown state is absent} -body {
    list [settles Y_T {0 0 1} x] [settles Y_F {0 0 1} x]
} -result {absent absent}

test verilog-6.8 {unknown values that cannot change the result are written} -body {
    list [settles Y_T {x x 0} 1] [settles Y_T {0 x 1} 1] [settles Y_T {0 0 x} 0] \
        [settles Y_F {1 x 1} x] [settles Y_F {x 1 1} 0]
} -result {0 1 0 1 1}

test verilog-6.9 {whole tables match the rail rules} -body {
    set text [written DRAND2_DOM_X1 $domino]
    list [differences [rail $text Y_T] [closure trueRail]] \
        [differences [rail $text Y_F] [closure falseRail]]
} -result {{} {}}

# Both rail functions contain EN, so only a function without it shows the
# precharge taking priority.
test verilog-6.10 {precharge beats a true function} -body {
    set lines [verilog::domino RAW {A B EN} !EN A&B]
    lmap row {{1 1 0 : 0} {1 1 0 : 1} {1 1 0 : x} {1 1 1 : 0}} {
        set found [lsearch -inline -glob $lines "    $row : ? ;"]
        expr {$found eq "" ? "absent" : [string index $found end-2]}
    }
} -result {0 0 0 1}

# The rails come from the functions and precharge alone, so the committed
# model, written from the characterised Liberty, must carry the same tables.
test verilog-6.11 {committed model has the same rails} -body {
    set text [written DRAND2_DOM_X1 $domino]
    list [differences [rail $text Y_T] [rail [model] Y_T]] \
        [differences [rail $text Y_F] [rail [model] Y_F]]
} -result {{} {}}

# DOMINO DELAYS
test verilog-7.1 {domino paths} -body {
    paths DRAND2_DOM_X1 $domino
} -result {A_T Y_T 0.122 0.122 B_T Y_T 0.222 0.222 EN Y_T 0.322 0.422 A_F Y_F 0.522 0.522 B_F Y_F 0.622 0.622 EN Y_F 0.722 0.822}

test verilog-7.2 {rising-only inputs carry the rise table on both edges} -body {
    set wrong {}
    foreach {from to rise fall} [paths DRAND2_DOM_X1 $domino] {
        if {$from eq "EN"} continue
        set expected [stated DRAND2_DOM_X1 $from cell_rise $domino]
        if {abs($rise - $expected) > 5e-4 || abs($fall - $expected) > 5e-4} {
            lappend wrong "$from $rise $fall $expected"
        }
    }
    return $wrong
} -result {}

test verilog-7.3 {domino input without cell_rise} -body {
    written DRAND2_DOM_X1 [file join $here cases verilog domino_norise.lib]
} -returnCodes error -result {verilog: no cell_rise from A_T to Y_T}

test verilog-7.4 {timing group with transitions but no delay tables} -body {
    written DRAND2_DOM_X1 [file join $here cases verilog domino_notables.lib]
} -returnCodes error -result {verilog: no cell_rise from A_T to Y_T}

# EXPRESSIONS
test verilog-4.1 {operators} -body {
    list [verilog::expression {!(A&B)|C}] [verilog::expression {!A*B+C}]
} -result {~(A&B)|C ~A&B|C}

# ICARUS
foreach cell {INV_X1 CEL2_X1} number {1 2} {
    test verilog-5.$number "$cell compiles in Icarus" -body {
        written $cell
        exec iverilog -o /dev/null [file join $scratch $cell.v]
    } -result {}
}

# The hold testbench must pass on the committed model and must catch a model
# without state, which drops the rails as soon as the inputs return to null.
test verilog-8.1 {committed DRAND2_DOM_X1 holds its outputs in Icarus} -body {
    simulate [file join $here .. views verilog DRAND2_DOM_X1.v]
} -result {25 {}}

test verilog-8.2 {combinational model fails exactly the hold checks} -body {
    set path [file join $scratch DRAND2_DOM_X1_comb.v]
    set channel [open $path w]
    puts $channel [join {
        "`timescale 1ns / 1ps"
        "module DRAND2_DOM_X1 (A_T, A_F, B_T, B_F, EN, Y_T, Y_F);"
        "  input A_T, A_F, B_T, B_F, EN;"
        "  output Y_T, Y_F;"
        "  assign Y_T = EN & A_T & B_T;"
        "  assign Y_F = EN & (A_F | B_F);"
        "endmodule"
    } \n]
    close $channel
    simulate $path
} -result {25 {true.hold false_a.hold false_b.hold false_ab.hold early.hold}}

test verilog-8.3 {committed DRXOR2_DOM_X1 holds its outputs in Icarus} -body {
    simulate [file join $here .. views verilog DRXOR2_DOM_X1.v] DRXOR2
} -result {29 {}}

test verilog-8.4 {combinational XOR model fails exactly the hold checks} -body {
    set path [file join $scratch DRXOR2_DOM_X1_comb.v]
    set channel [open $path w]
    puts $channel [join {
        "`timescale 1ns / 1ps"
        "module DRXOR2_DOM_X1 (A_T, A_F, B_T, B_F, EN, Y_T, Y_F);"
        "  input A_T, A_F, B_T, B_F, EN;"
        "  output Y_T, Y_F;"
        "  assign Y_T = EN & (A_T & B_F | A_F & B_T);"
        "  assign Y_F = EN & (A_T & B_T | A_F & B_F);"
        "endmodule"
    } \n]
    close $channel
    simulate $path DRXOR2
} -result {29 {true_tf.hold true_ft.hold false_tt.hold false_ff.hold early.hold}}

# TIE CELL
set tie [file join $here cases verilog tie.lib]

test verilog-7.1 {a tie cell has constant assigns, no inputs and no specify block} -body {
    set text [written TIEHL $tie]
    list [regexp -all -inline {assign \w+ = [^;]*;} $text] [regexp {\minput\M} $text] \
        [regexp {specify} $text] [regexp -inline {module TIEHL \([^)]*\);} $text]
} -result {{{assign HI = 1'b1;} {assign LO = 1'b0;}} 0 0 {{module TIEHL (HI, LO);}}}

test verilog-7.2 {the tie model drives 1 and 0 in Icarus} -body {
    written TIEHL $tie
    set bench [file join $scratch tie_tb.v]
    set channel [open $bench w]
    puts $channel "module tie_tb; wire hi, lo; TIEHL tie (.HI(hi), .LO(lo));\
        initial begin #1 \$display(\"levels %b %b\", hi, lo); end endmodule"
    close $channel
    set binary [file join $scratch tie.vvp]
    exec iverilog -o $binary [file join $scratch TIEHL.v] $bench
    exec vvp -n $binary
} -result {levels 1 0}

test verilog-7.3 {a cell with inputs and no timing fails} -body {
    written UNTIMED_X1 $tie
} -returnCodes error -result {verilog: UNTIMED_X1 has inputs and no timing}

# THREE-INPUT UDP
# Rows of the 2-of-3 primitive for 0/1 levels against the threshold rule
proc threshold {a b c state} {
    set high [expr {$a + $b + $c}]
    expr {$high >= 2 ? 1 : ($high == 0 ? 0 : $state)}
}

test verilog-7.4 {TH23 primitive follows the threshold rule with hysteresis} -body {
    set table "L L L : - : L, H H - : - : H, H L H : - : H, L H H : - : H, H L L : - : N, L H L : - : N, L L H : - : N"
    set rows {}
    foreach line [verilog::udp TH23_state {A B C} $table] {
        if {[regexp {^\s*(\S) (\S) (\S) : (\S) : (\S) ;$} $line - a b c state next]} {
            dict set rows "$a $b $c $state" $next
        }
    }
    set wrong {}
    foreach a {0 1} {
        foreach b {0 1} {
            foreach c {0 1} {
                foreach state {0 1} {
                    set key "$a $b $c $state"
                    set written [expr {[dict exists $rows $key] ? [dict get $rows $key] : "absent"}]
                    if {$written ne [threshold $a $b $c $state]} {
                        lappend wrong $key
                    }
                }
            }
        }
    }
    list $wrong [dict get $rows "1 1 x x"] [dict exists $rows "1 0 0 x"]
} -result {{} 1 0}

cleanupTests
file delete -force $scratch
