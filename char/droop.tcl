set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {char/cells.tcl char/spice.tcl char/pool.tcl char/expose.tcl layout/copy.tcl sizing/bench.tcl} {
    source [file join $root $part]
}

namespace eval droop {
    variable root $::root
    variable cell DRAND2_DOM_X1
    variable name DRAND2_DOM_X1_CUT
    variable patch [file join $::root tests faults drand2_keeper_cut.patch]
    variable folder [file join $::root build crosscheck droop]

    variable level 0.1             ;# V, where the slope is read and DT is held
    variable span 0.01             ;# V either side of level for the slope
    variable frequency 1e6         ;# Hz of the AC run
    variable tolerance 0.20
    variable agreement 0.01        ;# own extraction against signoff's, uncut cell

    # The slope is read where DT passes level on its way up, from the times at
    # level - span and level + span.
    variable slope_bench {* droop_slope: the unkept DT of DRAND2_DOM_X1 rising under leakage
xdut a_t a_f b_t b_f en y_t y_f vdd vss DRAND2_DOM_X1
vdd vdd 0 {vdd}
vss vss 0 0
cyt y_t 0 5f
cyf y_f 0 5f

* TIMING
* Precharge until EN rises, A_T and B_T evaluate DT low, then return to null
* with EN still high.
.param ramp=60p
.param enable=1n
.param set=2n
.param release=4n
.param settle=10n
.param stop=100u
.csparam from={release+ramp+settle}
.csparam after={release+ramp}
.csparam stop={stop}
ven en 0 pwl(0 0 {enable} 0 {enable+ramp} {vdd})
va_t a_t 0 pwl(0 0 {set} 0 {set+ramp} {vdd} {release} {vdd} {release+ramp} 0)
vb_t b_t 0 pwl(0 0 {set} 0 {set+ramp} {vdd} {release} {vdd} {release+ramp} 0)
va_f a_f 0 0
vb_f b_f 0 0

.control
set num_threads=1
save v(xdut.dt) v(y_t)
tran 10n $&stop 0 10n
meas tran t_low when v(xdut.dt)=@low@ rise=1 td=$&after
meas tran t_high when v(xdut.dt)=@high@ rise=1 td=$&after
meas tran t_level when v(xdut.dt)=@level@ rise=1 td=$&after
meas tran begin find v(xdut.dt) at=$&from
let target = begin + 0.1
meas tran t_rise when v(xdut.dt)=$&target rise=1 td=$&from
let slope_mv_us = (@high@ - @low@) / (t_high - t_low) * 1e-3

* The falling inputs draw charge out of the floating DT, which starts well
* below ground, so rise_us is mostly its recovery. reach_us runs to level.
let rise_us = (t_rise - from) * 1e6
let reach_us = (t_level - from) * 1e6
let start_mv = begin * 1000
echo "slope_mv_us = $&slope_mv_us"
echo "rise_us = $&rise_us"
echo "reach_us = $&reach_us"
echo "start_mv = $&start_mv"
.endc
.end
}

    # The copy with DT as a port, held at level in the released state
    variable hold_bench {* droop_hold: leakage and capacitance of DRAND2_DOM_X1's DT held at @level@ V
xdut a_t a_f b_t b_f en y_t y_f vdd vss dt DRAND2_DOM_X1
vdd vdd 0 {vdd}
vss vss 0 0
cyt y_t 0 5f
cyf y_f 0 5f
ven en 0 {vdd}
va_t a_t 0 0
vb_t b_t 0 0
va_f a_f 0 0
vb_f b_f 0 0
vdt dt 0 dc @level@ ac 1

* With EN high and its inputs null the false rail holds either state. The
* transient leaves it precharged, so the operating point is steered there.
.nodeset v(y_f)=0

.control
set num_threads=1
op
let leak_pa = i(vdt) * 1e12
let yt_v = v(y_t)
echo "leak_pa = $&leak_pa"
echo "yt_v = $&yt_v"
ac lin 1 @frequency@ @frequency@
let cap_ff = -imag(i(vdt)) / (2 * pi * @frequency@) * 1e15
echo "cap_ff = $&cap_ff"
.endc
.end
}

    variable slope_keys {slope_mv_us rise_us reach_us start_mv}
    variable hold_keys {leak_pa yt_v cap_ff}
}

