package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. char droop.tcl]

proc input {name} {
    file join $::here cases droop $name
}

set scratch [file join $root build tests droop]
file delete -force $scratch
file mkdir $scratch
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

proc lines {path} {
    split [string trimright [bench::slurp $path] \n] \n
}

# HAND CALCULATION
# The RC cell holds DT on 5 fF charged by 50 pA, so DT rises at
# 50 pA / 5 fF = 10 mV/us and takes 10 us for 100 mV. It runs through the
# same decks, its copy with DT as a port written by expose.
set rc [file join $scratch rc]
file mkdir $rc
set exposed [expose::ports [input rc_cell.spice] DRAND2_DOM_X1 {DT} [file join $rc rc_dt.spice]]
set runs [droop::decks $rc [input rc_cell.spice] $exposed DRAND2_DOM_X1 typ_1p20V_25C]
set failures [pool::run $runs [pool::cores]]

test hand-1.1 {both runs of the RC cell} -body {
    set failures
} -result {}

test hand-1.2 {slope, leakage and capacitance known by hand} -body {
    set figures [droop::measure [file join $rc typ_1p20V_25C slope ngspice.log] \
        [file join $rc typ_1p20V_25C hold ngspice.log] 1.2]
    lmap {key expected} {slope_mv_us 10.0 leak_pa 50.0 cap_ff 5.0 rise_us 10.0 reach_us 9.99} {
        expr {abs([dict get $figures $key] - $expected) / $expected < 0.01}
    }
} -result {1 1 1 1 1}

test hand-1.3 {the RC cell passes the comparison} -body {
    droop::compare typ_1p20V_25C $figures 5.0
} -match glob -output {droop: typ_1p20V_25C: slope 10.0* I_leak 50.00 pA, C 5.000 fF (wires 5.000 fF, 100 %)*pass
droop: typ_1p20V_25C: *in 10.0* us and reaches 0.10 V after 9.9* us
} -result 1

# JUDGEMENT
# 50 pA into 5 fF predicts 10 mV/us, and the tolerance is 20 %.
test judge-1.1 {just inside above} -body {
    lindex [droop::judge 11.99 50.0 5.0 0.20] 0
} -result 1

test judge-1.2 {just past above} -body {
    lindex [droop::judge 12.01 50.0 5.0 0.20] 0
} -result 0

test judge-1.3 {just inside below} -body {
    lindex [droop::judge 8.01 50.0 5.0 0.20] 0
} -result 1

test judge-1.4 {just past below} -body {
    lindex [droop::judge 7.99 50.0 5.0 0.20] 0
} -result 0

test judge-1.5 {a factor of two either way} -body {
    list [lindex [droop::judge 20.0 50.0 5.0 0.20] 0] [lindex [droop::judge 5.0 50.0 5.0 0.20] 0]
} -result {0 0}

test judge-1.6 {a falling node against a rising prediction} -body {
    lindex [droop::judge -10.0 50.0 5.0 0.20] 0
} -result 0

test judge-1.7 {a falling node with a current out of it} -body {
    lindex [droop::judge -10.0 -50.0 5.0 0.20] 0
} -result 0

test judge-1.8 {a rising node with a current out of it} -body {
    lindex [droop::judge 10.0 -50.0 5.0 0.20] 0
} -result 0

test judge-1.9 {prediction and error} -body {
    lassign [droop::judge 11.0 50.0 5.0 0.20] ok expected error
    list $ok [format %.3f $expected] [format %.3f $error]
} -result {1 10.000 0.100}

test judge-1.10 {a capacitance of no sign} -body {
    droop::judge 10.0 50.0 0 0.20
} -returnCodes error -result {droop: a capacitance of 0 fF}

test judge-1.11 {no leakage} -body {
    droop::judge 10.0 0.0 5.0 0.20
} -returnCodes error -result {droop: no leakage into DT}

test judge-1.12 {a figure that is not a number} -body {
    droop::judge 1O.0 50.0 5.0 0.20
} -returnCodes error -result {droop: '1O.0' is not a number}

# FIGURES FROM LOGS
test measure-1.1 {figures of a good pair of runs} -body {
    droop::measure [input slope_good.txt] [input hold_good.txt] 1.2
} -result {slope_mv_us 7.88373 rise_us 1.44926 reach_us 21.8345 start_mv -210.822 leak_pa 36.6743 yt_v 1.2 cap_ff 4.56825}

