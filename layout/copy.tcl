# Copies of a cell drawn from tclsh: the sizing loop's evaluations and the
# droop cross-check's keeper-cut cell.
namespace eval copy {}

# Magic falls back to a technology of its own without the kit's file.
proc copy::magicrc {} {
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $rc]} {
        error "copy: no $rc"
    }
    return $rc
}

# Runs Magic on script from folder with its log in log, and returns the log.
# A crash or an Error line fails.
proc copy::magic {folder script log} {
    set rc [magicrc]
    set previous [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > $log 2>@1}]
    cd $previous
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$failed || [regexp -line {^Error} $text]} {
        error "copy: Magic failed on $script, see $log"
    }
    return $text
}

# Draws the layout script of cell as name into here, from the project's root,
# and returns the count of Magic's DRC pre-check.
proc copy::draw {root here script cell name} {
    set draw [file join $here draw.tcl]
    set channel [open $draw w]
    puts $channel "namespace eval cell {variable build [list $here]; variable rename [list [list $cell $name]]}"
    puts $channel "source [list $script]"
    puts $channel "quit -noprompt"
    close $channel
    set log [file join $here magic.log]
    set text [magic $root $draw $log]
    if {![regexp "cell: $name Magic DRC pre-check: (\\d+)" $text -> count]} {
        error "copy: Magic gave no DRC count for $name, see $log"
    }
    return $count
}
