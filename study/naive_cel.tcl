set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {benches/env.tcl sizing/record.tcl char/liberty.tcl} {
    source [file join $root $part]
}
package require json

# The study reruns the environment bench over a fixed grid of d on the
# netlists and headers of the last signoff runs, so that its curves and the
# signoff figures come from the same models and extraction.
namespace eval study {
    variable forms {
        NAIVE_CEL   {config naive_cel bench naive_env corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}}
        CEL2_MAJ_X1 {config birch bench cel2_maj_env corners {typ_1p20V_25C}}
        CEL2_SS_X1  {config birch bench cel2_ss_env corners {typ_1p20V_25C}}
    }
    variable typical typ_1p20V_25C
    variable step 5                     ;# ps between points of the sweep
    variable margin 30                  ;# ps of the sweep past the greatest delay1_min
    variable kit_cells {sg13g2_nand2_1 sg13g2_nand2_1 sg13g2_nand2_1 sg13g2_nand3_1}
    variable python /usr/bin/python3    ;# Debian's, which has matplotlib
    variable signoff [file join $::root build signoff]
}

# INPUTS
proc study::folder {name corner} {
    variable forms
    variable signoff
    set form [dict get $forms $name]
    set folder [file join $signoff [dict get $form config] spec \
        [dict get $form bench] $corner]
    foreach file {header.spice cells.spice} {
        if {![file readable [file join $folder $file]]} {
            error "study: no $file of the signoff run in $folder"
        }
    }
    return $folder
}

proc study::header {folder} {
    list ".include [file join $folder header.spice]"
}

proc study::value {config row corner} {
    variable signoff
    record::value [file join $signoff $config spec values.csv] $row $corner
}

proc study::figure {config name} {
    variable signoff
    set path [file join $signoff $config report.json]
    if {![file readable $path]} {
        error "study: no $path"
    }
    set channel [open $path]
    set report [json::json2dict [read $channel]]
    close $channel
    if {![dict exists $report figures $name]} {
        error "study: $path has no figure $name"
    }
    dict get $report figures $name
}

proc study::kit_area {} {
    variable kit_cells
    variable typical
    set library [liberty::parse [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_$typical.lib]]
    set area 0.0
    foreach cell $kit_cells {
        set area [expr {$area + [liberty::attribute [liberty::child $library cell $cell] area]}]
    }
    return $area
}

# RUNS
# Every form and corner gets a reference run first, then the sweep of d and
# one handshake at the typical corner.
proc study::references {scratch} {
    variable forms
    set folders {}
    dict for {name form} $forms {
        foreach corner [dict get $form corners] {
            set source [folder $name $corner]
            set run [file join $scratch $name $corner reference]
            env::write $run [header $source] [file join $source cells.spice] $name {} {}
            lappend folders $run
        }
    }
    pool::all $folders study
}

# From the naive form's least B-to-y delay, which no corner may go under, to
# well past its greatest delay1_min, on whole steps
proc study::grid {} {
    variable forms
    variable step
    variable margin
    set corners [dict get $forms NAIVE_CEL corners]
    set from [expr {-$step * int(floor([tcl::mathfunc::min {*}[lmap corner $corners {
        value naive_cel naive_b_to_y $corner}]] / $step))}]
    set to [expr {$step * int(ceil(max(60.0, [tcl::mathfunc::max {*}[lmap corner $corners {
        value naive_cel naive_delay1_min $corner}]] + $margin) / $step))}]
    set points {}
    for {set d $from} {$d <= $to} {incr d $step} {
        lappend points $d
    }
    return $points
}

proc study::sweep {scratch} {
    variable forms
    variable typical
    set folders {}
    set runs {}
    dict for {name form} $forms {
        foreach corner [dict get $form corners] {
            set source [folder $name $corner]
            set t_y [dict get [env::timing [file join $scratch $name $corner reference]] t_y]
            foreach d [grid] {
                set run [file join $scratch $name $corner [format d%+04d $d]]
                env::write $run [header $source] [file join $source cells.spice] $name $t_y $d
                lappend folders $run
                lappend runs [list $name $corner $run]
            }
        }
        set run [file join $scratch $name handshake]
        set source [folder $name $typical]
        bench::deck $run [file join $::root benches cel2_handshake.sp] CEL2_SS_X1 $name \
            "$name at $typical" [concat [header $source] [list ".include [file join $source cells.spice]"]]
        pool::spiceinit $run
        lappend folders $run
    }
    pool::all $folders study
    return $runs
}

