set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {char/spice.tcl char/pool.tcl sizing/bench.tcl} {
    source [file join $root $part]
}

# Run by signoff once per corner as `tclsh benches/env.tcl library CELL` or
# `tclsh benches/env.tcl naive CELL`. Every run is one ngspice deck in its own
# folder, so a study script can write many with env::write, run them with
# pool::run and judge them with env::read. env::write with an empty t_y writes
# the reference run, whose env::timing gives t_y.
namespace eval env {
    # STIMULUS
    # Times in seconds. A rises first, then B completes the set.
    variable ramp 60e-12
    variable a_rise 0.5e-9
    variable b_rise 2.0e-9
    variable hold 1.5e-9           ;# A's fall to B's fall, and B's fall to the end
    variable settle 2.0e-9         ;# length of the reference run after B rises
    variable load 5f
    variable step 1p               ;# largest transient step

    # JUDGEMENT
    # Shares of VDD.
    variable low 0.1
    variable high 0.9
    variable dip 0.1

    # SEARCH
    # Environment delays in ps.
    variable grid {0 10 30 100 300 1000}
    variable slow 1000
    variable steps 12
    variable resolution 1.0
    variable feedback nby          ;# the naive form's feedback NAND on B and Y

    variable count 0
}

# DECKS
# The times of one run, with A's fall placed d ps after Y's 50 % time t_y of
# the reference run. The second state is read where B starts to fall, 1.5 ns
# after A starts to fall, so that a fast cell has not yet answered B.
proc env::plan {t_y d} {
    variable ramp
    variable a_rise
    variable b_rise
    variable hold
    set a_fall [expr {$t_y + $d * 1e-12}]
    set b_fall [expr {$a_fall + $hold}]
    if {$a_fall - $ramp / 2 < $a_rise + $ramp} {
        error "env: with d = $d ps, A would fall before it has risen"
    }
    dict create d_ps $d t_y $t_y a_fall $a_fall b_fall $b_fall end [expr {$b_fall + $hold}] \
        before $b_rise held [expr {$b_fall - $ramp / 2}]
}

# Writes deck.sp, run.dict and the kit's .spiceinit into folder, which is
# emptied first so that no wave of an earlier run is read. With t_y empty it
# is the reference run, with A held high. nets are inner nets of the cell to
# save beside A, B, Y and VDD.
proc env::write {folder header netlist cell t_y d {nets {}}} {
    variable ramp
    variable a_rise
    variable b_rise
    variable settle
    variable load
    variable step
    set up [format "0 0 %.9e 0 %.9e {vdd}" $a_rise [expr {$a_rise + $ramp}]]
    set b_up [format "0 0 %.9e 0 %.9e {vdd}" $b_rise [expr {$b_rise + $ramp}]]
    if {$t_y eq ""} {
        set plan [dict create d_ps {} end [expr {$b_rise + $settle}]]
        set a "pwl($up)"
        set b "pwl($b_up)"
        set about "reference run with A held high"
    } else {
        set plan [plan $t_y $d]
        set half [expr {$ramp / 2}]
        set a_fall [dict get $plan a_fall]
        set b_fall [dict get $plan b_fall]
        set a [format "pwl(%s %.9e {vdd} %.9e 0)" $up [expr {$a_fall - $half}] [expr {$a_fall + $half}]]
        set b [format "pwl(%s %.9e {vdd} %.9e 0)" $b_up [expr {$b_fall - $half}] [expr {$b_fall + $half}]]
        set about "A falling $d ps after Y rises"
    }
    dict set plan nets $nets

    set vectors [concat {v(a) v(b) v(y) v(vdd)} [lmap net $nets {string cat v(xdut. $net )}]]
    set lines [list "* env: environment delay of $cell, $about"]
    lappend lines {*}$header ".include [file normalize $netlist]" \
        "xdut a b y vdd vss $cell" \
        "vdd vdd 0 {vdd}" \
        "vss vss 0 0" \
        "cload y 0 $load" \
        "va a 0 $a" \
        "vb b 0 $b" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        [format "tran 1p %.9e 0 %s" [dict get $plan end] $step] \
        "wrdata wave.txt [join $vectors]" \
        ".endc" \
        ".end"

    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder run.dict] w]
    puts $channel $plan
    close $channel
    pool::spiceinit $folder
}

