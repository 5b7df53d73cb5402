package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. char cells.tcl]
source [file join $here .. char deck.tcl]

# LOGIC
test deck-1.1 {true rail with every input high} -body {
    deck::logic EN&A_T&B_T {EN 1 A_T 1 B_T 1}
} -result 1

test deck-1.2 {true rail with one input low} -body {
    list [deck::logic EN&A_T&B_T {EN 1 A_T 1 B_T 0}] [deck::logic EN&A_T&B_T {EN 0 A_T 1 B_T 1}]
} -result {0 0}

test deck-1.3 {false rail from either input} -body {
    lmap levels {{EN 1 A_F 1 B_F 0} {EN 1 A_F 0 B_F 1} {EN 1 A_F 0 B_F 0} {EN 0 A_F 1 B_F 1}} {
        deck::logic EN&(A_F|B_F) $levels
    }
} -result {1 1 0 0}

test deck-1.4 {negation and exclusive or} -body {
    list [deck::logic !EN {EN 0}] [deck::logic !EN {EN 1}] \
        [deck::logic A^B {A 1 B 0}] [deck::logic A^B {A 1 B 1}]
} -result {1 0 1 0}

test deck-1.5 {and binds tighter than or} -body {
    deck::logic A|B&C {A 1 B 0 C 0}
} -result 1

# A is replaced as a whole word, so A_T keeps its own level in either order.
test deck-1.6 {pin whose name starts another's} -body {
    list [deck::logic A&!A_T {A 1 A_T 0}] [deck::logic A&!A_T {A_T 0 A 1}] \
        [deck::logic A_T&!A {A_T 1 A 0}] [deck::logic A_T&!A {A 0 A_T 1}]
} -result {1 1 1 1}

test deck-1.7 {only the longer name has a level} -body {
    deck::logic A&B {A_T 1 B 1}
} -returnCodes error -result {deck: 'A&B' names a pin with no level}

test deck-1.8 {pin with no level} -body {
    deck::logic EN&A_T&B_T {EN 1 A_T 1}
} -returnCodes error -result {deck: 'EN&A_T&B_T' names a pin with no level}

test deck-1.9 {operator outside the grammar} -body {
    deck::logic A*B {A 1 B 1}
} -returnCodes error -result {deck: cannot evaluate 'A*B'}

test deck-1.10 {empty function} -body {
    deck::logic {} {}
} -returnCodes error -result {deck: cannot evaluate ''}

