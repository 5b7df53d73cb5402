namespace eval pool {
    variable running 0
    variable queue {}
    variable failed {}
}

# Links the kit's .spiceinit into a run folder, which ngspice reads from there.
proc pool::spiceinit {folder} {
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "pool: no $init"
    }
    file link -symbolic [file join $folder .spiceinit] $init
}

# Runs `ngspice -b deck.sp` in every folder, up to workers at once, each
# writing ngspice.log beside its deck. Returns the runs that failed as
# {folder message ...}.
proc pool::run {folders workers} {
    variable running
    variable queue $folders
    variable failed {}
    if {![string is integer -strict $workers] || $workers < 1} {
        error "pool: workers must be a whole number above zero, not '$workers'"
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    while {$running < $workers && [llength $queue] > 0} {
        pool::next
    }
    while {$running > 0} {
        vwait pool::running
    }
    return $failed
}

# GNU nproc honours OMP_NUM_THREADS, which pool::run sets to 1 for ngspice,
# so the count is taken without it.
proc pool::cores {} {
    exec env -u OMP_NUM_THREADS nproc
}

# Runs every folder on every core and fails when any run fails, naming each
# run and its message on stderr.
proc pool::all {folders what} {
    set failed [run $folders [cores]]
    foreach {folder message} $failed {
        puts stderr "$what: ngspice failed in $folder: $message"
    }
    if {[llength $failed] > 0} {
        error "$what: [expr {[llength $failed] / 2}] ngspice runs failed"
    }
}

# Starts the next run that can start. A folder that cannot is a failed run,
# and the one after it takes its place.
proc pool::next {} {
    variable queue
    variable failed
    while {[llength $queue] > 0} {
        set queue [lassign $queue folder]
        if {![catch {pool::start $folder} message]} {
            return
        }
        lappend failed $folder $message
    }
}

proc pool::start {folder} {
    variable running
    if {![file readable [file join $folder deck.sp]]} {
        error "pool: no deck.sp in $folder"
    }
    set here [pwd]
    cd $folder
    set failed [catch {open "|ngspice -b deck.sp 2>@1" r} channel]
    cd $here
    if {$failed} {
        error $channel
    }
    set log [open [file join $folder ngspice.log] w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list pool::finish $channel $log $folder]
    incr running
}

proc pool::finish {channel log folder} {
    variable running
    variable failed
    variable queue
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failed $folder $message
    }
    if {[llength $queue] > 0} {
        pool::next
    }
    incr running -1
}
