# Our own runs of the sign-off benches. A bench deck is written as signoff
# takes it (a title line, cells by name, supply from {vdd}), so a run here adds
# what signoff supplies: the corner's models, temperature, supply and the cell.
namespace eval bench {}

proc bench::slurp {path} {
    if {![file readable $path]} {
        error "bench: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Writes deck.sp into folder: the header of the corner, then the bench with
# its instance of cell pointed at the subcircuit name in netlist.
proc bench::write {folder bench netlist cell name corner} {
    set header [list \
        ".lib cornerMOSlv.lib mos_[cells::corner $corner process]" \
        ".temp [cells::corner $corner temp]" \
        ".param vdd=[cells::corner $corner vdd]" \
        ".include [file normalize $netlist]"]
    bench::deck $folder $bench $cell $name "$name at $corner" $header
}

# Writes deck.sp into folder from a bench, with the header lines after its
# title and every instance of cell renamed to name.
proc bench::deck {folder bench cell name about header} {
    set lines [split [string trimright [slurp $bench] \n] \n]
    if {[llength $lines] < 2 || ![string match {\**} [lindex $lines 0]]} {
        error "bench: $bench has no title line"
    }
    set body {}
    set found 0
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words end] eq $cell} {
            set line "[join [lrange $words 0 end-1]] $name"
            incr found
        }
        lappend body $line
    }
    if {$found == 0} {
        error "bench: $bench has no instance of $cell"
    }
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [concat [list "[lindex $lines 0], $about"] $header $body] \n]
    close $channel
}

# The figures a bench prints as "name = number", for the keys asked. A key
# that is missing, printed twice or not a number fails, and so does any line
# that ngspice marks as an error.
proc bench::figures {path keys} {
    set figures {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[regexp -nocase {^\s*error\y} $line]} {
            error "bench: $path:$number: $line"
        }
        if {![regexp {^([a-z][a-z0-9_]*) = (.*)$} $line -> key text]} {
            continue
        }
        if {$key ni $keys} {
            continue
        }
        if {[dict exists $figures $key]} {
            error "bench: $path:$number: $key is printed twice"
        }
        dict set figures $key [spice::value $path $number $key [string trim $text]]
    }
    foreach key $keys {
        if {![dict exists $figures $key]} {
            error "bench: $path has no $key"
        }
    }
    return $figures
}
