#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl measure.tcl]

source [file join $root tests harness.tcl]

# GENERATED CASES

if {[catch {exec tclsh [file join $cases make_cases.tcl] 2>@1} message]} {
    fail make_cases $message
    puts "$passed passed, $failed failed"
    exit 1
}

# BANDPASS AND LOWPASS

lassign [measure::read_ac [case bp_20meg_q1.txt] 2] freq vectors
lassign [measure::bandpass $freq [lindex $vectors 0]] f0 q peak
near "bandpass 20 MHz Q 1: f0" $f0 20e6 20e3
near "bandpass 20 MHz Q 1: Q" $q 1.0 0.005
near "bandpass 20 MHz Q 1: peak" $peak 0.0 0.01

lassign [measure::at_frequency $freq [lindex $vectors 1] 20e6] magnitude phase
near "lowpass at f0: magnitude" $magnitude 0.0 0.02
near "lowpass at f0: phase" $phase -90.0 0.5
lassign [measure::at_frequency $freq [lindex $vectors 1] 2e6] magnitude phase
near "lowpass at 2 MHz: magnitude" $magnitude [expr {-10.0 * log10(pow(1 - 0.01, 2) + 0.01)}] 0.01
near "lowpass at 2 MHz: phase" $phase [expr {-atan2(0.1, 0.99) * 180.0 / acos(-1)}] 0.05
lassign [measure::at_frequency $freq [lindex $vectors 1] 200e6] magnitude phase
near "lowpass at 200 MHz: phase below -90" $phase [expr {-180.0 + atan2(10.0, 99.0) * 180.0 / acos(-1)}] 0.1
raises "at_frequency outside the sweep" "*outside the sweep*" {
    measure::at_frequency $freq [lindex $vectors 1] 1e9
}

lassign [measure::read_ac [case bp_10meg_q2.txt] 1] freq vectors
lassign [measure::bandpass $freq [lindex $vectors 0]] f0 q peak
near "bandpass 10 MHz Q 2: f0" $f0 10e6 10e3
near "bandpass 10 MHz Q 2: Q" $q 2.0 0.01
near "bandpass 10 MHz Q 2: peak gain Q" $peak [expr {20.0 * log10(2.0)}] 0.01
measure::read_wrdata [case bp_10meg_q2.txt] names
equal "single-scale header names" [lindex $names 1] v(bp)

lassign [measure::read_ac [case rlc_bandpass.txt] 1] freq vectors
lassign [measure::bandpass $freq [lindex $vectors 0]] f0 q peak
near "ngspice RLC: f0" $f0 20e6 20e3
near "ngspice RLC: Q" $q 1.0 0.005
near "ngspice RLC: peak" $peak [expr {20.0 * log10(0.5)}] 0.01

raises "bandpass of a flat response" "*edge of the sweep*" {
    lassign [measure::read_ac [case flat.txt] 1] freq vectors
    measure::bandpass $freq [lindex $vectors 0]
}
raises "bandpass crossing missing" "*crossing missing*" {
    lassign [measure::read_ac [case bp_20meg_q1.txt] 2] freq vectors
    measure::bandpass [lrange $freq 60 150] [lrange [lindex $vectors 0] 60 150]
}

# LOOP GAIN

# Unity crossing of 1000 / ((1 + jf/100 kHz) (1 + jf/50 MHz)), in closed form
set a [expr {1e5 * 1e5}]
set b [expr {50e6 * 50e6}]
set linear [expr {1.0 / $a + 1.0 / $b}]
set u [expr {(-$linear + sqrt($linear * $linear - 4.0 * (1.0 - 1e6) / ($a * $b))) * $a * $b / 2.0}]
set unity [expr {sqrt($u)}]
set margin [expr {180.0 - (atan($unity / 1e5) + atan($unity / 50e6)) * 180.0 / acos(-1)}]

