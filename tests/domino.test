package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach part {char/cells.tcl char/spice.tcl char/pool.tcl sizing/bench.tcl} {
    source [file join $root $part]
}

proc input {name} {
    file join $::here cases domino $name
}

set scratch [file join $root build tests domino]
file delete -force $scratch
file mkdir $scratch
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# BEHAVIOURAL CELLS
proc high {pin} {
    return "v($pin) > 0.5 * v(vdd)"
}
proc low {pin} {
    return "v($pin) < 0.5 * v(vdd)"
}
set functions [dict create \
    and [dict create \
        PULLT "[high a_t] && [high b_t]" \
        PULLF "[high a_f] || [high b_f]"] \
    xor [dict create \
        PULLT "([high a_t] && [high b_f]) || ([high a_f] && [high b_t])" \
        PULLF "([high a_t] && [high b_t]) || ([high a_f] && [high b_f])"]]

# Writes the behavioural cell named name with the functions of kind and the
# placeholders in settings; the rest take their defaults.
proc cell {path name kind settings} {
    set values [dict merge {
        LEAKT 0 LEAKF 0 LEAKYT 0 LEAKYF 0 KICKT 0 KICKF 0
        UPT 1e-4 UPF 1e-4 DOWNT 1e-4 DOWNF 1e-4
    } [dict get $::functions $kind] $settings [list CELL $name]]
    dict set values CAPT [expr {12e-15 - [dict get $values KICKT]}]
    dict set values CAPF [expr {12e-15 - [dict get $values KICKF]}]
    set channel [open $path w]
    puts $channel [string map $values [bench::slurp [input dual_rail.spice]]]
    close $channel
}

# HOLD TIMELINE
# The hold benches run here with 2 us phases. Set k is applied at
# 20 ns + phase + (k - 1) (2 phase + 40 ns) and released one phase later; the
# idle phase runs from 20 ns to the first set.
set phase 2e-6
proc window {set kind} {
    set edge [expr {20e-9 + $::phase + ($set - 1) * (2 * $::phase + 40e-9)}]
    switch $kind {
        idle {list 20e-9 [expr {20e-9 + $::phase}]}
        eval {list $edge [expr {$edge + $::phase}]}
        release {list [expr {$edge + $::phase}] [expr {$edge + 2 * $::phase}]}
    }
}

# A leak that moves a node or output by mv in steady state during one phase.
# Down drains it and up raises it; siemens is what holds it (12 uS for a node,
# 100 uS for an output).
proc leak {set kind mv direction {siemens 1.2e-5}} {
    lassign [window $set $kind] from to
    set current [expr {$mv * 1e-3 * $siemens * ($direction eq "down" ? 1 : -1)}]
    return "((time > $from && time < $to) ? $current : 0)"
}

# BENCH RUNS
# Every ngspice run of this file is written first and run in one pool.
set runs {}
proc run {tag bench cellname kind settings {map {}}} {
    set folder [file join $::scratch $tag]
    file mkdir $folder
    set netlist [file join $folder cell.spice]
    cell $netlist $cellname $kind $settings
    set text [bench::slurp [file join $::root benches $bench]]
    foreach {from to} $map {
        if {[string first $from $text] < 0} {
            error "domino: $bench has no '$from'"
        }
    }
    set deck [file join $folder [file tail $bench]]
    set channel [open $deck w]
    puts -nonewline $channel [string map $map $text]
    close $channel
    bench::write [file join $folder run] $deck $netlist $cellname $cellname typ_1p20V_25C
    pool::spiceinit [file join $folder run]
    lappend ::runs [file join $folder run]
}
proc hold {tag bench cellname kind settings {phase 2u}} {
    run $tag $bench $cellname $kind $settings [list ".param phase=100u" ".param phase=$phase"]
}

# DRAND2_DOM_X1 sets: 1 (T, T) evaluates Y_T; 2 (F, -), 3 (-, F), 4 (F, F),
# 5 (F, T) and 6 (T, F) evaluate Y_F. Each leak gives its phase the figure
# it names, and every phase without one reads under 1 mV.
hold pick_early drand2_hold.sp DRAND2_DOM_X1 and [list \
    LEAKT "[leak 2 eval 60 down] + [leak 5 eval 40 down]" \
    LEAKF [leak 3 release 30 up] \
    LEAKYF [leak 6 release 50 down 1e-4] \
    LEAKYT [leak 1 idle 20 up 1e-4]]
hold pick_late drand2_hold.sp DRAND2_DOM_X1 and [list \
    LEAKT [leak 2 eval 40 down] \
    LEAKYT [leak 5 eval 55 up 1e-4] \
    LEAKF "[leak 3 release 65 up] + [leak 1 idle 25 down]" \
    LEAKYF [leak 6 release 45 down 1e-4]]
hold idle_worst drand2_hold.sp DRAND2_DOM_X1 and [list \
    LEAKT "[leak 1 idle 80 down] + [leak 3 eval 30 down]" \
    LEAKF "[leak 2 release 30 up] + [leak 4 release 50 up]" \
    LEAKYF "[leak 2 release 45 down 1e-4] + [leak 4 release 20 down 1e-4]"]
