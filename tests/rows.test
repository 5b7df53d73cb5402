package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tech template.tcl]
source [file join $here .. layout rows.tcl]

# HELPERS
# Lists of numbers match element by element within 1e-9.
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) >= 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc transistor {type drain gate source w {l 0.13} {ng 1}} {
    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    dict create drain $drain gate $gate source $source bulk $rail \
        type $type model $model w $w l $l ng $ng
}

# Devices of one row, each with its source on the left and its drain on the
# right. Gates are A, B, C, ... by position, so N and P share a gate per column.
proc row_devices {type row widths} {
    set devices [dict create]
    set letters {A B C D E F G H}
    for {set i 1} {$i < [llength $row]} {incr i 2} {
        set index [expr {($i - 1) / 2}]
        dict set devices [lindex $row $i] [transistor $type \
            [lindex $row [expr {$i + 1}]] [lindex $letters $index] \
            [lindex $row [expr {$i - 1}]] [lindex $widths $index]]
    }
    return $devices
}

proc place {nrow nwidths prow pwidths {ports {VDD VSS}}} {
    set devices [dict merge [row_devices n $nrow $nwidths] [row_devices p $prow $pwidths]]
    rows::columns $nrow $prow $devices $ports
}

proc column {columns i key} {
    dict get [lindex $columns $i] $key
}

proc height {columns i side} {
    dict get [lindex $columns $i] $side height
}

# Two devices per row around the nets X (N) and Z (P), both bare unless listed
# as ports.
proc pair {nwidths pwidths {ports {VDD VSS}}} {
    place {VSS MN1 X MN2 VSS} $nwidths {VDD MP1 Z MP2 VDD} $pwidths $ports
}

proc inverter {} {
    dict create \
        MN [transistor n Y A VSS 0.74] \
        MP [transistor p Y A VDD 1.12]
}

proc layers {shapes layer} {
    lmap shape $shapes {
        if {[lindex $shape 0] ne $layer} continue
        set shape
    }
}

# PICKERS
test rows-1.1 {greatest, larger first} -body {
    rows::greatest 0.84 0.15
} -match near -result 0.84

test rows-1.2 {greatest, larger second} -body {
    rows::greatest 0.15 0.84
} -match near -result 0.84

test rows-1.3 {greatest of equal values} -body {
    rows::greatest 0.42 0.42
} -match near -result 0.42

test rows-1.4 {least, smaller second} -body {
    rows::least 0.84 0.15
} -match near -result 0.15

test rows-1.5 {least, smaller first} -body {
    rows::least 0.15 0.84
} -match near -result 0.15

test rows-1.6 {least of equal values} -body {
    rows::least 0.42 0.42
} -match near -result 0.42

# DIFFUSION HEIGHT
test rows-2.1 {diffusion height, wide gate on the left} -body {
    height [place {VSS MN1 net1 MN2 Y} {0.84 0.15} {VDD MP1 Y MP2 VDD} {1.12 1.12} \
        {A B Y VDD VSS}] 2 n
} -match near -result 0.84

test rows-2.2 {diffusion height, wide gate on the right} -body {
    height [place {VSS MN1 net1 MN2 Y} {0.15 0.84} {VDD MP1 Y MP2 VDD} {1.12 1.12} \
        {A B Y VDD VSS}] 2 n
} -match near -result 0.84

test rows-2.3 {bare diffusion between narrow gates keeps their width} -body {
    height [pair {0.15 0.15} {1.12 1.12}] 2 n
} -match near -result 0.15

test rows-2.4 {contacted diffusion between narrow gates is as tall as a cut} -body {
    height [pair {0.15 0.15} {1.12 1.12} {VDD VSS X}] 2 n
} -match near -result 0.30

test rows-2.5 {gate column is as wide as the longer gate} -body {
    set devices [dict create \
        MN [transistor n Y A VSS 0.74 0.13] \
        MP [transistor p Y A VDD 1.12 0.15]]
    column [rows::columns {VSS MN Y} {VDD MP Y} $devices {A Y VDD VSS}] 1 width
} -match near -result 0.15

