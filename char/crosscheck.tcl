set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {cells spice liberty} {
    source [file join $root char $part.tcl]
}

# INV_X1 is driven through one whole cycle of A into 5 fF. The energy drawn
# from VDD must equal the load's C*VDD^2 plus the rise and fall internal
# energies of the typical Liberty, read at that load between index points.
namespace eval crosscheck {
    variable cell INV_X1
    variable corner typ_1p20V_25C
    variable slew 0.05
    variable load 0.005
    variable tolerance 0.10

    proc deck {path netlist} {
        variable cell
        variable corner
        variable slew
        variable load
        set vdd [cells::corner $corner vdd]
        set ramp [expr {$slew / 0.6}]
        set lines [list "* $cell energy of one cycle into [expr {$load * 1000}] fF" \
            ".lib cornerMOSlv.lib mos_[cells::corner $corner process]" \
            ".include $netlist" \
            ".temp [cells::corner $corner temp]" \
            "vdd vdd 0 $vdd" "vss vss 0 0" \
            "va a 0 pwl(0 0 1n 0 [expr {1 + $ramp}]n $vdd 6n $vdd [expr {6 + $ramp}]n 0)" \
            "xdut a y vdd vss $cell" \
            "cload y 0 ${load}p" \
            ".control" "set num_threads=1" "tran 1p 11n" \
            "meas tran qdd integ i(vdd) from=0.5n to=11n" \
            "meas tran ileak avg i(vdd) from=0.5n to=1n" \
            "echo \"@point cycle $slew $load qdd=\$&qdd ileak=\$&ileak\"" \
            "quit" ".endc" ".end"]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
    }

    proc run {folder} {
        variable cell
        file delete -force $folder
        file mkdir $folder
        set netlist [file join $::root build extracted $cell.spice]
        if {![file readable $netlist]} {
            error "crosscheck: no extracted netlist $netlist"
        }
        deck [file join $folder deck.sp] $netlist
        file link -symbolic [file join $folder .spiceinit] \
            [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
        set here [pwd]
        cd $folder
        set failed [catch {exec ngspice -b deck.sp > ngspice.log 2>@1} message]
        cd $here
        if {$failed} {
            error "crosscheck: ngspice failed: $message"
        }
        lindex [spice::points [spice::read [file join $folder ngspice.log]] cycle 1 {qdd ileak}] 0
    }

    # Linear in load between the two index points round it.
    proc internal {library} {
        variable cell
        variable slew
        variable load
        set pin [liberty::child [liberty::child [liberty::parse $library] cell $cell] pin Y]
        set power [lindex [liberty::children $pin internal_power] 0]
        set loads $::cells::loads
        set upper [lsearch -bisect -real $loads $load]
        if {$upper < 0 || $upper >= [llength $loads] - 1} {
            error "crosscheck: load $load lies outside the index"
        }
        set low [lindex $loads $upper]
        set high [lindex $loads $upper+1]
        set share [expr {($load - $low) / ($high - $low)}]
        if {[llength [dict get $power groups]] != 2} {
            error "crosscheck: $cell needs rise_power and fall_power"
        }
        set total 0.0
        foreach table [dict get $power groups] {
            set a [liberty::lookup $table $slew $low]
            set b [liberty::lookup $table $slew $high]
            set total [expr {$total + $a + $share * ($b - $a)}]
        }
        expr {$total * 1e-12}
    }

    proc judge {measured expected tolerance} {
        if {$expected <= 0 || $measured <= 0} {
            error "crosscheck: energies must be positive, got $measured and $expected"
        }
        set error [expr {abs($measured - $expected) / $expected}]
        list [expr {$error <= $tolerance}] $error
    }

    proc main {library} {
        variable corner
        variable load
        variable tolerance
        set vdd [cells::corner $corner vdd]
        set point [run [file join $::root build crosscheck INV_X1]]
        set window 10.5e-9
        set measured [expr {$vdd * (-[dict get $point qdd] + [dict get $point ileak] * $window)}]
        set switching [expr {$load * 1e-12 * $vdd * $vdd}]
        set expected [expr {$switching + [internal $library]}]
        lassign [judge $measured $expected $tolerance] good error
        puts [format "crosscheck: INV_X1 cycle into %.0f fF: ngspice %.3f fJ, C*VDD^2 %.3f fJ plus\
            Liberty internal %.3f fJ = %.3f fJ, %.1f %% apart (at most %.0f %%)" \
            [expr {$load * 1000}] [expr {$measured * 1e15}] [expr {$switching * 1e15}] \
            [expr {($expected - $switching) * 1e15}] [expr {$expected * 1e15}] \
            [expr {$error * 100}] [expr {$tolerance * 100}]]
        return $good
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh char/crosscheck.tcl LIBERTY"
        exit 1
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(PDK) ihp-sg13g2
    if {[catch {crosscheck::main [lindex $argv 0]} good]} {
        puts stderr $good
        exit 1
    }
    exit [expr {$good ? 0 : 1}]
}