hold limit_past drand2_hold.sp DRAND2_DOM_X1 and [list LEAKT [leak 1 release 101 up]]
hold limit_inside drand2_hold.sp DRAND2_DOM_X1 and [list LEAKF [leak 1 eval 99 down]]

# A coupling of C out of the node's 12 fF gives a falling input's 60 ps edge a
# dip of C / 12 fF x 1.2 V x (1 - exp(-0.06)) / 0.06 against the keeper's
# 1 ns: 194.12 mV for 2 fF and 97.06 mV for 1 fF. A_T kicks dt when set 6 is
# released and B_T kicks df when set 1 is, and the keeper restores both long
# before the release phase is read.
hold kick_early drand2_hold.sp DRAND2_DOM_X1 and {KICKF 2e-15 KICKT 1e-15}
hold kick_late drand2_hold.sp DRAND2_DOM_X1 and {KICKF 1e-15 KICKT 2e-15}

hold thin drand2_hold.sp DRAND2_DOM_X1 and {} 5n

# DRXOR2_DOM_X1 sets: 1 (T, T) and 4 (F, F) evaluate Y_F, 2 (T, F) and 3 (F, T)
# evaluate Y_T. A_T kicks the held dt by 145.59 mV (1.5 fF) when set 1 is
# released.
hold xor drxor2_hold.sp DRXOR2_DOM_X1 xor [list \
    LEAKF [leak 3 eval 70 down] \
    LEAKYF [leak 1 release 30 down 1e-4] \
    KICKT 1.5e-15]

# CYCLE RUNS
# Sets count A in threes and B in ones from null: 1 (-, -), 2 (-, F),
# 3 (-, T), 4 (F, -) and so on to 9 (T, T). An output pulled by 7.7 uS into
# 5 fF moves with 0.65 ns, so it passes 90 % or 10 % of its swing 1.5 ns
# after its node, past the 1 ns bound, and is within it 2 ns after.
set inputs_null "[low a_t] && [low a_f] && [low b_t] && [low b_f]"
run good drand2_cycle.sp DRAND2_DOM_X1 and {}
run late drand2_cycle.sp DRAND2_DOM_X1 and {UPT 7.7e-6}
run missing drand2_cycle.sp DRAND2_DOM_X1 and [list PULLF [high a_f]]
run extra drand2_cycle.sp DRAND2_DOM_X1 and [list PULLT [high a_t]]
# A true rail that evaluates on EN alone
run eager drand2_cycle.sp DRAND2_DOM_X1 and {PULLT 1}
# A current of 20 uA into dt once the inputs are null would hold it at 1.67 V
# against the 12 uS keeper, so dt passes VDD/2 0.44 ns after set 9 is
# released and Y_T falls.
run unheld drand2_cycle.sp DRAND2_DOM_X1 and [list \
    LEAKT "([high y_t] && $inputs_null) ? -2e-5 : 0"]
run unreturned drand2_cycle.sp DRAND2_DOM_X1 and {DOWNT 7.7e-6}
run short_bound drand2_cycle.sp DRAND2_DOM_X1 and {} {".param late=1n" ".param late=2n"}
run xor_good drxor2_cycle.sp DRXOR2_DOM_X1 xor {}
run xor_swapped drxor2_cycle.sp DRXOR2_DOM_X1 xor [list \
    PULLT "([high b_f] && [high a_t]) || ([high a_f] && [high b_t])" \
    PULLF "([high b_f] && [high b_t]) || ([high a_f] && [high a_t])"]

# A cell without the nodes dt and df
hold no_nodes drand2_hold.sp DRAND2_DOM_X1 and {}
set path [file join $scratch no_nodes cell.spice]
set text [string map {dt dn df dm} [bench::slurp $path]]
set channel [open $path w]
puts $channel $text
close $channel

set failures [pool::run $runs [pool::cores]]

proc figures {tag keys} {
    bench::figures [file join $::scratch $tag run ngspice.log] $keys
}
proc flagged {tag} {
    regexp -all -inline {Y_[TF] of set \d} [bench::slurp [file join $::scratch $tag run ngspice.log]]
}
proc near {figures key value {tolerance 1}} {
    expr {abs([dict get $figures $key] - $value) < $tolerance}
}
set holdKeys {droop_idle_mv droop_eval_mv droop_eval_set droop_release_mv droop_release_set
    droop_mv kick_mv kick_set}

# HOLD BENCH
test hold-1.1 {worst of the earlier set in evaluation, of the later one in release} -body {
    set f [figures pick_early $holdKeys]
    list [near $f droop_idle_mv 20] [near $f droop_eval_mv 60] [dict get $f droop_eval_set] \
        [near $f droop_release_mv 50] [dict get $f droop_release_set] [near $f droop_mv 60]
} -result {1 1 2.0 1 6.0 1}

test hold-1.2 {worst of the later set in evaluation, of the earlier one in release} -body {
    set f [figures pick_late $holdKeys]
    list [near $f droop_idle_mv 25] [near $f droop_eval_mv 55] [dict get $f droop_eval_set] \
        [near $f droop_release_mv 65] [dict get $f droop_release_set] [near $f droop_mv 65]
} -result {1 1 5.0 1 3.0 1}