# Runs the deck of one folder in one ngspice process.
proc env::simulate {folder} {
    set failures [pool::run [list $folder] 1]
    if {[llength $failures] > 0} {
        error "env: ngspice failed in $folder: [lindex $failures 1]"
    }
}

# WAVEFORMS
# ngspice exits with 0 after a control command fails, so its log is read for
# errors and for an aborted transient.
proc env::log {path} {
    set number 0
    foreach line [split [bench::slurp $path] \n] {
        incr number
        if {[regexp -nocase {^\s*error\y|simulation(\(s\))? aborted} $line]} {
            error "env: $path:$number: $line"
        }
    }
}

# The columns of wave.txt as a dict of lists: time, a, b, y, vdd and each net.
proc env::wave {path nets} {
    set names [concat {time v(a) v(b) v(y) v(vdd)} [lmap net $nets {string cat v(xdut. $net )}]]
    set keys [concat {time a b y vdd} $nets]
    set lines [split [string trim [bench::slurp $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        error "env: $path has the columns '$header', not '$names'"
    }
    set columns [dict create]
    foreach key $keys {
        dict set columns $key {}
    }
    set number 1
    set last -1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $keys]} {
            error "env: $path:$number has [llength $fields] fields for [llength $keys] columns"
        }
        foreach key $keys text $fields {
            dict lappend columns $key [spice::value $path $number $key $text]
        }
        set time [lindex [dict get $columns time] end]
        if {$time < $last} {
            error "env: $path:$number goes back in time"
        }
        set last $time
    }
    if {$number < 3} {
        error "env: $path has fewer than two points"
    }
    return $columns
}

# The value at time t, interpolated between points. The end of a run is
# printed to eight digits, so a time just past the last point reads that point.
proc env::at {times values t} {
    if {$t > [lindex $times end] && $t - [lindex $times end] < 1e-15} {
        return [lindex $values end]
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "env: no point at $t s"
    }
    set i 1
    while {[lindex $times $i] < $t} {
        incr i
    }
    set t0 [lindex $times $i-1]
    set t1 [lindex $times $i]
    set v0 [lindex $values $i-1]
    set v1 [lindex $values $i]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# The first time after from that values crosses level on edge (rise or fall).
proc env::crossing {times values level edge from what} {
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 <= $from} {
            continue
        }
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {$edge eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times $i-1]
            return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    error [format "env: %s does not %s through %.4f V after %.4f ns" $what $edge $level \
        [expr {$from * 1e9}]]
}

# Largest drop of values below their own running maximum, or below ceiling
# once they have passed it, from one time to another. An overshoot above the
# supply that settles back is no loss of the held level.
proc env::drop {times values from to ceiling} {
    set top {}
    set dip 0.0
    foreach t $times v $values {
        if {$t < $from} {
            continue
        }
        if {$t > $to} {
            break
        }
        if {$top eq "" || $v > $top} {
            set top [expr {min($v, $ceiling)}]
        }
        if {$top - $v > $dip} {
            set dip [expr {$top - $v}]
        }
    }
    if {$top eq ""} {
        error "env: no point between $from s and $to s"
    }
    return $dip
}

proc env::supply {wave path} {
    set vdd [lindex [dict get $wave vdd] 0]
    if {$vdd <= 0} {
        error "env: $path has VDD at $vdd V"
    }
    return $vdd
}

# JUDGEMENT
# Judges one run of plan from its wave file: the three states (Y low before B
# rises, high 1.5 ns after A falls, low after B falls), the dip of Y, and
# whether Y holds. The dip is read from the reference's t_y on, because the
# output stage's Miller kick pulls Y some 70 mV under ground while B rises
# (CEL2_SS_X1 at tt), which is no loss of the held state.
proc env::measure {path plan} {
    variable low
    variable high
    variable dip
    set wave [wave $path [dict get $plan nets]]
    set times [dict get $wave time]
    set end [dict get $plan end]
    if {[lindex $times end] < $end - 1e-15} {
        error [format "env: %s ends at %.4f ns, before %.4f ns" $path \
            [expr {[lindex $times end] * 1e9}] [expr {$end * 1e9}]]
    }
    set vdd [supply $wave $path]
    set y [dict get $wave y]

    set states [list \
        [expr {[at $times $y [dict get $plan before]] < $low * $vdd}] \
        [expr {[at $times $y [dict get $plan held]] > $high * $vdd}] \
        [expr {[at $times $y $end] < $low * $vdd}]]
    set wrong [llength [lsearch -all -exact $states 0]]
    set drop [drop $times $y [dict get $plan t_y] [dict get $plan held] $vdd]
    set holds [expr {[lindex $states 1] && $drop <= $dip * $vdd}]
    dict create d_ps [dict get $plan d_ps] holds $holds wrong $wrong \
        dip_mv [expr {$drop * 1e3}] states $states vdd $vdd
}