# These pass the character check and fail in expr, with its own message.
test deck-1.11 {garbled expressions} -body {
    lmap function {A& (A A&&B {A B} () !} {
        catch {deck::logic $function {A 1 B 1}}
    }
} -result {1 1 1 1 1 1}

# HELD
test deck-2.1 {output named in the state} -body {
    set when EN&!A_T&!A_F&!B_T&!B_F&Y_T&!Y_F
    list [deck::held DRAND2_DOM_X1 Y_T $when] [deck::held DRAND2_DOM_X1 Y_F $when]
} -result {1 0}

test deck-2.2 {inverter output given by its input} -body {
    list [deck::held INV_X1 Y A] [deck::held INV_X1 Y !A]
} -result {0 1}

test deck-2.3 {evaluated rail given by the inputs} -body {
    list [deck::held DRAND2_DOM_X1 Y_T EN&A_T&!A_F&B_T&!B_F] \
        [deck::held DRAND2_DOM_X1 Y_F EN&!A_T&!A_F&!B_T&B_F]
} -result {1 1}

test deck-2.4 {precharge gives both rails low} -body {
    set when !EN&!A_T&!A_F&!B_T&!B_F
    list [deck::held DRAND2_DOM_X1 Y_T $when] [deck::held DRAND2_DOM_X1 Y_F $when]
} -result {0 0}

test deck-2.5 {domino output held with EN high and inputs null} -body {
    deck::held DRAND2_DOM_X1 Y_T EN&!A_T&!A_F&!B_T&!B_F
} -returnCodes error -result {deck: the state EN&!A_T&!A_F&!B_T&!B_F does not give Y_T, which a domino cell holds}

test deck-2.6 {other rail of an evaluated state} -body {
    deck::held DRAND2_DOM_X1 Y_F EN&A_T&!A_F&B_T&!B_F
} -returnCodes error -result {deck: the state EN&A_T&!A_F&B_T&!B_F does not give Y_F, which a domino cell holds}

test deck-2.7 {state that leaves an input out} -body {
    deck::held DRAND2_DOM_X1 Y_T EN&A_T&B_T
} -returnCodes error -result {deck: the state EN&A_T&B_T does not give Y_T}

test deck-2.8 {C-element output not named} -body {
    deck::held CEL2_SS_X1 Y A&!B
} -returnCodes error -result {deck: the state A&!B does not give Y}

test deck-2.9 {every DRAND2_DOM_X1 state gives both rails} -body {
    set levels {}
    foreach state [cells::get DRAND2_DOM_X1 states] {
        foreach output {Y_T Y_F} {
            lappend levels [deck::held DRAND2_DOM_X1 $output [dict get $state when]]
        }
    }
    return $levels
} -result {0 0 1 0 0 1 0 0 1 0 0 1}

# DECK LINES
test deck-3.1 {each output of a two-output cell gets a load and a node set} -body {
    set header [deck::header DRAND2_DOM_X1 typ_1p20V_25C cell.spice]
    lmap line $header {
        if {![regexp {^(cload|\.nodeset|\.param yset)} $line]} continue
        set line
    }
} -result {{cload_y_t y_t 0 {load*1e-12}} {.param yset_y_t=0.5} {.nodeset v(y_t)={yset_y_t*vdd}} {cload_y_f y_f 0 {load*1e-12}} {.param yset_y_f=0.5} {.nodeset v(y_f)={yset_y_f*vdd}}}

test deck-3.2 {a domino arc measures the output it names} -body {
    set arc [lindex [cells::get DRAND2_DOM_X1 arcs] 2]
    lsearch -inline -all [deck::arc arc2 DRAND2_DOM_X1 typ_1p20V_25C $arc] {meas tran d *}
} -match glob -result {*trig v(a_f)*targ v(y_f)*}

test deck-3.3 {a domino falling arc waits for the set phase in proportion to the load} -body {
    set arc {pin EN edge fall to Y_T out fall when "A_T&B_T" start {} set {EN 1 A_T 1 B_T 1}}
    lsearch -inline [deck::arc arc5 DRAND2_DOM_X1 typ_1p20V_25C $arc] {let start*}
} -result {let start = 2.5 + $c * 25.0}

test deck-3.4 {a domino rising arc starts at the fixed time} -body {
    set arc {pin A_T edge rise to Y_T out rise when "EN&B_T" start {} set {EN 1 B_T 1}}
    lsearch -inline [deck::arc arc0 DRAND2_DOM_X1 typ_1p20V_25C $arc] {let start*}
} -result {let start = 2.5 + $c * 0}

test deck-3.5 {a domino input with no start level starts low} -body {
    deck::levels DRAND2_DOM_X1 {} {EN 1}
} -result {A_T {0 0} A_F {0 0} B_T {0 0} B_F {0 0} EN {0 1}}

test deck-3.6 {a C-element input with no start level fails} -body {
    deck::levels CEL2_SS_X1 {A 0} {}
} -returnCodes error -result {deck: no start level for B}

test deck-3.7 {hidden edges of a two-output cell watch both outputs} -body {
    set entry [lindex [cells::get DRAND2_DOM_X1 hidden] 0]
    lsearch -inline -all [deck::hidden hidden0 DRAND2_DOM_X1 typ_1p20V_25C $entry] {meas tran y*}
} -result {{meas tran y0_0 find v(y_t) at=$&tw} {meas tran y1_0 find v(y_t) at=$&tl} {meas tran y0_1 find v(y_f) at=$&tw} {meas tran y1_1 find v(y_f) at=$&tl}}

# THREE-INPUT CELLS
test deck-4.1 {a three-input semi-static cell also sets its inverted node, opposite Y} -body {
    lsearch -all -inline [deck::header TH23_SS_X1 slow_1p08V_125C cell.spice] {.nodeset*}
} -result {{.nodeset v(y)={yset_y*vdd}} {.nodeset v(xdut.x)={(1-yset_y)*vdd}}}

test deck-4.2 {a two-input C-element sets Y alone} -body {
    lsearch -all -inline [deck::header CEL2_SS_X1 slow_1p08V_125C cell.spice] {.nodeset*}
} -result {{.nodeset v(y)={yset_y*vdd}}}

test deck-4.3 {a three-input arc sets the other two inputs before its edge} -body {
    set arc [lindex [cells::get TH23_SS_X1 arcs] 1]
    lsearch -all -inline [deck::arc arc1 TH23_SS_X1 typ_1p20V_25C $arc] {alterparam [abc]?=*}
} -result {{alterparam a0=0} {alterparam a1=0} {alterparam a2=1} {alterparam b0=0} {alterparam b1=0} {alterparam b2=0} {alterparam c0=0} {alterparam c1=1} {alterparam c2=1}}

test deck-4.4 {the leakage state of a tie cell gives both outputs their levels} -body {
    lsearch -all -inline [deck::state state0 TIEHL typ_1p20V_25C {when "" start {} set {}}] {alterparam*}
} -result {{alterparam yset_hi=1} {alterparam yset_lo=0}}

cleanupTests
