package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root block violations.tcl]

# SCRATCH FOLDER
close [file tempfile scratch birch-block]
file delete $scratch
file mkdir $scratch

proc report {name} {
    file join $::here cases block $name.drc
}

# Runs muller4_tb on a netlist with the committed models and returns the
# tokens sent and received and the names of the failed checks. A missing tool
# or a message on stderr is an error.
proc pipeline {netlist} {
    set binary [file join $::scratch muller4.vvp]
    file delete $binary
    exec iverilog -gspecify -o $binary {*}[lsort [glob [file join $::root views verilog *.v]]] \
        $netlist [file join $::here cases muller4_tb.v]
    set failed {}
    set summary ""
    foreach line [split [exec vvp -n $binary] \n] {
        if {[regexp {^FAIL (\S+)} $line - name]} {
            lappend failed $name
        }
        regexp {^(\d+) tokens sent, (\d+) received} $line - sent received
    }
    if {![info exists sent]} {
        error "muller4_tb printed no summary"
    }
    list $sent $received $failed
}

# ROUTER REPORT
test block-1.1 {empty report has no violations} -body {
    violations::count [report clean]
} -result 0

test block-1.2 {one violation} -body {
    violations::count [report one_violation]
} -result 1

test block-1.3 {three violations} -body {
    violations::count [report three_violations]
} -result 3

test block-1.4 {missing report} -body {
    violations::count [report absent]
} -returnCodes error -match glob -result {violations: no router report *absent.drc}

test block-1.5 {garbled box line} -body {
    violations::count [report garbled]
} -returnCodes error -match glob -result {violations: * line 3 has no box: *}

test block-1.6 {report cut inside a violation} -body {
    violations::count [report cut_short]
} -returnCodes error -match glob -result {violations: * ends inside a violation}

test block-1.7 {a router log line is not a report} -body {
    violations::count [report log_line]
} -returnCodes error -match glob -result {violations: * line 1 is not a violation: *}

# MERGE
# Runs block/merge.py on the one-inverter DEF with the committed LEFs, filling
# the cells from a GDS folder (key cells) or a library GDS (key library), and
# returns the exit code and the last line of its own. A further KEY=VALUE goes
# in extra.
proc merge {key source {def ""} {extra ""}} {
    if {$def eq ""} {
        set def [file join $::here cases block one_inverter.def]
    }
    set lefs [list $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef \
        [file join $::root views lef INV_X1.lef] [file join $::root views lef TAP.lef]]
    set options [list -rd $key=$source]
    if {$extra ne ""} {
        lappend options -rd $extra
    }
    file delete [file join $::scratch merged.gds]
    set status [catch {exec klayout -zz -r [file join $::root block merge.py] \
        -rd def=$def -rd lef=$lefs \
        -rd map=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map \
        {*}$options -rd out=[file join $::scratch merged.gds] 2>@1} output]
    list $status [lindex [lsearch -all -inline [split $output \n] merge:*] end]
}

# Stand-in GDS files: a folder of one-cell files and three libraries, written
# in one start of KLayout
set gds [dict create \
    both/INV_X1.gds {INV_X1 {}} both/TAP.gds {TAP {}} inverter_only/INV_X1.gds {INV_X1 {}} \
    spares.gds {{SPARE_A INV_X1 TAP SPARE_B} {}} no_tap.gds {{INV_X1 SPARE_A} {}} \
    empty_tap.gds {INV_X1 TAP}]
set plan {}
dict for {name cells} $gds {
    file mkdir [file dirname [file join $scratch $name]]
    lappend plan [join [list [file join $scratch $name] [join [lindex $cells 0] ,] \
        [join [lindex $cells 1] ,]] =]
}
exec klayout -zz -r [file join $here cases block gds.py] -rd plan=$plan

proc library_gds {name} {
    file join $::scratch $name.gds
}