# RESULTS
proc study::records {runs} {
    set rows {}
    foreach run $runs {
        lassign $run name corner folder
        set record [env::read $folder]
        lappend rows [list $name $corner [dict get $record d_ps] \
            [format %.2f [dict get $record dip_mv]] [dict get $record holds] [dict get $record vdd]]
    }
    return $rows
}

# The greatest d of the sweep that fails and the least that holds, for one
# form and corner
proc study::bracket {rows name corner} {
    set failing {}
    set holding {}
    foreach row $rows {
        lassign $row form where d - holds
        if {$form ne $name || $where ne $corner} {
            continue
        }
        if {$holds} {
            if {$holding eq "" || $d < $holding} {
                set holding $d
            }
        } elseif {$failing eq "" || $d > $failing} {
            set failing $d
        }
    }
    list $failing $holding
}

# The sweep is a second run of the same bench, so its bracket should hold
# signoff's delay1_min to within the bisection's resolution. The study is
# compared, not gated, so a disagreement is printed and written on the page.
proc study::agree {rows name corner least} {
    lassign [bracket $rows $name $corner] failing holding
    if {$failing ne "" && $holding ne ""
            && $failing < $least + $env::resolution && $least < $holding + $env::resolution} {
        return 1
    }
    puts "study: the sweep of $name at $corner fails at '$failing' ps and holds at '$holding' ps,\
        which does not bracket delay1_min = $least ps"
    return 0
}

# Whether a form holds at every d >= 0 of the sweep
proc study::holds_from_zero {rows name corner} {
    foreach row $rows {
        lassign $row form where d - holds
        if {$form eq $name && $where eq $corner && $d >= 0 && !$holds} {
            return 0
        }
    }
    return 1
}

proc study::handshake {scratch name} {
    bench::figures [file join $scratch $name handshake ngspice.log] \
        {energy_fj delay_rise_ps delay_fall_ps}
}

# PAGE
proc study::number {value {digits 1}} {
    format %.${digits}f $value
}

