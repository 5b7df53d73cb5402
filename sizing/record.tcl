namespace eval record {}

# Writes rows of values under a header as comma-separated lines.
proc record::write {path header rows} {
    set lines [list [join $header ,]]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "record: a row has [llength $row] fields for [llength $header] columns"
        }
        lappend lines [join $row ,]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Reads such a file back as a list of dicts keyed by the header. A row with a
# field too many or too few fails.
proc record::read {path} {
    if {![file readable $path]} {
        error "record: cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel
    set header [split [lindex $lines 0] ,]
    if {[llength $header] < 2 || [llength [lsort -unique $header]] != [llength $header]} {
        error "record: $path has no header of distinct columns"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "record: $path:$number has [llength $fields] fields for [llength $header] columns"
        }
        set row {}
        foreach key $header field $fields {
            dict set row $key $field
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "record: $path has no rows"
    }
    return $rows
}

# A number from one row, which must be one
proc record::number {row key} {
    if {![dict exists $row $key]} {
        error "record: no column $key"
    }
    set value [dict get $row $key]
    if {![string is double -strict $value] || $value != $value} {
        error "record: $key is '$value', not a number"
    }
    return $value
}

# The value of one specification row at one corner, from the spec/values.csv
# that a signoff run writes. The row must be there exactly once.
proc record::value {path row corner} {
    set found {}
    foreach entry [record::read $path] {
        if {[dict get $entry row] eq $row && [dict get $entry where] eq $corner} {
            lappend found [record::number $entry value]
        }
    }
    if {[llength $found] != 1} {
        error "record: $path has [llength $found] values of $row at $corner"
    }
    lindex $found 0
}

# The only row whose column key holds 1
proc record::marked {rows key} {
    set found {}
    foreach row $rows {
        if {![dict exists $row $key] || [dict get $row $key] ni {0 1}} {
            error "record: $key must be 0 or 1 in every row"
        }
        if {[dict get $row $key] == 1} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "record: [llength $found] rows are marked $key"
    }
    lindex $found 0
}
