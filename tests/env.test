package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches env.tcl]

proc input {name} {
    file join $::here cases env $name
}

set scratch [file join $root build tests env]
file delete -force $scratch
file mkdir $scratch
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# BENCH RUNS
# The behavioural cells of behavioural.spice stand in for the three forms, each
# run as signoff runs the bench.
proc bench {tag form cell {vdd 1.2}} {
    set folder [file join $::scratch $tag]
    file mkdir $folder
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_HEADER [input header.spice] \
        SIGNOFF_NETLIST [input behavioural.spice] SIGNOFF_VDD $vdd]
    set status [catch {exec tclsh [file join $::root benches env.tcl] $form $cell 2>@1} output]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        unset ::env($name)
    }
    set path [file join $::scratch $tag.txt]
    set channel [open $path w]
    puts $channel $output
    close $channel
    return $status
}
set status [dict create]
foreach {tag form cell vdd} {
    naive    naive   NAIVE_CEL   1.2
    bisected library NAIVE_CEL   1.2
    good     library CEL2_GOOD   1.2
    broken   library CEL2_BROKEN 1.2
    supply   library CEL2_GOOD   1.08
} {
    dict set status $tag [bench $tag $form $cell $vdd]
}

proc output {tag} {
    bench::slurp [file join $::scratch $tag.txt]
}
proc figures {tag keys} {
    bench::figures [file join $::scratch $tag.txt] $keys
}
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# END TO END
# The naive stand-in's Y follows its NAND3 with a time constant of 50 ps, and
# both feedback NANDs see Y through an ideal 300 ps line. By hand:
#   b_to_y = 50 ps ln 2 = 34.66 ps, y_slew = 50 ps ln 4 = 69.31 ps, delay2 = 300 ps.
#   A's fall at t_y + d turns the NAND3 off until nby falls at t_y + 300 ps, so Y
#   decays from y0 = 1.2 V (1 - 0.5 exp(-d / 50 ps)) = 1.1983 V for 300 ps - d.
#   The dip reaches 120 mV when 300 ps - d = 50 ps ln(y0 / (y0 - 0.12 V)) = 5.28 ps,
#   so delay1_min = 294.72 ps.
# The stand-in's gates switch within one time step, and ngspice keeps its 1 ps
# steps through them, so the length of the dip is rounded to a whole step. That
# moves delay1_min by up to 1 ps, and the bisection adds a quarter of one.
test bench-1.1 {naive stand-in of known delays} -body {
    set f [figures naive {b_to_y_ps delay1_min_ps delay2_ps y_slew_ps errors_slow holds_all}]
    list [dict get $status naive] [near [dict get $f b_to_y_ps] 34.66 0.5] \
        [near [dict get $f delay1_min_ps] 294.72 1.5] [near [dict get $f delay2_ps] 300 3] \
        [near [dict get $f y_slew_ps] 69.31 1.0] [dict get $f errors_slow] [dict get $f holds_all]
} -result {0 1 1 1 1 0.0 0.0}

test bench-1.2 {naive search: low end, high end and twelve steps} -body {
    set lines [regexp -all -inline -line {^@run .*$} [output naive]]
    list [llength $lines] [string match {@run d_ps=-34.* holds=0 wrong=1} [lindex $lines 0]] \
        [string match {@run d_ps=1000.000 * holds=1 wrong=0} [lindex $lines 1]]
} -result {14 1 1}

test bench-1.3 {library form of the naive stand-in, bisected above 100 ps} -body {
    set f [figures bisected {holds_all delay1_min_ps}]
    list [dict get $status bisected] [dict get $f holds_all] \
        [near [dict get $f delay1_min_ps] 294.72 1.5] \
        [llength [regexp -all -line -inline {^@run } [output bisected]]]
} -result {0 0.0 1 18}

test bench-1.4 {a C-element that holds at every d} -body {
    set f [figures good {errors holds_all}]
    list [dict get $status good] [dict get $f errors] [dict get $f holds_all] \
        [regexp {delay1_min_ps} [output good]] [llength [regexp -all -line -inline {^@run } [output good]]]
} -result {0 0.0 1.0 0 6}

