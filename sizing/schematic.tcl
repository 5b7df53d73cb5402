namespace eval schematic {}

# Returns the text of an xschem schematic with device sizes replaced. Sizes
# are {device {w 0.84 l 0.13} ...} in microns. A device that is missing, or
# that has no single line for a size, fails.
proc schematic::sizes {text sizes} {
    dict for {device values} $sizes {
        set pattern "\\x7bname=$device\\n\[^\\x7d\]*\\x7d"
        set blocks [regexp -all -indices -inline $pattern $text]
        if {[llength $blocks] != 1} {
            error "schematic: [llength $blocks] devices named $device"
        }
        lassign [lindex $blocks 0] first last
        set block [string range $text $first $last]
        dict for {key value} $values {
            if {$key ni {w l}} {
                error "schematic: $device has no size '$key'"
            }
            if {![string is double -strict $value] || $value <= 0} {
                error "schematic: $device has a bad $key '$value'"
            }
            if {[regexp -all -line "^$key=" $block] != 1} {
                error "schematic: $device has no single $key line"
            }
            regsub -line "^$key=.*\$" $block [format "$key=%.2fu" $value] block
        }
        set text [string replace $text $first $last $block]
    }
    return $text
}

# One size of each device named, read back from a schematic's text.
proc schematic::size {text devices key} {
    set values {}
    foreach device $devices {
        if {![regexp "\\x7bname=$device\\n(?:\[^\\x7d\]*\\n)?$key=(\[0-9.\]+)u\\n" $text -> value]} {
            error "schematic: no $key for $device"
        }
        dict set values $device $value
    }
    return $values
}