lassign [measure::read_ac [case loop_two_pole.txt] 1] freq vectors
lassign [measure::unity_gain $freq [lindex $vectors 0]] fc pm
near "two-pole loop: unity frequency" $fc $unity [expr {2e-3 * $unity}]
near "two-pole loop: phase margin" $pm $margin 0.3

lassign [measure::read_ac [case loop_inverted.txt] 1] freq vectors
lassign [measure::unity_gain $freq [lindex $vectors 0]] fc pm
near "inverted loop: margin is negative, 180 below" $pm [expr {$margin - 180.0}] 0.3

raises "loop that never crosses unity" "*does not cross unity*" {
    lassign [measure::read_ac [case loop_short.txt] 1] freq vectors
    measure::unity_gain $freq [lindex $vectors 0]
}

# Zero phase of a made-up loop from 5 to 50 MHz, 200 points a decade. The phase is linear in
# log f through zero at 17 MHz, and the gain falls 20 dB a decade from 12 dB at 5 MHz.
set freq {}
for {set i 0} {$i <= 200} {incr i} {
    lappend freq [expr {5e6 * pow(10.0, $i / 200.0)}]
}
set db [lmap f $freq {expr {12.0 - 20.0 * log10($f / 5e6)}}]
set falling [lmap f $freq {expr {-60.0 * log10($f / 17e6)}}]
set rising [lmap f $freq {expr {60.0 * log10($f / 17e6)}}]
set gain [expr {pow(10.0, 0.6) * 5.0 / 17.0}]
lassign [measure::phase_zero $freq $falling $db] fzero gzero
near "phase zero, falling: frequency" $fzero 17e6 1.0
near "phase zero, falling: gain" $gzero $gain 1e-9
lassign [measure::phase_zero $freq $rising $db] fzero gzero
near "phase zero, rising: frequency" $fzero 17e6 1.0
near "phase zero, rising: gain" $gzero $gain 1e-9

# A phase that rises through zero at 8 MHz with the gain 3.4 dB below unity there, and falls
# through zero at 17 MHz with 3 dB of gain
set bump [lmap f $freq {expr {3.0 - 60.0 * pow(log10($f / 17e6), 2)}}]
set twice [lmap f $freq {expr {-100.0 * log10($f / 8e6) * log10($f / 17e6)}}]
lassign [measure::phase_zero $freq $twice $bump] fzero gzero
near "phase zero past a crossing below unity: frequency" $fzero 17e6 2e3
near "phase zero past a crossing below unity: gain" $gzero [expr {pow(10.0, 0.15)}] 1e-3
raises "phase zero only below unity" "*does not cross zero*" {
    measure::phase_zero $freq $twice [lmap value $bump {expr {$value - 4.0}}]
}
raises "phase zero of a phase that stays positive" "*does not cross zero*" {
    measure::phase_zero $freq [lmap value $falling {expr {$value + 70.0}}] $db
}
raises "phase zero of unequal lists" "*201 frequencies, 200 phases*" {
    measure::phase_zero $freq [lrange $falling 1 end] $db
}
raises "phase zero of unequal gains" "*201 phases, 3 gains*" {
    measure::phase_zero $freq $falling {1 2 3}
}
raises "phase zero past a word for a phase" "*a phase is not a number (abc)*" {
    measure::phase_zero $freq [lreplace $falling 3 3 abc] $db
}
raises "phase zero with a NaN gain" "*a gain is not a number (NaN)*" {
    measure::phase_zero $freq $falling [lreplace $db 150 150 NaN]
}
raises "phase zero with an empty frequency" "*a frequency is not a number ()*" {
    measure::phase_zero [lreplace $freq 0 0 {}] $falling $db
}

# EDGES AND OSCILLATION