test bench-1.5 {a cell that never holds fails at the high end} -body {
    set lines [regexp -all -inline -line {^@run .*$} [output broken]]
    list [dict get $status broken] [llength $lines] [llength [lsearch -all $lines {* wrong=1}]] \
        [regexp {Y does not hold at the high end, d = 1000 ps} [output broken]]
} -result {1 6 6 1}

test bench-1.6 {a header at another supply than SIGNOFF_VDD} -body {
    list [dict get $status supply] \
        [regexp {the deck runs at 1.2 V, not SIGNOFF_VDD = 1.08 V} [output supply]]
} -result {1 1}

test bench-1.7 {every deck of a run} -body {
    set deck [split [bench::slurp [file join $scratch naive run_02 deck.sp]] \n]
    list [string match {\* env: *} [lindex $deck 0]] \
        [expr {"xdut a b y vdd vss NAIVE_CEL" in $deck}] [expr {"cload y 0 5f" in $deck}] \
        [expr {"set num_threads=1" in $deck}]
} -result {1 1 1 1}

test bench-1.8 {run outside signoff} -body {
    env::main library CEL2_GOOD
} -returnCodes error -result {env: SIGNOFF_DIR is not set; signoff runs this bench}

test bench-1.9 {unknown form} -setup {
    array set ::env {SIGNOFF_DIR x SIGNOFF_HEADER x SIGNOFF_NETLIST x SIGNOFF_VDD 1.2}
} -body {
    env::main nokit CEL2_GOOD
} -cleanup {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        unset ::env($name)
    }
} -returnCodes error -result {env: the form is library or naive, not 'nokit'}

# SEARCH
# A callback that holds from limit on, counting its calls.
set calls 0
proc above {limit d} {
    incr ::calls
    dict create holds [expr {$d >= $limit}]
}
proc naive {limit {steps 12}} {
    set ::calls 0
    env::naive [list above $limit] -40 1000 $steps 1.0
}
proc library {limit} {
    set ::calls 0
    env::library [list above $limit] $env::grid 12 1.0
}

test search-1.1 {threshold just inside the low end} -body {
    set d [dict get [naive -39.5] delay1_min_ps]
    list [expr {$d >= -39.5 && $d - -39.5 < 1}] $calls
} -result {1 14}

test search-1.2 {threshold just inside the high end} -body {
    set d [dict get [naive 999.5] delay1_min_ps]
    expr {$d >= 999.5 && $d - 999.5 < 1}
} -result 1

test search-1.3 {holding at the low end is an error} -body {
    naive -40.5
} -returnCodes error -result {env: Y holds at the low end, d = -40 ps}

test search-1.4 {failing at the high end is an error} -body {
    naive 1000.5
} -returnCodes error -result {env: Y does not hold at the high end, d = 1000 ps}

test search-1.5 {six steps leave the bracket wider than 1 ps} -body {
    naive 500 6
} -returnCodes error -result {env: d is still between 496.250 ps and 512.500 ps after 6 steps}

test search-1.7 {ten steps leave 1.016 ps, just past the resolution} -body {
    naive 500 10
} -returnCodes error -match glob -result {env: d is still between * after 10 steps}

test search-1.8 {eleven steps leave 0.508 ps} -body {
    set d [dict get [naive 500 11] delay1_min_ps]
    expr {$d >= 500 && $d - 500 < 1}
} -result 1

test search-1.9 {a naive form that holds from d = 0 on} -body {
    set result [naive -0.5]
    list [dict get $result holds_all] [dict get [naive 0.5] holds_all]
} -result {1 0}

test search-1.6 {a callback that gives no holds} -body {
    env::naive {dict create dip_mv} -40 1000 12 1.0
} -returnCodes error -result {env: the run at d = -40 ps gave no holds}

test search-2.1 {library cell holding at d = 0} -body {
    set result [library 0]
    list [dict get $result holds_all] [dict exists $result delay1_min_ps] $calls
} -result {1 0 6}

test search-2.2 {library cell failing below 50 ps} -body {
    set result [library 50]
    set d [dict get $result delay1_min_ps]
    list [dict get $result holds_all] [expr {$d >= 50 && $d - 50 < 1}] $calls
} -result {0 1 18}

