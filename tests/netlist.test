package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout netlist.tcl]

proc input {name} {
    return [file join $::here cases netlist $name.spice]
}

proc fields {device} {
    lmap key {type model drain gate source bulk w l ng} {dict get $device $key}
}

# GOOD CELLS
test netlist-1.1 {inverter ports} -body {
    dict get [netlist::read [input inverter] INV_X1] ports
} -result {A Y VDD VSS}

test netlist-1.2 {inverter device names} -body {
    lsort [dict keys [dict get [netlist::read [input inverter] INV_X1] devices]]
} -result {MMN MMP}

test netlist-1.3 {inverter pmos} -body {
    fields [dict get [netlist::read [input inverter] INV_X1] devices MMP]
} -result {p sg13_lv_pmos Y A VDD VDD 1.12 0.13 1}

test netlist-1.4 {inverter nmos} -body {
    fields [dict get [netlist::read [input inverter] INV_X1] devices MMN]
} -result {n sg13_lv_nmos Y A VSS VSS 0.74 0.13 1}

test netlist-1.5 {tap cell reads with no devices} -body {
    set cell [netlist::read [input tap] TAP]
    list [dict get $cell ports] [dict size [dict get $cell devices]]
} -result {{VDD VSS} 0}

test netlist-1.6 {filler with rails alone reads with no devices} -body {
    set cell [netlist::read [input filler] FILL1]
    list [dict get $cell ports] [dict size [dict get $cell devices]]
} -result {{VDD VSS} 0}

# CONTINUATION LINES
test netlist-2.1 {continued .subckt line} -body {
    dict get [netlist::read [input continuation] NAND2_X1] ports
} -result {A B Y VDD VSS}

test netlist-2.2 {continued device lines} -body {
    set devices [dict get [netlist::read [input continuation] NAND2_X1] devices]
    list [fields [dict get $devices MMP1]] [fields [dict get $devices MMN2]]
} -result {{p sg13_lv_pmos Y A VDD VDD 1.12 0.13 1} {n sg13_lv_nmos net1 B VSS VSS 0.74 0.13 1}}

test netlist-2.3 {continued cell keeps every device} -body {
    dict size [dict get [netlist::read [input continuation] NAND2_X1] devices]
} -result 4

# UNITS
test netlist-3.1 {nano and micro read equal} -body {
    set devices [dict get [netlist::read [input units] UNITS] devices]
    set micro [dict get $devices MMN1]
    set nano [dict get $devices MMN2]
    list [expr {[dict get $nano w] == [dict get $micro w]}] \
        [expr {[dict get $nano l] == [dict get $micro l]}]
} -result {1 1}

test netlist-3.2 {bare SI sizes read in microns} -body {
    set device [dict get [netlist::read [input units] UNITS] devices MMN3]
    list [dict get $device w] [dict get $device l]
} -result {0.74 0.13}

# MISSING INPUT
test netlist-4.1 {missing file} -body {
    netlist::read [input absent] INV_X1
} -returnCodes error -match glob -result {netlist: cannot read *absent.spice}

test netlist-4.2 {missing .subckt} -body {
    netlist::read [input inverter] NAND2_X1
} -returnCodes error -match glob -result {netlist: no .subckt NAND2_X1 in *}

test netlist-4.3 {cell without devices} -body {
    netlist::read [input no_devices] INV_X1
} -returnCodes error -match glob -result {netlist: INV_X1 has no devices}

# BAD DEVICE LINES
test netlist-5.1 {garbled size} -body {
    netlist::read [input garbled_size] INV_X1
} -returnCodes error -match glob -result {*MMN has a garbled size '1.1.2u'}

test netlist-5.2 {field without =} -body {
    netlist::read [input garbled_field] INV_X1
} -returnCodes error -match glob -result {*MMN has a garbled field 'l0.13u'}

test netlist-5.3 {missing w} -body {
    netlist::read [input no_w] INV_X1
} -returnCodes error -match glob -result {*MMN has no w}

test netlist-5.4 {missing l} -body {
    netlist::read [input no_l] INV_X1
} -returnCodes error -match glob -result {*MMN has no l}

test netlist-5.5 {missing ng} -body {
    netlist::read [input no_ng] INV_X1
} -returnCodes error -match glob -result {*MMN has no ng}

test netlist-5.6 {zero fingers} -body {
    netlist::read [input ng_zero] INV_X1
} -returnCodes error -match glob -result {*MMN has a bad finger count '0'}

test netlist-5.7 {multiplier above one} -body {
    netlist::read [input multiplier] INV_X1
} -returnCodes error -match glob -result {*MMN has m=2*}

test netlist-5.8 {zero width} -body {
    netlist::read [input zero_size] INV_X1
} -returnCodes error -match glob -result {*MMN has a size of zero}

test netlist-5.9 {unknown model} -body {
    netlist::read [input unknown_model] INV_X1
} -returnCodes error -match glob -result {*MMN has unknown model 'nokit_nmos'}

test netlist-5.10 {too few fields} -body {
    netlist::read [input few_fields] INV_X1
} -returnCodes error -match glob -result {*MMN has too few fields}

test netlist-5.11 {resistor inside the cell} -body {
    netlist::read [input resistor] INV_X1
} -returnCodes error -match glob -result {*unexpected line 'R1 a b 1k'}

# A repeated name must not let one transistor replace another.
test netlist-5.12 {repeated device name} -body {
    netlist::read [input duplicate_name] NAND2_X1
} -returnCodes error -match glob -result {*MMN*}

cleanupTests