lassign [measure::read_tran [case square_20meg.txt] 1] time vectors
set square [lindex $vectors 0]
equal "square: both edges in 6.4 us" [measure::count_edges $time $square 0.9 1e-6 7.4e-6] 256
equal "square: edges in a 10 ns window" [measure::count_edges $time $square 0.9 1e-6 1.01e-6] 1
set first [lindex [measure::crossings $time $square 0.9] 0]
near "square: first crossing time" [lindex $first 0] 0.8e-9 1e-12
equal "square: first crossing rises" [lindex $first 1] 1
equal "square: second crossing falls" [lindex [measure::crossings $time $square 0.9] 1 1] -1
near "square: frequency" [measure::osc_frequency $time $square 1e-6 7e-6] 20e6 1e3
raises "edges in a window outside the waveform" "*outside the waveform*" {
    measure::count_edges $time $square 0.9 1e-6 9e-6
}

lassign [measure::read_tran [case step_20_15.txt] 1] time vectors
set wave [lindex $vectors 0]
near "step 20 to 15 MHz: phase over 1 us at 20 MHz" [measure::edge_phase $time $wave 0.9 0.5e-6 1.5e-6] 40.0 1e-6
lassign [measure::step_count_error $time $wave 0.9 1.5e-6 3e-6 5e-6 6.4e-6] error drift rate
near "step 20 to 15 MHz: count error" $error 5.0 0.01
near "step 20 to 15 MHz: no drift" $drift 0.0 0.01
near "step 20 to 15 MHz: settled rate" $rate 30e6 1e3
lassign [measure::read_tran [case step_15_20.txt] 1] time vectors
set wave [lindex $vectors 0]
lassign [measure::step_count_error $time $wave 0.9 1.5e-6 3e-6 5e-6 6.4e-6] error drift rate
near "step 15 to 20 MHz: count error" $error -5.0 0.01
near "step 15 to 20 MHz: settled rate" $rate 40e6 1e3
lassign [measure::step_count_error $time $wave 0.9 1.5e-6 1.6e-6 3e-6 6.4e-6] error drift rate
near "step 15 to 20 MHz: drift when the span is not settled" $drift [expr {(40e6 - (0.4 * 30e6 + 0.3 * 40e6) / 0.7) * 6.4e-6}] 1.0
raises "step error past the waveform" "*outside the waveform*" {
    measure::step_count_error $time $wave 0.9 1.5e-6 3e-6 7e-6 6.4e-6
}
raises "step error with the span before the window" "*before the window*" {
    measure::step_count_error $time $wave 0.9 3e-6 2e-6 5e-6 6.4e-6
}
raises "edge phase of a flat line" "*no crossing*" {
    measure::edge_phase {0 1e-6 2e-6} {0 0 0} 0.9 0.5e-6 1.5e-6
}

lassign [measure::read_tran [case sine_growing.txt] 1] time vectors
set sine [lindex $vectors 0]
near "growing sine: frequency" [measure::osc_frequency $time $sine 0.5e-6 1.5e-6 0.0] 20e6 2e3
near "growing sine: settles within 5 %" [measure::settle_time $time $sine 0.05] 300e-9 50e-9
near "growing sine: settles within 1 %" [measure::settle_time $time $sine 0.01] 460e-9 50e-9

set settleFirst [expr {1e-6 * log(1.2 / 0.005)}]
near "settling node 1" [measure::settle_column [case settle_two.txt] 1 0.005 0.0 12e-6] $settleFirst 20e-9
near "settling node 2, ringing" [measure::settle_column [case settle_two.txt] 2 0.005 0.0 12e-6] 1.95e-6 0.15e-6
near "settling node 1 from 6 us" [measure::settle_column [case settle_two.txt] 1 0.005 6e-6 12e-6] 6e-6 1e-12
raises "settling node 3 of 2" "*no vector 3*" {
    measure::settle_column [case settle_two.txt] 3 0.005 0.0 12e-6
}

# TRIM SEARCH

proc model_f0 {f_typ code} {
    return [expr {$f_typ * (14.0 + $code + 0.5) / 44.5}]
}

