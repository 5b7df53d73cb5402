package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. char verilog.tcl]

set library [file join $here cases verilog cells.lib]
testConstraint iverilog [expr {[auto_execok iverilog] ne ""}]

# SCRATCH FOLDER
close [file tempfile scratch birch-verilog]
file delete $scratch
file mkdir $scratch

# HELPERS
proc written {cell} {
    verilog::write $::library $::scratch [list $cell]
    set channel [open [file join $::scratch $cell.v]]
    set text [read $channel]
    close $channel
    return $text
}

# Specify paths of a written cell as {from to rise fall ...}.
proc paths {cell} {
    set found {}
    foreach {- from to rise fall} [regexp -all -inline \
            {\((\w+) => (\w+)\) = \(([-0-9.eE+]+), ([-0-9.eE+]+)\);} [written $cell]] {
        lappend found $from $to $rise $fall
    }
    return $found
}

# The table of one type for a related pin, looked up at the stated point.
proc stated {cell pin type} {
    set group [liberty::child [liberty::parse $::library] cell $cell]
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

# EXPRESSIONS
test verilog-4.1 {operators} -body {
    list [verilog::expression {!(A&B)|C}] [verilog::expression {!A*B+C}]
} -result {~(A&B)|C ~A&B|C}

# ICARUS
foreach cell {INV_X1 CEL2_X1} number {1 2} {
    test verilog-5.$number "$cell compiles in Icarus" -constraints iverilog -body {
        written $cell
        exec iverilog -o /dev/null [file join $scratch $cell.v]
    } -result {}
}

cleanupTests
file delete -force $scratch