test hold-1.3 {idle the worst phase, and in release the output of one set against the node of another} -body {
    set f [figures idle_worst $holdKeys]
    list [near $f droop_idle_mv 80] [near $f droop_eval_mv 30] [dict get $f droop_eval_set] \
        [near $f droop_release_mv 50] [dict get $f droop_release_set] [near $f droop_mv 80]
} -result {1 1 3.0 1 4.0 1}

test hold-1.4 {evaluated node just past the limit in release} -body {
    set f [figures limit_past $holdKeys]
    list [near $f droop_release_mv 101] [dict get $f droop_release_set] [near $f droop_mv 101] \
        [expr {[dict get $f droop_mv] > 100}]
} -result {1 1.0 1 1}

test hold-1.5 {held node just inside the limit in evaluation} -body {
    set f [figures limit_inside $holdKeys]
    list [near $f droop_eval_mv 99] [dict get $f droop_eval_set] [near $f droop_mv 99] \
        [expr {[dict get $f droop_mv] < 100}]
} -result {1 1.0 1 1}

test hold-1.6 {larger kick in the earlier set, kept out of the droop} -body {
    set f [figures kick_early $holdKeys]
    list [near $f kick_mv 194.12] [dict get $f kick_set] [expr {[dict get $f droop_mv] < 1}]
} -result {1 1.0 1}

test hold-1.7 {larger kick in the later set, kept out of the droop} -body {
    set f [figures kick_late $holdKeys]
    list [near $f kick_mv 194.12] [dict get $f kick_set] [expr {[dict get $f droop_mv] < 1}]
} -result {1 6.0 1}

test hold-1.8 {phases too short to read fail the run} -body {
    list [expr {[lsearch -exact $failures [file join $scratch thin run]] >= 0}] \
        [catch {figures thin droop_mv}] \
        [regexp {windows hold too few points} [bench::slurp [file join $scratch thin run ngspice.log]]]
} -result {1 1 1}

test hold-1.9 {a cell without dt and df fails the run} -body {
    list [expr {[lsearch -exact $failures [file join $scratch no_nodes run]] >= 0}] \
        [catch {figures no_nodes droop_mv}] \
        [regexp {dt and df of xdut are not there} [bench::slurp [file join $scratch no_nodes run ngspice.log]]]
} -result {1 1 1}

test hold-1.10 {XOR sets, phases and kick} -body {
    set f [figures xor $holdKeys]
    list [near $f droop_eval_mv 70] [dict get $f droop_eval_set] \
        [near $f droop_release_mv 30] [dict get $f droop_release_set] [near $f droop_mv 70] \
        [near $f kick_mv 145.59] [dict get $f kick_set]
} -result {1 3.0 1 1.0 1 1 1.0}

# CYCLE BENCH
test cycle-1.1 {a correct cell} -body {
    list [figures good errors] [flagged good] [figures xor_good errors] [flagged xor_good]
} -result {{errors 0.0} {} {errors 0.0} {}}

test cycle-1.2 {Y_T of set 9 late} -body {
    list [figures late errors] [flagged late]
} -result {{errors 1.0} {{Y_T of set 9}}}

test cycle-1.3 {Y_F missing in sets 2 and 8} -body {
    list [figures missing errors] [flagged missing]
} -result {{errors 2.0} {{Y_F of set 2} {Y_F of set 8}}}

test cycle-1.4 {Y_T rising in sets 7 and 8} -body {
    list [figures extra errors] [flagged extra]
} -result {{errors 2.0} {{Y_T of set 7} {Y_T of set 8}}}

test cycle-1.5 {Y_T rising with EN, before the inputs, in every set} -body {
    list [figures eager errors] [llength [flagged eager]] [lsort -unique [lmap flag [flagged eager] {lindex $flag 0}]]
} -result {{errors 9.0} 9 Y_T}

test cycle-1.6 {Y_T of set 9 lost once the inputs return to null} -body {
    list [figures unheld errors] [flagged unheld]
} -result {{errors 1.0} {{Y_T of set 9}}}

test cycle-1.7 {Y_T of set 9 not back to null after EN falls} -body {
    list [figures unreturned errors] [flagged unreturned]
} -result {{errors 1.0} {{Y_T of set 9}}}

test cycle-1.8 {XOR with A_T and B_F exchanged loses Y_F in sets 5 and 9} -body {
    list [figures xor_swapped errors] [flagged xor_swapped]
} -result {{errors 2.0} {{Y_F of set 5} {Y_F of set 9}}}

test cycle-1.9 {a bound that leaves a window empty fails the run} -body {
    list [expr {[lsearch -exact $failures [file join $scratch short_bound run]] >= 0}] \
        [catch {figures short_bound errors}]
} -result {1 1}

test cycle-1.10 {every other run passed} -body {
    lmap {folder message} $failures {
        if {[file tail [file dirname $folder]] in {thin short_bound no_nodes}} continue
        set folder
    }
} -result {}

cleanupTests