equal "trim search 17.5 MHz" [measure::sar_search {model_f0 17.5e6} 20e6] 36
equal "trim search 20 MHz at the reset code" [measure::sar_search {model_f0 20e6} 20e6] 30
equal "trim search f0 equal to target keeps the bit" \
    [measure::sar_search {model_f0 20e6} [model_f0 20e6 64]] 64
equal "trim search too slow" [measure::sar_search {model_f0 5e6} 20e6] 127
equal "trim search too fast" [measure::sar_search {model_f0 80e6} 20e6] 0
measure::sar_search {model_f0 17.5e6} 20e6 trace
equal "trim search trials" [lmap step $trace {lindex $step 0}] {64 32 48 40 36 38 37}
raises "trim search with a failing command" "*gave*" {
    measure::sar_search {string cat nan} 20e6
}

# FOURIER

set channel [open [case thd_source.log]]
set text [read $channel]
close $channel
near "ngspice fourier: THD" [measure::thd $text v(b)] 3.0 0.01

set channel [open [case fourier_thd.txt]]
set text [read $channel]
close $channel
near "fourier: THD first vector" [measure::thd $text v(lpp)] 2.23607 1e-4
near "fourier: THD second vector" [measure::thd $text v(lpn)] 0.5 1e-4
raises "fourier: missing vector" "*no fourier analysis*" {
    measure::thd $text v(hpp)
}
foreach {name pattern} {
    fourier_nan.txt {*not a number*}
    fourier_mismatch.txt {*table gives*}
    fourier_short.txt {*incomplete*}
} {
    set channel [open [case $name]]
    set broken [read $channel]
    close $channel
    raises "fourier: $name" $pattern {
        measure::thd $broken v(lpp)
    }
}

# WORST OF

equal "worst min, low first" [measure::worst min {{ss_hot 1.5} {ff_cold 2.5}}] {1.5 ss_hot}
equal "worst min, low last" [measure::worst min {{ff_cold 2.5} {ss_hot 1.5}}] {1.5 ss_hot}
equal "worst max, high first" [measure::worst max {{tt 7} {ss_cold -3} {ff_cold 2}}] {7 tt}
equal "worst max, high last" [measure::worst max {{ss_cold -3} {ff_cold 2} {tt 7}}] {7 tt}
equal "worst min of negatives" [measure::worst min {{a -1} {b -4} {c -2}}] {-4 b}
raises "worst of nothing" "*empty*" {
    measure::worst max {}
}
raises "worst with a missing figure" "*no number*" {
    measure::worst min {{tt 1.0} {ss_hot {}}}
}
raises "worst with NaN" "*no number*" {
    measure::worst max {{tt 1.0} {ss_hot NaN}}
}
raises "worst with a garbled figure" "*ss_hot has no number (1.2.3)*" {
    measure::worst max {{tt 1.0} {ss_hot 1.2.3}}
}
raises "worst with a short pair" "*not a {where value} pair*" {
    measure::worst min {{tt 1.0} 2.0}
}

# GROUPS
# The loops bench sorts its margins into common-mode and other loops before each worst pick.

set items {{cm cm_hp_0 80} {other servo_0 61} {cm cm_bp_0 77.5} {other follower_0 48.2}}
set sorted [measure::group {cm other} $items]
equal "group: common-mode loops" [dict get $sorted cm] {{cm_hp_0 80} {cm_bp_0 77.5}}
equal "group: other loops" [dict get $sorted other] {{servo_0 61} {follower_0 48.2}}
equal "group then worst, low last" [measure::worst min [dict get $sorted other]] {48.2 follower_0}
set sorted [measure::group {cm other} [lreverse $items]]
equal "group then worst, low first" [measure::worst min [dict get $sorted other]] {48.2 follower_0}
equal "group then worst of cm, reversed" [measure::worst min [dict get $sorted cm]] {77.5 cm_bp_0}
raises "group with a misspelt group" "*servo_0 is in group 'otehr'*" {
    measure::group {cm other} {{cm cm_hp_0 80} {otehr servo_0 61} {other follower_0 48.2}}
}
raises "group with a named group left empty" "*no item in group other*" {
    measure::group {cm other} {{cm cm_hp_0 80} {cm cm_bp_0 77.5}}
}
raises "group with a short item" "*not a {group where value} item*" {
    measure::group {cm other} {{cm cm_hp_0 80} {other 61}}
}
equal "worst max of a tie keeps the first" [measure::worst max {{tt 2.0} {ss_hot 2.0}}] {2.0 tt}
raises "worst kind" "*min or max*" {
    measure::worst mean {{tt 1.0}}
}

