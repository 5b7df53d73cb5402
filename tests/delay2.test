package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. char delay2.tcl]

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

proc input {name} {
    file join $::here cases delay2 $name
}

# SMALL LIBRARY
# One library stands for every corner. The path runs through NAND2_T from B
# into nby, loaded by pin C of NAND3_T (fall 3 fF, rise 3.4 fF) and by the
# 6 fF that wiring.spice puts on nby, so 9 fF in all.
set small [input small.lib]
set kit_path $delay2::path
set small_path {
    {cell NAND2_T pin Y related B table cell_fall net nby loads {{NAND3_T C}}}
}

proc small {} {
    set delay2::libraries $::small
    set delay2::path $::small_path
}

proc kit {} {
    set delay2::libraries {}
    set delay2::path $::kit_path
}

proc fall_table {top} {
    delay2::table $top [lindex $::small_path 0] cell_fall
}

proc run {values {netlist wiring.spice}} {
    delay2::main [input $values] [input $netlist]
}

# INTERPOLATION
# cell_fall of NAND2_T, slews 0.02 0.06 0.1 by loads 0.001 0.005 0.021:
#   0.030 0.050 0.130
#   0.040 0.064 0.160
#   0.060 0.090 0.200
set top [delay2::library $small]

test interpolate-1.1 {on both index points} -body {
    delay2::interpolate $top [fall_table $top] 0.06 0.005
} -result 0.064

# Halfway along the loads of row 0.06: 0.064 + (0.160 - 0.064) / 2.
test interpolate-1.2 {on a slew point, between loads} -body {
    format %.6f [delay2::interpolate $top [fall_table $top] 0.06 0.013]
} -result 0.112000

# A quarter of the way from 5 to 21 fF gives 0.088 on row 0.06 and 0.1175 on
# row 0.1, and halfway between those slews 0.10275.
test interpolate-1.3 {between points on both axes} -body {
    format %.6f [delay2::interpolate $top [fall_table $top] 0.08 0.009]
} -result 0.102750

test interpolate-1.4 {last points of both indexes} -body {
    delay2::interpolate $top [fall_table $top] 0.1 0.021
} -result 0.2

test interpolate-1.5 {slew past the index} -body {
    delay2::interpolate $top [fall_table $top] 0.11 0.009
} -returnCodes error -result {delay2: slew 0.11 lies outside the index 0.02 to 0.1}

test interpolate-1.6 {load under the index} -body {
    delay2::interpolate $top [fall_table $top] 0.08 0.0005
} -returnCodes error -result {delay2: load 0.0005 lies outside the index 0.001 to 0.021}

test interpolate-1.7 {table indexed by its template} -body {
    set arc {cell NAND3_T pin Y related C table cell_rise net yy loads {}}
    format %.6f [delay2::interpolate $top [delay2::table $top $arc cell_rise] 0.04 0.005]
} -result 0.045000

# The kit's own typical table, read in place. cell_fall of sg13g2_nand2_1
# from B holds 0.0350609 and 0.128175 at slew 0.0186 and 0.0596944 and
# 0.16506 at slew 0.0966, for loads 0.001 and 0.0234. Halfway on both axes:
# (0.08161795 + 0.1123772) / 2 = 0.09699758.
set kit_top [delay2::library [delay2::kit typ_1p20V_25C]]
set kit_arc [lindex $kit_path 0]

test interpolate-2.1 {kit table on an index point} -body {
    delay2::interpolate $kit_top [delay2::table $kit_top $kit_arc cell_fall] 0.0966 0.0234
} -result 0.16506

test interpolate-2.2 {kit table between points} -body {
    format %.6f [delay2::interpolate $kit_top [delay2::table $kit_top $kit_arc cell_fall] 0.0576 0.0122]
} -result 0.096998

test interpolate-2.3 {kit load pin} -body {
    delay2::pin_load $kit_top sg13g2_nand3_1 C fall
} -result 0.00285809

