package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. char pool.tcl]

set scratch [file join $here .. build tests pool]
file delete -force $scratch
file mkdir $scratch

test pool-1.1 {nothing to run} -body {
    pool::run {} 2
} -result {}

test pool-1.2 {a folder without a deck is a failed run} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    set failures [pool::run [list $folder] 2]
    list [lindex $failures 0] [lindex $failures 1]
} -match glob -result [list [file join $scratch empty] {pool: no deck.sp in *}]

test pool-1.3 {a deck that ngspice cannot run fails, a good one does not} -body {
    set good [file join $scratch good]
    set bad [file join $scratch bad]
    file mkdir $good $bad
    set channel [open [file join $good deck.sp] w]
    puts $channel "* good\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"i_ma = \$&v1#branch\"\n.endc\n.end"
    close $channel
    set channel [open [file join $bad deck.sp] w]
    puts $channel "* bad\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nquit 1\n.endc\n.end"
    close $channel
    set failures [pool::run [list $good $bad] 2]
    list [llength $failures] [lindex $failures 0] [file exists [file join $good ngspice.log]]
} -result [list 2 [file join $scratch bad] 1]

test pool-1.4 {a folder that cannot start does not stop the rest of the queue} -body {
    set good [file join $scratch good]
    set again [file join $scratch again]
    file mkdir $again
    file copy -force [file join $good deck.sp] [file join $again deck.sp]
    file delete -force [file join $good ngspice.log]
    set failures [pool::run [list $good [file join $scratch empty] $again] 1]
    list [dict keys $failures] [file exists [file join $good ngspice.log]] \
        [file exists [file join $again ngspice.log]]
} -result [list [list [file join $scratch empty]] 1 1]

test pool-1.5 {no workers} -body {
    pool::run {} 0
} -returnCodes error -result {pool: workers must be a whole number above zero, not '0'}

test pool-2.1 {all runs good} -body {
    pool::all [list [file join $scratch good]] test
} -result {}

test pool-2.2 {one failed run of two fails the whole} -body {
    pool::all [list [file join $scratch good] [file join $scratch bad]] test
} -returnCodes error -result {test: 1 ngspice runs failed}

test pool-3.1 {the core count is the machine's after a run has set one thread} -body {
    pool::run {} 1
    expr {$::env(OMP_NUM_THREADS) == 1 && [pool::cores] == [exec env -u OMP_NUM_THREADS nproc]}
} -result 1

cleanupTests