test measure-1.2 {the good pair passes} -body {
    droop::compare typ_1p20V_25C [droop::measure [input slope_good.txt] [input hold_good.txt] 1.2] 1.417
} -match glob -output {*1.8 % apart (at most 20 %): pass*} -result 1

test measure-1.3 {a falling DT fails} -body {
    droop::compare typ_1p20V_25C [droop::measure [input slope_falling.txt] [input hold_good.txt] 1.2] 1.417
} -match glob -output {*slope -7.884 mV/us*FAIL*} -result 0

test measure-1.4 {a current out of DT fails} -body {
    droop::compare typ_1p20V_25C [droop::measure [input slope_good.txt] [input hold_outward.txt] 1.2] 1.417
} -match glob -output {*I_leak -36.67 pA*FAIL*} -result 0

test measure-1.5 {a missing slope} -body {
    droop::measure [input slope_missing.txt] [input hold_good.txt] 1.2
} -returnCodes error -match glob -result {bench: *slope_missing.txt has no slope_mv_us}

test measure-1.6 {a garbled capacitance} -body {
    droop::measure [input slope_good.txt] [input hold_garbled.txt] 1.2
} -returnCodes error -match glob -result {spice: *hold_garbled.txt:5: cap_ff is '4.568.25', not a number}

test measure-1.7 {an empty capacitance} -body {
    droop::measure [input slope_good.txt] [input hold_empty.txt] 1.2
} -returnCodes error -match glob -result {spice: *hold_empty.txt:5: cap_ff is '', not a number}

test measure-1.8 {a kept DT that never rises} -body {
    droop::measure [input slope_kept.txt] [input hold_good.txt] 1.2
} -returnCodes error -match glob -result {bench: *slope_kept.txt:*: Error: measure  t_low  when(WHEN) : out of interval}

test measure-1.9 {Y_T low in the held state} -body {
    droop::measure [input slope_good.txt] [input hold_output_low.txt] 1.2
} -returnCodes error -match glob -result {droop: Y_T is at 0.021 V in the held state of *, not high}

test measure-1.10 {no log} -body {
    droop::measure [input slope_good.txt] [input absent.txt] 1.2
} -returnCodes error -match glob -result {bench: cannot read *absent.txt}

# DECKS
test decks-1.1 {one slope and one hold run, each on its own netlist} -body {
    set runs [droop::decks [file join $scratch decks] [input rc_cell.spice] $exposed CELL_CUT slow_1p08V_125C]
    set slope [lines [file join [lindex $runs 0] deck.sp]]
    set hold [lines [file join [lindex $runs 1] deck.sp]]
    list [lmap run $runs {file tail $run}] [lindex $slope 4] [lsearch -inline $slope xdut*] \
        [lindex $hold 4] [lsearch -inline $hold xdut*] [lsearch -inline $hold vdt*] \
        [lsearch -inline $hold {ac *}] [lsearch -inline $slope {meas tran t_low *}]
} -result [list {slope hold} ".include [file normalize [input rc_cell.spice]]" \
    {xdut a_t a_f b_t b_f en y_t y_f vdd vss CELL_CUT} ".include $exposed" \
    {xdut a_t a_f b_t b_f en y_t y_f vdd vss dt CELL_CUT} {vdt dt 0 dc 0.1 ac 1} \
    {ac lin 1 1e6 1e6} {meas tran t_low when v(xdut.dt)=0.09 rise=1 td=$&after}]

test decks-1.2 {every deck runs one thread} -body {
    lmap run $runs {regexp -line {^set num_threads=1$} [bench::slurp [file join $run deck.sp]]}
} -result {1 1}

# EXTRACTION
test tidy-1.1 {ports in order, well on VDD, pre_layout added, empty and shorted capacitors dropped} -body {
    lines [droop::tidy [input inverter.raw.spice] [input inverter.schematic.spice] INV_X1 \
        [file join $scratch inverter.spice]]
} -result {{* INV_X1, extracted by Magic from its GDS} {.subckt INV_X1 A Y VDD VSS} {X0 Y A VDD VDD sg13_lv_pmos ad=0.476p pd=3.09u as=0.476p ps=3.09u w=1.12u l=0.13u pre_layout=0} {X1 Y A VSS VSS sg13_lv_nmos ad=0.1785p pd=1.69u as=0.1785p ps=1.69u w=0.42u l=0.13u pre_layout=0} {C0 A Y 0.1205f} {C1 VDD Y 0.23291f} {C4 Y VSS 0.39039f} {.ends INV_X1}}

