namespace eval spice {

    # Reads the @point lines that a characterisation deck echoes, as
    # {tag {point point ...}}, each point a dict with s, c and the measured keys.
    # An ngspice error or a value that is not a number fails the whole log,
    # because a failed measure echoes an empty value.
    proc read {path} {
        if {![file readable $path]} {
            error "spice: no ngspice log $path"
        }
        set channel [open $path]
        set text [::read $channel]
        close $channel

        set result {}
        set number 0
        foreach line [split $text \n] {
            incr number
            if {[regexp {^\s*(Error|error)\y} $line]} {
                error "spice: $path:$number: $line"
            }
            if {![string match @point* $line]} {
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] < 4} {
                error "spice: $path:$number: short point line"
            }
            lassign $fields - tag slew load
            set point [dict create s [value $path $number s $slew] c [value $path $number c $load]]
            foreach field [lrange $fields 4 end] {
                if {![regexp {^([a-z][a-z0-9_]*)=(.*)$} $field - key text]} {
                    error "spice: $path:$number: garbled field '$field'"
                }
                dict set point $key [value $path $number $key $text]
            }
            dict lappend result $tag $point
        }
        if {[dict size $result] == 0} {
            error "spice: $path has no points"
        }
        return $result
    }

    proc value {path number key text} {
        if {$text eq "" || ![string is double -strict $text]} {
            error "spice: $path:$number: $key is '$text', not a number"
        }
        if {![expr {$text == $text && abs($text) < 1e30}]} {
            error "spice: $path:$number: $key is '$text'"
        }
        return [expr {double($text)}]
    }

    # The points of one tag, checked for their count and keys.
    proc points {result tag count keys} {
        if {![dict exists $result $tag]} {
            error "spice: no points for $tag"
        }
        set points [dict get $result $tag]
        if {[llength $points] != $count} {
            error "spice: $tag has [llength $points] points, not $count"
        }
        foreach point $points {
            foreach key $keys {
                if {![dict exists $point $key]} {
                    error "spice: $tag has a point without $key"
                }
            }
        }
        return $points
    }
}
