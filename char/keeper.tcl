set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {char/cells char/spice char/pool char/expose sizing/bench} {
    source [file join $root $part.tcl]
}

namespace eval keeper {
    variable root $::root
    variable build [file join $::root build char keeper]
    variable step 0.001     ;# transfer sweep step (V)

    # CELLS
    proc names {} {
        lmap cell [cells::names] {
            expr {[cells::get $cell precharge] eq "" ? [continue] : $cell}
        }
    }

    # The clock pin and the level at which the cell evaluates
    proc clock {cell} {
        set precharge [cells::get $cell precharge]
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $precharge - bar pin]} {
            error "keeper: cannot read the precharge condition '$precharge' of $cell"
        }
        list $pin [expr {$bar eq "!"}]
    }

    # Each output Y_x is a rail with its dynamic node Dx. The key tags the
    # rail's nets and figures in the deck.
    proc rails {cell} {
        set rails {}
        foreach output [cells::outputs $cell] {
            if {![regexp {^Y_([A-Za-z0-9]+)$} $output - suffix]} {
                error "keeper: the output $output of $cell names no dynamic node"
            }
            dict set rails $output [dict create node D$suffix key [string tolower $suffix]]
        }
        return $rails
    }

    proc nodes {cell} {
        lmap {output rail} [rails $cell] {dict get $rail node}
    }

    # PULL-DOWN BRANCHES
    # A rail's function is expanded into a sum of products. Each product is one
    # branch, given by its data inputs with the clock's foot left out.
    proc branches {cell output} {
        lassign [clock $cell] clock
        set function [cells::function $cell $output]
        set branches {}
        foreach term [expand $function] {
            if {$clock ni $term} {
                error "keeper: a branch of $output in $cell has no $clock foot ($function)"
            }
            set inputs [lsearch -all -inline -not -exact $term $clock]
            if {[llength $inputs] == 0} {
                error "keeper: a branch of $output in $cell has no data input ($function)"
            }
            lappend branches $inputs
        }
        return $branches
    }

    proc expand {function} {
        variable tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $function]
        variable at 0
        variable text $function
        set terms [sum]
        if {$at != [llength $tokens]} {
            error "keeper: cannot read '$function' as a sum of products of pins"
        }
        return $terms
    }

    proc sum {} {
        variable tokens
        variable at
        set terms [product]
        while {[lindex $tokens $at] eq "|"} {
            incr at
            lappend terms {*}[product]
        }
        return $terms
    }

    proc product {} {
        variable tokens
        variable at
        set terms [factor]
        while {[lindex $tokens $at] eq "&"} {
            incr at
            set right [factor]
            set terms [concat {*}[lmap left $terms {
                lmap other $right {concat $left $other}
            }]]
        }
        return $terms
    }

    proc factor {} {
        variable tokens
        variable at
        variable text
        set token [lindex $tokens $at]
        incr at
        if {$token eq "("} {
            set terms [sum]
            if {[lindex $tokens $at] ne ")"} {
                error "keeper: cannot read '$text' as a sum of products of pins"
            }
            incr at
            return $terms
        }
        if {![regexp {^[A-Za-z_]} $token]} {
            error "keeper: cannot read '$text' as a sum of products of pins"
        }
        list [list $token]
    }

    # DECKS
    # One deck per corner. The transfer instance has both nodes on the swept
    # source and its outputs free, and gives VM of each rail. The hold instance
    # has every node held at its VM and every output forced, so each operating
    # point is a plain DC solution with no keeper loop to settle.
    proc deck {path cell corner netlist} {
        variable step
        set vdd [cells::corner $corner vdd]
        lassign [clock $cell] clock evaluate
        set rails [rails $cell]
        set inputs [cells::get $cell inputs]

        set lines [list "* keeper: $cell at $corner" \
            ".lib cornerMOSlv.lib mos_[cells::corner $corner process]" \
            ".temp [cells::corner $corner temp]" \
            ".param vdd=$vdd" \
            ".include [file normalize $netlist]"]
        set params [list l_out=0]
        foreach pin $inputs {
            lappend params "l_[string tolower $pin]=[expr {$pin eq $clock ? $evaluate : 0}]"
        }
        foreach {output rail} $rails {
            lappend params "hold_[dict get $rail key]=[expr {$vdd / 2.0}]"
        }
        lappend lines ".param [join $params]" "vdd vdd 0 {vdd}" "vss vss 0 0" "vsweep sweep 0 0"

        set nodes {}
        foreach {output rail} $rails {
            dict set nodes [dict get $rail node] [dict get $rail key]
        }
        set transfer {}
        set hold {}
        foreach port [concat [cells::get $cell ports] [dict keys $nodes]] {
            set name [string tolower $port]
            if {$port in {VDD VSS}} {
                lappend transfer $name
                lappend hold $name
            } elseif {$port in $inputs} {
                lappend transfer [expr {$port eq $clock && $evaluate ? "vdd" : "vss"}]
                lappend hold $name
            } elseif {[dict exists $rails $port]} {
                lappend transfer free_[dict get $rails $port key]
                lappend hold out_[dict get $rails $port key]
            } elseif {[dict exists $nodes $port]} {
                lappend transfer sweep
                lappend hold node_[dict get $nodes $port]
            } else {
                error "keeper: cannot connect the port $port of $cell"
            }
        }
        lappend lines "xtransfer [join $transfer] $cell"
        foreach pin $inputs {
            set name [string tolower $pin]
            lappend lines "v$name $name 0 {l_$name*vdd}"
        }
        foreach {output rail} $rails {
            set key [dict get $rail key]
            lappend lines "vout_$key out_$key 0 {l_out*vdd}" "vnode_$key node_$key 0 {hold_$key}"
        }
        lappend lines "xhold [join $hold] $cell"

        # VM
        lappend lines ".control" "set num_threads=1" "dc vsweep 0 $vdd $step"
        foreach {output rail} $rails {
            set key [dict get $rail key]
            lappend lines "meas dc cross_$key when v(free_$key)=v(sweep)" \
                "echo \"vm_$key = \$&cross_$key\"" "set hold_$key = \"\$&cross_$key\""
        }
        lappend lines "destroy all"
        foreach {output rail} $rails {
            set key [dict get $rail key]
            lappend lines "alterparam hold_$key=\$hold_$key"
        }

        # CURRENTS
        set everything [lmap {output rail} $rails {dict get $rail key}]
        lappend lines {*}[point $cell {} 0 $evaluate null $everything]
        foreach {output rail} $rails {
            set index 0
            foreach branch [branches $cell $output] {
                lappend lines {*}[point $cell $branch 0 $evaluate branch$index \
                    [list [dict get $rail key]]]
                incr index
            }
        }
        lappend lines {*}[point $cell {} 1 $evaluate keepn $everything] \
            {*}[point $cell {} 1 [expr {!$evaluate}] pre $everything] \
            "quit" ".endc" ".end"

        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
    }

    # One operating point: the inputs in high raised, the others low, the
    # outputs forced to out and the clock at clock. Prints the node currents of
    # the rails in keys as i_TAG_KEY.
    proc point {cell high out level tag keys} {
        lassign [clock $cell] clock
        set lines [list "alterparam l_out=$out"]
        foreach pin [cells::get $cell inputs] {
            set value [expr {$pin eq $clock ? $level : ($pin in $high ? 1 : 0)}]
            lappend lines "alterparam l_[string tolower $pin]=$value"
        }
        lappend lines "reset" "op"
        foreach key $keys {
            lappend lines "echo \"i_${tag}_$key = \$&vnode_$key#branch\""
        }
        lappend lines "destroy all"
    }

    # FIGURES
    proc keys {cell} {
        set keys {}
        foreach {output rail} [rails $cell] {
            set key [dict get $rail key]
            lappend keys vm_$key i_null_$key i_keepn_$key i_pre_$key
            for {set index 0} {$index < [llength [branches $cell $output]]} {incr index} {
                lappend keys i_branch${index}_$key
            }
        }
        return $keys
    }

    # A node source's current is positive into the source, so the keeper PMOS
    # gives a positive current with the inputs null and each branch lowers it by
    # its own current. With the output high the keeper NMOS gives a negative
    # current, and the precharge PMOS raises it when the clock turns.
    proc read {path cell} {
        set figures [bench::figures $path [keys $cell]]
        set result {}
        foreach {output rail} [rails $cell] {
            set key [dict get $rail key]
            set null [dict get $figures i_null_$key]
            set keepn [dict get $figures i_keepn_$key]
            set keeperp $null
            set keepern [expr {-$keepn}]
            if {$keeperp <= 0} {
                error "keeper: $path gives no keeper PMOS current on $output ($keeperp A)"
            }
            if {$keepern <= 0} {
                error "keeper: $path gives no keeper NMOS current on $output ($keepern A)"
            }
            set precharge [expr {[dict get $figures i_pre_$key] - $keepn}]

            set currents {}
            set index 0
            foreach branch [branches $cell $output] {
                lappend currents [join $branch &] \
                    [expr {$null - [dict get $figures i_branch${index}_$key]}]
                incr index
            }
            lassign [weakest $currents] branch evaluation
            dict set result $output [dict create \
                node [dict get $rail node] \
                vm_mv [expr {[dict get $figures vm_$key] * 1e3}] \
                weakest $branch \
                eval_ua [expr {$evaluation * 1e6}] \
                keeperp_ua [expr {$keeperp * 1e6}] \
                precharge_ua [expr {$precharge * 1e6}] \
                keepern_ua [expr {$keepern * 1e6}] \
                eval_ratio [expr {$evaluation / $keeperp}] \
                precharge_ratio [expr {$precharge / $keepern}] \
                branches [dict map {name current} $currents {expr {$current * 1e6}}]]
        }
        return $result
    }

    # The branch with the least current, the first one on a tie
    proc weakest {currents} {
        set found {}
        foreach {branch current} $currents {
            if {$found eq "" || $current < [lindex $found 1]} {
                set found [list $branch $current]
            }
        }
        if {$found eq ""} {
            error "keeper: no branch to compare"
        }
        return $found
    }

    # RUNS
    # Writes and runs the deck of every corner in its own folder under folder,
    # and returns the figures by corner.
    proc measure {cell netlist folder} {
        set runs {}
        foreach corner [dict keys $::cells::corners] {
            set run [file join $folder $corner]
            file delete -force $run
            file mkdir $run
            deck [file join $run deck.sp] $cell $corner $netlist
            pool::spiceinit $run
            lappend runs $run
        }
        pool::all $runs "keeper: $cell"
        set result {}
        foreach corner [dict keys $::cells::corners] {
            dict set result $corner [read [file join $folder $corner ngspice.log] $cell]
        }
        return $result
    }

    proc save {path data} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel $data
        close $channel
    }

    proc main {names} {
        variable build
        variable root
        if {![info exists ::env(PDK_ROOT)]} {
            set ::env(PDK_ROOT) /opt/pdk
        }
        foreach cell $names {
            if {[cells::get $cell precharge] eq ""} {
                error "keeper: $cell is not a domino cell"
            }
            file delete [file join $build $cell.dict]
            set folder [file join $build $cell]
            file delete -force $folder
            file mkdir $folder
            set netlist [file join $folder $cell.spice]
            expose::ports [file join $root build extracted $cell.spice] $cell [nodes $cell] $netlist
            set result [measure $cell $netlist $folder]
            dict for {corner rails} $result {
                dict for {output figures} $rails {
                    puts [format "keeper: %s %s %s VM %.1f mV, %s %.2f, precharge %.2f" \
                        $cell $corner $output [dict get $figures vm_mv] \
                        [dict get $figures weakest] [dict get $figures eval_ratio] \
                        [dict get $figures precharge_ratio]]
                }
            }
            save [file join $build $cell.dict] $result
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set names $argv
    if {[lindex $names 0] eq "-build"} {
        set keeper::build [file normalize [lindex $names 1]]
        set names [lrange $names 2 end]
    }
    if {[llength $names] == 0} {
        set names [keeper::names]
    }
    if {[catch {keeper::main $names} message]} {
        puts stderr $message
        exit 1
    }
}