test search-2.3 {library cell failing just past 0} -body {
    set d [dict get [library 0.5] delay1_min_ps]
    expr {$d >= 0.5 && $d - 0.5 < 1}
} -result 1

test search-2.4 {library cell holding just inside 1 ns} -body {
    set d [dict get [library 999.5] delay1_min_ps]
    expr {$d >= 999.5 && $d - 999.5 < 1}
} -result 1

test search-2.5 {library cell failing at 1 ns} -body {
    library 1000.5
} -returnCodes error -result {env: Y does not hold at the high end, d = 1000 ps}

# A cell that holds at 10 ps but fails at 30 ps is bisected above 30 ps.
proc gap {d} {
    dict create holds [expr {$d == 10 || $d >= 60}]
}
test search-2.6 {library cell that holds again only above its greatest failing point} -body {
    set d [dict get [env::library gap $env::grid 12 1.0] delay1_min_ps]
    expr {$d >= 60 && $d - 60 < 1}
} -result 1

test least-1.1 {lower d second} -body {
    env::least {{d_ps 30.0 holds 1} {d_ps 12.5 holds 1}}
} -result 12.5

test least-1.2 {lower d first} -body {
    env::least {{d_ps 12.5 holds 1} {d_ps 30.0 holds 1}}
} -result 12.5

test least-1.3 {a lower d that fails is passed over} -body {
    list [env::least {{d_ps 30.0 holds 1} {d_ps 12.5 holds 0}}] \
        [env::least {{d_ps 12.5 holds 0} {d_ps 30.0 holds 1}}]
} -result {30.0 30.0}

test least-1.4 {no run holds} -body {
    env::least {{d_ps 30.0 holds 0}}
} -returnCodes error -result {env: no run holds}

test least-1.5 {d that is not a number} -body {
    env::least {{d_ps 3O.0 holds 1}}
} -returnCodes error -result {env: d '3O.0' is not a number}

# MEASUREMENT
# The synthetic waves run at 1.2 V with Y's 50 % time at 2.1 ns and A falling
# 100 ps later: the second state is read at 3.67 ns and the run ends at 5.2 ns.
set plan [dict merge [env::plan 2.1e-9 100] {nets {}}]

proc judged {name} {
    set record [env::measure [input $name] $::plan]
    list [dict get $record holds] [dict get $record wrong] [dict get $record states] \
        [format %.1f [dict get $record dip_mv]]
}

test measure-1.1 {dip just under 10 % of VDD} -body {
    judged dip_under.txt
} -result {1 0 {1 1 1} 119.0}

test measure-1.2 {dip just over 10 % of VDD} -body {
    judged dip_over.txt
} -result {0 0 {1 1 1} 121.0}

test measure-1.10 {an overshoot that settles 10 mV under VDD} -body {
    judged overshoot.txt
} -result {1 0 {1 1 1} 10.0}

test measure-1.11 {held state just over 90 % of VDD} -body {
    judged held_over.txt
} -result {1 0 {1 1 1} 115.0}

test measure-1.12 {held state just under 90 % of VDD} -body {
    judged held_under.txt
} -result {0 1 {1 0 1} 125.0}

test measure-1.13 {end state just under 10 % of VDD} -body {
    judged end_under.txt
} -result {1 0 {1 1 1} 119.0}

test measure-1.14 {end state just over 10 % of VDD} -body {
    judged end_over.txt
} -result {1 1 {1 1 0} 119.0}

test measure-1.3 {Y high before B rises} -body {
    judged early.txt
} -result {1 1 {0 1 1} 0.0}

test measure-1.4 {Y falls after A} -body {
    judged fell.txt
} -result {0 1 {1 0 1} 1200.0}

test measure-1.5 {Y stays high after B falls} -body {
    judged stuck.txt
} -result {1 1 {1 1 0} 0.0}

test measure-1.6 {garbled value} -body {
    judged garbled.txt
} -returnCodes error -match glob -result {spice: *garbled.txt:11: y is '1.O8100000e+00', not a number}

