# Whole circuit with its logic: enable, calibration on the transistors, then the bandpass at the
# final code and at the reset code

set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]

set dir [bench::dir]
bench::warm_start

# CALIBRATION
# Reset is released at 0.2 us and en rises at 0.4 us, so done is due 55.3 us later. A step of
# at most 1 ns set the oscillation 0.07% lower than 0.4 ns did in a development run of the
# osc deck (tt, code 48), a sixth of a count. Here it cut the CPU time by a quarter (1385
# against 1823 s at tt), since the clock and osc edges set most of the steps.
set stimulus {
vclks clks 0 pulse(0 {vdd} 100n 1n 1n 24n 50n)
rclk clks clkr 50
xclkbuf clkr vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
vrsts rsts 0 pwl(0 0 0.2u 0 0.201u {vdd})
rrst rsts rst_n 1k
vens ens 0 pwl(0 0 0.4u 0 0.401u {vdd})
ren ens en 1k
vwarm warm 0 0
vci0 ci0 0 0
vci1 ci1 0 0
vci2 ci2 0 0
vci3 ci3 0 0
vci4 ci4 0 0
vci5 ci5 0 0
vci6 ci6 0 0
xlogic clk rst_n en warm ci0 ci1 ci2 ci3 ci4 ci5 ci6 osc c0 c1 c2 c3 c4 c5 c6 done err win cal kick vdd vss situtune_logic
.tran 1n 56.4u
}
set wave [file join $dir calibrate.tran]
set control "save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(done) v(err) v(cal) v(win) v(osc)
run
meas tran done_at when v(done)=0.9 rise=1
wrdata $wave v(win) v(osc)
"
for {set bit 0} {$bit < 7} {incr bit} {
    append control "meas tran level$bit find v(c$bit) at=56.3u\n"
}
append control "meas tran err_level find v(err) at=56.3u\n"
set deck [bench::deck calibrate "situtune whole circuit, calibration" \
    "[bench::fixture quiet][bench::top]$stimulus" $control 1 "" 2]
set log [bench::ngspice $deck]

set vdd [bench::vdd]
set code 0
for {set bit 0} {$bit < 7} {incr bit} {
    if {[bench::value $log level$bit] > $vdd / 2} {
        incr code [expr {1 << $bit}]
    }
}
set done_us [expr {[bench::value $log done_at] * 1e6 - 0.4}]
set error_flag [expr {[bench::value $log err_level] > $vdd / 2}]

# COUNT WINDOWS
# The osc edges inside each window as the transistors made them, for comparison with the
# logic's own decisions.
lassign [measure::read_tran $wave 2] time vectors
lassign $vectors win osc
set edges [measure::crossings $time $win [expr {$vdd / 2}]]
set step 0
foreach {open close} $edges {
    if {[lindex $open 1] != 1 || [lindex $close 1] != -1} {
        error "whole: the count windows do not alternate"
    }
    incr step
    bench::figure window${step}_count [measure::count_edges $time $osc [expr {$vdd / 2}] \
        [lindex $open 0] [lindex $close 0]] %d
}
if {$step != 7} {
    error "whole: $step count windows instead of 7"
}

# FILTER MODE
set filter [common::filter filter [lsort -integer -unique [list $code 30]]]
lassign [dict get $filter $code] f0 q
lassign [dict get $filter 30] f0_uncal q_uncal

bench::figure code $code %d
bench::figure err $error_flag %d
bench::figure done_us $done_us
bench::figure f0_mhz [expr {$f0 / 1e6}]
bench::figure q $q
bench::figure f0_uncal_mhz [expr {$f0_uncal / 1e6}]
bench::figure q_uncal $q_uncal
bench::cpu whole
