namespace eval deck {

    # TIMES
    # The inputs in set move at tset with sharp edges, and the measured edge
    # starts at t0, after the cell has settled.
    variable tset 0.2
    variable tedge 0.02
    variable t0 2.5
    variable settle_ns 1.5
    variable settle_ns_per_pf 25.0

    proc levels {inputs start set} {
        set result {}
        foreach pin $inputs {
            if {![dict exists $start $pin]} {
                error "deck: no start level for $pin"
            }
            set first [dict get $start $pin]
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
        set output [cells::get $cell output]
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
        lappend lines "xdut [string tolower $ports] $cell" \
            "cload [string tolower $output] 0 {load*1e-12}" \
            ".param yset=0.5" \
            ".nodeset v([string tolower $output])={yset*vdd}" \
            ".control" "set num_threads=1"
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

    proc crossing {edge} {
        expr {$edge eq "rise" ? "rise" : "fall"}
    }

    # SWEEPS
    proc arc {tag cell corner arc} {
        variable ::cells::slews
        variable ::cells::loads
        variable t0
        variable settle_ns
        variable settle_ns_per_pf
        set vdd [cells::corner $corner vdd]
        set inputs [cells::get $cell inputs]
        set output [string tolower [cells::get $cell output]]
        set pin [dict get $arc pin]
        set p [string tolower $pin]
        set edge [dict get $arc edge]
        set out [dict get $arc out]
        set levels [levels $inputs [dict get $arc start] [dict get $arc set]]
        set half [expr {$vdd / 2.0}]
        set low [expr {$vdd * 0.2}]
        set high [expr {$vdd * 0.8}]
        lassign [expr {$out eq "rise" ? [list $low $high] : [list $high $low]}] from to

        set lines [alter $inputs $levels $pin $edge]
        lappend lines "foreach s $slews" "foreach c $loads" \
            "alterparam slew=\$s" "alterparam load=\$c" \
            "let tstop = ($t0 + \$s / 0.6 + $settle_ns + \$c * $settle_ns_per_pf) * 1e-9" \
            "let tw = $t0 * 1e-9" \
            "let tq = ($t0 - 0.5) * 1e-9" \
            "let tl = tstop - 0.2e-9" \
            "reset" \
            "tran 1p \$&tstop" \
            "meas tran d trig v($p) val=$half [crossing $edge]=1 td=\$&tq\
                targ v($output) val=$half [crossing $out]=1 td=\$&tq" \
            "meas tran tr trig v($output) val=$from [crossing $out]=1 td=\$&tq\
                targ v($output) val=$to [crossing $out]=1 td=\$&tq" \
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
        variable settle_ns
        set inputs [cells::get $cell inputs]
        set output [string tolower [cells::get $cell output]]
        set pin [dict get $entry pin]
        set p [string tolower $pin]
        set levels [levels $inputs [dict get $entry start] [dict get $entry set]]
        set load [lindex $loads 0]

        set lines [alter $inputs $levels $pin [dict get $entry edge]]
        lappend lines "alterparam load=$load" "foreach s $slews" "alterparam slew=\$s" \
            "let tstop = ($t0 + \$s / 0.6 + $settle_ns) * 1e-9" \
            "let tw = $t0 * 1e-9" \
            "let tq = ($t0 - 0.5) * 1e-9" \
            "let tl = tstop - 0.2e-9" \
            "reset" \
            "tran 1p \$&tstop" \
            "meas tran qdd integ i(vdd) from=\$&tw to=\$&tstop" \
            "meas tran qin integ i(v$p) from=\$&tw to=\$&tstop" \
            "meas tran i0 avg i(vdd) from=\$&tq to=\$&tw" \
            "meas tran i1 avg i(vdd) from=\$&tl to=\$&tstop" \
            "meas tran y0 find v($output) at=\$&tw" \
            "meas tran y1 find v($output) at=\$&tl" \
            "echo \"@point $tag \$s $load qdd=\$&qdd qin=\$&qin i0=\$&i0 i1=\$&i1\
                y0=\$&y0 y1=\$&y1 t=\$&tw tstop=\$&tstop\"" \
            "destroy all" "end"
        return $lines
    }

    # The leakage of a state is a DC point, with the power of the inputs' gate
    # leakage counted too. The node set picks the state that a C-element holds,
    # which a short transient cannot settle: its stack nodes charge through
    # leakage for microseconds.
    proc state {tag cell corner entry} {
        set inputs [cells::get $cell inputs]
        set output [string tolower [cells::get $cell output]]
        set levels [levels $inputs [dict get $entry start] [dict get $entry set]]
        set words {}
        foreach name $inputs {
            lassign [dict get $levels $name] first second
            set p [string tolower $name]
            lappend words "${p}0=$second" "${p}1=$second" "${p}2=$second"
        }
        lappend words "yset=[held [cells::get $cell output] [dict get $entry when]]"
        set sources [list "v(vdd) * vdd#branch"]
        foreach name $inputs {
            set p [string tolower $name]
            lappend sources "v($p) * v$p#branch"
        }
        return [list {*}[lmap word $words {string cat "alterparam " $word}] "reset" "op" \
            "let pleak = -([join $sources { + }])" "let y = v($output)" \
            "echo \"@point $tag 0 0 pleak=\$&pleak y=\$&y\"" \
            "destroy all"]
    }

    proc held {output when} {
        foreach term [split $when &] {
            switch -- [string trim $term] \
                $output {return 1} \
                "!$output" {return 0}
        }
        error "deck: the state $when does not give $output"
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