# NETLIST LOAD
# 2.5 fF to VSS, 1.5 fF to Y under another case, 2 fF on the piece nby__1 over
# a continuation line. The 9 fF between nby and nby__1 and the capacitors of
# nab, yy and nbyx are left out.
test wire-1.1 {capacitors on nby} -body {
    format %.4e [delay2::wire [input wiring.spice] nby]
} -result 6.0000e-15

test wire-1.2 {net with no capacitor} -body {
    delay2::wire [input no_capacitor.spice] nby
} -returnCodes error -match glob -result {delay2: *no_capacitor.spice has no capacitor on nby}

test wire-1.3 {garbled capacitance} -body {
    delay2::wire [input garbled_capacitor.spice] nby
} -returnCodes error -match glob -result {delay2: *garbled_capacitor.spice:4: capacitance '1.5q-15' is not a number}

test wire-1.4 {missing netlist} -body {
    small
    run values_good.csv absent.spice
} -returnCodes error -match glob -result {delay2: no extracted netlist *absent.spice}

# JUDGEMENT
# The small path gives 102.75 ps at 80 ps and 9 fF, and the bound is 9 %:
# 111.9975 ps above and 93.5025 ps below.
test judge-1.1 {just inside above} -body {
    small
    run values_high_inside.csv
} -match glob -output {*typ_1p20V_25C: measured 111.99 ps, Liberty 102.75 ps at y slew 80.00 ps into nby 9.000 fF (pins 3.000, wires 6.000), 9.0 % apart (at most 9 %)
*worst * pass
} -result 1

test judge-1.2 {just past above} -body {
    run values_high_past.csv
} -match glob -output {*slow_1p08V_125C: measured 112.01 ps*worst slow_1p08V_125C, 9.0 % apart: fail
} -result 0

test judge-1.3 {just inside below} -body {
    run values_low_inside.csv
} -match glob -output {*fast_1p32V_m40C: measured 93.51 ps*pass
} -result 1

test judge-1.4 {just past below} -body {
    run values_low_past.csv
} -match glob -output {*worst fast_1p32V_m40C, 9.0 % apart: fail
} -result 0

test judge-1.5 {gaps at the bound} -body {
    lmap measured {111.99 112.01 93.51 93.49} {
        lindex [delay2::judge $measured 102.75 0.09] 0
    }
} -result {1 0 1 0}

test judge-1.6 {twice the Liberty delay} -body {
    run values_double.csv
} -match glob -output {*100.0 % apart*fail
} -result 0

test judge-1.7 {half the Liberty delay} -body {
    run values_half.csv
} -match glob -output {*50.0 % apart*fail
} -result 0

# cell_rise with pin C's rise_capacitance gives 79.175 ps, 29.8 % under the
# 102.75 ps of cell_fall.
test judge-1.8 {swapped edge} -body {
    set delay2::path {
        {cell NAND2_T pin Y related B table cell_rise net nby loads {{NAND3_T C}}}
    }
    run values_on_target.csv
} -cleanup {
    small
} -match glob -output {*measured 102.75 ps, Liberty 79.17 ps at y slew 80.00 ps into nby 9.400 fF (pins 3.400, wires 6.000), 29.8 % apart*fail
} -result 0

test judge-1.9 {the same figures pass on cell_fall} -body {
    run values_on_target.csv
} -match glob -output {*0.0 % apart*pass
} -result 1

test judge-1.10 {delay of no sign} -body {
    delay2::judge 0 102.75 0.09
} -returnCodes error -match glob -result {delay2: delays must be positive*}

# WORST CORNER
test worst-1.1 {largest gap last} -body {
    delay2::worst {typ_1p20V_25C 0.03 slow_1p08V_125C 0.08 fast_1p32V_m40C 0.20}
} -result fast_1p32V_m40C

