namespace eval expose {}

# Logical lines of a netlist, each {physical-line-indices text}. A "+" line
# continues the last line that is not a comment, so a comment between a line
# and its continuation stays a line of its own.
proc expose::lines {path} {
    if {![file readable $path]} {
        error "expose: cannot read $path"
    }
    set channel [open $path]
    set physical [split [read $channel] \n]
    close $channel

    set logical {}
    set open -1
    set index 0
    foreach line $physical {
        if {[regexp {^\s*\+(.*)$} $line -> continued]} {
            if {$open < 0} {
                error "expose: $path:[expr {$index + 1}]: a continuation line with no line before it"
            }
            lassign [lindex $logical $open] indices text
            lset logical $open [list [concat $indices $index] "$text $continued"]
        } else {
            lappend logical [list $index $line]
            if {[string trim $line] ne "" && ![string match {\**} [string trimleft $line]]} {
                set open [expr {[llength $logical] - 1}]
            }
        }
        incr index
    }
    list $physical $logical
}

proc expose::words {text} {
    regexp -all -inline {\S+} $text
}

# Writes to out a copy of netlist in which the internal nets of subckt become
# ports, appended after its own in the order given. Names are matched without
# case, as SPICE does, and keep the netlist's spelling.
proc expose::ports {netlist subckt nets out} {
    lassign [lines $netlist] physical logical

    # FIND THE SUBCIRCUIT
    set start -1
    set count 0
    for {set i 0} {$i < [llength $logical]} {incr i} {
        set words [words [lindex $logical $i 1]]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            if {[llength $words] < 2} {
                error "expose: $netlist has a .subckt line with no name"
            }
            if {[string equal -nocase [lindex $words 1] $subckt]} {
                set start $i
                incr count
            }
        }
    }
    if {$count == 0} {
        error "expose: no subcircuit $subckt in $netlist"
    }
    if {$count > 1} {
        error "expose: $netlist defines $subckt $count times"
    }
    set end -1
    for {set i [expr {$start + 1}]} {$i < [llength $logical]} {incr i} {
        set first [string tolower [lindex [words [lindex $logical $i 1]] 0]]
        if {$first eq ".ends"} {
            set end $i
            break
        }
        if {$first eq ".subckt"} {
            error "expose: $subckt in $netlist holds another .subckt before its .ends"
        }
    }
    if {$end < 0} {
        error "expose: $subckt in $netlist has no .ends"
    }

    # PORTS AND NETS
    set header [words [lindex $logical $start 1]]
    set ports {}
    set rest {}
    foreach word [lrange $header 2 end] {
        if {[llength $rest] > 0 || [string match *=* $word]
                || [string equal -nocase $word params:]} {
            lappend rest $word
        } else {
            lappend ports $word
        }
    }
    set known [dict create]
    for {set i [expr {$start + 1}]} {$i < $end} {incr i} {
        set words [words [lindex $logical $i 1]]
        if {[llength $words] == 0 || [string match {[*.]*} [lindex $words 0]]} {
            continue
        }
        foreach word [lrange $words 1 end] {
            if {![string match *=* $word]} {
                dict set known [string tolower $word] $word
            }
        }
    }
    set lower [lmap port $ports {string tolower $port}]
    set added {}
    foreach net $nets {
        set key [string tolower $net]
        if {$key in [lmap name $added {string tolower $name}]} {
            error "expose: $net is asked for twice"
        }
        if {$key in $lower} {
            error "expose: $net is already a port of $subckt"
        }
        if {![dict exists $known $key]} {
            error "expose: no net $net in $subckt of $netlist"
        }
        lappend added [dict get $known $key]
    }

    # WRITE
    # The .subckt line is written whole on its first physical line; the lines
    # that continued it are dropped.
    set indices [lindex $logical $start 0]
    set text [join [concat [lrange $header 0 1] $ports $added $rest]]
    lset physical [lindex $indices 0] $text
    foreach index [lreverse [lrange $indices 1 end]] {
        set physical [lreplace $physical $index $index]
    }
    set channel [open $out w]
    puts -nonewline $channel [join $physical \n]
    close $channel
    return $out
}
