set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]
source [file join $here .. tcl model_logic.tcl]

set dir [bench::dir]
bench::warm_start

# CALIBRATION
# Reset is released at 0.2 us and en rises at 0.4 us, so done is due 55.3 us later. A step of
# at most 1 ns put the oscillation 0.07% lower than 0.4 ns did (osc deck, tt, code 48), a
# sixth of a count, and took a quarter less CPU time in this bench, since the clock and osc
# edges set most of the steps; both were run before the host inputs went through kit
# buffers and were not run again since.
set stimulus "[model_logic::host_supply][model_logic::host_input clk [model_logic::clock] vss]"
append stimulus [model_logic::host_input rst_n [model_logic::rise_at 0.2u] vss]
append stimulus [model_logic::host_input en [model_logic::rise_at 0.4u] vss]
append stimulus {vwarm warm 0 0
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

# Supply current of the calibration, from 1 us after en rises until done. The logic is a
# co-simulated model and draws nothing, and the host's buffers have a supply of their own.
set wave [file join $dir calibrate.tran]
set timing [file join $dir timing.tran]
set control "save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(done) v(err) v(cal) v(win) v(osc)
save v(rst_n) v(en) v(bpp) v(bpn) v(lpp) v(lpn) i(vsupply)
run
meas tran done_at when v(done)=0.9 rise=1
meas tran en_at when v(en)=0.9 rise=1
let idd_from = en_at + 1e-6
meas tran idd_cal avg i(vsupply) from=\$&idd_from to=\$&done_at
wrdata $wave v(win) v(osc)
wrdata $timing v(rst_n) v(en) v(cal) v(done) v(err) v(bpp)-v(bpn) v(lpp)-v(lpn)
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
set idd_cal [expr {-1e3 * [bench::value $log idd_cal]}]
if {$idd_cal <= 0} {
    error "whole: the supply takes [format %.3g $idd_cal] mA back during the calibration"
}
set error_flag [expr {[bench::value $log err_level] > $vdd / 2}]

# TIMING WAVEFORMS
# rst_n, en, cal, done, err, bp and lp for the calibration's timing diagram
lassign [measure::read_tran $timing 7] time vectors
if {[llength $time] < 2 || [lindex $time end] < [bench::value $log done_at]} {
    error "whole: $timing ends before done"
}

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
bench::figure idd_cal_ma $idd_cal
bench::figure f0_mhz [expr {$f0 / 1e6}]
bench::figure q $q
bench::figure f0_uncal_mhz [expr {$f0_uncal / 1e6}]
bench::figure q_uncal $q_uncal
bench::cpu whole
