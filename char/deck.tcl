namespace eval deck {

    # TIMES
    # The inputs in set move at tset with sharp edges, and the measured edge
    # starts at t0, after the cell has settled.
    variable tset 0.2
    variable tedge 0.02
    variable t0 2.5
    variable settle_ns 1.5
    variable settle_ns_per_pf 25.0

    # Largest time step. Against 1 ps steps on the DRAND2_DOM_X1 A_T table,
    # 5 ps moved slews by at most 1.1 % and delays by 0.1 % at a third of the run
    # time. A delay table lets it grow with the load, whose output edges are
    # slower: against a fixed 5 ps on one table each of INV_X1, CEL2_SS_X1,
    # TH23_SS_X1 and DRXOR2_DOM_X1, 80 ps per pF moved delays by at most 0.2 %
    # (1.8 ps) and slews by 0.02 %, and cut the run time by about a quarter.
    variable step 5e-12
    variable step_per_pf 80e-12

    # A domino cell starts precharged, with every input low.
    proc levels {cell start set} {
        set result {}
        foreach pin [cells::get $cell inputs] {
            if {[dict exists $start $pin]} {
                set first [dict get $start $pin]
            } elseif {[cells::get $cell precharge] ne ""} {
                set first 0
            } else {
                error "deck: no start level for $pin"
            }
            set second $first
            if {[dict exists $set $pin]} {
                set second [dict get $set $pin]
            }
            dict set result $pin [list $first $second]
        }
        return $result
    }

    proc header {cell corner netlist} {
        variable tset
        variable tedge
        variable t0
        set vdd [cells::corner $corner vdd]
        set process [cells::corner $corner process]
        set inputs [cells::get $cell inputs]
        set ports [cells::get $cell ports]

        set lines [list "* $cell, $corner" \
            ".lib cornerMOSlv.lib mos_$process" \
            ".include $netlist" \
            ".temp [cells::corner $corner temp]" \
            ".param vdd=$vdd slew=0.1 load=0.001" \
            ".param tset=$tset tedge=$tedge t0=$t0"]
        foreach pin $inputs {
            set p [string tolower $pin]
            lappend lines ".param ${p}0=0 ${p}1=0 ${p}2=0"
        }
        lappend lines "vdd vdd 0 {vdd}" "vss vss 0 0"
        foreach pin $inputs {
            set p [string tolower $pin]
            lappend lines "v$p $p 0 pwl(0 {${p}0*vdd} {tset*1e-9} {${p}0*vdd}\
                {(tset+tedge)*1e-9} {${p}1*vdd} {t0*1e-9} {${p}1*vdd}\
                {(t0+slew/0.6)*1e-9} {${p}2*vdd})"
        }
        lappend lines "xdut [string tolower $ports] $cell"
        foreach output [cells::outputs $cell] {
            set o [string tolower $output]
            lappend lines "cload_$o $o 0 {load*1e-12}" ".param yset_$o=0.5" \
                ".nodeset v($o)={yset_$o*vdd}"
        }

        # A semi-static cell has two DC solutions wherever it holds. With a node
        # set on Y alone, one held state of CEL3_SS_X1 settled in the other at
        # the slow corner, so a cell that names its inverted node sets it too.
        set inverse [cells::get $cell inverse]
        if {$inverse ne ""} {
            set o [string tolower [cells::outputs $cell]]
            lappend lines ".nodeset v(xdut.$inverse)={(1-yset_$o)*vdd}"
        }
        lappend lines ".control" "set num_threads=1"
        return $lines
    }

    # PIN LEVELS
    # Each input has three levels: at the start, after set, and after the
    # measured edge.
    proc alter {inputs levels pin edge} {
        set words {}
        foreach name $inputs {
            lassign [dict get $levels $name] first second
            set third $second
            if {$name eq $pin} {
                set expected [expr {$edge eq "rise" ? 0 : 1}]
                if {$second != $expected} {
                    error "deck: $pin must be $expected before its $edge"
                }
                set third [expr {1 - $second}]
            }
            set p [string tolower $name]
            lappend words "${p}0=$first" "${p}1=$second" "${p}2=$third"
        }
        return [lmap word $words {string cat "alterparam " $word}]
    }

    # SWEEPS
    proc arc {tag cell corner arc} {
        variable ::cells::slews
        variable ::cells::loads
        variable t0
        variable step
        variable step_per_pf
        variable settle_ns
        variable settle_ns_per_pf
        set vdd [cells::corner $corner vdd]
        set inputs [cells::get $cell inputs]
        set output [string tolower [cells::target $cell $arc]]
        set pin [dict get $arc pin]
        set p [string tolower $pin]
        set edge [dict get $arc edge]
        set out [dict get $arc out]
        set levels [levels $cell [dict get $arc start] [dict get $arc set]]
        set half [expr {$vdd / 2.0}]
        set low [expr {$vdd * 0.2}]
        set high [expr {$vdd * 0.8}]
        lassign [expr {$out eq "rise" ? [list $low $high] : [list $high $low]}] from to

        # The falling edge of a domino output follows a rise in the set phase,
        # which needs as long to settle as the edge itself.
        set lead 0
        if {[cells::get $cell precharge] ne "" && $out eq "fall"} {
            set lead $settle_ns_per_pf
        }

        set lines [alter $inputs $levels $pin $edge]
        lappend lines "foreach s $slews" "foreach c $loads" \
            "alterparam slew=\$s" "alterparam load=\$c" \
            "let start = $t0 + \$c * $lead" \
            "alterparam t0=\$&start" \
            "let tstop = (start + \$s / 0.6 + $settle_ns + \$c * $settle_ns_per_pf) * 1e-9" \
            "let tw = start * 1e-9" \
            "let tq = (start - 0.5) * 1e-9" \
            "let tl = tstop - 0.2e-9" \
            "let maxstep = \$c * $step_per_pf" \
            "if maxstep lt $step" \
            "let maxstep = $step" \
            "end" \
            "reset" \
            "tran 1p \$&tstop 0 \$&maxstep" \
            "meas tran d trig v($p) val=$half $edge=1 td=\$&tq\
                targ v($output) val=$half $out=1 td=\$&tq" \
            "meas tran tr trig v($output) val=$from $out=1 td=\$&tq\
                targ v($output) val=$to $out=1 td=\$&tq" \
            "meas tran qdd integ i(vdd) from=\$&tw to=\$&tstop" \
            "meas tran qin integ i(v$p) from=\$&tw to=\$&tstop" \
            "meas tran i0 avg i(vdd) from=\$&tq to=\$&tw" \
            "meas tran i1 avg i(vdd) from=\$&tl to=\$&tstop" \
            "echo \"@point $tag \$s \$c d=\$&d tr=\$&tr qdd=\$&qdd qin=\$&qin\
                i0=\$&i0 i1=\$&i1 t=\$&tw tstop=\$&tstop\"" \
            "destroy all" "end" "end"
        return $lines
    }

    proc hidden {tag cell corner entry} {
        variable ::cells::slews
        variable ::cells::loads
        variable t0
        variable step
        variable settle_ns
        set inputs [cells::get $cell inputs]
        set pin [dict get $entry pin]
        set p [string tolower $pin]
        set levels [levels $cell [dict get $entry start] [dict get $entry set]]
        set load [lindex $loads 0]
        set finds {}
        set values {}
        set index 0
        foreach output [cells::outputs $cell] {
            set o [string tolower $output]
            lappend finds "meas tran y0_$index find v($o) at=\$&tw" \
                "meas tran y1_$index find v($o) at=\$&tl"
            lappend values "y0_$index=\$&y0_$index" "y1_$index=\$&y1_$index"
            incr index
        }

        set lines [alter $inputs $levels $pin [dict get $entry edge]]
        lappend lines "alterparam load=$load" "foreach s $slews" "alterparam slew=\$s" \
            "let tstop = ($t0 + \$s / 0.6 + $settle_ns) * 1e-9" \
            "let tw = $t0 * 1e-9" \
            "let tq = ($t0 - 0.5) * 1e-9" \
            "let tl = tstop - 0.2e-9" \
            "reset" \
            "tran 1p \$&tstop 0 $step" \
            "meas tran qdd integ i(vdd) from=\$&tw to=\$&tstop" \
            "meas tran qin integ i(v$p) from=\$&tw to=\$&tstop" \
            "meas tran i0 avg i(vdd) from=\$&tq to=\$&tw" \
            "meas tran i1 avg i(vdd) from=\$&tl to=\$&tstop" \
            {*}$finds \
            "echo \"@point $tag \$s $load qdd=\$&qdd qin=\$&qin i0=\$&i0 i1=\$&i1\
                [join $values] t=\$&tw tstop=\$&tstop\"" \
            "destroy all" "end"
        return $lines
    }

    # The leakage of a state is a DC point, with the power of the inputs' gate
    # leakage counted too. The node set picks the state that a C-element holds,
    # which a short transient cannot settle: its stack nodes charge through
    # leakage for microseconds.
    proc state {tag cell corner entry} {
        set inputs [cells::get $cell inputs]
        set levels [levels $cell [dict get $entry start] [dict get $entry set]]
        set words {}
        foreach name $inputs {
            lassign [dict get $levels $name] first second
            set p [string tolower $name]
            lappend words "${p}0=$second" "${p}1=$second" "${p}2=$second"
        }
        set outputs {}
        set index 0
        foreach output [cells::outputs $cell] {
            set o [string tolower $output]
            lappend words "yset_$o=[held $cell $output [dict get $entry when]]"
            lappend outputs "let y_$index = v($o)"
            lappend values "y_$index=\$&y_$index"
            incr index
        }
        set sources [list "v(vdd) * vdd#branch"]
        foreach name $inputs {
            set p [string tolower $name]
            lappend sources "v($p) * v$p#branch"
        }
        return [list {*}[lmap word $words {string cat "alterparam " $word}] "reset" "op" \
            "let pleak = -([join $sources { + }])" {*}$outputs \
            "echo \"@point $tag 0 0 pleak=\$&pleak [join $values]\"" \
            "destroy all"]
    }

    # Level of an output in a state: named in its condition, or else given by
    # the inputs there.
    proc held {cell output when} {
        set terms [lmap term [split $when &] {string trim $term}]
        if {$output in $terms} {
            return 1
        }
        if {"!$output" in $terms} {
            return 0
        }
        if {[cells::get $cell node] ne ""} {
            error "deck: the state $when does not give $output"
        }
        set levels {}
        foreach input [cells::get $cell inputs] {
            if {$input in $terms} {
                dict set levels $input 1
            } elseif {"!$input" in $terms} {
                dict set levels $input 0
            } else {
                error "deck: the state $when does not give $output"
            }
        }
        set value [logic [cells::function $cell $output] $levels]
        if {!$value && [cells::get $cell precharge] ne ""
                && ![logic [cells::get $cell precharge] $levels]} {
            error "deck: the state $when does not give $output, which a domino cell holds"
        }
        return $value
    }

    # A Liberty function of 0/1 levels, with ! & | ^ and parentheses
    proc logic {function levels} {
        set expression $function
        if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $expression]} {
            error "deck: cannot evaluate '$function'"
        }
        dict for {name level} $levels {
            set expression [regsub -all "\\m$name\\M" $expression $level]
        }
        if {[regexp {[A-Za-z_]} $expression]} {
            error "deck: '$function' names a pin with no level"
        }
        set expression [string map {& && | ||} $expression]
        expr "($expression) ? 1 : 0"
    }

    # DECKS
    proc write {path cell corner netlist sweeps} {
        set lines [header $cell $corner $netlist]
        foreach sweep $sweeps {
            lassign $sweep kind tag entry
            lappend lines "* [string toupper $kind] $tag"
            lappend lines {*}[$kind $tag $cell $corner $entry]
        }
        lappend lines "quit" ".endc" ".end"
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
    }
}
