namespace eval cells {

    # INDEX
    # Slews are 20-80 % times in ns and loads are in pF. Both grids are denser at
    # the small end, where delay and slew bend sharply.
    variable slews {0.02 0.05 0.1 0.2 0.45 1.0 2.5}
    variable loads {0.001 0.004 0.012 0.03 0.07 0.15 0.3}

    # Verilog delays and datasheet figures are read at this index point.
    variable stated {slew 0.1 load 0.012}

    # CORNERS
    variable corners {
        typ_1p20V_25C   {process tt vdd 1.2  temp 25}
        slow_1p08V_125C {process ss vdd 1.08 temp 125}
    }

    # CELLS
    # A run starts from the levels in start, where every state-holding cell has
    # all inputs equal, moves the inputs in set with sharp edges, then ramps the
    # pin of the arc. A state is held for leakage. Hidden entries are input
    # edges that leave the outputs where they are. A domino cell starts
    # precharged with every input low, and its inputs only rise while EN is high.
    # A tie cell has no inputs and one state, its leakage.
    # inverse names the node that holds !Y in a semi-static cell, for the node
    # set of its leakage states.

    # C-elements share their pins, statetable and runs.
    variable celement {
        ports {A B Y VDD VSS}
        inputs {A B}
        output Y
        node IQ
        table {
            {L L - L}
            {H H - H}
            {L H - N}
            {H L - N}
        }
        arcs {
            {pin A edge rise out rise when "B" start {A 0 B 0} set {B 1}}
            {pin A edge fall out fall when "!B" start {A 1 B 1} set {B 0}}
            {pin B edge rise out rise when "A" start {A 0 B 0} set {A 1}}
            {pin B edge fall out fall when "!A" start {A 1 B 1} set {A 0}}
        }
        states {
            {when "!A&!B&!Y" start {A 0 B 0} set {}}
            {when "A&B&Y" start {A 1 B 1} set {}}
            {when "A&!B&!Y" start {A 0 B 0} set {A 1}}
            {when "!A&B&!Y" start {A 0 B 0} set {B 1}}
            {when "A&!B&Y" start {A 1 B 1} set {B 0}}
            {when "!A&B&Y" start {A 1 B 1} set {A 0}}
        }
        hidden {
            {pin A edge rise when "!B&!Y" start {A 0 B 0} set {}}
            {pin A edge fall when "!B&!Y" start {A 0 B 0} set {A 1}}
            {pin A edge rise when "B&Y" start {A 1 B 1} set {A 0}}
            {pin A edge fall when "B&Y" start {A 1 B 1} set {}}
            {pin B edge rise when "!A&!Y" start {A 0 B 0} set {}}
            {pin B edge fall when "!A&!Y" start {A 0 B 0} set {B 1}}
            {pin B edge rise when "A&Y" start {A 1 B 1} set {B 0}}
            {pin B edge fall when "A&Y" start {A 1 B 1} set {}}
        }
    }