test worst-1.2 {largest gap first} -body {
    delay2::worst {typ_1p20V_25C 0.20 slow_1p08V_125C 0.08 fast_1p32V_m40C 0.03}
} -result typ_1p20V_25C

test worst-1.3 {the worst corner fails the run} -body {
    run values_worst_last.csv
} -match glob -output {*typ_1p20V_25C*3.0 % apart*slow_1p08V_125C*8.0 % apart*fast_1p32V_m40C*20.0 % apart*worst fast_1p32V_m40C, 20.0 % apart: fail
} -result 0

test worst-1.4 {the worst corner fails the run in the other order} -body {
    run values_worst_first.csv
} -match glob -output {*worst typ_1p20V_25C, 20.0 % apart: fail
} -result 0

test worst-1.5 {a low gap and a high one within the bound} -body {
    run values_good.csv
} -match glob -output {*typ_1p20V_25C*3.0 % apart*slow_1p08V_125C*8.0 % apart*fast_1p32V_m40C: measured 96.59 ps*6.0 % apart*worst slow_1p08V_125C, 8.0 % apart: pass
} -result 1

# LONGER PATH
# NAND2_T hands on a fall transition of 0.06 ns, and NAND3_T then rises from
# C into the 5 fF of yy in 0.05 ns: 102.75 + 50 ps.
test path-1.1 {two arcs add} -body {
    set delay2::path [concat $small_path {
        {cell NAND3_T pin Y related C table cell_rise net yy loads {}}
    }]
    format %.6f [lindex [delay2::estimate [delay2::library $small] $delay2::path 0.08 \
        [input wiring.spice]] 0]
} -cleanup {
    small
} -result 0.152750

# MEASURED FIGURES
test values-1.1 {missing row} -body {
    run values_no_slew.csv
} -returnCodes error -match glob -result {delay2: *values_no_slew.csv has 0 values of naive_y_slew at typ_1p20V_25C}

test values-1.2 {missing corner} -body {
    run values_no_fast.csv
} -returnCodes error -match glob -output * -result {delay2: *values_no_fast.csv has 0 values of naive_delay2 at fast_1p32V_m40C}

test values-1.3 {garbled value} -body {
    run values_garbled.csv
} -returnCodes error -match glob -output * -result {delay2: naive_delay2 at slow_1p08V_125C is '110.9.7', not a positive number}

test values-1.4 {row given twice} -body {
    run values_twice.csv
} -returnCodes error -match glob -result {delay2: *values_twice.csv has 2 values of naive_delay2 at typ_1p20V_25C}

test values-1.5 {figure of the schematic} -body {
    run values_schematic.csv
} -returnCodes error -match glob -output * -result {delay2: naive_delay2 at slow_1p08V_125C was measured on the schematic, not the layout}

test values-1.6 {other unit} -body {
    run values_ns.csv
} -returnCodes error -result {delay2: naive_y_slew at typ_1p20V_25C is in 'ns', not ps}

test values-1.7 {missing file} -body {
    run absent.csv
} -returnCodes error -match glob -result {record: cannot read *absent.csv}

test values-1.8 {slew outside the table} -body {
    run values_slew_outside.csv
} -returnCodes error -match glob -output * -result {delay2: slew 0.12 lies outside the index 0.02 to 0.1}

# LIBERTY
test liberty-1.1 {missing Liberty file} -body {
    set delay2::libraries [input absent_CORNER.lib]
    run values_good.csv
} -cleanup {
    small
} -returnCodes error -match glob -result {delay2: no Liberty file *absent_typ_1p20V_25C.lib}

test liberty-1.2 {missing cell} -body {
    set delay2::path {{cell NAND4_T pin Y related B table cell_fall net nby loads {{NAND3_T C}}}}
    run values_good.csv
} -cleanup {
    small
} -returnCodes error -result {delay2: no cell NAND4_T in the Liberty}