# CONTACTED WIDTH
test rows-3.1 {contacted middle column between equal gates} -body {
    column [pair {0.74 0.74} {1.12 1.12} {VDD VSS X}] 2 width
} -match near -result 0.38

test rows-3.2 {contacted middle column, narrower gate on the right} -body {
    column [pair {0.74 0.42} {1.12 1.12} {VDD VSS X}] 2 width
} -match near -result 0.41

test rows-3.3 {contacted middle column, narrower gate on the left} -body {
    column [pair {0.42 0.74} {1.12 1.12} {VDD VSS X}] 2 width
} -match near -result 0.41

test rows-3.4 {cut moves away from a narrower gate on the left} -body {
    set columns [pair {0.42 0.74} {1.12 1.12} {VDD VSS X}]
    list [expr {[column $columns 2 cut_x] - [column $columns 2 x0]}] \
        [expr {[column $columns 2 x1] - [column $columns 2 cut_x]}]
} -match near -result {0.22 0.19}

test rows-3.5 {cut moves away from a narrower gate on the right} -body {
    set columns [pair {0.74 0.42} {1.12 1.12} {VDD VSS X}]
    list [expr {[column $columns 2 cut_x] - [column $columns 2 x0]}] \
        [expr {[column $columns 2 x1] - [column $columns 2 cut_x]}]
} -match near -result {0.19 0.22}

test rows-3.6 {end column cut sits past the left edge by enclosure and half a cut} -body {
    set columns [pair {0.74 0.74} {1.12 1.12}]
    expr {[column $columns 0 cut_x] - [column $columns 0 x0]}
} -match near -result [expr {0.07 + 0.08}]

test rows-3.7 {end column cut sits short of the right edge by the same} -body {
    set columns [pair {0.74 0.74} {1.12 1.12}]
    expr {[column $columns 4 x1] - [column $columns 4 cut_x]}
} -match near -result 0.15

# BARE WIDTH
test rows-4.1 {bare column between equal gates} -body {
    column [pair {0.74 0.74} {1.12 1.12}] 2 width
} -match near -result 0.18

test rows-4.2 {bare column, narrower gate on the right} -body {
    column [pair {0.74 0.42} {1.12 1.12}] 2 width
} -match near -result 0.22

test rows-4.3 {bare column, narrower gate on the left} -body {
    column [pair {0.42 0.74} {1.12 1.12}] 2 width
} -match near -result 0.22

test rows-4.4 {bare column at the row end} -body {
    column [place {X MN1 VSS} {0.74} {Z MP1 VDD} {1.12}] 0 width
} -match near -result 0.23

# COLUMN POSITIONS
test rows-5.1 {inverter columns abut from zero} -body {
    set columns [rows::columns {VSS MN Y} {VDD MP Y} [inverter] {A Y VDD VSS}]
    concat {*}[lmap item $columns {list [dict get $item x0] [dict get $item x1]}]
} -match near -result {0 0.34 0.34 0.47 0.47 0.81}

test rows-5.2 {inverter gate centre} -body {
    set columns [rows::columns {VSS MN Y} {VDD MP Y} [inverter] {A Y VDD VSS}]
    column $columns 1 centre
} -match near -result 0.405

# SHAPES
test rows-6.1 {inverter N diffusion starts at the template edge} -body {
    set columns [rows::columns {VSS MN Y} {VDD MP Y} [inverter] {A Y VDD VSS}]
    lsort -unique -real [lmap shape [layers [rows::shapes $columns] ndiff] {lindex $shape 3}]
} -match near -result 0.48

test rows-6.2 {inverter P diffusion ends at the template edge} -body {
    set columns [rows::columns {VSS MN Y} {VDD MP Y} [inverter] {A Y VDD VSS}]
    lsort -unique -real [lmap shape [layers [rows::shapes $columns] pdiff] {lindex $shape 5}]
} -match near -result 4.56