proc droop::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# STEP 1: the cell's script, copied and patched, never the real one
proc droop::copy {here} {
    variable root
    variable cell
    variable patch
    set script [file join $here source cells $cell $cell.tcl]
    file mkdir [file dirname $script]
    file copy -force [file join $root cells $cell $cell.tcl] $script
    if {[catch {exec patch -p1 --batch --forward -d [file join $here source] \
            -i $patch > [file join $here patch.log] 2>@1}]} {
        error "droop: $patch does not apply to a copy of $cell.tcl, see [file join $here patch.log]"
    }
    return $script
}

# STEP 2: the copy drawn under its own name into its own folder
proc droop::draw {here script} {
    variable root
    variable cell
    variable name
    set schematic [file join $root build schematic $cell.spice]
    set text [bench::slurp $schematic]
    if {![regsub -line "^\\.subckt $cell " $text ".subckt $name " text]} {
        error "droop: $schematic has no subcircuit $cell"
    }
    file mkdir [file join $here schematic]
    write [file join $here schematic $name.spice] $text

    set count [copy::draw $root $here $script $cell $name]
    if {$count != 0} {
        error "droop: $name has $count errors in Magic's DRC pre-check, see $log"
    }
    return [file join $here gds $name.gds]
}

# STEP 3: extraction
# signoff extract writes no netlist for a cell that fails its match, and the
# cut makes the copy fail it. Magic therefore extracts the GDS here with the
# commands that signoff runs, and tidy gives the result the form of signoff's
# netlists. main checks the two against each other on the uncut cell.
proc droop::extract {here gds cell schematic} {
    set folder [file join $here extract_$cell]
    file delete -force $folder
    file mkdir $folder
    set script [write [file join $folder extract.tcl] [join [list \
        "crashbackups stop" "drc off" "gds read [list [file normalize $gds]]" "load $cell" \
        "select top cell" "expand" "extract do local" "ext2spice lvs" \
        "ext2spice hierarchy off" "ext2spice subcircuit top on" "ext2spice cthresh 0" \
        "extract no resistance" "extract do aliases" "extract all" \
        "ext2spice -o raw.spice" "quit -noprompt" ""] \n]]
    copy::magic $folder $script [file join $folder magic.log]
    set raw [file join $folder raw.spice]
    if {![file readable $raw]} {
        error "droop: Magic did not extract $cell, see [file join $folder magic.log]"
    }
    tidy $raw $schematic $cell [file join $here $cell.spice]
}

# Ports in the schematic's order, every PMOS bulk on VDD and every NMOS bulk on
# VSS (what TAP does in signoff's match), zero and shorted capacitors dropped,
# and pre_layout=0 on every device, as in signoff's netlists.
proc droop::tidy {raw schematic cell out} {
    set ports {}
    foreach entry [lindex [expose::lines $schematic] 1] {
        set words [expose::words [lindex $entry 1]]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $cell]} {
            set ports [lrange $words 2 end]
        }
    }
    if {[llength $ports] == 0} {
        error "droop: $schematic has no ports of $cell"
    }

    set devices {}
    set capacitors {}
    set bulks {sg13_lv_pmos {} sg13_lv_nmos {}}
    foreach entry [lindex [expose::lines $raw] 1] {
        set text [lindex $entry 1]
        regsub {\s\$.*$} $text {} text
        set words [expose::words $text]
        set first [string tolower [string index [lindex $words 0] 0]]
        if {$first eq "x"} {
            set model [lindex $words 5]
            if {![dict exists $bulks $model]} {
                error "droop: $raw has a device of model '$model': [string trim $text]"
            }
            dict lappend bulks $model [lindex $words 4]
            lappend devices $words
        } elseif {$first eq "c"} {
            if {[llength $words] != 4} {
                error "droop: $raw has a garbled capacitor: [string trim $text]"
            }
            lappend capacitors $words
        } elseif {$first ni {"" * .}} {
            error "droop: $raw has a line that is no device or capacitor: [string trim $text]"
        }
    }
    if {[llength $devices] == 0} {
        error "droop: $raw has no devices"
    }

    # BULKS
    set pmos [lsort -unique [dict get $bulks sg13_lv_pmos]]
    set nmos [lsort -unique [dict get $bulks sg13_lv_nmos]]
    if {[llength $pmos] > 1 || [llength $nmos] > 1} {
        error "droop: the devices of $raw sit on more than one bulk of a kind: PMOS $pmos, NMOS $nmos"
    }
    if {[llength $pmos] == 1 && $pmos eq $nmos} {
        error "droop: PMOS and NMOS devices of $raw share the bulk $pmos"
    }
    set rename {}
    foreach net [list $pmos $nmos] rail {VDD VSS} {
        if {$net ne "" && $net ne $rail} {
            dict set rename $net $rail
        }
    }

    set lines [list "* $cell, extracted by Magic from its GDS" ".subckt $cell $ports"]
    set seen {}
    foreach words $devices {
        set nets [lmap net [lrange $words 1 4] {alias $rename $net}]
        lappend seen {*}$nets
        lappend lines [join [concat [lindex $words 0] $nets [lrange $words 5 end] pre_layout=0]]
    }
    foreach words $capacitors {
        lassign $words element a b value
        set a [alias $rename $a]
        set b [alias $rename $b]
        set farads [farads $raw $value]
        if {$farads == 0 || $a eq $b} {
            continue
        }
        lappend lines "$element $a $b $value"
    }
    lappend lines ".ends $cell"
    set seen [lmap net $seen {string tolower $net}]
    foreach port $ports {
        if {[string tolower $port] ni $seen} {
            error "droop: port $port of $cell reaches no device in $raw"
        }
    }
    write $out [join $lines \n]\n
}

