namespace eval violations {}

# Number of violations in the detailed router's report. Each one is a type
# line, a sources line and a box line; any other line is an error, so a report
# in another format never reads as clean.
proc violations::count {path} {
    if {![file readable $path]} {
        error "violations: no router report $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set count 0
    set expect type
    set number 0
    foreach line $lines {
        incr number
        switch -- $expect {
            type {
                if {![regexp {^violation type: \S} $line]} {
                    error "violations: $path line $number is not a violation: $line"
                }
                set expect sources
            }
            sources {
                if {![regexp {^\s+srcs:} $line]} {
                    error "violations: $path line $number has no sources: $line"
                }
                set expect box
            }
            box {
                set number_pattern {-?[0-9.]+}
                set pattern "^\\s+bbox = \\($number_pattern, $number_pattern\\) - \\($number_pattern, $number_pattern\\) on Layer \\S+$"
                if {![regexp $pattern $line]} {
                    error "violations: $path line $number has no box: $line"
                }
                incr count
                set expect type
            }
        }
    }
    if {$expect ne "type"} {
        error "violations: $path ends inside a violation"
    }
    return $count
}
