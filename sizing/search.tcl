namespace eval search {}

# Coordinate search with a fixed step schedule and a fixed count of
# evaluations. Each step of the schedule makes one pass over the coordinates.
# A coordinate moves in the direction that last improved it (down at the
# start) for as long as each move improves, and tries the other direction only
# when the first move fails. A move is kept when the new point is feasible and
# strictly lower in energy. After the schedule, its last step repeats until the
# count is spent, or until a whole pass finds no point that is new and inside
# the ranges.
#
#   start     {coordinate value ...}
#   ranges    {coordinate {least most} ...}
#   evaluate  command prefix, called with a point; returns a dict with energy
#   feasible  command prefix, called with that dict and the start's; returns 0 or 1
#
# Returns the evaluations in order, each {point P result R feasible F step S
# coordinate C kept K}.
proc search::run {start ranges schedule count evaluate feasible} {
    if {[llength $schedule] == 0} {
        error "search: the step schedule is empty"
    }
    foreach step $schedule {
        if {![string is double -strict $step] || $step <= 0} {
            error "search: step '$step' is not a positive number"
        }
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "search: count must be a whole number above zero, not '$count'"
    }
    dict for {coordinate value} $start {
        if {![dict exists $ranges $coordinate]} {
            error "search: $coordinate has no range"
        }
        lassign [dict get $ranges $coordinate] least most
        if {$value < $least - 1e-9 || $value > $most + 1e-9} {
            error "search: $coordinate starts at $value, outside $least to $most"
        }
    }

    set result [{*}$evaluate $start]
    set reference $result
    set ok [search::accept $feasible $result $reference]
    if {!$ok} {
        error "search: the start point is infeasible"
    }
    set records [list [dict create point $start result $result feasible 1 step 0 \
        coordinate "" kept 1]]
    set seen [dict create [search::key $start] 0]
    set best $start
    set energy [search::energy $result]
    set direction [dict create]
    dict for {coordinate value} $start {
        dict set direction $coordinate -1
    }

    set pass 0
    while {[llength $records] < $count} {
        set step [lindex $schedule [expr {min($pass, [llength $schedule] - 1)}]]
        set fresh 0
        foreach coordinate [dict keys $start] {
            lassign [dict get $ranges $coordinate] least most
            set first [dict get $direction $coordinate]
            set moved 0
            foreach sign [list $first [expr {-$first}]] {
                if {$moved} {
                    break
                }
                while {[llength $records] < $count} {
                    set point [search::move $best $coordinate [expr {$sign * $step}]]
                    set value [dict get $point $coordinate]
                    if {$value < $least - 1e-9 || $value > $most + 1e-9
                            || [dict exists $seen [search::key $point]]} {
                        break
                    }
                    incr fresh
                    set result [{*}$evaluate $point]
                    set ok [search::accept $feasible $result $reference]
                    set kept [expr {$ok && [search::energy $result] < $energy}]
                    dict set seen [search::key $point] [llength $records]
                    lappend records [dict create point $point result $result feasible $ok \
                        step $step coordinate $coordinate kept $kept]
                    if {!$kept} {
                        break
                    }
                    set best $point
                    set energy [search::energy $result]
                    dict set direction $coordinate $sign
                    set moved 1
                }
            }
        }
        if {$fresh == 0 && $pass >= [llength $schedule] - 1} {
            break
        }
        incr pass
    }
    return $records
}

# Index of the feasible record of least energy; the earlier one on a tie
proc search::least {records} {
    set index -1
    set energy {}
    set number 0
    foreach record $records {
        if {[dict get $record feasible]} {
            set value [search::energy [dict get $record result]]
            if {$index < 0 || $value < $energy} {
                set index $number
                set energy $value
            }
        }
        incr number
    }
    if {$index < 0} {
        error "search: no feasible point"
    }
    return $index
}

proc search::accept {feasible result reference} {
    set ok [{*}$feasible $result $reference]
    if {$ok ni {0 1}} {
        error "search: feasibility '$ok' is not 0 or 1"
    }
    return $ok
}

proc search::energy {result} {
    if {![dict exists $result energy]} {
        error "search: a result has no energy"
    }
    set value [dict get $result energy]
    if {![string is double -strict $value]} {
        error "search: energy '$value' is not a number"
    }
    return $value
}

# Steps are kept on a 0.01 grid, so a point reached twice has one key.
proc search::move {point coordinate delta} {
    dict set point $coordinate \
        [expr {round(([dict get $point $coordinate] + $delta) * 100.0) / 100.0}]
}

proc search::key {point} {
    join [lmap {coordinate value} $point {format %s=%.2f $coordinate $value}] ,
}
