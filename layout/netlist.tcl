namespace eval netlist {}

# Reads the devices of one .subckt from an xschem LVS netlist. Every device line
# must parse completely, because a size read as zero would draw a wrong cell.
proc netlist::read {path cell} {
    if {![file readable $path]} {
        error "netlist: cannot read $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    # JOIN CONTINUATIONS
    set lines {}
    foreach line [split $text \n] {
        if {[string match {\**} $line]} continue
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set ports {}
    set devices [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        if {![string match -nocase m* $keyword]} {
            error "netlist: $cell: unexpected line '$line'"
        }
        set name [lindex $words 0]
        if {[dict exists $devices $name]} {
            error "netlist: $cell: device $name appears twice"
        }
        dict set devices $name [netlist::device $cell $words]
    }
    if {!$found} {
        error "netlist: no .subckt $cell in $path"
    }
    # Only a cell with nothing but rails (a tap or a filler) may be empty.
    set signals [lsearch -all -inline -not -regexp $ports {^(VDD|VSS)$}]
    if {[dict size $devices] == 0 && [llength $signals] > 0} {
        error "netlist: $cell has no devices"
    }
    return [dict create ports $ports devices $devices]
}

proc netlist::device {cell words} {
    set name [lindex $words 0]
    if {[llength $words] < 6} {
        error "netlist: $cell: $name has too few fields"
    }
    lassign [lrange $words 1 5] drain gate source bulk model
    if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
        error "netlist: $cell: $name has unknown model '$model'"
    }
    set params [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "netlist: $cell: $name has a garbled field '$word'"
        }
        dict set params [string tolower $key] $value
    }
    foreach key {w l ng} {
        if {![dict exists $params $key]} {
            error "netlist: $cell: $name has no $key"
        }
    }
    if {[dict exists $params m] && [dict get $params m] ne "1"} {
        error "netlist: $cell: $name has m=[dict get $params m]; repeat the device instead"
    }
    set ng [dict get $params ng]
    if {![string is integer -strict $ng] || $ng < 1} {
        error "netlist: $cell: $name has a bad finger count '$ng'"
    }
    return [dict create \
        drain $drain gate $gate source $source bulk $bulk \
        type [expr {$model eq "sg13_lv_nmos" ? "n" : "p"}] model $model \
        w [netlist::microns $cell $name [dict get $params w]] \
        l [netlist::microns $cell $name [dict get $params l]] \
        ng $ng]
}

# Converts a SPICE length to microns.
proc netlist::microns {cell name value} {
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(u|n|m)?$} $value -> number unit]} {
        error "netlist: $cell: $name has a garbled size '$value'"
    }
    switch -- [string tolower $unit] {
        u  { set microns $number }
        n  { set microns [expr {$number / 1000.0}] }
        m  { set microns [expr {$number * 1000.0}] }
        "" { set microns [expr {$number * 1e6}] }
    }
    if {$microns <= 0} {
        error "netlist: $cell: $name has a size of zero"
    }
    return [expr {double($microns)}]
}
