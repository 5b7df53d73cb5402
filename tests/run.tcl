package require tcltest 2.5

set directory [file dirname [file normalize [info script]]]

# KNOWN MISSES
set misses [dict create]
set missFile [file join $directory misses.txt]
if {[file exists $missFile]} {
    set handle [open $missFile]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([^#\s]\S*)\s*(.*)$} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $handle
}

# Each file runs in its own interpreter. tcltest keeps no list of test names by
# outcome, so test is wrapped and its pass and fail counters compared per call.
set hook {
    package require tcltest 2.5
    set ::outcomes {}
    rename ::tcltest::test ::tcltest::unwrappedTest
    proc ::tcltest::test {name args} {
        variable numTests
        set failed $numTests(Failed)
        set passed $numTests(Passed)
        uplevel 1 [list ::tcltest::unwrappedTest $name {*}$args]
        if {$numTests(Failed) > $failed} {
            lappend ::outcomes $name failed
        } elseif {$numTests(Passed) > $passed} {
            lappend ::outcomes $name passed
        }
    }
}

# RUN
set passed 0
set failed 0
set status 0
foreach file [lsort [glob -nocomplain -directory $directory *.test]] {
    set child [interp create]
    $child eval $hook
    if {[catch {$child eval [list source $file]} message]} {
        puts "error: [file tail $file]: $message"
        set status 1
    }
    foreach {name outcome} [$child eval {set ::outcomes}] {
        if {$outcome eq "passed"} {
            incr passed
            if {[dict exists $misses $name]} {
                puts "listed miss now passes: $name"
            }
        } else {
            incr failed
            if {[dict exists $misses $name]} {
                puts "miss: $name [dict get $misses $name]"
            } else {
                set status 1
            }
        }
    }
    interp delete $child
}

# SUMMARY
if {$passed + $failed == 0} {
    puts "error: no tests ran"
    set status 1
}
puts "$passed passed, $failed failed"
exit $status
