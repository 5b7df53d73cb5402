package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. char expose.tcl]

proc input {name} {
    file join $::here cases expose $name
}

set scratch [file join [file dirname $here] build tests expose]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc lines {path} {
    split [string trimright [slurp $path] \n] \n
}

# PORTS ADDED
test expose-1.1 {an inner net follows the ports, every other line as it was} -body {
    set out [expose::ports [input buffer.spice] BUF {mid} [file join $scratch buffer.spice]]
    set before [lines [input buffer.spice]]
    set after [lines $out]
    list [lindex $after 1] [expr {[lreplace $before 1 1] eq [lreplace $after 1 1]}]
} -result {{.subckt BUF A Y VDD VSS mid} 1}

test expose-1.2 {nets in the order asked, in the netlist's spelling} -body {
    set out [expose::ports [input continued.spice] dom {NT1 DT} [file join $scratch two.spice]]
    lindex [lines $out] 1
} -result {.subckt DOM A_T B_T EN Y_T VDD VSS nt1 dt params: wk=0.15u}

test expose-1.3 {a continued .subckt line is written whole, its continuation dropped} -body {
    set out [expose::ports [input continued.spice] DOM {dt} [file join $scratch continued.spice]]
    set after [lines $out]
    list [llength [lines [input continued.spice]]] [llength $after] [lrange $after 1 3]
} -result {12 11 {{.subckt DOM A_T B_T EN Y_T VDD VSS dt params: wk=0.15u} {MP dt EN VDD VDD sg13_lv_pmos} {+ w=0.64u l=0.13u}}}

test expose-1.4 {a net found only on a continuation line} -body {
    set text [slurp [input continued.spice]]
    set path [file join $scratch keeper_only.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map {"MP dt EN" "MP pc EN" "MA dt" "MA pc" "MO Y_T dt" "MO Y_T pc"} $text]
    close $channel
    set out [expose::ports $path DOM {dt} [file join $scratch keeper_only_out.spice]]
    lindex [lines $out] 1
} -result {.subckt DOM A_T B_T EN Y_T VDD VSS dt params: wk=0.15u}

test expose-1.5 {the other subcircuit of the file is left alone} -body {
    set out [expose::ports [input two_cells.spice] SECOND {inner} [file join $scratch second.spice]]
    list [lindex [lines $out] 1] [lindex [lines $out] 6]
} -result {{.subckt FIRST A Y VDD VSS} {.subckt SECOND A Y VDD VSS inner}}

# FAILURES
test expose-2.1 {a net that is absent} -body {
    expose::ports [input buffer.spice] BUF {mid nokit_net} [file join $scratch absent.spice]
} -returnCodes error -match glob -result {expose: no net nokit_net in BUF of *buffer.spice}

test expose-2.2 {a net of another subcircuit only} -body {
    expose::ports [input two_cells.spice] FIRST {inner} [file join $scratch other.spice]
} -returnCodes error -match glob -result {expose: no net inner in FIRST of *}

test expose-2.3 {a net that is already a port, in either case} -body {
    list [catch {expose::ports [input buffer.spice] BUF {Y} [file join $scratch port.spice]} message] \
        $message [catch {expose::ports [input buffer.spice] BUF {vss} [file join $scratch port.spice]}]
} -result {1 {expose: Y is already a port of BUF} 1}

test expose-2.4 {a net asked twice} -body {
    expose::ports [input buffer.spice] BUF {mid MID} [file join $scratch twice.spice]
} -returnCodes error -result {expose: MID is asked for twice}

test expose-2.5 {a subcircuit that is not there} -body {
    expose::ports [input buffer.spice] NOKIT_CELL {mid} [file join $scratch none.spice]
} -returnCodes error -match glob -result {expose: no subcircuit NOKIT_CELL in *buffer.spice}

test expose-2.6 {a subcircuit with no .ends} -body {
    expose::ports [input no_ends.spice] BUF {mid} [file join $scratch no_ends.spice]
} -returnCodes error -match glob -result {expose: BUF in *no_ends.spice has no .ends}

test expose-2.7 {a continuation line with nothing before it} -body {
    expose::ports [input orphan.spice] BUF {mid} [file join $scratch orphan.spice]
} -returnCodes error -match glob -result {expose: *orphan.spice:1: a continuation line with no line before it}

test expose-2.8 {a file that is no netlist} -body {
    expose::ports [input garbled.spice] BUF {mid} [file join $scratch garbled.spice]
} -returnCodes error -match glob -result {expose: no subcircuit BUF in *garbled.spice}

test expose-2.9 {a definition inside another} -body {
    expose::ports [input nested.spice] BUF {mid} [file join $scratch nested.spice]
} -returnCodes error -match glob -result {expose: BUF in * holds another .subckt before its .ends}

test expose-2.10 {no netlist} -body {
    expose::ports [input absent.spice] BUF {mid} [file join $scratch absent_out.spice]
} -returnCodes error -match glob -result {expose: cannot read *absent.spice}

test expose-2.11 {nothing is written on a failure} -body {
    catch {expose::ports [input buffer.spice] BUF {nokit_net} [file join $scratch unwritten.spice]}
    file exists [file join $scratch unwritten.spice]
} -result 0

cleanupTests