test tidy-1.2 {a well shared with the NMOS devices} -body {
    droop::tidy [input bulk_shared.raw.spice] [input inverter.schematic.spice] INV_X1 \
        [file join $scratch shared.spice]
} -returnCodes error -match glob -result {droop: PMOS and NMOS devices of *bulk_shared.raw.spice share the bulk w_n48_480#}

test tidy-1.3 {a device of another model} -body {
    droop::tidy [input unknown_model.raw.spice] [input inverter.schematic.spice] INV_X1 \
        [file join $scratch unknown.spice]
} -returnCodes error -match glob -result {droop: *unknown_model.raw.spice has a device of model 'sg13_lv_nmos_nokit': X1 *}

test tidy-1.4 {a port that reaches no device} -body {
    droop::tidy [input no_input.raw.spice] [input inverter.schematic.spice] INV_X1 \
        [file join $scratch no_input.spice]
} -returnCodes error -match glob -result {droop: port A of INV_X1 reaches no device in *no_input.raw.spice}

test tidy-1.5 {a garbled capacitance} -body {
    droop::tidy [input garbled_cap.raw.spice] [input inverter.schematic.spice] INV_X1 \
        [file join $scratch garbled_cap.spice]
} -returnCodes error -match glob -result {droop: *garbled_cap.raw.spice has a capacitance '0.12O5f'}

test tidy-1.6 {a capacitor cut short} -body {
    droop::tidy [input short_cap.raw.spice] [input inverter.schematic.spice] INV_X1 \
        [file join $scratch short_cap.spice]
} -returnCodes error -match glob -result {droop: *short_cap.raw.spice has a garbled capacitor: C0 A Y}

test tidy-1.7 {a schematic without the cell} -body {
    droop::tidy [input inverter.raw.spice] [input inverter.schematic.spice] NOKIT_CELL \
        [file join $scratch none.spice]
} -returnCodes error -match glob -result {droop: *inverter.schematic.spice has no ports of NOKIT_CELL}

test tidy-1.8 {a file that is no extraction} -body {
    droop::tidy [input hold_good.txt] [input inverter.schematic.spice] INV_X1 \
        [file join $scratch log.spice]
} -returnCodes error -match glob -result {droop: *hold_good.txt has a line that is no device or capacitor: No. of Data Rows : 1}

# NETLIST FIGURES
test census-1.1 {devices and the capacitance on DT, names without case} -body {
    lassign [droop::census [input keeper_cut.spice] DT] devices farads
    list $devices [format %.3e $farads]
} -result {5 9.700e-16}

test keeper-1.1 {a keeper NMOS cut off DT} -body {
    droop::keeper [input keeper_cut.spice] Y_T
} -result {a_324_98# vss}

test keeper-1.2 {a keeper NMOS on DT} -body {
    droop::keeper [input keeper_kept.spice] Y_T
} -result {dt vss}

test keeper-1.3 {two NMOS devices gated by Y_T} -body {
    droop::keeper [input keeper_two.spice] Y_T
} -returnCodes error -match glob -result {droop: *keeper_two.spice has 2 NMOS devices gated by Y_T, not one}

# PATCH
test copy-1.1 {the fault's patch applies to a copy, the cell's own script untouched} -body {
    set real [file join $root cells DRAND2_DOM_X1 DRAND2_DOM_X1.tcl]
    set before [bench::slurp $real]
    set script [droop::copy [file join $scratch copy]]
    list [string equal $before [bench::slurp $real]] \
        [regexp -line {^erase ndc$} [bench::slurp $script]] \
        [expr {[llength [lines $script]] - [llength [lines $real]]}]
} -result {1 1 12}

test copy-1.2 {a patch that does not apply} -setup {
    set saved $droop::patch
    set droop::patch [input keeper_cut.spice]
} -body {
    droop::copy [file join $scratch stale]
} -cleanup {
    set droop::patch $saved
} -returnCodes error -match glob -result {droop: *keeper_cut.spice does not apply to a copy of DRAND2_DOM_X1.tcl*}

cleanupTests