    # Three-input C-element: Y follows the inputs when all three agree.
    variable celement3 {
        ports {A B C Y VDD VSS}
        inputs {A B C}
        output Y
        node IQ
        inverse x
        table {
            {L L L - L}
            {H H H - H}
            {L L H - N}
            {L H L - N}
            {L H H - N}
            {H L L - N}
            {H L H - N}
            {H H L - N}
        }
        arcs {
            {pin A edge rise out rise when "B&C" start {A 0 B 0 C 0} set {B 1 C 1}}
            {pin A edge fall out fall when "!B&!C" start {A 1 B 1 C 1} set {B 0 C 0}}
            {pin B edge rise out rise when "A&C" start {A 0 B 0 C 0} set {A 1 C 1}}
            {pin B edge fall out fall when "!A&!C" start {A 1 B 1 C 1} set {A 0 C 0}}
            {pin C edge rise out rise when "A&B" start {A 0 B 0 C 0} set {A 1 B 1}}
            {pin C edge fall out fall when "!A&!B" start {A 1 B 1 C 1} set {A 0 B 0}}
        }
        states {
            {when "!A&!B&!C&!Y" start {A 0 B 0 C 0} set {}}
            {when "A&B&C&Y" start {A 1 B 1 C 1} set {}}
            {when "A&!B&!C&!Y" start {A 0 B 0 C 0} set {A 1}}
            {when "!A&B&!C&!Y" start {A 0 B 0 C 0} set {B 1}}
            {when "!A&!B&C&!Y" start {A 0 B 0 C 0} set {C 1}}
            {when "A&B&!C&!Y" start {A 0 B 0 C 0} set {A 1 B 1}}
            {when "A&!B&C&!Y" start {A 0 B 0 C 0} set {A 1 C 1}}
            {when "!A&B&C&!Y" start {A 0 B 0 C 0} set {B 1 C 1}}
            {when "!A&B&C&Y" start {A 1 B 1 C 1} set {A 0}}
            {when "A&!B&C&Y" start {A 1 B 1 C 1} set {B 0}}
            {when "A&B&!C&Y" start {A 1 B 1 C 1} set {C 0}}
            {when "!A&!B&C&Y" start {A 1 B 1 C 1} set {A 0 B 0}}
            {when "!A&B&!C&Y" start {A 1 B 1 C 1} set {A 0 C 0}}
            {when "A&!B&!C&Y" start {A 1 B 1 C 1} set {B 0 C 0}}
        }
        hidden {
            {pin A edge rise when "!B&!C&!Y" start {A 0 B 0 C 0} set {}}
            {pin A edge fall when "!B&!C&!Y" start {A 0 B 0 C 0} set {A 1}}
            {pin A edge rise when "B&C&Y" start {A 1 B 1 C 1} set {A 0}}
            {pin A edge fall when "B&C&Y" start {A 1 B 1 C 1} set {}}
            {pin B edge rise when "!A&!C&!Y" start {A 0 B 0 C 0} set {}}
            {pin B edge fall when "!A&!C&!Y" start {A 0 B 0 C 0} set {B 1}}
            {pin B edge rise when "A&C&Y" start {A 1 B 1 C 1} set {B 0}}
            {pin B edge fall when "A&C&Y" start {A 1 B 1 C 1} set {}}
            {pin C edge rise when "!A&!B&!Y" start {A 0 B 0 C 0} set {}}
            {pin C edge fall when "!A&!B&!Y" start {A 0 B 0 C 0} set {C 1}}
            {pin C edge rise when "A&B&Y" start {A 1 B 1 C 1} set {C 0}}
            {pin C edge fall when "A&B&Y" start {A 1 B 1 C 1} set {}}
        }
    }

    # 2-of-3 threshold cell with hysteresis: Y sets when two inputs are high
    # and resets only when all three are low. A rising input sets Y only where
    # exactly one other input is high, so each input has two rising arcs.
    variable threshold23 {
        ports {A B C Y VDD VSS}
        inputs {A B C}
        output Y
        node IQ
        inverse x
        table {
            {L L L - L}
            {H H - - H}
            {H L H - H}
            {L H H - H}
            {H L L - N}
            {L H L - N}
            {L L H - N}
        }
        arcs {
            {pin A edge rise out rise when "B&!C" start {A 0 B 0 C 0} set {B 1}}
            {pin A edge rise out rise when "!B&C" start {A 0 B 0 C 0} set {C 1}}
            {pin A edge fall out fall when "!B&!C" start {A 1 B 1 C 1} set {B 0 C 0}}
            {pin B edge rise out rise when "A&!C" start {A 0 B 0 C 0} set {A 1}}
            {pin B edge rise out rise when "!A&C" start {A 0 B 0 C 0} set {C 1}}
            {pin B edge fall out fall when "!A&!C" start {A 1 B 1 C 1} set {A 0 C 0}}
            {pin C edge rise out rise when "A&!B" start {A 0 B 0 C 0} set {A 1}}
            {pin C edge rise out rise when "!A&B" start {A 0 B 0 C 0} set {B 1}}
            {pin C edge fall out fall when "!A&!B" start {A 1 B 1 C 1} set {A 0 B 0}}
        }
        states {
            {when "!A&!B&!C&!Y" start {A 0 B 0 C 0} set {}}
            {when "A&B&C&Y" start {A 1 B 1 C 1} set {}}
            {when "A&!B&!C&!Y" start {A 0 B 0 C 0} set {A 1}}
            {when "!A&B&!C&!Y" start {A 0 B 0 C 0} set {B 1}}
            {when "!A&!B&C&!Y" start {A 0 B 0 C 0} set {C 1}}
            {when "A&B&!C&Y" start {A 1 B 1 C 1} set {C 0}}
            {when "A&!B&C&Y" start {A 1 B 1 C 1} set {B 0}}
            {when "!A&B&C&Y" start {A 1 B 1 C 1} set {A 0}}
            {when "A&!B&!C&Y" start {A 1 B 1 C 1} set {B 0 C 0}}
            {when "!A&B&!C&Y" start {A 1 B 1 C 1} set {A 0 C 0}}
            {when "!A&!B&C&Y" start {A 1 B 1 C 1} set {A 0 B 0}}
        }
    }

