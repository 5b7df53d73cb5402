namespace eval tables {

    # Liberty units: ns, pF, pJ and pW.

    proc find {points slew load} {
        foreach point $points {
            if {abs([dict get $point s] - $slew) <= 1e-9 * max(1.0, $slew)
                    && abs([dict get $point c] - $load) <= 1e-9 * max(1.0, $load)} {
                return $point
            }
        }
        error "tables: no point at slew $slew load $load"
    }

    # Supply energy of an edge, less the leakage over its window. The leakage
    # is taken as the mean supply current just before the edge and at the end.
    proc energy {point vdd} {
        set supply [expr {-[dict get $point qdd]}]
        set leak [expr {-([dict get $point i0] + [dict get $point i1]) / 2.0}]
        set window [expr {[dict get $point tstop] - [dict get $point t]}]
        expr {$vdd * ($supply - $leak * $window)}
    }

    # Charge over swing; a rising input draws charge from its source.
    proc capacitance {point vdd edge} {
        set charge [expr {-[dict get $point qin]}]
        if {$edge eq "fall"} {
            set charge [expr {-$charge}]
        }
        if {$charge <= 0} {
            error "tables: input charge of a $edge edge has the wrong sign"
        }
        expr {$charge / $vdd * 1e12}
    }

    proc arc {points slews loads vdd out edge} {
        set delay {}
        set transition {}
        set power {}
        set caps {}
        foreach slew $slews {
            set rowd {}
            set rowt {}
            set rowp {}
            foreach load $loads {
                set point [find $points $slew $load]
                set t [dict get $point tr]
                if {$t <= 0} {
                    error "tables: transition $t at slew $slew load $load"
                }
                set e [energy $point $vdd]
                if {$out eq "rise"} {
                    set e [expr {$e - $load * 1e-12 * $vdd * $vdd}]
                }
                lappend rowd [expr {[dict get $point d] * 1e9}]
                lappend rowt [expr {$t * 1e9}]
                lappend rowp [expr {$e * 1e12}]
                lappend caps [list $slew $load [capacitance $point $vdd $edge]]
            }
            lappend delay $rowd
            lappend transition $rowt
            lappend power $rowp
        }
        dict create delay $delay transition $transition power $power caps $caps
    }

    # An input edge that must leave the output where it was.
    proc hidden {points slews vdd edge {outputs 1}} {
        set power {}
        set caps {}
        foreach slew $slews {
            set point [find $points $slew [dict get [lindex $points 0] c]]
            for {set index 0} {$index < $outputs} {incr index} {
                set y0 [dict get $point y0_$index]
                set y1 [dict get $point y1_$index]
                if {abs($y1 - $y0) > 0.1 * $vdd} {
                    error "tables: output $index moved from $y0 to $y1 on a hidden edge"
                }
            }
            lappend power [expr {[energy $point $vdd] * 1e12}]
            lappend caps [list $slew [dict get $point c] [capacitance $point $vdd $edge]]
        }
        dict create power $power caps $caps
    }

    # Held levels are given output by output, as y_0, y_1, ...
    proc leakage {point vdd held} {
        set index 0
        foreach level $held {
            set y [dict get $point y_$index]
            if {abs($y - $level * $vdd) > 0.1 * $vdd} {
                error "tables: output $index at $y V, not the state's level"
            }
            incr index
        }
        set power [dict get $point pleak]
        if {$power <= 0} {
            error "tables: leakage power $power flows into the sources"
        }
        expr {$power * 1e12}
    }

    # Pin capacitance at one slew and load, the mean over the runs of its edges.
    proc pin {caps slew load} {
        set sum 0.0
        set count 0
        foreach entry $caps {
            lassign $entry s c value
            if {abs($s - $slew) <= 1e-9 && abs($c - $load) <= 1e-12} {
                set sum [expr {$sum + $value}]
                incr count
            }
        }
        if {$count == 0} {
            error "tables: no capacitance at slew $slew load $load"
        }
        expr {$sum / $count}
    }
}
