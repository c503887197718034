set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]

set dir [bench::dir]
set code 30

# POWER-UP ORDERS
# Each start ends in the same working state, and the figure is the worst over them: the
# supply and reference current ramped together over 100 us, 1 us and 10 ns, the reference
# 2 us late, and a steady supply with vcm forced to 1.6 V and to 0.6 V at the start. A
# start is timed from the moment its last source is up and runs 10 us past it, and a forced
# start from 1 ns, because a transient from set conditions writes its first point after
# zero. The code
# drivers' inputs follow the supply, as the logic's reset state would. The slow ramp is
# stepped at 50 ns, which the 5 mV settling band does not need finer.
set starts {
    ramp_100us {0 0 100u {vdd}}    {0 0 100u 10u}    {}                 100e-6 50n
    ramp_1us   {0 0 1u {vdd}}      {0 0 1u 10u}      {}                 1e-6   5n
    ramp_10ns  {0 0 10n {vdd}}     {0 0 10n 10u}     {}                 10e-9  5n
    late_ref   {0 0 1u {vdd}}      {0 0 2u 0 3u 10u} {}                 3e-6   5n
    vcm_high   {0 {vdd} 1 {vdd}}   {0 10u 1 10u}     1.6                1e-9   5n
    vcm_low    {0 {vdd} 1 {vdd}}   {0 10u 1 10u}     0.6                1e-9   5n
}
set run_after 10e-6

proc fixture {supply reference {extra ""}} {
    set text "vsupply vdd 0 pwl($supply)\nvground vss 0 0\niref vdd ibias pwl($reference)\nrrefshunt ibias 0 1g\n"
    append text "vinp inps vcm dc 0\nvinn inns vcm dc 0\nrinp inps inp 1k\nrinn inns inn 1k\n"
    append text "cloadlpp lpp 0 50f\ncloadlpn lpn 0 50f\ncloadbpp bpp 0 50f\ncloadbpn bpn 0 50f\n"
    append text "cloadhpp hpp 0 50f\ncloadhpn hpn 0 50f\ncloadvcm vcm 0 50f\n"
    global code
    for {set bit 0} {$bit < 7} {incr bit} {
        append text [expr {($code >> $bit) & 1 ? "vcode$bit c$bit vdd 0\n" : "vcode$bit c$bit 0 0\n"}]
    }
    append text "vcal cal 0 0\nvkick kick 0 0\n$extra\n"
    return $text
}

# FINAL LEVELS
# A node that never starts settles at once, so the levels it settles to are checked too:
# vcm in its range, the common modes near vcm, the biases above a threshold and the servo
# gate off both rails.
proc check_levels {start wave nodes} {
    set last [lindex [measure::read_wrdata $wave] end]
    set level {}
    set column 1
    foreach {name expression} $nodes {
        dict set level $name [lindex $last [expr {2 * $column - 1}]]
        bench::figure level_${start}_${name}_v [dict get $level $name]
        incr column
    }
    set vdd [bench::vdd]
    set vcm [dict get $level vcm]
    set faults {}
    if {$vcm < 0.9 || $vcm > 1.3} {
        lappend faults "vcm at $vcm V"
    }
    foreach name {hp_cm bp_cm lp_cm d_cm} {
        if {abs([dict get $level $name] - $vcm) > 0.1} {
            lappend faults "$name at [dict get $level $name] V"
        }
    }
    foreach name {nbias ntune} {
        if {[dict get $level $name] < 0.3} {
            lappend faults "$name at [dict get $level $name] V"
        }
    }
    if {[dict get $level pbias] > $vdd - 0.3} {
        lappend faults "pbias at [dict get $level pbias] V"
    }
    set servo [dict get $level servo]
    if {$servo < 0.05 || $servo > $vdd - 0.05} {
        lappend faults "servo gate at $servo V"
    }
    if {$faults ne {}} {
        error "startup: the circuit did not reach its working state after $start: [join $faults {, }]"
    }
}


# NODES
set nodes {
    vcm      v(vcm)
    nbias    v(xdut.nbias)
    pbias    v(xdut.pbias)
    ntune    v(xdut.ntune)
    hp_cm    (v(hpp)+v(hpn))/2
    bp_cm    (v(bpp)+v(bpn))/2
    lp_cm    (v(lpp)+v(lpn))/2
    d_cm     (v(xdut.xcore.dp)+v(xdut.xcore.dn))/2
    servo    v(xdut.xcore.xshadow.vg)
}
set expressions [join [dict values $nodes]]

set slowest_starts {}
foreach {start supply reference extra ready step} $starts {
    set stop_us [format %.4g [expr {($ready + $run_after) * 1e6}]]
    set stop [expr {double("${stop_us}e-6")}]
    set wave [file join $dir $start.tran]
    set control "run\nwrdata $wave $expressions\n"

    # A forced start is the DC state with vcm held at the forced level by a source, solved in
    # a deck of its own, from which the transient starts with every node set (uic) and the
    # source gone. Its first point must sit at the forced level.
    if {$extra ne ""} {
        set state [file join $dir ${start}_state.op]
        file delete $state
        set held "[fixture $supply $reference "vforce vcm 0 $extra"][bench::top]"
        bench::ngspice [bench::deck ${start}_state "situtune DC state with vcm held at $extra V" $held "op\nprint all > $state\n" 0 "" 0]
        set channel [open $state]
        set voltages [read $channel]
        close $channel
        set conditions {}
        foreach {line node value} [regexp -all -inline -line {^\s*([^\s=#]+)\s*=\s*(\S+)\s*$} $voltages] {
            lappend conditions ".ic v($node)=$value"
        }
        if {[llength $conditions] < 100} {
            error "startup: the held DC state of $start has [llength $conditions] nodes in $state"
        }
        set body "[fixture $supply $reference][join $conditions \n]\n[bench::top].tran $step ${stop_us}u uic\n"
        append control "let start_vcm = v(vcm)\[0\]\nprint start_vcm\n"
    } else {
        set body "[fixture $supply $reference][bench::top].tran $step ${stop_us}u\n"
    }
    set log [bench::ngspice [bench::deck $start "situtune power-up, $start" $body $control 0 "" 0]]
    if {$extra ne "" && abs([bench::value $log start_vcm] - $extra) > 0.02} {
        error "startup: $start began with vcm at [bench::value $log start_vcm] V instead of $extra V"
    }

    # Each node must stay within 5 mV of its value at the end from its settling time on.
    set settles {}
    set column 1
    foreach {name expression} $nodes {
        lappend settles [list $name [expr {[measure::settle_column $wave $column 0.005 $ready $stop] - $ready}]]
        incr column
    }
    set slowest [lindex [measure::worst max $settles] 0]
    bench::figure settle_${start}_us [expr {$slowest * 1e6}]
    lappend slowest_starts [list $start $slowest]
    check_levels $start $wave $nodes
}

bench::figure settle_us [expr {[lindex [measure::worst max $slowest_starts] 0] * 1e6}]
bench::cpu startup