test rows-6.3 {inverter diffusion heights follow the device widths} -body {
    set columns [rows::columns {VSS MN Y} {VDD MP Y} [inverter] {A Y VDD VSS}]
    set shapes [rows::shapes $columns]
    list {*}[lsort -unique -real [lmap shape [layers $shapes ndiff] {lindex $shape 5}]] \
        {*}[lsort -unique -real [lmap shape [layers $shapes pdiff] {lindex $shape 3}]]
} -match near -result {1.22 3.44}

test rows-6.4 {shared gate net gets one strip across the gap} -body {
    set columns [rows::columns {VSS MN Y} {VDD MP Y} [inverter] {A Y VDD VSS}]
    set strips {}
    foreach shape [layers [rows::shapes $columns] poly] {
        lassign $shape layer net x0 y0 x1 y1
        if {abs($y0 - 1.22) < 1e-9 && abs($y1 - 3.44) < 1e-9} {
            lappend strips $x0 $x1
        }
    }
    set strips
} -match near -result {0.34 0.47}

test rows-6.5 {poly end caps reach past both diffusions} -body {
    set columns [rows::columns {VSS MN Y} {VDD MP Y} [inverter] {A Y VDD VSS}]
    set ends {}
    foreach shape [layers [rows::shapes $columns] poly] {
        lassign $shape layer net x0 y0 x1 y1
        if {abs($y0 - 1.22) < 1e-9 && abs($y1 - 3.44) < 1e-9} continue
        lappend ends $y0 $y1
    }
    set ends
} -match near -result [list [expr {0.48 - 0.18}] [expr {1.22 + 0.18}] \
    [expr {3.44 - 0.18}] [expr {4.56 + 0.18}]]

test rows-6.6 {separate gate nets get no strip across the gap} -body {
    set devices [dict create \
        MN [transistor n Y A VSS 0.74] \
        MP [transistor p Y B VDD 1.12]]
    set columns [rows::columns {VSS MN Y} {VDD MP Y} $devices {A B Y VDD VSS}]
    llength [layers [rows::shapes $columns] poly]
} -result 2

test rows-6.7 {inverter cuts sit inside their diffusion} -body {
    set columns [rows::columns {VSS MN Y} {VDD MP Y} [inverter] {A Y VDD VSS}]
    set cuts {}
    foreach shape [layers [rows::shapes $columns] ndc] {
        lappend cuts {*}[lrange $shape 2 end]
    }
    set cuts
} -match near -result {0.07 0.55 0.23 1.15 0.58 0.55 0.74 1.15}

# ROW ERRORS
test rows-7.1 {rows of unequal length} -body {
    rows::columns {VSS MN Y} {VDD MP Y MP2 VDD} [inverter] {A Y VDD VSS}
} -returnCodes error -match glob -result {rows: the N row has 3 items and the P row 5}

test rows-7.2 {even count of items} -body {
    rows::columns {VSS MN} {VDD MP} [inverter] {A Y VDD VSS}
} -returnCodes error -match glob -result {rows: a row needs net, device, net*odd count*}

test rows-7.3 {device not in the schematic} -body {
    rows::columns {VSS MN9 Y} {VDD MP Y} [inverter] {A Y VDD VSS}
} -returnCodes error -match glob -result {rows: MN9 is not in the schematic}

test rows-7.4 {device placed twice} -body {
    set devices [dict merge [inverter] [dict create MP2 [transistor p Y A VDD 1.12]]]
    rows::columns {VSS MN Y MN VSS} {VDD MP Y MP2 VDD} $devices {A Y VDD VSS}
} -returnCodes error -match glob -result {rows: MN is placed twice}

test rows-7.5 {schematic device left unplaced} -body {
    set devices [dict merge [inverter] [dict create MN2 [transistor n Y B VSS 0.74]]]
    rows::columns {VSS MN Y} {VDD MP Y} $devices {A B Y VDD VSS}
} -returnCodes error -match glob -result {rows: MN2 is not placed}

