# Supply ramp with the reset code on the drivers, until every bias, servo and common-mode node
# has settled

set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]

set dir [bench::dir]

# The code drivers' inputs follow the supply, as the logic's reset state would.
set fixture [bench::fixture quiet ramp]
set code 30
for {set bit 0} {$bit < 7} {incr bit} {
    if {($code >> $bit) & 1} {
        append fixture "vcode$bit c$bit vdd 0\n"
    } else {
        append fixture "vcode$bit c$bit 0 0\n"
    }
}
append fixture "vcal cal 0 0\nvkick kick 0 0\n"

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

set body "$fixture[bench::top].tran 2n 12u\n"
set wave [file join $dir startup.tran]
set expressions [join [dict values $nodes]]
set control "run\nwrdata $wave $expressions\n"
bench::ngspice [bench::deck startup "situtune power-up" $body $control 0 "" 0]

# Each node must stay within 5 mV of its value at 12 us from its settling time on.
set worst 0.0
set column 1
foreach {name expression} $nodes {
    set settle [measure::settle_column $wave $column 0.005 1e-6 12e-6]
    bench::figure settle_${name}_us [expr {$settle * 1e6}]
    set worst [expr {max($worst, $settle)}]
    incr column
}

# FINAL LEVELS
# A node that never starts settles at once, so the levels it settles to are checked too:
# vcm in its range, the common modes near vcm, the biases above a threshold and the servo
# gate off both rails.
set last [lindex [measure::read_wrdata $wave] end]
set level {}
set column 1
foreach {name expression} $nodes {
    dict set level $name [lindex $last [expr {2 * $column - 1}]]
    bench::figure level_${name}_v [dict get $level $name]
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
    error "startup: the circuit did not start: [join $faults {, }]"
}
bench::figure settle_us [expr {$worst * 1e6}]
bench::cpu startup