# DOUBLE INJECTION
# Tv and Ti built from a known T and a source-to-load impedance ratio r:
# Tv = T (1 + r) + r and Ti = T (1 + 1/r) + 1/r.
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}
set known {{40.0 -30.0} {-0.5 -0.2}}
set ratio {0.3 0.4}
set inverse [list [expr {0.3 / 0.25}] [expr {-0.4 / 0.25}]]
set tv {}
set ti {}
foreach t $known {
    lappend tv [cadd [cmul $t [cadd {1.0 0.0} $ratio]] $ratio]
    lappend ti [cadd [cmul $t [cadd {1.0 0.0} $inverse]] $inverse]
}
set recovered [measure::double_injection $tv $ti]
foreach t $known r $recovered index {0 1} {
    near "double injection: real part of point $index" [lindex $r 0] [lindex $t 0] 1e-9
    near "double injection: imaginary part of point $index" [lindex $r 1] [lindex $t 1] 1e-9
}
equal "double injection: the runs in either order" [measure::double_injection $ti $tv] $recovered

# The two-pole loop above seen through injections at a point whose impedance ratio is
# 0.3 + 0.4j. The recovered T gives the loop's own unity frequency and margin, and Tv alone,
# or Tv taken for both runs, would not.
lassign [measure::read_ac [case loop_two_pole.txt] 1] freq vectors
set tv {}
set ti {}
foreach t [lindex $vectors 0] {
    lappend tv [cadd [cmul $t [cadd {1.0 0.0} $ratio]] $ratio]
    lappend ti [cadd [cmul $t [cadd {1.0 0.0} $inverse]] $inverse]
}
lassign [measure::unity_gain $freq [measure::double_injection $tv $ti]] fc pm
near "double injection of the two-pole loop: unity frequency" $fc $unity [expr {2e-3 * $unity}]
near "double injection of the two-pole loop: phase margin" $pm $margin 0.3
lassign [measure::unity_gain $freq $tv] fc pm
equal "double injection of the two-pole loop: Tv alone is 10 degrees off" [expr {abs($pm - $margin) > 10.0}] 1
lassign [measure::unity_gain $freq [measure::double_injection $tv $tv]] fc pm
equal "double injection of the two-pole loop: Tv twice is 10% off" [expr {abs($fc / $unity - 1.0) > 0.1}] 1
raises "double injection with unequal runs" "*points*" {
    measure::double_injection {{1 0} {2 0}} {{1 0}}
}

# BROKEN INPUT

raises "missing file" "*missing*" {
    measure::read_ac [case no_such_file.txt] 1
}
raises "empty file" "*no data*" {
    measure::read_ac [case empty.txt] 1
}
raises "garbled number" "*not a finite number*" {
    measure::read_ac [case garbled.txt] 1
}
raises "NaN in data" "*not a finite number*" {
    measure::read_ac [case nan.txt] 1
}
raises "ragged rows" "*columns, expected*" {
    measure::read_ac [case ragged.txt] 1
}
raises "wrong vector count" "*do not hold*" {
    measure::read_ac [case bp_20meg_q1.txt] 3
}
raises "AC file read as a transient" "*do not hold*" {
    measure::read_tran [case bp_10meg_q2.txt] 1
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