proc droop::alias {rename net} {
    if {[dict exists $rename $net]} {
        return [dict get $rename $net]
    }
    return $net
}

proc droop::farads {path value} {
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9}
    set number $value
    set factor 1.0
    if {[dict exists $scale [string tolower [string index $value end]]]} {
        set number [string range $value 0 end-1]
        set factor [dict get $scale [string tolower [string index $value end]]]
    }
    if {![string is double -strict $number]} {
        error "droop: $path has a capacitance '$value'"
    }
    expr {$number * $factor}
}

# NETLIST FIGURES
# Devices, and the capacitors on one net summed, of a flat netlist
proc droop::census {path net} {
    set devices 0
    set sum 0.0
    foreach entry [lindex [expose::lines $path] 1] {
        set words [expose::words [lindex $entry 1]]
        switch -glob -nocase -- [lindex $words 0] {
            x* { incr devices }
            c* {
                if {[string equal -nocase [lindex $words 1] $net]
                        || [string equal -nocase [lindex $words 2] $net]} {
                    set sum [expr {$sum + [farads $path [lindex $words 3]]}]
                }
            }
        }
    }
    list $devices $sum
}

# The drain and source nets of the NMOS devices whose gate is on gate
proc droop::keeper {path gate} {
    set found {}
    foreach entry [lindex [expose::lines $path] 1] {
        set words [expose::words [lindex $entry 1]]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words 5] eq "sg13_lv_nmos"
                && [string equal -nocase [lindex $words 2] $gate]} {
            lappend found [string tolower [list [lindex $words 1] [lindex $words 3]]]
        }
    }
    if {[llength $found] != 1} {
        error "droop: $path has [llength $found] NMOS devices gated by $gate, not one"
    }
    lindex $found 0
}

# STEP 4: the two decks of one corner, on a netlist and its copy with DT as a
# port
proc droop::decks {here netlist exposed name corner} {
    variable cell
    variable slope_bench
    variable hold_bench
    variable level
    variable span
    variable frequency
    set low [format %.4g [expr {$level - $span}]]
    set high [format %.4g [expr {$level + $span}]]
    set benches [file join $here benches]
    file mkdir $benches
    set slope [write [file join $benches slope.sp] \
        [string map [list @low@ $low @high@ $high @level@ $level] $slope_bench]]
    set hold [write [file join $benches hold.sp] \
        [string map [list @level@ $level @frequency@ $frequency] $hold_bench]]
    set runs {}
    foreach kind {slope hold} bench [list $slope $hold] path [list $netlist $exposed] {
        set run [file join $here $corner $kind]
        file delete -force $run
        bench::write $run $bench $path $cell $name $corner
        pool::spiceinit $run
        lappend runs $run
    }
    return $runs
}

# STEP 5: figures of one corner, from the logs of its two runs
proc droop::measure {slope_log hold_log vdd} {
    variable slope_keys
    variable hold_keys
    set figures [dict merge [bench::figures $slope_log $slope_keys] [bench::figures $hold_log $hold_keys]]
    if {[dict get $figures yt_v] < $vdd / 2.0} {
        error [format "droop: Y_T is at %.3f V in the held state of %s, not high" \
            [dict get $figures yt_v] $hold_log]
    }
    return $figures
}