test rows-7.6 {N device in the P row} -body {
    set devices [dict create \
        MN [transistor n Y A VSS 0.74] \
        MN2 [transistor n Y A VDD 0.74]]
    rows::columns {VSS MN Y} {VDD MN2 Y} $devices {A Y VDD VSS}
} -returnCodes error -match glob -result {rows: MN2 is not a PMOS device}

test rows-7.7 {drain and source are not the nets beside the device} -body {
    rows::columns {VSS MN net1} {VDD MP Y} [inverter] {A Y VDD VSS}
} -returnCodes error -match glob -result {rows: MN joins *Y VSS*, not *VSS net1*}

test rows-7.8 {device with two fingers} -body {
    set devices [dict create \
        MN [transistor n Y A VSS 0.74 0.13 2] \
        MP [transistor p Y A VDD 1.12]]
    rows::columns {VSS MN Y} {VDD MP Y} $devices {A Y VDD VSS}
} -returnCodes error -match glob -result {rows: MN has 2 fingers*}

test rows-7.9 {N diffusion above the template limit} -body {
    set devices [dict create \
        MN [transistor n Y A VSS 2.0] \
        MP [transistor p Y A VDD 1.12]]
    rows::shapes [rows::columns {VSS MN Y} {VDD MP Y} $devices {A Y VDD VSS}]
} -returnCodes error -match glob -result {rows: N diffusion reaches 2.480, above the template's 2.090}

# The message prints the raw float, so 2.56 can read 2.5599999999999996.
test rows-7.10 {P diffusion below the template limit} -body {
    set devices [dict create \
        MN [transistor n Y A VSS 0.74] \
        MP [transistor p Y A VDD 2.0]]
    rows::shapes [rows::columns {VSS MN Y} {VDD MP Y} $devices {A Y VDD VSS}]
} -returnCodes error -match glob -result {rows: P diffusion reaches 2.560, below the template's 2.710}

# COORDINATE HELPERS
# EMPTY COLUMNS AND OPTIONS
# An inverter beside a lone N device, with the P row empty over it.
proc gapped {nrow prow {options {}}} {
    set devices [dict merge [inverter] [dict create MN2 [transistor n Z B VSS 0.74]]]
    rows::columns $nrow $prow $devices {A B Y Z VDD VSS} $options
}

test rows-7.1 {empty gate column with the same net on both sides bridges the diffusion} -body {
    set columns [gapped {Y MN VSS MN2 Z} {Y MP VDD . VDD}]
    set bridge {}
    foreach shape [layers [rows::shapes $columns] pdiff] {
        lassign $shape layer net x0 y0 x1 y1
        if {abs($x0 - [column $columns 3 x0]) < 1e-9 && abs($x1 - [column $columns 3 x1]) < 1e-9} {
            lappend bridge $y0 $y1
        }
    }
    set bridge
} -match near -result {4.26 4.56}

test rows-7.2 {a bar breaks the diffusion and the column keeps Act.b} -body {
    set columns [gapped {Y MN VSS | VSS MN2 Z} {Y MP VDD . - . -}]
    list [column $columns 3 width] \
        [llength [lmap shape [layers [rows::shapes $columns] ndiff] {
            if {[lindex $shape 2] >= [column $columns 3 x0] - 1e-9
                && [lindex $shape 4] <= [column $columns 3 x1] + 1e-9} {set shape} else continue}]]
} -match near -result {0.21 0}

test rows-7.3 {no diffusion is drawn for a dash} -body {
    set columns [gapped {Y MN VSS MN2 Z} {Y MP VDD . -}]
    lmap shape [layers [rows::shapes $columns] pdiff] {
        if {[lindex $shape 2] >= [column $columns 4 x0] - 1e-9} {set shape} else continue
    }
} -result {}

test rows-7.4 {diffusion that ends at an empty column is contacted like a row end} -body {
    set columns [gapped {Y MN VSS MN2 Z} {Y MP VDD . -}]
    expr {[column $columns 2 width] - [column [gapped {Y MN VSS MN2 Z} {Y MP VDD . VDD}] 2 width]}
} -match near -result 0.0

test rows-7.5 {a device beside a dash fails} -body {
    gapped {Y MN VSS MN2 Z} {Y MP - . VDD}
} -returnCodes error -result {rows: MP has no diffusion on one side}

test rows-7.6 {a bare net with no device beside it fails} -body {
    gapped {Y MN VSS MN2 Z | W} {Y MP VDD . - . -}
} -returnCodes error -match glob -result {rows: * has no device beside it}

test rows-8.1 {least widens a column, and the cut moves away from the gate only} -body {
    set columns [gapped {Y MN VSS MN2 Z} {Y MP VDD . VDD} {least {0 0.50}}]
    list [column $columns 0 width] \
        [expr {[column $columns 0 cut_x] - [column $columns 0 x0]}]
} -match near -result {0.50 0.15}

test rows-8.2 {least at the right end moves the cut away from its gate} -body {
    set columns [gapped {Y MN VSS MN2 Z} {Y MP VDD . VDD} {least {4 0.50}}]
    expr {[column $columns 4 x1] - [column $columns 4 cut_x]}
} -match near -result 0.15

test rows-8.3 {least between two gates keeps the cut in the middle} -body {
    set columns [gapped {Y MN VSS MN2 Z} {Y MP VDD . VDD} {least {2 0.60}}]
    expr {[column $columns 2 cut_x] - [column $columns 2 x0]}
} -match near -result 0.30

test rows-8.4 {least narrower than the column leaves it} -body {
    column [gapped {Y MN VSS MN2 Z} {Y MP VDD . VDD} {least {2 0.10}}] 2 width
} -match near -result 0.38

test rows-8.5 {least on a column that does not exist fails} -body {
    gapped {Y MN VSS MN2 Z} {Y MP VDD . VDD} {least {9 0.5}}
} -returnCodes error -result {rows: no column 9 to widen}

test rows-8.6 {base moves the N row} -body {
    set columns [gapped {Y MN VSS MN2 Z} {Y MP VDD . VDD} {base 0.49}]
    set shapes [rows::shapes $columns]
    set result [lsort -unique -real [lmap shape [layers $shapes ndiff] {lindex $shape 3}]]
    rows::columns {VSS MN Y} {VDD MP Y} [inverter] {A Y VDD VSS}
    set result
} -match near -result 0.49

test rows-8.7 {split keeps N and P gates on their own poly} -body {
    set columns [rows::columns {VSS MN Y} {VDD MP Y} [inverter] {A Y VDD VSS} {split 1}]
    set joined [rows::joined [lindex $columns 1]]
    list $joined [llength [layers [rows::shapes $columns] poly]]
} -result {0 2}

test rows-8.8 {unknown option fails} -body {
    rows::columns {VSS MN Y} {VDD MP Y} [inverter] {A Y VDD VSS} {spacing 1}
} -returnCodes error -result {rows: unknown option 'spacing'}

# FORCED CONTACTS
# One device per row with its source on a rail and its drain on a net that
# meets no other column, as a diode-connected device has.
proc diode {{options {}}} {
    set devices [dict merge [row_devices n {D MN1 VSS} {0.30}] [row_devices p {VDD MP1 E} {0.30}]]
    rows::columns {D MN1 VSS} {VDD MP1 E} $devices {VDD VSS} $options
}

test rows-9.1 {a net in one column only is bare} -body {
    list [dict get [lindex [diode] 0] n contacted] [dict get [lindex [diode] 2] p contacted]
} -result {0 0}

test rows-9.2 {a net listed as contacted gets a cut} -body {
    set columns [diode {contacted {D E}}]
    list [dict get [lindex $columns 0] n contacted] [dict get [lindex $columns 2] p contacted] \
        [dict exists [lindex $columns 0] cut_x]
} -result {1 1 1}

test rows-9.3 {a contacted net in neither row fails} -body {
    diode {contacted {F}}
} -returnCodes error -result {rows: F is in neither row}

# draw.tcl calls Magic only inside its procs, so plain tclsh can load it.
test draw-1.1 {draw.tcl loads without Magic} -body {
    source [file join $here .. layout draw.tcl]
    llength [info commands ::cell::x]
} -result 1

# Four parallel pairs, every diffusion contacted, gates at columns 1 3 5 7
set cell::columns [place \
    {VSS MN1 Y MN2 VSS MN3 Y MN4 VSS} {0.74 0.74 0.74 0.74} \
    {VDD MP1 Y MP2 VDD MP3 Y MP4 VDD} {1.12 1.12 1.12 1.12} {A B C D Y VDD VSS}]
set cell::offset 0.16

test draw-2.1 {access column} -body {
    cell::x k2
} -match near -result 0.96

test draw-2.2 {cut of column 0 with the offset} -body {
    cell::x c0
} -match near -result [expr {0.15 + 0.16}]

test draw-2.3 {gate centre of column 1 with the offset} -body {
    cell::x g1
} -match near -result [expr {0.405 + 0.16}]

test draw-2.4 {gate centre with a negative shift} -body {
    cell::x g7-0.145
} -match near -result [expr {1.935 + 0.16 - 0.145}]

test draw-2.5 {cut with a positive shift} -body {
    cell::x c4+0.05
} -match near -result [expr {1.17 + 0.16 + 0.05}]

test draw-2.6 {specs follow the column dicts} -body {
    list [expr {[cell::x c4] - [column $cell::columns 4 cut_x]}] \
        [expr {[cell::x g7] - [column $cell::columns 7 centre]}]
} -match near -result {0.16 0.16}

test draw-2.7 {plain microns pass unchanged} -body {
    cell::x 1.25
} -match near -result 1.25

test draw-2.8 {unknown column kind} -body {
    cell::x q3
} -returnCodes error -match glob -result {cell: bad x 'q3'}

test draw-2.9 {column kind without an index} -body {
    cell::x g
} -returnCodes error -match glob -result {cell: bad x 'g'}

test draw-2.10 {number with two points} -body {
    cell::x 1.2.3
} -returnCodes error -match glob -result {cell: bad x '1.2.3'}

test draw-3.1 {track} -body {
    cell::y t4
} -match near -result 1.68

test draw-3.2 {plain microns pass unchanged} -body {
    cell::y 2.31
} -match near -result 2.31

test draw-3.3 {garbled track} -body {
    cell::y t4a
} -returnCodes error -match glob -result {cell: bad y 't4a'}

test draw-3.4 {track without an index} -body {
    cell::y t
} -returnCodes error -match glob -result {cell: bad y 't'}

# GUARD RING
# Its checks run before anything is painted, and Magic's box command is
# missing in plain tclsh, so a ring that passes them stops there.
proc ringed {base} {
    set devices [dict merge [row_devices n {VSS MN1 Y MN2 VSS} {0.74 0.74}] \
        [row_devices p {VDD MP1 Y MP2 VDD} {1.12 1.12}]]
    set cell::columns [rows::columns {VSS MN1 Y MN2 VSS} {VDD MP1 Y MP2 VDD} $devices \
        {A B Y VDD VSS} [list base $base]]
    set cell::width 2.4
}

test draw-4.1 {N diffusion on the template edge is too close to the ring's lower side} -body {
    ringed 0.48
    cell::ring 0 4 2.0
} -returnCodes error -result {cell: N diffusion at 0.480 is closer than 0.34 to the guard ring}

test draw-4.2 {N diffusion just too close to the ring's top} -body {
    ringed 0.49
    cell::ring 0 4 1.565
} -returnCodes error -result {cell: N diffusion reaches 1.230, closer than 0.34 to the ring at 1.565}

test draw-4.3 {N diffusion just clear of the ring's top} -body {
    ringed 0.49
    cell::ring 0 4 1.575
} -returnCodes error -result {invalid command name "box"}

test draw-4.4 {ring that starts on a gate column} -body {
    ringed 0.49
    cell::ring 1 4 2.0
} -returnCodes error -result {cell: the guard ring must start and end on diffusion columns}

cleanupTests