proc env::plan_of {folder} {
    set plan [bench::slurp [file join $folder run.dict]]
    if {[catch {dict size $plan}] || ![dict exists $plan end] || ![dict exists $plan nets]} {
        error "env: [file join $folder run.dict] is no run plan"
    }
    return $plan
}

# The record of one run folder, after its log is checked.
proc env::read {folder} {
    log [file join $folder ngspice.log]
    measure [file join $folder wave.txt] [plan_of $folder]
}

# Y's 50 % time and the B-to-Y delay of the reference run in folder.
proc env::timing {folder} {
    variable b_rise
    variable ramp
    log [file join $folder ngspice.log]
    set path [file join $folder wave.txt]
    set plan [plan_of $folder]
    set wave [wave $path [dict get $plan nets]]
    set vdd [supply $wave $path]
    set t_y [crossing [dict get $wave time] [dict get $wave y] [expr {$vdd / 2}] rise $b_rise Y]
    dict create t_y $t_y b_to_y_ps [expr {($t_y - $b_rise - $ramp / 2) * 1e12}] vdd $vdd
}

# delay2 from Y's 50 % rise to the 50 % fall of the inner net, and Y's 20 % to
# 80 % rise time, both in ps, from the wave file of one run of plan.
proc env::delays {path plan net} {
    variable b_rise
    if {$net ni [dict get $plan nets]} {
        error "env: the run of $path did not save $net"
    }
    set wave [wave $path [dict get $plan nets]]
    set vdd [supply $wave $path]
    set times [dict get $wave time]
    set y [dict get $wave y]
    set t_y [crossing $times $y [expr {$vdd / 2}] rise $b_rise Y]
    set t_net [crossing $times [dict get $wave $net] [expr {$vdd / 2}] fall $b_rise $net]
    set t_20 [crossing $times $y [expr {0.2 * $vdd}] rise $b_rise Y]
    set t_80 [crossing $times $y [expr {0.8 * $vdd}] rise $t_20 Y]
    dict create delay2_ps [expr {($t_net - $t_y) * 1e12}] y_slew_ps [expr {($t_80 - $t_20) * 1e12}]
}

# SEARCH
# probe is a command prefix that takes d in ps and returns a dict with holds.
proc env::point {probe d} {
    set record [{*}$probe $d]
    if {[catch {dict get $record holds} holds] || ![string is boolean -strict $holds]} {
        error "env: the run at d = $d ps gave no holds"
    }
    dict set record d_ps $d
    return $record
}

# Bisects between a failing and a holding d for a fixed count of steps, and
# fails when the two are then still more than resolution apart.
proc env::bisect {probe failing holding steps resolution} {
    set records {}
    for {set step 0} {$step < $steps} {incr step} {
        set d [expr {($failing + $holding) / 2.0}]
        set record [point $probe $d]
        lappend records $record
        if {[dict get $record holds]} {
            set holding $d
        } else {
            set failing $d
        }
    }
    if {abs($holding - $failing) > $resolution} {
        error [format "env: d is still between %.3f ps and %.3f ps after %d steps" \
            $failing $holding $steps]
    }
    return $records
}

# The least d of the records that hold, in any order.
proc env::least {records} {
    set least {}
    foreach record $records {
        if {![dict get $record holds]} {
            continue
        }
        set d [dict get $record d_ps]
        if {![string is double -strict $d]} {
            error "env: d '$d' is not a number"
        }
        if {$least eq "" || $d < $least} {
            set least $d
        }
    }
    if {$least eq ""} {
        error "env: no run holds"
    }
    return $least
}