    # Both three-input cells leave Y where it is on the same input edges.
    dict set threshold23 hidden [dict get $celement3 hidden]

    variable cells [dict create \
        INV_X1 {
            ports {A Y VDD VSS}
            inputs {A}
            output Y
            function "!A"
            arcs {
                {pin A edge rise out fall when "" start {A 0} set {}}
                {pin A edge fall out rise when "" start {A 1} set {}}
            }
            states {
                {when "!A&Y" start {A 0} set {}}
                {when "A&!Y" start {A 1} set {}}
            }
            hidden {}
        } \
        TAP {
            ports {VDD VSS}
            inputs {}
            footprint tap
        } \
        FILL1 {
            ports {VDD VSS}
            inputs {}
            footprint filler
        } \
        TH12_X1 {
            ports {A B Y VDD VSS}
            inputs {A B}
            output Y
            function "A|B"
            arcs {
                {pin A edge rise out rise when "" start {A 0 B 0} set {}}
                {pin A edge fall out fall when "" start {A 1 B 0} set {}}
                {pin B edge rise out rise when "" start {A 0 B 0} set {}}
                {pin B edge fall out fall when "" start {A 0 B 1} set {}}
            }
            states {
                {when "!A&!B&!Y" start {A 0 B 0} set {}}
                {when "A&!B&Y" start {A 1 B 0} set {}}
                {when "!A&B&Y" start {A 0 B 1} set {}}
                {when "A&B&Y" start {A 1 B 1} set {}}
            }
            hidden {
                {pin A edge rise when "B" start {A 0 B 1} set {}}
                {pin A edge fall when "B" start {A 1 B 1} set {}}
                {pin B edge rise when "A" start {A 1 B 0} set {}}
                {pin B edge fall when "A" start {A 1 B 1} set {}}
            }
        } \
        CEL2_SS_X1 $celement \
        CEL2_MAJ_X1 $celement \
        CEL3_SS_X1 $celement3 \
        TH23_SS_X1 $threshold23 \
        TIEHL {
            ports {HI LO VDD VSS}
            inputs {}
            outputs {HI "1" LO "0"}
            states {
                {when "" start {} set {}}
            }
        } \
        DRAND2_DOM_X1 {
            ports {A_T A_F B_T B_F EN Y_T Y_F VDD VSS}
            inputs {A_T A_F B_T B_F EN}
            outputs {Y_T "EN&A_T&B_T" Y_F "EN&(A_F|B_F)"}
            precharge "!EN"
            arcs {
                {pin A_T edge rise to Y_T out rise when "EN&B_T" start {} set {EN 1 B_T 1}}
                {pin B_T edge rise to Y_T out rise when "EN&A_T" start {} set {EN 1 A_T 1}}
                {pin A_F edge rise to Y_F out rise when "EN&!B_F" start {} set {EN 1}}
                {pin B_F edge rise to Y_F out rise when "EN&!A_F" start {} set {EN 1}}
                {pin EN edge rise to Y_T out rise when "A_T&B_T" start {} set {A_T 1 B_T 1}}
                {pin EN edge fall to Y_T out fall when "A_T&B_T" start {} set {EN 1 A_T 1 B_T 1}}
                {pin EN edge rise to Y_F out rise when "A_F&!B_F" start {} set {A_F 1}}
                {pin EN edge fall to Y_F out fall when "A_F&!B_F" start {} set {EN 1 A_F 1}}
                {pin EN edge rise to Y_F out rise when "!A_F&B_F" start {} set {B_F 1}}
                {pin EN edge fall to Y_F out fall when "!A_F&B_F" start {} set {EN 1 B_F 1}}
            }
            states {
                {when "!EN&!A_T&!A_F&!B_T&!B_F" start {} set {}}
                {when "EN&A_T&!A_F&B_T&!B_F&!Y_F" start {} set {EN 1 A_T 1 B_T 1}}
                {when "EN&!A_T&A_F&!B_T&B_F&!Y_T" start {} set {EN 1 A_F 1 B_F 1}}
                {when "EN&!A_T&!A_F&!B_T&!B_F&!Y_T&!Y_F" start {} set {EN 1}}
                {when "EN&!A_T&!A_F&!B_T&!B_F&Y_T&!Y_F" start {} set {EN 1}}
                {when "EN&!A_T&!A_F&!B_T&!B_F&!Y_T&Y_F" start {} set {EN 1}}
            }
            hidden {
                {pin A_T edge rise when "!EN" start {} set {}}
                {pin A_T edge fall when "!EN" start {} set {A_T 1}}
                {pin A_T edge rise when "EN&!B_T" start {} set {EN 1}}
                {pin A_T edge fall when "EN&B_T" start {} set {EN 1 A_T 1 B_T 1}}
                {pin B_T edge rise when "!EN" start {} set {}}
                {pin B_T edge fall when "!EN" start {} set {B_T 1}}
                {pin B_T edge rise when "EN&!A_T" start {} set {EN 1}}
                {pin B_T edge fall when "EN&A_T" start {} set {EN 1 A_T 1 B_T 1}}
                {pin A_F edge rise when "!EN" start {} set {}}
                {pin A_F edge fall when "!EN" start {} set {A_F 1}}
                {pin A_F edge rise when "EN&B_F" start {} set {EN 1 B_F 1}}
                {pin A_F edge fall when "EN" start {} set {EN 1 A_F 1}}
                {pin B_F edge rise when "!EN" start {} set {}}
                {pin B_F edge fall when "!EN" start {} set {B_F 1}}
                {pin B_F edge rise when "EN&A_F" start {} set {EN 1 A_F 1}}
                {pin B_F edge fall when "EN" start {} set {EN 1 B_F 1}}
                {pin EN edge rise when "!A_T&!A_F&!B_T&!B_F" start {} set {}}
                {pin EN edge fall when "!A_T&!A_F&!B_T&!B_F" start {} set {EN 1}}
            }
        } \
        DRXOR2_DOM_X1 {
            ports {A_T A_F B_T B_F EN Y_T Y_F VDD VSS}
            inputs {A_T A_F B_T B_F EN}
            outputs {Y_T "EN&(A_T&B_F|A_F&B_T)" Y_F "EN&(A_T&B_T|A_F&B_F)"}
            precharge "!EN"
            arcs {
                {pin A_T edge rise to Y_T out rise when "EN&B_F" start {} set {EN 1 B_F 1}}
                {pin B_F edge rise to Y_T out rise when "EN&A_T" start {} set {EN 1 A_T 1}}
                {pin A_F edge rise to Y_T out rise when "EN&B_T" start {} set {EN 1 B_T 1}}
                {pin B_T edge rise to Y_T out rise when "EN&A_F" start {} set {EN 1 A_F 1}}
                {pin EN edge rise to Y_T out rise when "A_T&B_F" start {} set {A_T 1 B_F 1}}
                {pin EN edge fall to Y_T out fall when "A_T&B_F" start {} set {EN 1 A_T 1 B_F 1}}
                {pin EN edge rise to Y_T out rise when "A_F&B_T" start {} set {A_F 1 B_T 1}}
                {pin EN edge fall to Y_T out fall when "A_F&B_T" start {} set {EN 1 A_F 1 B_T 1}}
                {pin A_T edge rise to Y_F out rise when "EN&B_T" start {} set {EN 1 B_T 1}}
                {pin B_T edge rise to Y_F out rise when "EN&A_T" start {} set {EN 1 A_T 1}}
                {pin A_F edge rise to Y_F out rise when "EN&B_F" start {} set {EN 1 B_F 1}}
                {pin B_F edge rise to Y_F out rise when "EN&A_F" start {} set {EN 1 A_F 1}}
                {pin EN edge rise to Y_F out rise when "A_T&B_T" start {} set {A_T 1 B_T 1}}
                {pin EN edge fall to Y_F out fall when "A_T&B_T" start {} set {EN 1 A_T 1 B_T 1}}
                {pin EN edge rise to Y_F out rise when "A_F&B_F" start {} set {A_F 1 B_F 1}}
                {pin EN edge fall to Y_F out fall when "A_F&B_F" start {} set {EN 1 A_F 1 B_F 1}}
            }
            states {
                {when "!EN&!A_T&!A_F&!B_T&!B_F" start {} set {}}
                {when "EN&A_T&!A_F&!B_T&B_F&!Y_F" start {} set {EN 1 A_T 1 B_F 1}}
                {when "EN&A_T&!A_F&B_T&!B_F&!Y_T" start {} set {EN 1 A_T 1 B_T 1}}
                {when "EN&!A_T&!A_F&!B_T&!B_F&!Y_T&!Y_F" start {} set {EN 1}}
                {when "EN&!A_T&!A_F&!B_T&!B_F&Y_T&!Y_F" start {} set {EN 1}}
                {when "EN&!A_T&!A_F&!B_T&!B_F&!Y_T&Y_F" start {} set {EN 1}}
            }
            hidden {
                {pin A_T edge rise when "!EN" start {} set {}}
                {pin A_T edge fall when "!EN" start {} set {A_T 1}}
                {pin A_T edge rise when "EN&!B_T&!B_F" start {} set {EN 1}}
                {pin A_T edge fall when "EN&B_F" start {} set {EN 1 A_T 1 B_F 1}}
                {pin A_T edge fall when "EN&B_T" start {} set {EN 1 A_T 1 B_T 1}}
                {pin A_F edge rise when "!EN" start {} set {}}
                {pin A_F edge fall when "!EN" start {} set {A_F 1}}
                {pin A_F edge rise when "EN&!B_T&!B_F" start {} set {EN 1}}
                {pin A_F edge fall when "EN&B_T" start {} set {EN 1 A_F 1 B_T 1}}
                {pin A_F edge fall when "EN&B_F" start {} set {EN 1 A_F 1 B_F 1}}
                {pin B_T edge rise when "!EN" start {} set {}}
                {pin B_T edge fall when "!EN" start {} set {B_T 1}}
                {pin B_T edge rise when "EN&!A_T&!A_F" start {} set {EN 1}}
                {pin B_T edge fall when "EN&A_F" start {} set {EN 1 A_F 1 B_T 1}}
                {pin B_T edge fall when "EN&A_T" start {} set {EN 1 A_T 1 B_T 1}}
                {pin B_F edge rise when "!EN" start {} set {}}
                {pin B_F edge fall when "!EN" start {} set {B_F 1}}
                {pin B_F edge rise when "EN&!A_T&!A_F" start {} set {EN 1}}
                {pin B_F edge fall when "EN&A_T" start {} set {EN 1 A_T 1 B_F 1}}
                {pin B_F edge fall when "EN&A_F" start {} set {EN 1 A_F 1 B_F 1}}
                {pin EN edge rise when "!A_T&!A_F&!B_T&!B_F" start {} set {}}
                {pin EN edge fall when "!A_T&!A_F&!B_T&!B_F" start {} set {EN 1}}
            }
        }]