test measure-1.7 {missing wave} -body {
    judged absent.txt
} -returnCodes error -match glob -result {bench: cannot read *absent.txt}

test measure-1.8 {wave that ends before the run} -body {
    judged short.txt
} -returnCodes error -match glob -result {env: *short.txt ends at 4.0000 ns, before 5.2000 ns}

test measure-1.9 {wave without VDD} -body {
    judged columns.txt
} -returnCodes error -match glob -result {env: *columns.txt has the columns 'time v(a) v(b) v(y)', not 'time v(a) v(b) v(y) v(vdd)'}

# Y rises from 2.05 ns to 2.15 ns and nby falls from 2.15 ns to 2.19 ns.
set edges_plan [dict merge $plan {nets nby}]
test delays-1.1 {delay2 and Y's slew of known edges} -body {
    set f [env::delays [input edges.txt] $edges_plan nby]
    list [format %.2f [dict get $f delay2_ps]] [format %.2f [dict get $f y_slew_ps]]
} -result {70.00 60.00}

test delays-1.2 {inner net that never falls} -body {
    env::delays [input edges_no_fall.txt] $edges_plan nby
} -returnCodes error -result {env: nby does not fall through 0.6000 V after 2.0000 ns}

test delays-1.3 {inner net that the run did not save} -body {
    env::delays [input dip_under.txt] $plan nby
} -returnCodes error -match glob -result {env: the run of *dip_under.txt did not save nby}

# RUN FOLDERS
proc folder {tag log wave plan} {
    set folder [file join $::scratch folders $tag]
    file mkdir $folder
    foreach {name source} [list ngspice.log $log wave.txt $wave] {
        file delete [file join $folder $name]
        if {$source ne ""} {
            file copy [input $source] [file join $folder $name]
        }
    }
    set channel [open [file join $folder run.dict] w]
    puts $channel $plan
    close $channel
    return $folder
}

test read-1.1 {a good run folder} -body {
    dict get [env::read [folder good log_good.txt dip_under.txt $plan]] holds
} -result 1

test read-1.2 {ngspice error in the log} -body {
    env::read [folder error log_error.txt dip_under.txt $plan]
} -returnCodes error -match glob -result {env: *ngspice.log:*: Error: no such vector v(xdut.nby)}

test read-1.3 {aborted transient} -body {
    env::read [folder aborted log_aborted.txt dip_under.txt $plan]
} -returnCodes error -match glob -result {env: *ngspice.log:*: tran simulation(s) aborted}

test read-1.4 {no log} -body {
    env::read [folder nolog "" dip_under.txt $plan]
} -returnCodes error -match glob -result {bench: cannot read *nolog/ngspice.log}

test read-1.5 {garbled plan} -body {
    env::read [folder plan log_good.txt dip_under.txt [bench::slurp [input plan_short.txt]]]
} -returnCodes error -match glob -result {env: *run.dict is no run plan}

test read-1.6 {reference run} -body {
    set timing [env::timing [folder reference log_good.txt fell.txt {d_ps {} end 4e-9 nets {}}]]
    list [format %.4f [expr {[dict get $timing t_y] * 1e9}]] [format %.2f [dict get $timing b_to_y_ps]]
} -result {2.1000 70.00}

test read-1.7 {reference run where Y never rises} -body {
    env::timing [folder flat log_good.txt flat.txt {d_ps {} end 4e-9 nets {}}]
} -returnCodes error -result {env: Y does not rise through 0.6000 V after 2.0000 ns}

# DECK
test deck-1.1 {A falls before it has risen} -body {
    env::plan 1.0e-9 -500
} -returnCodes error -result {env: with d = -500 ps, A would fall before it has risen}

test deck-1.2 {inner nets are saved} -body {
    set folder [file join $scratch deck]
    env::write $folder {{.temp 25} {.param vdd=1.2}} [input behavioural.spice] NAIVE_CEL 2.1e-9 100 nby
    list [lsearch -inline [split [bench::slurp [file join $folder deck.sp]] \n] wrdata*] \
        [dict get [env::plan_of $folder] nets]
} -result {{wrdata wave.txt v(a) v(b) v(y) v(vdd) v(xdut.nby)} nby}

cleanupTests