# The naive form must fail at low and hold at high, and is bisected between.
# The record of high is returned as slow.
proc env::naive {probe low high steps resolution} {
    set first [point $probe $low]
    if {[dict get $first holds]} {
        error "env: Y holds at the low end, d = $low ps"
    }
    set last [point $probe $high]
    if {![dict get $last holds]} {
        error "env: Y does not hold at the high end, d = $high ps"
    }
    set records [concat [list $first $last] [bisect $probe $low $high $steps $resolution]]
    set least [least $records]
    dict create records $records slow $last holds_all [expr {$least <= 0}] delay1_min_ps $least
}

# A library cell runs the whole grid. When some point fails, the least d that
# holds is bisected between the greatest failing point and the next one, above
# which every point holds.
proc env::library {probe grid steps resolution} {
    set records [lmap d $grid {point $probe $d}]
    if {![dict get [lindex $records end] holds]} {
        error "env: Y does not hold at the high end, d = [lindex $grid end] ps"
    }
    set failing -1
    for {set i 0} {$i < [llength $records]} {incr i} {
        if {![dict get [lindex $records $i] holds]} {
            set failing $i
        }
    }
    if {$failing < 0} {
        return [dict create grid $records found {} holds_all 1]
    }
    set ends [lrange $records $failing $failing+1]
    set found [bisect $probe [lindex $grid $failing] [lindex $grid $failing+1] $steps $resolution]
    dict create grid $records found $found holds_all 0 delay1_min_ps [least [concat $ends $found]]
}

# MAIN
# One run of d in its own folder under folder, printed as an @run line.
proc env::probe {folder header netlist cell t_y nets d} {
    variable count
    set run [file join $folder [format run_%02d [incr count]]]
    write $run $header $netlist $cell $t_y $d $nets
    simulate $run
    set record [read $run]
    dict set record folder $run
    puts [format "@run d_ps=%.3f dip_mv=%.2f holds=%d wrong=%d" $d [dict get $record dip_mv] \
        [dict get $record holds] [dict get $record wrong]]
    return $record
}

proc env::main {form cell} {
    variable grid
    variable slow
    variable steps
    variable resolution
    variable feedback
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "env: $name is not set; signoff runs this bench"
        }
    }
    switch -- $form {
        library { set nets {} }
        naive { set nets [list $feedback] }
        default { error "env: the form is library or naive, not '$form'" }
    }
    set folder $::env(SIGNOFF_DIR)
    set header [list ".include [file normalize $::env(SIGNOFF_HEADER)]"]
    set netlist $::env(SIGNOFF_NETLIST)

    set reference [file join $folder reference]
    write $reference $header $netlist $cell {} {}
    simulate $reference
    set timing [timing $reference]
    if {abs([dict get $timing vdd] - $::env(SIGNOFF_VDD)) > 1e-3} {
        error "env: the deck runs at [dict get $timing vdd] V, not SIGNOFF_VDD = $::env(SIGNOFF_VDD) V"
    }
    set b_to_y [dict get $timing b_to_y_ps]
    puts [format "b_to_y_ps = %.2f" $b_to_y]

    set probe [list env::probe $folder $header $netlist $cell [dict get $timing t_y] $nets]
    if {$form eq "library"} {
        set result [library $probe $grid $steps $resolution]
        set errors 0
        foreach record [concat [dict get $result grid] [dict get $result found]] {
            incr errors [dict get $record wrong]
        }
        puts "errors = $errors"
        puts "holds_all = [dict get $result holds_all]"
        if {![dict get $result holds_all]} {
            puts [format "delay1_min_ps = %.2f" [dict get $result delay1_min_ps]]
        }
        return
    }

    set result [naive $probe [expr {-$b_to_y}] $slow $steps $resolution]
    set record [dict get $result slow]
    set run [dict get $record folder]
    set edges [delays [file join $run wave.txt] [plan_of $run] $feedback]
    puts [format "delay1_min_ps = %.2f" [dict get $result delay1_min_ps]]
    puts "errors_slow = [dict get $record wrong]"
    puts [format "delay2_ps = %.2f" [dict get $edges delay2_ps]]
    puts [format "y_slew_ps = %.2f" [dict get $edges y_slew_ps]]
    puts "holds_all = [dict get $result holds_all]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/env.tcl library|naive CELL"
        exit 1
    }
    if {[catch {env::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