# The slope against I_leak/C. pA/fF is mV/us. A node that does not rise, or
# a current out of it, fails whatever the ratio.
proc droop::judge {slope leak cap tolerance} {
    foreach value [list $slope $leak $cap] {
        if {![string is double -strict $value]} {
            error "droop: '$value' is not a number"
        }
    }
    if {$cap <= 0} {
        error "droop: a capacitance of $cap fF"
    }
    set expected [expr {$leak / $cap}]
    if {$expected == 0} {
        error "droop: no leakage into DT"
    }
    set error [expr {abs($slope - $expected) / abs($expected)}]
    list [expr {$slope > 0 && $expected > 0 && $error <= $tolerance}] $expected $error
}

proc droop::compare {corner figures wire} {
    variable tolerance
    variable level
    lassign [judge [dict get $figures slope_mv_us] [dict get $figures leak_pa] \
        [dict get $figures cap_ff] $tolerance] ok expected error
    puts [format "droop: %s: slope %.3f mV/us at %.2f V; I_leak %.2f pA, C %.3f fF (wires %.3f fF,\
        %.0f %%), I_leak/C %.3f mV/us; %.1f %% apart (at most %.0f %%): %s" \
        $corner [dict get $figures slope_mv_us] $level [dict get $figures leak_pa] \
        [dict get $figures cap_ff] $wire [expr {100.0 * $wire / [dict get $figures cap_ff]}] \
        $expected [expr {100.0 * $error}] [expr {100.0 * $tolerance}] [expr {$ok ? "pass" : "FAIL"}]]
    puts [format "droop: %s: from 10 ns after the release edge, DT rises 100 mV from %.1f mV\
        in %.3f us and reaches %.2f V after %.3f us" $corner [dict get $figures start_mv] \
        [dict get $figures rise_us] $level [dict get $figures reach_us]]
    return $ok
}

proc droop::main {} {
    variable root
    variable cell
    variable name
    variable patch
    variable folder
    variable agreement
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(PDK) ihp-sg13g2
    set begin [clock seconds]
    file delete -force $folder
    file mkdir $folder

    set script [copy $folder]
    set gds [draw $folder $script]
    set netlist [extract $folder $gds $name [file join $folder schematic $name.spice]]
    set nets [keeper $netlist Y_T]
    if {"dt" in $nets} {
        error "droop: the keeper NMOS of $name still reaches DT; the patch cut nothing"
    }
    puts "droop: $name drawn from [file tail $patch], clean in Magic's DRC pre-check; its keeper\
        NMOS joins [join $nets " and "], not DT"

    # The same extraction of the real cell must agree with signoff's netlist.
    set own [extract [file join $folder uncut] [file join $root build gds $cell.gds] $cell \
        [file join $root build schematic $cell.spice]]
    if {"dt" ni [keeper $own Y_T]} {
        error "droop: the uncut $cell has no keeper NMOS on DT"
    }
    lassign [census $own DT] own_devices own_dt
    lassign [census [file join $root build extracted $cell.spice] DT] devices dt
    puts [format "droop: uncut %s: %d devices and %.4f fF on DT here, %d and %.4f fF from signoff extract" \
        $cell $own_devices [expr {$own_dt * 1e15}] $devices [expr {$dt * 1e15}]]
    if {$own_devices != $devices || $dt <= 0 || abs($own_dt - $dt) > $agreement * $dt} {
        error "droop: the extraction here differs from signoff's on the uncut $cell"
    }
    lassign [census $netlist DT] - wire
    set wire [expr {$wire * 1e15}]

    set exposed [expose::ports $netlist $name {DT} [file join $folder ${name}_dt.spice]]
    set runs {}
    foreach corner [dict keys $::cells::corners] {
        lappend runs {*}[decks $folder $netlist $exposed $name $corner]
    }
    set failures [pool::run $runs [pool::cores]]
    if {[llength $failures] > 0} {
        error "droop: ngspice failed: $failures"
    }

    set ok 1
    foreach corner [dict keys $::cells::corners] {
        set figures [measure [file join $folder $corner slope ngspice.log] \
            [file join $folder $corner hold ngspice.log] [cells::corner $corner vdd]]
        if {![compare $corner $figures $wire]} {
            set ok 0
        }
    }
    puts [format "droop: %s in %d s" [expr {$ok ? "pass" : "FAIL"}] [expr {[clock seconds] - $begin}]]
    return $ok
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {droop::main} ok]} {
        puts stderr $ok
        exit 1
    }
    exit [expr {!$ok}]
}