    # Output pins, and the function or internal node of each
    proc outputs {cell} {
        set entry [get $cell]
        if {[dict exists $entry outputs]} {
            return [dict keys [dict get $entry outputs]]
        }
        list [dict get $entry output]
    }

    proc function {cell output} {
        set entry [get $cell]
        if {[dict exists $entry outputs]} {
            return [dict get $entry outputs $output]
        }
        if {[dict exists $entry node]} {
            return [dict get $entry node]
        }
        dict get $entry function
    }

    # The output an arc drives
    proc target {cell arc} {
        if {[dict exists $arc to]} {
            return [dict get $arc to]
        }
        set outputs [outputs $cell]
        if {[llength $outputs] != 1} {
            error "cells: an arc of $cell names no output"
        }
        lindex $outputs 0
    }

    # Whether ngspice runs characterise the cell; taps and fillers have no states.
    proc characterised {cell} {
        expr {[get $cell states] ne ""}
    }

    proc names {} {
        variable cells
        dict keys $cells
    }

    proc get {cell args} {
        variable cells
        if {![dict exists $cells $cell]} {
            error "cells: no characterisation entry for $cell"
        }
        if {[llength $args] == 0} {
            return [dict get $cells $cell]
        }
        set entry [dict get $cells $cell]
        if {![dict exists $entry {*}$args]} {
            return {}
        }
        dict get $entry {*}$args
    }

    proc corner {name key} {
        variable corners
        if {![dict exists $corners $name]} {
            error "cells: no corner $name"
        }
        dict get $corners $name $key
    }
}