test liberty-1.3 {missing load pin} -body {
    set delay2::path {{cell NAND2_T pin Y related B table cell_fall net nby loads {{NAND3_T D}}}}
    run values_good.csv
} -cleanup {
    small
} -returnCodes error -result {delay2: NAND3_T has no pin D}

test liberty-1.4 {missing table} -body {
    set delay2::path {{cell NAND2_T pin Y related A table cell_rise net nby loads {{NAND3_T C}}}}
    run values_good.csv
} -cleanup {
    small
} -returnCodes error -result {delay2: NAND2_T has no cell_rise from A to Y}

test liberty-1.5 {missing edge capacitance} -body {
    set delay2::path {{cell NAND2_T pin Y related B table cell_fall net nby loads {{NAND3_T A}}}}
    run values_good.csv
} -cleanup {
    small
} -returnCodes error -result {delay2: pin A of NAND3_T has no fall_capacitance}

test liberty-1.6 {table row too short} -body {
    set delay2::libraries [input short_row.lib]
    run values_good.csv
} -cleanup {
    small
} -returnCodes error -result {delay2: table cell_fall has a row of 2 values for 3 loads}

test liberty-1.7 {word in a table} -body {
    set delay2::libraries [input word.lib]
    run values_good.csv
} -cleanup {
    small
} -returnCodes error -result {delay2: 'O.064' in table cell_fall is not a number}

test liberty-1.8 {other time unit} -body {
    set delay2::libraries [input ps.lib]
    run values_good.csv
} -cleanup {
    small
} -returnCodes error -match glob -result {delay2: *ps.lib has time_unit '1ps', not '1ns'}

test liberty-1.9 {units and thresholds of every kit corner} -body {
    kit
    lmap corner $delay2::corners {
        dict get [delay2::library [delay2::kit $corner]] attributes slew_derate_from_library
    }
} -cleanup {
    small
} -result {1 1 1}

# KIT ARC
# Our own ngspice runs of the extracted NAIVE_CEL with 60 ps input ramps and
# 5 fF on y, against the kit's tables at each corner. kit_wiring.spice holds
# the capacitors on nby of that extraction, 2.099 fF in all.
test kit-1.1 {own runs agree with the kit} -body {
    kit
    run kit_values.csv kit_wiring.spice
} -cleanup {
    small
} -match glob -output {delay2: typ_1p20V_25C: measured 68.01 ps, Liberty 71.77 ps at y slew 77.57 ps into nby 4.958 fF (pins 2.858, wires 2.099), 5.2 % apart*
delay2: slow_1p08V_125C: measured 112.59 ps, Liberty 117.46 ps*4.1 % apart*
delay2: fast_1p32V_m40C: measured 43.14 ps, Liberty 45.67 ps*5.5 % apart*
delay2: worst fast_1p32V_m40C, 5.5 % apart: pass
} -result 1

test kit-1.2 {a factor of two fails on the kit arc} -body {
    kit
    set gaps {}
    foreach scale {2.0 0.5} {
        set measured [dict create delay [expr {68.011 * $scale}] slew 77.567]
        lappend gaps [expr {[delay2::compare typ_1p20V_25C $measured $kit_top \
            [input kit_wiring.spice]] > $delay2::tolerance}]
    }
    set gaps
} -cleanup {
    small
} -match glob -output {*89.5 % apart*52.6 % apart*} -result {1 1}

test kit-1.3 {the swapped edge fails on the kit arc at every corner} -body {
    set delay2::libraries {}
    set delay2::path {
        {cell sg13g2_nand2_1 pin Y related B table cell_rise net nby loads {{sg13g2_nand3_1 C}}}
    }
    run kit_values.csv kit_wiring.spice
} -cleanup {
    small
} -match glob -output {*Liberty 60.38 ps*12.6 % apart*Liberty 96.07 ps*17.2 % apart*Liberty 36.89 ps*17.0 % apart*fail
} -result 0

cleanupTests