proc study::page {path svg rows scratch run} {
    variable forms
    variable typical
    variable step
    set corners [dict get $forms NAIVE_CEL corners]
    set lines {}
    lappend lines "<!-- Generated by study/naive_cel.tcl from $run. Do not edit by hand. -->" ""
    lappend lines "# Delay assumption of the naive C-element" ""
    lappend lines \
        "The gate-level C-element y = a·b + a·y + b·y is NAIVE_CEL, made of three sg13g2_nand2_1" \
        "(x1 on A and B, x2 on A and y, x3 on B and y) and one sg13g2_nand3_1 that joins them into y." \
        "It is placed and routed from the kit's cells by block/flow.tcl, merged with the kit's GDS and" \
        "extracted by signoff. Once y has risen, it stays high after A falls only if x3 has pulled nby" \
        "low before A's fall reaches the NAND3 through x1 and x2. The form therefore works only while" \
        "the environment is slower than its own feedback. CEL2_MAJ_X1 holds its output through the" \
        "B·Y branch of the same complex gate that A·B drives, and CEL2_SS_X1 through its keeper, so" \
        "neither has such a race and a correct cell holds for every d >= 0." ""
    lappend lines \
        "The environment delay d is timed from y's 50 % rise to A's 50 % fall. delay1_min is the least" \
        "d at which y holds, with no drop of more than 10 % of VDD below the lesser of its peak and" \
        "VDD, found by bisection in 12 steps between minus the form's own B-to-y delay and 1 ns." \
        "delay2 is the delay from y's 50 % rise to nby's 50 % fall through x3." ""

    lappend lines "## The naive form at three corners" ""
    lappend lines "| Corner | B to y (ps) | delay1_min (ps) | delay2 (ps) | y slew, 20-80 % (ps) | errors with d = 1 ns | sweep fails at, holds at (ps) | sweep brackets delay1_min |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set least [value naive_cel naive_delay1_min $corner]
        lassign [bracket $rows NAIVE_CEL $corner] failing holding
        lappend lines [format "| %s | %s | %s | %s | %s | %d | %s, %s | %s |" $corner \
            [number [value naive_cel naive_b_to_y $corner]] \
            [number [value naive_cel naive_delay1_min $corner]] \
            [number [value naive_cel naive_delay2 $corner]] \
            [number [value naive_cel naive_y_slew $corner]] \
            [expr {int([value naive_cel naive_slow_env $corner])}] $failing $holding \
            [expr {[agree $rows NAIVE_CEL $corner $least] ? "yes" : "no"}]]
    }
    set gaps [lmap corner $corners {
        number [expr {[value naive_cel naive_delay2 $corner] - [value naive_cel naive_delay1_min $corner]}]
    }]
    lappend lines "" \
        "delay1_min lies under delay2 by [join [lrange $gaps 0 end-1] {, }] and [lindex $gaps end] ps" \
        "([join [lrange $corners 0 end-1] {, }] and [lindex $corners end]). That gap is of the order" \
        "of one NAND2 delay, which A's fall needs through x1 and x2 before it meets nby at the NAND3," \
        "so the race is between delay2 and d plus that delay, not d alone." ""
    lappend lines \
        "The figures up to the errors are those of \`signoff run signoff/naive_cel.toml\`. The last" \
        "two columns give the sweep below, which reruns the same bench every $step ps on the netlist" \
        "and models of that run and should bracket delay1_min." ""

    lappend lines "## Three forms side by side" ""
    lappend lines "| Form | Area (um2) | Energy per handshake (fJ) | B to Y rising (ps) | B to Y falling (ps) | holds_all at typ, slow | sweep holds for d >= 0 at typ |"
    lappend lines "|---|---|---|---|---|---|---|"
    set area [dict create \
        NAIVE_CEL "[number [kit_area] 2] in cells, [number [figure naive_cel NAIVE_CEL.area_um2] 2] routed" \
        CEL2_MAJ_X1 [number [figure birch CEL2_MAJ_X1.area_um2] 2] \
        CEL2_SS_X1 [number [figure birch CEL2_SS_X1.area_um2] 2]]
    set holds [dict create \
        NAIVE_CEL "[expr {int([value naive_cel naive_holds_all typ_1p20V_25C])}], [expr {int([value naive_cel naive_holds_all slow_1p08V_125C])}]" \
        CEL2_MAJ_X1 "[expr {int([value birch cel2_maj_holds_all typ_1p20V_25C])}], [expr {int([value birch cel2_maj_holds_all slow_1p08V_125C])}]" \
        CEL2_SS_X1 "[expr {int([value birch cel2_ss_holds_all typ_1p20V_25C])}], [expr {int([value birch cel2_ss_holds_all slow_1p08V_125C])}]"]
    foreach name {NAIVE_CEL CEL2_MAJ_X1 CEL2_SS_X1} {
        set figures [handshake $scratch $name]
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s |" $name [dict get $area $name] \
            [number [dict get $figures energy_fj] 2] [number [dict get $figures delay_rise_ps]] \
            [number [dict get $figures delay_fall_ps]] [dict get $holds $name] \
            [expr {[holds_from_zero $rows $name $typical] ? "yes" : "no"}]]
    }
    lappend lines "" \
        "Energy and delays come from one run of the cel2_handshake bench on each extracted netlist at" \
        "$typical (60 ps input ramps, 5 fF on Y, input sources included). The routed area of" \
        "NAIVE_CEL is its die, with the margins and power stripes of a block." ""

    lappend lines "## Dip of y against d" ""
    lappend lines "!\[Largest drop of y below the lesser of its peak and VDD, against d\]($svg)" ""
    lappend lines \
        "Open markers are runs in which y does not hold. Far below delay1_min the naive form's y never" \
        "rises, so the drop is small while the held state is wrong. Because the drop is counted below" \
        "VDD once y has passed it, an overshoot that settles back is no drop." ""
    lappend lines "The figures and the plot come from $run." ""
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# MAIN
proc study::main {out run} {
    variable python
    set scratch [file join $::root build study runs]
    file delete -force $scratch
    file mkdir $out
    references $scratch
    set runs [sweep $scratch]
    set rows [records $runs]
    set csv [file join $out naive_cel.csv]
    record::write $csv {form corner d_ps dip_mv holds vdd} $rows
    exec $python [file join $::root study plot.py] $csv [file join $out naive_cel.svg] $run 2>@1
    page [file join $out naive_cel.md] naive_cel.svg $rows $scratch $run
    puts "study: wrote [file join $out naive_cel.md], naive_cel.svg and naive_cel.csv ([llength $rows] runs)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh study/naive_cel.tcl OUT_FOLDER RUN"
        exit 1
    }
    if {[catch {study::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