# Top cells and all cells of the merged GDS, each list sorted
proc merged_cells {} {
    set tops {}
    set cells {}
    foreach line [split [exec klayout -zz -r [file join $::here cases block cell_names.py] \
            -rd gds=[file join $::scratch merged.gds]] \n] {
        if {[regexp {^top (\S+)$} $line - name]} {
            lappend tops $name
        } elseif {[regexp {^cell (\S+)$} $line - name]} {
            lappend cells $name
        }
    }
    list [lsort $tops] [lsort $cells]
}

test block-3.1 {merge fills every cell from its GDS} -body {
    lindex [merge cells [file join $scratch both]] 1
} -match glob -result {merge: *merged.gds with 2 cells: INV_X1 TAP}

test block-3.2 {merge fails on a cell with no GDS} -body {
    merge cells [file join $scratch inverter_only]
} -match glob -result {1 {merge: no GDS in * for TAP}}

test block-3.3 {merge fails on a missing DEF} -body {
    merge cells [file join $scratch both] [file join $scratch absent.def]
} -match glob -result {1 {merge: no file *absent.def}}

test block-3.4 {merge fills the placed cells from a library GDS} -body {
    lindex [merge library [library_gds spares]] 1
} -match glob -result {merge: *merged.gds with 2 cells: INV_X1 TAP}

test block-3.5 {merge keeps no library cell that the block does not place} -body {
    merge library [library_gds spares]
    merged_cells
} -result {one_inverter {INV_X1 TAP one_inverter}}

test block-3.6 {merge fails on a cell missing from the library} -body {
    merge library [library_gds no_tap]
} -match glob -result {1 {merge: no cell in *no_tap.gds for TAP}}

test block-3.7 {merge fails on a library cell that stays empty} -body {
    merge library [library_gds empty_tap]
} -result {1 {merge: TAP still empty after reading their GDS}}

test block-3.8 {merge fails on a missing library} -body {
    merge library [file join $scratch absent.gds]
} -match glob -result {1 {merge: no file *absent.gds}}

test block-3.9 {merge fails on a library that is no GDS} -body {
    merge library [file join $here cases block garbled_library.gds]
} -match glob -result {1 {merge: cannot read *garbled_library.gds: *}}

test block-3.10 {merge takes a GDS folder or a library, not both} -body {
    merge cells [file join $scratch both] "" library=[library_gds spares]
} -match glob -result {1 {merge: usage: *}}

# MULLER4 IN ICARUS
# Runs a copy of the netlist with one patch from tests/faults applied.
proc patched {name} {
    set copy [file join $::scratch $name]
    file mkdir [file join $copy block muller4]
    file copy -force [file join $::root block muller4 muller4.v] [file join $copy block muller4]
    exec patch -s -d $copy -p1 -i [file join $::root tests faults $name.patch]
    pipeline [file join $copy block muller4 muller4.v]
}

test block-2.1 {muller4 passes a discarded token and sixteen with the sum and carry of each triple} -body {
    pipeline [file join $root block muller4 muller4.v]
} -result {17 17 {}}

# The patch exchanges A_F and B_T at the AND2 that holds the carry out, so
# each of the four triples with a carry gives the false rail in both rounds,
# at A_IN and again while the operands are null.
test block-2.2 {muller4 with two nets of the carry hold exchanged fails its testbench} -body {
    patched muller4_swap
} -result [list 17 17 [lrepeat 8 carry carry_held]]

# The patch exchanges the carry-in rails at the 2-of-3 cells. Every handshake
# completes, and 010, 011, 100 and 101 give the wrong carry in both rounds.
test block-2.3 {muller4 with the carry-in rails exchanged fails its testbench} -body {
    patched muller4_carry_swap
} -result [list 17 17 [lrepeat 8 carry carry_held]]

# The patch exchanges A_T and B_F at the first XOR2, whose false rail then
# never rises. The first checked token (0, 0, 0) stalls stage 1, and the
# testbench stops at that handshake with the discarded token received.
test block-2.4 {muller4 with two XOR2 nets exchanged stalls its testbench} -body {
    patched muller4_xor_swap
} -result {2 1 ack_rise}

test block-2.5 {missing netlist} -body {
    pipeline [file join $scratch absent.v]
} -returnCodes error -match glob -result {*absent.v*}

cleanupTests
file delete -force $scratch
